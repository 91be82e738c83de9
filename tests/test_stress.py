"""Tests for the terminal-voltage peaks of the stress bench."""
import numpy as np
import pytest

from measure import MeasureError
from measure.stress import OXIDE_AND_JUNCTION, junction_peaks, largest_stress, peak_across, stress_group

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


def test_terms_fall_in_their_groups():
    assert stress_group("gate-source") == "kit"
    assert stress_group("source-body") == "kit"
    assert stress_group("drain-body") == "body"
    assert stress_group("mim") == "mim"
    with pytest.raises(MeasureError):
        stress_group("gate-bulk")


def test_oxide_and_junction_leave_the_mims_out():
    results = [
        (2.41, "mim", "bank c6a"),
        (1.84, "gate-drain", "pair m1"),
        (1.90, "drain-body", "pair m2"),
        (1.20, "source-body", "cascode m3"),
    ]
    assert largest_stress(results, OXIDE_AND_JUNCTION) == (1.90, "drain-body", "pair m2")
    assert largest_stress(results, ["kit"]) == (1.84, "gate-drain", "pair m1")
    assert largest_stress(results, ["mim"])[0] == pytest.approx(2.41)


def test_no_result_in_the_groups_fails():
    with pytest.raises(MeasureError):
        largest_stress([(2.41, "mim", "bank c6a")], OXIDE_AND_JUNCTION)
    with pytest.raises(MeasureError):
        largest_stress([(1.0, "junction", "pair m1")], OXIDE_AND_JUNCTION)
