slew bench, core as a unity-gain follower
* ---------------------------------------------------------------------------
* slew.sp           follower slew rate at OUT = 1.1 V
* ---------------------------------------------------------------------------

.include $ROOT/analog/core.sp

* ---------------------------------------------------------------------------
* supplies, bias and trim reference
* ---------------------------------------------------------------------------

Vdd     vdd     0       {vdd}
Vref    refsrc  0       dc 0.5
Rref    refsrc  ref     1k

Xbias   vdd 0 pb pbc biasok                       bias
Xref    vdd 0 pb pbc ref force force pbt refok    dacref

* ---------------------------------------------------------------------------
* controls, mid-code, search unit off
* ---------------------------------------------------------------------------

Vhigh   high    0       {vdd}
Rt5     high    t5      10k
Rt4     0       t4      10k
Rt3     0       t3      10k
Rt2     0       t2      10k
Rt1     0       t1      10k
Rt0     0       t0      10k
Rshift  0       shift   10k

* ---------------------------------------------------------------------------
* input step 0.6 V to 1.6 V and back, 1 ns edges
* ---------------------------------------------------------------------------

Vin     insrc   0       pwl(0 0.6 4u 0.6 4.001u 1.6 8u 1.6 8.001u 0.6)
Rin     insrc   inp     1k

* ---------------------------------------------------------------------------
* follower, 5 pF plus comparator input and network
* ---------------------------------------------------------------------------

Xcore   vdd 0 inp out out pb pbc pbt t0 t1 t2 t3 t4 t5 shift core
Cload   out     0       5p
Cextra  out     0       0.9p

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(out)
tran 1n 12u

* slope over 1.05 V to 1.15 V, centred on 1.1 V
meas tran rise_lo when v(out)=1.05 rise=1
meas tran rise_hi when v(out)=1.15 rise=1
meas tran fall_hi when v(out)=1.15 fall=1
meas tran fall_lo when v(out)=1.05 fall=1

let sr_rise = 0.1 / (rise_hi - rise_lo) / 1e6
let sr_fall = 0.1 / (fall_lo - fall_hi) / 1e6
let fall_rise_ratio = sr_fall / sr_rise
echo "sr_rise = $&sr_rise"
echo "sr_fall = $&sr_fall"
echo "fall_rise_ratio = $&fall_rise_ratio"
.endc

.end
