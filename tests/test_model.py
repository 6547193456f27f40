# ----------------------------------------------------------------------------
# test_model.py  Known-answer tests for the loop and spur model
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from model_cases import (C1, FIRST_FREE_PERIOD, FIRST_KVCO, FIRST_PEAK_STEP, FIRST_REF_SPUR_DBC,
                         FIRST_STEP_WIDTH, R1, REF_FREQUENCY, REF_PERIOD, RING_PERIOD, VDD, cascade,
                         linear_ring, rc_notch_response)
from wave_cases import bessel_j
from wadil import model
from wadil.model import ModelError

UNITY = model.Filter(poles=np.array([]), residues=np.array([]), direct=1.0)
FIRST_OFFSET = RING_PERIOD / FIRST_FREE_PERIOD - 1


def paper_injection_spur_db(free_frequency, n=5):
    """Injection spur of "A 66.97pJ/bit, 0.0413mm2 Self-Aligned PLL-Calibrated
    Harmonic-Injection-Locked TX", section II, equation 1, raised by 20 log 9
    for the nine-phase edge combining."""
    return (20 * math.log10(n * abs(n * REF_FREQUENCY - free_frequency) / free_frequency)
            + 20 * math.log10(9))


def held_loop(free_period, response, kvco=0.0, alignment=0.0):
    """A loop whose ring runs free at free_period at vpre."""
    return model.Loop(REF_FREQUENCY, VDD, linear_ring(kvco, 1 / free_period), UNITY,
                      response=response, alignment=alignment)


# ----------------------------------------------------------------------------
# Injection spur
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("free_period", [FIRST_FREE_PERIOD, RING_PERIOD * (1 + 2e-4),
                                         RING_PERIOD * (1 - 5e-4)])
def test_injection_term_matches_paper(free_period):
    response = model.triangle_response(FIRST_PEAK_STEP, FIRST_STEP_WIDTH, free_period)
    if free_period < RING_PERIOD:
        response = model.PhaseResponse(response.positions, -response.steps, free_period)
    state = model.settled(held_loop(free_period, response))
    phase = model.carrier_phase(REF_FREQUENCY, state.step)
    level = -min(model.sidebands(phase, 1))
    assert level == pytest.approx(paper_injection_spur_db(1 / free_period), abs=0.5)


def test_settled_step_holds_the_offset():
    response = model.triangle_response(FIRST_PEAK_STEP, FIRST_STEP_WIDTH, FIRST_FREE_PERIOD)
    state = model.settled(held_loop(FIRST_FREE_PERIOD, response))
    position, step = model.injection_lock(response, FIRST_OFFSET, REF_PERIOD)
    assert state.step == pytest.approx(-REF_PERIOD * FIRST_OFFSET, abs=0.1e-12)
    assert state.step == pytest.approx(step, abs=0.1e-12)
    assert state.position == pytest.approx(position, abs=2e-12)

    # the stable side is the one nearer the edge, where the step falls
    assert -FIRST_STEP_WIDTH / 2 < position < 0


def test_first_circuit_reference_spur():
    response = model.triangle_response(FIRST_PEAK_STEP, FIRST_STEP_WIDTH, FIRST_FREE_PERIOD)
    loop = model.Loop(REF_FREQUENCY, VDD, linear_ring(FIRST_KVCO, 1 / FIRST_FREE_PERIOD), UNITY,
                      response=response)
    position, step = model.injection_lock(response, FIRST_OFFSET, REF_PERIOD)
    state = model.Settled(lag=-position, position=position, step=step, offset=FIRST_OFFSET, vctrl=VDD / 2)
    assert model.reference_spurs(loop, state)[1] == pytest.approx(FIRST_REF_SPUR_DBC, abs=3.0)


def test_injection_that_cannot_hold_the_offset_raises():
    response = model.triangle_response(20e-12, FIRST_STEP_WIDTH, FIRST_FREE_PERIOD)
    with pytest.raises(ModelError):
        model.injection_lock(response, FIRST_OFFSET, REF_PERIOD)


# ----------------------------------------------------------------------------
# FM tones and their sum
# ----------------------------------------------------------------------------

def test_ripple_tone_gives_bessel_sideband():
    kvco, amplitude = 32e6, 0.8e-3
    index = 9 * kvco * amplitude / REF_FREQUENCY
    expected = -20 * math.log10(bessel_j(1, index) / bessel_j(0, index))
    phase = model.carrier_phase(REF_FREQUENCY, 0.0, kvco, {1: amplitude})
    assert expected == pytest.approx(44.93, abs=0.01)
    for exact in (False, True):
        lower, upper = model.sidebands(phase, 1, exact=exact)
        assert lower == pytest.approx(expected, abs=0.5)
        assert upper == pytest.approx(expected, abs=0.5)


def test_second_harmonic_ripple_lands_at_twice_the_reference():
    kvco, amplitude = 32e6, 4e-3
    expected = -20 * math.log10(9 * kvco * amplitude / (2 * 2 * REF_FREQUENCY))
    phase = model.carrier_phase(REF_FREQUENCY, 0.0, kvco, {2: amplitude})
    assert min(model.sidebands(phase, 2)) == pytest.approx(expected, abs=0.1)
    assert min(model.sidebands(phase, 1)) > 200


def test_equal_tones_add_as_phasors():
    kvco = 32e6
    step = 2e-4 * REF_PERIOD
    # a ripple tone whose term equals the sawtooth's 45 eps
    amplitude = 2 * REF_FREQUENCY * 45 * 2e-4 / (9 * kvco)
    alone = min(model.sidebands(model.carrier_phase(REF_FREQUENCY, step), 1))
    ripple = model.aligned_ripple({1: amplitude}, step, kvco)
    both = min(model.sidebands(model.carrier_phase(REF_FREQUENCY, step, kvco, ripple), 1))
    against = {1: -ripple[1]}
    cancelled = min(model.sidebands(model.carrier_phase(REF_FREQUENCY, step, kvco, against), 1))
    assert alone == pytest.approx(-20 * math.log10(45 * 2e-4), abs=0.05)
    assert both == pytest.approx(alone - 20 * math.log10(2), abs=0.1)
    assert cancelled > alone + 30


def test_retarding_step_aligns_ripple_too():
    kvco, step = 32e6, -2e-4 * REF_PERIOD
    amplitude = 2 * REF_FREQUENCY * 45 * 2e-4 / (9 * kvco)
    alone = min(model.sidebands(model.carrier_phase(REF_FREQUENCY, step), 1))
    ripple = model.aligned_ripple({1: amplitude}, step, kvco)
    both = min(model.sidebands(model.carrier_phase(REF_FREQUENCY, step, kvco, ripple), 1))
    assert both == pytest.approx(alone - 20 * math.log10(2), abs=0.1)


# ----------------------------------------------------------------------------
# Ring-rate spur
# ----------------------------------------------------------------------------

def ring_times(period=RING_PERIOD, moved=None, shift=0.0):
    times = model.ring_slots() * period / 9 + 3e-9
    if moved is not None:
        times[moved] += shift
    return times


def test_even_ring_has_no_ring_rate_spur():
    assert min(model.ring_spurs(ring_times(), RING_PERIOD)) > 200


def test_one_moved_pulse_gives_closed_form_sidebands():
    shift = 24e-12
    lower, upper = model.ring_spurs(ring_times(moved=4, shift=shift), RING_PERIOD)
    carrier = abs(8 + np.exp(-2j * np.pi * 9 * shift / RING_PERIOD))
    assert upper == pytest.approx(20 * math.log10(carrier / (2 * math.sin(math.pi * 10 * shift / RING_PERIOD))),
                                  abs=0.05)
    assert lower == pytest.approx(20 * math.log10(carrier / (2 * math.sin(math.pi * 8 * shift / RING_PERIOD))),
                                  abs=0.05)
    assert min(lower, upper) == pytest.approx(35.4, abs=0.2)


@pytest.mark.parametrize("pair", [(1, 2), (0, 2), (7, 8)])
def test_phase_swapped_ring_is_rejected(pair):
    times = ring_times()
    times[list(pair)] = times[list(pair[::-1])]
    with pytest.raises(ModelError, match="ring order"):
        model.ring_spurs(times, RING_PERIOD)


def test_ring_rate_needs_nine_pulses():
    with pytest.raises(ModelError):
        model.ring_spurs(ring_times()[:8], RING_PERIOD)


# ----------------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("tt", "slow", "fast"), ("fast", "slow", "tt")])
def test_worst_corner_in_both_orders(order):
    values = {"tt": 41.5, "slow": 36.2, "fast": 38.9}
    figures = {corner: values[corner] for corner in order}
    assert model.worst_corner(figures, "low") == ("slow", 36.2)
    assert model.worst_corner(figures, "high") == ("tt", 41.5)


def test_worst_corner_refuses_a_missing_figure():
    with pytest.raises(ModelError):
        model.worst_corner({"tt": 41.5, "slow": float("nan")}, "low")
    with pytest.raises(ModelError):
        model.worst_corner({"tt": 41.5, "slow": None}, "low")


# ----------------------------------------------------------------------------
# Loop filter fit
# ----------------------------------------------------------------------------

def test_fit_follows_rc_and_notch():
    points = np.sort(np.append(np.logspace(np.log10(40e3), np.log10(90e6), 28),
                               [REF_FREQUENCY, 2 * REF_FREQUENCY]))
    fitted = model.fit_filter(points, rc_notch_response(points))
    check = np.logspace(np.log10(50e3), np.log10(20e6), 17)
    ratio = fitted.response(check) / rc_notch_response(check)
    assert np.max(np.abs(20 * np.log10(np.abs(ratio)))) < 0.1
    assert np.max(np.abs(np.degrees(np.angle(ratio)))) < 1.0
    assert fitted.dc_gain() == pytest.approx(1.0, abs=0.01)


# ----------------------------------------------------------------------------
# Phase margin and settling
# ----------------------------------------------------------------------------

def integrator_kvco(crossover):
    """Kvco for which Kpd 2 pi Kvco / 5 equals 2 pi crossover."""
    return 2 * np.pi * crossover * 5 / (2 * VDD)


def test_stable_loop_margin():
    loop = model.Loop(REF_FREQUENCY, VDD, linear_ring(integrator_kvco(1e6), REF_FREQUENCY * 5), UNITY)
    margin, crossover = model.phase_margin(loop)
    assert crossover == pytest.approx(1e6, rel=0.01)
    assert margin == pytest.approx(90 - 360 * 1e6 * REF_PERIOD / 4, abs=0.5)


def test_unstable_loop_margin():
    loop = model.Loop(REF_FREQUENCY, VDD, linear_ring(integrator_kvco(1e6), REF_FREQUENCY * 5),
                      cascade(250e3, 300e3, 360e3))
    margin, _ = model.phase_margin(loop)
    assert margin < 0


def test_rc_loop_margin():
    pole = 1 / (2 * np.pi * R1 * C1)
    loop = model.Loop(REF_FREQUENCY, VDD, linear_ring(integrator_kvco(1e6), REF_FREQUENCY * 5), cascade(pole))
    margin, crossover = model.phase_margin(loop)
    expected = 90 - math.degrees(math.atan(crossover / pole)) - 360 * crossover * REF_PERIOD / 4
    assert margin == pytest.approx(expected, abs=0.5)
    assert 60 < margin < 80


def test_static_lag_absorbs_the_residual():
    residual = 0.01
    kvco = integrator_kvco(1e6)
    loop = model.Loop(REF_FREQUENCY, VDD, linear_ring(kvco, 5 * REF_FREQUENCY * (1 + residual)), UNITY)
    state = model.settled(loop)
    expected = -residual * 5 * REF_FREQUENCY / kvco * REF_PERIOD / (2 * VDD)
    assert state.lag == pytest.approx(expected, rel=0.01)
    assert state.offset == pytest.approx(0.0, abs=1e-7)


def test_first_order_wakeup():
    residual = 0.027
    loop = model.Loop(REF_FREQUENCY, VDD, linear_ring(integrator_kvco(1e6), 5 * REF_FREQUENCY * (1 + residual)),
                      UNITY)
    run = model.transient(loop, 100)
    expected = math.log(residual / model.WAKEUP_BAND) / (2 * np.pi * 1e6)
    assert model.wakeup_time(run, REF_PERIOD) == pytest.approx(expected, rel=0.1)


def test_unstable_loop_does_not_settle():
    loop = model.Loop(REF_FREQUENCY, VDD, linear_ring(integrator_kvco(1e6), 5 * REF_FREQUENCY * 1.01),
                      cascade(250e3, 300e3, 360e3))
    with pytest.raises(ModelError):
        model.settled(loop, cycles=400)


# ----------------------------------------------------------------------------
# Injection in the phase-noise estimate
# ----------------------------------------------------------------------------

def sine_response(amplitude, points=400):
    positions = np.linspace(-RING_PERIOD / 2, RING_PERIOD / 2, points, endpoint=False)
    return model.PhaseResponse(positions, amplitude * np.sin(2 * np.pi * positions / RING_PERIOD), RING_PERIOD)


def test_local_slope_of_a_line():
    positions = np.linspace(-RING_PERIOD / 2, RING_PERIOD / 2, 41, endpoint=False)
    response = model.PhaseResponse(positions, 1e-13 + 2e-3 * positions, RING_PERIOD)
    slope, error = model.local_slope(response, 0.1 * RING_PERIOD, 0.06 * RING_PERIOD)
    assert slope == pytest.approx(2e-3, rel=1e-9)
    assert error < 1e-9


def test_local_slope_error_of_scattered_steps():
    # alternating scatter on a flat response leaves the line flat
    spacing = 0.01 * RING_PERIOD
    scatter = 0.1e-12
    positions = spacing * np.arange(-2, 3)
    response = model.PhaseResponse(positions, scatter * np.array([1, -1, 1, -1, 1]), RING_PERIOD)
    slope, error = model.local_slope(response, 0.0, 2.5 * spacing)
    residual = scatter * np.array([1, -1, 1, -1, 1]) - scatter / 5
    assert slope == pytest.approx(0.0, abs=1e-15)
    assert error == pytest.approx(np.sqrt(np.sum(residual ** 2) / 3 / (10 * spacing ** 2)), rel=1e-9)


def test_local_slope_across_the_period_end():
    amplitude = 5e-12
    slope, _ = model.local_slope(sine_response(amplitude), 0.499 * RING_PERIOD, 0.01 * RING_PERIOD)
    expected = 2 * np.pi * amplitude / RING_PERIOD * math.cos(2 * np.pi * 0.499)
    assert slope == pytest.approx(expected, rel=1e-3)


def test_local_slope_needs_points_on_both_sides():
    positions = np.linspace(-0.1, 0.0, 5) * RING_PERIOD
    response = model.PhaseResponse(positions, np.zeros(5), RING_PERIOD)
    with pytest.raises(ModelError):
        model.local_slope(response, 0.05 * RING_PERIOD, 0.2 * RING_PERIOD)


def integrator_loop(crossover=1e6):
    return model.Loop(REF_FREQUENCY, VDD, linear_ring(integrator_kvco(crossover), REF_FREQUENCY * 5), UNITY)


def test_no_injection_keeps_the_loop_margin():
    loop = integrator_loop()
    margin, crossover = model.injected_margin(loop, 0.0)
    expected_margin, expected_crossover = model.phase_margin(loop)
    assert margin == pytest.approx(expected_margin, abs=0.05)
    assert crossover == pytest.approx(expected_crossover, rel=1e-3)


def test_injection_adds_to_the_close_in_rejection():
    correction = 0.1
    offset = 1e3
    corner = 1e6 + correction * REF_FREQUENCY / (2 * np.pi)
    transfer = model.noise_transfer(integrator_loop(), offset, correction)
    assert transfer == pytest.approx((offset / corner) ** 2, rel=0.01)


def test_small_wrong_sign_slope_is_kept():
    loop = integrator_loop()
    assert model.injection_correction(loop, 0.1) == pytest.approx(-0.1)
    _, crossover = model.injected_margin(loop, -0.1)
    assert crossover == pytest.approx(1e6 - 0.1 * REF_FREQUENCY / (2 * np.pi), rel=0.01)


def test_wrong_sign_slope_beyond_the_loop_pull_raises():
    # the loop alone removes 2 pi 1 MHz / fref, about 0.31 of an error a cycle
    with pytest.raises(ModelError):
        model.injection_correction(integrator_loop(), 0.5)
