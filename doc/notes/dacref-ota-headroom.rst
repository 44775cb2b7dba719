Trim reference amplifier could not reach PBT
============================================

Cause
-----

The first dacref amplifier was a five-transistor OTA whose output could not reach the gate voltage of the PMOS reference device (PBT).

Fix
---

The amplifier is now a symmetrical OTA, whose output swings close to the rails.
