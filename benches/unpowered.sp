pyrsense sense inputs with VDD absent

* ---------------------------------------------------------------------------
* unpowered.sp      rail and REF current while VDD is off
* ---------------------------------------------------------------------------

.include $ROOT/analog/core.sp
.include $ROOT/analog/frontend.sp
.include $ROOT/analog/pyrsense.sp
.include $ROOT/benches/ip_power_up.inc

* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------

* VDD is held at 0 V through 10 ohm, a disabled regulator with its output
* discharge on. A stiff hold takes the most current through any junction
* into VDD, because VDD cannot rise to meet it.
Vvdd    VDDS  0     0
Rvdd    VDDS  VDD   10

* ---------------------------------------------------------------------------
* reference and rail
* ---------------------------------------------------------------------------

* REF and the rail ramp up over 1 us, so the operating point at time zero
* is taken with every input at 0 V
Vref    REFS  0     pwl(0 0 1u 0.5)
Rref    REFS  REF   1k
Cref    REF   0     2p

* the drop source is fed from SHP, so Vrail carries SHP and SHN together
Vrail   RAIL  0     pwl(0 0 1u 1.2)
Rrail   RAIL  SHP   1
Vdrop   SHP   SHNS  pwl(0 0 1u 50m)
Rshn    SHNS  SHN   1

* The record is 6 us long, so the kit's gear at reltol 1e-4 replaces the
* eased options of the power-up stanza.
.options method=gear reltol=1e-4 xtrtol=1
.save v(VDD) v(OUT) v(SHP) v(REF) i(Vrail) i(Vref) i(Vvdd)

.control
set num_threads=1
tran 10n 6u

* currents after settling, positive into the IP
meas tran i_rail    avg i(Vrail) from=4u to=6u
meas tran i_ref     avg i(Vref)  from=4u to=6u
meas tran v_vdd     avg v(vdd)   from=4u to=6u
meas tran v_out     avg v(out)   from=4u to=6u
let rail_ua = -i_rail * 1e6
let ref_ua = -i_ref * 1e6
let vdd_mv = v_vdd * 1000

echo "rail_ua = $&rail_ua"
echo "ref_ua = $&ref_ua"
echo "vdd_mv = $&vdd_mv"
echo "out_v = $&v_out"
.endc

.end
