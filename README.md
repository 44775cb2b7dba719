# pyrsense

pyrsense is a current-sense front end on IHP SG13G2. It drives OUT to REF
plus 20 times the drop across a package shunt in a 1.2 V core rail, for
drops of 0 mV to 100 mV, and trims its own input offset below 0.5 mV at
power-up before it raises DONE. It runs from VDD of 3.0 V to 3.6 V over
0 C to 110 C, with thick-oxide devices for the analog part and a 1.2 V
logic supply (VDDL) for the calibration logic.

## 1 Design

A two-stage Miller op-amp closes the loop through a difference network of
matched rppd units, each with its own switch. During calibration the
switches tie both input legs to SHP, so OUT rests at REF plus 21 times the
op-amp's offset whatever drop the shunt carries. A comparator (preamplifier
and StrongARM) compares OUT with REF on every clock, and a six-bit search
steers a binary current DAC between the first-stage loads. The DAC current
is REF across an rppd resistor that matches the bias resistor, so the trim
step in input volts holds over process and temperature. The search runs
with one extra DAC unit switched in, so the residual is centred on zero,
and the unit is removed at DONE.

The signal and control paths are shown below.

```
 SHP ──┬─[sw]── R1p (4 units ∥) ──┬── INP ──►┌──────── core ─────────┐
       └─[sw]─┐                   └─ R2p ─ REF│ opamp M1..M7, Rz, Cc │──┬── OUT, 5 pF
 SHN ────[sw]─┴── R1n (4 units ∥) ──┬─ INN ──►│   IA, IB ◄ trimdac   │  │
                                    └─ R2n (5 units) ◄─────────────────────┘
 bias ── PB, PBC ──► opamp, dacref, comparators        dacref ── PBT ──► trimdac
 cmp  OUT vs REF          ── CMP   ─► lsdn ─┐
 cmp  VDD × 7/40 vs REF   ── SUPOK ─► lsdn ─┤     CLK
 cmp  SHP / 2 vs REF      ── SHPOK ─► lsdn ─┤      ▼
 bias BIASOK, dacref REFOK             ─► lsdn ─┤
 vddlok VDDL vs PB        ── VDDLOK ─► lsdn ─┴─► pyrsense_cal (VDDL) ──► DONE, CODE[5:0]
                           └─ hold ──────────┐          │
 T[5:0], SHIFT, CAL, STRB, STRBS ◄────────── lsup ◄─────┘
```

The blocks are listed in the following table, one subcircuit file each in
analog/.

| Block | File | Function |
|---|---|---|
| bias | analog/bias.sp | constant-gm PMOS bias with start-up, cascoded output, BIASOK |
| dacref | analog/dacref.sp | forces REF across RX, gives PBT for the DAC and REFOK |
| opamp | analog/opamp.sp | two-stage Miller op-amp, ISS 25 uA, I7 120 uA, Cc 2.3 pF |
| trimdac | analog/trimdac.sp | 32:16:8:4:2:1 PMOS cells, fixed unit and search unit |
| core | analog/core.sp | opamp and trimdac, the drawn block (layout/core.py) |
| gainnet | analog/gainnet.sp | R1 of four 80 kohm units, R2 of five, each with its own NMOS switch (made by analog/gainnet.py) |
| cmp | analog/cmp.sp | preamplifier with a tail switch, PMOS StrongARM with a filtered strobe, and a latch set and reset by NMOS pull-downs |
| supdiv | analog/supdiv.sp | VDD × 7/40 and SHP / 2 dividers |
| lsup, lsdn | analog/lsup.sp, analog/lsdn.sp | level shifters between VDDL and VDD |
| vddlok | analog/vddlok.sp | VDDL detector on VDD with hysteresis, which holds the up-shifters and the logic's reset while VDDL is absent |
| frontend | analog/frontend.sp | bias, dacref, core and gainnet |
| pyrsense | analog/pyrsense.sp | the whole IP with the logic through d_cosim |
| pyrsense_cal | rtl/pyrsense_cal.sv | reset, search and DONE on VDDL |

## 2 Results

The sign-off run that the figures below come from, `.ci/run` on a clean clone of commit f92bfdc with
an empty HOME, exited 0 in 35 min 40 s of wall time and 12,288 s (205 min)
of CPU time (user and system of `time`) on this machine's eight cores, with
nothing else running. Every whole-IP run of it finished. The core's
configuration ended SIGNOFF PASS; pyrsense ended SIGNOFF OPEN, on the two
trim rows of signoff/pending (three recorded attempts, note on the trim
step spread) and on the planted fault that their row must catch. Over the
63 cal runs the offset after calibration is -0.212 mV to +0.230 mV and
DONE comes at most 37.00 us after VDD reaches 3.0 V on the cal bench's
20 us ramp, and later on a faster ramp, up to the 1 us ramp row of the
table below. signoff notes that in the refok bench at slow_cold sample 8
(at each of its four REF settings) the operating point at the start of
the rising sweep, REF at 0.15 V, converged only through ngspice's
transient fallback, after gmin and source stepping failed; that sample's
trip and hysteresis (0.2695 V and 53 mV at REF 0.5 V) lie inside their
rows, and the cause was not looked into.

The whole-IP decks have no step limit below their 200 ns output step, at
XSPICE's truncation tolerance of 3 (the late logic supply deck keeps
20 ns, after its planted fault stopped in ngspice without it), the
logic's input bridges answer in 1 ps, the cal and fastramp records end
16.2 us after DONE, the lateref drop steps 2 us after VDD settles, and the
thresholds bench crosses narrower windows (notes on CI run time, on
Newton iterates gone to NaN and on the thresholds bench under a 100 ns
step limit). The run of commit b50cc1e before these took 41 min 8 s and
14,875 s (248 min). The run still misses the CI bounds of 30 minutes
of wall time and half the CPU time of the review's run of commit 012ea8c
(64 min 29 s and 312 min on its machine; 156 min would be half). Run four
at once on this machine, one cal run at typ took 106.4 s of user time on
commit 012ea8c and 91.5 s on commit f70274f, and one lateref run at typ
626.1 s and 271.4 s. The last sign-off run, on a clean clone of commit
2ffa16c (the same decks, with the drop stepped from DONE taken into one
include), gave the same figure for every row, exited 0 and took 31 min
59 s and 11,416 s (190 min) of CPU time; run times here vary from run to
run, and 32 min is still not 30.

The table below gives the worst figure of each other row from the run of
commit f92bfdc,
with the core extracted from its layout and the rest of the IP as
schematic with junction areas and estimated wire loads. The datasheet
gives the least, typical and greatest value of every row from the same
run.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| offset after calibration | ±0.5 mV | -0.212 mV to 0.230 mV | slow_cold sample 15, typ sample 12 | met |
| DONE after VDD reaches 3.0 V, 20 us ramp | ≤ 50 us | 37.00 us | slow_cold sample 12 | met |
| DONE after a 1 us ramp, slowest clock phase (own row) | ≤ 50 us | 42.65 us | slow_cold | met |
| offset after a 1 us ramp (own row) | ±0.5 mV | 0.059 mV | fast_hot | met |
| rising slew, follower | ≥ 5 V/us | 7.11 V/us | slow_cold | met |
| falling slew, follower | ≥ 5 V/us | 7.91 V/us | slow_cold | met |
| fall over rise slew | 0.8 to 1.25 | 1.115 | typ | met |
| settling, 1 V step to 1 % | ≤ 2 us | 0.88 us | slow_cold | met |
| phase margin, op-amp loop | ≥ 60 deg | 71.3 deg | fast_hot | met |
| phase margin, trim reference | ≥ 60 deg | 65.5 deg | slow_cold | met |
| bias start-up, 1 us and 1 ms ramps | ≤ 10 us | 6.60 us | slow_cold, 1 us ramp | met |
| rising edges of BIASOK and of REFOK (own rows) | 1 | 1 | every ramp and corner | met |
| REFOK hysteresis (own row) | ≥ 30 mV | 47 mV | slow_cold sample 20 | met |
| swing low, VDD 3.0 V | ≤ 0.3 V | 0.266 V | fast_hot | met |
| swing high, VDD 3.0 V | ≥ 2.7 V | 2.782 V | fast_hot | met |
| gain, least | ≥ 19.8 V/V | 19.964 V/V | fast_hot sample 9 | met |
| gain, greatest | ≤ 20.2 V/V | 20.003 V/V | slow_cold sample 5 | met |
| supply current after DONE | ≤ 250 uA | 188.2 uA | typ | met |
| function at typical (ramp and load step) | ≤ 30 mV | 4.66 mV | typ | met |
| error at 100 mV after calibration | ≤ 30 mV | -1.18 mV | fast_hot | met |
| model settling against the extracted core | ±10 % | -2.80 % | typ | met |
| model calibration yield (own row) | ≥ 99 % | 100 % | typ | met |
| logic bench and reset test | 0 | 0 | Icarus | met |
| flow, setup and hold slack, 5 % derate | ≥ 0 ns | 1499.4 ns, 0.125 ns | slow, fast Liberty | met |
| flow, routing and DRC violations | 0 | 0 | | met |
| supply threshold (SUPOK), REF 0.5 V and ±1 % | 2.80 V to 2.95 V | 2.827 V | typ, REF 0.495 V | met |
| rail threshold (SHPOK), REF 0.5 V and ±1 % | 0.95 V to 1.05 V | 1.012 V | slow_cold, REF 0.505 V | met |
| REFOK trip, REF 0.5 V and ±1 % (own row) | 0.25 V to 0.48 V | 0.259 V | slow_cold sample 20 | met |
| VDD at DONE, slow ramp, late REF | ≥ 2.85 V | 2.951 V | fast_hot | met |
| offset at corner supply, slow ramp, late REF | ±0.5 mV | 0.059 mV | fast_hot | met |
| SHP when the search starts, late rail | ≥ 0.95 V | 1.110 V | fast_hot | met |
| offset, late rail and drop during search | ±0.5 mV | 0.062 mV | fast_hot | met |
| VDD current while VDDL is absent (own row) | ≤ 300 uA | 271.9 uA | fast_hot | met |
| DONE after VDDL reaches 1.08 V (own row) | ≤ 50 us | 33.37 us | fast_hot | met |
| offset, VDDL late (own row) | ±0.5 mV | 0.061 mV | fast_hot | met |
| VDDLOK rising, falling trip and hysteresis (own rows) | ≤ 0.95 V, ≥ 0.5 V, ≥ 50 mV | 0.929 V, 0.649 V, 148 mV | over 60 samples | met |
| trim step in the loop (own row) | 0.375 mV to 0.42 mV | 0.3816 mV to 0.4339 mV | slow_cold sample 1 | open, 8 of 60 samples miss |
| trim range to code 0 (own row) | ≥ 12 mV | 12.22 mV | fast_hot sample 6 | met |
| trim range to code 63 (own row) | ≥ 12 mV | 11.82 mV | fast_hot sample 6 | open, 2 of 60 samples miss |
| SHP and SHN current, VDD at 0 V (own row) | ±5 uA | 1.10 uA | fast_hot | met |
| REF current, VDD at 0 V (own row) | ±5 uA | 0.0006 uA | fast_hot | met |

The drawn core (op-amp and trim DAC) is 363.7 um by 124.5 um. Every DAC
bit's centroid lies on the array's centre, as `make layout` reads back
from the GDS. The whole-IP runs simulate the core's extracted netlist with
parallel fingers joined (layout/merge.py), under second-order Gear with a
truncation tolerance of 3 and no step limit below the decks' 200 ns output
step (notes on CI run time, on detector hysteresis and on Newton iterates
gone to NaN).

### 2.1 Runs outside CI

`make phase-sweep` ran the fastramp bench at slow_cold on commit 1dcb417
with the first clock edge from 0.5 us to 4 us, and three more runs bound
the slowest phase at 3.65 us, where DONE comes 42.67 us after VDD reaches
3.0 V (note on DONE after a 1 us ramp and the clock's phase). The trimstep
bench over 20 samples of seed 11 at each corner records the attempts on
the trim step's spread (note on the trim step spread).

`make crossings`, `make cal100` and `make lateref-slow` were last run on
commit 1019244, before the bias, the trim reference, the detectors, the
comparators' output latch and the level shifters changed, and were not
rerun on this circuit. Their figures, in the previous revision of this
file, do not describe it. The late-reference record is now 272.53 us long,
and `make lateref-slow` (REF rising with a 100 us time constant) has not
been run on it. At fast_hot, where REF reaches REFOK's trip about 230 us
after its release, that record ends before the search can finish.

## 3 Use

The tools below must be on PATH: ngspice 45 with the IHP SG13G2 kit under
PDK_ROOT, Icarus Verilog (iverilog, and ivlng for d_cosim), KLayout,
OpenROAD and Yosys with the OpenROAD flow scripts under FLOW_HOME, make,
Python 3 with pip, and `signoff`.

The Python packages (numpy, matplotlib, pytest, cocotb and KLayout's
module) are pinned in requirements.txt. Every target that runs Python
installs them first through `make packages`, once, into PYTHON (python3
by default), and leaves build/packages.stamp behind, so `make typ` and
`make check` need no other set-up. The benches call python3 from PATH,
so a PYTHON other than that one must come from an active venv. `.ci/run`
installs make if it is missing and calls the same target.

The make targets are listed in the following table.

| Command | What it does |
|---|---|
| `make packages` | installs the pinned Python packages of requirements.txt into PYTHON, once (build/packages.stamp) |
| `make all` | builds build/rtl/pyrsense_cal.vvp for d_cosim, the core's GDS, build/layout/core.gds, and the core's extracted netlist with parallel fingers joined, build/layout/core_merged.spice, which the whole-IP benches simulate |
| `make typ CORNER=slow_cold` | powers up, calibrates, then amplifies a 100 us shunt ramp and a load step at the corner (typical by default), prints the figures and writes build/make/typ_out.png |
| `make cal SEED=7` | repeats the calibration at typical on the mismatch draw of seed 7 and prints the code, the offsets before and after trim and the DONE time |
| `make model CORNER=slow_cold` | runs the model bench at the corner (typical by default): the block runs on the extracted core, the fit, 10,000 draws of the search, the linearity record and the settling check against the transistors, then draws build/make/linearity.png, settle_edge.png, loop_gain.png and, with the samples of `make cal100`, offset_trim.png |
| `make logic` | the cocotb bench and reset test of pyrsense_cal in Icarus, around the model |
| `make flow` | the OpenROAD flow of pyrsense_cal on sg13g2_stdcell in build/flow, with its slack at the slow and fast corners and its violation count |
| `make layout` | builds the core's GDS, counts LU.b and wide-metal spacing errors with layout/rules.py, then runs DRC, LVS, extraction and the core's slew row through `signoff run signoff/core.toml` |
| `make cal100` | the cal bench at typical over 100 mismatch samples of seed 9, which CI does not use, with the count of runs that finish and the spread of the offset after trim |
| `make lateref-slow` | the lateref bench with 100 nF on REF, a 100 us rise that lies outside the datasheet's restriction |
| `make phase-sweep` | the fastramp bench (1 us VDD ramp) at slow_cold with the first clock edge from 0.5 us to 4 us in steps of 0.5 us, and the DONE time at each (SWEEP_DIR sets the run folder) |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and passive corners (signoff/crossings/crossings.toml) |
| `make check` | the test command: pytest, the rule counts on the core, then `signoff run` on every configuration in signoff/ |

signoff's sim command draws at least two mismatch samples, so `make cal`
runs two and prints the first. Its ngspice seed is SEED × 10000 + 1.

## 4 Sign-off

The project needs the `signoff` command, which judges every row of the
specification on the benches in benches/ at the corners of
signoff/pyrsense.limits.toml. The last line of `signoff run` gives the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed is listed in signoff/pending, which `.ci/run` prints before it
calls `make check`. A part of the IP not yet built is listed
there too.

The datasheet is doc/datasheet.rst. The design failures met so far, each
with its cause and fix, are in doc/notes/, and the findings of the design
review with the runs that cover them are in doc/design_review.rst.
