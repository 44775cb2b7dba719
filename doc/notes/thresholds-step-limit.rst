Thresholds bench under a 100 ns step limit
==========================================

Failure
-------

The thresholds bench was given a REF parameter and shorter ramps, and its
supply and rail rows were given mismatch samples, so the bench runs 90
times in a sign-off in place of 3. To shorten the runs, the bench was tried with a
100 ns step limit (``tran 100n``) in place of its 20 ns one. Four of the
five runs without mismatch then stopped with "timestep too small" naming
the node ``ref``: at 9 us at slow_cold and at 165 us at typical, and, with
2 pF added on REF, at 137 us at slow_cold and 125 us at typical. Only
fast_hot with 2 pF finished. Each stop lies exactly on a rising clock edge
(1 us plus a whole number of 4 us periods).

Cause
-----

The slow_cold run was repeated by hand from its run folder with every node
saved. Its last accepted point is the breakpoint of the clock edge at
9.000 us, and the step after it failed down to 1.25e-19 s. The same deck
with a 20 ns limit passes that edge, and there the nodes that move in the
first steps after 9 us are the clock and the input stage of the strobe's
level shifter (``xls``), while REF moves by less than 1 uV. The edge is
therefore the event. After a run of 100 ns steps, the second-order Gear
step has to fall by more than five decades on the edge, and ngspice gives
up on it. Adding 2 pF on REF did not change this, so REF is the node with
the largest error on the failed step rather than the cause.

Fix
---

The bench keeps its 20 ns step limit, and the runs are made shorter by
the ramps instead, which cross only a window around each ideal trip. One
run has stopped under the 20 ns limit since, for another cause (note on
the thresholds bench strobe).

Without a step limit
--------------------

When the whole-IP decks dropped their step limit (note on CI run time),
the thresholds bench was tried the same way, on nominal devices at typ
with REF at 0.495 V, one setting at a time. Every variant stopped on a
clock edge of the strobe with "timestep too small": a 200 ns limit at
23 us (trtol 3 and 1) and at 31 us (trtol 7), 100 ns at 75 us and 50 ns
at 63 us (trtol 3), and 200 ns with 100 fF on CK at 23 us. Traced under
gdb at 200 ns and trtol 3, the step that left the breakpoint at 23 us was
20 ns long, a tenth of the step before it, where a breakpoint at the end
of the 5 ns edge would have cut it to 0.5 ns; the whole edge of CK fell
inside that one step, and the level shifter's internal nodes ran to tens
of volts from the second iteration. A small deck with the same pulse
source, the same PWL supply source and the same options kept its
breakpoint at 23.005 us, so the cause in the bench was not found. The
clock was then passed through an adc_bridge and a dac_bridge with 100 ps
edges, as the logic's outputs are in the IP, into the shifter directly
(stopped at the first edge, 19.0036 us), and through the logic supply's
buffer as in the IP (stopped at 23.02 us); the pulse source through that
buffer alone stopped at 23 us. The bench keeps its 20 ns
limit; its record was shortened instead, to windows of +-15 mV of VDD and
+-8 mV of SHP, twice the widest trips seen, in 132 us instead of 180 us.
