thresholds: VDD and SHP at which SUPOK and SHPOK first read 1
* ---------------------------------------------------------------------------
* thresholds.sp     supply and rail thresholds on slow ramps
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* supplies and stimulus
* ---------------------------------------------------------------------------

* reference through its source impedance, 0.5 V unless a row sets ref
.param ref=0.5
Vref0   REF0  0    {ref}
Rref    REF0  REF  1k

* Each ramp crosses a window centred on the divider's ideal trip at 0.5 mV/us,
* 2 mV a clock period. A trip outside its window gives no rising edge
* within it, so the measure fails and voids the run. The window ends
* are written out in the sources because a .param derived from ref would
* keep the deck's own value of ref when a row sets another.

* VDD ramps across REF x 40/7 +- 15 mV, then settles at the corner supply.
* In the 21 runs of `signoff sim` of this bench on commit 1d49ef8, with
* +-40 mV windows, SUPOK rose 6.7 mV below to 7.4 mV above the ideal trip,
* so the window is twice the widest of them.
Vdd0    VDD0  0    PWL(0 0 5u {ref*40/7-0.015} 20u {ref*40/7-0.015} 80u {ref*40/7+0.015} 85u {vdd})
Rdd     VDD0  VDD  10
Vddl    VDDL  0    {vlogic}

* SHP holds 1.2 V, then ramps across REF x 2 +- 8 mV. In the same runs
* SHPOK rose 1.5 mV to 3.5 mV above the ideal trip.
Vshp0   SHP0  0    PWL(0 1.2 90u 1.2 95u {ref*2-0.008} 100u {ref*2-0.008} 132u {ref*2+0.008} 137u 1.2)
Rshp    SHP0  SHP  10

* 250 kHz strobe from the logic supply, shifted up as on the chip
* The strobe is held high, every latch in reset, until 19 us, as the logic
* holds it until the bias is up, and its 5 ns edges come through 100 ohm as
* in the IP. Strobed from 1 us, or with 10 ns edges through 1 kohm, some
* mismatch runs stopped in ngspice (note on the thresholds bench strobe).
Vclk    CK0   0    PULSE({vlogic} 0 19u 5n 5n 1.995u 4u)
Rclk    CK0   CK   100

* ---------------------------------------------------------------------------
* circuit
* ---------------------------------------------------------------------------

Xbias   VDD  0    PB   PBC  BIASOK           bias
Xls     VDDL VDD  0    CK   STRB STRBB VDD 0 0 lsup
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
tran 20n 132u

meas tran t_supok when v(SUPOK)=1.5 rise=1 from=20u to=80u
meas tran supok_v find v(VDD) at=t_supok
meas tran t_shpok when v(SHPOK)=1.5 rise=1 from=100u to=132u
meas tran shpok_v find v(SHP) at=t_shpok
.endc
.end
