# ----------------------------------------------------------------------------
# test_measure.py  Known-answer tests for the raw reader and measurements
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import raw_cases
from wadil import measure, rawfile
from wadil.measure import MeasurementError
from wadil.rawfile import RawFileError

REF_FREQUENCY = 20.33e6
REF_PERIOD    = 1 / REF_FREQUENCY
CARRIER       = 45 * REF_FREQUENCY
RING_PERIOD   = REF_PERIOD / 5


def jittered_time(stop, step, seed=1):
    """A non-uniform time grid, as ngspice's step control gives."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.3, 1.7, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def dbm_to_amplitude(dbm, r=50):
    return np.sqrt(2 * r * 1e-3 * 10 ** (dbm / 10))


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_crossings_interpolate_both_edges():
    t = np.linspace(0, 2e-9, 2001)
    v = np.sin(2 * np.pi * 1e9 * t + 0.3)
    rising = measure.crossings(t, v, 0.0)
    falling = measure.crossings(t, v, 0.0, rising=False)
    start = -0.3 / (2 * np.pi * 1e9)
    assert rising == pytest.approx([start + 1e-9, start + 2e-9], abs=1e-14)
    assert falling == pytest.approx([start + 0.5e-9, start + 1.5e-9], abs=1e-14)


def test_crossings_raise_without_edge():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        measure.crossings(t, np.full(11, 0.2), 0.6)


def test_signal_must_be_sane():
    with pytest.raises(MeasurementError):
        measure.crossings([0, 1e-9], [0, 1, 2], 0.5)
    with pytest.raises(MeasurementError):
        measure.crossings([0, 2e-9, 1e-9], [0, 1, 0], 0.5)
    with pytest.raises(MeasurementError):
        measure.crossings([0, 1e-9, 2e-9], [0, np.nan, 0], 0.5)


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

def settling_ring(error_start, tau, t_release=0.2e-6, stop=4e-6, offset=0.0):
    """Ring whose period error decays as error_start exp(-t/tau), plus an offset."""
    t = np.arange(0, stop, RING_PERIOD / 40)
    since = np.clip(t - t_release, 0, None)
    error = error_start * np.exp(-since / tau) + offset
    frequency = np.where(t >= t_release, 1 / (RING_PERIOD * (1 + error)), 0.0)
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(t))))
    v = np.where(t >= t_release, 0.6 - 0.6 * np.cos(2 * np.pi * phase), 0.0)
    return t, v


def expected_wakeup(error_start, tau, tolerance=5e-4):
    # Error averaged over the five cycles before a crossing
    window = 5 * RING_PERIOD
    gain = tau / window * (np.exp(window / tau) - 1)
    return tau * np.log(error_start * gain / tolerance)


@pytest.mark.parametrize("error_start, tau", [(0.03, 500e-9), (-0.027, 400e-9)])
def test_wakeup_matches_exponential_settling(error_start, tau):
    t, v = settling_ring(error_start, tau)
    found = measure.wakeup_time(t, v, 0.2e-6, REF_PERIOD)
    assert found == pytest.approx(expected_wakeup(abs(error_start), tau), rel=0.01)


def test_wakeup_tolerance_is_respected():
    t, v = settling_ring(0.03, 500e-9)
    tight = measure.wakeup_time(t, v, 0.2e-6, REF_PERIOD, tolerance=2.5e-4)
    loose = measure.wakeup_time(t, v, 0.2e-6, REF_PERIOD)
    assert tight - loose == pytest.approx(500e-9 * np.log(2), rel=0.03)


def test_wakeup_raises_when_ring_never_settles():
    t, v = settling_ring(0.03, 500e-9, offset=1e-3)
    with pytest.raises(MeasurementError, match="never settles"):
        measure.wakeup_time(t, v, 0.2e-6, REF_PERIOD)


def test_wakeup_raises_when_ring_leaves_band():
    t, v = settling_ring(0.03, 500e-9)
    late = t > 3.5e-6
    drifted = np.concatenate((t[~late], 3.5e-6 + (t[late] - 3.5e-6) * 1.002))
    with pytest.raises(MeasurementError, match="never settles"):
        measure.wakeup_time(drifted, v, 0.2e-6, REF_PERIOD)


def test_wakeup_raises_on_dead_ring():
    t = np.linspace(0, 2e-6, 1001)
    with pytest.raises(MeasurementError):
        measure.wakeup_time(t, np.zeros_like(t), 0.2e-6, REF_PERIOD)


# ----------------------------------------------------------------------------
# Carrier frequency and power
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ppm", [50.0, -50.0, 0.0])
def test_carrier_frequency_offset(ppm):
    t = jittered_time(130e-9, 12e-12)
    frequency = CARRIER * (1 + ppm * 1e-6)
    v = 0.05 * np.sin(2 * np.pi * frequency * t + 1.0) + 0.01
    found = measure.carrier_frequency(t, v, 15e-9, 125e-9, REF_PERIOD)
    assert measure.carrier_error_ppm(found, REF_FREQUENCY) == pytest.approx(ppm, abs=1.0)


def test_carrier_frequency_needs_a_reference_cycle():
    t = jittered_time(60e-9, 12e-12)
    v = np.sin(2 * np.pi * CARRIER * t)
    with pytest.raises(MeasurementError):
        measure.carrier_frequency(t, v, 10e-9, 50e-9, REF_PERIOD)


def test_carrier_error_ppm_sign():
    assert measure.carrier_error_ppm(45 * 20e6 * 1.0001, 20e6) == pytest.approx(100.0)
    assert measure.carrier_error_ppm(9 * 20e6, 20e6, ratio=9) == pytest.approx(0.0)


def test_output_power_of_known_sine():
    t = jittered_time(60e-9, 15e-12)
    amplitude = dbm_to_amplitude(-15.0)
    v = amplitude * np.sin(2 * np.pi * CARRIER * t + 0.4) + 0.3
    single = measure.output_power_dbm(t, v, 7.3e-9, 55.1e-9)
    double = measure.output_power_dbm(t, 2 * (v - 0.3), 7.3e-9, 55.1e-9)
    assert single == pytest.approx(-15.0, abs=0.05)
    assert double - single == pytest.approx(20 * np.log10(2), abs=0.05)


def test_output_power_depends_on_load():
    t = jittered_time(30e-9, 15e-12)
    v = np.sin(2 * np.pi * CARRIER * t)
    assert (measure.output_power_dbm(t, v, 2e-9, 28e-9, r=100)
            - measure.output_power_dbm(t, v, 2e-9, 28e-9)) == pytest.approx(-3.01, abs=0.05)


def test_output_power_raises_on_flat_or_short_window():
    t = jittered_time(30e-9, 15e-12)
    with pytest.raises(MeasurementError):
        measure.output_power_dbm(t, np.full_like(t, 0.1), 2e-9, 28e-9)
    with pytest.raises(MeasurementError):
        measure.output_power_dbm(t, np.sin(2 * np.pi * CARRIER * t), 2e-9, 2.5e-9)
    with pytest.raises(MeasurementError):
        measure.output_power_dbm(t, np.sin(2 * np.pi * CARRIER * t), 2e-9, 40e-9)


# ----------------------------------------------------------------------------
# Mean current
# ----------------------------------------------------------------------------

def test_mean_current_weights_time():
    # A 1 mA pulse for 10 % of 10 ns, sampled 100 times denser than the rest
    dense = np.linspace(0, 1e-9, 201)
    sparse = np.linspace(1e-9, 10e-9, 10)[1:]
    t = np.concatenate((dense, [1e-9 + 1e-15], sparse))
    i = np.concatenate((np.full(dense.size, 1e-3), np.zeros(sparse.size + 1)))
    assert measure.mean_current_ua(t, i, 0, 10e-9) == pytest.approx(100.0, rel=1e-3)
    assert np.mean(i) * 1e6 > 800


def test_mean_current_of_sine_over_part_window():
    t = jittered_time(40e-9, 20e-12)
    i = 200e-6 + 80e-6 * np.sin(2 * np.pi * 1e8 * t)
    t0, t1 = 3e-9, 37e-9
    exact = 200e-6 + 80e-6 * (np.cos(2 * np.pi * 1e8 * t0) - np.cos(2 * np.pi * 1e8 * t1)) \
        / (2 * np.pi * 1e8 * (t1 - t0))
    assert measure.mean_current_ua(t, i, t0, t1) == pytest.approx(exact * 1e6, rel=1e-4)


def test_mean_current_window_outside_record():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError):
        measure.mean_current_ua(t, np.ones(11), 5e-9, 12e-9)


# ----------------------------------------------------------------------------
# OOK bits
# ----------------------------------------------------------------------------

BIT_TIME = 1 / 3e6
PATTERN  = [1, 1, 0, 1, 0, 0, 1, 0]


def ook_signal(pattern, t_first=100e-9, seed=3):
    t = jittered_time(t_first + len(pattern) * BIT_TIME + 20e-9, 40e-12, seed)
    bit = np.clip(((t - t_first) // BIT_TIME).astype(int), 0, len(pattern) - 1)
    data = np.where(t >= t_first, np.asarray(pattern)[bit], 0)

    # Envelope rises and falls with the tank's 5 ns time constant
    envelope = np.zeros_like(t)
    for index in range(1, t.size):
        decay = np.exp(-(t[index] - t[index - 1]) / 5e-9)
        envelope[index] = data[index] + (envelope[index - 1] - data[index]) * decay
    noise = np.random.default_rng(seed).normal(0, 1e-3, t.size)
    carrier = 0.056 * (envelope + 0.002) * np.sin(2 * np.pi * CARRIER * t)
    return t, carrier + noise


def test_ook_pattern_decided():
    t, v = ook_signal(PATTERN)
    decided = measure.bit_decisions(t, v, 100e-9, BIT_TIME, len(PATTERN))
    assert list(decided) == PATTERN
    assert measure.bit_errors(decided, PATTERN) == 0


def test_ook_single_flip_counts_one():
    t, v = ook_signal(PATTERN)
    decided = measure.bit_decisions(t, v, 100e-9, BIT_TIME, len(PATTERN))
    flipped = list(PATTERN)
    flipped[4] = 1 - flipped[4]
    assert measure.bit_errors(decided, flipped) == 1


def test_ook_without_contrast_raises():
    t, v = ook_signal([1] * 8)
    with pytest.raises(MeasurementError, match="contrast"):
        measure.bit_decisions(t, v, 100e-9, BIT_TIME, 8)
    t, v = ook_signal([0] * 8)
    with pytest.raises(MeasurementError):
        measure.bit_decisions(t, 0.01 * v, 100e-9, BIT_TIME, 8)


def test_ook_record_too_short_raises():
    t, v = ook_signal(PATTERN)
    with pytest.raises(MeasurementError):
        measure.bit_decisions(t, v, 100e-9, BIT_TIME, len(PATTERN) + 2)


def test_bit_errors_length_mismatch():
    with pytest.raises(MeasurementError):
        measure.bit_errors([1, 0, 1], [1, 0])


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

def test_raw_binary_and_ascii_round_trip(tmp_path):
    case = raw_cases.ramp_case()
    for vectors in (rawfile.read(raw_cases.write_binary(tmp_path / "ramp.raw", case)),
                    rawfile.read(raw_cases.write_ascii(tmp_path / "ramp_ascii.raw", case))):
        assert set(vectors) == set(case)
        for name in case:
            assert vectors[name] == pytest.approx(case[name], rel=1e-12, abs=1e-30)


def test_raw_named_vectors(tmp_path):
    path = raw_cases.write_binary(tmp_path / "ramp.raw", raw_cases.ramp_case())
    vectors = rawfile.read(path, names=["V(OUT)"])
    assert sorted(vectors) == ["time", "v(out)"]
    with pytest.raises(RawFileError, match="no vector"):
        rawfile.read(path, names=["v(missing)"])


@pytest.mark.parametrize("writer", [raw_cases.write_truncated, raw_cases.write_garbled,
                                    raw_cases.write_unknown, raw_cases.write_complex])
def test_raw_broken_files_raise(tmp_path, writer):
    path = writer(tmp_path / "broken.raw")
    with pytest.raises(RawFileError):
        rawfile.read(path)


def test_raw_truncated_message(tmp_path):
    path = raw_cases.write_truncated(tmp_path / "short.raw")
    with pytest.raises(RawFileError, match="truncated"):
        rawfile.read(path)


def test_raw_missing_and_empty_files(tmp_path):
    with pytest.raises(RawFileError):
        rawfile.read(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError):
        rawfile.read(tmp_path / "empty.raw")


def test_raw_reads_ngspice_output(tmp_path):
    binary, ascii = raw_cases.write_ngspice(tmp_path)
    vectors = rawfile.read(binary)
    t = vectors["time"]
    assert t[0] == 0 and t[-1] == pytest.approx(5e-9)
    assert np.all(np.diff(t) > 0)
    assert vectors["v(mid)"] == pytest.approx(np.full(t.size, 0.4), abs=1e-9)
    assert vectors["i(vsup)"] == pytest.approx(np.full(t.size, -0.4e-3), rel=1e-6)

    # RC step of 1 ns time constant, edge centred at 1.005 ns
    late = t > 1.2e-9
    expected = 1 - np.exp(-(t[late] - 1.005e-9) / 1e-9)
    assert vectors["v(out)"][late] == pytest.approx(expected, abs=0.01)

    text = rawfile.read(ascii)
    for name in vectors:
        assert text[name] == pytest.approx(vectors[name], rel=1e-9, abs=1e-15)


def test_raw_truncated_ngspice_file(tmp_path):
    binary, _ = raw_cases.write_ngspice(tmp_path)
    data = binary.read_bytes()
    binary.write_bytes(data[:-100])
    with pytest.raises(RawFileError, match="truncated"):
        rawfile.read(binary)
