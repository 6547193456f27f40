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
| Wake-up, data low (us) | at most 3 (stretch 1.5) | 0.681 | 1.261 | 0.680 | extracted ring | A |
| Wake-up, ring.toml row (us) | at most 3, tt | 0.681 |  |  | extracted ring | A |
| Model against transistors on wake-up (%) | at most 20 | 8.4 | 10.3 | 6.0 | model against extracted ring | A |
| Carrier error, two leading ones (ppm) | at most 100 | 42.4 | 65.3 | 20.9 | extracted ring | A |
| Output power into 50 ohms (dBm) | at least -18 | -14.11 | -17.06 | -14.01 | extracted ring | A |
| Active supply current, data high (uA) | at most 540, tt | 484.8 | 352.6 | 587.2 | extracted ring | A |
| OOK bit errors, 1 1 0 1 at 3 Mb/s | 0, tt | 0 | 0 | 0 | extracted ring | A |
| Power-down current, reference running (uA) | at most 2, fast |  |  | 1.693 | extracted ring | A |
| Reference spur, +-20.33 MHz, five seeds (dBc) | at least 35 (stretch 45) | 47.1 to 79.9 | 56.3 to 71.6 | 56.6 to 72.9 | model, extracted ring | A |
| Reference sidebands, +-20.33 MHz, 667 ns window (dBc) | at least 35 (project row) | 65.5 | 72.4 | 78.0 | extracted ring | A |
| Sidebands at +-40.66 MHz, 667 ns window (dBc) | aim 45, reported | 32.1 | 31.7 | 32.9 | extracted ring | A |
| Ring-rate spur, +-101.7 MHz, five seeds (dBc) | at least 30, not met at fast | 30.3 to 36.2 | 30.2 to 42.3 | 28.8 to 34.5 | model, extracted ring | A |
| Ring-rate sidebands, +-101.65 MHz, 667 ns window (dBc) | reported | 66.8 | 54.0 | 62.4 | extracted ring | A |
| Loop phase margin (deg) | at least 45 | 54.5 | 50.1 | 59.9 | model, extracted ring | A |
| Loop crossover (MHz) |  | 1.11 | 1.05 | 1.14 | model, extracted ring | A |
| Pad trough, carrier on (V) | at least 0.3 | 0.528 | 0.588 | 0.640 | extracted ring | A |
| Cascode drain-source peak (V) | at most 1.5 | 1.129 | 1.004 | 1.068 | extracted ring | A |
| Divider count errors | 0 | 0 | 0 | 0 | extracted ring | A |
| Searched code, pre-run pick | offset 0 or +-1 (project row), not met at fast | 17, 16 | 2, 2 | 26, 24 | extracted ring | B |
| Search residual (%) | within +-2.7 | -1.10 | +0.33 | -0.72 | extracted ring | B |
| Fine reach down / up, vctrl 0.25 to 0.75 vdd (%) | -4 / +4 or wider | -5.07 / +5.52 | -4.20 / +4.30 | -6.24 / +7.46 | extracted ring | A |
| Kvco (%/V) | within a factor of 1.5 | 34.7 | 33.3 | 38.1 | extracted ring | A |
| Rising against falling delay (%) | within +-10 | +4.6 | +8.1 | -4.6 | extracted ring | A |
| Ring current with its bias (uA) |  | 185 | 131 | 239 | extracted ring | A |
| Largest injection step, five seeds (ps) | at most 10 | 4.52 to 4.92 |  |  | extracted ring | A |
| Injection lock range, five seeds (ppm) | at least 40 | 93.6 to 99.5 |  |  | extracted ring | A |
| Branch-pulse spacing spread, five seeds (ps) | at most 3.3, not met | 5.28 to 12.25 |  |  | extracted ring | A |
| Band search bench failures, unknown outputs | 0, 0 | 0, 0 |  |  | RTL | A |
| Routed search core: violations, slack slow, slack fast (ns) | 0, >= 0, >= 0 | 0, 0.397, 0.138 |  |  | stock flow | A |

Run A is the CI run of 2026-12-22 on a clean clone (`bash .ci/run`, 35
minutes on 8 cores). In it ring.toml ended SIGNOFF PASS, and wadil.toml ended
SIGNOFF FAIL only because the search run at fast failed on a time reversal in
the d_cosim shim (design note 1.6). The RTL's time precision was changed
after that run, and run B is the search bench under `signoff sim` after the
change, one corner a run. No whole CI run was made after it. Every unmet or
unbuilt row stands in `signoff/pending`, which CI prints.

In run A each whole-circuit transmit run took 1588 to 1648 CPU seconds and
each search run 959 to 1013, inside the 30 minutes asked of them. The
transmit bench runs gear at reltol 1e-3 with a 20 ps step limit and the KLU
solver, the search bench the same with a 60 ps limit.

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
