* ---------------------------------------------------------------------------
* opamp.sp          two-stage Miller op-amp, PMOS input
* ---------------------------------------------------------------------------

.subckt opamp VDD VSS INP INN OUT PB PBC IA IB

* ---------------------------------------------------------------------------
* first stage, ISS = 25 uA
* ---------------------------------------------------------------------------

* 5x the bias diode, cascoded so ISS holds from 2.85 V to 3.6 V. ISS sets
* both slew edges, because M6 keeps conducting on the rising one.
XM5   TC   PB   VDD  VDD  sg13_hv_pmos w=300u l=2u ng=30
XM5C  TAIL PBC  TC   VDD  sg13_hv_pmos w=100u l=1u ng=10

* near weak inversion for gm1 near 230 uS at 12.5 uA
XM1   IA   INN  TAIL VDD  sg13_hv_pmos w=160u l=1u ng=16
XM2   IB   INP  TAIL VDD  sg13_hv_pmos w=160u l=1u ng=16

* loads carry 12.5 uA plus half the trim DAC current
XM3   IA   IA   VSS  VSS  sg13_hv_nmos w=168u l=2u ng=28
XM4   IB   IA   VSS  VSS  sg13_hv_nmos w=168u l=2u ng=28

* ---------------------------------------------------------------------------
* second stage, I7 = 120 uA
* ---------------------------------------------------------------------------

* 1 um: at 2 um the output conductance climbs below 0.5 V and halves the
* gain near 0.33 V at fast_hot. The short channel's higher threshold needs
* 12x the M4 W/L, not the 9.6x current ratio, for zero systematic
* offset (IB within 1 mV of IA at every corner).
XM6   OUT  IB   VSS  VSS  sg13_hv_nmos w=1008u l=1u ng=168
* 22x the bias diode, long channel keeps the gain near the top rail
XM7   OUT  PG   VDD  VDD  sg13_hv_pmos w=1320u l=2u ng=132
* M7 takes PB through RG so its gate-drain charge stays off the shared PB
* line, which otherwise moves ISS with every OUT edge and unbalances slew
XRG   PB   PG   VSS  rppd w=0.5u l=190u b=0

* ---------------------------------------------------------------------------
* compensation
* ---------------------------------------------------------------------------

XRZ   IB   CZ   VSS  rppd w=2u l=38u b=0
XCC   CZ   OUT  cap_cmim w=39u l=39u

.ends opamp
