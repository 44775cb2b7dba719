model block run, output comparator preamplifier balance
* ---------------------------------------------------------------------------
* preamp.sp         input at which the preamplifier outputs balance
* ---------------------------------------------------------------------------

Vdd     vdd     0       {vdd}
Vref    ref     0       dc 0.5
Vin     inp     0       dc 0.5
Vstrb   strb    0       {vdd}
Xbias   vdd 0 pb pbc biasok                       bias
Xcmp    vdd 0 inp ref pb strb 0 q                 cmp

.control
set num_threads=1

* The latch is held in reset, so only the preamplifier's offset is seen.
* Its mismatch is divided by the preamplifier's gain and left out.
dc Vin 0.47 0.53 0.1m
let unbalance = v(xcmp.dp) - v(xcmp.dn)
meas dc balance when unbalance=0
let balance_offset = balance - 0.5
echo "balance_offset = $&balance_offset"
.endc

.end
