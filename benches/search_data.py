#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# search_data.py  Whole-circuit search followed by data, no power-down
# ----------------------------------------------------------------------------
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import search, transmit  # noqa: E402
from wadil import bench, measure, spice  # noqa: E402

# ============================================================================
# Timeline
# ============================================================================
REF_PERIOD   = transmit.REF_PERIOD
BIT_TIME     = transmit.BIT_TIME
PATTERN      = transmit.PATTERN

# The search ends about 126 reference cycles after the request rises and
# ready follows 59 cycles later, so data starts 4 to 5 cycles after ready.
DATA_START   = search.SEARCH_START + 190 * REF_PERIOD
STOP         = DATA_START + (len(PATTERN) - 0.25) * BIT_TIME + 5e-9

# The transmit bench's 20 ps limit holds from time zero, over the search
# too, where the search bench's 60 ps would do. One ngspice transient takes
# one step limit, and two runs would have to carry the loop state across.
MAX_STEP     = transmit.MAX_STEP

SAVED        = search.CODE_LINES + ["v(window_l)", "v(searching_l)", "v(ready)", "v(pd)",
                                    "v(xtop.p0)", "v(xtop.tap2)", "v(xtop.div)", "v(load)"]


def body(vdd):
    return transmit.body(vdd, release=search.RELEASE, data=True,
                         search=(search.SEARCH_START, search.SEARCH_WIDTH), data_start=DATA_START)


def control():
    return transmit.control(SAVED, STOP, MAX_STEP, "search_data")


# ============================================================================
# Measurement
# ============================================================================
def main():
    vdd = spice.corner()["vdd"]
    folder = spice.workdir("search_data")

    log, data = transmit.whole_circuit_run(folder, "search_data", "Wadil search then data bench",
                                           body(vdd), control(), SAVED)
    time = data["time"]

    # Search end and the code it keeps
    found = search.kept_code(data, vdd)
    search_end = measure.crossings(time, data["v(searching_l)"], vdd / 2, rising=False)[-1]
    if search_end > DATA_START:
        raise measure.MeasurementError(f"the search ended at {search_end * 1e6:.3f} us, after data started")

    # The pin is undefined until rst_n has acted, so edges before the first release are left out
    edges = time[:0]
    if data["v(ready)"].max() > vdd / 2:
        edges = measure.crossings(time, data["v(ready)"], vdd / 2)
    edges = edges[edges > search.RELEASE]
    if edges.size == 0:
        raise measure.MeasurementError("ready never rose")
    ready = edges[0]

    # Lock from the search's end, data still low
    awake = (time >= search_end) & (time <= DATA_START)
    wakeup = measure.wakeup_time(time[awake], data["v(xtop.p0)"][awake], search_end, REF_PERIOD)
    lock = search_end + wakeup
    divide_errors = measure.divide_errors(time, data["v(xtop.tap2)"], data["v(xtop.div)"], lock, STOP)

    # Carrier over the two leading ones, a 667 ns window
    first = DATA_START + 20e-9
    last = DATA_START + 2 * BIT_TIME - 5e-9
    frequency = measure.carrier_frequency(time, data["v(load)"], first, last, REF_PERIOD)
    error = measure.carrier_error_ppm(frequency, transmit.REF_FREQUENCY)
    power = measure.output_power_dbm(time, data["v(load)"], first, last)

    decided = measure.bit_decisions(time, data["v(load)"], DATA_START, BIT_TIME, len(PATTERN))
    errors = measure.bit_errors(decided, PATTERN)

    figures = [
        ("search_code", found),
        ("search_end_us", search_end * 1e6),
        ("ready_after_search_us", (ready - search_end) * 1e6),
        ("wakeup_us", wakeup * 1e6),
        ("divide_errors", divide_errors),
        ("bit_errors", errors),
        ("pout_dbm", power),
        ("carrier_error_ppm", abs(error)),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    transmit.print_analysis_time(log)

    if ready < lock:
        raise measure.MeasurementError(f"ready rose {(lock - ready) * 1e9:.0f} ns before the ring locked")
    if ready > DATA_START:
        raise measure.MeasurementError(f"ready rose {(ready - DATA_START) * 1e9:.0f} ns after data started")
    if divide_errors:
        raise measure.MeasurementError(f"the divider missed its count of five in {divide_errors} "
                                       "reference cycles after lock")
    if errors:
        raise measure.MeasurementError(f"{errors} of {len(PATTERN)} bits wrong ({decided.tolist()})")


if __name__ == "__main__":
    bench.run("search_data", main)
