Unit resistor length
====================

Cause
-----

Unit resistors of 617 um length came out short of the target value, because the rppd head resistance was left out.

Fix
---

The unit is 618.8 um long, which includes the end resistance.
