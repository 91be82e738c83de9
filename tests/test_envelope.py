"""Tests for cycle envelope, amplitude settling and the reached flag."""
import math

import numpy as np
import pytest

from measure import MeasureError, cycle_envelope, reached, settling_time_db

F0 = 2.44e9
PERIOD = 1 / F0
NOMINAL_PP = 1.2


def sine(amplitude_pp, stop=100e-9, samples_per_cycle=200):
    t = np.arange(0, stop, PERIOD / samples_per_cycle)
    pp = amplitude_pp(t) if callable(amplitude_pp) else np.full_like(t, amplitude_pp)
    return t, 0.5 * pp * np.sin(2 * np.pi * F0 * t + 0.4)


def growing_then_steady(t, tau=10e-9, t_stop_growth=60e-9):
    return NOMINAL_PP * np.exp(np.minimum(t - t_stop_growth, 0) / tau)


# cycle envelope

def test_envelope_of_steady_sine():
    t, v = sine(NOMINAL_PP)
    t_cycle, amp = cycle_envelope(t, v)
    assert len(t_cycle) == pytest.approx(100e-9 * F0, abs=2)
    assert np.allclose(np.diff(t_cycle), PERIOD, rtol=1e-6)
    assert np.allclose(amp, NOMINAL_PP, rtol=1e-3)


def test_envelope_follows_growth():
    t, v = sine(growing_then_steady)
    t_cycle, amp = cycle_envelope(t, v)
    assert np.all(np.diff(amp[t_cycle < 59e-9]) > 0)
    assert np.allclose(amp, growing_then_steady(t_cycle - 0.5 * PERIOD), rtol=0.03)


def test_envelope_of_flat_signal_is_empty():
    t = np.linspace(0, 10e-9, 1000)
    t_cycle, amp = cycle_envelope(t, np.full_like(t, 0.3))
    assert len(t_cycle) == 0 and len(amp) == 0


# settling in dB

def test_settling_of_growing_sine():
    t, v = sine(growing_then_steady)
    t_cycle, amp = cycle_envelope(t, v)

    # 1 dB below final at t_stop_growth - tau ln(10) / 20
    expected = 60e-9 - 10e-9 * math.log(10) / 20
    result = settling_time_db(t_cycle, amp)
    assert expected - 0.5 * PERIOD <= result <= expected + 1.5 * PERIOD
    assert settling_time_db(t_cycle, amp, t0=10e-9) == pytest.approx(result - 10e-9)


def test_settling_of_decaying_overshoot():
    t_cycle = np.arange(1, 245) * PERIOD
    amp = 0.6 * (1 + 2 * np.exp(-t_cycle / 5e-9))

    # 1 dB above final at tau ln(2 / (10^(1/20) - 1))
    expected = 5e-9 * math.log(2 / (10 ** (1 / 20) - 1))
    result = settling_time_db(t_cycle, amp)
    assert expected - PERIOD < result <= expected


def test_tolerance_widens_band():
    t, v = sine(growing_then_steady)
    t_cycle, amp = cycle_envelope(t, v)
    expected = 60e-9 - 10e-9 * math.log(10 ** (3 / 20))
    result = settling_time_db(t_cycle, amp, tol_db=3.0)
    assert expected - 0.5 * PERIOD <= result <= expected + 1.5 * PERIOD


def test_already_settled_gives_first_cycle():
    t, v = sine(NOMINAL_PP)
    t_cycle, amp = cycle_envelope(t, v)
    assert settling_time_db(t_cycle, amp, t0=0.1e-9) == pytest.approx(t_cycle[0] - 0.1e-9)


def test_settling_rejects_bad_records():
    t_cycle = np.arange(1, 101) * PERIOD
    with pytest.raises(MeasureError, match="record too short"):
        settling_time_db(t_cycle, np.ones(100), final_window=3 * PERIOD)
    with pytest.raises(MeasureError, match="final amplitude is zero"):
        settling_time_db(t_cycle, np.zeros(100))
    with pytest.raises(MeasureError, match="negative"):
        settling_time_db(t_cycle, -np.ones(100))
    with pytest.raises(MeasureError, match="shapes differ"):
        settling_time_db(t_cycle, np.ones(99))


def test_still_growing_at_end_raises():
    t_cycle = np.arange(1, 245) * PERIOD
    amp = np.exp(t_cycle / 10e-9)
    with pytest.raises(MeasureError, match="last cycle is outside"):
        settling_time_db(t_cycle, amp)


# reached flag

def test_reached_when_steady():
    t_cycle, amp = cycle_envelope(*sine(growing_then_steady))
    assert reached(t_cycle, amp, 0.5 * NOMINAL_PP) == 1


def test_never_oscillating_sample_is_not_reached():
    t_cycle, amp = cycle_envelope(*sine(0.01 * NOMINAL_PP))
    assert np.allclose(amp, 0.01 * NOMINAL_PP, rtol=1e-3)
    assert reached(t_cycle, amp, NOMINAL_PP) == 0


def test_reached_needs_the_least_swing():
    assert reached(*cycle_envelope(*sine(1.1 * NOMINAL_PP)), NOMINAL_PP) == 1
    assert reached(*cycle_envelope(*sine(0.9 * NOMINAL_PP)), NOMINAL_PP) == 0


def test_still_growing_is_not_reached():
    t_cycle, amp = cycle_envelope(*sine(lambda t: NOMINAL_PP * np.exp((t - 100e-9) / 20e-9)))
    assert amp[-1] > 0.5 * NOMINAL_PP
    assert reached(t_cycle, amp, NOMINAL_PP) == 0


def test_flat_or_short_record_is_not_reached():
    t = np.linspace(0, 100e-9, 10000)
    assert reached(*cycle_envelope(t, np.full_like(t, 0.6)), NOMINAL_PP) == 0
    assert reached(np.arange(1, 4) * PERIOD, np.full(3, NOMINAL_PP), NOMINAL_PP) == 0


def test_reached_rejects_bad_nominal():
    t_cycle, amp = cycle_envelope(*sine(NOMINAL_PP))
    with pytest.raises(MeasureError, match="least_pp"):
        reached(t_cycle, amp, 0.0)
