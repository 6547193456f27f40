#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# combiner_bench.py  Combiner block bench into the board match
# ----------------------------------------------------------------------------
import sys
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

import numpy as np

from wadil import measure, rawfile, spice

RING_FREQUENCY = 101.65e6
REF_PERIOD     = 5 / RING_FREQUENCY
STAGES         = 9
SETTLE         = 40e-9
STOP           = SETTLE + REF_PERIOD + 1e-9
OFF_STOP       = 25e-9


# ----------------------------------------------------------------------------
# Bench body
# ----------------------------------------------------------------------------

def phase_driver(name, node, delay, inverted, period, low="0", high="{vdd}"):
    """A 100 ps PULSE through 1 kohm and an inverter pair loaded like a ring node."""
    if inverted:
        low, high = high, low
    width = period / 2 - 100e-12
    return "\n".join([
        f"v{name} s{name} 0 pulse({low} {high} {delay:.6e} 100p 100p {width:.6e} {period:.6e})",
        f"r{name} s{name} a{name} 1k",
        f"xn1{name} b{name} a{name} 0    0    sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u",
        f"xp1{name} b{name} a{name} vdrv vdrv sg13_lv_pmos w=1.0u l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u",
        f"xn2{name} {node} b{name} 0    0    sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u",
        f"xp2{name} {node} b{name} vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u",
        f"xc{name}  {node} 0 cparasitic c=70f",
    ])


def body(enabled=True):
    period = 1 / RING_FREQUENCY
    step = period / (2 * STAGES)
    lines = [
        "vsup  vdd   0 {vdd}",
        "vcoil vcoil 0 {vdd}",
        "vdrv  vdrv  0 {vdd}",
        "",
    ]

    # Ring phases, node k inverted and one stage later than node k-1
    for k in range(STAGES):
        lines.append(phase_driver(f"p{k}", f"p{k}", k * step, k % 2 == 1, period))
    lines.append("")

    # Data enable, held from the start
    level = "{vdd}" if enabled else "0"
    lines.append(phase_driver("den", "den", 0.1e-9, False, 1.0, high=level))
    lines.append("")

    ports = " ".join(f"p{k}" for k in range(STAGES))
    lines.append(f"xdut {ports} den rf vdd 0 combiner")
    lines.append("xboard rf load vcoil 0 board")
    return "\n".join(lines) + "\n"


def control(name, stop):
    return "\n".join([
        "option method=gear reltol=1e-4",
        f"tran 10p {stop:.6e} 0 20p",
        "set filetype=binary",
        f"write {name}.raw v(load) v(rf) v(xdut.tail) i(vsup) i(vcoil)",
    ])


def simulate(folder, name, enabled, stop):
    text = spice.deck(f"combiner bench, den {'high' if enabled else 'low'}",
                      body(enabled), control(name, stop),
                      blocks=["combiner"], includes=["benches/board.sp"])
    spice.run(text, folder, name)
    return rawfile.read(folder / f"{name}.raw",
                        names=["v(load)", "v(rf)", "v(xdut.tail)", "i(vsup)", "i(vcoil)"])


# ----------------------------------------------------------------------------
# Run and measure
# ----------------------------------------------------------------------------

def main():
    folder = spice.workdir("combiner")

    # Carrier on
    waves = simulate(folder, "combiner_on", True, STOP)
    t = waves["time"]

    t0, t1 = SETTLE, SETTLE + REF_PERIOD
    pout = measure.output_power_dbm(t, waves["v(load)"], t0, t1)
    logic = measure.mean_current_ua(t, -waves["i(vsup)"], t0, t1)
    branches = measure.mean_current_ua(t, -waves["i(vcoil)"], t0, t1)
    frequency = measure.carrier_frequency(t, waves["v(load)"], t0, t1, REF_PERIOD)
    inside = (t >= t0) & (t <= t1)
    pad = waves["v(rf)"][inside]
    cascode = pad - waves["v(xdut.tail)"][inside]

    print(f"corner            {spice.corner()['name']}")
    print(f"pout_dbm          {pout:.3f}")
    print(f"supply_ua         {logic + branches:.2f}")
    print(f"branch_ua         {branches:.2f}")
    print(f"carrier_mhz       {frequency / 1e6:.5f}")
    print(f"pad_trough_v      {pad.min():.3f}")
    print(f"pad_peak_v        {pad.max():.3f}")
    print(f"cascode_vds_max_v {cascode.max():.3f}")

    # Carrier off, ring still running
    waves = simulate(folder, "combiner_off", False, OFF_STOP)
    t = waves["time"]
    t0, t1 = OFF_STOP - 2 / RING_FREQUENCY, OFF_STOP
    branches = measure.mean_current_ua(t, -waves["i(vcoil)"], t0, t1)
    logic = measure.mean_current_ua(t, -waves["i(vsup)"], t0, t1)
    inside = t >= t0
    swing = np.ptp(waves["v(load)"][inside])
    print(f"off_branch_ua     {branches:.4f}")
    print(f"off_logic_ua      {logic:.2f}")
    print(f"off_load_mv_pp    {swing * 1e3:.4f}")


if __name__ == "__main__":
    main()
