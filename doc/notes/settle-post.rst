Settling row not measured
=========================

Cause
-----

The settle bench writes OUT for a Python measure, but its entry in the
sign-off configuration named no post script, so settle_us was never
printed and the settling row read "not measured".

Fix
---

The settle bench runs measure.settle as its post script.
