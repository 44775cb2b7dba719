Slew measure by derivative
==========================

Cause
-----

ngspice's meas gave no usable derivative at a level for the slew bench.

Fix
---

The slew is taken from the crossing times of 1.05 V and 1.15 V on each edge.
