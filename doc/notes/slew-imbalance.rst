Slew ratio of 1.33
==================

Cause
-----

Each OUT edge coupled through the Cgd of M7 into the shared PB line and moved the tail current of the first stage, so the fall-to-rise slew ratio was 1.33.

Fix
---

M7 takes PB through a 100 kohm rppd, Cc became 2.3 pF and I7 100 uA, which gives a ratio near 1.15 at every corner.
