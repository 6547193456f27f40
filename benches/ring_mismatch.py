#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring_mismatch.py  Branch pulse spacing of the ring and combiner
# ----------------------------------------------------------------------------
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import reach  # noqa: E402
from wadil import bench, measure, rawfile, spice  # noqa: E402

STAGES     = 9
RELEASE    = 5e-9
SETTLE     = 70e-9
CYCLES     = 6
MAX_STEP   = 20e-12
STOP       = SETTLE + (CYCLES + 0.5) / (reach.TARGET_MHZ * 1e6)

# Branch k opens on the rise of phase k, so the pulses follow in the order
# 0, 2, 4, 6, 8, 1, 3, 5, 7, one carrier period apart.
SLOTS = {branch: (branch // 2 if branch % 2 == 0 else (branch + STAGES) // 2) for branch in range(STAGES)}
GATES = [f"v(xdut.g{k})" for k in range(STAGES)]


# ============================================================================
# Bench body
# ============================================================================
def ring_and_combiner(vdd, code, den_source, temp=None, vctrl_fraction=0.5):
    """Ring, its bias and the combiner into the board, vctrl held at a
    fraction of vdd (half unless given)."""
    lines = [] if temp is None else [f".temp {temp}"]
    lines += [
        f"vring  vring    0 {vdd}",
        f"vsup   vsup     0 {vdd}",
        f"vcoil  vcoil    0 {vdd}",
        f"vload  vload    0 {vdd}",
        f"vctl   vctl_src 0 {vctrl_fraction * vdd:.4f}",
        "rctl   vctl_src vctrl 10k",
        f"vpre   vpre_src 0 {0.5 * vdd:.4f}",
        "rpre   vpre_src vpre 100k",
        f"vrun   run_src  0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 100e-12:.4e} {vdd})",
        "rrun   run_src  run 500",
        "rinj   inj      0 1k",
        f"vden   den_src  0 {den_source}",
        "rden   den_src  den 1k",
    ]
    for bit in range(5):
        lines.append(f"vc{bit}    c{bit}_src   0 {vdd if (code >> bit) & 1 else 0}")
        lines.append(f"rc{bit}    c{bit}_src   c{bit} 1k")
    phases = " ".join(f"p{k}" for k in range(STAGES))
    lines += [
        "",
        "xbias  vctrl vpre run nbias pbias fine vring 0 ring_bias",
        f"xring  nbias pbias fine run inj c4 c3 c2 c1 c0 {phases} tap0 tap2 vring 0 ring",
        f"xdut   {phases} den run rf nbias vsup 0 combiner",
        "xboard rf load vcoil 0 board",
    ]
    text = "\n".join(lines) + "\n"

    # Divider and search counter inputs on the two outside taps
    for tap in ("tap0", "tap2"):
        text += reach.LOAD_INVERTER.format(k=tap, node=tap)
    return text


def run_deck(folder, name, title, body, saved, stop):
    control = "\n".join([
        "option method=gear reltol=1e-3",
        f"save {' '.join(saved)}",
        f"tran 10p {stop:.6e} 0 {MAX_STEP:.3e}",
        "set filetype=binary",
        f"write {name}.raw",
    ])
    text = spice.deck(title, body, control, blocks=["ring_cell", "ring_bias", "combiner"],
                      includes=["spice/ring.sp", "benches/board.sp"])
    spice.run(text, folder, name)
    return rawfile.read(folder / f"{name}.raw", names=saved)


# ============================================================================
# Branch windows
# ============================================================================
def branch_windows(time, gates, vdd, t0, t1):
    """Start and end (s) of each both-high window of adjacent gates, per branch."""
    if len(gates) != STAGES:
        raise measure.MeasurementError(f"expected {STAGES} gate waves, got {len(gates)}")
    rises = [measure.crossings(time, wave, 0.5 * vdd, rising=True) for wave in gates]
    falls = [measure.crossings(time, wave, 0.5 * vdd, rising=False) for wave in gates]

    windows = []
    for k in range(STAGES):
        following = falls[(k + 1) % STAGES]
        starts = rises[k][(rises[k] >= t0) & (rises[k] <= t1)]
        starts = starts[starts < following[-1]]
        if starts.size < 2:
            raise measure.MeasurementError(f"branch {k}: fewer than two windows in [{t0:g}, {t1:g}]")
        ends = following[np.searchsorted(following, starts)]
        windows.append((starts, ends))
    return windows


def window_widths(windows, period):
    """Mean width (s) of each branch's window, checked against the carrier period."""
    widths = np.array([np.mean(ends - starts) for starts, ends in windows])
    carrier = period / STAGES
    if np.any(widths < 0.1 * carrier) or np.any(widths > 0.9 * carrier):
        raise measure.MeasurementError(f"window widths {widths * 1e12} ps do not fit "
                                       f"a {carrier * 1e12:.0f} ps carrier")
    return widths


def pulse_offsets(windows):
    """Ring period and each branch's pulse centre against an even grid (s)."""
    centres = [0.5 * (starts + ends) for starts, ends in windows]
    period = np.mean([np.mean(np.diff(c)) for c in centres])
    anchor = centres[0][0]

    offsets = np.empty(STAGES)
    for k, c in enumerate(centres):
        ideal = anchor + SLOTS[k] * period / STAGES
        turns = np.round((c - ideal) / period)
        error = c - ideal - turns * period
        worst = np.max(np.abs(error))
        if worst > period / (4 * STAGES):
            raise measure.MeasurementError(f"branch {k}: pulse {worst * 1e12:.0f} ps from its place, "
                                           "the phases are not in ring order")
        offsets[k] = np.mean(error)
    return period, offsets - offsets.mean()


def spacing_errors(offsets):
    """Deviation of each pulse spacing from a ninth of the ring period, in time order."""
    ordered = np.array([offsets[k] for k in sorted(SLOTS, key=SLOTS.get)])
    return np.roll(ordered, -1) - ordered


# ============================================================================
# Run and measure
# ============================================================================
def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.workdir("ring_mismatch")
    code, _, _ = reach.pick_code(vdd, folder)

    waves = run_deck(folder, "mismatch", "Ring and combiner pulse spacing",
                     ring_and_combiner(vdd, code, f"{vdd}"), GATES, STOP)
    windows = branch_windows(waves["time"], [waves[g] for g in GATES], vdd, SETTLE, STOP)
    period, offsets = pulse_offsets(windows)
    widths = window_widths(windows, period)
    errors = spacing_errors(offsets)

    print(f"ring_code = {code}")
    print(f"ring_mhz = {1e-6 / period:.5f}")
    print(f"window_mean_ps = {widths.mean() * 1e12:.2f}")
    for k in sorted(SLOTS, key=SLOTS.get):
        print(f"pulse_offset_{k}_ps = {offsets[k] * 1e12:.3f}")
    print(f"spacing_std_ps = {np.std(errors) * 1e12:.3f}")
    print(f"spacing_max_dev_ps = {np.max(np.abs(errors)) * 1e12:.3f}")


if __name__ == "__main__":
    bench.run("ring_mismatch", main)
