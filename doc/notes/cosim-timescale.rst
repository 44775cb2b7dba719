Logic outputs never updated
===========================

Cause
-----

Without a timescale the Icarus tick in d_cosim was one second, so every delay in the logic put its outputs far past the end of the run.

Fix
---

pyrsense_cal.sv sets timescale 1ns/1ps.
