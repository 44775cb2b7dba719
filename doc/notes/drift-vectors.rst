Drift search state lost between analyses
========================================

Cause
-----

The drift bench trims by a search of operating points in the control language. Each analysis starts a new plot, so vectors that held the search state were gone after the next op.

Fix
---

The search keeps its state in shell variables, set from vectors with $&.
