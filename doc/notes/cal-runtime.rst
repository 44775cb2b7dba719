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
       The cause was the keeper of each level shifter, gated by the
       shifter's own input stage: a regenerative loop on a slow edge. The
       pull-down is now gated by VDD being absent (note on the
       level-shifter keeper).
   * - Comparator latches powering up, VDD near 0.8 V
     - QLB crawled through the threshold of the output inverter, whose
       output drives a level shifter with the same keeper. The keeper is
       gone, but cal100 sample 6 still stopped here under first-order
       Gear (below); the cause is not found.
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

With the keeper of every level shifter replaced by a pull-down gated by
VDD being absent (note on the level-shifter keeper), the validation batch
of the cal, laterail and typ benches at the three corners, over CI's
draw, finished every run but cal slow_cold sample 7, which stopped at
18.82 us at the BIASOK edge under second-order Gear. Its lateref runs
were stopped by hand before they ended, when the setting changed. Under
first-order Gear (maxord 1), every stopped run that it was tried on went
past its stop: sample 7 (run to 20 us), the nominal typ run with the
former keeper (run to 25 us), and earlier typ samples 3, 6 and 9, the
nominal typ run and cal100 sample 26, which finished. On cal typ samples
1 to 6 of the batch, first order gave the same code and the same offset
after trim as second order to within 0.05 uV.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Setting
     - Runs stopped
     - Where
   * - Gear, reltol 1e-3, 50 ns step limit, level-shifter pull-down gated
       by VDD absent
     - 1 of 69 (cal, laterail and typ benches)
     - cal slow_cold sample 7, 18.82 us, BIASOK edge
   * - the same with first-order Gear (the setting used)
     - 0 of 73
     - the sign-off run of commit d04e58f: 63 cal, 3 laterail, 3
       lateref, 3 unpowered and the typ run at typ

Over the 100 samples of seed 9 (`make cal100` on commit d04e58f), cal100
sample 6 stopped at 4.945 us under first-order Gear, as the rail
comparator's weak latch resolved its power-up state with VDD at 0.82 V,
55 ns before a rising clock edge. Rerun by hand with a 1 ns step limit to
5.3 us, the same deck went through, and the latch took about 150 ns to
resolve. Its cause is not found; the README gives the count of that run.

The decks now run first-order Gear at reltol 1e-3 with the 50 ns step
limit. It costs run time: cal typ samples 1 to 6 took 401 s to 416 s each
against 152 s to 159 s under second order, with eight or nine runs at
once on eight cores.

Run time
--------

Under second-order Gear, with eight runs at once on eight cores, a cal
run took 130 s at the median, a laterail run 190 s and a lateref run 13
to 17 minutes (the 1 ms ramp at a 50 ns step limit).

Under first-order Gear, in the sign-off run that `.ci/run` made on a
clean clone of commit d04e58f, with eight runs at once on eight cores, a
cal run took 407 s at the median and 489 s at the most, a laterail run
573 s to 647 s, the typ run 1140 s and a lateref run 39 to 42 minutes.
The whole `.ci/run` took 102 minutes, against 42 minutes under second
order; for its last 30 minutes the cores were also shared with runs
outside CI.

Since commit 2b9eeea the whole-IP runs simulate the core's extracted
netlist with its parallel fingers joined, which cut a cal run to about a
third of this time. First-order Gear was then dropped, because it makes
ngspice write past a state vector when event-driven instances are
present. The decks run second-order Gear with a 20 ns step limit, and
the benches' logic supply has 10 pF of decoupling (note on CI run time
and the fingers of the extracted core). `make cal100` on commit 1019244
finished all 100 runs, cal100 sample 6 among them.
