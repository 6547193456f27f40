#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_blocks.py  Divider, pulse generator and loop filter benches
# ----------------------------------------------------------------------------
import argparse
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from wadil import measure, rawfile, spice

RING_FREQUENCY = 101.65e6
REF_FREQUENCY  = RING_FREQUENCY / 5
RING_PERIOD    = 1 / RING_FREQUENCY
REF_PERIOD     = 1 / REF_FREQUENCY

# Locked XOR pattern as fractions of a reference period (div duty 2/5 at 90 deg)
XOR_PULSES     = [(0.0, 0.3), (0.5, 0.7)]

# vctrl load: nine fine-tune gates of the ring and the top-level wire
FINE_W         = "1u"
FINE_L         = "0.5u"
VCTRL_WIRE     = "8f"

FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


# ----------------------------------------------------------------------------
# Common bench parts
# ----------------------------------------------------------------------------

def nmos(name, d, g, s, b, w, l=0.13):
    return (f"x{name} {d} {g} {s} {b} sg13_lv_nmos w={w}u l={l}u "
            f"as={w * 0.29:.4g}p ad={w * 0.29:.4g}p ps={2 * (w + 0.29):.4g}u pd={2 * (w + 0.29):.4g}u")


def pmos(name, d, g, s, b, w, l=0.13):
    return (f"x{name} {d} {g} {s} {b} sg13_lv_pmos w={w}u l={l}u "
            f"as={w * 0.29:.4g}p ad={w * 0.29:.4g}p ps={2 * (w + 0.29):.4g}u pd={2 * (w + 0.29):.4g}u")


def inverter(name, out, inp, wn=0.5, wp=1.0, supply="vdrv"):
    return "\n".join([
        nmos(f"n{name}", out, inp, "0", "0", wn),
        pmos(f"p{name}", out, inp, supply, supply, wp),
    ])


def driver(name, node, source, wn=0.5, wp=1.0):
    """A source through 1 kohm and an inverter pair, so the edges are real."""
    return "\n".join([
        f"r{name} {source} a{name} 1k",
        inverter(f"{name}1", f"b{name}", f"a{name}", wn, wp),
        inverter(f"{name}2", node, f"b{name}", wn, wp),
    ])


def pulse_source(name, delay, width, period, edge=100e-12):
    return (f"v{name} s{name} 0 pulse(0 {{vdd}} {delay:.6e} {edge:.3e} {edge:.3e} "
            f"{width - edge:.6e} {period:.6e})")


def step_source(name, at, rising=True, edge=100e-12):
    low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
    return f"v{name} s{name} 0 pwl(0 {low} {at:.6e} {low} {at + edge:.6e} {high})"


def xor_source(name, start, count, edge=100e-12):
    """The locked XOR pattern as a PWL, from start for count reference periods."""
    points = [(0.0, "0")]
    for n in range(count):
        for rise, fall in XOR_PULSES:
            t_rise = start + (n + rise) * REF_PERIOD
            t_fall = start + (n + fall) * REF_PERIOD
            points += [(t_rise, "0"), (t_rise + edge, "{vdd}"),
                       (t_fall, "{vdd}"), (t_fall + edge, "0")]
    text = " ".join(f"{t:.6e} {v}" for t, v in points)
    return f"v{name} s{name} 0 pwl({text})"


def vctrl_load(node="vctrl"):
    lines = [f"xload{k} 0 {node} 0 0 sg13_lv_nmos w={FINE_W} l={FINE_L} "
             f"as=0.29p ad=0.29p ps=2.58u pd=2.58u" for k in range(9)]
    lines.append(f"xw_vctrl {node} 0 cparasitic c={VCTRL_WIRE}")
    return "\n".join(lines)


def figures(log):
    return {name: float(value) for name, value in FIGURE.findall(log)}


def report(prefix, values):
    for name, value in values.items():
        print(f"{prefix}_{name} = {value:.6g}")


def run_deck(name, title, body, control, blocks):
    """Run one deck, its raw file named after the bench and corner."""
    folder = spice.workdir("loop")
    tag = f"{name}_{spice.corner()['name']}"
    control = control.replace("RAWFILE", f"{tag}.raw")
    text = spice.deck(title, body, control, blocks=blocks)
    log = spice.run(text, folder, tag)
    return folder, tag, log


def window_mean(t, v, t0, t1, points=4000):
    grid = np.linspace(t0, t1, points)
    return float(np.mean(np.interp(grid, t, v)))


def tone(t, v, frequency, t0, t1, points=20000):
    """Amplitude of one tone over whole periods between t0 and t1."""
    grid = np.linspace(t0, t1, points, endpoint=False)
    values = np.interp(grid, t, v)
    phasor = np.mean(values * np.exp(-2j * np.pi * frequency * grid))
    return 2 * abs(phasor)


# ----------------------------------------------------------------------------
# Loop filter
# ----------------------------------------------------------------------------

FILTER_AC_FREQUENCIES = {"1meg": 1e6, "2meg": 2e6, "ref": REF_FREQUENCY, "ref2": 2 * REF_FREQUENCY}


def filter_ac():
    """Response from R1's input, since the switch only ever passes rail levels.

    At a mid-rail bias the switch would add far more resistance than it does
    in operation.
    """
    body = "\n".join([
        "vsup vdd 0 {vdd}",
        "vclose sclose 0 {vdd}",
        "rclose sclose close 1k",
        "vpre spre 0 {vdd/2}",
        "rpre spre vpre 2.2meg",
        "vxor sxor 0 dc {vdd/2} ac 1",
        "rxor sxor xor 2k",
        "xdut xor vctrl vpre close vdd 0 loop_filter",
        vctrl_load(),
    ])
    lines = ["option method=gear reltol=1e-4",
             "ac dec 400 100k 100meg",
             "let gain = db(v(vctrl) / v(xdut.r1in))",
             "let phase = ph(v(vctrl) / v(xdut.r1in))",
             "let first = db(v(xdut.node1) / v(xdut.r1in))"]
    for label, f in FILTER_AC_FREQUENCIES.items():
        lines.append(f"meas ac mag_{label} find gain at={f:.6e}")
        lines.append(f"meas ac phase_{label} find phase at={f:.6e}")
    lines.append(f"meas ac node1_ref find first at={REF_FREQUENCY:.6e}")
    lines.append("meas ac pole_hz when gain=-3.0103 fall=1")
    lines.append("meas ac null_db min gain from=5meg to=60meg")
    _, _, log = run_deck("filter_ac", "loop filter ac bench", body, "\n".join(lines), ["loop_filter"])
    found = figures(log)
    values = {}
    for label in FILTER_AC_FREQUENCIES:
        values[f"mag_db_{label}"] = found[f"mag_{label}"]
        values[f"phase_deg_{label}"] = np.degrees(found[f"phase_{label}"])
    values["notch_db"] = found["mag_ref"] - found["node1_ref"]
    values["pole_mhz"] = found["pole_hz"] / 1e6
    null = re.search(r"null_db\s*=\s*\S+\s+at=\s*(\S+)", log)
    values["null_mhz"] = float(null.group(1)) / 1e6
    return values


def filter_tran():
    close_at = 300e-9
    periods = 60
    stop = close_at + periods * REF_PERIOD
    body = "\n".join([
        "vsup vdd 0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        "vpre spre 0 {vdd/2}",
        "rpre spre vpre 25k",
        step_source("close", close_at),
        driver("close", "close", "sclose"),
        xor_source("xor", close_at, periods + 1),
        driver("xor", "xor", "sxor", wn=1.0, wp=2.0),
        "xdut xor vctrl vpre close vdd 0 loop_filter",
        vctrl_load(),
    ])
    control = "\n".join([
        "option method=gear reltol=1e-4",
        f"tran 20p {stop:.6e} 0 50p uic",
        "set filetype=binary",
        "write RAWFILE v(vctrl) v(xdut.node1) v(xdut.r1in) v(xdut.low) v(vpre)",
    ])
    folder, tag, _ = run_deck("filter_tran", "loop filter precharge and ripple bench", body, control,
                              ["loop_filter"])
    names = ["v(vctrl)", "v(xdut.node1)", "v(xdut.r1in)", "v(xdut.low)", "v(vpre)"]
    waves = rawfile.read(folder / f"{tag}.raw", names=names)
    t = waves["time"]
    vdd = spice.corner()["vdd"]

    # Precharge: last entry of every held node into 1 % of vdd/2
    target = vdd / 2
    settle = 0.0
    before = t < close_at
    for name in names[:4]:
        error = np.abs(waves[name][before] - target)
        outside = np.nonzero(error > 0.01 * target)[0]
        if outside.size == 0:
            continue
        if outside[-1] == error.size - 1:
            raise measure.MeasurementError(f"{name} not precharged by the close edge")
        settle = max(settle, t[before][outside[-1] + 1])

    # Ripple over the last ten reference periods
    t1 = stop
    t0 = stop - 10 * REF_PERIOD
    v = waves["v(vctrl)"]
    inside = (t >= t0) & (t <= t1)
    return {
        "precharge_ns": settle * 1e9,
        "vctrl_mean_v": float(np.mean(v[inside])),
        "ripple_pp_mv": float(np.ptp(v[inside]) * 1e3),
        "ripple_ref_mv": tone(t, v, REF_FREQUENCY, t0, t1) * 1e3,
        "ripple_ref2_mv": tone(t, v, 2 * REF_FREQUENCY, t0, t1) * 1e3,
    }


# ----------------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------------

def divider_body(clk_source, ref_source, rst_source):
    return "\n".join([
        "vsup vdd 0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        "vpre spre 0 {vdd/2}",
        "rpre spre vpre 2.2meg",
        clk_source,
        driver("clk", "clk", "sclk"),
        "xw_clk clk 0 cparasitic c=3f",
        ref_source,
        driver("ref", "ref", "sref", wn=1.0, wp=2.0),
        "xw_ref ref 0 cparasitic c=12f",
        rst_source,
        driver("rst", "rst", "srst"),
        "xw_rst rst 0 cparasitic c=10f",
        "xdut clk rst ref div xor vdd 0 divider",
        inverter("div_load", "div_next", "div", 0.3, 0.6),
        "xw_xor xor 0 cparasitic c=6f",
        "vclose sclose 0 {vdd}",
        "rclose sclose close 1k",
        "xfilter xor vctrl vpre close vdrv 0 loop_filter",
        vctrl_load(),
    ])


def divider_start(ratio=1.0, held=False, lead=0.25):
    """Release with the clock running (search) or starting at the release (power-down).

    The first rising clk edge comes lead ring periods after rst falls.
    """
    period = RING_PERIOD / ratio
    release = 20 * period + 0.5 * period - lead * period
    cycles = 32
    stop = release + cycles * period
    # clock rising edges at (k + 0.5) period, rst falls in a low phase
    if held:
        clk = (f"vclk sclk 0 pulse(0 {{vdd}} {release + lead * period:.6e} 100p 100p "
               f"{period / 2 - 100e-12:.6e} {period:.6e})")
    else:
        clk = (f"vclk sclk 0 pulse(0 {{vdd}} {0.5 * period:.6e} 100p 100p "
               f"{period / 2 - 100e-12:.6e} {period:.6e})")
    first_edge = release + lead * period
    # ref rises 1.5 ring cycles before the first div edge, the locked phase
    ref_period = 5 * period
    ref_delay = (first_edge + period) - 1.5 * period
    ref_delay -= ref_period * np.floor(ref_delay / ref_period)
    ref = pulse_source("ref", ref_delay, ref_period / 2, ref_period)
    rst = step_source("rst", release - 100e-12, rising=False)
    body = divider_body(clk, ref, rst)
    names = ["v(clk)", "v(rst)", "v(div)", "v(xdut.q1)", "v(xdut.q2)", "v(xdut.q3)", "v(xor)", "i(vsup)"]
    control = "\n".join([
        "option method=gear reltol=1e-4",
        f"tran 10p {stop:.6e} 0 50p",
        "set filetype=binary",
        "write RAWFILE " + " ".join(names),
    ])
    tag = f"divider_start_{ratio:g}{'_held' if held else ''}_{lead:g}"
    folder, tag, _ = run_deck(tag, "divider start bench", body, control, ["divider", "loop_filter"])
    waves = rawfile.read(folder / f"{tag}.raw", names=names)
    t = waves["time"]
    vdd = spice.corner()["vdd"]
    half = vdd / 2

    # state held by rst, read just before the release
    state = "".join("1" if np.interp(release - 0.3e-9, t, waves[f"v(xdut.q{k})"]) > half else "0"
                    for k in (1, 2, 3))
    rst_fall = measure.crossings(t, waves["v(rst)"], half, rising=False)[0]
    clk_edges = measure.crossings(t, waves["v(clk)"], half)
    clk_edges = clk_edges[clk_edges > rst_fall]
    div_rise = measure.crossings(t, waves["v(div)"], half)
    div_fall = measure.crossings(t, waves["v(div)"], half, rising=False)
    early = div_rise[div_rise < release]
    div_rise = div_rise[div_rise > release]
    div_fall = div_fall[div_fall > div_rise[0]]
    first = int(np.count_nonzero(clk_edges < div_rise[0]))
    counts = np.round(np.diff(div_rise) / period).astype(int)
    widths = div_fall[:counts.size] - div_rise[:counts.size]
    values = {
        "state_before_release": int(state, 2),
        "div_edges_in_reset": int(early.size),
        "edges_to_first_div": first,
        "first_div_delay_ns": (div_rise[0] - clk_edges[first - 1]) * 1e9,
        "rst_to_clk_ps": (clk_edges[0] - rst_fall) * 1e12,
        "division_min": int(counts.min()),
        "division_max": int(counts.max()),
        "duty": float(np.mean(widths) / (5 * period)),
    }
    if ratio == 1.0 and not held and lead == 0.25:
        t1 = stop
        t0 = t1 - 2 * ref_period
        values["supply_ua"] = measure.mean_current_ua(t, -waves["i(vsup)"], t0, t1)
    return values


def divider_phase():
    """The reference slides one period against the divided clock in 40 periods."""
    slide = 40
    period = RING_PERIOD
    ref_period = 5 * period * (1 + 1 / slide)
    release = 4.25 * period
    stop = release + (slide + 6) * ref_period
    clk = (f"vclk sclk 0 pulse(0 {{vdd}} {0.5 * period:.6e} 100p 100p "
           f"{period / 2 - 100e-12:.6e} {period:.6e})")
    ref = pulse_source("ref", 1e-9, ref_period / 2, ref_period)
    rst = step_source("rst", release, rising=False)
    body = divider_body(clk, ref, rst)
    names = ["v(ref)", "v(div)", "v(xor)"]
    control = "\n".join([
        "option method=gear reltol=1e-4",
        f"tran 10p {stop:.6e} 0 50p",
        "set filetype=binary",
        "write RAWFILE " + " ".join(names),
    ])
    folder, tag, _ = run_deck("divider_phase", "divider phase detector bench", body, control,
                            ["divider", "loop_filter"])
    waves = rawfile.read(folder / f"{tag}.raw", names=names)
    t = waves["time"]
    vdd = spice.corner()["vdd"]
    ref_rise = measure.crossings(t, waves["v(ref)"], vdd / 2)
    div_rise = measure.crossings(t, waves["v(div)"], vdd / 2)
    phases, averages = [], []
    for start, end in zip(ref_rise[2:-1], ref_rise[3:]):
        after = div_rise[div_rise >= start]
        if after.size == 0:
            break
        phases.append(((after[0] - start) / (end - start)) % 1.0)
        averages.append(window_mean(t, waves["v(xor)"], start, end))
    phases = np.array(phases)
    averages = np.array(averages)
    linear = (averages > 0.25 * vdd) & (averages < 0.75 * vdd) & (phases > 0.1) & (phases < 0.5)
    if np.count_nonzero(linear) < 5:
        raise measure.MeasurementError("too few points on the rising slope of the XOR average")
    slope, offset = np.polyfit(phases[linear] * 2 * np.pi, averages[linear], 1)
    lock = (vdd / 2 - offset) / slope
    np.savetxt(folder / f"divider_phase_{spice.corner()['name']}.txt",
               np.column_stack([phases, averages]), fmt="%.5f")
    return {
        "kpd_v_per_rad": slope,
        "kpd_over_vdd_per_pi": slope / (vdd / np.pi),
        "lock_phase_deg": np.degrees(lock),
        "xor_min_v": float(averages.min()),
        "xor_max_v": float(averages.max()),
    }


def divider_range():
    values = {}
    for ratio in (0.7, 1.4):
        for name, value in divider_start(ratio).items():
            values[f"{name}_{ratio:g}"] = value
    return values


def divider_held():
    return divider_start(1.0, held=True)


def divider_recovery():
    """Edges counted when rst falls close before the first clk edge."""
    values = {}
    for step, picoseconds in enumerate((200, 100, 50, 0, -50, -100)):
        lead = picoseconds * 1e-12 / RING_PERIOD
        start = divider_start(1.0, True, lead)
        values[f"rst_to_clk_ps_{step}"] = start["rst_to_clk_ps"]
        values[f"edges_to_first_div_{step}"] = start["edges_to_first_div"]
        values[f"division_min_{step}"] = start["division_min"]
    return values


# ----------------------------------------------------------------------------
# Pulse generator
# ----------------------------------------------------------------------------

ALIGNMENT_STAGES = 11


def pulse():
    ref_delay = 2e-9
    enable_at = ref_delay + 2 * REF_PERIOD + 0.3e-9
    stop = ref_delay + 6 * REF_PERIOD
    body = "\n".join([
        "vsup vdd 0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        pulse_source("ref", ref_delay, REF_PERIOD / 2, REF_PERIOD),
        driver("ref", "ref", "sref", wn=1.0, wp=2.0),
        "xw_ref ref 0 cparasitic c=12f",
        step_source("en", enable_at),
        driver("en", "en", "sen"),
        "xw_en en 0 cparasitic c=15f",
        "xdut ref en inj vdd 0 pulse_generator",
        nmos("inj_gate", "ring0", "inj", "0", "0", 0.3),
        "rring0 vdrv ring0 20k",
        "xw_inj inj 0 cparasitic c=5f",
    ])
    names = ["v(ref)", "v(en)", "v(inj)", "v(xdut.ref_b)", f"v(xdut.al{ALIGNMENT_STAGES})", "i(vsup)"]
    control = "\n".join([
        "option method=gear reltol=1e-4",
        f"tran 5p {stop:.6e} 0 20p",
        "set filetype=binary",
        "write RAWFILE " + " ".join(names),
    ])
    folder, tag, _ = run_deck("pulse", "pulse generator bench", body, control, ["pulse_generator"])
    waves = rawfile.read(folder / f"{tag}.raw", names=names)
    t = waves["time"]
    vdd = spice.corner()["vdd"]
    half = vdd / 2
    en_at = measure.crossings(t, waves["v(en)"], half)[0]
    ref_rise = measure.crossings(t, waves["v(ref)"], half)
    inj = waves["v(inj)"]
    before = t < en_at
    inj_rise = measure.crossings(t, inj, half)
    inj_fall = measure.crossings(t, inj, half, rising=False)
    inj_fall = inj_fall[inj_fall > inj_rise[0]]
    widths = inj_fall[:inj_rise.size] - inj_rise[:inj_fall.size]
    delays = []
    for edge in inj_rise:
        earlier = ref_rise[ref_rise < edge]
        delays.append(edge - earlier[-1])
    chain_in = measure.crossings(t, waves["v(xdut.ref_b)"], half, rising=False)
    chain_out = measure.crossings(t, waves[f"v(xdut.al{ALIGNMENT_STAGES})"], half, rising=False)
    chain = [out - chain_in[chain_in < out][-1] for out in chain_out if np.any(chain_in < out)]
    t0 = ref_rise[-2]
    t1 = ref_rise[-1]
    return {
        "pulses_before_enable": int(np.count_nonzero(inj_rise < en_at)),
        "inj_peak_disabled_v": float(inj[before].max()),
        "pulses_enabled": int(inj_rise.size),
        "width_ps": float(np.mean(widths) * 1e12),
        "inj_peak_v": float(inj[~before].max()),
        "alignment_ns": float(np.mean(delays) * 1e9),
        "stage_ps": float(np.mean(chain) / ALIGNMENT_STAGES * 1e12),
        "supply_ua": measure.mean_current_ua(t, -waves["i(vsup)"], t0, t1),
    }


# ----------------------------------------------------------------------------
# Power-down leakage
# ----------------------------------------------------------------------------

def powerdown():
    """All three blocks held as in power-down: clocks still, rst high, loop open."""
    stop = 400e-9
    body = "\n".join([
        "vdrv vdrv 0 {vdd}",
        "vsup_div vdd_div 0 {vdd}",
        "vsup_pulse vdd_pulse 0 {vdd}",
        "vsup_filter vdd_filter 0 {vdd}",
        "vpre spre 0 {vdd/2}",
        "rpre spre vpre 2.2meg",
        "vlow slow 0 0",
        "vhigh shigh 0 {vdd}",
        driver("clk", "clk", "shigh"),
        driver("ref", "ref", "slow", wn=1.0, wp=2.0),
        driver("rst", "rst", "shigh"),
        driver("close", "close", "slow"),
        "xdiv clk rst ref div xor vdd_div 0 divider",
        inverter("div_load", "div_next", "div", 0.3, 0.6),
        "xfilter xor vctrl vpre close vdd_filter 0 loop_filter",
        vctrl_load(),
        "xpulse ref close inj vdd_pulse 0 pulse_generator",
        nmos("inj_gate", "ring0", "inj", "0", "0", 0.3),
        "rring0 vdrv ring0 20k",
    ])
    names = ["i(vsup_div)", "i(vsup_pulse)", "i(vsup_filter)", "v(vpre)", "v(xor)"]
    control = "\n".join([
        "option method=gear reltol=1e-4",
        f"tran 1n {stop:.6e} 0 5n",
        "set filetype=binary",
        "write RAWFILE " + " ".join(names),
    ])
    folder, tag, _ = run_deck("powerdown", "loop blocks power-down bench", body, control,
                              ["divider", "loop_filter", "pulse_generator"])
    waves = rawfile.read(folder / f"{tag}.raw", names=names)
    t = waves["time"]
    t0, t1 = stop - 100e-9, stop
    vdd = spice.corner()["vdd"]
    return {
        "divider_na": measure.mean_current_ua(t, -waves["i(vsup_div)"], t0, t1) * 1e3,
        "pulse_na": measure.mean_current_ua(t, -waves["i(vsup_pulse)"], t0, t1) * 1e3,
        "filter_na": measure.mean_current_ua(t, -waves["i(vsup_filter)"], t0, t1) * 1e3,
        "vpre_error_mv": (float(waves["v(vpre)"][-1]) - vdd / 2) * 1e3,
        "xor_v": float(waves["v(xor)"][-1]),
    }


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

BENCHES = {
    "powerdown": powerdown,
    "pulse": pulse,
    "divider_start": divider_start,
    "divider_held": divider_held,
    "divider_recovery": divider_recovery,
    "divider_range": divider_range,
    "divider_phase": divider_phase,
    "filter_ac": filter_ac,
    "filter_tran": filter_tran,
}


def main():
    parser = argparse.ArgumentParser(description="loop block benches")
    parser.add_argument("benches", nargs="*", default=list(BENCHES))
    args = parser.parse_args()
    print(f"* corner {spice.corner()['name']}")
    for name in args.benches:
        report(name, BENCHES[name]())


if __name__ == "__main__":
    main()
