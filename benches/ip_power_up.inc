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

* Second-order Gear at reltol 1e-3 with a 20 ns step limit in the decks.
* First order makes ngspice 45 write past a state vector when
* event-driven instances are present (note on CI run time). XSPICE sets
* trtol to 1 when A devices are present; with xtrtol=5 the nominal cal run
* at typ took 26,805 Newton iterations against 42,215 (note on CI run
* time). Longer steps, and xtrtol 5 before the down-shifters, BIASOK,
* REFOK and OKB had plates of their own and the logic supply detector took
* BIASOK through an RC, stopped runs at the power-up edges; at 50 ns with
* all of these, 1 of the first 26 cal runs stopped, at VDD 0.66 V (note on
* Newton iterates gone to NaN). With xtrtol 7, lateref at typ let its
* steps grow from 1.3 ns to 4.6 ns along the comparators' regeneration at
* 171.05 us and its Newton iterates ran to NaN; with 5 it finished. KLU
* stopped 2 of 41 cal runs at the BIASOK edge, and is not used.
.options method=gear reltol=1e-3 xtrtol=5

* IP and load
Xdut    VDD 0 VDDL SHP SHN REF OUT CLK DONE C0 C1 C2 C3 C4 C5  pyrsense
Cload   OUT   0     5p
