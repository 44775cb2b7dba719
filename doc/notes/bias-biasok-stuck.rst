BIASOK stuck low
================

Cause
-----

The always-on start-up sink also pulled on the BIASOK sense node, so BIASOK stayed low after the bias had started.

Fix
---

The sink is gated by the start-up signal SU, so it draws current only while the bias is still off.
