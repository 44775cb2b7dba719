.. ---------------------------------------------------------------------------
.. datasheet.rst     pyrsense shunt-sense front end datasheet
.. ---------------------------------------------------------------------------

==================
pyrsense datasheet
==================

1 Description
=============

pyrsense amplifies the drop across a package shunt in a 1.2 V core rail by
20 V/V about a 0.5 V reference, on IHP SG13G2 thick-oxide devices. It
trims its own input offset at power-up with a six-bit search clocked at
250 kHz and raises DONE when the trim is set.

A two-stage Miller op-amp closes the loop through a difference network of
matched rppd units, each with its own switch. During calibration the
switches tie both input legs to SHP, so OUT rests at REF plus 21 times the
op-amp's offset. A comparator compares OUT with REF on every clock, and
the search steers a binary current DAC between the op-amp's first-stage
loads. The DAC current is REF across an rppd resistor that matches the
bias resistor, so the trim step at the input holds over process and
temperature. The search runs with half a step added, so the residual is
centred on zero.

Each figure in this datasheet says whether it comes from the model, the
schematic or the extracted core, and names the run that made it. In every
transistor run the core (op-amp and trim DAC) is its extracted netlist,
with parallel fingers joined into one device, and the rest of the IP is
schematic with the kit's junction areas and estimated wire loads. The kit
draws the width and length mismatch of a joined device once, as it does
for a multi-finger device of the schematic.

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
     - logic supply, in either order with VDD (section 3.3)
   * - SHP, SHN
     - input
     - 1.2 V rail
     - Kelvin sense at the supply and load sides of the shunt, may be
       present while VDD is absent and may rise after VDD
   * - REF
     - input
     - 0.5 V ± 1 %
     - reference, may be present while VDD is absent and may arrive late
       on a slow VDD ramp (section 3.3). The SUPOK and SHPOK thresholds
       (REF × 40/7 and REF × 2) and the trim step scale with it.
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
REFOK needs the bias running and REF above its trip, so a reference that
arrives late holds the trim back. Both detectors have hysteresis, so each
flag rises once on a slow supply or reference. The release passes two
flops that resynchronise BIASOK and REFOK, so the reset is released on the
second rising clock edge after both are high.
The logic then waits for SUPOK and SHPOK, which compare VDD × 7/40 and
SHP / 2 with REF, so the search starts only with VDD above about 2.87 V
and the core rail above about 1.0 V (thresholds in section 4).

During the search CAL ties both input legs of the gain network to SHP, so
a drop across the shunt does not enter the trim. The six bits are decided
from the MSB down on the rising clock edges after the comparator fires on
the falling edge. The sequence is given in the following table, in rising
clock edges after BIASOK and REFOK are both high.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Clock edge
     - Action
   * - 1 and 2
     - BIASOK and REFOK pass the release chain, and the reset is released
       after edge 2
   * - 3 and later
     - SUPOK and SHPOK are sampled, and the search starts on the first
       edge on which both read 1
   * - next 6
     - the search unit is in and one bit is decided per edge
   * - last of the 6
     - the search unit is removed, CAL falls, the output comparator stops
       and DONE rises

DONE therefore rises on edge 9 when SUPOK and SHPOK are already high,
and on the seventh edge after they rise when they come last. The logic
bench checks both counts exactly (section 8).

3.2 Normal operation
--------------------

After DONE the output comparator is held in reset with its preamplifier
switched off, so no kickback reaches OUT. The supply and rail comparators
keep running, and a drop of VDD or the core rail below its threshold
clears DONE, raises CAL and starts the trim again from mid-code.

3.3 Power sequencing and a late reference
-----------------------------------------

VDDL may rise before or after VDD. A detector on VDD (VDDLOK) compares
VDDL with copies of the bias current. It rises at most at 0.95 V and falls
at no less than 0.5 V, with at least 50 mV of hysteresis, and it reads
absent while BIASOK is low. While VDDL is absent or below its trip, every
up-shifter is held at the calibration logic's reset values, so the trim
DAC sits at mid-code with CAL high and every comparator is held in reset.
DONE and CODE[5:0] are then at 0 V and OUT rests near REF, and VDD draws
no more than its calibration current (at most 271.9 uA at fast_hot in the
latevddl bench of the sign-off run of commit f92bfdc). VDDLOK joins BIASOK
and REFOK in the logic's reset, so the logic is reset after it is powered,
and a full search runs before DONE rises, within 34 us of VDDL reaching
1.08 V (33.37 us at most in the same run).

SHP, SHN and REF may be present while VDD is held at 0 V. Every switch
that they reach is an NMOS with its bulk at VSS, so no junction conducts
from them. The currents that they draw are given in section 4.

The trim step and both thresholds scale with REF, so REF must be settled
when the search starts. REF must be within 2 mV of its final value 12 us
after it first exceeds 0.27 V, and settled before VDD reaches 2.85 V. An
RC rise through the 1 kohm source meets this with up to 2.5 nF on REF. The
lateref bench uses 3 nF, slightly slower than this restriction allows. A
much slower reference is shown in section 9.

4 Electrical characteristics
============================

The electrical characteristics are given in the following table, with the
limits of the specification and the project's own rows. Min and max are
taken over the three corners and, for the rows with mismatch, over every
sample. Typ is the value at the typical corner, or the median of its
samples. The table was generated from the sign-off run that `.ci/run` made
on a clean clone of commit f92bfdc with an empty HOME, and every transistor
figure in it comes from the extracted core with the rest of the IP as
schematic. The model rows come from the model bench of the same run. Every
run of it finished; it ended SIGNOFF OPEN, on the trim step and the range
to code 63 alone (section 2 of the README).

The corners of the run are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 15 20 15

   * - Corner
     - Process
     - VDD
     - Temp
     - rppd and MIM
     - VDDL
   * - typ
     - tt
     - 3.3 V
     - 27 C
     - typ
     - 1.2 V
   * - slow_cold
     - ss
     - 3.0 V
     - 0 C
     - wcs
     - 1.08 V
   * - fast_hot
     - ff
     - 3.6 V
     - 110 C
     - bcs
     - 1.32 V

.. include:: characteristics.rst

The supply current row is judged at typical only. The first DONE row
comes from a 20 us VDD ramp with the first clock edge at 1 us. DONE comes
later on a faster ramp, up to the 1 us ramp row at the slowest clock phase.

5 Transfer and linearity
========================

Sections 5 to 9 keep the figures and plots of commit 1019244. The bias,
trim reference, detectors, comparators' output latch and level shifters
have changed since, and these runs were not repeated for this revision.
Section 4 gives this revision's sign-off figures.

The figure below shows OUT and its error from REF + 20 (SHP − SHN) over
the shunt range in steps of 0.1 mV. It comes from the model, with the
op-amp's gain along the output range taken from the swing bench on the
extracted core and the network ratio from the gain network's block run,
at typ (`make model` on commit 1019244). The error is the finite loop
gain's, -2.32 mV at 100 mV, with at most 0.051 mV from a straight
line. Offset and the trim residual are left out of this figure.

.. image:: figures/linearity.png

The figure below shows OUT, DONE, the trim code and the error of OUT on
the typ bench at typ, from the extracted core: power-up with the shunt at
0 mV, calibration, a 100 us ramp from 0 mV to 100 mV and a load step to
30 mV and back. The error is not meaningful while CAL is high. During the
search the code passes 48, 40, 36, 34 and 33, one decision a clock edge,
and ends on 32. At each decision the next trial bit rises at CODE 18 ps
before the decided bit falls, which draws a one-point spike in the code
trace. The plot was made by doc/figures/plot_out.py from the run of
`make typ` at typ on commit 1019244, outside CI. Its error figure,
4.72 mV, equals that of the sign-off run of the same commit.

.. image:: figures/typ_out.png

6 Calibration statistics
========================

The model runs the six-bit search over 10,000 draws at each corner. The
offset at mid-code, the six bit steps and the search unit's shift are
drawn jointly from 12 mismatch runs of the trim deck on the extracted
core, and the comparator's offset from 12 mismatch runs of its
preamplifier about the transient threshold of the nominal comparator.
Each decision adds noise of the rms that .noise gives at the comparator's
input. ngspice has no periodic noise analysis and its devices are silent
in a transient, so this decision noise is an estimate from .noise of the
loop and the preamplifier, not a simulation of the clocked search. The
results are given in the following table, from the model bench of the
sign-off run of commit 1019244.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (model)
     - typ
     - slow_cold
     - fast_hot
   * - Offset before trim, sigma
     - 1.17 mV
     - 1.15 mV
     - 1.20 mV
   * - Offset before trim, worst of 10,000
     - 4.70 mV
     - 4.62 mV
     - 4.80 mV
   * - Offset after trim, sigma
     - 0.130 mV
     - 0.132 mV
     - 0.129 mV
   * - Offset after trim, worst of 10,000
     - 0.399 mV
     - 0.401 mV
     - 0.413 mV
   * - Draws within ±0.5 mV after trim
     - 100 %
     - 100 %
     - 100 %
   * - Mean trim step at the input
     - 0.400 mV
     - 0.406 mV
     - 0.390 mV
   * - Comparator offset, nominal and sigma, at its input
     - 0.014 mV, 0.67 mV
     - 0.017 mV, 0.67 mV
     - 0.013 mV, 0.65 mV
   * - Decision noise at the comparator's input, rms (estimate from .noise)
     - 0.83 mV
     - 0.77 mV
     - 0.97 mV

The figure below compares the model's offsets before and after trim at
typ (`make model` on commit 1019244) with the 100 transistor samples of
`make cal100` (commit 1019244, typ, seed 9).

.. image:: figures/offset_trim.png

The model's spread after trim at typ, 0.130 mV sigma, lies close to the
0.113 mV of those transistor samples. Its spread before trim, 1.17 mV
sigma, is wider than their 0.981 mV. The model draws that offset from 12
mismatch runs of the trim deck, so its sigma is known only to about 20 %
(one standard error of a sigma from 12 draws). Before the core's
fingers were joined it was 0.589 mV (model bench of commit dda66dd),
against 0.989 mV over the cal100 samples of commit d04e58f. The offset
before trim moves the model's result after trim only through the trim
range, which the 10,000 draws never reach.

7 Dynamic behaviour
===================

The figure below shows a 1 V step of OUT on the settle bench at typ, from
the extracted core, with the model's step overlaid. The model takes the
op-amp's slew rates from the slew bench and its crossover and second pole
from the loop bench, both on the extracted core, and is not fitted to
this edge. The settling times to 1 % are compared in the following table,
from the sign-off run of commit 1019244, where the specification's row
allows ±10 %.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Settling of a 1 V step to 1 %
     - typ
     - slow_cold
     - fast_hot
   * - Extracted core, settle bench
     - 0.703 us
     - 0.918 us
     - 0.495 us
   * - Model
     - 0.683 us
     - 0.914 us
     - 0.489 us
   * - Model against the transistors
     - -2.9 %
     - -0.5 %
     - -1.2 %

.. image:: figures/settle_edge.png

The figure below shows the loop gain of the op-amp loop at typ, opened at
OUT by Tian's method with the loop bench on the extracted core (`make
model` on commit 1019244). Its phase margin is given in section 4.

.. image:: figures/loop_gain.png

8 Calibration logic
===================

pyrsense_cal is synthesisable SystemVerilog on VDDL, simulated inside the
whole-IP benches through d_cosim. Its own checks are given in the
following table, from the sign-off run of commit 1019244.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Check
     - Result
     - Limit
   * - Failed checks of the logic bench (Icarus)
     - 0
     - 0
   * - Unknown or floating output bits after reset (Icarus)
     - 0
     - 0
   * - Worst setup slack, slow and fast corners, 5 % derate
     - 1499.39 ns
     - at least 0
   * - Worst hold slack, slow and fast corners, 5 % derate
     - 0.124 ns (fast)
     - at least 0
   * - Routing DRC, antenna and unrouted nets after the flow
     - 0
     - 0

The logic bench drives pyrsense_cal in Icarus around the model, which
answers CMP from OUT against REF for a drawn offset. In the sign-off run
of commit 1019244 it checked the final code against the nearest code for
643 calibrations over the trim range
with and without comparator offset and noise, the exact edge of DONE, the
restart from mid-code when SUPOK or SHPOK drops during the search and
after DONE, and the reset held by BIASOK and REFOK. The reset test counts
every output bit that is unknown or floating after reset, with the other
inputs floating or unknown.

The OpenROAD flow places and routes the logic on sg13g2_stdcell in the
110 um by 110 um die that flow/config.mk sets. It times the routed block
at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with
a 5 % derate.

9 A reference outside the restriction
=====================================

With 100 nF on REF its 1 kohm source gives a 100 us rise, far slower than
section 3.3 allows. `make lateref-slow` ran the lateref bench so at the
three corners, outside CI, on commit 1019244. At typ and slow_cold DONE
rose at VDD 2.955 V and 2.907 V, and the offset at the corner supply was
0.058 mV. At fast_hot REF passes REFOK's trip about 200 us after its
release, and DONE had not risen when the record ended at 1.07 ms. That
run used the former 1 ms ramp and the circuit before the changes of
sections 3.1 and 3.3, and it has not been repeated on this circuit.

10 Layout
=========

The core holds the op-amp and the trim DAC in 363.7 um by 124.5 um
(45,276 um², `signoff run signoff/core.toml` on the layout of this
issue's DAC array, outside CI). M1 and M2 sit in a common-centroid quad
with dummies, M3 and M4 are interdigitated, Cc is one MIM plate, and Rz
and RG are rppd. Every N+ area outside a well lies within 20 um of a
substrate tie.

The 65 DAC units (63 binary, the fixed unit F and the search unit S) fill
an array of 3 by 22 cells, with a row of dummies above and below it and a
column of dummies at each side. Each cell holds two single-finger PMOS of
2 um by 10 um on their own diffusions, and a point reflection through the
array's centre takes each cell's left device to the right device of the
mirrored cell. Bits 1 to 5 fill cells in mirrored pairs, the smaller bits
nearest the centre. The single units put their two series devices in
mirrored slots instead: F and S share the two centre cells, and bit 0
takes the cells above and below them, with a dummy tied to PBT in its
other two slots. Every bit's centroid therefore lies on the array's
centre. `make layout` reads the GDS back with layout/centroids.py, which
finds each unit device's bit by tracing its drain to the steering switch
and that switch's gate, and prints each bit's centroid offset from the
array's centre. For this layout all eight are 0.000 um in x and in y.

The figure below was made by doc/figures/plot_layout.py from the GDS that
layout/core.py builds.

.. image:: figures/core_layout.png
