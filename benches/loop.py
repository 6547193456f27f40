#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py  Loop model from block runs: phase margin and wake-up
# ----------------------------------------------------------------------------
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import filter as filter_bench  # noqa: E402
from benches import injection, reach  # noqa: E402
from wadil import bench, model, spice  # noqa: E402

REF_FREQUENCY = reach.TARGET_MHZ * 1e6 / model.RATIO

# Ring frequency against vctrl, in fractions of vdd
VCTRL_FRACTIONS = [0.25, 0.4, 0.5, 0.6, 0.75]

# Filter points for the fit, eight a decade inside the bench's AC sweep,
# with the reference and its second harmonic
FIT_POINTS = np.logspace(np.log10(40e3), np.log10(90e6), 28)

# A fit that misses the bench's own points by more than these where |H| is
# above -20 dB does not represent the filter
FIT_LIMIT_DB  = 0.3
FIT_LIMIT_DEG = 3.0

# Wake-up run length, about 4.9 us
WAKEUP_CYCLES = 100


# ============================================================================
# Block runs
# ============================================================================
def ring_points(code, vdd, folder, fractions=VCTRL_FRACTIONS):
    """Free-running ring frequency (Hz) against vctrl (V) at the searched code."""
    time, p0, supply, _, _, segments, _ = reach.simulate("loop_fine", [code], fractions, vdd, folder)
    figures = reach.segment_figures(time, p0, supply, segments, vdd, "loop_fine")
    return tuple((fraction * vdd, frequency * 1e6)
                 for fraction, (frequency, _) in zip(fractions, figures))


def filter_transfer():
    """The loop filter's measured points and the fit to them."""
    points = {f"fit{k:02d}": f for k, f in enumerate(FIT_POINTS)}
    points.update({"fitref": REF_FREQUENCY, "fitref2": 2 * REF_FREQUENCY})
    values = filter_bench.transfer(points)

    values.update({f"{label}_hz": f for label, f in points.items()})
    frequency, response = model.response_from_points(values)
    fitted = model.fit_filter(frequency, response)
    error_db, error_deg = model.fit_error(fitted, frequency, response)
    if error_db > FIT_LIMIT_DB or error_deg > FIT_LIMIT_DEG:
        raise model.ModelError(f"the filter fit misses the bench by {error_db:.2f} dB and "
                               f"{error_deg:.1f} deg, over {FIT_LIMIT_DB} dB or {FIT_LIMIT_DEG} deg")
    return fitted, {"filter_fit_error_db": error_db, "filter_fit_error_deg": error_deg,
                    "filter_dc_gain_db": 20 * np.log10(abs(fitted.dc_gain())),
                    "filter_null_mhz": values["null_mhz"], "filter_null_db": values["null_db"]}


def wrapped(time, period):
    """A time folded into the ring period around zero."""
    return (time + period / 2) % period - period / 2


def lock_edge(timed, free):
    """p0's falling edge within a ring period when the XOR averages vpre, as
    the injection bench finds it from its timing and free runs."""
    period = free["period"]
    divider_delay = free["fall_to_tap"] + timed["clock_to_div"]
    return (timed["lock_phase"] * model.RATIO * period - divider_delay) % period


def injection_response(code, measured, vdd):
    """Phase response and alignment from the injection bench's own runs."""
    timed = injection.timing(1e-6 / measured[code])
    free = injection.free_run(code, 1e-6 / measured[code])
    steps, positions, delays, _ = injection.sweep(code, free, timed["latency"])
    period = free["period"]
    alignment = wrapped(float(np.mean(delays)) - lock_edge(timed, free), period)

    largest, _ = injection.peak(positions, steps, period)
    figures = {"largest_step_ps": largest * 1e12,
               "lock_range_ppm": largest / (model.RATIO * period) * 1e6,
               "alignment_error_ns": alignment * 1e9}
    return model.PhaseResponse(positions, steps, period), alignment, figures


def ring_and_filter(code, points, vdd):
    """The loop of these ring points and a fresh filter fit, with no injection."""
    fitted, figures = filter_transfer()
    loop = model.Loop(ref_frequency=REF_FREQUENCY, vdd=vdd, frequency_points=points, filter=fitted)
    figures.update({"loop_code": code,
                    "kvco_mhz_per_v": loop.kvco() / 1e6,
                    "residual_pct": loop.residual() * 100})
    return loop, figures


def block_loop(vdd, folder, with_injection=True, picked=None):
    """The model's loop at this corner and seed, from fresh block runs.

    picked is the (code, measured) of a band pick that the caller has already
    run at this corner and seed.
    """
    code, measured = picked or reach.pick_code(vdd, folder)[:2]
    loop, figures = ring_and_filter(code, ring_points(code, vdd, folder), vdd)
    if with_injection:
        loop.response, loop.alignment, injected = injection_response(code, measured, vdd)
        figures.update(injected)
    return loop, code, figures


# ============================================================================
# Wake-up
# ============================================================================
def predicted_wakeup(start_lag, vdd=None, folder=None):
    """The model's wake-up time (s) at this corner and seed, from block runs alone.

    start_lag is the time by which the divider's first edge after release
    trails its quarter-period lock point against the reference. The transmit
    bench knows it from its own sequence, so it is passed in.
    """
    vdd = vdd or spice.corner()["vdd"]
    folder = folder or spice.workdir("loop")
    loop, _, figures = block_loop(vdd, folder)
    run = model.transient(loop, WAKEUP_CYCLES, start_lag)
    return model.wakeup_time(run, loop.ref_period), figures


# ============================================================================
# Main
# ============================================================================
def main():
    vdd = spice.corner()["vdd"]
    folder = spice.workdir("loop")
    loop, _, figures = block_loop(vdd, folder, with_injection=False)
    margin, crossover = model.phase_margin(loop)
    figures.update({"phase_margin_deg": margin, "crossover_mhz": crossover / 1e6})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench.run("loop", main)
