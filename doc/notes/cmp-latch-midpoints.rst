Comparator latch midpoints pumped above VDD
===========================================

Cause
-----

A cal run at typical stopped with "timestep too small" at 47.03 us, as the
comparators began to evaluate. The set-reset latch behind each StrongARM was
built from two NAND gates, and the node between the series NMOS of each NAND
(NQ, NQB) had no path to either rail while both devices were off. The strobe
edges coupled into it every cycle, and in the output comparator it was pumped
to 7.0 V on a 3.3 V supply before the stop.

Fix
---

The latch is a weak cross-coupled inverter pair (0.3u/2u) that OP and ON set
and reset through one 1u/0.45u NMOS pull-down each. No node of the latch is
left without a driven path, and the output polarity is unchanged. The same
sample then finished with an offset of 0.114 mV.
