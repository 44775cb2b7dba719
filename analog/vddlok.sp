* ---------------------------------------------------------------------------
* vddlok.sp         logic supply detector on VDD, with hysteresis
* ---------------------------------------------------------------------------

.subckt vddlok VDD VSS VDDL PB BIASOK OK OKB

* ---------------------------------------------------------------------------
* reference current, copies of the 5 uA bias branch
* ---------------------------------------------------------------------------

* 0.5 uA always, and 1 uA more while OK is low, so the rising trip lies
* above the falling one. The switch takes OK after its 50 ns delay (XROK),
* so G and GB pass their thresholds before the loop closes. With the switch
* on GB, the loop snapped within one step and whole-IP runs stopped in
* ngspice (note on the logic supply detector's trip).
XMS1    G    PB     VDD  VDD  sg13_hv_pmos w=6u   l=2u    ng=1
XMS2    SH   PB     VDD  VDD  sg13_hv_pmos w=12u  l=2u    ng=2
XMSW    G    OK     SH   VDD  sg13_hv_pmos w=1u   l=0.45u ng=1

* NMOS gate for the sink below, from a 0.5 uA copy
XMR     NS   PB     VDD  VDD  sg13_hv_pmos w=6u   l=2u    ng=1
XMD     NS   NS     VSS  VSS  sg13_hv_nmos w=1u   l=4u    ng=1

* ---------------------------------------------------------------------------
* sense
* ---------------------------------------------------------------------------

* VDDL reaches a thick-oxide gate only, so no junction joins the supplies.
* At 1.5 uA and 0.5 uA the 1u/2u device trips near 0.88 V and 0.72 V at
* typ, above the VDDL at which the up-shifters stop following the logic.
* The sink limits the pull-down to about 8 uA, so G falls no faster than
* about 80 V/us into XCG however far VDDL is above the trip. Without it, a
* 2 us VDDL ramp took G through the trip in a few ns.
XMV     G    VDDL   S    VSS  sg13_hv_nmos w=1u   l=2u    ng=1
XMK     S    NS     VSS  VSS  sg13_hv_nmos w=16u  l=4u    ng=2
XCG     G    VSS    cap_cmim w=8u l=8u

* BIASOK low holds G high, because the reference current is not yet valid
* BIASOK reaches the hold through 100 kohm and 0.6 pF (about 60 ns), so G
* is let go over tens of ns once BIASOK has switched. Driven from BIASOK
* itself, the hold let G go inside BIASOK's own edge, G, GB, OKB and OK had
* to follow in the same time step, and whole-IP runs stopped in ngspice at
* the BIASOK edge (note on Newton iterates gone to NaN).
XMB     G    BOKD   VDD  VDD  sg13_hv_pmos w=4u   l=0.45u ng=1
XRBD    BIASOK BOKD VSS  rppd     w=0.5u l=192u b=0
XCBD    BOKD VSS    cap_cmim w=20u l=20u

* ---------------------------------------------------------------------------
* outputs
* ---------------------------------------------------------------------------

* narrow first inverter limits the crowbar current while G moves slowly
* 1 um, not 4 um: with 4 um the whole-IP runs stopped in ngspice as G fell
* through its threshold (note on the logic supply detector's trip)
XI1P    GB   G      VDD  VDD  sg13_hv_pmos w=0.3u l=1u    ng=1
XI1N    GB   G      VSS  VSS  sg13_hv_nmos w=0.3u l=1u    ng=1
* XMB and XI2P are wide so that OKB rises early on a VDD ramp with VDDL
* absent. With 1u and 2u, OKB reached VDD only near 0.75 V at slow_cold,
* the comparators evaluated unheld below that, and a run stopped in ngspice
* as the output comparator's latch settled (note on the logic supply
* detector's trip).
XI2P    OKB  GB     VDD  VDD  sg13_hv_pmos w=8u   l=0.4u  ng=2
XI2N    OKB  GB     VSS  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
* OKB gets a 0.1 pF plate to VDD, towards "VDDL absent", as BIASOK and
* REFOK have theirs towards "not ready". Without it, a Newton step at
* XI2's switching point put OKB at -11.5 V as VDDL rose in the late logic
* supply bench at slow_cold, and the run stopped (note on Newton iterates
* gone to NaN).
XCOKB   OKB  VDD    cap_cmim w=8u l=8u
XI3P    OKI  OKB    VDD  VDD  sg13_hv_pmos w=4u   l=0.4u  ng=1
XI3N    OKI  OKB    VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1

* 100 kohm into the gates of the shifters' input switches (about 0.5 pF)
* delays OK by about 50 ns, so on release the hold lets go before the logic
* reaches the pairs. Without it, a pair that the logic drives the other way
* was held and driven at once, and the run stopped in ngspice.
XROK    OKI  OK     VSS  rppd     w=0.5u l=192u b=0

* GB gets a plate of its own, so its edge takes tens of ns through XI1 and
* the chain after it is driven by an edge that ngspice resolves. With only
* device charge on GB, whole-IP runs stopped in ngspice as GB began to rise.
XCGB    GB   VSS    cap_cmim w=8u l=8u

* wire loads, estimated
CW1     G    VSS    3f
CW2     SH   VSS    2f
CW4     NS   VSS    2f

.ends vddlok
