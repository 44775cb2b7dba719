`make cal` failed on its own figures
====================================

Failure
-------

`make cal SEED=7` on a clean clone of commit 25c7e3e exited 2. The
calibration itself ran (trim code 29, offset 0.100 mV after trim, DONE at
34.82 us on sample 1), but `signoff sim` exited 1 and the target printed
nothing.

Cause
-----

Two faults in the target and its bench entry, not in the circuit:

- At the typical corner alone the function_corners row's error_mv was
  0.92 mV on nominal devices against its 30 mV limit. signoff takes a
  figure that far below its limit for one printed without its unit's
  prefix, and reported the row as not measured. In `.ci/run` the slow
  and fast corners raise the worst figure, so the row was judged there.
- The target read sample 1's log from typ_sample_1, but signoff names
  each sample and its folder by its ngspice seed, SEED * 10000 + 1
  (typ_sample_70001 for seed 7).

Fix
---

The cal bench lists error_mv under as_printed, since the deck computes it
in mV, and the target reads the folder of seed SEED * 10000 + 1. The limit
of the row is unchanged. `make cal SEED=7` then printed trim code 29,
offsets of -1.033 mV before and 0.100 mV after trim, and DONE at
34.82 us.
