#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spurs.py  Reference and ring-rate spurs from the loop model
# ----------------------------------------------------------------------------
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import loop as loop_bench  # noqa: E402
from benches import ring_mismatch  # noqa: E402
from wadil import measure, model, rawfile, spice  # noqa: E402


# ============================================================================
# Ring and combiner
# ============================================================================
def branch_pulses(code, vdd, folder):
    """Each branch's mean pulse time within a ring period, the period and the window widths (s)."""
    waves = ring_mismatch.run_deck(folder, "mismatch", "Ring and combiner pulse spacing",
                                   ring_mismatch.ring_and_combiner(vdd, code, f"{vdd}"),
                                   ring_mismatch.GATES, ring_mismatch.STOP)
    windows = ring_mismatch.branch_windows(waves["time"], [waves[g] for g in ring_mismatch.GATES], vdd,
                                           ring_mismatch.SETTLE, ring_mismatch.STOP)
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
    loop, code, figures = loop_bench.block_loop(vdd, folder, with_injection=True, with_ripple=True)

    state = model.settled(loop)
    spurs = model.reference_spurs(loop, state)
    kvco = loop.kvco()
    injection_only = model.carrier_phase(loop.ref_frequency, state.step)
    ripple_only = model.carrier_phase(loop.ref_frequency, 0.0, kvco, loop.ripple)

    times, period, widths, spread = branch_pulses(code, vdd, folder)
    ring = model.ring_spurs(times, period, widths)

    figures.update({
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
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, rawfile.RawFileError, model.ModelError,
            OSError) as error:
        print(f"spurs: {error}", file=sys.stderr)
        sys.exit(1)
