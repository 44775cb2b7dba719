# ---------------------------------------------------------------------------
# __init__.py       bench post-processing for pyrsense
# ---------------------------------------------------------------------------

class MeasureError(Exception):
    """Raised when a bench output cannot be read or measured."""
