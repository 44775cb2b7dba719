Clock-tree dummy loads in the logic flow
========================================

Failure
-------

The first run of the OpenROAD flow on pyrsense_cal left two clock-tree
cells, clkload0 and clkload1, with floating outputs, and each broke the
Liberty minimum capacitance of 1 fF at its output.

Cause
-----

The clock-tree builder adds dummy loads to balance its branches. Their
outputs drive nothing, so the Liberty check of the minimum output load
fails on them.

Fix
---

The flow's CTS_ARGS are the stock arguments with a cluster size of 8, a
buffer distance of 100 um and -dont_use_dummy_load. The tree then has 7
clock buffers and 0.03 ns of skew, and the finish report shows no slew,
capacitance or fanout violation. The core is 70 um square inside a 110 um
die, because the platform's power grid needs a core wider than 53.6 um
(PDN-0185 at 45 um).
