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
250 kHz and raises DONE when the trim is set. Every figure below comes
from the schematic, with the kit's junction areas and estimated wire
loads. No block has been drawn yet.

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
     - Kelvin sense at the supply and load sides of the shunt, may rise
       after VDD
   * - REF
     - input
     - 0.5 V
     - reference, may arrive late on a slow VDD ramp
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
REFOK needs REF above about 0.25 V, so a reference that arrives late
holds the trim back. The release passes a two-flop synchroniser. The
logic then waits for SUPOK and SHPOK, which compare VDD × 7/40 and SHP / 2
with REF, so the search starts only with VDD above about 2.86 V and the
core rail above about 1.0 V.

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
   * - 0 to 1
     - BIASOK and REFOK pass the synchroniser, which releases the reset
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

4 Characteristics
=================

RESULTS

5 Typical waveform
==================

The figure below shows OUT and its error on the typ bench: power-up with
the shunt at 0 mV, calibration, a 100 us ramp from 0 mV to 100 mV and a
load step to 30 mV and back. The error is not meaningful while CAL is
high.

.. image:: figures/typ_out.png

FIGURE_RUN
