Trim reference slewing at start-up
==================================

Cause
-----

The dacref amplifier slewed its large output load with about 1 uA, so the trim reference came up late after power-up.

Fix
---

The input pair runs in strong inversion and the output mirrors are 4x, which raises the slew current.
