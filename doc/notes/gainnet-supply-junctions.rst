Sense inputs conducting while VDD is absent
===========================================

Cause
-----

The unit switches of the gain network were NMOS and PMOS pairs, and the
PMOS wells were tied to VDD. With the core rail up and VDD at 0 V, the
PMOS diffusions at SHP, SHN and the R1 and R2 nodes were forward biased
into the VDD well, so the IP loaded the Kelvin lines, fed the VDD net and
risked latch-up. The same path lifted INP and INN to 0.84 V and OUT to
0.38 V, and drove about 0.7 uA out of the IP into the REF source.

Fix
---

Every unit switch is a single NMOS of 10u/0.45u with its bulk at VSS, so
no diffusion on a sense input sits in a well at VDD. With VDD absent the
CAL and CALB shifters give 0 V, and the R2 switches take VDD at their
gates, so every switch is off and OUT, INP and INN stay near 0 V. The PMOS
devices carried almost none of the current at the 1.2 V common mode, so
Ron is unchanged at 294 ohm (slow_cold) and its mismatch sigma of 3.3 ohm
moves the gain by about 30 ppm. The two switches on each shunt-end node
are driven by CAL and CALB, so the charge that one releases at the CAL
edge the other takes up. With the shunt at 0 mV, the CAL edge moves OUT
by 5 uV at typical with the old or the new switches.

The unpowered bench holds VDD at 0 V through 10 ohm with VDDL, CLK, the
rail (50 mV drop) and REF (through 1 kohm) present. Its currents are
given in the following table, positive into the IP.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Rail, before
     - Rail, after
     - REF, before
     - REF, after
   * - typ
     - 5412 uA
     - 1.006 uA
     - -0.734 uA
     - 0.0002 uA
   * - slow_cold
     - 4845 uA
     - 0.918 uA
     - -0.750 uA
     - 0.00002 uA
   * - fast_hot
     - 7780 uA
     - 1.103 uA
     - -0.379 uA
     - 0.0006 uA

The rail current that remains is the SHP divider of supdiv (1.2 Mohm to
VSS), which is resistive and flows whenever the rail is up. The current
into VDD falls from 5.4 mA to about 1 nA at typical.
