# ---------------------------------------------------------------------------
# cli.py            shared entry point for bench posts
# ---------------------------------------------------------------------------

import sys

from measure import MeasureError


def figure(name, value):
    print(f"{name} = {value:.6g}")


def run(module, main):
    """Run a post, turning a MeasureError into a message and exit status 1."""
    try:
        main()
    except MeasureError as error:
        print(f"{module}: error: {error}", file=sys.stderr)
        sys.exit(1)
