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

* core rail and shunt
* The drop is 50 mV from before VDD rises until DONE, so a calibration that
* still sees SHN would trim the drop away. Its steps have 1 us edges, and
* each figure is the mean over one clock period from 2 us after an edge
* (settling row: under 0.9 us to 1 %). On nominal devices at typ the
* offset read so was 4 uV lower, and the error at 100 mV 0.16 mV smaller
* (-0.92 mV against -1.08 mV), than in the run of commit 1d49ef8, whose
* windows began 4 us after 2 us edges; the tolerance and step settings
* tried alone moved these figures by at most 15 nV and 1.1 uV (note on CI
* run time), so the windows account for the difference.
Vrail   RAIL  0     1.2
Rrail   RAIL  SHP   1
Vdrop   SHP   SHNS  pwl(0 50m 64u 50m 65u 0 71u 0 72u 100m)
Rshn    SHNS  SHN   1

.save v(VDD) v(REF) v(OUT) v(SHP) v(SHN) v(DONE) v(xdut.shifth)
+ v(C0) v(C1) v(C2) v(C3) v(C4) v(C5) i(Vvdd) i(Vvddl)

.control
set num_threads=1
tran 200n 78.2u 0 20n

* timing
let vdd_final = v(vdd)[length(v(vdd)) - 1]
let t_vdd30 = 20u * 3.0 / vdd_final
meas tran t_done    when v(done)=0.6 rise=1
let done_us = (t_done - t_vdd30) * 1e6
let done_early = t_done lt 63u

* offset before trim, just ahead of the search
meas tran out_pre   find v(out) when v(xdut.shifth)=1.5 rise=1
meas tran ref_pre   find v(ref) when v(xdut.shifth)=1.5 rise=1
let offset_pre_mv = (out_pre - ref_pre) / 20 * 1000

* offset after trim, drop at 0 mV
meas tran out_zero  avg v(out) from=67u to=71u
meas tran ref_zero  avg v(ref) from=67u to=71u
meas tran shp_zero  avg v(shp) from=67u to=71u
meas tran shn_zero  avg v(shn) from=67u to=71u
let offset_post_mv = ((out_zero - ref_zero) / 20 - (shp_zero - shn_zero)) * 1000

* error at 100 mV
meas tran out_full  avg v(out) from=74u to=78u
meas tran ref_full  avg v(ref) from=74u to=78u
meas tran shp_full  avg v(shp) from=74u to=78u
meas tran shn_full  avg v(shn) from=74u to=78u
let error_mv = (out_full - ref_full - 20 * (shp_full - shn_full)) * 1000

* supply current after DONE
meas tran i_vdd     avg i(Vvdd)  from=74u to=78u
meas tran i_vddl    avg i(Vvddl) from=74u to=78u
let supply_ua = -(i_vdd + i_vddl) * 1e6

* trim code
meas tran code0 find v(c0) at=77.5u
meas tran code1 find v(c1) at=77.5u
meas tran code2 find v(c2) at=77.5u
meas tran code3 find v(c3) at=77.5u
meas tran code4 find v(c4) at=77.5u
meas tran code5 find v(c5) at=77.5u
let half = 0.6
let code = (code0 gt half) + 2*(code1 gt half) + 4*(code2 gt half) + 8*(code3 gt half) + 16*(code4 gt half) + 32*(code5 gt half)

echo "trim_code = $&code"
echo "offset_pre_mv = $&offset_pre_mv"
echo "done_us = $&done_us"
echo "supply_ua = $&supply_ua"

* DONE after the drop step would void the offset and error points
if done_early
  echo "offset_post_mv = $&offset_post_mv"
  echo "error_mv = $&error_mv"
end
.endc

.end
