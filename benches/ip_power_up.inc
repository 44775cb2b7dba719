* ---------------------------------------------------------------------------
* ip_power_up.inc   logic, logic supply, clock and the IP with its load
* ---------------------------------------------------------------------------

* The logic answers 10 ns after an input changes. With the default 1 ns,
* some mismatch runs stopped in ngspice just after a logic output changed.
.model pyrsense_cal_logic d_cosim simulation="ivlng" delay=10n
+ sim_args=["$ROOT/build/rtl/pyrsense_cal.vvp"]

* logic supply
Vvddl   VDDLS 0     {vlogic}
Rvddl   VDDLS VDDL  1

* clock, 250 kHz with 5 ns edges
Vclk    CLKS  0     pulse(0 {vlogic} 1u 5n 5n 1.995u 4u)
Rclk    CLKS  CLK   100

* First-order Gear at reltol 1e-3 with the decks' 50 ns step limit. Trap
* at reltol 1e-3 stopped in 1 to 4 of 60 cal runs as the StrongARMs began
* to regenerate. Second-order Gear, after the level-shifter keeper was
* removed, still stopped on 1 of 63 cal runs at the BIASOK edge; first
* order went past that stop and every other one it was tried on, at 2.7
* times the run time. Under first order, 1 of 100 cal100 runs still stops
* at the comparators' power-up, cause not found. See the notes on
* calibration run time and on the level-shifter keeper.
.options method=gear maxord=1 reltol=1e-3 xtrtol=7

* IP and load
Xdut    VDD 0 VDDL SHP SHN REF OUT CLK DONE C0 C1 C2 C3 C4 C5  pyrsense
Cload   OUT   0     5p
