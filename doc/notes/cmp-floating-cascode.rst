Comparator cascodes turning off with a large input
==================================================

Cause
-----

Runs of the cal and lateref benches stopped with "timestep too small"
while OUT fell toward REF, after the shunt step to 0 mV and during
power-up. A large difference at the output comparator's inputs turned one
side of its pair fully off, and the cascode above it with it, so the
cascode source (CP) collapsed. When the side turned on again, CP had to
rise by about 0.5 V in a few tens of nanoseconds before the cascode
conducted. A bleed of about 80 nA from CP and CN to VSS made the collapse
deeper and did not help.

Fix
---

A PMOS source of about 80 nA, mirrored from PB, feeds each cascode source,
so both cascodes always conduct and CP and CN hold their level through
any input. The two currents are equal, so they add no offset beyond their
mismatch. The preamplifier tail also has a series switch driven by CALB,
so the output comparator draws no tail current after DONE, when it is not
used, and its pair no longer follows OUT.
