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
loads. The phase margin comes from the loop model (loop bench).
Rows that are not met or not built stand in `signoff/pending`, which CI
prints.

| Figure | Limit | tt | slow | fast | Source | Bench |
|---|---|---|---|---|---|---|
| Wake-up (us) | at most 3 | 0.828 | 1.298 | 0.680 | extracted ring | transmit (runs outside CI) |
| Wake-up, extracted-ring row (us) | at most 3, tt | 1.960 |  |  | extracted ring | transmit under ring.toml |
| Carrier error (ppm) | at most 100 | 40.8 | 59.1 | 17.4 | extracted ring | transmit (runs outside CI) |
| Output power (dBm) | at least -18 | -14.15 | -17.03 | -13.98 | extracted ring | transmit (runs outside CI) |
| Active supply current, data high (uA) | at most 540, tt | 483.1 | 354.2 | 588.6 | extracted ring | transmit (runs outside CI) |
| OOK bit errors | 0, tt | 0 | 0 | 0 | extracted ring | transmit (runs outside CI) |
| Power-down current (uA) | at most 2, fast |  |  | 1.699 | extracted ring | powerdown |
| Reference sidebands, +-20.33 MHz (dBc) | at least 35 (project row) | 77.2 | 71.5 | 78.1 | extracted ring, 667 ns window | transmit (runs outside CI) |
| Sidebands at +-40.66 MHz (dBc) | aim 45, reported | 32.6 | 35.4 | 32.6 | extracted ring, 667 ns window | transmit (runs outside CI) |
| Ring-rate sidebands, +-101.65 MHz (dBc) | reported | 35.7 | 35.0 | 34.4 | extracted ring, 667 ns window | transmit (runs outside CI) |
| Pad trough (V) | at least 0.3 | 0.529 | 0.585 | 0.637 | extracted ring | transmit (runs outside CI) |
| Cascode drain-source peak (V) | at most 1.5 | 1.128 | 1.008 | 1.072 | extracted ring | transmit (runs outside CI) |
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

The rows marked "runs outside CI" are from transmit runs of 2026-12-22 made
after the combiner's reference branch was moved to run and the loop gain was
cut (design notes 4.13 and 5.9), one corner a run with the extracted ring in
the CI configuration, three runs in parallel. No whole CI run was made after
that change. The other figures are from the CI runs of 2026-12-22 (clean
clones, `bash .ci/run`, 39 and 41 minutes on 8 cores) before it, in which
ring.toml ended SIGNOFF PASS and wadil.toml SIGNOFF OPEN. The loop bench of
the model gave 54.2 degrees of phase margin at 1.12 MHz at tt with the
extracted ring (single run), and 50.2 and 57.0 degrees at slow and fast with
the schematic ring. The spurs bench is built but not yet in CI, and the
ring-rate spur misses its row there (24.7 to 25.1 dBc). The search bench was
not rerun after the change. Every unmet or unbuilt row stands in
`signoff/pending`.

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
python3 -m pip install pytest numpy             # what the tests use (matplotlib for the plots)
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
| flow/ | Settings and constraints of the band search for the kit's stock OpenROAD flow (make search_flow) |
| rtl/ | Band search, code register and sequencing in SystemVerilog |
| benches/ | Command benches (transmit, search, powerdown, reach, injection, filter, ring_mismatch, loop, spurs, ring_noise, search_logic, search_flow), the off-chip match, block benches and the logic testbench |
| wadil/ | Deck assembly, raw-file reader, measurements and the loop and spur model |
| scripts/ | Synthesis onto the kit's cells, the cell netlist writer, the stock-flow script, the crossing runs and the datasheet plots |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| doc/ | Datasheet with its plots, design review and design notes |
| tests/ | Tests of the measurements, the model and the band search, with their cases and planted faults |
