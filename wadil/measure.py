# ----------------------------------------------------------------------------
# measure.py  Waveform measurements for the transmit benches
# ----------------------------------------------------------------------------
import operator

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


def _midswing_edges(t, v, t0, t1, name):
    times, values = _window(t, v, t0, t1)
    high, low = values.max(), values.min()
    if not high > low:
        raise MeasurementError(f"{name} does not move in [{t0:g}, {t1:g}]")
    return crossings(times, values, 0.5 * (high + low))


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
# Ring and divider
# ----------------------------------------------------------------------------

def ring_frequency(t, v, t0, t1):
    t, v = _signal(t, v)
    edges = _whole_cycles(t, v, t0, t1)
    return (edges.size - 1) / (edges[-1] - edges[0])


def divide_errors(t, ring_tap, divided, t0, t1, ratio=5):
    t, ring_tap = _signal(t, ring_tap)
    t, divided = _signal(t, divided)
    ring_edges = _midswing_edges(t, ring_tap, t0, t1, "ring tap")
    divider_edges = _midswing_edges(t, divided, t0, t1, "divider output")
    if divider_edges.size < 2:
        raise MeasurementError(f"no whole divider period in [{t0:g}, {t1:g}]")

    # ring edges in each divider period, counted from one rising edge to the next
    counts = np.diff(np.searchsorted(ring_edges, divider_edges))
    return int(np.count_nonzero(counts != ratio))


# ----------------------------------------------------------------------------
# Sidebands
# ----------------------------------------------------------------------------

BLACKMAN_HARRIS       = (0.35875, 0.48829, 0.14128, 0.01168)
RESOLUTION_BINS       = 5
GRID_POINTS_PER_CYCLE = 4


def carrier_sidebands_dbc(t, v, t0, t1, offsets):
    t, v = _signal(t, v)
    try:
        offsets = np.atleast_1d(np.asarray(offsets, dtype=float))
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"offsets are not numbers ({error})") from error
    if offsets.ndim != 1 or offsets.size == 0 or not np.all(np.isfinite(offsets)):
        raise MeasurementError(f"offsets must be a list of finite numbers, not {offsets!r}")
    if np.any(offsets <= 0):
        raise MeasurementError("offsets must be positive (both sides are read)")

    # The window length sets the resolution. A 667 ns window gives 1.5 MHz
    # bins, and the Blackman-Harris main lobe spans four bins each side, so an
    # offset nearer than five bins would read the carrier's own lobe.
    duration = t1 - t0
    if np.any(offsets * duration < RESOLUTION_BINS):
        raise MeasurementError(f"a {duration:g} s window cannot resolve an offset of "
                               f"{offsets.min():g} Hz")
    carrier = ring_frequency(t, v, t0, t1)
    lowest = carrier - offsets.max()
    if not lowest * duration >= RESOLUTION_BINS:
        raise MeasurementError(f"offset {offsets.max():g} Hz reaches below zero from "
                               f"a {carrier:g} Hz carrier")

    # uniform grid at the record's own step
    times, values = _window(t, v, t0, t1)
    step = np.median(np.diff(times))
    highest = carrier + offsets.max()
    if step * highest * GRID_POINTS_PER_CYCLE > 1:
        raise MeasurementError(f"record step {step:g} s is too coarse for {highest:g} Hz")
    grid = np.linspace(t0, t1, int(np.ceil(duration / step)) + 1)
    samples = np.interp(grid, times, values)
    samples -= samples.mean()

    # Blackman-Harris, sidelobes 92 dB down
    angle = 2 * np.pi * np.arange(grid.size) / (grid.size - 1)
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    weighted = samples * (a0 - a1 * np.cos(angle) + a2 * np.cos(2 * angle) - a3 * np.cos(3 * angle))

    def amplitude(frequency):
        return np.abs(np.sum(weighted * np.exp(-2j * np.pi * frequency * (grid - t0))))

    reference = amplitude(carrier)
    if not reference > 0:
        raise MeasurementError("no carrier in the window")
    return [(float(20 * np.log10(reference / amplitude(carrier - offset))),
             float(20 * np.log10(reference / amplitude(carrier + offset))))
            for offset in offsets]


def worse_side_dbc(sides):
    try:
        below, above = (float(level) for level in sides)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"expected a pair of sideband levels, not {sides!r}") from error
    if np.isnan(below) or np.isnan(above):
        raise MeasurementError(f"sideband levels are not numbers ({below}, {above})")
    return min(below, above)


# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

def trough(t, v, t0, t1):
    t, v = _signal(t, v)
    return float(_window(t, v, t0, t1)[1].min())


def peak(t, v, t0, t1):
    t, v = _signal(t, v)
    return float(_window(t, v, t0, t1)[1].max())


# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------

def nearest_count_code(counts, target=80):
    if not counts:
        raise MeasurementError("no ring counts to pick from")
    try:
        checked = {operator.index(code): operator.index(count) for code, count in counts.items()}
    except (AttributeError, TypeError) as error:
        raise MeasurementError(f"codes and counts must be integers ({error})") from error
    for code, count in checked.items():
        if not 0 <= code <= 31 or count < 0:
            raise MeasurementError(f"code {code} with count {count} is out of range")

    # at a tie the lower code, the faster ring, is kept as the search does
    return min(sorted(checked), key=lambda code: abs(checked[code] - target))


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
