Nulling resistor of 7 to 9 kohm
===============================

Cause
-----

A nulling resistor of 7 kohm to 9 kohm gave lower phase margin on the loop bench than 5 kohm.

Fix
---

Rz is 5 kohm, for phase margins of 72 degrees and above.
