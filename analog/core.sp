* ---------------------------------------------------------------------------
* core.sp           op-amp and trim DAC, the drawn block
* ---------------------------------------------------------------------------

.subckt core VDD VSS INP INN OUT PB PBC PBT T0 T1 T2 T3 T4 T5 SHIFT

XAMP  VDD VSS INP INN OUT PB PBC IA IB opamp
XDAC  VDD VSS PBT T0 T1 T2 T3 T4 T5 SHIFT IA IB trimdac

.ends core
