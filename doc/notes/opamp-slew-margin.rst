Rising slew margin at slow_cold
===============================

Cause
-----

The rising slew of the follower was 5.52 V/us at slow_cold, 10 % above the
5 V/us limit, with the wiring of the drawn core still to come. Raising I7
by 20 % moved it by only 2 %. The waveforms show why: on the rising edge IB
falls by only 70 mV, so M6 keeps 11 uA to 17 uA of its current, and the
Miller current that M4 can absorb, ISS less the charge drawn from IB, sets
the rising edge as well as the falling one. A 5.4 pF bypass on M7's gate
added 6 %.

Fix
---

ISS is 25 uA (M5 is five times the bias diode) with M3 and M4 at 168u/2u,
and I7 is 120 uA (M7 1320u/2u) with M6 at 1008u/1u to keep IB within 1 mV
of IA. On the schematic the slew at slow_cold is 6.70 V/us rising and
7.64 V/us falling (fall over rise 1.14), the loop phase margin is at least
71.4 degrees and the swing at 3.0 V is 0.264 V to 2.783 V at fast_hot.
The supply current at typical rises from 156 uA to 181 uA.
