gain bench, front end DC sweep of the shunt drop
* ---------------------------------------------------------------------------
* gain.sp           local gain over the output range
* ---------------------------------------------------------------------------

.include $ROOT/analog/core.sp
.include $ROOT/analog/frontend.sp

* ---------------------------------------------------------------------------
* supplies and reference
* ---------------------------------------------------------------------------

Vdd     vdd     0       {vdd}
Vref    refsrc  0       dc 0.5
Rref    refsrc  ref     100

* ---------------------------------------------------------------------------
* shunt, drop swept from -10 mV to 115 mV
* ---------------------------------------------------------------------------

Vshp    shpsrc  0       dc 1.2
Vdrop   shpsrc  shnsrc  dc 0.05
Rshp    shpsrc  shp     1
Rshn    shnsrc  shn     1

* ---------------------------------------------------------------------------
* controls, mid-code, CAL low
* ---------------------------------------------------------------------------

Vhigh   high    0       {vdd}
Rt5     high    t5      10k
Rt4     0       t4      10k
Rt3     0       t3      10k
Rt2     0       t2      10k
Rt1     0       t1      10k
Rt0     0       t0      10k
Rshift  0       shift   10k
Rcal    0       cal     10k
Rcalb   high    calb    10k

* ---------------------------------------------------------------------------
* front end
* ---------------------------------------------------------------------------

Xfe vdd 0 shp shn ref out t0 t1 t2 t3 t4 t5 shift cal calb pb biasok refok
+ frontend
Cload   out     0       5p

.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(shp) v(shn)

dc vdrop -0.01 0.115 0.0025
let vdrop = v(shp) - v(shn)
let vout = v(out)
wrdata gain.txt vdrop vout
.endc

.end
