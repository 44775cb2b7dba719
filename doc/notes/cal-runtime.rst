Calibration run time
====================

Cause
-----

The first whole-IP calibration run took 11.5 minutes on one thread at reltol 1e-4. XSPICE forces trtol to 1, about 420 transistors cost about 6 ms per Newton iteration, and the record ran for 140 us.

Fix
---

The cal bench runs at reltol 1e-3 with xtrtol 7, and its record ends at 96 us. A test on a 40 us window put OUT within 1 uV of the run at reltol 1e-4. The run time that results is given in the datasheet with the run that measured it.
