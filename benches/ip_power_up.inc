* ---------------------------------------------------------------------------
* ip_power_up.inc   logic, logic supply, clock and the IP with its load
* ---------------------------------------------------------------------------

* The logic answers 0.3 ns after an input changes, as the synthesised
* flops and gates do, so its outputs move inside the clock's 5 ns edge,
* where the time steps are already short. With 10 ns, each strobe edge
* came after a quiet stretch, the first step after it was 0.58 ns long, and
* the level shifters' Newton iterates ran to tens of volts; now and then
* they ended in NaN and the run stopped, one run in thirty to forty with
* some 44 strobe edges a run (note on Newton iterates gone to NaN). With the default 1 ns, the rising strobe edge still needed
* 18 iterations against 12 at 0.3 ns.
.model pyrsense_cal_logic d_cosim simulation="ivlng" delay=0.3n
+ sim_args=["$ROOT/build/rtl/pyrsense_cal.vvp"]

* logic supply, with the decoupling that the host's rail has at the IP
* Without Cvddl, lateref at typ stopped in ngspice at 879.05 us, with
* VDDL as the node in trouble, as the rail comparator was reset after a
* strobe (note on CI run time).
Vvddl   VDDLS 0     {vlogic}
Rvddl   VDDLS VDDL  1
Cvddl   VDDL  0     10p

* clock, 250 kHz with 5 ns edges
.param clock_delay=1u
Vclk    CLKS  0     pulse(0 {vlogic} {clock_delay} 5n 5n 1.995u 4u)
Rclk    CLKS  CLK   100

* Second-order Gear at reltol 1e-3 and xtrtol 3, and no step limit below
* the decks' 200 ns output step (latevddl keeps 20 ns). First order makes
* ngspice 45 write past a state vector when event-driven instances are
* present (note on CI run time). XSPICE sets trtol to 1 when A devices are present. Under the
* former 20 ns limit, xtrtol 5 took the nominal cal run at typ to 26,805
* Newton iterations against 42,215 at 1; without the limit, at xtrtol 3,
* it takes 20,849. Without the limit at xtrtol 5, 2 of 63 cal runs and 1 of
* 3 late logic supply runs stopped at power-up events (VDD 0.66 V to 0.77 V,
* VDDL rising), where one 55 ns step carried the up-shifters' outputs and
* the core's DAC nodes into Newton iterates of hundreds of volts and then
* NaN, from which ngspice's retries started again; at 3 the same runs
* finished (note on Newton iterates gone to NaN). KLU stopped 2 of 41 cal
* runs at the BIASOK edge, and is not used.
.options method=gear reltol=1e-3 xtrtol=3

* IP and load
Xdut    VDD 0 VDDL SHP SHN REF OUT CLK DONE C0 C1 C2 C3 C4 C5  pyrsense
Cload   OUT   0     5p
