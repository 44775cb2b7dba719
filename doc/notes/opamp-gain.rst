Open-loop gain of 83.6 dB
=========================

Cause
-----

The first cut reached an open-loop gain of 83.6 dB, short of the gain that the 20 V/V accuracy budget assumes.

Fix
---

M3, M4 and M6 are 2 um long, which brought A0 to about 93 dB.
