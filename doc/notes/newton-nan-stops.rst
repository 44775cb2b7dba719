Whole-IP runs that stopped on a Newton iterate gone to NaN
==========================================================

Failure
-------

About one whole-IP run in thirty to forty stopped with "Timestep too
small ... cause unrecorded", each at its own instant, and a stop moved to
another sample whenever the circuit changed. The sign-off run of commit
eb4c824 stopped cal typ sample 18 at 31.0143 us, 14 ns after a falling
clock edge. A rerun of that run folder with every node saved showed no
node moving in the last accepted steps: the stop was not an edge of the
circuit.

What was run
------------

The run folder was rerun under gdb on the machine's ngspice 45 (stripped;
the addresses of its transient loop, its Newton loop and its convergence
test were found in its disassembly from the strings they print), with
the logic model printing each of its input and output events:

* The logic's two strobe outputs fell at 31.0043 us, and the bridge began
  their 1 ns fall at 31.0142585 us, the last accepted point.
* The first step after it (0.577 ns, first order) failed the Newton loop,
  and so did every step after it, each an eighth of the last, down to
  2e-19 s (the minimum step), where the run stopped. No time point of the
  run before it had failed the Newton loop.
* The convergence test failed on every iteration of those steps because
  the solution held NaN in 3458 of its 3964 unknowns. "cause unrecorded"
  is ngspice's word for a NaN: its convergence test records no node then.
* The iterates of the first failing step: the strobe buffer's output went
  to -0.78 V at the 4th iteration, the level shifters' pull-down
  midpoints (XB1) and the internal source and bulk nodes of their
  high-voltage devices to -5 V, -21 V, -71 V and then -1.9e6 V by the
  14th, and the solution became NaN. ngspice 45 allows 100 iterations a
  time point here (``itl4`` changed nothing), and every later step starts
  from the last iterate, so a NaN never leaves: each smaller step fails
  at once.
* The same strobe edge four microseconds earlier (27.0148 us) took the
  same path to -68 V and came back, converging on the 23rd iteration.
  The strobe edges at 27.01 us and 29.01 us needed 23 and 21. With one
  run in thirty to forty stopping and some 44 strobe edges a cal run, an
  edge goes on to NaN about once in 1,300 to 1,800 (an estimate from the
  stop rate, not a count).

The kit's PSP model has no voltage limiting, so nothing stops a Newton
step from forward-biasing a junction by volts, which is what the
iterates show.

Settings tried on that run folder (the number of Newton iterations that
the worst strobe edge of the first 30.9 us needed, read with gdb; the
other steps of the run need at most 12 to 14):

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Setting
     - Worst strobe edge
   * - second-order Gear, reltol 1e-3, xtrtol 7, logic delay 10 ns (the
       decks' setting)
     - 23 and 21 iterations
   * - bridge edges of 5 ns in place of 1 ns
     - 20
   * - an RC of 10 kohm and 50 fF after each bridge output
     - 25
   * - xtrtol 1, xtrtol 3
     - 29, 34
   * - reltol 1e-4
     - 21
   * - cshunt 1 fF
     - 23 (31 at another edge)
   * - trap
     - 23 and 28
   * - the level shifter's hold device at VSS, below the input device
     - 18 and 12
   * - logic delay 1 ns
     - 18
   * - logic delay 0.3 ns
     - 10 (the clock edge itself needs 12)

itl4 at 6 and 10, in the deck or in the control block, left the limit at
100 and the stop where it was. A cal batch under trap (CI's draw, 48 runs
before it was stopped) stopped slow_cold sample 20 at 49.0142 us, 14 ns
after a rising clock edge, the same event on the rising strobe.

Fix
---

The logic model answers 0.3 ns after its inputs change (ip_power_up.inc),
as the synthesised flops and gates do, in place of 10 ns. Its outputs then
move inside the clock's 5 ns edge, where ngspice's steps are already a
few tens of picoseconds, so the strobe buffers and the level shifters
switch over several short steps and no strobe edge needs more Newton
iterations than the clock edge itself. The 10 ns had been a choice of the
model, not a property of the logic. The power-up trips of BIASOK and
REFOK still take up to 23 iterations once a run, through the down-shifters
and the logic supply's buffers; they are not changed here.

The first ``.ci/run`` with the 0.3 ns answer (commit d3cdb3a, stopped
by hand once this was known) stopped cal slow_cold sample 20 at
61.0038 us, 3.8 ns after a rising clock edge, with the same "cause
unrecorded". Its run folder under gdb: the logic's strobe output moved
inside the clock edge as intended, the steps then doubled along the
bridge's 1 ns linear ramp (40 ps, 80 ps, 160 ps, 320 ps), which shows no
truncation error, until the strobe buffer and its level shifter had to
switch inside one step. The bridges' edges are now 100 ps, as a standard
cell's output is, so each edge is over in two or three of the short steps
and the buffers switch under the truncation error's control. With both
changes that run folder went past 61.1 us, its strobe edges needing at
most 16 iterations, and typ sample 18's folder went to 34 us with at most
12 at its strobe edges. The power-up trips still needed up to 34
iterations in the slow_cold run, once each.

The second ``.ci/run`` (commit 1b64699, both changes, 54 min 2 s, 19,781 s
of user time) finished all 63 cal runs, and every other whole-IP run but
one: lateref at typ stopped at 171.05 us, 50 ns after a falling clock
edge, with VDD at 2.77 V. Its folder under gdb: the rail comparator's
StrongARM regenerated, X2 rising 0.24 V, 0.40 V, 0.88 V, 1.78 V over steps
that grew from 1.3 ns to 2.5 ns, the next step was 4.6 ns, and its
iterates ran through the three comparators to -1726 V and on to NaN. The
decks had run with xtrtol 7, which raises the truncation tolerance seven
times over XSPICE's own value of 1, so the steps followed the
exponential too loosely. With xtrtol 1 the same folder went past 175 us.
The decks now keep XSPICE's value (ip_power_up.inc).

The same run failed late_logic_done_time at slow_cold with -0.70 us: DONE
crossed its level 0.70 us before VDDL reached 1.08 V. That was a 0.2 ns
spike to 0.9 V on DONE at VDDL 0.70 V, when the logic model released its
flops and its bridge dropped DONE's buffer input from the nominal 1.08 V
in 100 ps into a buffer powered from 0.70 V. A logic output at VDDL's own
level would not do this. The bench now reads DONE's last rise (note in
latevddl.sp); a logic that never drops DONE still fails the row.

Only these run folders were traced with the fix; the whole-IP runs of
``.ci/run`` are what judge it.

Larger steps, tried on commit 1d49ef8
-------------------------------------

To cut the CI's run time, the whole-IP decks were rerun with other step
limits, truncation tolerances and KLU (note on CI run time). These stops
came of it, each with "cause unrecorded" unless named:

- At a 100 ns step limit, xtrtol 7 and KLU, 29 of the first 51 cal runs
  to end stopped (sign-off draw; 17 of 20 at typ, 2 of 20 at slow_cold,
  10 of 11 at fast_hot), all at the BIASOK edge (near 16 us at typ,
  13.5 us at fast_hot, 18.5 us at slow_cold) but two near 4 us, and
  fastramp at typ and lateref at fast_hot stopped as well. The nominal
  cal deck at typ with xtrtol 7 and a 200 ns limit, without KLU,
  stopped at 16.02 us. Its last points, written with every node saved:
  the bias detector's DET rose 0.87 V to 1.08 V and DETB fell 2.53 V to
  2.17 V over an 80 ns step,
  after which BIASOK had to switch inside the next one. With the logic
  supply detector's BIASOK hold (XMB in vddlok.sp) tied off, the same deck
  went past 30 us; with the down-shifter's input tied off instead, it
  stopped at the same instant. So the step that fails is the one in which
  BIASOK releases G, and G, GB, OKB and OK follow inside it. At 20 ns
  these edges take several steps each.
- At 20 ns with xtrtol 7 and KLU, cal slow_cold sample 3 stopped at
  18.374 us and fast_hot sample 6 at 16.76 us, both at the BIASOK edge,
  where DETB fell 0.42 V in the last 20 ns step. Without KLU the same
  settings finished all 63 cal runs, so KLU is not used.
- At 20 ns with xtrtol 7 without KLU, 78 of 79 whole-IP runs finished;
  lateref at typ stopped at 171.05 us as in the CI of commit 1b64699
  above, its three StrongARMs regenerating over 1 ns to 2.5 ns steps
  (rail comparator X2 0.18 V, 0.40 V, 0.88 V, 1.77 V). With xtrtol 5 and
  with xtrtol 3 that run finished (in 320 s and 380 s on a shared
  machine).
- At 20 ns with xtrtol 5, cal typ sample 11 stopped at 15.91 us, at the
  BIASOK edge. The logic supply detector now takes BIASOK through a
  60 ns RC (note on the logic supply detector's trip), and that folder
  then went past 30 us.
- At 100 ns with xtrtol 5 and that RC, cal typ sample 7 stopped at
  18.84 us at REFOK's edge: RD rose 0.14 V a step, RDB fell 2.86 V to
  2.62 V over the last one, and REFOK had to switch inside the next. With
  a 0.1 pF plate on RDB the folder went past 26 us (its control, without
  the plate, stopped at the same instant). RDB in dacref.sp and DETB in
  bias.sp now have such plates, so the weak first inverter takes tens of
  ns over each edge.
- At 100 ns with xtrtol 5, the RC and both plates, 7 of the first 46 cal
  runs to end stopped, all at slow_cold: four at the BIASOK edge
  (18.38 us to 18.71 us), where in sample 1 DETB fell 2.55 V to 2.34 V
  over the last 50 ns step before every shorter one failed, and three
  near 21.3 us (21.24 us, 21.26 us and 21.54 us; not traced).

The Newton iterates of these stops
----------------------------------

Two of them were traced under gdb as before, printing at every Newton
iteration of the failing step the nodes that moved most:

- cal typ sample 19 at 20 ns, xtrtol 5, with the RC and both plates,
  stopped at 18.8623 us. The step to 18.8823 us: iteration 1 moved RDB
  from 1.64 V to 1.35 V, iterations 2 and 3 REFOK to 0.58 V and 0.90 V,
  and iteration 4 put the down-shifter's P (xdnref.p, the VDDL input
  stage's output) at -10.76 V. From there the thin-oxide inverter and
  buffer after it ran to -444 V and 2059 V, VDDL to 22.9 V, and by
  iteration 13 3468 unknowns were NaN. At that instant both devices of
  the input stage are saturated, so P has almost no conductance, and a
  Newton step moves it by the stage's current over that conductance.
- cal typ sample 18 at 100 ns with the down-shifter's P on a 0.1 pF plate
  stopped at 18.6186 us. The 66 ns step after it: iteration 1 moved RDB
  from 1.70 V to 0.62 V and iteration 2 put REFOK at 45.8 V and P at
  -15.4 V; the up-shifters followed to 3e4 V by iteration 9, and NaN came
  at iteration 24. REFOK, the second inverter's output, had only 5 fF.

Each node whose driver stands at its switching point while a slow input
crosses it needs charge of its own, so that C/h bounds the Newton step.
P in lsdn.sp, BIASOK in bias.sp and REFOK in dacref.sp now have 0.1 pF
plates. The folders of both stops then went past 30 us (each control,
unchanged, stopped at the same instant). With the plate on P alone, a
100 ns batch of every whole-IP run (sign-off draw) had three stops: cal
typ sample 18 above, cal fast_hot sample 5 at 13.58 us (the BIASOK edge)
and typ at 18.83 us (REFOK's edge); lateref, laterail, fastramp,
latevddl and unpowered finished at every corner.

With the plates on BIASOK and REFOK as well, the 100 ns batch still
stopped cal fast_hot sample 3 at 13.69 us and slow_cold sample 1 at
18.88 us, 2 of the first 52 cal runs to end. The first, traced: on a
3.6 ns step, iteration 1 put the logic supply flag's buffer output
(VDDLB) at 917 V and its inner node at -87 V, with the down-shifter's
output VDDLL, the buffer's input, at 0.68 V, half way through its
switching; by iteration 4 the other down-shifters and up-shifters had
followed. Each plate moves the failing node one stage down a chain whose
input crosses slowly, so 100 ns was given up, and 50 ns was tried next
(note on CI run time).

At 50 ns with xtrtol 5, the RC and the plates, every whole-IP run of the
sign-off draw finished (79 runs). The plates on DETB and RDB then went
from VSS to VDD, because the startup bench counted false rises of
BIASOK and REFOK at low VDD with them on VSS (note on detector
hysteresis), and P's went to VDDL. In the batch after that, latevddl at
slow_cold stopped at 31.94 us as VDDL rose: on a 12.6 ns step, iteration
1 moved GB from 1.38 V to 2.50 V, and iteration 2 put OKB, the logic
supply detector's second inverter output, at -11.5 V, and through it
the shifters' hold gates; NaN followed. OKB now has a 0.1 pF plate to
VDD, and that folder went past 40 us (its control stopped at the same
instant).

The next 50 ns batch, with that plate, stopped cal typ sample 18 at
3.99 us, with VDD at 0.66 V: on a 50 ns step the trim bits' shifter
outputs and the DAC's switch nodes in the core ran to tens of volts from
the first iterations (TH3 -0.35 V, the DAC's tail gates 1 V to 3.5 V, its
sources -46 V by iteration 5). This is the region where every device
leaves deep subthreshold, and it was not taken further. The decks went
back to the 20 ns limit, keeping xtrtol 5, the RC and every plate. At
20 ns every cal, fastramp, laterail, latevddl, typ and unpowered run of the
sign-off draw finished, but lateref at typ stopped at 127.05 us: on a
4.65 ns step, iteration 1 put the rail comparator's X2 at 3.73 V from
1.83 V, above VDD, and the preamplifier's tail and cascode nodes followed
(TP 8.1 V by iteration 6), as at 171.05 us with xtrtol 7. lateref now sets
xtrtol 3 in its own control section (a second .options line does not
override the first); with 3, lateref finished at all three corners
(488 s each, six runs at once).

Without the step limit
----------------------

The decks were then run without a step limit below their 200 ns output
step (`signoff sim` of the whole-IP benches, sign-off draw, eight at
once). At xtrtol 5 three of 78 runs stopped: cal typ sample 18 at
3.979 us and typ sample 2 at 4.683 us, with VDD at 0.66 V and 0.77 V,
and latevddl slow_cold at 31.82 us as VDDL rose. Sample 18 was traced
under gdb. The step after 3.978722 us was 55 ns long, grown from 35 ns
while TH3, the up-shifter output of trim bit 3, was falling from 0.47 V
to 0.25 V (the shifters' latches settle their power-up state there).
Iteration 1 put TH3 at -0.35 V, iteration 4 the DAC's drain nodes in the
core at 3.0 V to 3.8 V with VDD at 0.67 V, and by iteration 10 they stood
at hundreds of volts; 3476 unknowns were NaN at iteration 65. Each of
the 13 retries, from 6.9 ns down to 2e-18 s, began from that NaN
iterate (its first iteration read NaN everywhere), because ngspice starts
a retried step from the last iterate of the failed one. The failed step
ran 100 iterations; as found before, itl4 leaves that limit at 100.

The same two cal folders at xtrtol 1 and at xtrtol 3, with no step limit,
went past 6 us: with the tighter tolerance the steps do not grow while
the shifters settle. At xtrtol 3 every run of the next batch of the 78
finished in ngspice, but cal typ sample 8 ended at 61.0028 us on the
logic model's "time reversal" (note on CI run time). The decks now run at
xtrtol 3 with no step limit below 200 ns.

In the sign-off run of commit f70274f each of the specification's 79
whole-IP runs finished, but the planted fault that takes the logic's VDDLOK input from
VDD stopped its latevddl run at typ at 3.956 us, with VDD at 0.65 V, so
signoff could not show the fault caught and the run failed. The stop lies
in the same region as those above, where the shifters settle their
power-up state, so the cause is not gone: at xtrtol 3 without a step
limit it was met in 1 of the 82 whole-IP runs of that sign-off run (the
fault reruns latevddl at three corners), and in none of the 78 of the
`signoff sim` batch before it. The latevddl deck, which the
fault reruns, went back to a 20 ns step limit; its three runs and the
fault's three then finished, the fault failing its DONE time and offset
rows at every corner (DONE 0.50 us to 0.14 us before VDDL reached 1.08 V,
offsets -12.4 mV to -12.1 mV). The other decks keep no limit. A power-up
that holds the shifters' latches in their reset state from the lowest
VDD, with no regeneration as they settle, would remove the event; it was
not tried.
