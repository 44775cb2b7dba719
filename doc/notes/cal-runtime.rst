Calibration run time and stops in ngspice
=========================================

Cause
-----

The first whole-IP calibration run took 11.5 minutes on one thread with
Gear integration at reltol 1e-4. XSPICE holds trtol at 1 while digital
nodes are present, the roughly 420 transistors cost about 6 ms per Newton
iteration, and the record ran for 140 us with a 200 ns step limit. With
eased tolerances a run took under a minute, but some runs then stopped
with "timestep too small" at points that moved with each setting.

Each stop was rerun alone with every node saved, and the nodes that moved
most in the last steps named the event. Four events were found.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Event
     - Cause and fix
   * - StrongARM reset, 26 ns after a falling clock edge
     - The strobe fell 3.3 V in 1.5 ns and drove X1 and X2 0.7 V below VSS
       through the gate charge of the reset switches. Each comparator now
       filters its strobe (note on the strobe kick).
   * - Set-reset latch after each decision
     - The NAND stacks of the latch left their midpoints floating, and they
       were pumped to 7 V. The latch is now a weak cross-coupled pair set
       and reset by NMOS pull-downs (note on the latch midpoints).
   * - BIASOK and REFOK trips, while VDD passes 2.9 V to 3.2 V
     - DETB and RDB crawl through the threshold of the detectors' second
       inverters. Every step after the last accepted point was rejected on
       its truncation error, down to 6e-20 s: the run stopped at the same
       instant (19.526 us on typ sample 9) under trap, Gear, reltol 1e-4
       and itl4 100, and went on with trtol 50 or with first-order Gear.
       With 1 um devices in place of 0.45 um in both second inverters, the
       six runs that had stopped there finish, but another sample stops at
       the BIASOK trip with the slower edge at the level shifter's input.
   * - StrongARM regeneration on a 1 ms ramp
     - lateref at typ stopped at 879.05 us, 48 ns after a falling clock
       edge, while X2 of the rail comparator rose 0.8 V in 2 ns.

Runs
----

Each setting below was run on the cal bench over the 20 mismatch samples
of the CI draw at the three corners, with the drawn core extracted unless
noted. The count is of the sample runs that stopped.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Setting
     - Runs stopped
     - Where
   * - trap, reltol 1e-3, schematic core, before the latch and strobe fixes
     - 1 of 60
     - typ sample 8, 15.6 us
   * - trap, reltol 1e-3, schematic core, after them
     - 4 of 60
     - 21.8 us to 67.0 us
   * - Gear, reltol 1e-3, 50 ns step limit
     - 2 of 60
     - typ samples 3 and 11, REFOK trip
   * - the same with 20 fF on RDB and REFOK
     - 2 of 60
     - typ samples 2 and 9, REFOK trip
   * - the same as the third row with cshunt of 1 fF, stopped after 54 runs
     - 6 of 54
     - 13.9 us to 22.1 us, BIASOK and REFOK trips
   * - Gear, reltol 1e-3, 50 ns step limit, 1 um detector inverters
     - 1 of 60
     - typ sample 6, 16.39 us, BIASOK trip
   * - the same with trtol 50, stopped after 37 runs
     - 22 of 37
     - offset after trim up to 0.415 mV where it finished
   * - Gear, reltol 1e-3, 50 ns step limit, 1 um detector inverters and
       level-shifter inputs
     - 0 of 60
     - the runs without mismatch at typ (cal and typ benches) stop at
       19.40 us, REFOK trip

The last setting is the one used. Its laterail runs finish at every
corner, and its lateref runs are judged in CI. The nominal cal and typ runs at typical still stop at the REFOK
trip, so the three rows that they feed are open in the sign-off. Over 100
samples of seed 9 (`make cal100`), four runs stopped: two at the REFOK
trip (19.15 us and 19.32 us), and two at 4.75 us and 4.95 us, where the
weak output latches of the comparators settle with VDD near 0.8 V and QLB
crawls through the threshold of the 0.4 um output inverter. Each change moved the stops
from sample to sample. Every stop comes where a slowly moving node passes
through a stage of high gain (the two detector trips and the latches'
power-up), and no tolerance or capacitance that was tried removed them.

First-order Gear (maxord 1) finished each of the five stopped runs that
were tried with it: typ samples 3, 6 and 9 of earlier settings without
the step limit, and with it the nominal typ run and sample 26 of seed 9
of the setting used. On samples 1 and 3 it gave the same offset after trim
as second-order Gear to within 0.1 uV. It took 390 s a run without the
step limit against 130 s with eight runs at once, and about twice as long
as second-order Gear with it. It is the next step, together with the
lengthening of the comparators' output inverters, and was not adopted
here because its CI time was not yet measured.

Run time
--------

With eight runs at once on eight cores, a cal run took 130 s at the
median in the batches above, a laterail run 190 s and a lateref run 13 to
17 minutes (the 1 ms ramp at a 50 ns step limit). Four cal100 samples
rerun by hand, four at once on an otherwise idle machine, took 185 s to
192 s each, and one of them alone on one thread of the idle machine took
146 s.
