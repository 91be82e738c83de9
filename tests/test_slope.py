"""Tests for frequency along a vtune ramp and the largest rise between points."""
import numpy as np
import pytest

from measure import MeasureError
from measure.slope import frequency_along, largest_rise

POINTS = np.round(np.arange(0.2, 1.6 + 1e-9, 0.1), 3)


def ramp_record(frequency_of, start=0.15, stop=1.65, duration=150e-9, step=2e-12):
    """A sine whose frequency follows frequency_of(control) while control ramps linearly."""
    t = np.arange(0, duration, step)
    control = start + (stop - start) * t / duration
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(frequency_of(control[:-1]) * step)))
    return t, 0.6 * np.sin(phase + 0.4), control


def linear(control):
    return 2.60e9 - 100e6 * control


def test_recovers_a_linear_tuning_curve():
    t, v, control = ramp_record(linear)
    freq = frequency_along(t, v, control, POINTS, 0.05)
    assert freq == pytest.approx(linear(POINTS), abs=0.3e6)


def test_falling_curve_has_a_negative_largest_step():
    t, v, control = ramp_record(linear)
    rise, index = largest_rise(POINTS, frequency_along(t, v, control, POINTS, 0.05))
    assert rise == pytest.approx(-10e6, abs=0.3e6)
    assert 0 <= index < len(POINTS) - 1


def test_finds_a_rise_at_the_low_end():
    # up by 4 MHz a step to 0.5 V, then falling
    def curve(control):
        return np.where(control < 0.5, 2.60e9 + 40e6 * (control - 0.5), 2.60e9 - 100e6 * (control - 0.5))

    t, v, control = ramp_record(curve)
    rise, index = largest_rise(POINTS, frequency_along(t, v, control, POINTS, 0.05))
    assert rise == pytest.approx(4e6, abs=0.3e6)
    assert POINTS[index] < 0.35


@pytest.mark.parametrize("order", [1, -1])
def test_larger_of_two_rises_wins_in_either_order(order):
    steps = np.full(len(POINTS) - 1, -5e6)
    steps[2], steps[9] = (3e6, 1e6)[::order]
    freq = 2.6e9 + np.concatenate(([0.0], np.cumsum(steps)))
    rise, index = largest_rise(POINTS, freq)
    assert rise == pytest.approx(3e6)
    assert index == (2 if order == 1 else 9)


def test_bin_without_enough_cycles_fails():
    t, v, control = ramp_record(linear, stop=1.0)
    with pytest.raises(MeasureError):
        frequency_along(t, v, control, POINTS, 0.05)


def test_no_oscillation_fails():
    t, _, control = ramp_record(linear)
    with pytest.raises(MeasureError):
        frequency_along(t, np.full_like(t, 0.3), control, POINTS, 0.05)


@pytest.mark.parametrize(
    "points, freq",
    [
        ([0.2], [2.6e9]),
        ([0.2, 0.3], [2.6e9]),
        ([0.3, 0.2], [2.6e9, 2.59e9]),
        ([0.2, 0.3], [2.6e9, np.nan]),
    ],
)
def test_garbled_points_fail(points, freq):
    with pytest.raises(MeasureError):
        largest_rise(points, freq)


def test_garbled_record_fails():
    t, v, control = ramp_record(linear)
    with pytest.raises(MeasureError):
        frequency_along(t, v, control[:-1], POINTS, 0.05)
    v = v.copy()
    v[100] = np.nan
    with pytest.raises(MeasureError):
        frequency_along(t, v, control, POINTS, 0.05)
    with pytest.raises(MeasureError):
        frequency_along(t, v, control, POINTS[::-1], 0.05)
