Comparator latches balanced at low VDD
======================================

Cause
-----

The typ, lateref and some cal runs stopped with "timestep too small" while
VDD was between 0.9 V and 1.2 V. The logic was still in reset, but STRB
followed CLK, so each StrongARM evaluated with its preamplifier unbiased and
both inputs at 0 V. OP and ON rose together to about 0.4 V, and the latch
sat exactly balanced until VDD was high enough to regenerate.

Fix
---

The logic holds STRB and STRBS high while it is in reset, so every latch
is reset until BIASOK and REFOK have passed the synchroniser.
