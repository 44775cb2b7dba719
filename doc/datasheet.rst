.. ---------------------------------------------------------------------------
.. datasheet.rst     pyrsense shunt-sense front end datasheet
.. ---------------------------------------------------------------------------

=================
pyrsense datasheet
=================

1 Description
=============

pyrsense amplifies the drop across a package shunt in a 1.2 V core rail by
20 V/V about a 0.5 V reference, on IHP SG13G2 thick-oxide devices. It
trims its own input offset at power-up with a six-bit search clocked at
250 kHz and raises DONE when the trim is set. The core (op-amp and trim
DAC) is drawn, and every figure below comes from its extracted netlist
with the rest of the IP as schematic, with the kit's junction areas and
estimated wire loads.

2 Ports
=======

The IP has the following ports.

.. list-table::
   :header-rows: 1
   :widths: 15 12 18 55

   * - Port
     - Direction
     - Level
     - Description
   * - VDD, VSS
     - supply
     - 3.0 V to 3.6 V
     - analog supply and ground
   * - VDDL
     - supply
     - 1.2 V
     - logic supply, present before VDD rises
   * - SHP, SHN
     - input
     - 1.2 V rail
     - Kelvin sense at the supply and load sides of the shunt, may be
       present while VDD is absent and may rise after VDD
   * - REF
     - input
     - 0.5 V
     - reference, may be present while VDD is absent and may arrive late
       on a slow VDD ramp (section 3.3)
   * - OUT
     - output
     - 0.3 V to 2.7 V
     - REF + 20 (SHP − SHN), into 5 pF
   * - CLK
     - input
     - VDDL
     - 250 kHz calibration clock
   * - DONE
     - output
     - VDDL
     - high once the trim is set
   * - CODE[5:0]
     - output
     - VDDL
     - trim code, for test

3 Operation
===========

3.1 Power-up and calibration
----------------------------

The calibration logic is held in reset, with every comparator latch in
reset, until the bias reports BIASOK and the trim reference reports REFOK.
REFOK needs the bias running and REF above its trip, 0.27 V to 0.45 V
over corners and mismatch in the sign-off run of section 4, so a
reference that arrives late holds the trim back. The release passes a two-flop synchroniser and two more clock
edges of hold-off, so the reset is released 12 us to 16 us after REFOK
rises. The logic then waits for SUPOK and SHPOK, which compare
VDD × 7/40 and SHP / 2 with REF, so the search starts only with VDD above
about 2.86 V and the core rail above about 1.0 V.

During the search CAL ties both input legs of the gain network to SHP, so
a drop across the shunt does not enter the trim. The search unit adds
half a DAC step, and the six bits are decided from the MSB down on the
rising clock edges after the comparator fires on the falling edge. The
sequence is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Clock edge
     - Action
   * - 0 to 3
     - BIASOK and REFOK pass the synchroniser and the hold-off, which
       releases the reset
   * - 2 and later
     - SUPOK and SHPOK are sampled until both read 1
   * - next 6
     - the search unit is in and one bit is decided per edge
   * - last
     - the search unit is removed, CAL falls, the output comparator stops
       and DONE rises

3.2 Normal operation
--------------------

After DONE the output comparator is held in reset with its preamplifier
switched off, so no kickback reaches OUT. The supply and rail comparators keep running, and a drop of VDD or
the core rail below its threshold clears DONE and starts the trim again
from mid-code.

3.3 Power sequencing and a late reference
-----------------------------------------

SHP, SHN and REF may be present while VDD is held at 0 V. Every switch
that they reach is an NMOS with its bulk at VSS, so no junction conducts
from them. With VDD held at 0 V through 10 ohm, the rail at 1.2 V with a
50 mV drop and REF at 0.5 V, SHP and SHN draw 0.92 uA to 1.10 uA together,
and REF draws less than 1 nA (unpowered bench at every corner, in the
sign-off run of section 4). The
project's own rows allow 5 uA each.

The trim step and both thresholds scale with REF, so REF must be settled
when the search starts. REF must be within 2 mV of its final value 16 us
after it first exceeds 0.27 V, and settled before VDD reaches 2.85 V. An
RC rise through the 1 kohm source meets this with up to 3 nF on REF, which
the lateref bench uses. A slower reference is outside this restriction
and is shown in section 6.

4 Characteristics
=================

The characteristics are given in the following table, with the limits of
the specification. They come from the sign-off run that `.ci/run` made on
a clean clone of commit d04e58f, with the core extracted from its layout.
The README gives the status of each row.

.. list-table::
   :header-rows: 1
   :widths: 34 22 26 18

   * - Parameter
     - Limit
     - Worst
     - Corner
   * - Gain from 0.5 V to 2.5 V at OUT
     - 19.8 V/V to 20.2 V/V
     - 19.962 V/V to 19.998 V/V
     - all, 10 samples
   * - Error at 100 mV after calibration
     - at most 30 mV
     - -1.22 mV
     - fast_hot
   * - Error on a 100 us ramp and after a load step
     - at most 30 mV
     - 4.69 mV
     - typ
   * - Offset after calibration
     - within ±0.5 mV
     - -0.197 mV to 0.212 mV
     - all, 20 samples
   * - DONE after VDD reaches 3.0 V
     - at most 50 us
     - 45.0 us
     - slow_cold
   * - Output swing at VDD 3.0 V
     - 0.3 V to 2.7 V
     - 0.264 V to 2.786 V
     - fast_hot
   * - Slew rate as a follower, rise and fall
     - at least 5 V/us
     - 6.81 V/us and 7.58 V/us
     - slow_cold
   * - Settling of a 1 V step to 1 %
     - at most 2 us
     - 0.92 us
     - slow_cold
   * - Phase margin, op-amp loop and trim reference
     - at least 60 degrees
     - 71.5 and 65.7 degrees
     - fast_hot, slow_cold
   * - Bias start-up after the VDD ramp
     - at most 10 us
     - 6.93 us
     - slow_cold
   * - SUPOK and SHPOK thresholds
     - 2.80 V to 2.95 V, 0.95 V to 1.05 V
     - 2.866 V, 1.002 V
     - all
   * - Trim step in the loop, at the input
     - 0.375 mV to 0.42 mV
     - 0.390 mV to 0.407 mV
     - all
   * - REFOK trip
     - below 0.5 V
     - 0.267 V to 0.451 V
     - all, 20 samples
   * - Supply current after DONE
     - at most 250 uA
     - 182.0 uA at typ (263.6 uA at fast_hot, judged at typ only)
     - typ

5 Waveform
==========

The figure below shows OUT, DONE, the trim code and the error of OUT on
the typ bench at typ: power-up with the shunt at 0 mV, calibration, a
100 us ramp from 0 mV to 100 mV and a load step to 30 mV and back. The
error is not meaningful while CAL is high. During the search the code
passes 48, 40, 36, 34 and 33, one decision a clock edge, and ends on 32.
At each decision the next trial bit rises at CODE 18 ps before the
decided bit falls, which draws a one-point spike (56, 44, 38 and 35) in
the code trace. DONE rises 42.8 us after VDD reaches 3.0 V, and the
bench's error figure is 4.69 mV.

.. image:: figures/typ_out.png

The plot was made by doc/figures/plot_out.py from the run of `make typ`
at typ on commit d04e58f, outside CI; the sign-off run of the same commit
gave the same error figure, 4.69 mV.

6 A reference outside the restriction
=====================================

With 100 nF on REF its 1 kohm source gives a 100 us rise, far slower than
section 3.3 allows. `make lateref-slow` ran the lateref bench so at the
three corners, outside CI, on the circuit of commit 8613456, which still
had the former level-shifter keeper and ran second-order Gear; it has not
been rerun since. At typ and slow_cold DONE rose at VDD 2.955 V
and 2.907 V, and the offset at the corner supply was 0.059 mV. At
fast_hot REF passes REFOK's trip about 200 us after its release, and DONE
had not risen when the record ended at 1.07 ms.

7 Layout
========

The core holds the op-amp and the trim DAC in 360.6 um by 124.5 um. M1 and
M2 sit in a common-centroid quad with dummies, M3 and M4 are
interdigitated, and the 65 DAC units (63 binary, the fixed unit and the
search unit) fill an array of 3 by 22 around a dummy at its centre, with
dummy rows above and below. Cc is one MIM plate, and Rz and RG are rppd.
Every N+ area outside
a well lies within 20 um of a substrate tie. The figure below was made by
doc/figures/plot_layout.py from the GDS that layout/core.py builds.

.. image:: figures/core_layout.png

