BIASOK and REFOK high during a 1 us ramp
========================================

Cause
-----

On the 1 us VDD ramp, junction capacitance coupled the ramp onto the flag detectors, which read 1 before the bias had started.

Fix
---

A 55 fF MIM capacitor holds each detector input low, a copy of the NB sink discharges it, and the first inverters are long so their switching point is set by current.
