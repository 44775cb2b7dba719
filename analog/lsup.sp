* ---------------------------------------------------------------------------
* lsup.sp           level shifter, VDDL logic up to VDD
* ---------------------------------------------------------------------------

.subckt lsup VDDL VDD VSS A Y YB

* input complement on VDDL
XI      AB   A    VDDL VSS   sg13g2_inv_1

* pull-downs, sized to beat the cross-coupled pair at VDDL 1.08 V, ss, 0 C
XMN1    X    A    VSS  VSS   sg13_hv_nmos w=8u   l=0.45u ng=2
XMN2    XB   AB   VSS  VSS   sg13_hv_nmos w=8u   l=0.45u ng=2

* cross-coupled loads, long and narrow so they stay weak
XMP1    X    XB   VDD  VDD   sg13_hv_pmos w=0.3u l=2u    ng=1
XMP2    XB   X    VDD  VDD   sg13_hv_pmos w=0.3u l=2u    ng=1

* output buffers, Y follows A
XMN3    Y    X    VSS  VSS   sg13_hv_nmos w=1u   l=0.45u ng=1
XMP3    Y    X    VDD  VDD   sg13_hv_pmos w=2u   l=0.4u  ng=1
XMN4    YB   XB   VSS  VSS   sg13_hv_nmos w=1u   l=0.45u ng=1
XMP4    YB   XB   VDD  VDD   sg13_hv_pmos w=2u   l=0.4u  ng=1

.ends lsup
