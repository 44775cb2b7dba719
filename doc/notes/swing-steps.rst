Swing steps near the rails
==========================

Cause
-----

Coarse steps of OUT placed the half-gain point between two samples that were 100 mV apart.

Fix
---

The bench steps OUT by 25 mV near both rails.
