Model draws of the trim DAC
===========================

Failure
-------

The first calibration statistics of the model, at typ with two mismatch
draws of the block runs, gave an offset after trim of up to 1.94 mV and
98.3 % of 10,000 draws within 0.5 mV. The 100 transistor samples of
`make cal100` stay within 0.29 mV.

Cause
-----

Each bit step was drawn on its own from the spread of that bit over the
block runs. Across the two runs every bit moved by the same share (about
5 % low in one and 1.5 % high in the other), because the DAC reference
current and the pair's gm set all the steps together. Drawn apart, the six
bits lost their binary weights, so some draws had a DAC that was not
monotonic and the search stopped beside the best code. The comparator's
spread was also lost, because its threshold was read on a ramp of 0.25 mV
a decision, and both runs fell within one decision.

Fix
---

The offset at mid-code, the six bit steps and the search unit's shift are
drawn together, from their mean and covariance over 12 mismatch runs of
the trim deck. The comparator's spread comes from the preamplifier's DC
balance on 12 mismatch runs, about the transient threshold of the nominal
run, whose ramp now moves 0.5 mV a decision over ±16 mV and is read at the
middle of the step. With these draws the model at typ gives 0.133 mV
sigma and at most 0.379 mV after trim, and every draw lies within 0.5 mV
(`signoff sim` of the model bench at typ, before it was committed).
