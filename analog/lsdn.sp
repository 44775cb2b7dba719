* ---------------------------------------------------------------------------
* lsdn.sp           level shifter, VDD logic down to VDDL
* ---------------------------------------------------------------------------

.subckt lsdn VDD VSS VDDL A Y

* input stage on VDDL, thick-oxide gates take A at full VDD
* 1 um, not the shortest hv channel: BIASOK and REFOK pass slowly through
* this threshold, and the longer channel lowers the crowbar current from VDDL
XMN1    P    A    VSS  VSS   sg13_hv_nmos w=2u   l=1u    ng=1
XMP1    P    A    VDDL VDDL  sg13_hv_pmos w=4u   l=1u    ng=1

* A is pulled low while VDD is absent, so Y reads 0 before VDD rises.
* OFF is high while VDD is below about 0.6 V and low once VDD is up; the
* inverter sees VDD only at thick-oxide gates, so no junction reaches VDD
* from VDDL. Long and narrow, so little crowbar current flows as VDD passes.
XMOP    OFF  VDD  VDDL VDDL  sg13_hv_pmos w=0.3u l=4u    ng=1
XMON    OFF  VDD  VSS  VSS   sg13_hv_nmos w=0.3u l=4u    ng=1
* The pull-down takes its gate from OFF, not from P: a keeper gated by P
* closed a regenerative loop that stopped ngspice when A crossed the
* threshold slowly (note on the level-shifter keeper). Long enough for
* any driver to overcome; off while VDD is up, so it draws no current.
XMK     A    OFF  VSS  VSS   sg13_hv_nmos w=0.3u l=8u    ng=1

* output on VDDL
XI      Y    P    VDDL VSS   sg13g2_inv_1
* P gets a 0.1 pF plate. While BIASOK or REFOK passes the input stage's
* threshold slowly, both of its devices are saturated and P has almost no
* conductance, so a Newton step moved P by the stage's current over that
* conductance: -10.8 V in one iteration, after which the thin-oxide
* inverter and buffer ran to hundreds of volts and NaN, and the run stopped
* (note on Newton iterates gone to NaN). The plate adds C/h to P, bounding
* that step. It slows P's rising edge to some 20 ns (estimated from
* XMP1's current at VDDL). The plate goes to VDDL, so P follows VDDL up
* and Y stays low while the logic supply rises.
XCP     P    VDDL cap_cmim w=8u l=8u

.ends lsdn
