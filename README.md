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
 bias BIASOK, dacref REFOK             ─► lsdn ─┴─► pyrsense_cal (VDDL) ──► DONE, CODE[5:0]
                                                        │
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
| frontend | analog/frontend.sp | bias, dacref, core and gainnet |
| pyrsense | analog/pyrsense.sp | the whole IP with the logic through d_cosim |
| pyrsense_cal | rtl/pyrsense_cal.sv | reset, search and DONE on VDDL |

## 2 Results

The table below gives the worst figure of each row over the corners and
mismatch samples, from the schematic with junction areas and estimated
wire loads. Every figure comes from the `signoff run signoff/pyrsense.toml`
that `.ci/run` made on a clean clone of commit b9d36d1 (590 s wall time on
eight cores). Rows marked open are listed in signoff/pending.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| offset after calibration | ±0.5 mV | -0.265 mV to 0.312 mV (59 of 60 runs) | slow_cold, typ | open, one typ sample stops in ngspice |
| DONE after VDD reaches 3.0 V | ≤ 50 us | 37.0 us (59 of 60 runs) | slow_cold | open, same sample |
| offset before trim (stretch) | ±12 mV | -1.33 mV to 1.80 mV (59 of 60 runs) | fast_hot | printed |
| rising slew, follower | ≥ 5 V/us | 5.52 V/us | slow_cold | met |
| falling slew, follower | ≥ 5 V/us | 6.29 V/us | slow_cold | met |
| fall over rise slew | 0.8 to 1.25 | 1.14 | slow_cold | met |
| settling, 1 V step to 1 % | ≤ 2 us | 1.13 us | slow_cold | met |
| phase margin, op-amp loop | ≥ 60 deg | 73.5 deg | fast_hot | met |
| phase margin, trim reference | ≥ 60 deg | 64.7 deg | slow_cold | met |
| bias start-up, 1 us and 1 ms ramps | ≤ 10 us | 5.87 us | slow_cold, 1 us ramp | met |
| swing low, VDD 3.0 V | ≤ 0.3 V | 0.262 V | fast_hot | met |
| swing high, VDD 3.0 V | ≥ 2.7 V | 2.784 V | fast_hot | met |
| gain, least | ≥ 19.8 V/V | 19.959 V/V | fast_hot sample 4 | met |
| gain, greatest | ≤ 20.2 V/V | 19.996 V/V | slow_cold sample 8 | met |
| supply current after DONE | ≤ 250 uA | 155.9 uA | typ | met |
| offset drift (stretch) | ±5 uV/C | 1.68 uV/C | typ sample 10 | met |
| function at typical (ramp and load step) | ≤ 30 mV | 5.71 mV | typ | met |
| error at 100 mV after calibration | ≤ 30 mV | -1.58 mV | fast_hot | met |
| supply threshold (SUPOK) | 2.80 V to 2.95 V | 2.864 V | all | met |
| rail threshold (SHPOK) | 0.95 V to 1.05 V | 1.002 V | all | met |
| VDD at DONE, 1 ms ramp, late REF | ≥ 2.85 V | 2.955 V (2 of 3 corners) | slow_cold, fast_hot | open, typ run stops in ngspice |
| offset at corner supply, 1 ms ramp, late REF | ±0.5 mV | 0.047 mV (2 of 3 corners) | slow_cold | open, typ run stops in ngspice |
| SHP when the search starts, late rail | ≥ 0.95 V | 1.110 V (1 of 3 corners) | fast_hot | open, typ and slow_cold runs stop in ngspice |
| offset, late rail and drop during search | ±0.5 mV | 0.044 mV (1 of 3 corners) | fast_hot | open, typ and slow_cold runs stop in ngspice |
| model, logic bench, reset test, flow | | | | open, not built yet |

One calibration run at typical takes 36 s on one thread of an otherwise
idle machine (ngspice on the deck that this run used). Under `.ci/run`,
with eight runs at once, the 63 calibration runs took 41 s at the median
and 56 s at the most.

## 3 Use

The tools below must be on PATH: ngspice 45 with the IHP SG13G2 kit under
PDK_ROOT, Icarus Verilog (iverilog, and ivlng for d_cosim), KLayout with
its Python module, make, Python 3 with numpy, matplotlib and pytest, and
`signoff`.

The make targets are listed in the following table.

| Command | What it does |
|---|---|
| `make all` | builds build/rtl/pyrsense_cal.vvp for d_cosim and the core's GDS, build/layout/core.gds |
| `make typ` | powers up, calibrates, then amplifies a 100 us shunt ramp and a load step at typical, prints the figures and writes build/make/typ_out.png |
| `make cal SEED=7` | repeats the calibration at typical on the mismatch draw of seed 7 and prints the code, the offsets before and after trim and the DONE time |
| `make layout` | builds the core's GDS, counts LU.b and wide-metal spacing errors with layout/rules.py, then runs DRC, LVS, extraction and the core's slew row through `signoff run signoff/core.toml` |
| `make cal100` | the cal bench at typical over 100 mismatch samples of seed 9, which CI does not use, with the count of runs that finish and the spread of the offset after trim |
| `make lateref-slow` | the lateref bench with 100 nF on REF, a 100 us rise that lies outside the datasheet's restriction |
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
calls `make check`. The parts of the IP that are not built yet are listed
there too.

The datasheet is doc/datasheet.rst. The design failures met so far, each
with its cause and fix, are in doc/notes/, and the findings of the design
review with the runs that cover them are in doc/design_review.rst.
