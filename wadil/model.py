# ----------------------------------------------------------------------------
# model.py  Type-I loop, injection and spur model
# ----------------------------------------------------------------------------
import math
import numbers
from dataclasses import dataclass, field

import numpy as np

STAGES        = 9
RATIO         = 5
CARRIER_RATIO = STAGES * RATIO

# Wake-up band on the ring period averaged over a reference cycle, as the
# transistor measurement uses it
WAKEUP_BAND   = 5e-4

# Samples of one reference cycle for the carrier's spectrum
SPECTRUM_POINTS = 4096


class ModelError(ValueError):
    pass


# ============================================================================
# Loop filter
# ============================================================================
@dataclass
class Filter:
    """H(s) = direct + sum of residue / (s - pole), every pole real."""
    poles:    np.ndarray
    residues: np.ndarray
    direct:   float

    def response(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.direct + np.sum(self.residues / (s[..., None] - self.poles), axis=-1)

    def dc_gain(self):
        return float(self.direct - np.sum(self.residues / self.poles))


def fit_filter(frequency, response, per_decade=3, floor=0.03):
    """Least-squares residues on a fixed grid of real poles.

    An RC network has only real poles, so a grid of them from the lowest
    point to a decade above the highest represents it once the residues are
    free. Errors are weighed against the magnitude, floored so that the null
    does not take over the fit. No pole lies below the data, and the lowest
    point's magnitude is held as the DC gain, because residues there would
    otherwise set the DC gain freely.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 8:
        raise ModelError("a filter fit needs at least eight points of frequency and response")
    if np.any(frequency <= 0) or not np.all(np.isfinite(response)):
        raise ModelError("filter points must have positive frequencies and finite responses")

    order = np.argsort(frequency)
    frequency, response = frequency[order], response[order]
    low, high = np.log10(frequency[0]), np.log10(frequency[-1]) + 1
    count = int(round((high - low) * per_decade)) + 1
    poles = -2 * np.pi * np.logspace(low, high, count)

    s = 2j * np.pi * frequency
    basis = np.column_stack([1 / (s[:, None] - poles), np.ones_like(s)])
    weight = 1 / np.maximum(np.abs(response), floor)
    dc_row = np.append(-1 / poles, 1.0) * 10 / abs(response[0])
    matrix = np.vstack([(basis * weight[:, None]).real, (basis * weight[:, None]).imag, dc_row])
    target = np.concatenate([(response * weight).real, (response * weight).imag, [10.0]])

    # Scale the columns, because the pole terms span five decades in size
    scale = np.linalg.norm(matrix, axis=0)
    solution, *_ = np.linalg.lstsq(matrix / scale, target, rcond=1e-12)
    solution /= scale
    return Filter(poles=poles, residues=solution[:-1], direct=float(solution[-1]))


def fit_error(fitted, frequency, response, floor=0.1):
    """Worst magnitude (dB) and phase (deg) error of a fit where |H| is above floor."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    inside = np.abs(response) >= floor
    ratio = fitted.response(frequency[inside]) / response[inside]
    return (float(np.max(np.abs(20 * np.log10(np.abs(ratio))))),
            float(np.max(np.abs(np.degrees(np.angle(ratio))))))


def response_from_points(points):
    """Frequencies and complex responses from filter-bench figures (mag_db_X, phase_deg_X, X_hz)."""
    labels = sorted(name[len("mag_db_"):] for name in points if name.startswith("mag_db_"))
    rows = []
    for label in labels:
        if f"phase_deg_{label}" not in points or f"{label}_hz" not in points:
            continue
        magnitude = 10 ** (points[f"mag_db_{label}"] / 20)
        rows.append((points[f"{label}_hz"], magnitude * np.exp(1j * np.radians(points[f"phase_deg_{label}"]))))
    if len(rows) < 8:
        raise ModelError(f"{len(rows)} filter points with both magnitude and phase, eight needed")
    rows.sort()
    return np.array([r[0] for r in rows]), np.array([r[1] for r in rows])


# ============================================================================
# Injection phase response
# ============================================================================
@dataclass
class PhaseResponse:
    """Ring phase step (s, positive advances the ring) against the pulse
    position (s) relative to the free-running p0 falling edge."""
    positions: np.ndarray
    steps:     np.ndarray
    period:    float

    def __post_init__(self):
        self.positions = np.asarray(self.positions, dtype=float)
        self.steps = np.asarray(self.steps, dtype=float)
        if self.positions.shape != self.steps.shape or self.positions.size < 3:
            raise ModelError("a phase response needs three or more positions with their steps")
        order = np.argsort(self.positions)
        self.positions, self.steps = self.positions[order], self.steps[order]

    def step(self, position):
        return np.interp(position, self.positions, self.steps, period=self.period)

    def largest(self):
        return float(np.max(np.abs(self.steps)))


def triangle_response(peak, width, period, points=400):
    """A step that rises linearly from width ahead of the edge to peak, and falls back to zero at the edge."""
    positions = np.linspace(-period / 2, period / 2, points, endpoint=False)
    steps = np.where((positions > -width) & (positions < 0),
                     peak * (1 - np.abs(positions + width / 2) / (width / 2)), 0.0)
    return PhaseResponse(positions, steps, period)


# ============================================================================
# Loop
# ============================================================================
@dataclass
class Loop:
    """Block figures of one corner.

    frequency_points holds (vctrl in V, free-running ring frequency in Hz)
    pairs at the searched code. alignment is the pulse position against
    the p0 falling edge when the XOR average sits at vpre.
    """
    ref_frequency:    float
    vdd:              float
    frequency_points: tuple
    filter:           Filter
    response:         PhaseResponse = None
    alignment:        float = 0.0
    ripple:           dict = field(default_factory=dict)

    @property
    def vpre(self):
        return self.vdd / 2

    @property
    def ref_period(self):
        return 1 / self.ref_frequency

    def ring_frequency(self, vctrl):
        v, f = np.asarray(sorted(self.frequency_points), dtype=float).T
        if v.size < 2:
            raise ModelError("the ring needs two or more vctrl points")
        # linear beyond the measured ends, along the end slopes
        slope_low, slope_high = (f[1] - f[0]) / (v[1] - v[0]), (f[-1] - f[-2]) / (v[-1] - v[-2])
        inside = np.interp(vctrl, v, f)
        return np.where(vctrl < v[0], f[0] + slope_low * (vctrl - v[0]),
                        np.where(vctrl > v[-1], f[-1] + slope_high * (vctrl - v[-1]), inside))

    def kvco(self):
        """Small-signal gain at vpre (Hz/V)."""
        delta = 0.05 * self.vdd
        return float((self.ring_frequency(self.vpre + delta) - self.ring_frequency(self.vpre - delta))
                     / (2 * delta))

    def residual(self):
        """Free-running offset at vpre against five times the reference."""
        return float(self.ring_frequency(self.vpre) / (RATIO * self.ref_frequency) - 1)


def xor_level(lag, ref_period, vdd):
    """XOR average for a divider lagging its quarter-period lock point by lag (s).

    Both inputs have 50 % duty, so the average is vdd theta / pi for a
    divider phase theta in [0, pi], and the characteristic repeats as a
    triangle.
    """
    theta = np.pi / 2 + 2 * np.pi * lag / ref_period
    wrapped = (theta + np.pi) % (2 * np.pi) - np.pi
    return vdd * np.abs(wrapped) / np.pi


# ============================================================================
# Discrete-time loop
# ============================================================================
# The XOR takes the divided phase at each divider edge, twice per reference
# cycle, so the model steps half a reference cycle at a time, with the XOR
# average held over each half. The filter's poles are real, so its hold
# discretisation is exact pole by pole. The injection pulse acts at the start
# of every second half step. The ring's lag is the time by which its p0
# falling edge trails the position at which the XOR averages vpre.
@dataclass
class Transient:
    time:   np.ndarray          # end of each reference cycle after release (s)
    lag:    np.ndarray          # lag at each pulse (s)
    period: np.ndarray          # ring period averaged over each reference cycle (s)
    vctrl:  np.ndarray          # vctrl averaged over each reference cycle (V)
    step:   np.ndarray          # injection step of each pulse (s)


def transient(loop, cycles, start_lag=0.0):
    half = loop.ref_period / 2
    ideal = RATIO * loop.ref_frequency
    poles, residues, direct = loop.filter.poles, loop.filter.residues, loop.filter.direct

    # Exact hold response of each pole over half a cycle
    decay = np.exp(poles * half)
    gain = (decay - 1) / poles
    mean_state = gain / half
    mean_input = (gain - half) / (poles * half)

    state = np.zeros_like(poles)
    lag = float(start_lag)
    lags, periods, levels, steps = [], [], [], []
    for cycle in range(cycles):
        lags.append(lag)
        step = 0.0
        if loop.response is not None:
            step = float(loop.response.step(loop.alignment - lag))
            lag -= step
        steps.append(step)

        start = lag + step
        average = 0.0
        for _ in range(2):
            drive = xor_level(lag, loop.ref_period, loop.vdd) - loop.vpre
            vctrl = loop.vpre + float(np.dot(residues, state * mean_state + drive * mean_input)) + direct * drive
            state = state * decay + drive * gain
            lag += half * (1 - float(loop.ring_frequency(vctrl)) / ideal)
            average += vctrl / 2
        periods.append((loop.ref_period + lag - start) / RATIO)
        levels.append(average)
        if not np.isfinite(lag) or abs(lag) > 100 * loop.ref_period:
            raise ModelError(f"the ring slips past 100 reference cycles after {cycle + 1}, so the loop "
                             f"does not lock (free-running offset at vpre {loop.residual() * 100:.2f} %)")

    time = loop.ref_period * np.arange(1, cycles + 1)
    return Transient(time, np.array(lags), np.array(periods), np.array(levels), np.array(steps))


def wakeup_time(run, ref_period, band=WAKEUP_BAND):
    """Last time the cycle-averaged period leaves the band around a fifth of the reference period."""
    error = np.abs(run.period / (ref_period / RATIO) - 1)
    outside = np.nonzero(error > band)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if error.size - first < 10:
        raise ModelError(f"the modelled period never settles within {band:g} "
                         f"(last error {error[-1]:.3g})")
    return float(run.time[first])


@dataclass
class Settled:
    lag:      float             # ring lag at the pulse (s)
    position: float             # pulse position against the p0 falling edge (s)
    step:     float             # injection step per pulse (s)
    offset:   float             # free-running offset at the settled vctrl
    vctrl:    float             # (V)


def settled(loop, cycles=2000, start_lag=0.0, tolerance=1e-15):
    """Settled state, from a run long enough that the lag stops moving."""
    run = transient(loop, cycles, start_lag)
    tail = run.lag[-cycles // 10:]
    if np.ptp(tail) > max(tolerance, 1e-6 * loop.ref_period):
        raise ModelError(f"the loop has not settled after {cycles} reference cycles "
                         f"(lag moves by {np.ptp(tail) * 1e12:.3g} ps over the last tenth)")
    vctrl = float(run.vctrl[-1])
    offset = float(loop.ring_frequency(vctrl) / (RATIO * loop.ref_frequency) - 1)
    return Settled(lag=float(run.lag[-1]), position=loop.alignment - float(run.lag[-1]),
                   step=float(run.step[-1]), offset=offset, vctrl=vctrl)


def injection_lock(response, offset, ref_period):
    """Pulse position and step that hold a free-running offset by injection alone.

    offset is the free-running frequency over five times the reference, less
    one, so a slow ring needs a positive (advancing) step. The step must equal the phase the ring gains over a reference cycle,
    ref_period times the offset, and the position must lie where the step
    falls as the pulse moves later, so that the lock is stable.
    """
    needed = -ref_period * offset
    grid = np.linspace(-response.period / 2, response.period / 2, 20001)
    error = response.step(grid) - needed
    slope = np.gradient(response.step(grid), grid)
    roots = np.nonzero((np.sign(error[:-1]) != np.sign(error[1:])) & (slope[:-1] < 0))[0]
    if roots.size == 0:
        raise ModelError(f"the injection cannot hold a {needed * 1e12:.1f} ps step per pulse "
                         f"(largest {response.largest() * 1e12:.1f} ps)")
    k = roots[0]
    position = grid[k] - error[k] * (grid[k + 1] - grid[k]) / (error[k + 1] - error[k])
    return float(position), float(response.step(position))


# ============================================================================
# Open loop
# ============================================================================
# L(s) = Kpd H(s) 2 pi Kvco / (5 s) Zoh(s), with Kpd = vdd / pi per radian of
# divided phase. The XOR's update twice per reference cycle enters as a hold
# of half a reference period (a delay of a quarter period).
def open_loop(loop, frequency):
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency
    hold = loop.ref_period / 2
    zoh = (1 - np.exp(-s * hold)) / (s * hold)
    detector = loop.vdd / np.pi
    return detector * loop.filter.response(frequency) * 2 * np.pi * loop.kvco() / (RATIO * s) * zoh


def worst_margin(frequency, gain):
    """Smallest phase margin (deg) over the downward unity-gain crossings, and its crossing (Hz)."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossings = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    margins = []
    for k in crossings:
        share = np.log(magnitude[k]) / np.log(magnitude[k] / magnitude[k + 1])
        at = frequency[k] * (frequency[k + 1] / frequency[k]) ** share
        margins.append((180 + phase[k] + share * (phase[k + 1] - phase[k]), at))
    return min(margins)


def phase_margin(loop, low=1e3, high=None, points=20000):
    """Worst phase margin (deg) over every unity-gain crossing, and that crossing (Hz)."""
    high = high or 4 * loop.ref_frequency
    frequency = np.logspace(np.log10(low), np.log10(high), points)
    gain = open_loop(loop, frequency)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise ModelError(f"the loop gain is below one already at {low:g} Hz")
    if magnitude[-1] >= 1:
        raise ModelError(f"the loop gain is still above one at {high:g} Hz")

    return worst_margin(frequency, gain)


# ============================================================================
# Spurs
# ============================================================================
# The carrier is 45 times the reference and nine times the ring phase, so a
# ring timing lag e(t) is a carrier phase of -2 pi 45 fref e(t), and a vctrl
# tone A cos(k w t) a carrier phase of 9 Kvco A sin(k w t) / (k fref). The
# terms are summed as one carrier phase over a reference cycle, so tones at
# the same offset add as phasors.
def carrier_phase(ref_frequency, step=0.0, kvco=0.0, ripple=None, points=SPECTRUM_POINTS):
    """Carrier phase (rad) over one reference cycle from the pulse.

    step is the injection step per pulse (s). ripple maps a harmonic of the
    reference to a complex vctrl amplitude (V) with the pulse at time zero.
    """
    ref_period = 1 / ref_frequency
    t = ref_period * np.arange(points) / points
    carrier = CARRIER_RATIO * ref_frequency

    # the ring gains the step back linearly over the cycle
    lag = step * (t / ref_period - 0.5)
    phase = -2 * np.pi * carrier * lag

    for harmonic, amplitude in (ripple or {}).items():
        omega = 2 * np.pi * harmonic * ref_frequency
        phase += STAGES * 2 * np.pi * kvco * np.real(amplitude * np.exp(1j * omega * t) / (1j * omega))
    return phase


def sidebands(phase, harmonic, exact=False):
    """Carrier over the lower and upper sideband (dB) at a harmonic of the phase's period.

    As narrowband FM each sideband is the phase's own Fourier coefficient, so
    both sides are equal. exact=True reads the spectrum of exp(j phase)
    instead, whose sides split once the index nears 0.1 rad.
    """
    phase = np.asarray(phase, dtype=float)
    if exact:
        spectrum = np.fft.fft(np.exp(1j * phase)) / phase.size
        carrier = abs(spectrum[0])
    else:
        spectrum = np.fft.fft(phase) / phase.size
        carrier = 1.0

    # a term that is exactly zero reads as 300 dB down rather than infinity
    floor = 1e-15 * carrier
    return (float(20 * np.log10(carrier / max(abs(spectrum[-harmonic]), floor))),
            float(20 * np.log10(carrier / max(abs(spectrum[harmonic]), floor))))


def aligned_ripple(ripple, step, kvco):
    """Ripple tones of unknown phase, put in phase with the sawtooth at each harmonic.

    The sawtooth's carrier-phase phasor at every harmonic is -j sign(step), and
    a vctrl tone A gives 9 Kvco A / (2 j k fref), so a real amplitude of the
    sign of step times Kvco adds to it in full.
    """
    sign = -1.0 if step * kvco < 0 else 1.0
    return {harmonic: sign * abs(amplitude) for harmonic, amplitude in ripple.items()}


def reference_spurs(loop, state, harmonics=(1, 2)):
    """Worse sideband (dB under the carrier) at each harmonic of the reference, settled loop."""
    ripple = aligned_ripple(loop.ripple, state.step, loop.kvco())
    phase = carrier_phase(loop.ref_frequency, state.step, loop.kvco(), ripple)
    return {harmonic: min(sidebands(phase, harmonic)) for harmonic in harmonics}


# ============================================================================
# Ring-rate spur
# ============================================================================
def ring_slots():
    """Time slot of each branch's pulse within a ring period, in ninths.

    Branch k opens on the rise of phase k. The cells invert, so phase k rises
    k stage delays after p0 and half a period later again when k is odd.
    """
    return np.array([k // 2 if k % 2 == 0 else (k + STAGES) // 2 for k in range(STAGES)])


def ring_positions(times, period):
    """Each branch's pulse (s) against its even slot, checked for ring order."""
    times = np.asarray(times, dtype=float)
    if times.shape != (STAGES,) or not np.all(np.isfinite(times)):
        raise ModelError(f"expected {STAGES} finite pulse times, got {times!r}")
    ideal = ring_slots() * period / STAGES
    error = times - times[0] - ideal
    error = (error + period / 2) % period - period / 2
    error -= np.angle(np.mean(np.exp(2j * np.pi * error / period))) * period / (2 * np.pi)
    worst = int(np.argmax(np.abs(error)))
    if abs(error[worst]) > period / (4 * STAGES):
        raise ModelError(f"branch {worst}'s pulse lies {error[worst] * 1e12:.0f} ps from its slot, "
                         "so the pulses are not in ring order")
    return error


def ring_spurs(times, period, widths=None):
    """Carrier over the sidebands at minus and plus the ring rate (dB), at the combiner.

    The combiner output is a train of nine branch pulses a ring period. Its
    line at m / period is the sum over branches of exp(-j 2 pi m t_k / period),
    weighted by each pulse's own fundamental when widths are given.
    """
    offsets = ring_positions(times, period)
    at = ring_slots() * period / STAGES + offsets
    weights = np.ones(STAGES)
    if widths is not None:
        weights = np.abs(np.sin(np.pi * STAGES * np.asarray(widths, dtype=float) / period))

    def line(m):
        return abs(np.sum(weights * np.exp(-2j * np.pi * m * at / period)))

    carrier = line(STAGES)
    return (float(20 * np.log10(carrier / line(STAGES - 1))),
            float(20 * np.log10(carrier / line(STAGES + 1))))


# ============================================================================
# Corners
# ============================================================================
def worst_corner(figures, worst="low"):
    """The corner whose figure is worst, and that figure.

    worst is "low" for a figure held to a minimum and "high" for one held to
    a maximum. A figure that is not a number cannot be ranked, so it raises.
    """
    if worst not in ("low", "high"):
        raise ModelError(f"worst must be 'low' or 'high', not {worst!r}")
    if not figures:
        raise ModelError("no corners to pick from")
    for corner, value in figures.items():
        if not isinstance(value, numbers.Real) or math.isnan(value):
            raise ModelError(f"corner {corner} has no number ({value!r})")
    pick = min if worst == "low" else max
    corner = pick(sorted(figures), key=lambda name: figures[name])
    return corner, figures[corner]


# ============================================================================
# Phase noise estimate
# ============================================================================
# ngspice devices are silent in a transient, so the ring's phase noise is an
# estimate from .noise of one stage held at the middle of its edge. A stage
# delay is a fixed charge over the starving current, so a current noise i
# moves an edge by the integral of i over the edge, divided by the current.
# Per edge of length td in a period T, white noise gives a fractional
# frequency noise S_y = S_i td / (I^2 T) and slow (flicker) noise
# S_y = (td / T)^2 S_i / I^2. The shared bias moves all eighteen edges together.
EDGES = 2 * STAGES


def split_white(spectrum):
    """White floor and the excess above it (flicker) of a noise spectrum."""
    spectrum = np.asarray(spectrum, dtype=float)
    floor = float(np.min(spectrum))
    return floor, spectrum - floor


def ring_frequency_noise(falling, rising, common):
    """Fractional frequency noise of the ring (1/Hz, one-sided) at offsets well below its rate.

    falling and rising are the fractional current noise (1/Hz) of one stage's
    own devices on its falling and rising edge, and common that of the shared
    bias, as seen by the mean of both edges' currents.
    """
    share = 1 / EDGES
    total = np.asarray(common, dtype=float).copy()
    for own in (falling, rising):
        white, flicker = split_white(own)
        total += STAGES * (share ** 2 * flicker + share * white)
    return total


def period_jitter(falling, rising, ring_frequency):
    """Ring period jitter (s rms) from the stages' own white noise, S_y = 2 sigma^2 f0."""
    white = STAGES / EDGES * (split_white(falling)[0] + split_white(rising)[0])
    return float(np.sqrt(white / (2 * ring_frequency)))


def phase_noise_dbc(offset, frequency_noise, carrier):
    """Single-sideband phase noise (dBc/Hz), L = (f0 / f)^2 S_y / 2."""
    offset = np.asarray(offset, dtype=float)
    return 10 * np.log10(carrier ** 2 * np.asarray(frequency_noise) / (2 * offset ** 2))


def local_slope(response, position, window):
    """Slope of the step against the pulse position, and its standard error,
    from a line through every measured point within window (s) of position.

    The points must lie on both sides of position, because a slope carried
    past the last measured point is not a measurement.
    """
    offsets = (response.positions - position + response.period / 2) % response.period - response.period / 2
    near = np.abs(offsets) <= window
    if near.sum() < 3 or not np.any(offsets[near] < 0) or not np.any(offsets[near] > 0):
        raise ModelError(f"the pulse settles at {position * 1e9:.3f} ns, where the measured positions within "
                         f"{window * 1e12:.0f} ps do not lie on both sides of it")
    x, y = offsets[near], response.steps[near]
    slope, intercept = np.polyfit(x, y, 1)
    residual = y - (slope * x + intercept)
    error = np.sqrt(np.sum(residual ** 2) / (x.size - 2) / np.sum((x - x.mean()) ** 2))
    return float(slope), float(error)


def injected_gain(loop, offset, correction=0.0):
    """Open-loop gain L + I of the loop with a once-a-cycle injection.

    The injection takes a share of the phase error once a reference cycle, a
    first-order discrete-time correction I(z) = c z^-1 / (1 - z^-1). A
    negative share (a pulse on a rising slope) pushes the error further.
    """
    offset = np.asarray(offset, dtype=float)
    gain = open_loop(loop, offset)
    if correction:
        z = np.exp(2j * np.pi * offset / loop.ref_frequency)
        gain = gain + correction / (z - 1)
    return gain


def injected_margin(loop, correction, low=1e3, points=20000):
    """Worst phase margin (deg) and its crossing (Hz) of L + I up to half the reference.

    Both terms are integrators at low offsets, so a negative share larger
    than the loop's own pull reverses the sum's sign and the loop cannot hold.
    """
    frequency = np.logspace(np.log10(low), np.log10(loop.ref_frequency / 2), points)
    gain = injected_gain(loop, frequency, correction)
    if np.real(gain[0] * 2j * np.pi * frequency[0]) <= 0:
        raise ModelError(f"a correction of {correction:.3g} per cycle outweighs the loop's own pull, "
                         "so the loop does not hold the phase")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1 or magnitude[-1] >= 1:
        raise ModelError(f"with a correction of {correction:.3g} per cycle the loop gain does not "
                         f"cross one between {low:g} Hz and half the reference")

    return worst_margin(frequency, gain)


def injection_correction(loop, slope):
    """Share of a ring phase error that one pulse removes, from the local slope of the phase response.

    A lag e moves the pulse to alignment - e, so the step changes by -slope e
    and the error after the pulse is (1 + slope) e. A share of either sign is
    kept as long as the loop with it stays stable.
    """
    correction = -float(slope)
    margin, _ = injected_margin(loop, correction)
    if margin <= 0:
        raise ModelError(f"a correction of {correction:.3g} per cycle leaves the loop "
                         f"{margin:.1f} degrees of phase margin")
    return correction


def steepest_correction(response, points=4001):
    """Largest share of a phase error that one pulse can remove anywhere in the ring period."""
    grid = np.linspace(-response.period / 2, response.period / 2, points)
    return float(np.max(-np.gradient(response.step(grid), grid)))


def noise_transfer(loop, offset, correction=0.0):
    """Ring phase noise transfer |1 / (1 + L + I)|^2 of the loop, with injection when correction is not zero."""
    return np.abs(1 / (1 + injected_gain(loop, offset, correction))) ** 2


def integrated_jitter(offset, dbc, carrier):
    """rms jitter (s) of a phase-noise curve (dBc/Hz) over its offsets."""
    phase = 2 * np.trapezoid(10 ** (np.asarray(dbc) / 10), offset)
    return float(np.sqrt(phase) / (2 * np.pi * carrier))
