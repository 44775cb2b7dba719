thresholds: VDD and SHP at which SUPOK and SHPOK first read 1
* ---------------------------------------------------------------------------
* thresholds.sp     supply and rail thresholds on slow ramps
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* supplies and stimulus
* ---------------------------------------------------------------------------

* VDD ramps 2.6 V to 3.1 V, then settles at the corner supply
Vdd0    VDD0  0    PWL(0 0 5u 2.6 20u 2.6 220u 3.1 230u {vdd})
Rdd     VDD0  VDD  10
Vddl    VDDL  0    {vlogic}

* SHP holds 1.2 V, drops to 0.8 V, then ramps back
Vshp0   SHP0  0    PWL(0 1.2 230u 1.2 235u 0.8 250u 0.8 450u 1.2)
Rshp    SHP0  SHP  10

* reference through its source impedance
Vref0   REF0  0    0.5
Rref    REF0  REF  1k

* 250 kHz strobe from the logic supply, shifted up as on the chip
Vclk    CK0   0    PULSE(0 {vlogic} 1u 10n 10n 1.99u 4u)
Rclk    CK0   CK   1k

* ---------------------------------------------------------------------------
* circuit
* ---------------------------------------------------------------------------

Xbias   VDD  0    PB   PBC  BIASOK           bias
Xls     VDDL VDD  0    CK   STRB STRBB       lsup
Xdiv    VDD  0    SHP  VDIV SHPD             supdiv
Xsup    VDD  0    VDIV REF  PB   STRB 0    SUPOK  cmp
Xshp    VDD  0    SHPD REF  PB   STRB 0    SHPOK  cmp

* logic inputs behind the down shifters
Csup    SUPOK 0   10f
Cshp    SHPOK 0   10f

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(VDD) v(SHP) v(SUPOK) v(SHPOK)
tran 20n 460u

meas tran t_supok when v(SUPOK)=1.5 rise=1 from=20u
meas tran supok_v find v(VDD) at=t_supok
meas tran t_shpok when v(SHPOK)=1.5 rise=1 from=240u
meas tran shpok_v find v(SHP) at=t_shpok
.endc
.end
