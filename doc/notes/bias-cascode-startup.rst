Bias start-up with the cascode gate high
========================================

Cause
-----

The bias did not start on the startup bench. The start-up circuit pulled NB up while PBC stayed near VDD, so the cascodes stayed off and the follower lifted NB without any current flowing in the core branch.

Fix
---

PBC is now taken from a narrow PMOS diode in the core loop, so it falls with PB and the cascodes turn on as soon as the loop carries current.
