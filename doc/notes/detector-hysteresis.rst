Detectors without hysteresis
============================

Cause
-----

BIASOK and REFOK were plain current comparators: a PB copy against an NB
copy in the bias, and a copy of the trim reference current against a PB
copy in the trim reference, each into a chain of inverters. On a slow
supply or reference the compared currents cross slowly, so DET and RD
crawl through the first inverter's threshold. Whole-IP runs stopped in
ngspice at those edges, and the decks needed a 20 ns step limit to pass
them. In silicon such an edge chatters with noise and draws crowbar
current for as long as it lasts.

Fix
---

Each detector has a second, switched sink on its compare node, gated by
the first inverter's output. The sink is on while the flag is low, so the
node snaps high once the copy wins, and falls back only when the source
drops below the first sink alone. REFOK's sink is split 4.1/1.1, so its
rising trip stays where it was and it falls about a fifth lower (refok
bench). The start-up bench counts the rising edges of each flag on 1 us
and 1 ms ramps at every corner.

Three stops on the way
----------------------

Each was found by rerunning the stopped run folder with every node saved
and reading the last accepted points. The whole-IP decks ran without a
step limit for these runs.

1. With the switch between the compare node and the copy, 12 of 16 cal
   runs at typ stopped at the REFOK edge (18.5 us to 18.9 us) or the
   BIASOK edge (15.6 us to 16.4 us). The switch's gate swings by the full
   supply as the first inverter's output falls, and its gate charge kicked
   the compare node back against the snap. A version that steered the
   copy to VDD instead of opening it stopped the same way. The switch now
   sits under the copy, whose drain shields the compare node, and the
   switch is 0.3/0.45 um. The five runs that had stopped at typ then ran
   through.
2. Without a step limit, two of eight runs at slow_cold still stopped,
   at the BIASOK edge (18.49 us) and the REFOK edge (21.39 us), with the
   first inverter's output falling 0.6 V in the last accepted step.
   15 fF of MIM on DETB and on RDB let both runs pass, but the sign-off
   run of commit 73aa9ca, at the decks' 20 ns limit, then stopped cal
   slow_cold samples 3 and 12 at 21.55 us and 21.58 us. A rerun of
   sample 3 with every node saved showed RDB falling through the output
   inverter's threshold at 18 V/us, 0.36 V in its last 20 ns step, as
   REFOK began to rise: the slowed RDB had become the slow input of the
   next high-gain stage. Both samples passed to 25 us with the
   capacitors removed, and the capacitors are gone.
3. The start-up bench had left BIASOK and REFOK unloaded (note on the
   REFOK kick). It counts a flag as high above half VDD and above 0.6 V,
   because near VDD 0.15 V both flags sit at half VDD and counted as an
   edge on the 1 ms ramp at fast_hot.

Step limit
----------

With the three fixes, the ten cal runs that had stopped ran through their
detector edges (to 25 us, reruns of their folders) at 20 ns and at 50 ns,
and at 100 ns one of the ten still stopped at the REFOK edge. A batch of
27 cal runs at 50 ns (three corners, eight samples of the sign-off draw)
then stopped twice: typ sample 2 at 16.20 us, at the BIASOK edge, and
fast_hot sample 5 at 13.52 us. The late-reference run at typ stopped at
50 ns as the StrongARMs regenerated 56 ns after a strobe (115.06 us), with
X2 of the rail comparator rising from 0.30 V to 1.66 V over its last two
steps. The whole-IP decks therefore keep their 20 ns step limit. The
edges pass through it, but ngspice still needs the short steps to follow
an edge that comes after a run of long ones.

Bridge edges
------------

The sign-off run of commit f951284 then stopped one of its 63 cal runs,
typ sample 14, at 41.0128 us, 12.8 ns after a rising clock edge, as the
logic's outputs began to move through their bridges with 200 ps edges. No
analog node moved by more than 0.1 mV in the last accepted steps, which
were already 1 ns to 2 ns long. Rerunning the deck a second time within
the same ngspice process, after the stop, does not work: the d_cosim
instance comes back with no inputs or outputs. With 1 ns bridge edges
the same run went past 45 us, and the bridges now use them. The stops
that remain in this design are numerical events of this kind, spread over
about one run in thirty, and no single option or device cures every one.

With the output latch skewed four to one, a batch of `signoff sim` cal
runs on commit eb4c824 (the sign-off's draw, stopped after 37 of 63 runs
for lack of time) stopped typ sample 18 at 31.014 us, 14 ns after a
falling clock edge, as the strobes' bridge and shifter path moved. Its
event was not traced further. The decks' stop rate, about one run in
thirty to forty, is the open problem of this design's simulation.

Later: that stop was traced under gdb to Newton iterates of the strobe
level shifters running to NaN, and the decks were changed at that cause
(logic model answering in 0.3 ns through 100 ps bridge edges, XSPICE's
truncation tolerance). The bridges' 1 ns edges above gave way to 100 ps
edges then. `.ci/run` on commit 8b5ca00 finished every whole-IP run (note
on Newton iterates gone to NaN).

Later still: with longer steps the detectors' edges stopped runs again,
and the traces showed why the edge capacitors above had only moved the
trouble: every node that stands at a switching point while the slow input
crosses needs charge of its own, the output inverter's too. DETB and RDB
have their plates again, BIASOK, REFOK and the down-shifters' P have
plates as well, and the decks run xtrtol 5 at the 20 ns step limit (note
on Newton iterates gone to NaN).

The first plates on DETB and RDB went to VSS, and the startup bench then
counted two rises of BIASOK and of REFOK in 4 and 5 of its 6 runs: on the
1 ms ramp at slow_cold the weak first inverter held DETB behind VDD, so
BIASOK read high from VDD 0.64 V to 0.73 V, and REFOK from 0.64 V to
0.78 V, before their real rise. Those plates now go to VDD, so DETB and
RDB follow VDD up and the flags stay low; the plates on BIASOK and REFOK
go to VSS and P's goes to VDDL, each towards "not ready". The startup
bench then counted one rise in all six runs.
