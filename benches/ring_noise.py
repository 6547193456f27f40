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

from benches import loop as loop_bench  # noqa: E402
from wadil import bench, measure, model, rawfile, spice  # noqa: E402

NOISE_SWEEP   = "dec 10 1k 1g 1"
OFFSETS       = np.logspace(3, np.log10(loop_bench.REF_FREQUENCY / 2), 400)
JITTER_LOW    = 10e3
REPORTED      = {"100khz": 100e3, "1mhz": 1e6}
LOAD_CELLS    = 7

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


# ============================================================================
# Main
# ============================================================================
def main():
    vdd = spice.corner()["vdd"]
    folder = spice.workdir("ring_noise")

    # Loop, injection response and searched code from the loop model's block runs
    loop, code, figures = loop_bench.block_loop(vdd, folder)
    state = model.settled(loop)
    corrections = {"injected": model.injection_correction(loop, state),
                   "steepest": model.steepest_correction(loop.response)}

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
    figures = [
        ("noise_code", code),
        ("stage_current_fall_ua", currents["vfall"] * 1e6),
        ("stage_current_rise_ua", currents["vrise"] * 1e6),
        ("ring_period_jitter_fs", model.period_jitter(falling, rising, ring) * 1e15),
        ("crossover_mhz", crossover / 1e6),
        ("settled_pulse_ns", state.position * 1e9),
        ("injection_correction", corrections["injected"]),
        ("steepest_correction", corrections["steepest"]),
    ]
    for label, offset in REPORTED.items():
        at = int(np.argmin(np.abs(OFFSETS - offset)))
        figures += [(f"{name}_pn_{label}_dbc", curve[at]) for name, curve in curves.items()]
        figures.append((f"bias_share_{label}_pct", bias[at] / noise[at] * 100))
    band = OFFSETS >= JITTER_LOW
    figures += [(f"{name}_jitter_ps", model.integrated_jitter(OFFSETS[band], curve[band], carrier) * 1e12)
                for name, curve in curves.items() if name != "free"]
    for name, value in figures:
        print(f"{name} = {value:.6g}")

    np.savetxt(folder / "ring_noise.csv", np.column_stack([OFFSETS, *curves.values()]), fmt="%.6g",
               delimiter=",", header="offset_hz," + ",".join(f"{name}_dbc" for name in curves))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    bench.run("ring_noise", main)
