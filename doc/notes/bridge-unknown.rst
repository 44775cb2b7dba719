Two clock edges per period in the logic
=======================================

Cause
-----

The analog-to-digital bridge had in_low below in_high, so each slow edge passed through the unknown state and Icarus saw two rising edges per clock.

Fix
---

in_low and in_high are both vlogic/2, so every edge crosses one threshold once.
