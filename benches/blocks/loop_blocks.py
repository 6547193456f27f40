#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_blocks.py  Divider, pulse generator and power-down benches
# ----------------------------------------------------------------------------
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from wadil import measure, rawfile, spice

RING_FREQUENCY = 101.65e6
REF_FREQUENCY  = RING_FREQUENCY / 5
RING_PERIOD    = 1 / RING_FREQUENCY
REF_PERIOD     = 1 / REF_FREQUENCY

# Gates that ring_bias drives in each of the nine cells, by the cell's device
CELL_GATES     = {"nbias": ("n", "xfixed"), "fine": ("n", "xfine"), "pbias": ("p", "xstarve")}
CELL_COUNT     = 9
BIAS_WIRE      = "10f"
VCTRL_WIRE     = "8f"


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


def vctrl_load(node="vctrl", vpre="vpre", supply="vdrv"):
    """ring_bias on vctrl, its outputs loaded by the nine cells' starving gates."""
    lines = [
        "vrun_bias srun_bias 0 {vdd}",
        "rrun_bias srun_bias run_bias 1k",
        f"xbias {node} {vpre} run_bias nbias pbias fine {supply} 0 ring_bias",
        f"xw_vctrl {node} 0 cparasitic c={VCTRL_WIRE}",
    ]
    # One device of the nine cells' total width for each net, the same gate
    # area at a ninth of the cost.
    sizes = spice.device_sizes("ring_cell")
    for net, (kind, device) in CELL_GATES.items():
        w, l = sizes[device]
        if kind == "n":
            lines.append(nmos(f"load_{net}", "0", net, "0", "0", CELL_COUNT * w, l))
        else:
            lines.append(pmos(f"load_{net}", supply, net, supply, supply, CELL_COUNT * w, l))
        lines.append(f"xw_{net} {net} 0 cparasitic c={BIAS_WIRE}")
    return "\n".join(lines)


def report(prefix, values):
    for name, value in values.items():
        print(f"{prefix}_{name} = {value:.6g}")


def run_deck(name, title, body, control, blocks):
    """Run one deck, its raw file named after the bench and corner.

    The operating point goes straight to gmin stepping (noopiter), because
    with ring_bias on vctrl the plain Newton start gives NaN at the slow
    corner and the run stops.
    """
    folder = spice.workdir("loop")
    tag = f"{name}_{spice.corner()['name']}"
    control = "option noopiter\n" + control.replace("RAWFILE", f"{tag}.raw")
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
# Divider
# ----------------------------------------------------------------------------

def divider_body(clk_source, ref_source, rst_source):
    return "\n".join([
        "vsup vdd 0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        "vpre spre 0 {vdd/2}",
        "rpre spre vpre 2.2meg",
        clk_source,
        driver("clk", "clk", "sclk", wn=0.3, wp=0.6),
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


def divider_periods(div_rise, div_fall, period, name):
    """Ring cycles and duty of every whole divider period."""
    counts, duties = [], []
    for start, end in zip(div_rise[:-1], div_rise[1:]):
        falls = div_fall[(div_fall > start) & (div_fall < end)]
        if falls.size != 1:
            raise measure.MeasurementError(f"{name}: {falls.size} falling div edges in one period")
        counts.append(int(round((end - start) / period)))
        duties.append((falls[0] - start) / (end - start))
    if len(counts) < 3:
        raise measure.MeasurementError(f"{name}: only {len(counts)} whole divider periods")
    return np.array(counts), np.array(duties)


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

    # ref leads the first div edge by a quarter of its period, the locked phase
    ref_period = 5 * period
    ref_delay = (first_edge + period) - ref_period / 4
    ref_delay -= ref_period * np.floor(ref_delay / ref_period)
    ref = pulse_source("ref", ref_delay, ref_period / 2, ref_period)
    rst = step_source("rst", release - 100e-12, rising=False)
    body = divider_body(clk, ref, rst)
    names = ["v(clk)", "v(rst)", "v(div)", "v(xdut.q1)", "v(xdut.q2)", "v(xdut.q3)", "v(xor)",
             "v(xfilter.r1in)", "i(vsup)"]
    control = "\n".join([
        "option method=gear reltol=1e-4",
        f"tran 10p {stop:.6e} 0 50p",
        "set filetype=binary",
        "write RAWFILE " + " ".join(names),
    ])
    tag = f"divider_start_{ratio:g}{'_held' if held else ''}_{lead:g}"
    folder, tag, _ = run_deck(tag, "divider start bench", body, control, ["divider", "loop_filter", "ring_bias"])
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
    first = int(np.count_nonzero(clk_edges < div_rise[0]))
    counts, duties = divider_periods(div_rise, div_fall, period, tag)
    values = {
        "state_before_release": int(state, 2),
        "div_edges_in_reset": int(early.size),
        "edges_to_first_div": first,
        "first_div_delay_ns": (div_rise[0] - clk_edges[first - 1]) * 1e9,
        "rst_to_clk_ps": (clk_edges[0] - rst_fall) * 1e12,
        "division_min": int(counts.min()),
        "division_max": int(counts.max()),
        "duty": float(np.mean(duties)),
        "duty_first": float(duties[0]),
        "duty_error_max_pct": float(np.max(np.abs(duties - 0.5)) * 100),
    }

    # XOR content at R1 over the last four reference periods
    if ratio == 1.0 and not held and lead == 0.25:
        t1 = stop
        t0 = t1 - 4 * ref_period
        r1in = waves["v(xfilter.r1in)"]
        values["xor_mean_v"] = window_mean(t, r1in, t0, t1)
        values["xor_ref_mv"] = tone(t, r1in, 1 / ref_period, t0, t1) * 1e3
        values["xor_ref2_mv"] = tone(t, r1in, 2 / ref_period, t0, t1) * 1e3
        values["xor_ref_over_vdd"] = values["xor_ref_mv"] / 1e3 / vdd
        values["xor_ref2_over_vdd"] = values["xor_ref2_mv"] / 1e3 / vdd
        values["supply_ua"] = measure.mean_current_ua(t, -waves["i(vsup)"], t1 - 2 * ref_period, t1)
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
                            ["divider", "loop_filter", "ring_bias"])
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

# Cell 0 of the ring as the pulse generator's load, held static
INJECTION_LOAD = "xcell 0 cell cell_tap 0 0 0 0 vdrv inj 0 0 0 0 0 vdrv 0 ring_cell"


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
        INJECTION_LOAD,
        "xw_inj inj 0 cparasitic c=5f",
    ])
    names = ["v(ref)", "v(en)", "v(inj)", "v(xdut.edge)", "i(vsup)"]
    control = "\n".join([
        "option method=gear reltol=1e-4",
        f"tran 5p {stop:.6e} 0 20p",
        "set filetype=binary",
        "write RAWFILE " + " ".join(names),
    ])
    folder, tag, _ = run_deck("pulse", "pulse generator bench", body, control, ["pulse_generator", "ring_cell"])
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
    count = min(inj_rise.size, inj_fall.size)
    widths = inj_fall[:count] - inj_rise[:count]
    centres = 0.5 * (inj_fall[:count] + inj_rise[:count])
    delays = [centre - ref_rise[ref_rise < centre][-1] for centre in centres]
    edge_rise = measure.crossings(t, waves["v(xdut.edge)"], half)
    edge_delays = [edge - ref_rise[ref_rise < edge][-1] for edge in edge_rise if np.any(ref_rise < edge)]
    t0 = ref_rise[-2]
    t1 = ref_rise[-1]
    return {
        "pulses_before_enable": int(np.count_nonzero(inj_rise < en_at)),
        "inj_peak_disabled_v": float(inj[before].max()),
        "pulses_enabled": int(inj_rise.size),
        "width_ps": float(np.mean(widths) * 1e12),
        "inj_peak_v": float(inj[~before].max()),
        "alignment_ns": float(np.mean(delays) * 1e9),
        "alignment_delay_ps": float(np.mean(edge_delays) * 1e12),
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
        INJECTION_LOAD,
    ])
    names = ["i(vsup_div)", "i(vsup_pulse)", "i(vsup_filter)", "v(vpre)", "v(xor)"]
    control = "\n".join([
        "option method=gear reltol=1e-4",
        f"tran 1n {stop:.6e} 0 5n",
        "set filetype=binary",
        "write RAWFILE " + " ".join(names),
    ])
    folder, tag, _ = run_deck("powerdown", "loop blocks power-down bench", body, control,
                              ["divider", "loop_filter", "pulse_generator", "ring_bias", "ring_cell"])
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
