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
that made it, as in section 4 of doc/datasheet.rst. The ring is drawn, and
every bench of wadil.toml and ring.toml runs its extracted netlist
(capacitance only) with the other blocks as schematics with estimated wire
loads; schematic.toml runs the ring's schematic with the wire loads taken
from that extraction. Model figures come from the loop and spur model, fed by
block benches at the same corner and seed.

| Figure | Limit | tt | slow | fast | Source | Run |
|---|---|---|---|---|---|---|
| Wake-up, data low (us) | at most 3 (stretch 1.5) | 0.829 | 1.257 | 0.681 | extracted ring | B |
| Wake-up, ring.toml row (us) | at most 3, tt | 0.829 |  |  | extracted ring | B |
| Wake-up, ring's schematic (us) | at most 3 | 0.787 | 1.004 | 0.601 | ring schematic | B |
| Model against transistors on wake-up (%) | at most 20 | 0.9 | 2.2 | 6.0 | model against extracted ring | B |
| Carrier error, two leading ones, data rising 3 us after release (ppm) | at most 100 | 50.3 | 58.8 | 66.9 | extracted ring | B |
| Output power into 50 ohms (dBm) | at least -18 | -13.38 | -16.53 | -12.31 | extracted ring | B |
| Output power at 1.08 V and 85 C, carrier on the tank (dBm) | at least -18 (project row) | -15.13 | -17.03 | -14.45 | block bench, extracted ring | B |
| Active supply current, data high, band search as RTL (uA) | at most 540, tt | 528.0 | 391.8 | 667.7 | extracted ring | B |
| Active supply current, data high, band search cells counted (uA) | at most 540, tt (project row) | 529.8 |  |  | extracted ring and cells' deck | B |
| OOK bit errors, 1 1 0 1 at 3 Mb/s | 0, tt | 0 | 0 | 0 | extracted ring | B |
| Power-down current, reference running with 100 ps edges (uA) | at most 2, fast |  |  | 1.846 | extracted ring | B |
| Reference spur, +-20.33 MHz, five seeds (dBc) | at least 35 (stretch 45) | 48.8 to 81.6 | 51.0 to 73.8 | 47.4 to 72.9 | model, extracted ring | B |
| Reference sidebands, +-20.33 MHz, 667 ns window (dBc) | at least 35 (project row) | 58.7 | 50.4 | 70.3 | extracted ring | B |
| Sidebands at +-40.66 MHz, 667 ns window (dBc) | aim 45, reported | 36.0 | 39.3 | 35.7 | extracted ring | B |
| Ring-rate spur, +-101.7 MHz, five seeds (dBc) | at least 30, not met | 28.0 to 43.5 | 27.6 to 40.7 | 27.7 to 43.6 | model, extracted ring | B |
| Ring-rate sidebands, +-101.65 MHz, 667 ns window (dBc) | reported | 65.1 | 56.0 | 59.1 | extracted ring | B |
| Loop phase margin (deg) | at least 45 | 58.5 | 59.0 | 62.0 | model, extracted ring | B |
| Loop crossover (MHz) |  | 0.99 | 0.81 | 1.07 | model, extracted ring | B |
| Pad trough, carrier on (V) | at least 0.3 | 0.474 | 0.562 | 0.511 | extracted ring | B |
| Pad trough at 1.32 V and -20 C (V) | at least 0.3 (project row) | 0.486 | 0.558 | 0.454 | block bench, extracted ring | B |
| Cascode drain-source peak (V) | at most 1.5 | 1.187 | 1.030 | 1.211 | extracted ring | B |
| Cascode drain-source peak at 1.32 V and -20 C (V) | at most 1.5 (project row) | 1.334 | 1.288 | 1.335 | block bench, extracted ring | B |
| Divider count errors | 0 | 0 | 0 | 0 | extracted ring | B |
| Divider count errors, ring's schematic | 0 | 0 | 0 | 0 | ring schematic | B |
| Searched code, pre-run pick | offset 0 or +-1 (project row) | 15, 15 | 6, 5 | 17, 17 | extracted ring | B |
| Search residual (%) | within +-2.7 | -0.13 | -0.84 | +0.55 | extracted ring | B |
| Fine reach down / up, vctrl 0.25 to 0.75 vdd (%) | -4 / +4 or wider | -7.61 / +6.99 | -4.79 / +4.92 | -10.57 / +9.10 | extracted ring | B |
| Band margin at 1.32 V and -20 C, code 31 (%) | at least 0 (project row) | 25.8 | 27.5 | 26.1 | extracted ring | B |
| Band margin at 1.08 V and 85 C, code 0 (%) | at least 0 (project row) | 37.6 | 22.4 | 48.1 | extracted ring | B |
| Kvco (%/V) | within a factor of 1.5 | 30.3 | 23.9 | 35.4 | extracted ring | B |
| Rising against falling delay (%) | within +-10 | +1.6 | +3.5 | -7.8 | extracted ring | B |
| Ring current with its bias (uA) |  | 199 | 161 | 245 | extracted ring | B |
| Largest injection step, five seeds (ps) | at most 10 | 4.05 to 5.90 |  |  | extracted ring | B |
| Injection lock range, five seeds (ppm) | at least 40 | 77.5 to 120.2 |  |  | extracted ring | B |
| Branch-pulse spacing spread, five seeds (ps) | at most 3.3, not met | 6.82 to 10.16 |  |  | extracted ring | B |
| Band search bench failures, unknown outputs | 0, 0 | 0, 0 |  |  | RTL | B |
| Routed search core: violations, slack slow, slack fast (ns) | 0, >= 0, >= 0 | 0, 0.404, 0.140 |  |  | stock flow | B |

Run B is the CI run of 2026-12-24 on a clean clone at commit 76c4da2 (`bash
.ci/run`, 82 minutes on 8 cores). In it ring.toml and schematic.toml ended
SIGNOFF PASS, and wadil.toml ended SIGNOFF OPEN with the ring_spur and
ring_spacing rows and the loop_r1_decade fault open and the other three
planted faults caught. Every unmet or unbuilt row stands in `signoff/pending`,
which CI prints. The whole-circuit benches run the band search as RTL, which
draws no current, so the transmit bench at tt adds the current that the
synthesised band search cells draw beside the glue with data high
(benches/logic_supply.py, 1.82 uA in run B). After 76c4da2 the documents
and plots changed, and the transmit bench and the cells' deck took their pin
timeline from one shared file, with deck texts identical to those of run B;
that change has not run in CI.

In run B each whole-circuit transmit run took 2362 to 2413 CPU seconds, the
extracted-ring transmit of ring.toml 2383, each search run 1101 to 1235 and
each wake-up run of schematic.toml 1386 to 1756, with the three
configurations sharing the eight cores. The transmit bench runs gear at
reltol 1e-3 with a 20 ps step limit and the KLU solver, the search bench the
same with a 60 ps limit.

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

`signoff run signoff/wadil.toml` runs every row at every corner,
`signoff run signoff/ring.toml` checks the drawn ring (DRC, LVS, extraction
and its extracted wake-up row), and `signoff run signoff/schematic.toml` runs
the wake-up with the ring's schematic at every corner. `python3
scripts/crossings.py DIR` runs the block benches at the crossings of the
ranges, and `make transmit_crossings` the whole circuit at the two supply and
temperature ends that move the ring furthest, both outside the sign-off.
`python3 scripts/wire_loads.py` prints the ring schematic's wire loads from
the drawn ring's extraction.

## 3 Layout of the project

The table below lists where each part lives.

| Path | Contents |
|---|---|
| spice/ | One subcircuit a file: ring_cell, ring, ring_bias, pulse_generator, divider, loop_filter, combiner, glue, and the top level wadil |
| layout/ | Magic script that draws the ring (make layout) |
| flow/ | Settings and constraints of the band search for the kit's stock OpenROAD flow (make search_flow) |
| rtl/ | Band search, code register and sequencing in SystemVerilog |
| benches/ | Command benches (transmit, search, powerdown, reach, injection, filter, ring_mismatch, loop, spurs, ring_noise, search_logic, search_flow), the band search cells' supply deck that the transmit bench runs, the shared pin timeline, the off-chip match, block benches and the logic testbench |
| wadil/ | Deck assembly, raw-file reader, measurements and the loop and spur model |
| scripts/ | Synthesis onto the kit's cells, the cell netlist writer, the stock-flow script, the crossing runs, the ring's wire loads and LVS netlists, and the datasheet plots |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| doc/ | Datasheet with its plots, design review and design notes |
| tests/ | Tests of the measurements, the model and the band search, with their cases and planted faults |
