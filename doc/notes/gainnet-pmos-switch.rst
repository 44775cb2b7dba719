PMOS half of the unit switch
============================

Cause
-----

At the 1.2 V common mode of the shunt inputs the PMOS half of each unit switch had little overdrive.

Fix
---

The NMOS device carries the switch at this common mode and is 10 um wide.
