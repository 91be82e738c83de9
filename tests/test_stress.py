"""Tests for the terminal-voltage peaks of the stress bench."""
import numpy as np
import pytest

from measure import MeasureError
from measure.stress import junction_peaks, peak_across

T = np.linspace(0, 1e-9, 1001)
SINE = np.sin(2 * np.pi * 2.44e9 * T)


def test_peak_across_a_sine_on_an_offset():
    assert peak_across(1.8 + 0.5 * SINE, np.zeros_like(T)) == pytest.approx(2.3, abs=1e-3)
    assert peak_across(np.zeros_like(T), 1.8 + 0.5 * SINE) == pytest.approx(2.3, abs=1e-3)


def test_peak_across_takes_the_negative_side_too():
    assert peak_across(-1.2 + 0.1 * SINE, np.zeros_like(T)) == pytest.approx(1.3, abs=1e-3)


def test_junctions_follow_the_diffusion_nearer_the_body():
    # drain and source swap halfway, so each side is the drain for half the record
    first = np.where(T < 0.5e-9, 2.0, 0.3)
    second = np.where(T < 0.5e-9, 0.3, 2.2)
    body = np.zeros_like(T)
    assert junction_peaks(first, second, body) == pytest.approx((0.3, 2.2))
    assert junction_peaks(second, first, body) == pytest.approx((0.3, 2.2))


def test_unequal_records_fail():
    with pytest.raises(MeasureError):
        peak_across(SINE, SINE[:-1])
    with pytest.raises(MeasureError):
        junction_peaks(SINE, SINE, SINE[:-1])


def test_empty_or_garbled_records_fail():
    with pytest.raises(MeasureError):
        peak_across([], [])
    with pytest.raises(MeasureError):
        peak_across([0.0, np.nan], [0.0, 0.0])
