* ---------------------------------------------------------------------------
* dacref.sp         trim DAC reference, IX = REF / RX
* ---------------------------------------------------------------------------

.subckt dacref VDD VSS PB PBC REF FORCE SENSE PBT REFOK

* ---------------------------------------------------------------------------
* symmetrical OTA, tail 1 uA, output mirrors 4x
* ---------------------------------------------------------------------------

* the output is mirrored to the top because PBT must sit near VDD - 0.8 V,
* above the reach of a plain five-transistor stage with PMOS inputs
XMT   TT   PB   VDD  VDD  sg13_hv_pmos w=12u  l=2u ng=1
XMTC  TL   PBC  TT   VDD  sg13_hv_pmos w=4u   l=1u ng=1

* strong inversion inputs with 4x mirrors give 4 uA of slew into the
* 8 pF on PBT for the same unity-gain frequency, so IX settles in 2 us
XMA   NA   REF   TL  TL   sg13_hv_pmos w=2u   l=8u ng=1
XMB   NB   SENSE TL  TL   sg13_hv_pmos w=2u   l=8u ng=1

XMNA  NA   NA   VSS  VSS  sg13_hv_nmos w=2u   l=4u ng=1
XMNB  NB   NB   VSS  VSS  sg13_hv_nmos w=2u   l=4u ng=1
XMNA2 NP   NA   VSS  VSS  sg13_hv_nmos w=8u   l=4u ng=4
XMNB2 PBT  NB   VSS  VSS  sg13_hv_nmos w=8u   l=4u ng=4

XMPD  NP   NP   VDD  VDD  sg13_hv_pmos w=4u   l=2u ng=1
XMPO  PBT  NP   VDD  VDD  sg13_hv_pmos w=4u   l=2u ng=1

* ---------------------------------------------------------------------------
* reference source and RX
* ---------------------------------------------------------------------------

* 54 DAC units in parallel, each 2u wide with two 10u devices in series.
* The step in the loop is 2 Iunit / gm1 x 21/20, and 54 units centre its
* spread over corners and mismatch in the trim rows' window.
XMXA  XS   PBT  VDD  VDD  sg13_hv_pmos w=108u l=10u ng=54
XMXB  FORCE PBT XS   VDD  sg13_hv_pmos w=108u l=10u ng=54

* RX is 12 units of RB in series, 200 kohm
XRX1  FORCE R1  VSS  rppd w=2u l=128u b=0
XRX2  R1   R2   VSS  rppd w=2u l=128u b=0
XRX3  R2   R3   VSS  rppd w=2u l=128u b=0
XRX4  R3   R4   VSS  rppd w=2u l=128u b=0
XRX5  R4   R5   VSS  rppd w=2u l=128u b=0
XRX6  R5   R6   VSS  rppd w=2u l=128u b=0
XRX7  R6   R7   VSS  rppd w=2u l=128u b=0
XRX8  R7   R8   VSS  rppd w=2u l=128u b=0
XRX9  R8   R9   VSS  rppd w=2u l=128u b=0
XRX10 R9   R10  VSS  rppd w=2u l=128u b=0
XRX11 R10  R11  VSS  rppd w=2u l=128u b=0
XRX12 R11  VSS  VSS  rppd w=2u l=128u b=0

* ---------------------------------------------------------------------------
* REFOK detector
* ---------------------------------------------------------------------------

* 6/54 of IX from PBT against 0.162 uA from PB. The bias current rises with
* temperature, so REFOK trips near 0.29 V at 0 C and 0.43 V at 110 C. The
* logic's release and WAIT edges cover the rest of the settling of REF.
XMRA  RS   PBT  VDD  VDD  sg13_hv_pmos w=12u  l=10u ng=6
XMRB  RD   PBT  RS   VDD  sg13_hv_pmos w=12u  l=10u ng=6
* 1 uA copy of PB, large for matching, divided by 6.4 in the NMOS mirror
XMK1  KD   PB   VDD  VDD  sg13_hv_pmos w=12u  l=2u ng=2
XMK2  KD   KD   VSS  VSS  sg13_hv_nmos w=32u  l=8u ng=8
XMK3  RD   KD   VSS  VSS  sg13_hv_nmos w=4.1u l=8u ng=1
* hysteresis
* A fifth more sink while RDB is high, so REFOK rises at the same REF as
* a 5.2u sink alone and falls only once REF is a fifth lower. The switch
* sits under the copy for the same reason as in the bias's detector.
XMK4  RD   KD   RH   VSS  sg13_hv_nmos w=1.1u l=8u    ng=1
XMK5  RH   RDB  VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u ng=1
* the PMOS drain junctions couple a fast VDD ramp into RD, so RD gets
* 55 fF to VSS to stay low while the bias is still dead
XCR   RD   VSS  cap_cmim w=6u  l=6u

XMI1P RDB  RD   VDD  VDD  sg13_hv_pmos w=0.3u l=4u  ng=1
XMI1N RDB  RD   VSS  VSS  sg13_hv_nmos w=0.3u l=4u  ng=1
* 1 um for the same reason as BIASOK's second inverter in the bias
XMI2P REFOK RDB VDD  VDD  sg13_hv_pmos w=2u   l=1u ng=1
XMI2N REFOK RDB VSS  VSS  sg13_hv_nmos w=1u   l=1u ng=1

* wire loads, estimated
CW1   PBT  VSS  10f
CW2   FORCE VSS 5f
* REFOK gets a 0.1 pF plate in place of its 5 fF of wire, as BIASOK does
* in the bias: with wire alone a Newton step at the second inverter's
* switching point moved REFOK to 45.8 V, and the run stopped (note on
* Newton iterates gone to NaN).
XCOK  REFOK VSS  cap_cmim w=8u l=8u
* RDB gets a plate of its own for the same reason as DETB in the bias:
* with only wire on RDB, REFOK switched inside one 100 ns step and a
* whole-IP run stopped in ngspice at REFOK's edge (note on Newton iterates
* gone to NaN).
* The plate goes to VDD, so RDB follows VDD up and REFOK stays low on a
* ramp, as DETB in the bias does.
XCRB  RDB  VDD  cap_cmim w=8u l=8u

.ends dacref
