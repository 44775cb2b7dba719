Calibration run time
====================

Cause
-----

The first whole-IP calibration run took 11.5 minutes on one thread with
gear integration at reltol 1e-4. XSPICE holds trtol at 1 while digital
nodes are present, the roughly 420 transistors cost about 6 ms per Newton
iteration, and the record ran for 140 us with a 200 ns step limit.

Loosening the tolerances (gear, reltol 1e-3, xtrtol 7) brought a run near
one minute, but runs then stopped with "timestep too small" at several
points. Two of them had causes in the circuit, which are fixed and
described in their own notes (comparator latches balanced at low VDD,
and the output comparator turning on and off with OUT). The third, on
the 1 ms ramp near VDD = 2.9 V, went away with trapezoidal integration.

Fix
---

The cal, typ and lateref benches run trapezoidal integration at reltol
1e-3 with xtrtol 7, the cal record ends at 96 us, and the shunt steps
of the cal and lateref benches have 2 us edges. A nominal cal run then
takes 37 s at typical, 71 s at slow_cold and 40 s at fast_hot, each on
one thread while other runs shared the machine. Before the comparator
change, a typical run with 0.2 us steps gave offset_post_mv 0.041645 and error_mv -1.3161 against 0.041635 and
-1.3151 from the same deck with gear at reltol 1e-4, which took 556 s.
