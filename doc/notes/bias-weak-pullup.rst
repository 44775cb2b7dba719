Start-up pull-up too weak at the slow corner
============================================

Cause
-----

The start-up pull-up could not lift NB against the start-up sink, so the bias stayed in its off state on the startup bench.

Fix
---

The pull-up became four series 10 um devices, the sink was weakened to 2u/2u and the injector made 2u/0.5u.
