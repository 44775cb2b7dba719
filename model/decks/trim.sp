model block run, trim codes in the calibration loop
* ---------------------------------------------------------------------------
* trim.sp           OUT at each trim bit, calibration mode
* ---------------------------------------------------------------------------

.include $ROOT/analog/frontend.sp

* ---------------------------------------------------------------------------
* supply, reference and rail
* ---------------------------------------------------------------------------

Vvdd    VDD   0     {vdd}
Vref    REFS  0     0.5
Rref    REFS  REF   1k
Vrail   RAIL  0     1.2
Rrail   RAIL  SHP   1
Vdrop   SHP   SHNS  50m
Rshn    SHNS  SHN   1

* ---------------------------------------------------------------------------
* code and mode lines, calibration mode
* ---------------------------------------------------------------------------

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

* Each op opens a new plot, so results go to shell variables.
op
set vdd_level = "$&v(vdd)"
foreach code 32 33 34 36 40 48 0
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
  echo "out_$code = $&rest"
end

* search unit in at mid-code
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = $vdd_level
alter vshift dc = $vdd_level
op
let rest = v(out) - v(ref)
echo "out_shift = $&rest"
.endc

.end
