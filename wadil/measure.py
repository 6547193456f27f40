# ----------------------------------------------------------------------------
# measure.py  Waveform measurements for the transmit benches
# ----------------------------------------------------------------------------
import numpy as np


class MeasurementError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Signal helpers
# ----------------------------------------------------------------------------

def _signal(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasurementError(f"time and signal differ in shape ({t.shape} and {v.shape})")
    if t.size < 2:
        raise MeasurementError("signal has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("signal holds values that are not finite")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time is not monotonic")
    return t, v


def _window(t, v, t0, t1):
    if not t1 > t0:
        raise MeasurementError(f"empty window [{t0:g}, {t1:g}]")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasurementError(f"window [{t0:g}, {t1:g}] lies outside the record "
                               f"[{t[0]:g}, {t[-1]:g}]")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return times, values


def _mean(t, v):
    return np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0])


def crossings(t, v, level, rising=True):
    t, v = _signal(t, v)
    before, after = v[:-1] - level, v[1:] - level
    if rising:
        found = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        found = np.nonzero((before > 0) & (after <= 0))[0]
    if found.size == 0:
        edge = "rising" if rising else "falling"
        raise MeasurementError(f"no {edge} crossing of {level:g}")
    fraction = before[found] / (before[found] - after[found])
    return t[found] + fraction * (t[found + 1] - t[found])


def _whole_cycles(t, v, t0, t1, minimum=1):
    times, values = _window(t, v, t0, t1)
    edges = crossings(times, values, _mean(times, values))
    if edges.size < minimum + 1:
        raise MeasurementError(f"fewer than {minimum} whole cycles in "
                               f"[{t0:g}, {t1:g}]")
    return edges


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

def wakeup_time(t, v_ring, t_release, ref_period, tolerance=5e-4, level=None):
    t, v = _signal(t, v_ring)
    after = t >= t_release
    if np.count_nonzero(after) < 2:
        raise MeasurementError("record ends before the release")
    if level is None:
        level = 0.5 * (v[after].max() + v[after].min())
    edges = crossings(t[after], v[after], level)

    # Period averaged over one reference cycle, five ring cycles
    if edges.size < 11:
        raise MeasurementError(f"only {edges.size} ring cycles after the release")
    averaged = (edges[5:] - edges[:-5]) / 5
    error = np.abs(averaged / (ref_period / 5) - 1)

    outside = np.nonzero(error > tolerance)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if error.size - first < 5:
        raise MeasurementError(f"ring period never settles within {tolerance:g} "
                               f"(last error {error[-1]:.3g})")
    return edges[5 + first] - t_release


# ----------------------------------------------------------------------------
# Carrier
# ----------------------------------------------------------------------------

def carrier_frequency(t, v, t0, t1, ref_period):
    t, v = _signal(t, v)
    cycles = int(np.floor((t1 - t0) / ref_period))
    if cycles < 1:
        raise MeasurementError(f"window of {t1 - t0:g} s is shorter than a reference cycle")
    edges = _whole_cycles(t, v, t0, t1, minimum=2)

    # End on the crossing nearest a whole number of reference cycles
    target = edges[0] + cycles * ref_period
    last = int(np.argmin(np.abs(edges - target)))
    if last == 0:
        raise MeasurementError("no carrier crossing a reference cycle after the first")
    return last / (edges[last] - edges[0])


def carrier_error_ppm(f, ref_frequency, ratio=45):
    return (f / (ratio * ref_frequency) - 1) * 1e6


def output_power_dbm(t, v_load, t0, t1, r=50):
    t, v = _signal(t, v_load)
    edges = _whole_cycles(t, v, t0, t1)
    times, values = _window(t, v, edges[0], edges[-1])
    alternating = values - _mean(times, values)
    power = _mean(times, alternating ** 2) / r
    if not power > 0:
        raise MeasurementError("no alternating power in the window")
    return 10 * np.log10(power / 1e-3)


def mean_current_ua(t, i, t0, t1):
    t, i = _signal(t, i)
    return _mean(*_window(t, i, t0, t1)) * 1e6


# ----------------------------------------------------------------------------
# OOK bits
# ----------------------------------------------------------------------------

def bit_decisions(t, v_load, t_first, bit_time, n_bits, floor=1e-3):
    t, v = _signal(t, v_load)
    if n_bits < 2:
        raise MeasurementError("need at least two bits to set a threshold")
    levels = np.empty(n_bits)
    for bit in range(n_bits):
        start = t_first + (bit + 0.25) * bit_time
        times, values = _window(t, v, start, start + 0.5 * bit_time)
        if times.size < 8:
            raise MeasurementError(f"bit {bit} has only {times.size} samples")
        alternating = values - _mean(times, values)
        levels[bit] = np.sqrt(_mean(times, alternating ** 2))

    # An envelope without contrast cannot be decided
    high, low = levels.max(), levels.min()
    if high < floor:
        raise MeasurementError(f"no carrier in any bit (largest {high:.3g} V rms)")
    if high < 2 * low:
        raise MeasurementError(f"bit levels show no contrast ({low:.3g} to {high:.3g} V rms)")
    return (levels > 0.5 * (high + low)).astype(int)


def bit_errors(decided, expected):
    decided = np.asarray(decided, dtype=int)
    expected = np.asarray(expected, dtype=int)
    if decided.shape != expected.shape:
        raise MeasurementError(f"{decided.size} bits decided against {expected.size} expected")
    return int(np.count_nonzero(decided != expected))
