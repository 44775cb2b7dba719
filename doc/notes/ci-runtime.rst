CI run time and the fingers of the extracted core
=================================================

Failure
-------

The landing's CI of commit dda66dd did not finish within its 7200 s. The
same `.ci/run` on a clean clone here had taken 120 min 55 s: 5785 s for
the specification's runs and 1338 s for the planted faults.

Cause
-----

The run folders of that sign-off run give the time of each run, with
eight at once on eight cores.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Bench
     - Runs
     - Time of each run
   * - cal
     - 63
     - 437 s on average, 27,563 s in all
   * - lateref
     - 3
     - 1798 s to 1912 s
   * - model
     - 3, and 3 more in its fault
     - 752 s to 799 s
   * - laterail
     - 3
     - 498 s to 526 s
   * - typ
     - 1
     - 997 s

signoff starts the benches in the order of the rows that use them, and
the project's own rows come after the specification's, so the lateref
runs started only at 3845 s and ended the specification's part at 5785 s.
In the faults, the comparator fault reruns the model bench at each corner.

ngspice's statistics for cal typ sample 6 (rerun from its run folder)
gave 10,711 accepted and 6,066 rejected time points, 56,456 iterations
and 8,000 equations, and 261 s of its 307 s went to loading the devices.
Magic gives each finger of the drawn core as a device of its own, so the
core brought 705 of the deck's 1087 MOS devices.

Second-order Gear took 145 s for the same run against 323 s, but cal
slow_cold sample 7 still stopped under it at 18.82 us, the BIASOK edge
(note on calibration run time). With the KLU solver the run took 19 %
less time, and sample 7 under second order then stopped at 22.25 us, the
REFOK trip. Neither was adopted.

Fix
---

layout/merge.py joins fingers with the same drain and source nets (in
either order), gate, bulk, model and length into one device, adding
widths, finger counts and junction areas and perimeters, and
`make all` writes build/layout/core_merged.spice from Magic's netlist.
signoff/pyrsense.toml names it as the core's extraction, so every
whole-IP and model run simulates it, and signoff matches it against the
schematic. signoff/core.toml still signs off Magic's netlist as it is.

The nominal cal run at typ took 127 s alone against 409 s, with the same
code (32) and DONE time (42.8313 us). The offset after trim moved from
0.05647 mV to 0.05603 mV, the error at 100 mV from -1.019 mV to
-1.033 mV and the supply current from 181.986 uA to 181.914 uA. The
slew bench at typ gave 9.1282 V/us against 9.1208 V/us. `signoff sim` of
the cal bench at typ, 21 runs with eight at once, took 115 s to 130 s a
run, and every run finished. The model bench at typ took 141 s alone.

Mismatch of joined fingers
--------------------------

The kit draws the threshold and mobility mismatch of a device with a
sigma scaled by its whole area, which joining leaves unchanged. It also
draws an absolute 3 nm of width and length once per instance, which a
joined device takes once, as the schematic's multi-finger device does,
where separate fingers averaged it. Every sample's draw changed as well,
because fewer devices draw. Over CI's 20 samples at typ the offset before
trim went from 0.79 mV sigma with separate fingers to 1.06 mV with joined
ones. Over the samples of `make cal100` (seed 9) it was 0.989 mV on
commit d04e58f (99 runs that finished) and 0.981 mV on commit 1019244
(100 runs), so the larger sample shows no change from the joining.

A heap write past a state vector
--------------------------------

The sign-off run of commit 2b9eeea took 38 minutes, but laterail at
slow_cold died 2 s into its transient with glibc's "corrupted size vs.
prev_size" (ngspice exit code -6). 24 reruns of the same folder, eight at
once, ran past that point. Under valgrind the deck wrote 32 bytes past a
59,896-byte block at its first time step, every time. A deck of one
adc_bridge, an inverter and a resistor does the same under first-order
Gear (8 bytes past an 8-byte block), and neither deck does it under
second-order Gear or trap. The separate-finger netlist had the same
write, past a block of 132,472 bytes. glibc serves blocks of that size
from their own pages, so the write fell into the page's slack, which is
why no run had died of it before.

The whole-IP decks now run second-order Gear. At its 50 ns step limit,
cal slow_cold sample 4 stopped at 22.51 us: RD of the REFOK detector rose
slowly through the first inverter's threshold, RDB fell 0.62 V in a
2.7 ns step after a run of 50 ns steps, and every shorter step was then
refused. Rerun with a 20 ns or a 10 ns step limit, the same deck went
past 30 us. With 20 ns, `signoff sim` of the cal bench finished all 63
runs at the three corners, with offsets after trim of -0.228 mV to
0.225 mV, within 0.05 uV of the first-order run at each sample that was
compared (typ sample 1 and fast_hot sample 2). A cal run took about 55 s
with eight at once.

Second order and 20 ns also stopped lateref at typ at 879.05 us, the
instant at which it had stopped under second order before the fingers
were joined. ngspice named VDDL as the node in trouble. The rail
comparator was being reset after its strobe fell: X2 rose from 0.26 V to
1.65 V over its last three steps, the last 2.5 ns long. Each of these
went past 885 us: a 10 pF capacitor from VDDL to ground, trap, and a 5 ns
step limit (at three times the run time). The benches' logic supply had
1 ohm of source resistance and no capacitance, where the host's rail is
decoupled at the IP, so the benches now give VDDL 10 pF. With it,
`signoff sim` finished lateref, laterail, typ and unpowered at the three
corners and cal at slow_cold, with the same figures as without it to the
digits printed (cal at slow_cold, sample by sample). A lateref run took
about 5 minutes.

Result
------

`.ci/run` on a clean clone of commit 1019244 with an empty HOME took
20 min 42 s on eight cores: 856 s for the specification's runs, in which
the 63 cal runs took 43 s to 57 s each, and 261 s for the planted
faults. Both configurations ended SIGNOFF PASS.

Detectors, new rows and the step limit
--------------------------------------

The review of commit 012ea8c measured 64 min 29 s of wall time and
312 min of CPU time for `.ci/run` on its machine, and asked for half the
CPU time. That was not reached. The cost of a whole-IP run is set by the
decks' 20 ns step limit, and the hope was that detectors with hysteresis
would let it go. They did not (note on detector hysteresis): without a
limit, and at 50 ns or 100 ns, runs still stopped in ngspice at the
detectors' edges and as the StrongARMs regenerated after a strobe, so the
limit stays at 20 ns.

What was cut:

- The late-reference record takes VDD to 2.3 V in 20 us, where REF is
  still absent and the logic held in reset, and then follows the slope
  of the 1 ms ramp. The record is 323 us instead of 1.07 ms. A lateref run
  at typ on commit 012ea8c took 684 s of CPU (`signoff sim`, alone on one
  thread of a loaded machine).
- The cal record is 88 us instead of 96 us, since DONE now comes two
  edges earlier.

What was added: the fastramp and latevddl benches (three whole-IP runs
each), the vddlok bench (60 runs of a small deck), mismatch samples on the
trim, threshold and REFOK rows, and the vddlok fault (three latevddl
runs). A cal run at typ also grew dearer: run side by side on the same
loaded machine, it took 127 s of CPU on commit 012ea8c and 146 s on commit
f951284, because the whole IP now holds the VDDL detector, the shifters'
holds and the detectors' hysteresis.

Measured runs of December 26
----------------------------

Each is `.ci/run` on a clean clone with an empty HOME on this machine's
eight cores (`/usr/bin/time -v`). Nothing else ran beside the third; a gdb
trace and an ngspice run of one run folder ran beside the second in its
last quarter hour.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Commit
     - Wall time
     - CPU time (user and system)
     - Outcome
   * - 012ea8c (the review's run, its machine)
     - 64 min 29 s
     - 312 min
     - SIGNOFF PASS
   * - 1b64699 (logic answering in 0.3 ns, 100 ps bridges, xtrtol 7)
     - 54 min 2 s
     - 331 min
     - FAIL: lateref typ stopped (note on Newton iterates gone to NaN)
   * - 8b5ca00 (the same with XSPICE's xtrtol of 1)
     - 63 min 45 s
     - 428 min
     - SIGNOFF OPEN on the pending trim rows alone
   * - 729c85b (xtrtol 5, lateref 3; shorter cal and thresholds records;
       plates on the power-up edges' nodes)
     - 40 min 18 s
     - 227 min
     - SIGNOFF OPEN on the pending trim rows alone

The run of 8b5ca00 is the first in which every whole-IP run finished. Its
cal runs took a median of 214 s each (eight at once) against 154 s in the
run of 1b64699, and its lateref runs 680 s to 695 s. Its CPU time is
37 % above the review's, not half of it: the tolerance that lets the
decks follow a StrongARM's regeneration costs about 40 % of every whole-IP
run. Now that the stops have a known cause, a longer step limit is the
next thing to measure; it was not tried on this circuit.

A longer step limit, tried outside CI: the cal bench of commit d8c3e53
with its step limit at 50 ns (in a copy of the checkout), `signoff sim`
over the sign-off's draw, stopped by hand after the first 17 typ runs had
ended. Their median run time was 142 s against 214 s in the run above,
but typ samples 2 and 9 stopped in ngspice at 18.886 us and 18.812 us,
where REFOK trips while VDD passes about 3.1 V, with "cause unrecorded".
Those runs were not traced; the gdb traces of the other stops showed the
trips of BIASOK and REFOK needing up to 23 to 34 Newton iterations
through the down-shifters and the logic supply's buffers (note on Newton
iterates gone to NaN), so that edge is the next one to take apart before
the limit can be raised. The decks keep 20 ns.

Where a cal run's time goes, and the tolerance, step limit and record
---------------------------------------------------------------------

The nominal cal deck at typ of commit 1d49ef8, rerun from its run folder
with `rusage all` and its time points written out: 10,154 accepted and
2,298 rejected time points, 42,215 Newton iterations, and 97 s of its
120 s of analysis in loading the devices. 4,034 of the accepted points
were 20 ns steps at the limit. Each clock edge before the logic's release
took 27 points; after it, each edge took about 160, because the supply
and rail comparators are strobed on every clock and their StrongARMs and
shifters switch. ngspice sets trtol to 1 when XSPICE devices are present,
and the steps after each edge grew by only 10 % to 20 % a step.

The same deck with one setting changed at a time. The iteration counts
are exact; the times (user time of each run, five to nine runs at once on
this machine's eight cores) are only a guide.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Setting
     - Accepted points
     - Newton iterations
     - User time
   * - as committed (trtol 1, 20 ns)
     - 10,154
     - 42,215
     - 141 s
   * - abstol 1e-10, vntol 1e-5
     - 10,116
     - 40,138
     - 135 s
   * - KLU
     - 10,153
     - 42,200
     - 129 s
   * - 100 ns step limit
     - 7,182
     - 36,384
     - 121 s
   * - xtrtol 3
     - 8,018
     - 30,853
     - 86 s
   * - xtrtol 5
     - 7,222
     - 26,805
     - 98 s
   * - xtrtol 7
     - 6,830
     - 24,737
     - 71 s to 84 s
   * - xtrtol 7, 50 ns
     - 4,365
     - 19,253
     - 52 s
   * - xtrtol 7, 100 ns, KLU
     - 3,598
     - 17,905
     - 44 s
   * - xtrtol 15
     - stopped at 59.02 us
     -
     -
   * - xtrtol 7, 200 ns
     - stopped at 16.02 us
     -
     -

The offset after trim, the code and the error at 100 mV agreed with the
committed settings to 15 nV, to the code and to 1.1 uV in every run that
finished. The longer steps stopped runs at the power-up edges of BIASOK,
REFOK and the logic supply flag, and the tolerance of 7 stopped lateref
at typ; the traces, and the plates and the RC that the design has since
gained, are in the note on Newton iterates gone to NaN.

The cal record also ended 14 us after its 100 mV step, in windows of
5.5 us and 8 us. The drop now steps in 1 us, each figure is the mean over
one clock period from 2 us after an edge (the settling row gives under
0.9 us to 1 %), and the record ends at 78.2 us instead of 88 us. The
thresholds bench crossed windows of +-40 mV of VDD and +-20 mV of SHP,
five and six times the spread of its trips; they are +-25 mV and +-10 mV
now, and its record is 180 us instead of 280 us. Each measure is bound to
its window, so a trip outside it voids the run.

Result: `.ci/run` on a clean clone of commit 729c85b with an empty HOME,
nothing else running, exited 0 in 40 min 18 s of wall time and 13,535 s
of user and 65 s of system time (227 min), against 63 min 45 s and
428 min for commit 8b5ca00. The specification's part took 1652 s and the
faults 554 s. Every whole-IP run finished. That is 73 % of the CPU time of
the review's run of commit 012ea8c (312 min on its machine), not the half
that the CI bound asks, and 40 min of wall time, not 30. Before it, the
whole-IP benches of the sign-off draw (79 runs) were run with `signoff
sim`, eight at once, on every setting that was tried (note on Newton
iterates gone to NaN); at 20 ns with xtrtol 5 and the final circuit only
lateref at typ stopped, and lateref now sets xtrtol 3. What is left of the
CPU time: the 63 cal runs, the 21 thresholds runs at their 20 ns limit,
three model runs and the faults' reruns. A longer step limit would cut
the whole-IP runs by about a third more (table above), once the power-up
edges converge under it at every sample.

Without the step limit (December 27)
------------------------------------

The nominal cal deck at typ of commit b50cc1e, rerun with its time points
written out, took 6,365 accepted points and 23,474 Newton iterations. Per
2 us of record it took 113 points before the logic's release, 100 of them
at the 20 ns limit, and about 180 after it. The same deck with the limit
at the 200 ns output step (xtrtol 5 still) took 3,292 points and 17,214
iterations: about
27 points per 2 us before the release and 100 after it, each clock edge
about 90 points (the logic's strobe through its buffer and up-shifter in
steps of 20 ps to 40 ps, the comparators' reset or regeneration in steps
of 0.1 ns to 1 ns, then some 20 steps growing back to 100 ns while the
preamplifiers' loads and the strobe RC settle). perf, sampling the
first 34 us of the same deck, put 46 % of the samples in PSP103's
evaluation and 13 % more in the maths library's pow, log and exp; the deck
has 465 PSP103 instances, 140 of them in the ten up-shifters.

Each batch below is `signoff sim` of the whole-IP benches over the
sign-off draw (78 runs), eight at once, on a copy of the checkout.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Settings
     - Outcome
   * - no limit, xtrtol 5
     - 3 stops: cal typ samples 18 and 2 at 3.98 us and 4.68 us, latevddl
       slow_cold at 31.82 us (note on Newton iterates gone to NaN); cal
       runs 68 s each on average
   * - no limit, xtrtol 3
     - every run finished in ngspice, but cal typ sample 8 ended at
       61.0028 us on the logic model's "time reversal"
   * - no limit, xtrtol 3, input bridges at 1 ps
     - every run finished, with every row met
   * - the same, with the cal record ending 16.2 us after DONE, and the
       thresholds bench (21 runs) with shorter windows
     - every run finished, with every row met (99 runs)
   * - the same, with chgtol 1e-13
     - stopped by hand after 16 of the first 46 cal runs had stopped, most
       at VDD 0.6 V to 0.8 V and two during the search at 39.03 us; on
       its own the nominal run had taken 10,802 iterations against 18,449

The time reversal: d_cosim runs the Icarus model forward to each input
event it is handed, and cannot take it back. In sample 8 the model had
been run to 61.002821 us, 100 ps after the time point at which the clock
buffer's output crossed, and ngspice then rejected a step and handed it
an event at 61.0028015 us; the shim stopped the run. The input bridges
(adc_bridge) now answer 1 ps after the crossing point, so that a
rejected step must end within 1 ps of it to do the same.

The cal record now ends 16.2 us after DONE instead of at 78.2 us: a node
TIMER counts 1 V per us from DONE's rise, the drop steps from 50 mV to
0 mV at 2 us to 3 us and to 100 mV at 9 us to 10 us on it, each window is
one clock period from 2 us after an edge as before, and `stop when` ends
the run at 16.2 us. The nominal run at typ then took 18,449 iterations
(20,849 with the fixed record). Its offset after trim read 0.05087 mV
against 0.05057 mV and its error at 100 mV -0.9191 mV against -0.9171 mV
in the run of commit b50cc1e. A DONE later than 73.8 us, past the 70 us
at which it misses its row, puts the windows outside the 90 us record, so
that run's measures fail rather than read the wrong part of it.

The fastramp bench ends its record the same way, and the lateref bench
steps its drop 2 us after VDD reaches the corner supply instead of 40 us
after, reading the offset over one clock period from 2 us after a 1 us
edge; its record is 272.53 us instead of 323.33 us. A profile of the
lateref run at typ had shown 16,197 points, some 1,270 per 20 us from the
logic's release at 95 us on (its comparators strobed on every clock), and
5,200 of them after DONE at 237 us. In `signoff sim` of both benches at
the three corners (six at once) lateref took 287 s at most and fastramp
78 s, against 426 s and 150 s in the 99-run batch above (eight at once); the offsets read 0.051 mV to 0.059 mV in
both, against 0.055 mV to 0.062 mV before, DONE came at the same instants
and VDD at DONE was 2.951 V as before.

Tried and given up: the trimstep bench swept all 64 codes in one DC
sweep instead of seven operating points, each of which needs gmin
stepping from scratch; it gave the same figures to the digits printed
but took 88,284 iterations against 7,511, because each code's point
needed stepping again. `.options noopiter` cut the seven points to 6,803
iterations; it was not adopted. A 300 ps edge on the logic's output
bridges left the cal run's iterations where they were (18,877).

Result of December 27
---------------------

`.ci/run` on a clean clone of commit f70274f with an empty HOME, nothing
else running, took 37 min 46 s and 12,784 s of CPU (213 min) and failed:
the planted fault that takes the logic's VDDLOK input from VDD stopped
its latevddl run at typ in ngspice at VDD 0.65 V (note on Newton iterates
gone to NaN), so signoff could not show it caught. With the latevddl deck
at 20 ns again, `.ci/run` on a clean clone of commit f92bfdc exited 0 in
35 min 40 s of wall time and 12,229 s of user and 58 s of system time
(205 min): the specification's part 1445 s, the faults 498 s. The core's
configuration ended SIGNOFF PASS, pyrsense SIGNOFF OPEN on the pending
trim rows and their fault. Against the run of commit b50cc1e (41 min 8 s,
248 min) that is 13 % less wall time and 17 % less CPU time, and 66 % of
the review's 312 min for commit 012ea8c on its machine, not the half that
the CI bound asks; 35 min 40 s is not 30.

The run folders of that run give, eight at once: the 63 cal runs 5,019 s
in all (89 s at most), thresholds 1,163 s, lateref 800 s, trimstep 498 s
and as much again in its fault, refok 458 s, laterail 442 s, latevddl
337 s, typ 281 s. Run four at once on this machine with nothing else, one
cal run at typ took 106.4 s of user time on commit 012ea8c and 91.5 s on
commit f70274f (whose cal and lateref decks f92bfdc keeps), and one
lateref run at typ 626.1 s and 271.4 s. The same pair on commit b50cc1e,
in a batch of four run earlier the same day, took 94.8 s and 386.7 s
against 89.3 s and 527.9 s on 012ea8c, so a run's time moves by some 20 %
from batch to batch here.

What is left is mostly the clocked edges: every whole-IP run spends most
of its points on the strobe edges after the logic's release, about 90
points each, where PSP103's evaluation of 465 devices sets the cost of an
iteration. A looser charge tolerance (chgtol 1e-13) cut the nominal cal
run's iterations by 41 % but stopped runs (table above).
