* ---------------------------------------------------------------------------
* supdiv.sp         supply and rail dividers for SUPOK and SHPOK
* ---------------------------------------------------------------------------

.subckt supdiv VDD VSS SHP VDIV SHPD

* ---------------------------------------------------------------------------
* VDIV = 7/40 of VDD, 4.1 uA at 3.3 V
* ---------------------------------------------------------------------------

* 40 equal 20 kohm units, 33 above VDIV and 7 below, so the ratio holds
* over the resistor corners and the node sits near 115 kohm
XRV1    VDD   VT1   VSS  rppd  w=2u  l=154u b=0
XRV2    VT1   VT2   VSS  rppd  w=2u  l=154u b=0
XRV3    VT2   VT3   VSS  rppd  w=2u  l=154u b=0
XRV4    VT3   VT4   VSS  rppd  w=2u  l=154u b=0
XRV5    VT4   VT5   VSS  rppd  w=2u  l=154u b=0
XRV6    VT5   VT6   VSS  rppd  w=2u  l=154u b=0
XRV7    VT6   VT7   VSS  rppd  w=2u  l=154u b=0
XRV8    VT7   VT8   VSS  rppd  w=2u  l=154u b=0
XRV9    VT8   VT9   VSS  rppd  w=2u  l=154u b=0
XRV10   VT9   VT10  VSS  rppd  w=2u  l=154u b=0
XRV11   VT10  VT11  VSS  rppd  w=2u  l=154u b=0
XRV12   VT11  VT12  VSS  rppd  w=2u  l=154u b=0
XRV13   VT12  VT13  VSS  rppd  w=2u  l=154u b=0
XRV14   VT13  VT14  VSS  rppd  w=2u  l=154u b=0
XRV15   VT14  VT15  VSS  rppd  w=2u  l=154u b=0
XRV16   VT15  VT16  VSS  rppd  w=2u  l=154u b=0
XRV17   VT16  VT17  VSS  rppd  w=2u  l=154u b=0
XRV18   VT17  VT18  VSS  rppd  w=2u  l=154u b=0
XRV19   VT18  VT19  VSS  rppd  w=2u  l=154u b=0
XRV20   VT19  VT20  VSS  rppd  w=2u  l=154u b=0
XRV21   VT20  VT21  VSS  rppd  w=2u  l=154u b=0
XRV22   VT21  VT22  VSS  rppd  w=2u  l=154u b=0
XRV23   VT22  VT23  VSS  rppd  w=2u  l=154u b=0
XRV24   VT23  VT24  VSS  rppd  w=2u  l=154u b=0
XRV25   VT24  VT25  VSS  rppd  w=2u  l=154u b=0
XRV26   VT25  VT26  VSS  rppd  w=2u  l=154u b=0
XRV27   VT26  VT27  VSS  rppd  w=2u  l=154u b=0
XRV28   VT27  VT28  VSS  rppd  w=2u  l=154u b=0
XRV29   VT28  VT29  VSS  rppd  w=2u  l=154u b=0
XRV30   VT29  VT30  VSS  rppd  w=2u  l=154u b=0
XRV31   VT30  VT31  VSS  rppd  w=2u  l=154u b=0
XRV32   VT31  VT32  VSS  rppd  w=2u  l=154u b=0
XRV33   VT32  VDIV  VSS  rppd  w=2u  l=154u b=0
XRV34   VDIV  VB1   VSS  rppd  w=2u  l=154u b=0
XRV35   VB1   VB2   VSS  rppd  w=2u  l=154u b=0
XRV36   VB2   VB3   VSS  rppd  w=2u  l=154u b=0
XRV37   VB3   VB4   VSS  rppd  w=2u  l=154u b=0
XRV38   VB4   VB5   VSS  rppd  w=2u  l=154u b=0
XRV39   VB5   VB6   VSS  rppd  w=2u  l=154u b=0
XRV40   VB6   VSS   VSS  rppd  w=2u  l=154u b=0

* ---------------------------------------------------------------------------
* SHPD = SHP / 2, 1 uA at 1.2 V
* ---------------------------------------------------------------------------

* 12 equal 100 kohm units, 6 each side
XRS1    SHP   ST1   VSS  rppd  w=2u  l=770u b=0
XRS2    ST1   ST2   VSS  rppd  w=2u  l=770u b=0
XRS3    ST2   ST3   VSS  rppd  w=2u  l=770u b=0
XRS4    ST3   ST4   VSS  rppd  w=2u  l=770u b=0
XRS5    ST4   ST5   VSS  rppd  w=2u  l=770u b=0
XRS6    ST5   SHPD  VSS  rppd  w=2u  l=770u b=0
XRS7    SHPD  SB1   VSS  rppd  w=2u  l=770u b=0
XRS8    SB1   SB2   VSS  rppd  w=2u  l=770u b=0
XRS9    SB2   SB3   VSS  rppd  w=2u  l=770u b=0
XRS10   SB3   SB4   VSS  rppd  w=2u  l=770u b=0
XRS11   SB4   SB5   VSS  rppd  w=2u  l=770u b=0
XRS12   SB5   VSS   VSS  rppd  w=2u  l=770u b=0

.ends supdiv
