* ---------------------------------------------------------------------------
* gainnet.sp        switched difference network, gain 20
* ---------------------------------------------------------------------------

.subckt gainnet VDD VSS SHP SHN REF OUT INP INN CAL CALB

* Every 80 kohm unit carries its own switch, so Ron scales R1 and R2 alike
* and cancels in the ratio. The strip length includes the model's end
* resistance (79.77 kohm measured at l = 617u, typ).
*
* Switch NMOS w 10u gives Ron near 290 ohm at 1.2 V (ss, 0 C, 3.0 V), under
* 0.4 % of a unit. The PMOS conducts little at 1.2 V and is kept so that
* charge injection at the CAL edges stays balanced.

* ---------------------------------------------------------------------------
* P leg
* ---------------------------------------------------------------------------

* R1p, four units in parallel
XR1P1  sp1   INP   VSS  rppd    w=2u   l=618.8u b=0
XR1P2  sp2   INP   VSS  rppd    w=2u   l=618.8u b=0
XR1P3  sp3   INP   VSS  rppd    w=2u   l=618.8u b=0
XR1P4  sp4   INP   VSS  rppd    w=2u   l=618.8u b=0

* shunt-end switch pairs, both to SHP to match the N leg
XNPA1    sp1   CALB  SHP   VSS  sg13_hv_nmos w=10u l=0.45u ng=1
XPPA1    sp1   CAL   SHP   VDD  sg13_hv_pmos w=4u  l=0.4u  ng=1
XNPA2    sp2   CALB  SHP   VSS  sg13_hv_nmos w=10u l=0.45u ng=1
XPPA2    sp2   CAL   SHP   VDD  sg13_hv_pmos w=4u  l=0.4u  ng=1
XNPA3    sp3   CALB  SHP   VSS  sg13_hv_nmos w=10u l=0.45u ng=1
XPPA3    sp3   CAL   SHP   VDD  sg13_hv_pmos w=4u  l=0.4u  ng=1
XNPA4    sp4   CALB  SHP   VSS  sg13_hv_nmos w=10u l=0.45u ng=1
XPPA4    sp4   CAL   SHP   VDD  sg13_hv_pmos w=4u  l=0.4u  ng=1
XNPB1    sp1   CAL   SHP   VSS  sg13_hv_nmos w=10u l=0.45u ng=1
XPPB1    sp1   CALB  SHP   VDD  sg13_hv_pmos w=4u  l=0.4u  ng=1
XNPB2    sp2   CAL   SHP   VSS  sg13_hv_nmos w=10u l=0.45u ng=1
XPPB2    sp2   CALB  SHP   VDD  sg13_hv_pmos w=4u  l=0.4u  ng=1
XNPB3    sp3   CAL   SHP   VSS  sg13_hv_nmos w=10u l=0.45u ng=1
XPPB3    sp3   CALB  SHP   VDD  sg13_hv_pmos w=4u  l=0.4u  ng=1
XNPB4    sp4   CAL   SHP   VSS  sg13_hv_nmos w=10u l=0.45u ng=1
XPPB4    sp4   CALB  SHP   VDD  sg13_hv_pmos w=4u  l=0.4u  ng=1

* R2p switches, always on, together at the INP end
XNPC1    INP   VDD   p1    VSS  sg13_hv_nmos w=10u l=0.45u ng=1
XPPC1    INP   VSS   p1    VDD  sg13_hv_pmos w=4u  l=0.4u  ng=1
XNPC2    p1    VDD   p2    VSS  sg13_hv_nmos w=10u l=0.45u ng=1
XPPC2    p1    VSS   p2    VDD  sg13_hv_pmos w=4u  l=0.4u  ng=1
XNPC3    p2    VDD   p3    VSS  sg13_hv_nmos w=10u l=0.45u ng=1
XPPC3    p2    VSS   p3    VDD  sg13_hv_pmos w=4u  l=0.4u  ng=1
XNPC4    p3    VDD   p4    VSS  sg13_hv_nmos w=10u l=0.45u ng=1
XPPC4    p3    VSS   p4    VDD  sg13_hv_pmos w=4u  l=0.4u  ng=1
XNPC5    p4    VDD   p5    VSS  sg13_hv_nmos w=10u l=0.45u ng=1
XPPC5    p4    VSS   p5    VDD  sg13_hv_pmos w=4u  l=0.4u  ng=1

* R2p, five units in series
XR2P1  p5    p6    VSS  rppd    w=2u   l=618.8u b=0
XR2P2  p6    p7    VSS  rppd    w=2u   l=618.8u b=0
XR2P3  p7    p8    VSS  rppd    w=2u   l=618.8u b=0
XR2P4  p8    p9    VSS  rppd    w=2u   l=618.8u b=0
XR2P5  p9    REF   VSS  rppd    w=2u   l=618.8u b=0

* ---------------------------------------------------------------------------
* N leg
* ---------------------------------------------------------------------------

* R1n, four units in parallel
XR1N1  sn1   INN   VSS  rppd    w=2u   l=618.8u b=0
XR1N2  sn2   INN   VSS  rppd    w=2u   l=618.8u b=0
XR1N3  sn3   INN   VSS  rppd    w=2u   l=618.8u b=0
XR1N4  sn4   INN   VSS  rppd    w=2u   l=618.8u b=0

* shunt-end switches, SHN in use and SHP in calibration
XNNA1    sn1   CALB  SHN   VSS  sg13_hv_nmos w=10u l=0.45u ng=1
XPNA1    sn1   CAL   SHN   VDD  sg13_hv_pmos w=4u  l=0.4u  ng=1
XNNA2    sn2   CALB  SHN   VSS  sg13_hv_nmos w=10u l=0.45u ng=1
XPNA2    sn2   CAL   SHN   VDD  sg13_hv_pmos w=4u  l=0.4u  ng=1
XNNA3    sn3   CALB  SHN   VSS  sg13_hv_nmos w=10u l=0.45u ng=1
XPNA3    sn3   CAL   SHN   VDD  sg13_hv_pmos w=4u  l=0.4u  ng=1
XNNA4    sn4   CALB  SHN   VSS  sg13_hv_nmos w=10u l=0.45u ng=1
XPNA4    sn4   CAL   SHN   VDD  sg13_hv_pmos w=4u  l=0.4u  ng=1
XNNB1    sn1   CAL   SHP   VSS  sg13_hv_nmos w=10u l=0.45u ng=1
XPNB1    sn1   CALB  SHP   VDD  sg13_hv_pmos w=4u  l=0.4u  ng=1
XNNB2    sn2   CAL   SHP   VSS  sg13_hv_nmos w=10u l=0.45u ng=1
XPNB2    sn2   CALB  SHP   VDD  sg13_hv_pmos w=4u  l=0.4u  ng=1
XNNB3    sn3   CAL   SHP   VSS  sg13_hv_nmos w=10u l=0.45u ng=1
XPNB3    sn3   CALB  SHP   VDD  sg13_hv_pmos w=4u  l=0.4u  ng=1
XNNB4    sn4   CAL   SHP   VSS  sg13_hv_nmos w=10u l=0.45u ng=1
XPNB4    sn4   CALB  SHP   VDD  sg13_hv_pmos w=4u  l=0.4u  ng=1

* R2n switches, always on, together at the INN end
XNNC1    INN   VDD   n1    VSS  sg13_hv_nmos w=10u l=0.45u ng=1
XPNC1    INN   VSS   n1    VDD  sg13_hv_pmos w=4u  l=0.4u  ng=1
XNNC2    n1    VDD   n2    VSS  sg13_hv_nmos w=10u l=0.45u ng=1
XPNC2    n1    VSS   n2    VDD  sg13_hv_pmos w=4u  l=0.4u  ng=1
XNNC3    n2    VDD   n3    VSS  sg13_hv_nmos w=10u l=0.45u ng=1
XPNC3    n2    VSS   n3    VDD  sg13_hv_pmos w=4u  l=0.4u  ng=1
XNNC4    n3    VDD   n4    VSS  sg13_hv_nmos w=10u l=0.45u ng=1
XPNC4    n3    VSS   n4    VDD  sg13_hv_pmos w=4u  l=0.4u  ng=1
XNNC5    n4    VDD   n5    VSS  sg13_hv_nmos w=10u l=0.45u ng=1
XPNC5    n4    VSS   n5    VDD  sg13_hv_pmos w=4u  l=0.4u  ng=1

* R2n, five units in series
XR2N1  n5    n6    VSS  rppd    w=2u   l=618.8u b=0
XR2N2  n6    n7    VSS  rppd    w=2u   l=618.8u b=0
XR2N3  n7    n8    VSS  rppd    w=2u   l=618.8u b=0
XR2N4  n8    n9    VSS  rppd    w=2u   l=618.8u b=0
XR2N5  n9    OUT   VSS  rppd    w=2u   l=618.8u b=0

* wire loads, estimated
Cpbus   p5    VSS  4f
Cnbus   n5    VSS  4f
Csp1    sp1   VSS  3f
Csp2    sp2   VSS  3f
Csp3    sp3   VSS  3f
Csp4    sp4   VSS  3f
Csn1    sn1   VSS  3f
Csn2    sn2   VSS  3f
Csn3    sn3   VSS  3f
Csn4    sn4   VSS  3f

.ends gainnet
