pyrsense power-up, shunt ramp and load step at typical

* ---------------------------------------------------------------------------
* typ.sp            whole IP through calibration and use
* ---------------------------------------------------------------------------

.include $ROOT/analog/core.sp
.include $ROOT/analog/frontend.sp
.include $ROOT/analog/pyrsense.sp
.include $ROOT/benches/ip_power_up.inc

* supplies
Vvdd    VDD   0     pwl(0 0 20u {vdd})

* reference, 1 kohm source
Vref    REFS  0     0.5
Rref    REFS  REF   1k
Cref    REF   0     2p

* core rail and shunt
* After DONE the drop ramps from 0 to 100 mV in 100 us, then a load step
* takes it to 30 mV and back with 1 us edges. DONE must come before 72 us.
Vrail   RAIL  0     1.2
Rrail   RAIL  SHP   1
Vdrop   SHP   SHNS  pwl(0 0 72u 0 172u 100m 180u 100m 181u 30m 195u 30m 196u 100m 210u 100m)
Rshn    SHNS  SHN   1

.save v(REF) v(OUT) v(SHP) v(SHN) v(DONE) v(VDD)
+ v(C0) v(C1) v(C2) v(C3) v(C4) v(C5)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 200n 210u 0 200n

meas tran t_done when v(done)=0.6 rise=1
let done_us = t_done * 1e6
echo "done_us = $&done_us"

let err = v(out) - v(ref) - 20 * (v(shp) - v(shn))
let code = (v(c0) gt 0.6) + 2 * (v(c1) gt 0.6) + 4 * (v(c2) gt 0.6) + 8 * (v(c3) gt 0.6) + 16 * (v(c4) gt 0.6) + 32 * (v(c5) gt 0.6)
wrdata typ_out.txt v(out) v(vdd) v(done) err code

* ramp, then 2 us or more after each load-step edge
meas tran ramp_max  max err from=77u  to=172u
meas tran ramp_min  min err from=77u  to=172u
meas tran low_max   max err from=183u to=195u
meas tran low_min   min err from=183u to=195u
meas tran high_max  max err from=198u to=210u
meas tran high_min  min err from=198u to=210u

let worst = vector(6)
let worst[0] = abs(ramp_max)
let worst[1] = abs(ramp_min)
let worst[2] = abs(low_max)
let worst[3] = abs(low_min)
let worst[4] = abs(high_max)
let worst[5] = abs(high_min)
let error_mv = vecmax(worst) * 1000
if t_done lt 72u
  echo "error_mv = $&error_mv"
end
.endc

.end
