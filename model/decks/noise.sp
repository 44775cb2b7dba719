model block run, noise at OUT during calibration
* ---------------------------------------------------------------------------
* noise.sp          OUT noise in the loop and comparator input noise
* ---------------------------------------------------------------------------

.include $ROOT/analog/frontend.sp

* ---------------------------------------------------------------------------
* supply, reference and rail, mid-code, calibration mode
* ---------------------------------------------------------------------------

Vvdd    VDD   0     {vdd}
Vref    REFS  0     dc 0.5 ac 1
Rref    REFS  REF   1k
Vrail   RAIL  0     1.2
Rrail   RAIL  SHP   1
Rshn    SHP   SHN   1
Vhigh   HIGH  0     {vdd}
Rt5     HIGH  T5    10k
Rt4     0     T4    10k
Rt3     0     T3    10k
Rt2     0     T2    10k
Rt1     0     T1    10k
Rt0     0     T0    10k
Rshift  0     SHIFT 10k
Rcal    HIGH  CAL   10k
Rcalb   0     CALB  10k

Xfe     VDD 0 SHP SHN REF OUT T0 T1 T2 T3 T4 T5 SHIFT CAL CALB PB BIASOK REFOK
+       frontend
Cload   OUT   0     5p

* output comparator on OUT, and a copy on its own input for the
* preamplifier's input-referred noise, strobes held high so both run
Vstrb   STRB  0     {vdd}
Xcmp    VDD 0 OUT REF PB STRB 0 Q                 cmp
Vcin    CIN   0     dc 0.5 ac 1
Xcin    VDD 0 CIN REF PB STRB 0 QIN               cmp

.control
set num_threads=1

* OUT against REF, the difference that the comparator sees
noise v(out, ref) Vref dec 20 10 100meg
setplot noise2
let out_noise = onoise_total
echo "out_noise = $&out_noise"

* preamplifier alone, referred to its input
setplot const
noise v(xcin.dp, xcin.dn) Vcin dec 20 10 100meg
setplot noise4
let preamp_noise = inoise_total
echo "preamp_noise = $&preamp_noise"
.endc

.end
