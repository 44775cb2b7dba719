Level-shifter keeper and the stops at slow edges
================================================

Failure
-------

The cal and typ runs at typical without mismatch stopped in ngspice at
19.396 us ("timestep too small", step 6.25e-20 s), while VDD passed 3.2 V
and REFOK tripped. The same kind of stop had come at the BIASOK trip and,
in `make cal100`, at 4.75 us and 4.95 us as the comparators' output
latches powered up near VDD 0.8 V (note on calibration run time). Each
change of tolerance, capacitance or device length moved the stops from
sample to sample and removed none of them.

Cause
-----

Every level shifter down to VDDL had a keeper: a long NMOS from its input
A to VSS, with its gate on P, the output of the shifter's input stage. It
was meant to hold A low while A's driver has no VDD. It also closes a
loop: A rises, P falls, the keeper lets go, A rises further. Where A's
driver passes slowly through its own threshold, the driver's output
conductance is small, the loop gain exceeds one and A snaps. With the 50
ns steps that the VDD ramp allows, ngspice could not follow the snap and
cut the step until it stopped.

The stopped typ deck was rerun by hand, each run to 25 us:

- as it was: it stopped at the same instant;
- with the logic's REFOK input tied to VDDL: it stopped at the same
  instant, so the logic's event plays no part;
- with first-order Gear: it finished;
- with the keeper of the REFOK shifter removed: it finished;
- as it was, with a 1 ns step limit from the start to 19.6 us: it
  finished. REFOK rose from 0.55 V to 2.82 V in 8 ns (19.4354 us to
  19.4431 us) while RDB, its driver's input, moved only 0.14 V: the snap
  of the keeper loop.

The detector outputs BIASOK and REFOK and the three comparator outputs
all drive such a shifter, and every stop that the note on calibration run
time had recorded lay on one of these edges. The fix did not end the
stops at the comparators' power-up (note on calibration run time).

Fix
---

The pull-down now takes its gate from OFF, a small inverter on VDDL whose
input is VDD (analog/lsdn.sp). OFF is high while VDD is absent, so A is
held low as before, and low once VDD is up, so the pull-down is off and
nothing feeds back from P. VDD reaches the inverter only at thick-oxide
gates, so no junction connects VDDL and VDD. A DC sweep of VDD from 0 V to
3.3 V with VDDL at 1.2 V, run by hand at typ, put OFF's fall at VDD 0.55 V
and the peak current from VDDL at 5.7 nA there.

With the new shifter, the six runs that had stopped (the cal and typ runs
at typ without mismatch, and cal100 samples 26, 47, 72 and 100) were
rerun by hand from their run folders with the new shifter in its netlist,
and all finished. The added devices leave the mismatch draw of the others
unchanged: the 62 CI sample runs that finished in the validation batch
below gave the same offsets after trim as before, to the last digit.

The validation batch (`signoff sim` of the cal, laterail, typ and lateref
benches at typ, slow_cold and fast_hot, CI's draw) then finished every run
but one: cal slow_cold sample 7 stopped at 18.82 us, at the BIASOK edge.
No keeper is left there, and the edge is resolved at a 1 ns step limit:
BIASOK rose from 0.67 V to 2.61 V in 5 ns. In the stopped run the last
accepted point lay 50 ns after the one before it, with the edge inside the
next step, and second-order Gear rejected every shorter step down to
6e-20 s. With first-order Gear the same deck finished, and the decks now
use it (note on calibration run time). The validation
batch and `make cal100` on the new circuit are recorded in the README.
