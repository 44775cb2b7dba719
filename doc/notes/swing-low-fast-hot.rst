Low swing at fast_hot
=====================

Cause
-----

swing.low_v was 0.326 V at fast_hot against the 0.3 V limit. With M6 at
2 um, its output conductance rose from 6.0 uS at OUT = 1.0 V to 15.4 uS at
0.3 V, ten times that of M7, so the open-loop gain fell to half its peak
near 0.33 V.

Fix
---

M6 is 840u/1u. Its output conductance varies far less with Vds and its
saturation voltage is lower, so the gain curve is flatter against its
peak. The attempts were a 420u/1u M6 (0.301 V), 1680u/2u with wider loads
(0.283 V), 630u/1.5u (0.320 V), 1260u/1.5u (0.277 V), 840u/1.5u (0.301 V),
840u/1.2u (0.279 V) and 840u/1u (0.262 V), each at fast_hot on the swing
bench.
