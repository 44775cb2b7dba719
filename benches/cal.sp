pyrsense calibration at power-up

* ---------------------------------------------------------------------------
* cal.sp            power-up trim, offset and error after DONE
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

* core rail and shunt, the drop stepped from DONE's rise, so that the
* record ends 16.2 us after DONE at every corner and sample
Vrail   RAIL  0     1.2
Rrail   RAIL  SHP   1
.include $ROOT/benches/drop_after_done.inc
Rshn    SHNS  SHN   1

.save v(VDD) v(REF) v(OUT) v(SHP) v(SHN) v(DONE) v(xdut.shifth)
+ v(C0) v(C1) v(C2) v(C3) v(C4) v(C5) i(Vvdd) i(Vvddl) v(TIMER)

.control
set num_threads=1
* The record ends 16.2 us after DONE. It holds the windows of a DONE up to
* 73.8 us, past the 70 us (50 us after VDD reaches 3.0 V) at which DONE
* misses its row; a later DONE leaves them outside it, and their measures
* fail.
stop when v(timer) > 16.2
tran 200n 90u 0 200n

* timing
let vdd_final = v(vdd)[length(v(vdd)) - 1]
let t_vdd30 = 20u * 3.0 / vdd_final
meas tran t_done    when v(done)=0.6 rise=1
let done_us = (t_done - t_vdd30) * 1e6

* offset before trim, just ahead of the search
meas tran out_pre   find v(out) when v(xdut.shifth)=1.5 rise=1
meas tran ref_pre   find v(ref) when v(xdut.shifth)=1.5 rise=1
let offset_pre_mv = (out_pre - ref_pre) / 20 * 1000

* windows of one clock period, 2 us after each edge of the drop
let zero_from = t_done + 5u
let zero_to   = t_done + 9u
let full_from = t_done + 12u
let full_to   = t_done + 16u
let code_at   = t_done + 15.5u

* offset after trim, drop at 0 mV
meas tran out_zero  avg v(out) from=$&zero_from to=$&zero_to
meas tran ref_zero  avg v(ref) from=$&zero_from to=$&zero_to
meas tran shp_zero  avg v(shp) from=$&zero_from to=$&zero_to
meas tran shn_zero  avg v(shn) from=$&zero_from to=$&zero_to
let offset_post_mv = ((out_zero - ref_zero) / 20 - (shp_zero - shn_zero)) * 1000

* error at 100 mV
meas tran out_full  avg v(out) from=$&full_from to=$&full_to
meas tran ref_full  avg v(ref) from=$&full_from to=$&full_to
meas tran shp_full  avg v(shp) from=$&full_from to=$&full_to
meas tran shn_full  avg v(shn) from=$&full_from to=$&full_to
let error_mv = (out_full - ref_full - 20 * (shp_full - shn_full)) * 1000

* supply current after DONE
meas tran i_vdd     avg i(Vvdd)  from=$&full_from to=$&full_to
meas tran i_vddl    avg i(Vvddl) from=$&full_from to=$&full_to
let supply_ua = -(i_vdd + i_vddl) * 1e6

* trim code
meas tran code0 find v(c0) at=$&code_at
meas tran code1 find v(c1) at=$&code_at
meas tran code2 find v(c2) at=$&code_at
meas tran code3 find v(c3) at=$&code_at
meas tran code4 find v(c4) at=$&code_at
meas tran code5 find v(c5) at=$&code_at
let half = 0.6
let code = (code0 gt half) + 2*(code1 gt half) + 4*(code2 gt half) + 8*(code3 gt half) + 16*(code4 gt half) + 32*(code5 gt half)

echo "trim_code = $&code"
echo "offset_pre_mv = $&offset_pre_mv"
echo "done_us = $&done_us"
echo "supply_ua = $&supply_ua"

echo "offset_post_mv = $&offset_post_mv"
echo "error_mv = $&error_mv"
.endc

.end
