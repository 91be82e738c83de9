"""Tests for percent settling time."""
import math

import numpy as np
import pytest

from measure import MeasureError, settling_time_pct

TAU = 2e-6


def first_order_step(final, t_step=0.0, stop=30e-6, start_value=0.0):
    t = np.linspace(0, stop, 30001)
    rise = np.where(t < t_step, 0.0, 1 - np.exp(-(t - t_step) / TAU))
    return t, start_value + (final - start_value) * rise


def test_first_order_step():
    t, x = first_order_step(1.2)
    assert settling_time_pct(t, x, 1.2) == pytest.approx(TAU * math.log(50), rel=1e-4)


def test_tolerance_and_delay():
    t, x = first_order_step(0.9, t_step=5e-6)
    assert settling_time_pct(t, x, 0.9, tol=0.01, t0=5e-6) == pytest.approx(TAU * math.log(100), rel=1e-4)


def test_negative_final():
    t, x = first_order_step(-0.7)
    assert settling_time_pct(t, x, -0.7) == pytest.approx(TAU * math.log(50), rel=1e-4)


def test_approach_from_above():
    t, x = first_order_step(1.0, start_value=1.5)
    assert settling_time_pct(t, x, 1.0) == pytest.approx(TAU * math.log(25), rel=1e-4)


def test_ringing_uses_last_exit():
    t = np.linspace(0, 40e-6, 40001)
    x = 1 - np.exp(-t / TAU) * np.cos(2 * np.pi * t / 4e-6)
    result = settling_time_pct(t, x, 1.0)
    assert np.all(np.abs(x[t > result + 1e-9] - 1) <= 0.02)
    assert abs(x[t <= result][-1] - 1) > 0.02 - 1e-4
    assert result < TAU * math.log(50)


def test_inside_band_after_t0():
    t, x = first_order_step(1.0)
    assert settling_time_pct(t, x, 1.0, t0=20e-6) == 0.0


def test_never_settled():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasureError, match="not settled"):
        settling_time_pct(t, t / 1e-6, 2.0)


def test_bad_inputs():
    t, x = first_order_step(1.0)
    with pytest.raises(MeasureError, match="non-zero"):
        settling_time_pct(t, x, 0.0)
    with pytest.raises(MeasureError, match="shapes differ"):
        settling_time_pct(t, x[:-1], 1.0)
    with pytest.raises(MeasureError, match="too few samples"):
        settling_time_pct([], [], 1.0)
    with pytest.raises(MeasureError, match="tol"):
        settling_time_pct(t, x, 1.0, tol=0.0)
