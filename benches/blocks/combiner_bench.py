#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# combiner_bench.py  Combiner on the running ring, into the board match
# ----------------------------------------------------------------------------
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from benches import reach, ring_mismatch as ring  # noqa: E402
from wadil import bench, measure, spice  # noqa: E402

REF_PERIOD     = 5 / (reach.TARGET_MHZ * 1e6)
CARRIER_PERIOD = 1 / (9 * reach.TARGET_MHZ * 1e6)

OFF_START      = 45e-9
DEN_ON         = 70e-9
ON_START       = DEN_ON + 40e-9
ON_STOP        = ON_START + REF_PERIOD + 1e-9
DEN_OFF        = ON_STOP + 1e-9
STOP           = DEN_OFF + 50e-9
DEN_EDGE       = 100e-12

ON_BAND        = 0.9      # carrier on once the envelope stays above this share
OFF_BAND       = 0.01     # and off once it stays below this share

# The loop holds the ring on its target whenever the carrier is on, since data
# waits for ready, so the deck sets vctrl where the ring runs at 101.65 MHz at
# the picked code: a quadratic through ring runs at three vctrl levels. The
# combiner's load moves the ring by 0.5 to 1.2 % from the ring-only runs, so a
# carrier further than CARRIER_RETUNE off 914.85 MHz scales the quadratic's
# target by that ratio, solves it again for vctrl and runs the deck again, and
# the carrier must then lie within CARRIER_TOLERANCE.
TUNE_FRACTIONS    = (0.35, 0.65)
CARRIER_RETUNE    = 0.002
CARRIER_TOLERANCE = 0.005

SAVED = ["v(load)", "v(rf)", "v(xdut.tail)", "v(den)",
         "i(vsup)", "i(vcoil)", "i(vring)", "i(vload)"] + ring.GATES


# ----------------------------------------------------------------------------
# Envelope
# ----------------------------------------------------------------------------
def envelope(time, wave, start, stop):
    """Largest magnitude in each carrier period from start to stop."""
    edges = np.arange(start, stop - CARRIER_PERIOD, CARRIER_PERIOD)
    peaks = []
    for edge in edges:
        inside = (time >= edge) & (time < edge + CARRIER_PERIOD)
        if np.count_nonzero(inside) < 4:
            raise measure.MeasurementError(f"too few points in the carrier period at {edge:g} s")
        peaks.append(np.max(np.abs(wave[inside])))
    return edges, np.array(peaks)


def settle_after(edges, peaks, start, test):
    """Time from start to the first carrier period after which every peak passes test."""
    failing = np.nonzero(~test(peaks))[0]
    if failing.size == 0:
        return 0.0
    if failing[-1] + 1 >= peaks.size:
        raise measure.MeasurementError("the envelope never settles inside the record")
    return edges[failing[-1] + 1] - start


# ----------------------------------------------------------------------------
# Run and measure
# ----------------------------------------------------------------------------
def figures(waves, vdd):
    t = waves["time"]
    load = waves["v(load)"]

    # Carrier on
    t0, t1 = ON_START, ON_STOP
    pout = measure.output_power_dbm(t, load, t0, t1)
    branch = measure.mean_current_ua(t, -waves["i(vcoil)"], t0, t1)
    combiner = measure.mean_current_ua(t, -waves["i(vsup)"], t0, t1)
    ring_supply = measure.mean_current_ua(t, -waves["i(vring)"] - waves["i(vload)"], t0, t1)
    frequency = measure.carrier_frequency(t, load, t0, t1, REF_PERIOD)
    trough = measure.trough(t, waves["v(rf)"], t0, t1)
    peak = measure.peak(t, waves["v(rf)"], t0, t1)
    cascode = measure.peak(t, waves["v(rf)"] - waves["v(xdut.tail)"], t0, t1)

    windows = ring.branch_windows(t, [waves[g] for g in ring.GATES], vdd, t0, t1)
    period, _ = ring.pulse_offsets(windows)
    widths = ring.window_widths(windows, period)

    # Carrier off before den rises, with the ring running
    off_pout = measure.output_power_dbm(t, load, OFF_START, DEN_ON)
    off_branch = measure.mean_current_ua(t, -waves["i(vcoil)"], OFF_START, DEN_ON)

    # Turn-on and turn-off against the on amplitude
    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (pout / 10))
    den_rise = measure.crossings(t, waves["v(den)"], 0.5 * vdd, rising=True)[0]
    den_fall = measure.crossings(t, waves["v(den)"], 0.5 * vdd, rising=False)[-1]
    edges, peaks = envelope(t, load, den_rise, den_fall)
    turn_on = settle_after(edges, peaks, den_rise, lambda p: p >= ON_BAND * amplitude)
    edges, peaks = envelope(t, load, den_fall, STOP)
    turn_off = settle_after(edges, peaks, den_fall, lambda p: p <= OFF_BAND * amplitude)

    rows = [
        ("pout_dbm",          pout,                            ".3f"),
        ("branch_ua",         branch,                          ".2f"),
        ("combiner_ua",       combiner,                        ".2f"),
        ("ring_ua",           ring_supply,                     ".2f"),
        ("supply_ua",         branch + combiner + ring_supply, ".2f"),
        ("carrier_mhz",       frequency / 1e6,                 ".4f"),
        ("pad_trough_v",      trough,                          ".3f"),
        ("pad_peak_v",        peak,                            ".3f"),
        ("cascode_vds_max_v", cascode,                         ".3f"),
        ("window_mean_ps",    widths.mean() * 1e12,            ".2f"),
        ("window_spread_ps",  np.ptp(widths) * 1e12,           ".2f"),
        ("window_share",      widths.mean() * 9 / period,      ".4f"),
    ]
    rows += [(f"window_{k}_ps", width * 1e12, ".2f") for k, width in enumerate(widths)]
    rows += [
        ("carrier_on_ns",     turn_on * 1e9,                   ".2f"),
        ("carrier_off_ns",    turn_off * 1e9,                  ".2f"),
        ("off_pout_dbm",      off_pout,                        ".2f"),
        ("off_branch_ua",     off_branch,                      ".4f"),
    ]
    return rows


def vctrl_fit(code, measured, vdd, folder, name, temp=None):
    """Quadratic of the ring-only frequency (MHz) in vctrl as a fraction of vdd."""
    time, p0, supply, _, _, segments, _ = reach.simulate(f"tune_{name}", [code], list(TUNE_FRACTIONS),
                                                         vdd, folder, temp=temp)
    (low, _), (high, _) = reach.segment_figures(time, p0, supply, segments, vdd, f"tune_{name}")
    frequencies = [low, measured[code], high]
    if not frequencies[0] < frequencies[1] < frequencies[2]:
        raise spice.SimulationError(f"{name}: ring frequency {frequencies} MHz does not rise with vctrl")
    return np.polyfit([TUNE_FRACTIONS[0], 0.5, TUNE_FRACTIONS[1]], frequencies, 2)


def fraction_for(fit, target_mhz, name):
    """vctrl as a fraction of vdd where the fit gives the target, within 0.1 to 0.9."""
    shifted = np.array(fit, dtype=float)
    shifted[-1] -= target_mhz
    roots = [r.real for r in np.roots(shifted) if abs(r.imag) < 1e-9 and 0.1 <= r.real <= 0.9]
    if not roots:
        raise spice.SimulationError(f"{name}: no vctrl within 0.1 to 0.9 vdd puts the ring on {target_mhz:.3f} MHz")
    return min(roots, key=lambda r: abs(r - 0.5))


def run(vdd, folder, name, temp=None):
    """The band pick and the combiner deck at one supply and temperature,
    with the carrier where the locked loop holds it."""
    code, measured, _ = reach.pick_code(vdd, folder, temp)
    fit = vctrl_fit(code, measured, vdd, folder, name, temp)
    den = (f"pwl(0 0 {DEN_ON:.4e} 0 {DEN_ON + DEN_EDGE:.4e} {vdd} "
           f"{DEN_OFF:.4e} {vdd} {DEN_OFF + DEN_EDGE:.4e} 0)")
    target = 9 * reach.TARGET_MHZ
    fraction = fraction_for(fit, reach.TARGET_MHZ, name)
    for attempt in range(2):
        waves = ring.run_deck(folder, name, "Combiner on the ring into the board",
                              ring.ring_and_combiner(vdd, code, den, temp, fraction), SAVED, STOP)
        rows = figures(waves, vdd)
        carrier = dict((row[0], row[1]) for row in rows)["carrier_mhz"]
        if attempt == 1 or abs(carrier / target - 1) <= CARRIER_RETUNE:
            break
        # The combiner's pull on the ring is taken as a fixed ratio
        fraction = fraction_for(fit, reach.TARGET_MHZ * target / carrier, name)
    if abs(carrier / target - 1) > CARRIER_TOLERANCE:
        raise measure.MeasurementError(f"{name}: carrier at {carrier:.2f} MHz, more than "
                                       f"{CARRIER_TOLERANCE:.1%} off {target:.2f} MHz")
    return [("ring_code", code, "d"), ("vctrl_fraction", fraction, ".4f")] + rows


def main():
    """At the corner, or with --ends at the corner's process and the two
    supply and temperature ends of the band (the low-current and the
    high-current end of the branch reference)."""
    corner = spice.corner()
    if "--ends" not in sys.argv[1:]:
        folder = spice.workdir("combiner")
        for name, value, form in run(corner["vdd"], folder, "combiner"):
            print(f"{name} = {value:{form}}")
        return
    folder = spice.workdir("combiner_ends")
    for end, (vdd, temp, _, _) in reach.BAND_ENDS.items():
        for name, value, form in run(vdd, folder, f"combiner_{end}", temp):
            print(f"{end}_{name} = {value:{form}}")


if __name__ == "__main__":
    bench.run("combiner_bench", main)
