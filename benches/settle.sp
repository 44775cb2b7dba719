settle bench, front end 1 V output step
* ---------------------------------------------------------------------------
* settle.sp         settling of a 1 V step into 5 pF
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
* shunt, drop 25 mV to 75 mV at 2 us and back at 8 us
* ---------------------------------------------------------------------------

Vshp    shpsrc  0       dc 1.2
Rshp    shpsrc  shp     1
Vstim   stim    0       pulse(1.175 1.125 2u 10n 10n 5.99u 100u)
Rshn    stim    shn     1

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
save v(out) v(stim)

tran 1n 14u 0 5n
write settle.raw v(out) v(stim)
.endc

.end
