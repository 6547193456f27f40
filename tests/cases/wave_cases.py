# ----------------------------------------------------------------------------
# wave_cases.py  Synthetic waveforms with known answers
# ----------------------------------------------------------------------------
import math

import numpy as np

REF_FREQUENCY = 20.33e6
REF_PERIOD    = 1 / REF_FREQUENCY
CARRIER       = 45 * REF_FREQUENCY
RING_PERIOD   = REF_PERIOD / 5
BIT_TIME      = 1 / 3e6


def jittered_time(stop, step, seed=1):
    """A non-uniform time grid, as ngspice's step control gives."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.3, 1.7, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def dbm_to_amplitude(dbm, r=50):
    return np.sqrt(2 * r * 1e-3 * 10 ** (dbm / 10))


def bessel_j(order, x, terms=30):
    return sum((-1) ** m * (x / 2) ** (2 * m + order)
               / (math.factorial(m) * math.factorial(m + order)) for m in range(terms))


# ============================================================================
# Ring taps
# ============================================================================

def settling_ring(error_start, tau, t_release=0.2e-6, stop=4e-6, offset=0.0):
    """Ring whose period error decays as error_start exp(-t/tau), plus an offset."""
    t = np.arange(0, stop, RING_PERIOD / 40)
    since = np.clip(t - t_release, 0, None)
    error = error_start * np.exp(-since / tau) + offset
    frequency = np.where(t >= t_release, 1 / (RING_PERIOD * (1 + error)), 0.0)
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(t))))
    v = np.where(t >= t_release, 0.6 - 0.6 * np.cos(2 * np.pi * phase), 0.0)
    return t, v


def ring_from_periods(periods, t_release=0.2e-6, seed=5):
    """Ring held low until t_release, then one cycle for each given period.

    Rising crossings of mid-swing fall at the returned edge times, and
    falling crossings halfway between them.
    """
    periods = np.asarray(periods, dtype=float)
    edges = t_release + periods[0] / 4 + np.concatenate(([0.0], np.cumsum(periods)))
    knots = np.concatenate(([t_release], edges))
    turns = np.concatenate(([0.0], np.arange(edges.size) + 0.25))

    t = jittered_time(edges[-1], RING_PERIOD / 60, seed)
    phase = np.interp(t, knots, turns)
    v = np.where(t >= t_release, 0.6 - 0.6 * np.cos(2 * np.pi * phase), 0.0)
    return t, v, edges


def locked_pattern(cycles):
    """Five unequal ring periods that sum to one reference period, repeated."""
    shares = np.array([1.015, 0.995, 1.010, 0.985, 0.995])
    return np.tile(RING_PERIOD * shares, cycles)


def stepped_periods(*segments):
    """Concatenated runs of (count, relative period error)."""
    return np.concatenate([np.full(count, RING_PERIOD * (1 + error)) for count, error in segments])


# ============================================================================
# Pulse trains
# ============================================================================

def drifting_duty_pulses(frequency, stop, first_duty=0.3, last_duty=0.7, ramp=50e-12, seed=7):
    """Trapezoid pulses with rising edges at k / frequency and a duty ramp.

    Falling edges drift by (last_duty - first_duty) over the record, so only
    rising edges give the true frequency.
    """
    t = jittered_time(stop, ramp / 5, seed)
    period = 1 / frequency
    cycle = np.floor(t / period)
    duty = first_duty + (last_duty - first_duty) * cycle / (stop / period)
    since = t - cycle * period
    v = np.clip(since / ramp, 0, 1) - np.clip((since - duty * period) / ramp, 0, 1)
    return t, 1.2 * v


def divider_record(counts, high_counts=None, narrow=(), delay=150e-12, ramp=60e-12, seed=9):
    """Ring tap and divider output for divider periods of the given ring counts.

    The ring tap is high for half of each cycle, except the cycles listed in
    narrow, which are high for 100 ps. The divider rises a delay after every
    count-th ring rising edge and falls a delay after the high_counts-th one
    (the first two of each period by default).
    """
    counts = np.asarray(counts, dtype=int)
    high_counts = np.full(counts.size, 2) if high_counts is None else np.asarray(high_counts)
    cycles = int(counts.sum()) + 3
    t = jittered_time((cycles + 1) * RING_PERIOD, ramp / 4, seed)

    def step(edge):
        return np.clip((t - edge) / ramp + 0.5, 0, 1)

    # ring rises through mid-swing a quarter period into each cycle
    ring_edges = (np.arange(cycles) + 0.25) * RING_PERIOD
    high_times = np.full(cycles, RING_PERIOD / 2)
    high_times[list(narrow)] = 100e-12
    ring = sum(step(edge) - step(edge + high) for edge, high in zip(ring_edges, high_times))

    starts = np.concatenate(([0], np.cumsum(counts)))
    rises = ring_edges[starts] + delay
    falls = ring_edges[starts[:-1] + high_counts] + delay
    divided = sum(step(rise) - step(fall) for rise, fall in zip(rises, falls)) + step(rises[-1])
    return t, 1.2 * ring, 1.2 * divided, rises


# ============================================================================
# Carriers
# ============================================================================

def stepped_carrier(step_time, error_after, stop, amplitude=0.05, seed=11):
    """Carrier at exactly 45 times the reference, stepped by error_after at step_time."""
    t = jittered_time(stop, 12e-12, seed)
    after = CARRIER * (1 + error_after)
    turns = np.where(t < step_time, CARRIER * t, CARRIER * step_time + after * (t - step_time))
    return t, amplitude * np.sin(2 * np.pi * turns) + 0.01


def modulated_carrier(stop, depth=0.0, depth_offset=20.33e6, index=0.0, index_offset=20.33e6,
                      carrier=CARRIER, amplitude=0.3, seed=13):
    """Carrier with AM depth cos(2 pi f t) and PM index sin(2 pi f t), each at its own offset."""
    t = jittered_time(stop, 12e-12, seed)
    envelope = 1 + depth * np.cos(2 * np.pi * depth_offset * t)
    phase = index * np.sin(2 * np.pi * index_offset * t)
    return t, amplitude * envelope * np.cos(2 * np.pi * carrier * t + phase) + 0.6


# ============================================================================
# OOK
# ============================================================================

def ook_signal(pattern, t_first=100e-9, seed=3):
    """Load voltage for bits whose carrier amplitudes are pattern (0 to 1)."""
    t = jittered_time(t_first + len(pattern) * BIT_TIME + 20e-9, 40e-12, seed)
    bit = np.clip(((t - t_first) // BIT_TIME).astype(int), 0, len(pattern) - 1)
    data = np.where(t >= t_first, np.asarray(pattern, dtype=float)[bit], 0)

    # Envelope rises and falls with the tank's 5 ns time constant
    envelope = np.zeros_like(t)
    for index in range(1, t.size):
        decay = np.exp(-(t[index] - t[index - 1]) / 5e-9)
        envelope[index] = data[index] + (envelope[index - 1] - data[index]) * decay
    noise = np.random.default_rng(seed).normal(0, 1e-3, t.size)
    carrier = 0.056 * (envelope + 0.002) * np.sin(2 * np.pi * CARRIER * t)
    return t, carrier + noise
