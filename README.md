# Wadil

Wadil is a duty-cycled 915 MHz OOK transmit macro for a wearable patch chip on
IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -20 to 85 C). A nine-stage ring,
starved on both edges, runs at 101.65 MHz and is pulled into phase by a narrow
injection pulse once per 20.33 MHz reference cycle. A type-I PLL with a twin-T
notch at the reference frequency keeps the ring's free-running frequency on
the fifth harmonic. The nine ring phases are edge-combined into the 914.85 MHz
carrier at an open-drain pad, which drives 50 ohms through an off-chip
tapped-capacitor match. A band search sets a 5-bit capacitor code in every
ring cell and keeps it through power-down, so the macro wakes to a locked
carrier within 3 us.

```
 ref ──► ref buffer ─┬─► pulse generator (alignment inverter + NAND) ──► inj ──┐
                     │                                                        ▼
                     ├─► XOR ◄── TSPC /5, 50 % ◄── tap 2 ◄── nine-cell ring ──► tap buffers ──► combiner ──► rf
                     │    │                                   ▲     ▲ 5-bit bank                  ▲   ▲
                     │    └─► RC pole ─► twin-T ─► vctrl ─► ring_bias (nbias, fine, pbias)    data ┘   └ nbias
                     └─► band search (SV) ──── code[4:0] ───────────┘
 pd, search, rst_n ─► glue (release flip-flop, loop and data gating, vpre)
```

## 1 Results

The table below gives each figure with its corner, its source and the run
that made it. The ring is drawn, and every bench runs its extracted netlist
(capacitance only) with the other blocks as schematics with estimated wire
loads. The loop and spur model is not built, so no figure comes from it.
Rows that are not met or not built stand in `signoff/pending`, which CI
prints.

| Figure | Limit | tt | slow | fast | Source | Bench |
|---|---|---|---|---|---|---|
| Wake-up (us) | at most 3 | 1.960 | 2.215 | 1.645 | extracted ring | transmit |
| Wake-up, extracted-ring row (us) | at most 3, tt | 1.960 |  |  | extracted ring | transmit under ring.toml |
| Carrier error (ppm) | at most 100 | 180 | 64.8 | 258 | extracted ring | transmit, not met (pending) |
| Output power (dBm) | at least -18 | -14.17 | -17.06 | -13.99 | extracted ring | transmit |
| Active supply current, data high (uA) | at most 540, tt | 481.3 | 352.7 | 584.3 | extracted ring | transmit |
| OOK bit errors | 0, tt | 0 | 0 | 0 | extracted ring | transmit |
| Power-down current (uA) | at most 2, fast |  |  | 1.699 | extracted ring | powerdown |
| Reference sidebands, +-20.33 MHz (dBc) | at least 35 (project row) | 64.8 | 66.1 | 60.4 | extracted ring, 667 ns window | transmit |
| Sidebands at +-40.66 MHz (dBc) | aim 45, reported | 29.5 | 32.3 | 29.4 | extracted ring, 667 ns window | transmit |
| Ring-rate sidebands, +-101.65 MHz (dBc) | reported | 35.7 | 35.0 | 34.4 | extracted ring, 667 ns window | transmit |
| Pad trough (V) | at least 0.3 | 0.527 | 0.582 | 0.636 | extracted ring | transmit |
| Cascode drain-source peak (V) | at most 1.5 | 1.130 | 1.011 | 1.072 | extracted ring | transmit |
| Divider count errors | 0 | 0 | 0 | 0 | extracted ring | transmit |
| Searched code, pre-run pick |  | 19, 18 | 4, 3 | 29, 28 | extracted ring | search |
| Search residual (%) | within +-2.7 | +0.17 | -0.65 | +0.13 | extracted ring | search |
| Fine reach down / up (%) | -4 / +4 or wider | -5.21 / +5.51 | -4.21 / +4.30 | -6.23 / +7.45 | extracted ring | reach |
| Kvco (%/V) | within a factor of 1.5 over corners | 34.7 | 33.3 | 38.0 | extracted ring | reach |
| Rising against falling delay (%) | within +-10 | +1.8 | +4.8 | -7.4 | extracted ring | reach |
| Ring current with its bias (uA) |  | 185 | 132 | 239 | extracted ring | reach |
| Largest injection step (ps), five seeds | at most 10 | 4.17 to 4.77 |  |  | extracted ring | injection |
| Injection lock range (ppm), five seeds | at least 40 | 85.7 to 97.4 |  |  | extracted ring | injection |
| Branch-pulse spacing spread (ps), five seeds | at most 3.3 | 14.2 to 18.2 |  |  | extracted ring | ring_mismatch, not met (pending) |

All figures above are from the CI runs of 2026-12-22 (clean clones, `bash
.ci/run`, 39 and 41 minutes on 8 cores), which gave the same figures. In the
second, ring.toml ended SIGNOFF PASS (DRC, LVS, extraction, the extracted
wake-up row and the layout fault) and wadil.toml SIGNOFF OPEN. The supply current at slow and fast is
printed for information, since the row holds at tt. The reference, ring-rate
and phase-margin rows and the model's agreement belong to the loop and spur
model, which is not built, and the band search's bench and flow rows are not
built either. Both stand in `signoff/pending`, and so does the carrier error,
which misses its row at tt and fast (design notes, section 5.9).

One whole-circuit transmit run took 33 to 37 CPU minutes a corner and one
search run 20 to 29 in those CI runs, with nine such runs sharing eight cores,
against the 30 minutes asked of them. Each runs gear at reltol 1e-3, the
transmit bench with a 20 ps step limit and the search bench with 60 ps.

## 2 Set up and run

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice with d_cosim,
Icarus Verilog, Yosys, Magic, KLayout, Python 3 with NumPy and pytest, and the
`signoff` command, which is the project's sign-off tool. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending`.

```
python3 -m pip install pytest numpy             # what the tests use
make all                                        # logic netlists and the ring's GDS
signoff sim signoff/wadil.toml transmit --corner tt   # one whole-circuit run on the extracted ring
```

The test command, which `.ci/run` calls before the sign-off, is

```
make test
```

`signoff run signoff/wadil.toml` runs every row at every corner, and
`signoff run signoff/ring.toml` checks the drawn ring (DRC, LVS, extraction
and its extracted wake-up row). `python3 scripts/crossings.py DIR` runs the
block benches at the crossings of the ranges, outside the sign-off.

## 3 Layout of the project

The table below lists where each part lives.

| Path | Contents |
|---|---|
| spice/ | One subcircuit a file: ring_cell, ring, ring_bias, pulse_generator, divider, loop_filter, combiner, glue, and the top level wadil |
| layout/ | Magic script that draws the ring (make layout) |
| rtl/ | Band search, code register and sequencing in SystemVerilog |
| benches/ | Command benches (transmit, search, powerdown, reach, injection, filter, ring_mismatch), the off-chip match and block benches |
| wadil/ | Deck assembly, raw-file reader and measurements |
| scripts/ | Synthesis onto the kit's cells, the cell netlist writer, the crossing runs and the layout picture |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| doc/ | Datasheet, design review, design notes and the ring layout picture |
| tests/ | Tests of the measurements and the band search's reset test, with their cases and planted faults |
