* ---------------------------------------------------------------------------
* pyrsense.sp       self-calibrating current-sense front end
* ---------------------------------------------------------------------------

.subckt pyrsense VDD VSS VDDL SHP SHN REF OUT CLK DONE
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5

* ---------------------------------------------------------------------------
* analog signal path
* ---------------------------------------------------------------------------

Xfe     VDD VSS SHP SHN REF OUT TH0 TH1 TH2 TH3 TH4 TH5 SHIFTH CALH CALBH
+       PB BIASOK REFOK                                          frontend

* supply and rail checks
Xdiv    VDD VSS SHP VDIV SHPD                                    supdiv

* logic supply detector, holds the up-shifters while VDDL is absent or low
Xdet    VDD VSS VDDL PB BIASOK VDDLOK VDDLOKB                     vddlok

* comparators
Xcmpout VDD VSS OUT  REF PB STRBH  CALBH CMPH                    cmp
Xcmpsup VDD VSS VDIV REF PB STRBSH VSS   SUPH                    cmp
Xcmpshp VDD VSS SHPD REF PB STRBSH VSS   SHPH                    cmp

* ---------------------------------------------------------------------------
* down to the logic supply
* ---------------------------------------------------------------------------

Xdncmp  VDD VSS VDDL CMPH   CMPL                                 lsdn
Xdnsup  VDD VSS VDDL SUPH   SUPL                                 lsdn
Xdnshp  VDD VSS VDDL SHPH   SHPL                                 lsdn
Xdnbias VDD VSS VDDL BIASOK BIASL                                lsdn
Xdnref  VDD VSS VDDL REFOK  REFL                                 lsdn
Xdnvddl VDD VSS VDDL VDDLOK VDDLL                                lsdn

XBclk   CLKB   CLK   VDDL VSS sg13g2_buf_1
XBcmp   CMPB   CMPL  VDDL VSS sg13g2_buf_1
XBsup   SUPB   SUPL  VDDL VSS sg13g2_buf_1
XBshp   SHPB   SHPL  VDDL VSS sg13g2_buf_1
XBbias  BIASB  BIASL VDDL VSS sg13g2_buf_1
XBref   REFB   REFL  VDDL VSS sg13g2_buf_1
XBvddl  VDDLB  VDDLL VDDL VSS sg13g2_buf_1

* ---------------------------------------------------------------------------
* calibration logic
* ---------------------------------------------------------------------------

* The bridge thresholds are equal on purpose. A band between them makes the
* bridge pass through an unknown state, which Icarus takes as a second edge.
Ain     [CLKB CMPB SUPB SHPB BIASB REFB VDDLB]
+       [dclk dcmp dsup dshp dbias dref dvddl]                   pyrsense_tolog
Alogic  [dclk dcmp dsup dshp dbias dref dvddl dpower]
+       [dt5 dt4 dt3 dt2 dt1 dt0 dshift dcal dstrb dstrbs ddone] pyrsense_cal_logic
Aout    [dt5 dt4 dt3 dt2 dt1 dt0 dshift dcal dstrb dstrbs ddone]
+       [LT5 LT4 LT3 LT2 LT1 LT0 LSHIFT LCAL LSTRB LSTRBS LDONE] pyrsense_fromlog

* The bridges hand an edge to the logic 1 ps after the time point that
* crossed. The logic model cannot step back: once it has run to an input
* event, a rejected analog step that ends before that event stops the run
* ("time reversal"). With 100 ps, a step cut to 80 ps after a clock edge
* did so (cal, typ sample 8, without a step limit); a step shorter than
* 1 ps is far rarer (note on CI run time).
.model pyrsense_tolog   adc_bridge in_low={vlogic/2} in_high={vlogic/2}
+                       rise_delay=1p fall_delay=1p

* Simulation only: VDDL itself, below which the logic model holds its flops
* in a bad state to stand for unpowered flops. 0.7 V lies above the other
* bridges' vlogic/2 at every corner, so BIASOK and REFOK already read 1
* when the flops are released, and below the trip of VDDLOK.
Apower  [VDDL] [dpower]                                          pyrsense_power
.model pyrsense_power   adc_bridge in_low=0.7 in_high=0.7
+                       rise_delay=1p fall_delay=1p

* The logic's outputs reach the buffers with 100 ps edges, as a standard
* cell's output does. The logic model answers inside the clock's edge,
* where ngspice's steps are some 40 ps, so an edge this short is over in a
* few steps. A 1 ns edge let the steps double along its linear ramp until
* the strobe buffer and its level shifter switched inside one step of
* 0.64 ns, and the run stopped the same way (cal slow_cold sample 20 at
* 61.0038 us; note on Newton iterates gone to NaN).
.model pyrsense_fromlog dac_bridge out_low=0 out_high={vlogic}
+                       t_rise=100p t_fall=100p

XBt0    CODE0  LT0    VDDL VSS sg13g2_buf_1
XBt1    CODE1  LT1    VDDL VSS sg13g2_buf_1
XBt2    CODE2  LT2    VDDL VSS sg13g2_buf_1
XBt3    CODE3  LT3    VDDL VSS sg13g2_buf_1
XBt4    CODE4  LT4    VDDL VSS sg13g2_buf_1
XBt5    CODE5  LT5    VDDL VSS sg13g2_buf_1
XBshift SHIFTL LSHIFT VDDL VSS sg13g2_buf_1
XBcal   CALL   LCAL   VDDL VSS sg13g2_buf_1
XBstrb  STRBL  LSTRB  VDDL VSS sg13g2_buf_1
XBstrbs STRBSL LSTRBS VDDL VSS sg13g2_buf_1
XBdone  DONE   LDONE  VDDL VSS sg13g2_buf_1

* ---------------------------------------------------------------------------
* up to the analog supply
* ---------------------------------------------------------------------------

* While VDDLOK is low each shifter ignores its input and is held at the
* logic's reset value: trim at mid-code, search unit out, CAL high and both
* strobes high. Releasing the hold then changes no switch, since the logic
* comes out of its own reset with the same values.
Xup0    VDDL VDD VSS CODE0  TH0     TH0B    VDDLOK VSS     VDDLOKB lsup
Xup1    VDDL VDD VSS CODE1  TH1     TH1B    VDDLOK VSS     VDDLOKB lsup
Xup2    VDDL VDD VSS CODE2  TH2     TH2B    VDDLOK VSS     VDDLOKB lsup
Xup3    VDDL VDD VSS CODE3  TH3     TH3B    VDDLOK VSS     VDDLOKB lsup
Xup4    VDDL VDD VSS CODE4  TH4     TH4B    VDDLOK VSS     VDDLOKB lsup
Xup5    VDDL VDD VSS CODE5  TH5     TH5B    VDDLOK VDDLOKB VSS     lsup
Xupsh   VDDL VDD VSS SHIFTL SHIFTH  SHIFTHB VDDLOK VSS     VDDLOKB lsup
Xupcal  VDDL VDD VSS CALL   CALH    CALBH   VDDLOK VDDLOKB VSS     lsup
Xupst   VDDL VDD VSS STRBL  STRBH   STRBHB  VDDLOK VDDLOKB VSS     lsup
Xupsts  VDDL VDD VSS STRBSL STRBSH  STRBSHB VDDLOK VDDLOKB VSS     lsup

* wire loads, estimated
Cout    OUT   VSS  30f
Cref    REF   VSS  40f
Cvdiv   VDIV  VSS  10f
Cshpd   SHPD  VSS  10f
Cstrb   STRBH VSS  20f
Cstrbs  STRBSH VSS 20f
Cok     VDDLOK  VSS 30f
Cokb    VDDLOKB VSS 30f

.ends pyrsense
