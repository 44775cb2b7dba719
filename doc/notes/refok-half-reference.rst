REFOK on a half-grown reference
===============================

Cause
-----

REFOK tripped near half of REF (0.225 V at slow_cold to 0.343 V at
fast_hot), and the logic released its reset two clock edges later. With REF
still rising, the trim step, the SUPOK threshold (REF x 40/7) and the SHPOK
threshold (2 x REF) all scaled with it, so a search could run on a step
0.6 of its final size. The trip moves with temperature because it compares
a copy of REF / RX with a copy of the constant-gm bias current, which rises
by about 40 % from 0 C to 110 C (0.231 V and 0.331 V at typical process).

Fix
---

The comparison current is 1.25 times larger and taken from devices of
larger area, so REFOK trips at 0.27 V to 0.31 V at slow_cold and 0.41 V to
0.45 V at fast_hot over 20 samples (sigma 12 mV), always below REF. The
logic now holds its reset for four clock edges after BIASOK and REFOK are
both high, two to resynchronise and two of hold-off, so the first decision
comes at least 18 us after REFOK rises. The datasheet states that REF must
be within 2 mV of its final value 16 us after it first exceeds 0.27 V. A
temperature-compensated trip close to 0.5 V would need a reference that
the IP does not have, so the hold-off carries the settling instead.
