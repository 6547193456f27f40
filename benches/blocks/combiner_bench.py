#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# combiner_bench.py  Combiner on the running ring, into the board match
# ----------------------------------------------------------------------------
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from benches import reach, ring_mismatch as ring  # noqa: E402
from wadil import measure, spice  # noqa: E402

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


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.workdir("combiner")
    code, _, _ = reach.pick_code(vdd, folder)

    den = (f"pwl(0 0 {DEN_ON:.4e} 0 {DEN_ON + DEN_EDGE:.4e} {vdd} "
           f"{DEN_OFF:.4e} {vdd} {DEN_OFF + DEN_EDGE:.4e} 0)")
    waves = ring.run_deck(folder, "combiner", "Combiner on the ring into the board",
                          ring.ring_and_combiner(vdd, code, den), SAVED, STOP)

    print(f"ring_code = {code}")
    for name, value, form in figures(waves, vdd):
        print(f"{name} = {value:{form}}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, OSError, ValueError) as error:
        print(f"combiner_bench: {error}", file=sys.stderr)
        sys.exit(1)
