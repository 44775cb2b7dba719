* ---------------------------------------------------------------------------
* trimdac.sp        6-bit binary current trim DAC, 40 nA unit
* ---------------------------------------------------------------------------

.subckt trimdac VDD VSS PBT T0 T1 T2 T3 T4 T5 SHIFT IA IB

* ---------------------------------------------------------------------------
* bit complements
* ---------------------------------------------------------------------------

XMI0P TB0  T0   VDD  VDD  sg13_hv_pmos w=1u   l=0.45u ng=1
XMI0N TB0  T0   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1
XMI1P TB1  T1   VDD  VDD  sg13_hv_pmos w=1u   l=0.45u ng=1
XMI1N TB1  T1   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1
XMI2P TB2  T2   VDD  VDD  sg13_hv_pmos w=1u   l=0.45u ng=1
XMI2N TB2  T2   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1
XMI3P TB3  T3   VDD  VDD  sg13_hv_pmos w=1u   l=0.45u ng=1
XMI3N TB3  T3   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1
XMI4P TB4  T4   VDD  VDD  sg13_hv_pmos w=1u   l=0.45u ng=1
XMI4N TB4  T4   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1
XMI5P TB5  T5   VDD  VDD  sg13_hv_pmos w=1u   l=0.45u ng=1
XMI5N TB5  T5   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1
XMISP SHB  SHIFT VDD VDD  sg13_hv_pmos w=1u   l=0.45u ng=1
XMISN SHB  SHIFT VSS VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1

* ---------------------------------------------------------------------------
* current cells
* ---------------------------------------------------------------------------

* every unit is 2u wide and two 10u devices in series (40 um^2),
* the same unit that makes up the reference source in dacref
XC0A  S0   PBT  VDD  VDD  sg13_hv_pmos w=2u   l=10u ng=1
XC0B  D0   PBT  S0   VDD  sg13_hv_pmos w=2u   l=10u ng=1
XC1A  S1   PBT  VDD  VDD  sg13_hv_pmos w=4u   l=10u ng=2
XC1B  D1   PBT  S1   VDD  sg13_hv_pmos w=4u   l=10u ng=2
XC2A  S2   PBT  VDD  VDD  sg13_hv_pmos w=8u   l=10u ng=4
XC2B  D2   PBT  S2   VDD  sg13_hv_pmos w=8u   l=10u ng=4
XC3A  S3   PBT  VDD  VDD  sg13_hv_pmos w=16u  l=10u ng=8
XC3B  D3   PBT  S3   VDD  sg13_hv_pmos w=16u  l=10u ng=8
XC4A  S4   PBT  VDD  VDD  sg13_hv_pmos w=32u  l=10u ng=16
XC4B  D4   PBT  S4   VDD  sg13_hv_pmos w=32u  l=10u ng=16
XC5A  S5   PBT  VDD  VDD  sg13_hv_pmos w=64u  l=10u ng=32
XC5B  D5   PBT  S5   VDD  sg13_hv_pmos w=64u  l=10u ng=32

* fixed unit, so code 32 gives zero difference current
XCFA  SF   PBT  VDD  VDD  sg13_hv_pmos w=2u   l=10u ng=1
XCFB  DF   PBT  SF   VDD  sg13_hv_pmos w=2u   l=10u ng=1
* search unit, half a code step while SHIFT is high
XCSA  SS   PBT  VDD  VDD  sg13_hv_pmos w=2u   l=10u ng=1
XCSB  DS   PBT  SS   VDD  sg13_hv_pmos w=2u   l=10u ng=1

* ---------------------------------------------------------------------------
* steering switches
* ---------------------------------------------------------------------------

* a set bit sends its current to IB, which lowers OUT
XS0A  IA   T0   D0   VDD  sg13_hv_pmos w=1u   l=0.45u ng=1
XS0B  IB   TB0  D0   VDD  sg13_hv_pmos w=1u   l=0.45u ng=1
XS1A  IA   T1   D1   VDD  sg13_hv_pmos w=1u   l=0.45u ng=1
XS1B  IB   TB1  D1   VDD  sg13_hv_pmos w=1u   l=0.45u ng=1
XS2A  IA   T2   D2   VDD  sg13_hv_pmos w=1u   l=0.45u ng=1
XS2B  IB   TB2  D2   VDD  sg13_hv_pmos w=1u   l=0.45u ng=1
XS3A  IA   T3   D3   VDD  sg13_hv_pmos w=1u   l=0.45u ng=1
XS3B  IB   TB3  D3   VDD  sg13_hv_pmos w=1u   l=0.45u ng=1
XS4A  IA   T4   D4   VDD  sg13_hv_pmos w=2u   l=0.45u ng=1
XS4B  IB   TB4  D4   VDD  sg13_hv_pmos w=2u   l=0.45u ng=1
XS5A  IA   T5   D5   VDD  sg13_hv_pmos w=2u   l=0.45u ng=1
XS5B  IB   TB5  D5   VDD  sg13_hv_pmos w=2u   l=0.45u ng=1

* the fixed unit sees a switch that is always on, like every other cell
XSFA  IA   VSS  DF   VDD  sg13_hv_pmos w=1u   l=0.45u ng=1
* SHIFT low dumps the search unit to VSS, away from the loads
XSSA  IA   SHB  DS   VDD  sg13_hv_pmos w=1u   l=0.45u ng=1
XSSD  VSS  SHIFT DS  VDD  sg13_hv_pmos w=1u   l=0.45u ng=1

.ends trimdac
