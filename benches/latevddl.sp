pyrsense calibration with the logic supply arriving after VDD

* ---------------------------------------------------------------------------
* latevddl.sp       VDDL 30 us after VDD, supply current, DONE and offset
* ---------------------------------------------------------------------------

.include $ROOT/analog/core.sp
.include $ROOT/analog/frontend.sp
.include $ROOT/analog/pyrsense.sp
.include $ROOT/benches/ip_power_up.inc

* supplies
* VDDL is the source of ip_power_up.inc, given a late ramp in the control
* section: 0 V until 30 us, then the corner's logic supply 2 us later.
Vvdd    VDD   0     pwl(0 0 20u {vdd})
.csparam vddl_final = {vlogic}

* reference, 1 kohm source
Vref    REFS  0     0.5
Rref    REFS  REF   1k
Cref    REF   0     2p

* core rail and shunt
* The drop is 50 mV from before VDD rises until DONE, so a calibration that
* still sees SHN would trim the drop away. Its step has a 2 us edge.
Vrail   RAIL  0     1.2
Rrail   RAIL  SHP   1
Vdrop   SHP   SHNS  pwl(0 50m 84u 50m 86u 0)
Rshn    SHNS  SHN   1

.save v(VDD) v(VDDL) v(REF) v(OUT) v(SHP) v(SHN) v(DONE) i(Vvdd)

.control
set num_threads=1
alter @vvddl[pwl] = [ 0 0 30u 0 32u $&vddl_final ]
* This deck keeps a 20 ns step limit. Without it, the planted fault that
* takes the logic's VDDLOK input from VDD stopped this deck at typ at
* 3.956 us, with VDD at 0.65 V, where the shifters settle their power-up
* state (sign-off run of commit f70274f; note on Newton iterates gone to
* NaN).
tran 200n 96u 0 20n

* VDD current with VDDL absent, after the bias has settled
meas tran i_absent  avg i(Vvdd) from=25u to=30u
let absent_ua = -i_absent * 1e6

* DONE after VDDL reaches its lowest working value
* DONE is read at three quarters of the final VDDL, above the 0.7 V up to
* which the logic model holds its flops in a bad state with DONE high, and
* on its last rise: when the model releases its flops at VDDL 0.7 V, its
* bridge drops DONE's buffer input from the nominal 1.08 V in 100 ps, and
* the buffer, powered from 0.7 V, passes a 0.2 ns spike to 0.9 V at
* slow_cold (a logic output at VDDL's own level would not). A logic that
* keeps its powered-up state never drops DONE, so its only rise is then
* the one before VDDL reaches 1.08 V, and the row still fails.
let done_level = 0.75 * vddl_final
meas tran t_vddl    when v(vddl)=1.08 rise=1
meas tran t_done    when v(done)=done_level rise=last
let done_us = (t_done - t_vddl) * 1e6
let done_early = t_done lt 83u

* offset after trim, drop at 0 mV
meas tran out_zero  avg v(out) from=88u to=95.5u
meas tran ref_zero  avg v(ref) from=88u to=95.5u
meas tran shp_zero  avg v(shp) from=88u to=95.5u
meas tran shn_zero  avg v(shn) from=88u to=95.5u
let offset_post_mv = ((out_zero - ref_zero) / 20 - (shp_zero - shn_zero)) * 1000

echo "absent_ua = $&absent_ua"
echo "done_us = $&done_us"

* DONE after the drop step would void the offset
if done_early
  echo "offset_post_mv = $&offset_post_mv"
end
.endc

.end
