Trim step in the loop larger than the block figure
==================================================

Cause
-----

The offsets before and after trim of the sign-off's calibration runs gave a
step of about 0.45 mV per code at the shunt input, against 0.399 mV to
0.418 mV in the note on the trim step. The trimstep bench, which sets codes
on the front end in calibration mode and reads OUT at each, gave 0.456 mV at
typical, 0.464 mV at slow_cold and 0.442 mV at fast_hot for that circuit,
within 1.5 % of the figures fitted to the calibration runs. The step in the
loop is 2 Iunit / gm1 x 21/20. With the unit at 43.5 nA and gm1 of the pair
at 200 uS (both read from the operating point at typical), that gives
0.457 mV, so the loop figure is the step that the circuit really has. The
0.40 mV figure would need gm1 near 228 uS. The bench that gave the block
figure is no longer in the project and was not rerun, so why it read low
is not known. The same bench in calibration mode and in normal mode gives
the same step, and widening M3 and M4 back to their earlier size moved it
by less than 0.1 %.

Fix
---

The tail current went from 20 uA to 25 uA for slew margin, which raised
gm1 and brought the step to 0.376 mV to 0.392 mV. The DAC reference device
then went from 58 units to 56, which gives 0.390 mV (fast_hot) to
0.407 mV (slow_cold), and at least 12.08 mV from mid-code to either end.
The trimstep bench prints the step and both half ranges at every corner,
and the project's rows hold them to 0.375 mV to 0.42 mV and at least 12 mV.
