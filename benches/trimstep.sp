trim step of the DAC in the calibration loop

* ---------------------------------------------------------------------------
* trimstep.sp       in-loop trim step at the shunt input
* ---------------------------------------------------------------------------

.include $ROOT/analog/core.sp
.include $ROOT/analog/frontend.sp

* supply, reference and rail
Vvdd    VDD   0     {vdd}
Vref    REFS  0     0.5
Rref    REFS  REF   1k
Vrail   RAIL  0     1.2
Rrail   RAIL  SHP   1
Vdrop   SHP   SHNS  50m
Rshn    SHNS  SHN   1

* code and mode lines at VDD level, 1 kohm drivers, calibration mode
Vt0     T0S   0     0
Vt1     T1S   0     0
Vt2     T2S   0     0
Vt3     T3S   0     0
Vt4     T4S   0     0
Vt5     T5S   0     0
Vshift  SHS   0     0
Vcal    CALS  0     {vdd}
Vcalb   CALBS 0     0
Rt0     T0S   T0    1k
Rt1     T1S   T1    1k
Rt2     T2S   T2    1k
Rt3     T3S   T3    1k
Rt4     T4S   T4    1k
Rt5     T5S   T5    1k
Rshift  SHS   SHIFT 1k
Rcal    CALS  CAL   1k
Rcalb   CALBS CALB  1k

Xfe     VDD 0 SHP SHN REF OUT T0 T1 T2 T3 T4 T5 SHIFT CAL CALB PB BIASOK REFOK
+       frontend
Cload   OUT   0     5p

.control
set num_threads=1

* Results are kept in shell variables, because every op run opens a new
* plot and hides the vectors of the one before.
op
set vdd_level = "$&v(vdd)"
foreach code 0 31 32 33 63
  let l0 = $vdd_level * (floor($code / 1)  - 2 * floor($code / 2))
  let l1 = $vdd_level * (floor($code / 2)  - 2 * floor($code / 4))
  let l2 = $vdd_level * (floor($code / 4)  - 2 * floor($code / 8))
  let l3 = $vdd_level * (floor($code / 8)  - 2 * floor($code / 16))
  let l4 = $vdd_level * (floor($code / 16) - 2 * floor($code / 32))
  let l5 = $vdd_level * (floor($code / 32) - 2 * floor($code / 64))
  alter vt0 dc = $&l0
  alter vt1 dc = $&l1
  alter vt2 dc = $&l2
  alter vt3 dc = $&l3
  alter vt4 dc = $&l4
  alter vt5 dc = $&l5
  op
  let rest = v(out) - v(ref)
  set out_$code = "$&rest"
end

* search unit in at code 32
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = $vdd_level
alter vshift dc = $vdd_level
op
let rest = v(out) - v(ref)
set out_shift = "$&rest"

* OUT rests at REF plus 21 times the input offset, read at the shunt input
let step_mv = ($out_0 - $out_63) / 63 / 20 * 1000
let step_mid_mv = ($out_31 - $out_33) / 2 / 20 * 1000
let range_low_mv = ($out_0 - $out_32) / 20 * 1000
let range_high_mv = ($out_32 - $out_63) / 20 * 1000
let shift_steps = ($out_32 - $out_shift) / ($out_32 - $out_33)
echo "step_mv = $&step_mv"
echo "step_mid_mv = $&step_mid_mv"
echo "range_low_mv = $&range_low_mv"
echo "range_high_mv = $&range_high_mv"
echo "shift_steps = $&shift_steps"
.endc

.end
