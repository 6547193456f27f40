#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spurs.py  Reference and ring-rate spurs from the loop model
# ----------------------------------------------------------------------------
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import filter as filter_bench  # noqa: E402
from benches import injection, reach, ring_mismatch  # noqa: E402
from benches import loop as loop_bench  # noqa: E402
from wadil import bench, model, spice  # noqa: E402

# The band pick leaves at most half a coarse step to the fine control, so
# the settled vctrl stays within a tenth of vdd of vpre, and the loop
# bench's last point is left out. Its first point stays, because the bias is
# still settling over the first segment after release.
VCTRL_FRACTIONS = loop_bench.VCTRL_FRACTIONS[:4]

# Ripple at lock. After ten reference cycles the vctrl tones are within
# 1.2 uV of their values after sixteen (filter bench decks, tt and slow).
RIPPLE_SETTLE_CYCLES = 10
RIPPLE_CYCLES        = 1

# Injection runs. The loop's own pull on the ring phase is some forty times
# steeper than the steepest part of the phase response, so the loop settles
# within about ten picoseconds of where it sits with no pulses. Steps are
# taken there and a fortieth of a ring period to each side only.
SWEEP_OFFSETS  = np.array([-0.025, 0.0, 0.025])
FREE_PERIODS   = 2

# Two reference cycles left the fast corner with one whole cycle to read
TIMING_CYCLES  = 3

# Branch windows repeat to about 0.01 ps from one ring period to the next
WINDOW_CYCLES  = 3
WINDOW_STOP    = ring_mismatch.SETTLE + (WINDOW_CYCLES + 0.5) / (reach.TARGET_MHZ * 1e6)


# ============================================================================
# Loop
# ============================================================================
def spur_loop(vdd, folder):
    """The loop without injection, with its ripple, from this run's block runs."""
    code, measured, _ = reach.pick_code(vdd, folder)
    points = loop_bench.ring_points(code, vdd, folder, VCTRL_FRACTIONS)
    loop, figures = loop_bench.ring_and_filter(code, points, vdd)

    ripple = filter_bench.ripple(RIPPLE_SETTLE_CYCLES, RIPPLE_CYCLES)
    loop.ripple = {1: ripple["ripple_ref_mv"] * 1e-3, 2: ripple["ripple_ref2_mv"] * 1e-3}
    figures.update({"ripple_ref_mv": ripple["ripple_ref_mv"], "ripple_ref2_mv": ripple["ripple_ref2_mv"]})
    return loop, code, measured, figures


def local_response(loop, code, measured):
    """Injection steps around the loop's settling point, the alignment and
    the lag with no pulses."""
    timed = injection.timing(1e-6 / measured[code], TIMING_CYCLES)
    free = injection.free_run(code, 1e-6 / measured[code], FREE_PERIODS)
    period = free["period"]
    edge = loop_bench.lock_edge(timed, free)

    # the timing run's latency stands for the sweep's own until it has run
    free_lag = model.settled(loop).lag
    centre = loop_bench.wrapped(timed["latency"] - edge - free_lag, period)
    positions = loop_bench.wrapped(centre + SWEEP_OFFSETS * period, period) / period
    steps, placed, delays, _ = injection.sweep(code, free, timed["source_latency"], positions)
    alignment = loop_bench.wrapped(float(np.mean(delays)) - edge, period)
    return model.PhaseResponse(placed, steps, period), alignment, free_lag


def settled(loop, free_lag):
    """Settled state from the lag with no pulses, checked against the swept positions."""
    state = model.settled(loop, start_lag=free_lag)
    offsets = loop_bench.wrapped(loop.response.positions - state.position, loop.response.period)
    if offsets.min() > 0 or offsets.max() < 0:
        raise model.ModelError(f"the loop settles at {state.position * 1e9:.3f} ns, outside the swept "
                               f"positions {np.sort(loop.response.positions) * 1e9} ns")
    return state


# ============================================================================
# Ring and combiner
# ============================================================================
def branch_pulses(code, vdd, folder):
    """Each branch's mean pulse time within a ring period, the period and the window widths (s)."""
    waves = ring_mismatch.run_deck(folder, "mismatch", "Ring and combiner pulse spacing",
                                   ring_mismatch.ring_and_combiner(vdd, code, f"{vdd}"),
                                   ring_mismatch.GATES, WINDOW_STOP)
    windows = ring_mismatch.branch_windows(waves["time"], [waves[g] for g in ring_mismatch.GATES], vdd,
                                           ring_mismatch.SETTLE, WINDOW_STOP)
    period = np.mean([np.mean(np.diff(0.5 * (starts + ends))) for starts, ends in windows])
    widths = ring_mismatch.window_widths(windows, period)

    # circular mean of each branch's centres, so no slot is assumed here
    times = []
    for starts, ends in windows:
        turn = np.exp(2j * np.pi * 0.5 * (starts + ends) / period)
        times.append(np.angle(np.mean(turn)) * period / (2 * np.pi))
    _, offsets = ring_mismatch.pulse_offsets(windows)
    spread = np.std(ring_mismatch.spacing_errors(offsets))
    return np.array(times), period, widths, spread


# ============================================================================
# Main
# ============================================================================
def main():
    vdd = spice.corner()["vdd"]
    folder = spice.workdir("spurs")
    loop, code, measured, figures = spur_loop(vdd, folder)

    loop.response, loop.alignment, free_lag = local_response(loop, code, measured)
    state = settled(loop, free_lag)
    spurs = model.reference_spurs(loop, state)
    kvco = loop.kvco()
    injection_only = model.carrier_phase(loop.ref_frequency, state.step)
    ripple_only = model.carrier_phase(loop.ref_frequency, 0.0, kvco, loop.ripple)

    times, period, widths, spread = branch_pulses(code, vdd, folder)
    ring = model.ring_spurs(times, period, widths)

    figures.update({
        "alignment_error_ns":    loop.alignment * 1e9,
        "free_lag_ps":           free_lag * 1e12,
        "settled_lag_ps":        state.lag * 1e12,
        "settled_position_ns":   state.position * 1e9,
        "settled_step_ps":       state.step * 1e12,
        "settled_offset_ppm":    state.offset * 1e6,
        "ref_injection_dbc":     min(model.sidebands(injection_only, 1)),
        "ref_ripple_dbc":        min(model.sidebands(ripple_only, 1)),
        "ref_spur_dbc":          spurs[1],
        "ref2_spur_dbc":         spurs[2],
        "ring_spur_dbc":         min(ring),
        "spacing_std_ps":        spread * 1e12,
        "window_mean_ps":        widths.mean() * 1e12,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench.run("spurs", main)
