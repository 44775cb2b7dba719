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
| opamp | analog/opamp.sp | two-stage Miller op-amp, ISS 20 uA, I7 100 uA, Cc 2.3 pF |
| trimdac | analog/trimdac.sp | 32:16:8:4:2:1 PMOS cells, fixed unit and search unit |
| core | analog/core.sp | opamp and trimdac |
| gainnet | analog/gainnet.sp | R1 of four 80 kohm units, R2 of five, each with its switch (made by analog/gainnet.py) |
| cmp | analog/cmp.sp | preamplifier with a tail switch, PMOS StrongARM and set-reset latch |
| supdiv | analog/supdiv.sp | VDD × 7/40 and SHP / 2 dividers |
| lsup, lsdn | analog/lsup.sp, analog/lsdn.sp | level shifters between VDDL and VDD |
| frontend | analog/frontend.sp | bias, dacref, core and gainnet |
| pyrsense | analog/pyrsense.sp | the whole IP with the logic through d_cosim |
| pyrsense_cal | rtl/pyrsense_cal.sv | reset, search and DONE on VDDL |

## 2 Results

RESULTS

## 3 Use

The tools below must be on PATH: ngspice 45 with the IHP SG13G2 kit under
PDK_ROOT, Icarus Verilog (iverilog, and ivlng for d_cosim), make, Python 3
with numpy, matplotlib and pytest, and `signoff`.

| Command | What it does |
|---|---|
| `make rtl` | builds build/rtl/pyrsense_cal.vvp for d_cosim |
| `make typ` | powers up, calibrates, then amplifies a 100 us shunt ramp and a load step at typical, prints the figures and writes build/make/typ_out.png |
| `make cal SEED=7` | repeats the calibration at typical on the mismatch draw of seed 7 and prints the code and the offset before and after trim |
| `make check` | the test command: pytest on the measures, then `signoff run` on every configuration in signoff/ |

signoff's sim command draws at least two mismatch samples, so `make cal`
prints the first two samples of the draw.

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
