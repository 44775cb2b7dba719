* ---------------------------------------------------------------------------
* frontend.sp       bias, trim reference, core and gain network
* ---------------------------------------------------------------------------

.subckt frontend VDD VSS SHP SHN REF OUT T0 T1 T2 T3 T4 T5 SHIFT CAL CALB
+ PB BIASOK REFOK

* bias and trim reference
Xbias   VDD VSS PB PBC BIASOK                                   bias
Xref    VDD VSS PB PBC REF RXT RXT PBT REFOK                    dacref

* amplifier with trim DAC
Xcore   VDD VSS INP INN OUT PB PBC PBT T0 T1 T2 T3 T4 T5 SHIFT  core

* difference network
Xnet    VDD VSS SHP SHN REF OUT INP INN CAL CALB                gainnet

* wire loads, estimated
Cinp    INP  VSS  20f
Cinn    INN  VSS  20f
Cpbt    PBT  VSS  15f

.ends frontend
