#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# search.py  Whole-circuit band search from reset
# ----------------------------------------------------------------------------
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import reach, transmit  # noqa: E402
from wadil import bench, measure, spice  # noqa: E402

# ============================================================================
# Timeline
# ============================================================================
REF_PERIOD    = transmit.REF_PERIOD
RELEASE       = 100e-9
# search must be low for a reference cycle after pd falls, then high for one
SEARCH_START  = 180e-9
SEARCH_WIDTH  = 150e-9
# synchroniser, settle, six windows of clear, release, count and read, and the park
SEARCH_CYCLES = 3 + 8 + 6 * 19 + 2
STOP          = SEARCH_START + (SEARCH_CYCLES + 5) * REF_PERIOD

# The search only counts ring cycles against steps of up to 3 % with the
# divider held, so it needs no 20 ps limit. At 150 ps the step control
# rejected 29 % of its steps at the ring edges and ran 30 % slower than at
# 60 ps (800 ns of this bench at tt).
MAX_STEP      = 60e-12

CODE_LINES    = [f"v(code_l{bit})" for bit in range(4, -1, -1)]
SAVED         = CODE_LINES + ["v(window_l)", "v(searching_l)", "v(xtop.p0)", "v(pd)"]


def body(vdd):
    return transmit.body(vdd, release=RELEASE, data=False, search=(SEARCH_START, SEARCH_WIDTH))


def control():
    return transmit.control(SAVED, STOP, MAX_STEP, "search")


def code_at(data, vdd, index):
    return sum(1 << (4 - n) for n, name in enumerate(CODE_LINES) if data[name][index] > vdd / 2)


def kept_code(data, vdd):
    """The code on the bank after the search, which must have started and ended."""
    searching = data["v(searching_l)"] > vdd / 2
    if not searching.any():
        raise measure.MeasurementError("the search never started")
    if searching[-1]:
        raise measure.MeasurementError("the search had not ended when the run stopped")
    return code_at(data, vdd, len(data["time"]) - 1)


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.workdir("search")

    expected, _, _ = reach.pick_code(vdd, folder)
    log, data = transmit.whole_circuit_run(folder, "search", "Wadil band search bench",
                                           body(vdd), control(), SAVED)
    time = data["time"]

    found = kept_code(data, vdd)

    # Ring frequency at vpre in the last window that counted the kept code
    opens = measure.crossings(time, data["v(window_l)"], vdd / 2)
    closes = measure.crossings(time, data["v(window_l)"], vdd / 2, rising=False)
    windows = [(start, closes[closes > start][0]) for start in opens if np.any(closes > start)]
    counted = [(start, stop) for start, stop in windows
               if code_at(data, vdd, np.searchsorted(time, 0.5 * (start + stop))) == found]
    if not counted:
        raise measure.MeasurementError(f"no search window counted the kept code {found}")
    start, stop = counted[-1]
    frequency = measure.ring_frequency(time, data["v(xtop.p0)"], start, stop)
    residual = (frequency / (5 / REF_PERIOD) - 1) * 100

    print(f"search_code = {found}")
    print(f"search_residual_pct = {residual:.4g}")
    print(f"code_offset = {found - expected}")
    print(f"windows = {len(windows)}")
    transmit.print_analysis_time(log)


if __name__ == "__main__":
    bench.run("search", main)
