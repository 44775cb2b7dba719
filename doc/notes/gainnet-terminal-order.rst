MOS terminal order in the gain network
======================================

Cause
-----

The first gain network listed the switch terminals in an order other than the kit's.

Fix
---

The switches use the kit's order of drain, gate, source and body.
