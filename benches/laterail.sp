pyrsense calibration with the core rail rising after VDD

* ---------------------------------------------------------------------------
* laterail.sp       core rail arriving after VDD, drop during search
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
* The rail is off until 40 us and ramps to 1.2 V by 80 us, so SHPOK must
* hold the search back. The load appears at 80 us, while the search runs,
* and leaves again after DONE.
Vrail   RAIL  0     pwl(0 0 40u 0 80u 1.2)
Rrail   RAIL  SHP   1
Vdrop   SHP   SHNS  pwl(0 0 80u 0 82u 50m 104u 50m 106u 0)
Rshn    SHNS  SHN   1

.save v(VDD) v(REF) v(OUT) v(SHP) v(SHN) v(DONE) v(xdut.shifth)

.control
set num_threads=1
tran 200n 118u 0 200n

* the search must wait for the rail
meas tran t_search  when v(xdut.shifth)=1.5 rise=1
meas tran search_shp find v(shp) when v(xdut.shifth)=1.5 rise=1
meas tran t_done    when v(done)=0.6 rise=1

* offset after trim, drop at 0 mV
meas tran out_zero  avg v(out) from=110u to=117u
meas tran ref_zero  avg v(ref) from=110u to=117u
meas tran shp_zero  avg v(shp) from=110u to=117u
meas tran shn_zero  avg v(shn) from=110u to=117u
let offset_post_mv = ((out_zero - ref_zero) / 20 - (shp_zero - shn_zero)) * 1000

echo "search_shp = $&search_shp"
if t_done lt 103u
  echo "offset_post_mv = $&offset_post_mv"
end
.endc

.end
