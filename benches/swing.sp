swing bench, open-loop gain along the output range
* ---------------------------------------------------------------------------
* swing.sp          op-amp gain versus OUT, closed loop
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
* shunt, SHP carries the AC drive and SHN is stepped
* ---------------------------------------------------------------------------

Vshp    shpsrc  0       dc 1.2 ac 1
Vshn    shnsrc  0       dc 1.2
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
save v(out) v(xfe.inp) v(xfe.inn)

* OUT from 0.15 V to 2.875 V, in 25 mV steps near the rails
let points = 38
let vout = vector(points)
let gain = vector(points)

* The AC ratio of OUT to the pair's input is the op-amp's own gain, so it
* is read at 1 Hz with the loop closed.
let k = 0
while k < points
  if k < 15
    let target = 0.15 + k * 0.025
  else
    if k < 23
      let target = 0.5 + (k - 14) * 0.25
    else
      let target = 2.5 + (k - 22) * 0.025
    end
  end
  let shn_dc = 1.2 - (target - 0.5) / 20
  alter vshn dc = $&shn_dc
  op
  let vout[k] = v(out)
  ac lin 1 1 1
  let gain[k] = mag(v(out)) / mag(v(xfe.inp) - v(xfe.inn))
  let k = k + 1
end

setplot const
let point = vector(points)
setscale point
wrdata swing.txt vout gain
.endc

.end
