loop bench, front end and trim reference loop gain by Tian's method
* ---------------------------------------------------------------------------
* loop.sp           phase margin of the amplifier and dacref loops
* ---------------------------------------------------------------------------

.include $ROOT/analog/core.sp

* ---------------------------------------------------------------------------
* supplies, reference and shunt at 50 mV
* ---------------------------------------------------------------------------

Vdd     vdd     0       {vdd}
Vref    refsrc  0       dc 0.5
Rref    refsrc  ref     1k
Vshp    shpsrc  0       dc 1.2
Vshn    shnsrc  0       dc 1.15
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
* front end, loops opened at OUT and at FORCE
* ---------------------------------------------------------------------------

Xbias   vdd 0 pb pbc biasok                                   bias
Xref    vdd 0 pb pbc ref force sense pbt refok                dacref
Xcore   vdd 0 inp inn amp pb pbc pbt t0 t1 t2 t3 t4 t5 shift  core
Xnet    vdd 0 shp shn ref out inp inn cal calb                gainnet
Cload   out     0       5p

* the driver side is amp (or force), the loaded side is out (or sense)
Vbreak  out     amp     dc 0 ac 1
Ibreak  0       out     dc 0 ac 0
Vrbreak sense   force   dc 0 ac 0
Irbreak 0       sense   dc 0 ac 0

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(out) v(sense) i(Vbreak) i(Vrbreak)
op
print v(out)

* amplifier loop, voltage then current injection
ac dec 20 10 1g
let va_v = v(out)
let va_i = i(Vbreak)
alter Vbreak ac = 0
alter Ibreak ac = 1
ac dec 20 10 1g
let ta = -1/(1 - 1/(2*(ac1.va_i*v(out) - ac1.va_v*i(Vbreak)) + ac1.va_v + i(Vbreak)))
let ta_db = db(ta)
let ta_ph = 180/pi*cph(ta)
meas ac ugf_amp when ta_db=0 fall=1
meas ac ph_amp find ta_ph when ta_db=0 fall=1
let pm_deg = 180 + ph_amp
let ugf_mhz = ugf_amp / 1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
meas ac loop_dc_db find ta_db at=10
echo "loop_dc_db = $&loop_dc_db"
write loop.raw ta_db ta_ph

* trim reference loop
alter Ibreak ac = 0
alter Vrbreak ac = 1
ac dec 20 10 1g
let vr_v = v(sense)
let vr_i = i(Vrbreak)
alter Vrbreak ac = 0
alter Irbreak ac = 1
ac dec 20 10 1g
let tr = -1/(1 - 1/(2*(ac3.vr_i*v(sense) - ac3.vr_v*i(Vrbreak)) + ac3.vr_v + i(Vrbreak)))
let tr_db = db(tr)
let tr_ph = 180/pi*cph(tr)
meas ac ugf_ref when tr_db=0 fall=1
meas ac ph_ref find tr_ph when tr_db=0 fall=1
let ref_pm_deg = 180 + ph_ref
let ref_ugf_mhz = ugf_ref / 1e6
echo "ref_pm_deg = $&ref_pm_deg"
echo "ref_ugf_mhz = $&ref_ugf_mhz"
.endc

.end
