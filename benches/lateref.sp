pyrsense calibration on a slow ramp with a late reference

* ---------------------------------------------------------------------------
* lateref.sp        slow VDD ramp, REF arriving at 2.5 V
* ---------------------------------------------------------------------------

.include $ROOT/analog/core.sp
.include $ROOT/analog/frontend.sp
.include $ROOT/analog/pyrsense.sp
.include $ROOT/benches/ip_power_up.inc

* supplies, VDD at the slope of a 1 ms ramp to 3.0 V from 2.3 V on, then
* on to the corner supply
* Below 2.3 V REF is still absent and the logic held in reset, so that part
* of the ramp is taken in 20 us, which cuts the record to a third. The trim
* is taken near 2.9 V and the offset read at the corner supply, so the run
* also shows how far the trim moves with VDD.
Vvdd    VDD   0     pwl(0 0 20u 2.3 253.33u 3.0 263.33u {vdd})

* REF held at 0 V until VDD is 2.5 V, then an RC rise of 3 us through its
* 1 kohm source, slower than the datasheet allows
Vref    REFS  0     pwl(0 0 86.67u 0 86.68u 0.5)
Rref    REFS  REF   1k
Cref    REF   0     {cref}
.param cref=3n

* core rail and shunt, 50 mV during calibration, then 0 mV with a 1 us edge
* 2 us after VDD reaches the corner supply; the offset is the mean over one
* clock period from 2 us after the edge, as in the cal bench
Vrail   RAIL  0     1.2
Rrail   RAIL  SHP   1
Vdrop   SHP   SHNS  pwl(0 50m 265.33u 50m 266.33u 0)
Rshn    SHNS  SHN   1

.save v(VDD) v(REF) v(OUT) v(SHP) v(SHN) v(DONE)

.control
set num_threads=1
tran 500n 272.53u 0 200n

* DONE must wait for the reference and for VDD above the SUPOK threshold
meas tran t_done   when v(done)=0.6 rise=1
meas tran done_vdd find v(vdd) when v(done)=0.6 rise=1

* offset after trim, drop at 0 mV
meas tran out_zero avg v(out) from=268.33u to=272.33u
meas tran ref_zero avg v(ref) from=268.33u to=272.33u
meas tran shp_zero avg v(shp) from=268.33u to=272.33u
meas tran shn_zero avg v(shn) from=268.33u to=272.33u
let offset_post_mv = ((out_zero - ref_zero) / 20 - (shp_zero - shn_zero)) * 1000

echo "done_vdd = $&done_vdd"
if t_done lt 265.33u
  echo "offset_post_mv = $&offset_post_mv"
end
.endc

.end
