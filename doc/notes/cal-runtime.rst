Calibration run time
====================

Cause
-----

The first whole-IP calibration run took 11.5 minutes on one thread with
gear integration at reltol 1e-4. XSPICE holds trtol at 1 while digital
nodes are present, the roughly 420 transistors cost about 6 ms per Newton
iteration, and the record ran for 140 us with a 200 ns step limit.

Loosening only the tolerances (gear, reltol 1e-3, xtrtol 7) brought a run
near one minute, but runs then stopped with "timestep too small" at several
points: during the VDD ramp (fixed separately, see the note on
comparator latches at low VDD), at VDD near 2.9 V on the 1 ms ramp, and on the
0.2 us shunt step after DONE at slow_cold and fast_hot. The same slow_cold
deck passes the 0.2 us step with gear at reltol 1e-4.

Fix
---

The cal, typ and lateref benches run trapezoidal integration at reltol
1e-3 with xtrtol 7, and the cal record ends at 96 us. The shunt steps of
the cal and lateref benches have 2 us edges. A cal run then takes 32 s at typical,
58 s at slow_cold and 36 s at fast_hot on one thread. At typical, with the 0.2 us steps still in, the run
gave offset_post_mv 0.041645 and error_mv -1.3161 against 0.041635 and
-1.3151 from the same deck with gear at reltol 1e-4, which took 556 s.
