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
every bench runs its extracted netlist (capacitance only) with the other
blocks as schematics with estimated wire loads. Model figures come from the
loop and spur model, fed by block benches at the same corner and seed.

| Figure | Limit | tt | slow | fast | Source | Run |
|---|---|---|---|---|---|---|
| Wake-up, data low (us) | at most 3 (stretch 1.5) | 0.868 | 1.035 | 0.622 | extracted ring | A |
| Wake-up, ring.toml row (us) | at most 3, tt | 0.868 |  |  | extracted ring | A |
| Model against transistors on wake-up (%) | at most 20 | 7.7 | 4.6 | 2.8 | model against extracted ring | A |
| Carrier error, two leading ones, data rising 3 us after release (ppm) | at most 100 | 57.1 | 72.4 | 46.5 | extracted ring | A |
| Output power into 50 ohms (dBm) | at least -18 | -14.11 | -17.06 | -14.01 | extracted ring | A |
| Active supply current, data high (uA) | at most 540, tt | 484.8 | 352.6 | 588.8 | extracted ring | A |
| OOK bit errors, 1 1 0 1 at 3 Mb/s | 0, tt | 0 | 0 | 0 | extracted ring | A |
| Power-down current, reference running with 100 ps edges (uA) | at most 2, fast |  |  | 1.693 | extracted ring | A |
| Reference spur, +-20.33 MHz, five seeds (dBc) | at least 35 (stretch 45) | 48.2 to 71.0 | 43.2 to 71.0 | 51.8 to 69.1 | model, extracted ring | A |
| Reference sidebands, +-20.33 MHz, 667 ns window (dBc) | at least 35 (project row) | 65.5 | 69.2 | 54.1 | extracted ring | A |
| Sidebands at +-40.66 MHz, 667 ns window (dBc) | aim 45, reported | 31.9 | 31.6 | 32.4 | extracted ring | A |
| Ring-rate spur, +-101.7 MHz, five seeds (dBc) | at least 30, not met at fast | 30.3 to 36.3 | 30.2 to 42.3 | 28.8 to 34.6 | model, extracted ring | A |
| Ring-rate sidebands, +-101.65 MHz, 667 ns window (dBc) | reported | 66.5 | 54.0 | 65.4 | extracted ring | A |
| Loop phase margin (deg) | at least 45 | 54.0 | 49.7 | 59.6 | model, extracted ring | A |
| Loop crossover (MHz) |  | 1.12 | 1.06 | 1.15 | model, extracted ring | A |
| Pad trough, carrier on (V) | at least 0.3 | 0.528 | 0.588 | 0.639 | extracted ring | A |
| Cascode drain-source peak (V) | at most 1.5 | 1.129 | 1.004 | 1.068 | extracted ring | A |
| Divider count errors | 0 | 0 | 0 | 0 | extracted ring | A |
| Searched code, pre-run pick | offset 0 or +-1 (project row) | 16, 16 | 2, 2 | 25, 25 | extracted ring | A |
| Search residual (%) | within +-2.7 | +0.33 | +0.32 | +0.21 | extracted ring | A |
| Fine reach down / up, vctrl 0.25 to 0.75 vdd (%) | -4 / +4 or wider | -5.25 / +5.56 | -4.24 / +4.33 | -6.31 / +7.55 | extracted ring | A |
| Kvco (%/V) | within a factor of 1.5 | 35.0 | 33.6 | 38.6 | extracted ring | A |
| Rising against falling delay (%) | within +-10 | +4.3 | +7.6 | -4.7 | extracted ring | A |
| Ring current with its bias (uA) |  | 186 | 132 | 238 | extracted ring | A |
| Largest injection step, five seeds (ps) | at most 10 | 4.34 to 4.92 |  |  | extracted ring | A |
| Injection lock range, five seeds (ppm) | at least 40 | 87.9 to 99.5 |  |  | extracted ring | A |
| Branch-pulse spacing spread, five seeds (ps) | at most 3.3, not met | 5.14 to 12.25 |  |  | extracted ring | A |
| Band search bench failures, unknown outputs | 0, 0 | 0, 0 |  |  | RTL | A |
| Routed search core: violations, slack slow, slack fast (ns) | 0, >= 0, >= 0 | 0, 0.397, 0.138 |  |  | stock flow | A |

Run A is the CI run of 2026-12-22 on a clean clone at commit f6e0d1e (`bash
.ci/run`, 46 minutes on 8 cores). In it ring.toml ended SIGNOFF PASS, and
wadil.toml ended SIGNOFF OPEN with the ring_spur and ring_spacing rows open
and every planted fault caught. Every unmet or unbuilt row stands in
`signoff/pending`, which CI prints. The commits after f6e0d1e changed only
documents and two measurement refactors that print the same figures.

In run A each whole-circuit transmit run took 1911 to 1979 CPU seconds and
each search run 1038 to 1199, with eight runs sharing the eight cores. Run
alone under `signoff sim`, a transmit run took 1475 CPU seconds at tt and
slow, inside the 30 minutes asked of it. The transmit bench runs gear at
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
