#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_datasheet.py  Datasheet plots from the benches' own runs
# ----------------------------------------------------------------------------
"""Usage:
    plot_datasheet.py wakeup    TRANSMIT_RUN_FOLDER   OUT.png LABEL
    plot_datasheet.py spectrum  TRANSMIT_RUN_FOLDER   OUT.png LABEL
    plot_datasheet.py tuning    WORK_FOLDER           OUT.png LABEL
    plot_datasheet.py noise     RING_NOISE_RUN_FOLDER OUT.png LABEL
    plot_datasheet.py drift     WORK_FOLDER
    plot_datasheet.py precharge WORK_FOLDER

wakeup and spectrum read transmit.raw from a transmit run. tuning runs the
reach bench's simulations at the corner in $SIGNOFF_CORNER (tt by default),
on the netlist in $SIGNOFF_NETLIST when it is set, and drift prints the ring's
drift at the searched code with supply and temperature from the same runs.
noise reads ring_noise.csv from a ring_noise run. precharge prints the time
that the power-down vpre divider takes to charge the loop filter from
power-on. LABEL names the run.
"""
import os
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import reach, transmit  # noqa: E402
from wadil import measure, model, rawfile, spice  # noqa: E402

SIZE = (8, 5)
DPI  = 100

TUNING_FRACTIONS = [0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75]
TUNING_CODES     = [0, 8, 24, 31]
SPECTRUM_SPAN    = 160e6
SPECTRUM_PADDING = 8


def transmit_run(folder):
    data = rawfile.read(pathlib.Path(folder) / "transmit.raw")
    vdd = data["v(pd)"].max()
    release = measure.crossings(data["time"], data["v(pd)"], vdd / 2, rising=False)[0]
    return data, vdd, release


def save(figure, target, label):
    figure.text(0.99, 0.01, f"scripts/plot_datasheet.py, {label}", ha="right", va="bottom",
                fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


# ============================================================================
# Wake-up
# ============================================================================
def wakeup(folder, target, label):
    data, vdd, release = transmit_run(folder)
    time = data["time"]
    awake = time <= transmit.DATA_START

    # Ring period averaged over one reference cycle, as the wake-up figure reads it
    edges = measure.crossings(time[awake], data["v(xtop.p0)"][awake], vdd / 2)
    edges = edges[edges > release]
    averaged = (edges[5:] - edges[:-5]) / 5
    error = (averaged / (transmit.REF_PERIOD / model.RATIO) - 1) * 100
    settled = measure.wakeup_time(time[awake], data["v(xtop.p0)"][awake], release, transmit.REF_PERIOD)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    upper.plot((edges[5:] - release) * 1e6, error, lw=0.8)
    for level in (-0.05, 0.05):
        upper.axhline(level, color="grey", lw=0.6, ls="--")
    upper.axvline(settled * 1e6, color="tab:red", lw=0.8)
    upper.text(settled * 1e6, 0.9, f" wake-up {settled * 1e6:.2f} us", color="tab:red", fontsize=8, va="top")
    upper.set_ylim(-1, 1)
    upper.set_ylabel("period error (%)")
    upper.set_title("Ring period averaged over one reference cycle, band +-0.05 %", fontsize=9)

    shown = (time >= release - 0.1e-6) & awake
    lower.plot((time[shown] - release) * 1e6, data["v(xtop.vctrl)"][shown], lw=0.6)
    lower.axhline(vdd / 2, color="grey", lw=0.6, ls="--")
    lower.set_xlabel("time from release (us)")
    lower.set_ylabel("vctrl (V)")
    save(figure, target, label)
    print(f"wakeup_us = {settled * 1e6:.4g}")


# ============================================================================
# Carrier spectrum
# ============================================================================
def spectrum(folder, target, label):
    data, _, _ = transmit_run(folder)
    first = transmit.DATA_START + 20e-9
    last = transmit.DATA_START + 2 * transmit.BIT_TIME - 5e-9

    # Same window and Blackman-Harris weighting as the sideband measurement
    inside = (data["time"] >= first) & (data["time"] <= last)
    step = float(np.median(np.diff(data["time"][inside])))
    grid = np.linspace(first, last, int(np.ceil((last - first) / step)) + 1)
    samples = np.interp(grid, data["time"], data["v(load)"])
    samples -= samples.mean()
    angle = 2 * np.pi * np.arange(grid.size) / (grid.size - 1)
    a0, a1, a2, a3 = measure.BLACKMAN_HARRIS
    weighted = samples * (a0 - a1 * np.cos(angle) + a2 * np.cos(2 * angle) - a3 * np.cos(3 * angle))

    size = SPECTRUM_PADDING * grid.size
    amplitude = np.abs(np.fft.rfft(weighted, size))
    frequency = np.fft.rfftfreq(size, grid[1] - grid[0])
    carrier = measure.ring_frequency(data["time"], data["v(load)"], first, last)
    level = 20 * np.log10(amplitude / np.max(amplitude))
    shown = np.abs(frequency - carrier) <= SPECTRUM_SPAN

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot((frequency[shown] - carrier) / 1e6, level[shown], lw=0.7)
    for offset in transmit.OFFSETS:
        for side in (-1, 1):
            axes.axvline(side * offset / 1e6, color="grey", lw=0.5, ls="--")
    axes.set_ylim(-110, 5)
    axes.set_xlabel(f"offset from the carrier at {carrier / 1e6:.3f} MHz (MHz)")
    axes.set_ylabel("dBc (Blackman-Harris, 1.5 MHz bins)")
    axes.set_title("Carrier over the two leading ones, 667 ns window; "
                   "lines at +-20.33, +-40.66 and +-101.65 MHz", fontsize=9)
    save(figure, target, label)
    print(f"carrier_mhz = {carrier / 1e6:.6g}")


# ============================================================================
# Tuning curve
# ============================================================================
def tuning(folder, target, label):
    vdd = spice.corner()["vdd"]
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    code, _, _ = reach.pick_code(vdd, folder)

    curves = {}
    for shown in sorted(set(TUNING_CODES) | {code}):
        name = f"tune{shown}"
        time, p0, supply, _, _, segments, _ = reach.simulate(name, [shown], TUNING_FRACTIONS, vdd, folder)
        curves[shown] = [f for f, _ in reach.segment_figures(time, p0, supply, segments, vdd, name)]
    codes = list(range(32))
    time, p0, supply, _, _, segments, _ = reach.simulate("tunecodes", codes, [0.5], vdd, folder)
    bank = [f for f, _ in reach.segment_figures(time, p0, supply, segments, vdd, "tunecodes")]

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    for shown, frequencies in curves.items():
        left.plot(np.array(TUNING_FRACTIONS) * vdd, frequencies, marker=".", lw=0.8,
                  label=f"code {shown}" + (" (searched)" if shown == code else ""))
    left.axhline(reach.TARGET_MHZ, color="grey", lw=0.6, ls="--")
    left.set_xlabel("vctrl (V)")
    left.set_ylabel("free-running ring frequency (MHz)")
    left.legend(fontsize=7)

    right.plot(codes, bank, marker=".", lw=0.8)
    right.plot([code], [bank[code]], marker="o", color="tab:red", ls="none", label=f"searched code {code}")
    right.axhline(reach.TARGET_MHZ, color="grey", lw=0.6, ls="--")
    right.set_xlabel("bank code")
    right.set_ylabel(f"ring frequency at vctrl = {vdd / 2:.2f} V (MHz)")
    right.legend(fontsize=7)
    save(figure, target, label)
    print(f"tuning_code = {code}")
    print(f"tuning_code0_mhz = {bank[0]:.5g}")
    print(f"tuning_code31_mhz = {bank[31]:.5g}")


# ============================================================================
# Drift of the retained code
# ============================================================================
# The code is searched with vctrl at vpre, and vpre follows vdd / 2, so the
# ring is run at the searched code with vctrl at half of each supply.
DRIFT_SUPPLY = 0.02
DRIFT_TEMP   = 10.0


def ring_at(code, folder, name, vdd=None, temp=None):
    for key, value in (("SIGNOFF_VDD", vdd), ("SIGNOFF_TEMP", temp)):
        if value is None:
            os.environ.pop(key, None)
        else:
            os.environ[key] = f"{value:g}"
    vdd = spice.corner()["vdd"]
    time, p0, supply, _, _, segments, _ = reach.simulate(name, [code], [0.5], vdd, folder)
    return reach.segment_figures(time, p0, supply, segments, vdd, name)[0][0]


def drift(folder):
    corner = spice.corner()
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    code, measured, _ = reach.pick_code(corner["vdd"], folder)
    middle = measured[code]
    supply = [ring_at(code, folder, f"drift_v{sign}", vdd=corner["vdd"] + sign * DRIFT_SUPPLY)
              for sign in (-1, 1)]
    heat = [ring_at(code, folder, f"drift_t{sign}", temp=corner["temp"] + sign * DRIFT_TEMP)
            for sign in (-1, 1)]
    print(f"drift_code = {code}")
    print(f"drift_f_mhz = {middle:.6g}")
    print(f"drift_supply_pct_per_10mv = {(supply[1] - supply[0]) / middle * 100 / 4:.4g}")
    print(f"drift_temp_pct_per_10c = {(heat[1] - heat[0]) / middle * 100 / 2:.4g}")


# ============================================================================
# Phase noise estimate
# ============================================================================
def noise(folder, target, label):
    curves = np.genfromtxt(pathlib.Path(folder) / "ring_noise.csv", delimiter=",", names=True)
    figure, axes = plt.subplots(figsize=SIZE)
    for name, text in (("free_dbc", "free-running"), ("loop_dbc", "loop alone"),
                       ("injected_dbc", "loop and injection, settled pulse"),
                       ("steepest_dbc", "loop and injection, steepest slope")):
        axes.semilogx(curves["offset_hz"], curves[name], lw=0.9, label=text)
    axes.set_xlim(1e4, curves["offset_hz"][-1])
    axes.set_ylim(-120, -30)
    axes.set_xlabel("offset from the 914.85 MHz carrier (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz), estimate from .noise")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=8)
    save(figure, target, label)


# ============================================================================
# Loop-filter precharge from power-on
# ============================================================================
# The glue, loop filter and ring bias from zero supply with pd high, as after
# power-on when no search comes first
PRECHARGE_STOP = 30e-6
PRECHARGE_BAND = 0.01


def precharge(folder):
    vdd = spice.corner()["vdd"]
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    body = f"""
vsup   vdd 0 pwl(0 0 20n {vdd})
epd    pd_src 0 vdd 0 1
rpd    pd_src pd 1k
rrst   pd_src rst_n 1k
rref   ref 0 50
rdata  data 0 50
rsearch search 0 1k
vlow   low 0 0
rxor   xor 0 10k
rtap   tap_search 0 1meg
xglue  ref data pd search rst_n ready refl run close close_b den vpre tap_search c4 c3 c2 c1 c0
+ lclk ring_clk pd_l search_l rst_n_l low low low low low low low low low vdd_core vdd 0 glue
xloop  xor vctrl vpre close vdd 0 loop_filter
xbias  vctrl vpre run nbias pbias fine vdd 0 ring_bias
"""
    control = f"""option method=gear reltol=1e-4
tran 1n {PRECHARGE_STOP:.3e} 0 20n uic
wrdata precharge.txt v(vctrl)
"""
    text = spice.deck("Loop-filter precharge from power-on", body, control,
                      blocks=["glue", "loop_filter", "ring_bias"], kit_cells=True)
    spice.run(text, folder, "precharge")
    time, vctrl = np.loadtxt(folder / "precharge.txt", usecols=(0, 1), unpack=True)
    outside = np.nonzero(np.abs(vctrl / vctrl[-1] - 1) > PRECHARGE_BAND)[0]
    if outside.size == 0 or outside[-1] + 1 >= time.size:
        raise measure.MeasurementError("vctrl does not settle within the run")
    print(f"precharge_final_v = {vctrl[-1]:.4f}")
    print(f"precharge_us = {time[outside[-1] + 1] * 1e6:.3g}")


PLOTS = {"wakeup": wakeup, "spectrum": spectrum, "tuning": tuning, "noise": noise}

if __name__ == "__main__":
    os.environ.setdefault("SIGNOFF_CORNER", "tt")
    if len(sys.argv) == 3 and sys.argv[1] == "drift":
        drift(sys.argv[2])
    elif len(sys.argv) == 3 and sys.argv[1] == "precharge":
        precharge(sys.argv[2])
    elif len(sys.argv) == 5 and sys.argv[1] in PLOTS:
        PLOTS[sys.argv[1]](*sys.argv[2:])
    else:
        raise SystemExit(__doc__)
