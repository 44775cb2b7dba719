Calibration run time and stops in ngspice
=========================================

Cause
-----

The first whole-IP calibration run took 11.5 minutes on one thread with
gear integration at reltol 1e-4. XSPICE holds trtol at 1 while digital
nodes are present, the roughly 420 transistors cost about 6 ms per Newton
iteration, and the record ran for 140 us with a 200 ns step limit.

With eased tolerances a run took under a minute, but runs then stopped
with "timestep too small" at points that each setting moved about. Two of
those points had causes in the circuit, which are fixed and described in
their own notes (comparator latches balanced at low VDD, and comparator
cascodes turning off with a large input). The rest came at steps where a
logic output changed, at the bias start-up and at the shunt steps, and
moved from sample to sample as the options changed.

Fix
---

The cal, typ, lateref and laterail benches run trapezoidal integration at
reltol 1e-3 with xtrtol 7 and rshunt 1e12, the logic answers its inputs
after 10 ns in d_cosim, the cal record ends at 96 us, and the shunt steps
of the cal and lateref benches have 2 us edges. The settings below were
each run on the cal bench over 20 mismatch samples at every corner, and
the count is the number of the 60 sample runs that stopped.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Setting
     - Runs stopped
   * - trap, reltol 1e-3, xtrtol 7, rshunt, logic delay 10 ns
     - 1 (typ sample 8)
   * - the same with xtrtol 5
     - 2
   * - the same with a 2 ns edge on the logic bridge
     - 3
   * - the same with a logic delay of 20 ns
     - 8
   * - the same with a logic delay of 250 ns
     - 60
   * - the same with reltol 5e-4
     - 7
   * - the same with the comparator latches skewed to power up with Q low
     - 3
   * - the same with STRB and STRBS made from CLK by cells outside the
       logic
     - 23

The first setting is used. The sample that still stops, and the stops of
the lateref bench at typical and the laterail bench at typical and
slow_cold during the VDD ramp, are listed among the open items of the
sign-off with their causes. The failures cluster at events where many
nodes switch at once: the bias start-up, the comparator strobes and the
logic outputs. Reltol 1e-4 with gear, which the kit notes advise, also
stopped once in a trial at a comparator strobe, and takes about ten times
as long.
