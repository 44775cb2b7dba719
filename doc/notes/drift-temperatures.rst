Temperature sweep vector
========================

Cause
-----

The temperature sweep of the drift bench left no vector of temperatures that the fit could use.

Fix
---

The bench builds the temperatures itself as 10 C steps from 0 C to 110 C.
