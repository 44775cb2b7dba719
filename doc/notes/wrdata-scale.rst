Swing and gain data without a scale
===================================

Cause
-----

wrdata wrote the gain bench's vectors without the sweep values, so the measure had no x axis.

Fix
---

The bench sets the scale vector before each wrdata.
