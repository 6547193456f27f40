# Wadil

Wadil is a duty-cycled 915 MHz OOK transmit macro for a wearable patch chip on
IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -20 to 85 C). A nine-stage
current-starved ring runs at 101.65 MHz and is pulled into phase by a narrow
injection pulse once per 20.33 MHz reference cycle. A type-I PLL with a twin-T
notch at the reference frequency keeps the ring's free-running frequency on
the fifth harmonic. The nine ring phases are edge-combined into the 914.85 MHz
carrier at an open-drain pad, which drives 50 ohms through an off-chip
tapped-capacitor match. A band search sets a 5-bit capacitor code in every
ring cell and keeps it through power-down, so the macro wakes to a locked
carrier within 3 us.

```
 ref ──► ref buffer ─┬─► pulse generator (delay line + NAND) ──► inj ──┐
                     │                                                ▼
                     ├─► XOR ◄── TSPC /5 ◄── ring phase ◄── nine-cell starved ring ──► buffers ──► NAND combiner ──► rf
                     │    │                                     ▲   ▲ 5-bit bank                      ▲
                     │    └─► RC pole ─► twin-T notch ─ vctrl ──┘   │                                 │
                     └─► band search (SV) ──── code[4:0] ───────────┘                    data ────────┘
 pd, search, rst_n ─► glue (release flip-flop, loop and data gating, vpre)
```

## 1 Results

The table below gives each figure with its corner, its source and the run
that made it. All figures are from the schematic with estimated wire loads.
No block is drawn yet, so no figure comes from an extracted layout, and the
loop and spur model is not built, so no figure comes from the model. Rows
that are not met or not built stand in `signoff/pending`.

| Figure | Limit | tt | slow | fast | Source | Run |
|---|---|---|---|---|---|---|
| Power-down current (uA) | at most 2, fast | | | 1.406 | schematic | powerdown bench, sign-off run of 2026-12-21 |
| Fine reach down (%) | at most -4 | -8.38 | -5.37 | -12.01 | schematic | reach bench, sign-off run of 2026-12-21 |
| Fine reach up (%) | at least +4 | +8.84 | +4.64 | +17.77 | schematic | reach bench, sign-off run of 2026-12-21 |
| Searched code | | 14 | 4 | 16 | schematic | reach bench, sign-off run of 2026-12-21 |
| Kvco (MHz/V) | | 32.1 | 21.1 | 53.1 | schematic | reach bench, sign-off run of 2026-12-21 |
| Combiner output power (dBm) | | -12.04 | -16.93 | -10.65 | schematic | combiner block bench, ideal nine-phase drive |
| Wake-up, carrier error, output power, supply current, bit errors | see `signoff/wadil.limits.toml` | | | | schematic | transmit bench, not measured: one run needs more than the 90 minutes its time limit allows, so these rows stand in `signoff/pending` |
| Reference and ring-rate spurs, phase margin, model agreement | see `signoff/wadil.limits.toml` | | | | model | not built, listed in `signoff/pending` |

One whole-circuit transmit run needs more than 90 minutes on one core at
every corner, against the 25 minutes asked of it (gear at reltol 1e-3 with a
150 ps step limit). A run of 6.9 us of the bench with no search had not
finished after 80 minutes at tt. The carrier-on bits cost the most, at about
100 s of CPU for each 100 ns.

## 2 Set up and run

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice with d_cosim
and Icarus Verilog, Yosys, Python 3 with NumPy and pytest, and the `signoff`
command, which is the project's sign-off tool. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`.

```
make all                                       # logic netlists from the RTL
python3 benches/transmit.py                    # one whole-circuit run at tt
```

The test command, which `.ci/run` calls before the sign-off, is

```
make test
```

`signoff sim signoff/wadil.toml BENCH --corner tt` runs one bench at one
corner, and `signoff run signoff/wadil.toml` runs every row at every corner.

## 3 Layout of the project

The table below lists where each part lives.

| Path | Contents |
|---|---|
| spice/ | One subcircuit a file: ring_cell, ring, pulse_generator, divider, loop_filter, combiner, glue, and the top level wadil |
| rtl/ | Band search, code register and sequencing in SystemVerilog |
| benches/ | Command benches (transmit, powerdown, reach), the off-chip match and block benches |
| wadil/ | Deck assembly, raw-file reader and measurements |
| scripts/ | Synthesis onto the kit's cells and the cell netlist writer |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Design review and design notes |
| tests/ | Tests of the measurements, with their cases |
