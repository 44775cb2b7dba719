model block run, output comparator threshold
* ---------------------------------------------------------------------------
* comparator.sp     threshold of the output comparator on a slow ramp
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* supply, bias and reference
* ---------------------------------------------------------------------------

Vdd     vdd     0       {vdd}
Vref    refsrc  0       dc 0.5
Rref    refsrc  ref     1k
Xbias   vdd 0 pb pbc biasok                       bias

* ---------------------------------------------------------------------------
* input ramp, -16 mV to +16 mV against REF over 64 decisions
* ---------------------------------------------------------------------------

Vin     insrc   0       pwl(0 0.484 4u 0.484 68u 0.516)
Rin     insrc   inp     1k

* strobe at VDD level, 1 MHz, decisions on the falling edge
Vstrb   strbsrc 0       pulse(0 {vdd} 0 10n 10n 490n 1u)
Rstrb   strbsrc strb    1k

Xcmp    vdd 0 inp ref pb strb 0 q                 cmp
Cq      q       0       10f

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(q) v(inp) v(ref)
tran 2n 70u 0 10n

* Q changes only at decisions, so its first rise names the first high read.
* The threshold lies within the last 0.5 mV step of the ramp, and its middle
* is taken.
meas tran rise_at when v(q)=1.65 rise=1
let hit = v(inp) - v(ref)
meas tran first_high find hit at=rise_at
let threshold = first_high - 0.25m
echo "threshold = $&threshold"
.endc

.end
