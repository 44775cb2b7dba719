Strobe edge driving the StrongARM below VSS
===========================================

Cause
-----

A cal run at typical stopped at 27.03 us, 26 ns after a falling clock edge.
The strobe from the level shifter fell 3.3 V in 1.5 ns, and the gate charge
of the reset switches drove X1 and X2 of all three StrongARMs 0.6 V to 0.7 V
below VSS, just as the latches began to regenerate.

Fix
---

Each comparator takes STRB through a 50 kohm rppd with 96 fF of MIM to VSS,
so the strobe inside it has a 5 ns time constant. X1 and X2 then stay within
0.2 V of VSS and the run finishes. The decision is read 2 us after the
strobe, so the slower edge costs nothing.
