pyrsense calibration after a 1 us VDD ramp

* ---------------------------------------------------------------------------
* fastramp.sp       DONE and offset after a 1 us ramp, clock phase set
* ---------------------------------------------------------------------------

.include $ROOT/analog/core.sp
.include $ROOT/analog/frontend.sp
.include $ROOT/analog/pyrsense.sp
.include $ROOT/benches/ip_power_up.inc

* first rising clock edge at the slowest phase of make phase-sweep
.param clock_delay=3.65u

* supplies
Vvdd    VDD   0     pwl(0 0 1u {vdd})

* reference, 1 kohm source
Vref    REFS  0     0.5
Rref    REFS  REF   1k
Cref    REF   0     2p

* core rail and shunt, the drop stepped from DONE's rise as in the cal
* bench
Vrail   RAIL  0     1.2
Rrail   RAIL  SHP   1
.include $ROOT/benches/drop_after_done.inc
Rshn    SHNS  SHN   1

.save v(VDD) v(REF) v(OUT) v(SHP) v(SHN) v(DONE) v(xdut.shifth)
+ v(xdut.biasb) v(xdut.refb) v(TIMER)

.control
set num_threads=1
* A DONE later than 63.8 us leaves the windows outside the record, and
* their measures fail.
stop when v(timer) > 16.2
tran 200n 80u 0 200n

* timing
let vdd_final = v(vdd)[length(v(vdd)) - 1]
let t_vdd30 = 1u * 3.0 / vdd_final
meas tran t_done    when v(done)=0.6 rise=1
meas tran t_biasok  when v(xdut.biasb)=0.5 rise=1
meas tran t_refok   when v(xdut.refb)=0.5 rise=1
let done_us = (t_done - t_vdd30) * 1e6
let biasok_us = (t_biasok - t_vdd30) * 1e6
let refok_us = (t_refok - t_vdd30) * 1e6

* offset before trim, just ahead of the search
meas tran out_pre   find v(out) when v(xdut.shifth)=1.5 rise=1
meas tran ref_pre   find v(ref) when v(xdut.shifth)=1.5 rise=1
let offset_pre_mv = (out_pre - ref_pre) / 20 * 1000

* windows of one clock period, 2 us after each edge of the drop
let zero_from = t_done + 5u
let zero_to   = t_done + 9u
let full_from = t_done + 12u
let full_to   = t_done + 16u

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

echo "biasok_us = $&biasok_us"
echo "refok_us = $&refok_us"
echo "offset_pre_mv = $&offset_pre_mv"
echo "done_us = $&done_us"
echo "offset_post_mv = $&offset_post_mv"
echo "error_mv = $&error_mv"
.endc

.end
