#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# search_abort.py  Whole-circuit search aborted by pd, then wake-up
# ----------------------------------------------------------------------------
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import reach, search, transmit  # noqa: E402
from wadil import bench, measure, spice  # noqa: E402

# ============================================================================
# Timeline
# ============================================================================
REF_PERIOD   = transmit.REF_PERIOD
LOCK_LIMIT   = 3e-6

# pd rises in the middle of the second counting window, which opens on about
# the 35th reference edge and closes 16 edges later (1.73 to 2.52 us). Its
# trial code is 8 or 24, and the bench stops if that is the retained code.
ABORT        = 2.12e-6
HOLD         = 250e-9
WAKE         = ABORT + HOLD
STOP         = WAKE + LOCK_LIMIT + 100e-9

# Same step limit as the transmit bench, which the wake-up after release needs
MAX_STEP     = transmit.MAX_STEP

SAVED        = search.CODE_LINES + ["v(window_l)", "v(searching_l)", "v(ready)", "v(pd)",
                                    "v(xtop.p0)", "v(xtop.tap2)", "v(xtop.div)"]

# bank lines are read this long after a pd edge
SETTLED      = 20e-9


def body(vdd):
    return transmit.body(vdd, release=search.RELEASE, data=False,
                         search=(search.SEARCH_START, search.SEARCH_WIDTH),
                         pd_steps=[(ABORT, 1), (WAKE, 0)])


def control():
    return transmit.control(SAVED, STOP, MAX_STEP, "search_abort")


def codes(data, vdd):
    """The bank code at every time point."""
    return sum((data[name] > vdd / 2).astype(int) << (4 - n) for n, name in enumerate(search.CODE_LINES))


# ============================================================================
# Measurement
# ============================================================================
def main():
    vdd = spice.corner()["vdd"]
    folder = spice.workdir("search_abort")

    # The pick is the reset code, so the retained code is one the loop can lock on
    retained, _, _ = reach.pick_code(vdd, folder)
    log, data = transmit.whole_circuit_run(folder, "search_abort", "Wadil search abort bench",
                                           body(vdd), control(), SAVED,
                                           [f"-Pband_search.RESET_CODE={retained}"])
    time = data["time"]

    # pd edges of the abort and the wake
    rises = measure.crossings(time, data["v(pd)"], vdd / 2)
    falls = measure.crossings(time, data["v(pd)"], vdd / 2, rising=False)
    abort = rises[rises > search.RELEASE][0]
    wake = falls[falls > abort][0]
    before = int(time.searchsorted(abort)) - 1
    if not data["v(searching_l)"][before] > vdd / 2:
        raise measure.MeasurementError("the search was not running when pd rose")
    if not data["v(window_l)"][before] > vdd / 2:
        raise measure.MeasurementError("pd rose outside a counting window")
    opened = measure.crossings(time, data["v(window_l)"], vdd / 2)
    window = int(np.count_nonzero(opened < abort))

    # Bank code through the search, the abort and the wake
    code = codes(data, vdd)
    searching_code = int(code[before])
    abort_code = int(code[time.searchsorted(abort + SETTLED)])
    wake_code = int(code[-1])
    held = code[time >= abort + SETTLED]
    searching_after = bool((data["v(searching_l)"][time >= abort + SETTLED] > vdd / 2).any())
    ready_after = bool((data["v(ready)"][time >= abort + SETTLED] > vdd / 2).any())

    # Wake-up with the retained code
    awake = time >= wake
    wakeup = measure.wakeup_time(time[awake], data["v(xtop.p0)"][awake], wake, REF_PERIOD)
    divide_errors = measure.divide_errors(time, data["v(xtop.tap2)"], data["v(xtop.div)"],
                                          wake + REF_PERIOD, STOP)

    figures = [
        ("retained_code", retained),
        ("abort_us", abort * 1e6),
        ("abort_window", window),
        ("code_while_searching", searching_code),
        ("code_at_abort", abort_code),
        ("code_after_release", wake_code),
        ("searching_after_abort", int(searching_after)),
        ("ready_after_abort", int(ready_after)),
        ("wakeup_us", wakeup * 1e6),
        ("divide_errors", divide_errors),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    transmit.print_analysis_time(log)

    if searching_code == retained:
        raise measure.MeasurementError(f"the trial code at the abort is the retained code {retained}, "
                                       "so the bench cannot tell them apart")
    if np.any(held != retained):
        wrong = sorted(set(held[held != retained].tolist()))
        raise measure.MeasurementError(f"the bank left the retained code {retained} after the abort "
                                       f"(codes {wrong})")
    if searching_after:
        raise measure.MeasurementError("searching was high after the abort")
    if ready_after:
        raise measure.MeasurementError("ready rose although no search had completed")
    if wakeup > LOCK_LIMIT:
        raise measure.MeasurementError(f"the ring locked {wakeup * 1e6:.3f} us after release")
    if divide_errors:
        raise measure.MeasurementError(f"the divider missed its count of five in {divide_errors} "
                                       "reference cycles")


if __name__ == "__main__":
    bench.run("search_abort", main)
