.. ---------------------------------------------------------------------------
.. design_review.rst   findings on the plan and what covers them
.. ---------------------------------------------------------------------------

======================
pyrsense design review
======================

1 Findings on the plan
======================

The plan was broken by working concrete cases through it before any circuit was
drawn. Each finding below keeps its failing case, its severity, the fix that is
now in the circuit and the run that covers it. A finding without a covering run
says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - StrongARM kickback of 31 mV to 88 mV lands on OUT (5.4 pF) but not on
       the stiff REF, so the search trims the kick in and leaves 0.7 mV to
       2 mV at the input. On the 95 kohm divider node the kick lets SUPOK read
       1 near VDD = 1.7 V.
     - breaks offset_after_cal and the supply check
     - Each comparator is a PMOS preamplifier of gain about 8, with
       cascodes and 100 fF loads, ahead of the
       StrongARM, so the kick lands on the preamplifier outputs.
     - cal bench with REF and CLK through real source impedances
       (offset_after_cal), thresholds bench (supply_threshold)
   * - R2
     - In the gain-of-20 loop a 100 mV shunt step leaves only 47.6 mV across
       the pair, so the edge is linear at 4.4 V/us and the op-amp never slews.
     - breaks slew_rise and slew_fall
     - Slew is measured on the core as a unity-gain follower with its real
       load, stepped 0.6 V to 1.6 V through a real source.
     - slew bench at every corner (slew_rise, slew_fall)
   * - R3
     - A half cell on one side shifts the threshold by a quarter step, so the
       residual lies between -0.25 and +0.75 step (0.59 mV at the shunt
       input).
     - breaks offset_after_cal
     - The search unit is one full DAC unit, switched onto the side that makes
       the search see the residual plus half a step, and removed at DONE.
     - cal bench at every corner over 20 samples (offset_after_cal), and
       the model bench's search over 10,000 draws at every corner
       (model_cal_yield, datasheet section 6)
   * - R4
     - Cc follows the MIM corner and the 5 pF load does not, so the slew
       ratio is 0.82 at cap wcs.
     - breaks slew_balance
     - I7 is 100 uA and Cc 2.3 pF, and M7 takes PB through a 100 kohm
       resistor so that OUT edges do not move ISS. The fall-to-rise ratio
       is 1.15 at all three corners.
     - slew bench at every corner (slew_balance)
   * - R5
     - A 1 us load step lags by 227 mV and any ramp under 57 us lags by more
       than 30 mV, so function_typ counted dynamic lag as error.
     - breaks function_typ
     - The error is taken on a ramp of 100 us and 2 us or more after each
       load-step edge.
     - typ bench (function_typ), settle bench (settling)
   * - R6
     - With the core rail late, the legs sit at 0 V during the search and the
       code ends at 0 or 63 with DONE high.
     - breaks the function
     - A third comparator checks SHP/2 against REF. The search starts only
       with SUPOK and SHPOK and restarts if either drops.
     - thresholds bench (rail_threshold), laterail bench with the rail
       rising from 40 us to 80 us and a 50 mV drop arriving during the
       search (late_rail_search_rail, late_rail_offset)
   * - R7
     - A 1 ms ramp trims near 2.85 V for use at 3.6 V, and DIBL of the tail
       moves ISS by 7.5 %, shifting a 6 mV sample by up to 0.45 mV.
     - breaks offset_after_cal in use
     - The tail M5 and the bias output branch are cascoded.
     - lateref bench at every corner, which trims near 2.95 V on a 1 ms
       ramp and reads the offset at the corner supply, 3.6 V at fast_hot
       (late_reference_offset)
   * - R8
     - A one-unit replica switch cancels a fifth of the Ron error, so the gain
       reads 19.84 with Ron at 1 % of R1.
     - breaks gain_low
     - Every unit resistor carries its own unit switch. R2's five switches
       sit together at the INP/INN end.
     - gain bench at every corner over 10 samples (gain_low, gain_high)

2 Cases from the second review
==============================

Two further cases were found by reading the plan. Both held for the plan and
are fixed in the circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - On a 1 ms VDD ramp with REF still at 0 V, BIASOK is high near
       VDD = 2.0 V and both dividers read above REF, so the search ends early
       with IX = 0. The code sits at one extreme and adds about 12 mV once
       REF arrives.
     - breaks offset_after_cal in use
     - The trim reference gives REFOK, high only with REF above about 0.25 V
       and the bias running. The logic is held in reset until BIASOK and
       REFOK are both high. The supply and rail comparators keep their own
       strobe after DONE, so a drop clears DONE and restarts the search.
     - lateref bench (late_reference_done_supply, late_reference_offset)
   * - C2
     - Every calibration bench held the shunt at 0 mV, so an N-leg switch
       left on SHN during calibration passed every row. In use a 5 mV drop
       would be trimmed away as offset.
     - breaks offset_after_cal in use
     - The cal bench holds the shunt at 50 mV from before VDD rises until
       after DONE, then steps it to 0 mV before offset_post_mv is taken.
     - cal bench (offset_after_cal)

3 Findings on the first circuit
===============================

The first circuit was reviewed by rerunning its sign-off decks and by runs
made for the review. The findings below keep the failing case, the
severity given, the fix now in the circuit and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Four of the 75 whole-IP runs stopped with "timestep too small": cal
       typ sample 8 during the bias start-up, lateref typ, and laterail typ
       and slow_cold near VDD = 0.6 V. Over 100 samples of seed 9 at typical,
       4 cal runs stopped.
     - serious
     - Four events in the circuit were found (note on calibration run
       time). The strobe inside each comparator has a 5 ns time constant,
       so the reset switches no longer drive the StrongARM 0.7 V below VSS.
       The set-reset latch, whose NAND midpoints were pumped to 7 V, is a
       weak cross-coupled pair set and reset by NMOS pull-downs. The
       inverters after the BIASOK and REFOK detectors and the inputs of the
       level shifters that they drive use 1 um devices. The remaining
       stops at the BIASOK and REFOK trips came from the keeper of each
       level shifter: gated by the shifter's own input stage, it closed a
       regenerative loop on a slow edge. Its pull-down is now gated by VDD being absent (note on the
       level-shifter keeper). The whole-IP decks ran first-order Gear at
       reltol 1e-3 with a 50 ns step limit, because one run of the
       validation batch still stopped at the BIASOK edge under second
       order. First order made ngspice write past a state vector, so the
       decks went to second-order Gear with a 20 ns step limit (dropped
       since, W6), and the benches' logic supply has 10 pF of decoupling
       (note on CI run time).
     - every whole-IP bench at every corner and sample in CI
       (offset_after_cal, cal_done_time, late_reference_*, late_rail_*,
       supply_current, function_typ, function_corners), and `make cal100`
       over 100 samples of seed 9 (README, runs outside CI), where all
       100 runs finished on commit 1019244. On commit d04e58f, under
       first-order Gear, 1 of the 100 had stopped at the comparators'
       power-up with VDD near 0.82 V, and its cause was not found.
   * - V2
     - The calibration runs give a step of about 0.45 mV per code in the
       loop against 0.40 mV in the offset budget, so half a step is
       0.23 mV.
     - moderate
     - The step in the loop is 2 Iunit / gm1 x 21/20, and the block figure
       had been read low. With ISS at 25 uA and a 56-unit reference it is
       0.390 mV to 0.407 mV (note on the trim step in the loop).
     - trimstep bench at every corner (trim_step, trim_range_low,
       trim_range_high)
   * - V3
     - Rising slew was 5.52 V/us at slow_cold against 5 V/us, and the trim
       reference's phase margin 64.7 degrees against 60, before the wiring
       of the drawn core.
     - moderate
     - ISS 25 uA and I7 120 uA, because M6 keeps conducting on the rising
       edge and ISS sets both edges. The trim reference's margin lies on
       PBT, whose 8 pF of DAC gates dwarf the wiring. With the core
       extracted, the rising slew is 6.82 V/us and the trim reference's
       margin 65.7 degrees at slow_cold (sign-off run of commit 1019244).
     - slew bench on the extracted core at every corner (slew_rise and the
       core's own row), loop bench (trim_reference_phase_margin)
   * - V4
     - `make cal SEED=7` printed the whole measure list of the nominal run
       and two samples.
     - minor
     - It prints the code, the offsets before and after trim and the DONE
       time of sample 1 of the draw, and the README says which seed that is.
     - `make cal SEED=7`
   * - V5
     - The startup bench's operating point needed help to converge.
     - minor
     - The kit's rppd has a thermal node with no conductance while
       self-heating is off, so the matrix was singular there and gmin
       stepping was needed. rshunt of 1e12 ohm on every node removes it,
       and the operating point now converges at once.
     - startup bench (bias_startup), whose log shows no gmin stepping
   * - V6
     - With the core rail up and VDD at 0 V, the PMOS halves of the
       gain-network switches forward-biased SHP, SHN and REF into the VDD
       well: 6.6 mA from the rail at VDD = 0 V.
     - serious
     - Every unit switch is one NMOS with its bulk at VSS.
     - unpowered bench at every corner (unpowered_rail_current,
       unpowered_reference_current)
   * - V7
     - REFOK tripped near half of REF, so on a slow REF the search ran with
       a step 0.6 of its final size and ended at -0.70 mV.
     - moderate
     - REFOK trips at 0.27 V to 0.45 V over corners and samples, and the
       logic holds the search for four clock edges after it. The datasheet
       states how settled REF must be and when.
     - refok bench over 20 samples at every corner
       (reference_ok_threshold), lateref bench with a 3 us RC rise of REF
       (late_reference_*), `make lateref-slow` for a 100 us rise (README,
       runs outside CI)

4 Findings on the model, logic and flow
=======================================

The model, the logic bench and the flow were built last. The findings
below were met while building them, or were points of the plan that
they measure. Each keeps its failing case, severity, fix and covering run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The plan has DONE nine edges after BIASOK, through a two-flop
       synchroniser. The logic holds the reset for four edges after BIASOK
       and REFOK (two to resynchronise, two of hold-off for REF), so DONE
       comes on edge 11, 40 us to 44 us after the release.
     - minor
     - The datasheet gives the sequence by edge as the logic runs it. The
       50 us from VDD at 3.0 V still holds.
     - logic bench (logic_bench, exact DONE edge with the supply first and
       last), cal bench at every corner (cal_done_time)
   * - L2
     - The model's first calibration statistics drew each DAC bit on its
       own and gave up to 1.94 mV after trim, where the transistor samples
       stay within 0.29 mV.
     - moderate
     - Offset, bit steps and shift are drawn jointly from 12 mismatch runs
       of the trim deck (note on model draws of the trim DAC).
     - model bench at every corner (model_cal_yield), datasheet section 6
       against `make cal100`
   * - L3
     - The flow's clock tree left two dummy loads with floating outputs,
       which broke Liberty's 1 fF minimum capacitance.
     - minor
     - The tree is built without dummy loads (note on clock-tree dummy
       loads in the logic flow).
     - flow bench (flow_setup_slack, flow_hold_slack, flow_violations)
   * - L4
     - The plan's CPU budget needs one cal run under 90 s on one thread, so
       that CI stays under 30 minutes. With the extracted core and
       first-order Gear a cal run takes about 400 s with eight at once, and
       CI takes far longer than 30 minutes.
     - moderate
     - Magic gave each of the core's 705 fingers as a device of its own.
       The whole-IP runs now simulate its netlist with parallel fingers
       joined (57 devices), under second-order Gear with a 20 ns step
       limit (dropped since, W6), so a cal run took about 50 s with eight
       at once and `.ci/run` on a clean clone of commit 1019244 took
       20 min 42 s
       (note on CI run time and the fingers of the extracted core).
     - the wall time of each `.ci/run` (README, section 2)


5 Cases the specification allows
================================

The whole circuit was then reviewed by running cases that the
specification allows, or that a user will meet, which no bench ran. Each
finding keeps its failing case, severity, fix and covering run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - With a 1 us VDD ramp, REFOK came 7.1 us after VDD reached 3.0 V at
       slow_cold, and DONE came eleven clock edges later: 48.0 us to
       48.2 us at the three corners, and 50.72 us at slow_cold with the
       clock's rising edges at 3.7 us + 4k us.
     - serious
     - The release chain is the two resynchronising flops, so DONE rises
       on the ninth rising edge after BIASOK and REFOK (note on the late
       DONE after a fast ramp).
     - fastramp bench at its worst clock phase, every corner
       (fast_ramp_done_time, fast_ramp_offset); `make phase-sweep`
   * - W2
     - The trim rows were judged on nominal devices. Over 20 mismatch
       samples of seed 11 at each corner the range to code 63 fell below
       12 mV in 8 of 60 samples (11.70 mV at fast_hot), and the step
       spread from 0.3775 mV to 0.4184 mV.
     - moderate
     - The bias device XMP2 at L = 1.5 um makes the step flat over
       temperature, the bias's NMOS mirror is four times larger and 54
       reference units centre the step. 4 of 60 samples of seed 11 still
       miss a row, because the trim reference OTA's offset sets most of
       the rest (note on the trim step spread, three attempts).
     - trimstep bench over 20 samples at every corner (trim_step,
       trim_range_low, trim_range_high), open in the pending list
   * - W3
     - The DAC bits' centroids lay up to 23.6 um off the array's centre,
       and the fixed and search units 4.5 um off in y.
     - minor
     - Every bit sits in point-symmetric pairs, the single units with
       their two series devices in mirrored slots (note on the trim DAC
       array).
     - `make layout`, whose centroid read-back gives 0.000 um for every
       bit; LVS and DRC in the core's configuration
   * - W4
     - With VDDL held at 0 V for 30 us while VDD rose, both pull-downs of
       every up-shifter were off and one side of each pair floated. VDD
       drew 1.29 mA at typ, CAL, the strobes and the trim bits were
       undefined, and the run stopped in ngspice when VDDL rose. The
       logic's flops would see no reset after VDDL arrived, since BIASOK and
       REFOK were already high.
     - serious
     - VDDLOK, a detector of VDDL on VDD with hysteresis, holds every
       up-shifter at the logic's reset values and joins BIASOK and REFOK
       in the logic's reset. The d_cosim wrapper forces the flops to a bad
       state while VDDL is absent, as unpowered flops may be (notes on the
       logic supply detector's trip and its bench's stops).
     - latevddl bench at every corner (late_logic_supply_current,
       late_logic_done_time, late_logic_offset), vddlok bench over 20
       samples (vddl_detector_rising, vddl_detector_falling,
       vddl_detector_hysteresis), the logic bench's power_up test on five
       seeds, and the planted fault that opens the hold on the release
       chain
   * - W5
     - SUPOK trips at REF × 40/7, so a REF 5 % high puts the trip at
       3.0 V, and REFOK trips as high as 0.451 V, so a REF 10 % low never
       releases the reset. REF had no tolerance.
     - minor
     - REF is 0.5 V ± 1 %. At REF 0.49 V the SUPOK trip falls to 2.800 V
       on nominal devices, so 2 % leaves no margin to its 2.80 V floor.
     - thresholds bench at REF 0.495 V and 0.505 V at every corner
       (supply_threshold_ref_tolerance, rail_threshold_ref_tolerance), and
       over five samples at 0.5 V; refok bench up to REF at both ends
       (reference_ok_threshold)
   * - W6
     - BIASOK and REFOK were plain comparators into inverter chains. A run
       with another clock timing stopped at the BIASOK edge at slow_cold,
       and in silicon such an edge chatters.
     - moderate
     - Each detector has a switched second sink, so its flag rises once
       and falls only at a lower level. The switch sits under its copy
       (note on detector hysteresis). The edge capacitors first added to
       the first inverters' outputs were removed again, because they moved
       the stiff edge to the output inverter (same note). The stops that
       remained came from Newton iterates of the level shifters running to
       NaN on the strobe edges, which followed the clock by the logic
       model's 10 ns; the model now answers in 0.3 ns through 100 ps
       bridge edges (note on Newton iterates gone to NaN). Traced under
       longer steps, the power-up edges ran to NaN from nodes held at a
       switching point with almost no charge: the down-shifter's P, REFOK
       and BIASOK. Each now has a 0.1 pF plate, DETB and RDB have theirs
       again, and the logic supply detector takes BIASOK through a 60 ns
       RC (same note, and note on the logic supply detector's trip).
       With these the decks dropped their 20 ns step limit. At xtrtol 5,
       steps grown to 55 ns while the up-shifters settle their power-up
       state near VDD 0.7 V still ran to NaN in 2 of 63 cal runs; at
       xtrtol 3 the steps stay short there, and every whole-IP run of the
       sign-off draw finished, but a planted fault's latevddl run still
       stopped there, so that deck keeps a 20 ns limit (same note). The
       logic's input bridges answer in 1 ps, so that a rejected step
       seldom ends before an event the logic model has taken (note on CI
       run time).
     - startup bench at 1 us and 1 ms ramps (bias_ok_edges,
       reference_ok_edges), refok bench (reference_ok_hysteresis), every
       whole-IP run of ``.ci/run`` at xtrtol 3, with no step limit below
       the decks' 200 ns output step (latevddl and its fault at 20 ns)
   * - W7
     - The DONE row named no ramp; its figures hold on the cal bench's
       20 us ramp, and DONE comes later on faster ramps.
     - minor
     - Datasheet and README name the ramp and point to the 1 us ramp row.
     - cal_done_time, fast_ramp_done_time
