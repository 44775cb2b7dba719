Logic supply detector's trip and the stops around it
====================================================

Failure
-------

The first runs of the latevddl bench, in which VDDL rises from 0 V to the
corner's logic supply between 30 us and 32 us, stopped in ngspice at all
three corners ("timestep too small", cause unrecorded) at 31.50 us (typ),
31.71 us (slow_cold) and 31.33 us (fast_hot). Each stop fell where VDDL
passed the rising trip of VDDLOK, near 0.9 V. Later versions of the
detector stopped in single corners at the same event, and one version
stopped at slow_cold at 6.81 us, during the VDD ramp.

Cause
-----

Every stop at the trip was rerun by hand from its run folder with all nodes
saved. In each the last accepted steps were 20 ns long, G was falling by
0.3 V to 0.6 V a step, and GB, the output of the first inverter, had just
begun to rise. The planted fault's fast_hot deck, rerun with a 2 ns step
limit, finished and showed the whole event: G fell from 1.25 V to 0.19 V in
6 ns, GB rose from 0.5 V to 3.5 V in 8 ns, OKB fell and OK rose within
2 ns, and the ten up-shifters were handed from the hold to the logic
within the next 4 ns.

The detector was then changed one step at a time, and each version was
rerun past the trip:

- the first inverter 1 um long instead of 4 um: the product's runs
  finished at all three corners, the planted fault's fast_hot run stopped;
- 20 fF on GB (first inverter still 4 um): the typ run finished, while
  50 fF on G moved the stop 62 ns later;
- a sink under the sense device, a MIM plate on G and the hysteresis
  switch driven from GB: the fault's fast_hot run finished with a MIM
  plate on GB as well, and stopped again once the sink was made wider;
- 100 kohm between the last inverter and OK: the fault's runs finished at
  all three corners, and the product's fast_hot run stopped at the trip
  after XMB and XI2P were widened;
- the hysteresis switch driven from OK after the 100 kohm instead of from
  GB: every run finished.

The event is a chain of internal edges, each faster than the step, with no
breakpoint to show ngspice where it starts. GB carried no linear
capacitance, only device charge, the hysteresis loop closed within one
step, and the hold and the logic could act on a shifter's pair at the same
instant. Which of the changes above a given run needed moved from version
to version, so all of them are kept.

The stop at 6.81 us was at the output comparator's latch (QL 0.31 V, QLB
0.62 V, VDD 1.02 V). With VDDL absent, OKB reached VDD only when VDD passed
about 0.75 V, so below that STRB was not held high, the StrongARMs
evaluated with OP and ON rising together, and the latch was left nearly
balanced, as in the note on latches balanced at low VDD.

Fix
---

In analog/vddlok.sp:

- G has a MIM plate (XCG) and its pull-down passes an 8 uA sink, so G
  falls no faster than about 80 V/us however fast VDDL rises;
- the first inverter is 1 um long, and GB has a MIM plate (XCGB), so its
  edge takes tens of ns;
- OK drives the shifters' input switches through 100 kohm (XROK), about
  50 ns into their gates, so on release the hold lets go before the logic
  reaches the pairs;
- the hysteresis switch takes OK after that delay, so G and GB pass their
  thresholds before the loop closes;
- XMB and XI2P are wider, so OKB rises earlier on a VDD ramp.

With these, `signoff sim` of latevddl at typ, slow_cold and fast_hot
without mismatch finished every run, on the product and on the planted
fault. The bench has not been run with mismatch samples.

The hold's release at the BIASOK edge
-------------------------------------

Failure: with longer time steps (note on CI run time), most cal runs
stopped in ngspice at the BIASOK edge with "cause unrecorded". The
nominal cal deck at typ with xtrtol 7 and a 200 ns step limit stopped at
16.02 us, as DETB fell through the second inverter's threshold (note on
Newton iterates gone to NaN), and at the 20 ns limit with xtrtol 5, cal
typ sample 11 of the sign-off draw stopped at 15.91 us in the same place.

Cause: XMB took its gate from BIASOK itself, so the step in which BIASOK
switched also let G go, and G, GB, OKB and OK had to follow inside that
one step. With XMB's gate tied off the 200 ns deck went past 30 us; with
the down-shifter's input tied off instead it stopped at the same
instant.

Fix: BIASOK reaches XMB through 100 kohm and a 0.6 pF plate (XRBD, XCBD,
about 60 ns), so the hold lets G go over several steps after BIASOK has
switched. The 200 ns deck, the same deck at 100 ns and the folder of typ
sample 11 then went past 30 us. A hold released 60 ns later changes
nothing that the logic sees: OK follows G through its own 50 ns delay
and the reset release waits for two clock edges.
