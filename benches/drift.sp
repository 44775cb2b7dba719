pyrsense offset drift after trim at 27 C

* ---------------------------------------------------------------------------
* drift.sp          trim search at 27 C, then temperature sweep
* ---------------------------------------------------------------------------

.include $ROOT/analog/core.sp
.include $ROOT/analog/frontend.sp

* supply, reference and rail
Vvdd    VDD   0     {vdd}
Vref    REFS  0     0.5
Rref    REFS  REF   1k
Vrail   RAIL  0     1.2
Rrail   RAIL  SHP   1
Vdrop   SHP   SHNS  0
Rshn    SHNS  SHN   1

* code and mode lines at VDD level, 1 kohm drivers
Vt0     T0S   0     0
Vt1     T1S   0     0
Vt2     T2S   0     0
Vt3     T3S   0     0
Vt4     T4S   0     0
Vt5     T5S   0     {vdd}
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

* Search state is kept in shell variables, because every op run opens a new
* plot and hides the vectors of the one before.
op
set vdd_level = "$&v(vdd)"
alter vshift dc = $vdd_level
set code = 32
set step = 32
while $step ge 1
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

  * OUT above REF keeps the trial bit
  let next_code = $code - $step * (v(out) le v(ref))
  let next_step = floor($step / 2)
  let next_code = next_code + next_step
  set code = "$&next_code"
  set step = "$&next_step"
end

* final code, shift unit out, network in normal mode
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
alter vshift dc = 0
alter vcal dc = 0
alter vcalb dc = $vdd_level

* offset at the shunt input over temperature
dc temp 0 110 10
let offset = (v(out) - v(ref)) / 20 - (v(shp) - v(shn))
let temps = vector(12) * 10
let mean_t = mean(temps)
let mean_o = mean(offset)
let slope = mean((temps - mean_t) * (offset - mean_o)) / mean((temps - mean_t) * (temps - mean_t))
let tc_uv_per_c = slope * 1e6
let offset_27 = (offset[2] + (offset[3] - offset[2]) * 0.7) * 1000
echo "trim_code = $code"
echo "offset_27c_mv = $&offset_27"
echo "tc_uv_per_c = $&tc_uv_per_c"
.endc

.end
