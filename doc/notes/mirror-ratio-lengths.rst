Second-stage ratio across channel lengths
=========================================

Cause
-----

With M6 at 1 um and the loads M3/M4 at 2 um, the usual W/L ratio for zero
systematic offset (M4 at 192u) left IB 20 mV to 26 mV above IA, because
the shorter NMOS has a higher threshold.

Fix
---

M3 and M4 are 132u/2u, chosen so that V(IB) equals V(IA) in simulation.
IB is then within 1.2 mV to 2.6 mV of IA over the corners, which is about
10 uV to 17 uV at the input.
