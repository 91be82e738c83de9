"""Tests for zero-crossing frequency."""
import numpy as np
import pytest

from measure import MeasureError, crossings, zero_crossing_frequency

F0 = 2.44e9


def irregular_times(stop, mean_step, seed=1):
    rng = np.random.default_rng(seed)
    return np.sort(rng.uniform(0, stop, int(stop / mean_step)))


def test_irregular_sine():
    t = irregular_times(20e-9, 1 / F0 / 20)
    v = 0.8 * np.sin(2 * np.pi * F0 * t + 0.3)
    assert zero_crossing_frequency(t, v) == pytest.approx(F0, rel=1e-3)


def test_rising_and_falling_edges():
    t = np.linspace(0, 10 / F0, 4001)
    v = np.sin(2 * np.pi * F0 * t - 0.1)
    period = 1 / F0
    offset = 0.1 / (2 * np.pi * F0)
    rising = crossings(t, v, edge="rise")
    falling = crossings(t, v, edge="fall")
    assert np.allclose(rising, offset + period * np.arange(10), atol=1e-15)
    assert np.allclose(falling, offset + period * (np.arange(10) + 0.5), atol=1e-15)


def test_window_selects_second_tone():
    t = np.linspace(0, 40e-9, 200001)
    phase = np.where(t < 20e-9, 2 * np.pi * 1e9 * t, 2 * np.pi * 2e9 * (t - 20e-9))
    v = np.sin(phase + 0.2)
    assert zero_crossing_frequency(t, v, t_stop=19e-9) == pytest.approx(1e9, rel=1e-4)
    assert zero_crossing_frequency(t, v, t_start=21e-9) == pytest.approx(2e9, rel=1e-4)


def test_sample_exactly_on_zero_counts_once():
    t = np.arange(9.0)
    v = np.array([-1, 0, 1, 0, -1, 0, 1, 0, -1], dtype=float)
    assert np.allclose(crossings(t, v), [1, 5])
    assert np.allclose(crossings(t, v, edge="fall"), [3, 7])


def test_too_few_crossings():
    t = np.linspace(0, 1.5 / F0, 200)
    with pytest.raises(MeasureError, match="need at least 3"):
        zero_crossing_frequency(t, np.sin(2 * np.pi * F0 * t + 0.1))


def test_flat_signal():
    t = np.linspace(0, 10e-9, 100)
    with pytest.raises(MeasureError, match="0 rising crossings"):
        zero_crossing_frequency(t, np.full_like(t, 0.9))


def test_bad_inputs():
    t = np.linspace(0, 1e-9, 10)
    with pytest.raises(MeasureError, match="shapes differ"):
        zero_crossing_frequency(t, t[:-1])
    with pytest.raises(MeasureError, match="NaN"):
        zero_crossing_frequency(t, np.full_like(t, np.nan))
    with pytest.raises(MeasureError, match="not sorted"):
        zero_crossing_frequency(t[::-1], np.sin(t))
    with pytest.raises(MeasureError, match="edge"):
        crossings(t, np.sin(t), edge="both")
    with pytest.raises(MeasureError, match="no samples"):
        zero_crossing_frequency(t, np.sin(t), t_start=2e-9)
