# ----------------------------------------------------------------------------
# test_measure.py  Known-answer tests for the raw reader and measurements
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import raw_cases
from wave_cases import (BIT_TIME, CARRIER, REF_FREQUENCY, REF_PERIOD, RING_PERIOD,
                        bessel_j, dbm_to_amplitude, divider_record, drifting_duty_pulses,
                        jittered_time, locked_pattern, modulated_carrier, ook_signal,
                        ring_from_periods, settling_ring, stepped_carrier, stepped_periods)
from wadil import measure, rawfile
from wadil.measure import MeasurementError
from wadil.rawfile import RawFileError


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
# Non-finite input
# ----------------------------------------------------------------------------

def _divide(t, v):
    divided = np.cos(2 * np.pi * REF_FREQUENCY * np.linspace(0, 200e-9, t.size))
    return measure.divide_errors(t, v, divided, 20e-9, 180e-9)


NONFINITE_CALLS = {
    "crossings":         lambda t, v: measure.crossings(t, v, 0.0),
    "wakeup_time":       lambda t, v: measure.wakeup_time(t, v, 5e-9, REF_PERIOD),
    "carrier_frequency": lambda t, v: measure.carrier_frequency(t, v, 20e-9, 180e-9, REF_PERIOD),
    "output_power_dbm":  lambda t, v: measure.output_power_dbm(t, v, 20e-9, 180e-9),
    "mean_current_ua":   lambda t, v: measure.mean_current_ua(t, v, 20e-9, 180e-9),
    "bit_decisions":     lambda t, v: measure.bit_decisions(t, v, 20e-9, 40e-9, 4),
    "sidebands":         lambda t, v: measure.carrier_sidebands_dbc(t, v, 20e-9, 180e-9, [40.66e6]),
    "ring_frequency":    lambda t, v: measure.ring_frequency(t, v, 20e-9, 180e-9),
    "divide_errors":     _divide,
    "trough":            lambda t, v: measure.trough(t, v, 20e-9, 180e-9),
    "peak":              lambda t, v: measure.peak(t, v, 20e-9, 180e-9),
}


@pytest.mark.parametrize("bad", [np.nan, np.inf])
@pytest.mark.parametrize("vector", ["time", "signal"])
@pytest.mark.parametrize("name", sorted(NONFINITE_CALLS))
def test_nonfinite_input_raises(name, vector, bad):
    t = jittered_time(200e-9, 12e-12)
    v = 0.05 * np.sin(2 * np.pi * CARRIER * t)
    middle = np.searchsorted(t, 100e-9)
    if vector == "time":
        t = t.copy()
        t[middle] = bad
    else:
        v[middle] = bad
    with pytest.raises(MeasurementError, match="not finite"):
        NONFINITE_CALLS[name](t, v)


def test_divide_errors_checks_both_signals():
    t = jittered_time(200e-9, 12e-12)
    ring = np.sin(2 * np.pi * 5 * REF_FREQUENCY * t)
    divided = np.sin(2 * np.pi * REF_FREQUENCY * t)
    divided[np.searchsorted(t, 100e-9)] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        measure.divide_errors(t, ring, divided, 20e-9, 180e-9)


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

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


def test_wakeup_of_locked_ring_with_unequal_periods():
    # Five unequal periods sum to one reference period, so only a five-cycle
    # average is in the band once the ring is locked.
    periods = np.concatenate((stepped_periods((4, 0.08)), locked_pattern(12)))
    t, v, edges = ring_from_periods(periods)
    found = measure.wakeup_time(t, v, 0.2e-6, REF_PERIOD)
    assert found == pytest.approx(edges[4 + 5] - 0.2e-6, abs=50e-12)


def test_wakeup_of_ring_locked_from_release():
    t, v, edges = ring_from_periods(locked_pattern(8))
    found = measure.wakeup_time(t, v, 0.2e-6, REF_PERIOD)
    assert found == pytest.approx(edges[5] - 0.2e-6, abs=50e-12)


def test_wakeup_takes_last_exit_from_band():
    # In the band over periods 3 to 9, out again over 10 and 11
    periods = stepped_periods((3, 0.08), (7, 0.0), (2, -0.08), (20, 0.0))
    t, v, edges = ring_from_periods(periods)
    found = measure.wakeup_time(t, v, 0.2e-6, REF_PERIOD)
    assert found == pytest.approx(edges[12 + 5] - 0.2e-6, abs=50e-12)


def test_wakeup_uses_rising_edges():
    # Falling edges lie half a ring period later in this record
    periods = stepped_periods((6, -0.05), (20, 0.0))
    t, v, edges = ring_from_periods(periods)
    found = measure.wakeup_time(t, v, 0.2e-6, REF_PERIOD)
    assert found == pytest.approx(edges[6 + 5] - 0.2e-6, abs=50e-12)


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


def test_carrier_frequency_spans_every_whole_reference_cycle():
    # The carrier steps 400 ppm fast 2.2 reference cycles into a window of
    # 3.5, so three cycles (135 carrier cycles) read about 107 ppm and two read 0.
    t0, t1 = 15e-9, 15e-9 + 3.5 * REF_PERIOD
    step_time = t0 + 2.2 * REF_PERIOD
    t, v = stepped_carrier(step_time, 400e-6, 200e-9)
    first = np.ceil(CARRIER * t0) / CARRIER
    after = CARRIER * (1 + 400e-6)
    span = step_time - first + (135 - CARRIER * (step_time - first)) / after
    found = measure.carrier_frequency(t, v, t0, t1, REF_PERIOD)
    assert measure.carrier_error_ppm(found, REF_FREQUENCY) == pytest.approx(
        measure.carrier_error_ppm(135 / span, REF_FREQUENCY), abs=2.0)


def test_carrier_frequency_uses_rising_edges():
    # Duty drifts from 30 % to 70 %, so falling edges read about 2000 ppm slow
    t, v = drifting_duty_pulses(CARRIER, 200e-9)
    found = measure.carrier_frequency(t, v, 10e-9, 10e-9 + 3.3 * REF_PERIOD, REF_PERIOD)
    assert measure.carrier_error_ppm(found, REF_FREQUENCY) == pytest.approx(0.0, abs=1.0)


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
# Sidebands
# ----------------------------------------------------------------------------

SIDEBAND_START = 20e-9
SIDEBAND_STOP  = SIDEBAND_START + 2 * BIT_TIME
OFFSETS        = [20.33e6, 40.66e6, 101.65e6]


def sidebands(t, v):
    return measure.carrier_sidebands_dbc(t, v, SIDEBAND_START, SIDEBAND_STOP, OFFSETS)


def bessel_dbc(order, index):
    return -20 * np.log10(abs(bessel_j(order, index)) / bessel_j(0, index))


@pytest.mark.parametrize("index, offset", [(0.1, 20.33e6), (0.05, 101.65e6)])
def test_sidebands_of_fm_tone(index, offset):
    t, v = modulated_carrier(700e-9, index=index, index_offset=offset)
    levels = dict(zip(OFFSETS, sidebands(t, v)))
    expected = bessel_dbc(1, index)
    assert levels[offset][0] == pytest.approx(expected, abs=0.5)
    assert levels[offset][1] == pytest.approx(expected, abs=0.5)


def test_sidebands_follow_measured_carrier():
    # an unlocked carrier 2 % high, twelve resolution bins from 45 times the reference
    t, v = modulated_carrier(700e-9, index=0.1, carrier=1.02 * CARRIER)
    below, above = sidebands(t, v)[0]
    assert below == pytest.approx(bessel_dbc(1, 0.1), abs=0.5)
    assert above == pytest.approx(bessel_dbc(1, 0.1), abs=0.5)


def test_second_fm_sideband():
    t, v = modulated_carrier(700e-9, index=0.1)
    below, above = sidebands(t, v)[1]
    assert below == pytest.approx(bessel_dbc(2, 0.1), abs=0.5)
    assert above == pytest.approx(bessel_dbc(2, 0.1), abs=0.5)


def test_sidebands_of_am_tone():
    t, v = modulated_carrier(700e-9, depth=0.02, depth_offset=40.66e6)
    levels = sidebands(t, v)
    assert levels[1] == pytest.approx((40.0, 40.0), abs=0.1)
    assert min(levels[0] + levels[2]) > 90


@pytest.mark.parametrize("index", [0.01, -0.01])
def test_am_and_pm_at_one_offset_add_as_phasors(index):
    # Sidebands J1 + m/2 (J0 + J2) above and -J1 + m/2 (J0 + J2) below
    depth = 0.03
    t, v = modulated_carrier(700e-9, depth=depth, index=index)
    j0, j1, j2 = (bessel_j(order, index) for order in range(3))
    above = -20 * np.log10(abs(j1 + depth / 2 * (j0 + j2)) / j0)
    below = -20 * np.log10(abs(-j1 + depth / 2 * (j0 + j2)) / j0)
    levels = sidebands(t, v)[0]
    assert levels == pytest.approx((below, above), abs=0.1)
    assert measure.worse_side_dbc(levels) == pytest.approx(min(below, above), abs=0.1)
    assert abs(levels[0] - levels[1]) > 5


def test_carrier_without_sidebands():
    t, v = modulated_carrier(700e-9)
    for below, above in sidebands(t, v):
        assert below > 90 and above > 90


def test_sidebands_need_resolution_and_samples():
    t, v = modulated_carrier(700e-9, index=0.1)
    with pytest.raises(MeasurementError, match="resolve"):
        measure.carrier_sidebands_dbc(t, v, SIDEBAND_START, SIDEBAND_STOP, [5e6])
    with pytest.raises(MeasurementError, match="positive"):
        measure.carrier_sidebands_dbc(t, v, SIDEBAND_START, SIDEBAND_STOP, [-20.33e6])
    with pytest.raises(MeasurementError, match="not numbers"):
        measure.carrier_sidebands_dbc(t, v, SIDEBAND_START, SIDEBAND_STOP, ["20 MHz"])
    with pytest.raises(MeasurementError):
        measure.carrier_sidebands_dbc(t, v, SIDEBAND_START, 720e-9, OFFSETS)
    with pytest.raises(MeasurementError, match="coarse"):
        measure.carrier_sidebands_dbc(t[::25], v[::25], SIDEBAND_START, SIDEBAND_STOP, OFFSETS)


@pytest.mark.parametrize("sides, worse", [((38.2, 41.5), 38.2), ((41.5, 38.2), 38.2),
                                          ((-3.0, 12.0), -3.0), ((12.0, -3.0), -3.0)])
def test_worse_side_is_nearer_the_carrier(sides, worse):
    assert measure.worse_side_dbc(sides) == worse


@pytest.mark.parametrize("sides", [(np.nan, 40.0), (40.0,), (40.0, 41.0, 42.0), ("low", 40.0)])
def test_worse_side_rejects_garbled_pair(sides):
    with pytest.raises(MeasurementError):
        measure.worse_side_dbc(sides)


# ----------------------------------------------------------------------------
# Ring and divider
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("residual", [0.027, -0.031, 0.0])
def test_ring_frequency_on_jittered_grid(residual):
    frequency = 5 * REF_FREQUENCY * (1 + residual)
    t = jittered_time(1.2e-6, 40e-12)
    v = 0.6 + 0.55 * np.sin(2 * np.pi * frequency * t + 0.7)
    found = measure.ring_frequency(t, v, 0.1e-6, 1.1e-6)
    assert found == pytest.approx(frequency, rel=1e-6)


def test_ring_frequency_uses_rising_edges():
    frequency = 5 * REF_FREQUENCY
    t, v = drifting_duty_pulses(frequency, 1.2e-6, ramp=200e-12)
    found = measure.ring_frequency(t, v, 0.1e-6, 1.1e-6)
    assert found == pytest.approx(frequency, rel=1e-6)


def test_ring_frequency_needs_a_whole_cycle():
    t = jittered_time(100e-9, 40e-12)
    v = np.sin(2 * np.pi * 5 * REF_FREQUENCY * t)
    with pytest.raises(MeasurementError):
        measure.ring_frequency(t, v, 10e-9, 14e-9)


def test_clean_divide_by_five():
    t, ring, divided, rises = divider_record([5] * 12)
    assert measure.divide_errors(t, ring, divided, rises[0] - 1e-9, t[-1]) == 0


def test_one_divide_by_four():
    t, ring, divided, rises = divider_record([5, 5, 5, 4, 5, 5, 5, 5])
    assert measure.divide_errors(t, ring, divided, rises[0] - 1e-9, t[-1]) == 1


def test_divide_errors_of_both_kinds():
    t, ring, divided, rises = divider_record([5, 6, 5, 5, 4, 5, 5, 10])
    assert measure.divide_errors(t, ring, divided, rises[0] - 1e-9, t[-1]) == 3


def test_divide_errors_count_whole_periods_inside_window():
    # the divide by four is the fourth period, which the window leaves out
    t, ring, divided, rises = divider_record([5, 5, 5, 4, 5, 5, 5, 5])
    assert measure.divide_errors(t, ring, divided, rises[0] - 1e-9, rises[3] + 1e-9) == 0
    assert measure.divide_errors(t, ring, divided, rises[3] - 1e-9, rises[5] + 1e-9) == 1


def test_divide_errors_count_between_rising_edges():
    # the high phase of one period is a ring cycle longer while every period holds five
    t, ring, divided, rises = divider_record([5] * 8, high_counts=[2, 2, 2, 3, 2, 2, 2, 2])
    assert measure.divide_errors(t, ring, divided, rises[0] - 1e-9, t[-1]) == 0


def test_divide_errors_count_rising_ring_edges():
    # a 100 ps ring pulse at a divider edge falls before the divider's 150 ps delay
    t, ring, divided, rises = divider_record([5] * 8, narrow=[15])
    assert measure.divide_errors(t, ring, divided, rises[0] - 1e-9, t[-1]) == 0


def test_divide_errors_raise_on_dead_signals():
    t, ring, divided, rises = divider_record([5] * 6)
    with pytest.raises(MeasurementError, match="ring tap"):
        measure.divide_errors(t, np.full_like(t, 0.6), divided, rises[0] - 1e-9, t[-1])
    with pytest.raises(MeasurementError, match="divider period"):
        measure.divide_errors(t, ring, divided, rises[0] - 1e-9, rises[1] - 1e-9)


# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

def test_trough_and_peak_inside_window():
    t = jittered_time(60e-9, 15e-12)
    v = 0.9 + 0.45 * np.sin(2 * np.pi * CARRIER * t)
    v[(t > 50e-9) & (t < 51e-9)] = 2.0
    v[(t > 2e-9) & (t < 3e-9)] = -0.5
    assert measure.trough(t, v, 5e-9, 45e-9) == pytest.approx(0.45, abs=1e-3)
    assert measure.peak(t, v, 5e-9, 45e-9) == pytest.approx(1.35, abs=1e-3)


def test_trough_and_peak_at_window_ends():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([1.0, 0.0, -0.4])
    assert measure.trough(t, v, 0.2e-9, 0.7e-9) == pytest.approx(0.3)
    assert measure.peak(t, v, 0.2e-9, 0.7e-9) == pytest.approx(0.8)
    assert measure.trough(t, -v, 0.2e-9, 0.7e-9) == pytest.approx(-0.8)


def test_levels_raise_outside_record():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError):
        measure.peak(t, np.ones(11), 5e-9, 12e-9)
    with pytest.raises(MeasurementError):
        measure.trough(t, np.ones(11), 5e-9, 5e-9)


# ----------------------------------------------------------------------------
# Band search code
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("counts, code", [
    ({14: 83, 15: 78}, 15),
    ({15: 78, 14: 83}, 15),
    ({14: 82, 15: 77}, 14),
    ({15: 77, 14: 82}, 14),
])
def test_nearest_count_code(counts, code):
    assert measure.nearest_count_code(counts) == code


@pytest.mark.parametrize("counts", [{14: 81, 15: 79}, {15: 79, 14: 81}])
def test_nearest_count_code_tie_keeps_faster_ring(counts):
    assert measure.nearest_count_code(counts) == 14


def test_nearest_count_code_over_every_code():
    # 81 at code 13 and 78 at code 14, so the nearest count lies above the target
    counts = {code: int(round(120 * 0.97 ** code)) for code in range(32)}
    assert (counts[13], counts[14]) == (81, 78)
    assert measure.nearest_count_code(counts) == 13


def test_nearest_count_code_rejects_bad_input():
    with pytest.raises(MeasurementError):
        measure.nearest_count_code({})
    with pytest.raises(MeasurementError):
        measure.nearest_count_code({32: 80})
    with pytest.raises(MeasurementError):
        measure.nearest_count_code({4: 80.5})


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

PATTERN = [1, 1, 0, 1, 0, 0, 1, 0]


def test_ook_pattern_decided():
    t, v = ook_signal(PATTERN)
    decided = measure.bit_decisions(t, v, 100e-9, BIT_TIME, len(PATTERN))
    assert list(decided) == PATTERN
    assert measure.bit_errors(decided, PATTERN) == 0


def test_ook_threshold_is_midway():
    # a weak one at 58 % and a leaking zero at 42 % of the full carrier
    t, v = ook_signal([1, 0.58, 0, 1, 0.42, 0, 1, 0])
    decided = measure.bit_decisions(t, v, 100e-9, BIT_TIME, 8)
    assert list(decided) == PATTERN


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
