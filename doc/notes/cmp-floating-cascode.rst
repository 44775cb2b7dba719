Output comparator turning on and off with OUT
=============================================

Cause
-----

Runs of the cal and lateref benches stopped with "timestep too small"
while OUT fell through about 0.7 V after the shunt step to 0 mV, at
fast_hot and slow_cold. The output comparator's preamplifier stayed
biased after DONE, so each large OUT swing turned one side of its pair
fully off and on again. The cascode source of that side (CP) floated
with no current while it was off, and jumped by tens of millivolts in a
few nanoseconds as the side turned on. A bleed of about 80 nA on CP and
CN alone did not remove the failure.

Fix
---

The preamplifier tail has a series switch driven by CALB, so the output
comparator draws no tail current once CAL falls, which it does not need
after DONE, and its pair no longer follows OUT. The supply and rail
comparators keep their tail on. The bleeds stay, so CP and CN sit at VSS
rather than floating while a side is off. The cal bench then runs at all
three corners and the lateref bench at fast_hot.
