#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# filter.py  Loop filter response and ripple at lock
# ----------------------------------------------------------------------------
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches.blocks.loop_blocks import (REF_FREQUENCY, REF_PERIOD, RING_PERIOD, driver,  # noqa: E402
                                        inverter, pulse_source, step_source, tone, vctrl_load,
                                        window_mean)
from wadil import bench, measure, rawfile, spice  # noqa: E402

BLOCKS = ["divider", "loop_filter", "ring_bias"]

# Transfer points from R1's input to vctrl
AC_POINTS = {"100k": 1e5, "300k": 3e5, "1m": 1e6, "3m": 3e6, "10m": 1e7,
             "ref": REF_FREQUENCY, "ref2": 2 * REF_FREQUENCY}
NULL_SPAN = (10e6, 40e6)

# The phase turns by 180 degrees through the null, so none is reported beyond it
PHASE_FREE = ("ref", "ref2")

# Ripple run
CLOSE_AT      = 300e-9
SETTLE_CYCLES = 16
RIPPLE_CYCLES = 8
MAX_STEP      = 50e-12

# The divider's output rises about this long after the clock edge that makes
# it (divider block bench, tt). The reference is placed a quarter of its
# period ahead of that edge, so the XOR average sits near vpre.
DIV_DELAY     = 0.35e-9

FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)(?:\s+at\s*=\s*([-+0-9.eE]+))?", re.MULTILINE)


# ============================================================================
# Common parts
# ============================================================================
def run(name, body, control):
    """One deck. The operating point goes straight to gmin stepping
    (noopiter), because with ring_bias on vctrl the plain Newton start can
    give NaN at the slow corner."""
    folder = spice.workdir("filter")
    tag = f"{name}_{spice.corner()['name']}"
    control = "option noopiter\n" + control.replace("RAWFILE", f"{tag}.raw")
    text = spice.deck(f"loop filter {name} bench", body, control, blocks=BLOCKS)
    return folder, tag, spice.run(text, folder, tag)


def measured(log, names):
    """Values of .meas lines, raising on any that ngspice did not print."""
    found = {match[0]: (float(match[1]), float(match[2]) if match[2] else None)
             for match in FIGURE.findall(log)}
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasurementError(f"measurements missing from the log: {', '.join(missing)}")
    return found


# ============================================================================
# Transfer
# ============================================================================
def transfer(points=None):
    """Small-signal response from R1's input (after the loop switch) to vctrl.

    It is taken from R1's input because the switch only ever passes a rail,
    while at the mid-rail bias of this analysis it would add far more
    resistance than it does in operation.
    """
    points = points or AC_POINTS
    body = "\n".join([
        "vsup vdd 0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        "vclose sclose 0 {vdd}",
        "rclose sclose close 1k",
        "vpre spre 0 {vdd/2}",
        "rpre spre vpre 2.2meg",
        "vxor sxor 0 dc {vdd/2} ac 1",
        "rxor sxor xor 2k",
        "xw_xor xor 0 cparasitic c=6f",
        "xdut xor vctrl vpre close vdd 0 loop_filter",
        vctrl_load(),
    ])
    lines = [
        "option method=gear reltol=1e-4",
        "ac dec 400 30k 100meg",
        "let ratio = v(vctrl) / v(xdut.r1in)",
        "let gain = db(ratio)",
        "let phase = 180 / pi * cph(ratio)",
        "let drop = gain - gain[0]",
    ]
    names = []
    for label, frequency in points.items():
        lines.append(f"meas ac mag_{label} find gain at={frequency:.6e}")
        lines.append(f"meas ac phase_{label} find phase at={frequency:.6e}")
        names += [f"mag_{label}", f"phase_{label}"]
    # the divider to mid-supply passes only part of R1's input, so the pole is
    # taken 3 dB under the gain at the lowest frequency
    lines.append("meas ac pole_hz when drop=-3.0103 fall=1")
    lines.append(f"meas ac null_db min gain from={NULL_SPAN[0]:.4e} to={NULL_SPAN[1]:.4e}")
    names += ["pole_hz", "null_db"]
    _, _, log = run("transfer", body, "\n".join(lines))
    found = measured(log, names)

    null_db, null_hz = found["null_db"]
    if null_hz is None:
        raise measure.MeasurementError("the null measurement gave no frequency")
    if not NULL_SPAN[0] < null_hz < NULL_SPAN[1]:
        raise measure.MeasurementError(f"null at {null_hz / 1e6:.2f} MHz lies on the edge of the search span")
    values = {}
    for label in points:
        values[f"mag_db_{label}"] = found[f"mag_{label}"][0]
        if label not in PHASE_FREE:
            values[f"phase_deg_{label}"] = found[f"phase_{label}"][0]
    values["pole_mhz"] = found["pole_hz"][0] / 1e6
    values["null_mhz"] = null_hz / 1e6
    values["null_db"] = null_db
    return values


# ============================================================================
# Ripple at lock
# ============================================================================
def ripple(settle_cycles=SETTLE_CYCLES, ripple_cycles=RIPPLE_CYCLES):
    """Precharge, then the divider and XOR running at the locked phase into the filter."""
    stop = CLOSE_AT + (settle_cycles + ripple_cycles) * REF_PERIOD

    # clock rising edges at (k + 0.5) ring periods, release in a low phase
    first_clock = CLOSE_AT + 0.25 * RING_PERIOD
    first_div = first_clock + RING_PERIOD + DIV_DELAY
    ref_delay = first_div - REF_PERIOD / 4
    ref_delay -= REF_PERIOD * np.floor(ref_delay / REF_PERIOD)

    body = "\n".join([
        "vsup vdd 0 {vdd}",
        "vdrv vdrv 0 {vdd}",

        # vpre from the stiff search divider, as the loop closes after a search
        "vpre spre 0 {vdd/2}",
        "rpre spre vpre 25k",

        f"vclk sclk 0 pulse(0 {{vdd}} {first_clock - 4 * RING_PERIOD:.6e} 100p 100p "
        f"{RING_PERIOD / 2 - 100e-12:.6e} {RING_PERIOD:.6e})",
        driver("clk", "clk", "sclk", wn=0.3, wp=0.6),
        "xw_clk clk 0 cparasitic c=3f",
        pulse_source("ref", ref_delay, REF_PERIOD / 2, REF_PERIOD),
        driver("ref", "ref", "sref", wn=1.0, wp=2.0),
        "xw_ref ref 0 cparasitic c=12f",

        # the glue releases the divider and closes the loop on one edge
        step_source("close", CLOSE_AT),
        driver("close", "close", "sclose"),
        "xw_close close 0 cparasitic c=15f",
        step_source("rst", CLOSE_AT, rising=False),
        driver("rst", "rst", "srst"),
        "xw_rst rst 0 cparasitic c=10f",

        "xdiv clk rst ref div xor vdd 0 divider",
        inverter("div_load", "div_next", "div", 0.3, 0.6),
        "xw_xor xor 0 cparasitic c=6f",
        "xdut xor vctrl vpre close vdd 0 loop_filter",
        vctrl_load(),
    ])
    names = ["v(vctrl)", "v(xdut.node1)", "v(xdut.r1in)", "v(xdut.low)", "v(vpre)"]
    control = "\n".join([
        "option method=gear reltol=1e-4",
        "save " + " ".join(names),
        f"tran 20p {stop:.6e} 0 {MAX_STEP:.3e} uic",
        "set filetype=binary",
        "write RAWFILE " + " ".join(names),
    ])
    folder, tag, _ = run("ripple", body, control)
    waves = rawfile.read(folder / f"{tag}.raw", names=names)
    t = waves["time"]
    vdd = spice.corner()["vdd"]

    # precharge: last entry of every held node into 1 % of vdd/2
    target = vdd / 2
    settle = 0.0
    before = t < CLOSE_AT
    for name in names[:4]:
        error = np.abs(waves[name][before] - target)
        outside = np.nonzero(error > 0.01 * target)[0]
        if outside.size == 0:
            continue
        if outside[-1] == error.size - 1:
            raise measure.MeasurementError(f"{name} is not precharged by the time the loop closes")
        settle = max(settle, t[before][outside[-1] + 1])

    # ripple over whole reference periods at the end
    t1 = stop
    t0 = stop - ripple_cycles * REF_PERIOD
    vctrl = waves["v(vctrl)"]
    r1in = waves["v(xdut.r1in)"]
    inside = (t >= t0) & (t <= t1)
    values = {
        "precharge_ns": settle * 1e9,
        "vctrl_mean_v": window_mean(t, vctrl, t0, t1),
        "vctrl_offset_mv": (window_mean(t, vctrl, t0, t1) - window_mean(t, waves["v(vpre)"], t0, t1)) * 1e3,
        "ripple_pp_mv": float(np.ptp(vctrl[inside]) * 1e3),
        "ripple_ref_mv": tone(t, vctrl, REF_FREQUENCY, t0, t1) * 1e3,
        "ripple_ref2_mv": tone(t, vctrl, 2 * REF_FREQUENCY, t0, t1) * 1e3,
        "xor_ref_mv": tone(t, r1in, REF_FREQUENCY, t0, t1) * 1e3,
        "xor_ref2_mv": tone(t, r1in, 2 * REF_FREQUENCY, t0, t1) * 1e3,
    }
    return values


# ============================================================================
# Main
# ============================================================================
def main():
    values = {}
    values.update(transfer())
    values.update(ripple())
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench.run("filter", main)
