Trim step of 0.384 mV
=====================

Cause
-----

With the first reference device the DAC step at the shunt input was 0.384 mV at typical, below the 0.40 mV step that the offset budget assumes.

Fix
---

The reference device is now 58 units, for a step of 0.399 mV to 0.418 mV over the corners and a range of about 12.4 mV to 13.5 mV each way.
