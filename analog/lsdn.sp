* ---------------------------------------------------------------------------
* lsdn.sp           level shifter, VDD logic down to VDDL
* ---------------------------------------------------------------------------

.subckt lsdn VDD VSS VDDL A Y

* input stage on VDDL, thick-oxide gates take A at full VDD
* 1 um, not the shortest hv channel: BIASOK and REFOK rise slowly through
* this threshold, and at 0.45 um whole-IP runs stopped in ngspice there
* more often (note on calibration run time)
XMN1    P    A    VSS  VSS   sg13_hv_nmos w=2u   l=1u    ng=1
XMP1    P    A    VDDL VDDL  sg13_hv_pmos w=4u   l=1u    ng=1

* A is held low through this keeper while its driver has no VDD, so Y
* reads 0 before VDD rises. It is off whenever A is high, so it draws no
* static current, and it is long enough for any driver to overcome.
XMK     A    P    VSS  VSS   sg13_hv_nmos w=0.3u l=8u    ng=1

* output on VDDL
XI      Y    P    VDDL VSS   sg13g2_inv_1

.ends lsdn
