#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring_noise.py  Ring phase noise estimate from .noise of one stage
# ----------------------------------------------------------------------------
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import injection, reach  # noqa: E402
from benches import loop as loop_bench  # noqa: E402
from wadil import bench, measure, model, rawfile, spice  # noqa: E402

NOISE_SWEEP   = "dec 10 1k 1g 1"
OFFSETS       = np.logspace(3, np.log10(loop_bench.REF_FREQUENCY / 2), 400)
JITTER_LOW    = 10e3
REPORTED      = {"100khz": 100e3, "1mhz": 1e6, "10mhz": 10e6}
LOAD_CELLS    = 7

# The phase response bends within less than the whole-period sweep's spacing
# of a fortieth of a period, so a second sweep measures it at these fractions
# of a ring period around the settled pulse, and the slope is fitted to every
# measured point within SLOPE_WINDOW of it
FINE_OFFSETS  = np.array([-0.01, -0.005, 0.0, 0.005, 0.01])
SLOPE_WINDOW  = 0.0125

CURRENT = re.compile(r"^i\((vfall|vrise)\)\s*=\s*(\S+)", re.MULTILINE)


# ============================================================================
# Stage deck
# ============================================================================
# Two stages are held with their outputs at mid-supply by a 0 V source, one
# with its input high (falling edge, NMOS starving pair) and one low (rising
# edge, PMOS starving device), so each source carries that edge's starving
# current. Seven more stages load the bias lines as the rest of the ring does.
# The B sources give ln of the currents, whose small-signal noise is the
# fractional current noise.
def body(code, vdd):
    bits = " ".join("high" if (code >> bit) & 1 else "0" for bit in range(4, -1, -1))
    lines = [
        f"vsup   vdd    0 {vdd}",
        f"vctl   vctrl  0 dc {vdd / 2:.4f} ac 1",
        f"vpre   vpre   0 {vdd / 2:.4f}",
        f"vrun   run    0 {vdd}",
        f"vhigh  high   0 {vdd}",
        f"vmid   mid    0 {vdd / 2:.4f}",
        "xbias  vctrl vpre run nbias pbias fine vdd 0 ring_bias",
        "vfall  outfall mid 0",
        "vrise  outrise mid 0",
        f"xfall  high outfall tapfall nbias fine pbias run high 0 {bits} vdd 0 ring_cell",
        f"xrise  0    outrise taprise nbias fine pbias run high 0 {bits} vdd 0 ring_cell",
    ]
    for k in range(LOAD_CELLS):
        level = "high" if k % 2 else "0"
        lines.append(f"xload{k} {level} load{k} loadtap{k} nbias fine pbias run high 0 {bits} vdd 0 ring_cell")
    lines += [
        "bfall  yfall 0 v=ln(abs(i(vfall)))",
        "brise  yrise 0 v=ln(abs(i(vrise)))",
        "bmean  ymean 0 v=0.5*(ln(abs(i(vfall)))+ln(abs(i(vrise))))",
    ]
    return "\n".join(lines) + "\n"


def control():
    # KLU gives wrong .noise results, so this deck uses the sparse solver
    lines = ["option sparse", "op", "print i(vfall) i(vrise)", "set filetype=binary"]
    for index, output in enumerate(("yfall", "yrise", "ymean")):
        lines += [f"noise v({output}) vctl {NOISE_SWEEP}",
                  f"setplot noise{2 * index + 1}",
                  f"write {output}.raw all"]
    return "\n".join(lines) + "\n"


# ============================================================================
# Contributions
# ============================================================================
def device_totals(vectors):
    """Each device's own noise density, leaving out its separate generators."""
    names = {name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {}
    for name in names:
        cuts = [k for k, letter in enumerate(name) if letter == "_" and k > len("onoise")]
        if not any(name[:k] in names for k in cuts):
            totals[name] = vectors[name]
    return totals


def summed(totals, instance):
    """Power sum (1/Hz) of every device under one instance of the deck."""
    chosen = [value for name, value in totals.items() if f".{instance}." in name]
    if not chosen:
        raise measure.MeasurementError(f"no noise contribution from {instance}")
    return np.sum(np.square(chosen), axis=0)


def stage_noise(code, vdd, folder):
    """Fractional current noise of the falling and rising edge's own devices and of the bias."""
    log = spice.run(spice.deck("Ring stage noise", body(code, vdd), control(), blocks=["ring_cell", "ring_bias"]),
                    folder, "ring_noise")
    currents = {name: abs(float(value)) for name, value in CURRENT.findall(log)}
    if set(currents) != {"vfall", "vrise"}:
        raise measure.MeasurementError("the stage currents are missing from the log")

    spectra = {}
    for output in ("yfall", "yrise", "ymean"):
        vectors = rawfile.read(folder / f"{output}.raw")
        spectra[output] = (vectors["frequency"], device_totals(vectors))
    frequency = spectra["yfall"][0]
    if any(not np.allclose(spectra[output][0], frequency) for output in spectra):
        raise measure.MeasurementError("the three noise sweeps differ in frequency")

    falling = summed(spectra["yfall"][1], "xfall")
    rising = summed(spectra["yrise"][1], "xrise")
    common = summed(spectra["ymean"][1], "xbias")
    return frequency, falling, rising, common, currents


def on_offsets(frequency, spectrum):
    return np.exp(np.interp(np.log(OFFSETS), np.log(frequency), np.log(spectrum)))


def at_offset(offset, values):
    return float(np.interp(np.log(offset), np.log(OFFSETS), values))


# ============================================================================
# Loop and injection
# ============================================================================
def injection_response(loop, code, measured, folder):
    """Phase response over the ring period and close around the settled pulse,
    set on the loop with its alignment. Returns the lag with no pulses and
    the whole-period response alone."""
    timed = injection.timing(1e-6 / measured[code])
    free = injection.free_run(code, 1e-6 / measured[code])
    period = free["period"]
    edge = loop_bench.lock_edge(timed, free)
    free_lag = model.settled(loop).lag

    # Whole period first, at the injection bench's own positions
    steps, placed, delays, _ = injection.sweep(code, free, timed["source_latency"])
    whole = model.PhaseResponse(placed, steps, period)
    loop.response = whole
    loop.alignment = loop_bench.wrapped(float(np.mean(delays)) - edge, period)

    # Then around the pulse that the loop settles on. The timing run's latency
    # can miss the sweep's own by tens of picoseconds, so the settled pulse is
    # taken from the first sweep and not from the timing run.
    first = model.settled(loop, start_lag=free_lag).position
    positions = loop_bench.wrapped(first + FINE_OFFSETS * period, period) / period
    fine_steps, fine_placed, fine_delays, _ = injection.sweep(code, free, timed["source_latency"], positions)
    steps = np.concatenate([steps, fine_steps])
    placed = np.concatenate([placed, fine_placed])
    loop.response = model.PhaseResponse(placed, steps, period)
    loop.alignment = loop_bench.wrapped(float(np.mean(np.concatenate([delays, fine_delays]))) - edge, period)

    np.savetxt(folder / "injection_response.csv", np.column_stack([placed, steps]) * 1e12, fmt="%.4f",
               delimiter=",", header="position_ps,step_ps")
    return free_lag, whole


def remark(correction, shift):
    if correction > 0:
        action = f"removes {correction:.2g} of a phase error"
    elif correction < 0:
        action = f"adds {-correction:.2g} to a phase error"
    else:
        action = "leaves a phase error as it is"
    return (f"note: one pulse at the settled position {action} a reference cycle, so the loop and "
            f"injection curve lies {shift:+.3f} dB from the loop alone's at 100 kHz")


# ============================================================================
# Main
# ============================================================================
def main():
    vdd = spice.corner()["vdd"]
    folder = spice.workdir("ring_noise")

    # Loop, injection and the settled pulse's slope
    code, measured, _ = reach.pick_code(vdd, folder)
    loop, _ = loop_bench.ring_and_filter(code, loop_bench.ring_points(code, vdd, folder), vdd)
    free_lag, whole = injection_response(loop, code, measured, folder)
    state = model.settled(loop, start_lag=free_lag)
    slope, slope_error = model.local_slope(loop.response, state.position, SLOPE_WINDOW * loop.response.period)
    corrections = {"injected": model.injection_correction(loop, slope),
                   "steepest": model.steepest_correction(whole)}

    frequency, falling, rising, common, currents = stage_noise(code, vdd, folder)
    ring = model.RATIO * loop.ref_frequency
    carrier = model.CARRIER_RATIO * loop.ref_frequency
    noise = on_offsets(frequency, model.ring_frequency_noise(falling, rising, common))
    bias = on_offsets(frequency, common)

    # Carrier phase noise free, with the loop alone, and with the loop and
    # the injection at its settled position and at its steepest
    curves = {"free": model.phase_noise_dbc(OFFSETS, noise, carrier)}
    curves["loop"] = curves["free"] + 10 * np.log10(model.noise_transfer(loop, OFFSETS))
    for name, correction in corrections.items():
        curves[name] = curves["free"] + 10 * np.log10(model.noise_transfer(loop, OFFSETS, correction))

    margin, crossover = model.phase_margin(loop)
    injected_margin, _ = model.injected_margin(loop, corrections["injected"])
    figures = [
        ("noise_code", code),
        ("stage_current_fall_ua", currents["vfall"] * 1e6),
        ("stage_current_rise_ua", currents["vrise"] * 1e6),
        ("ring_period_jitter_fs", model.period_jitter(falling, rising, ring) * 1e15),
        ("phase_margin_deg", margin),
        ("crossover_mhz", crossover / 1e6),
        ("alignment_error_ns", loop.alignment * 1e9),
        ("free_lag_ps", free_lag * 1e12),
        ("settled_pulse_ns", state.position * 1e9),
        ("settled_step_ps", state.step * 1e12),
        ("injection_slope", slope),
        ("injection_slope_error", slope_error),
        ("injection_correction", corrections["injected"]),
        ("injected_margin_deg", injected_margin),
        ("steepest_correction", corrections["steepest"]),
    ]
    for label, offset in REPORTED.items():
        figures += [(f"{name}_pn_{label}_dbc", at_offset(offset, curve)) for name, curve in curves.items()]
        figures.append((f"bias_share_{label}_pct", at_offset(offset, bias / noise) * 100))
    band = OFFSETS >= JITTER_LOW
    figures += [(f"{name}_jitter_ps", model.integrated_jitter(OFFSETS[band], curve[band], carrier) * 1e12)
                for name, curve in curves.items() if name != "free"]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    print(remark(corrections["injected"], at_offset(100e3, curves["injected"] - curves["loop"])))

    np.savetxt(folder / "ring_noise.csv", np.column_stack([OFFSETS, *curves.values()]), fmt="%.6g",
               delimiter=",", header="offset_hz," + ",".join(f"{name}_dbc" for name in curves))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    bench.run("ring_noise", main)
