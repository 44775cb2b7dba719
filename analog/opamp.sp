* ---------------------------------------------------------------------------
* opamp.sp          two-stage Miller op-amp, PMOS input
* ---------------------------------------------------------------------------

.subckt opamp VDD VSS INP INN OUT PB PBC IA IB

* ---------------------------------------------------------------------------
* first stage, ISS = 20 uA
* ---------------------------------------------------------------------------

* 4x the bias diode, cascoded so ISS holds from 2.85 V to 3.6 V
XM5   TC   PB   VDD  VDD  sg13_hv_pmos w=240u l=2u ng=24
XM5C  TAIL PBC  TC   VDD  sg13_hv_pmos w=80u  l=1u ng=8

* near weak inversion for gm1 near 190 uS at 10 uA
XM1   IA   INN  TAIL VDD  sg13_hv_pmos w=160u l=1u ng=16
XM2   IB   INP  TAIL VDD  sg13_hv_pmos w=160u l=1u ng=16

* loads carry 10 uA plus half the trim DAC current
XM3   IA   IA   VSS  VSS  sg13_hv_nmos w=132u l=2u ng=22
XM4   IB   IA   VSS  VSS  sg13_hv_nmos w=132u l=2u ng=22

* ---------------------------------------------------------------------------
* second stage, I7 = 100 uA
* ---------------------------------------------------------------------------

* 1 um: at 2 um the output conductance climbs below 0.5 V and halves the
* gain near 0.33 V at fast_hot. The short channel's higher threshold needs
* 12.7x the M4 W/L, not the 8.75x current ratio, for zero systematic
* offset (IB within 3 mV of IA at every corner).
XM6   OUT  IB   VSS  VSS  sg13_hv_nmos w=840u l=1u ng=140
* 18x the bias diode, long channel keeps the gain near the top rail
XM7   OUT  PG   VDD  VDD  sg13_hv_pmos w=1100u l=2u ng=110
* M7 takes PB through RG so its gate-drain charge stays off the shared PB
* line, which otherwise moves ISS with every OUT edge and unbalances slew
XRG   PB   PG   VSS  rppd w=0.5u l=190u b=0

* ---------------------------------------------------------------------------
* compensation
* ---------------------------------------------------------------------------

XRZ   IB   CZ   VSS  rppd w=2u l=38u b=0
XCC   CZ   OUT  cap_cmim w=39u l=39u

* wire loads, estimated
CW1   IA   VSS  5f
CW2   IB   VSS  5f
CW3   TAIL VSS  5f

.ends opamp
