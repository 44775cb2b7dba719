Second low-current state in the bias
====================================

Cause
-----

With PBC made by a resistor drop, the loop had a second stable point at a few nA, where the resistor drop was too small to bias the cascodes.

Fix
---

PBC comes from a narrow PMOS diode instead of a resistor, which removes the second crossing of the loop's transfer curve.
