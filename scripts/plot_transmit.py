#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_transmit.py  Datasheet plots from one transmit run
# ----------------------------------------------------------------------------
"""Usage: plot_transmit.py RUN_FOLDER OUT.png LABEL"""
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import transmit  # noqa: E402
from wadil import measure, rawfile  # noqa: E402


def main(folder, target, label):
    data = rawfile.read(pathlib.Path(folder) / "transmit.raw")
    time = data["time"]
    vdd = data["v(pd)"].max()
    release = measure.crossings(time, data["v(pd)"], vdd / 2, rising=False)
    release = release[release > transmit.RELEASE - 10e-9][0]

    figure, axes = plt.subplots(4, 1, figsize=(8, 10))

    # ring start
    window = (time > release - 20e-9) & (time < release + 80e-9)
    axes[0].plot((time[window] - release) * 1e9, data["v(xtop.p0)"][window], lw=0.8)
    axes[0].set_xlabel("time from pd release (ns)")
    axes[0].set_ylabel("V")
    axes[0].legend(["ring node p0"], loc="upper right")

    # averaged ring period
    edges = measure.crossings(time, data["v(xtop.p0)"], vdd / 2)
    edges = edges[(edges > release) & (edges < transmit.DATA_START)]
    averaged = (edges[5:] - edges[:-5]) / 5
    error = (averaged / (transmit.REF_PERIOD / 5) - 1) * 100
    axes[1].plot((edges[5:] - release) * 1e6, error, lw=0.8)
    axes[1].axhline(0.05, color="grey", lw=0.5)
    axes[1].axhline(-0.05, color="grey", lw=0.5)
    axes[1].set_ylim(-3, 3)
    axes[1].set_xlabel("time from pd release (us)")
    axes[1].set_ylabel("period error (%)")

    # control voltage
    axes[2].plot(time * 1e6, data["v(xtop.vctrl)"], lw=0.8)
    axes[2].set_xlabel("time (us)")
    axes[2].set_ylabel("vctrl (V)")

    # load envelope
    window = time > transmit.DATA_START - 100e-9
    axes[3].plot(time[window] * 1e6, data["v(load)"][window], lw=0.3)
    axes[3].set_xlabel("time (us)")
    axes[3].set_ylabel("load (V)")

    figure.suptitle(f"Transmit bench, {label}")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
