"""Tests for the continuous tuning range."""
import itertools
import math

import pytest

from measure import MeasureError, coverage_span, uncovered

BANDS = [(2.20, 2.31), (2.30, 2.40), (2.38, 2.47), (2.46, 2.52), (2.60, 2.70)]


def test_merges_overlapping_bands():
    assert coverage_span(BANDS) == pytest.approx((2.20, 2.52))


@pytest.mark.parametrize("order", list(itertools.permutations(range(len(BANDS))))[::7])
def test_order_and_direction_do_not_matter(order):
    shuffled = [BANDS[k] if position % 2 else BANDS[k][::-1] for position, k in enumerate(order)]
    assert coverage_span(shuffled) == pytest.approx((2.20, 2.52))


def test_touching_bands_join():
    assert coverage_span([(2.5, 2.4), (2.3, 2.4)]) == pytest.approx((2.3, 2.5))


def test_gap_stops_the_span():
    bands = [(2.20, 2.30), (2.35, 2.45), (2.44, 2.58), (2.60, 2.70)]
    assert coverage_span(bands) == pytest.approx((2.35, 2.58))
    assert coverage_span(bands[::-1], centre=2.65) == pytest.approx((2.60, 2.70))


def test_uncovered_centre():
    assert coverage_span([(2.20, 2.40), (2.45, 2.50)]) == (2.442, 2.442)
    assert coverage_span([(2.50, 2.45)], centre=2.44) == (2.44, 2.44)


def test_single_band_in_either_order():
    assert coverage_span([(2.3, 2.5)]) == pytest.approx((2.3, 2.5))
    assert coverage_span([(2.5, 2.3)]) == pytest.approx((2.3, 2.5))


@pytest.mark.parametrize(
    "bands",
    [[], [(2.3, math.nan)], [(0.0, 2.5)], [(-2.4, 2.5)], [(2.3, 2.4, 2.5)], [2.4], [(2.3,), (2.4, 2.5)], [("low", "high")]],
)
def test_bad_bands(bands):
    with pytest.raises(MeasureError):
        coverage_span(bands)


def test_fully_covered_range_leaves_nothing():
    assert uncovered(BANDS) == pytest.approx(0.0, abs=1e-12)


def test_gaps_and_ends_add_up():
    # 2.380 to 2.400 and 2.470 to 2.480 lie in no band, 2.500 to 2.504 beyond the last
    bands = [(2.40, 2.45), (2.44, 2.47), (2.48, 2.50)]
    assert uncovered(bands) == pytest.approx(0.034)
    assert uncovered([band[::-1] for band in bands[::-1]]) == pytest.approx(0.034)


def test_bands_outside_the_range_do_not_count():
    assert uncovered([(2.20, 2.30), (2.60, 2.70)]) == pytest.approx(0.124)
    assert uncovered([(2.20, 2.39), (2.50, 2.70)]) == pytest.approx(0.110)


def test_a_wider_gap_counts_more_in_either_order():
    narrow, wide = [(2.30, 2.41), (2.42, 2.60)], [(2.30, 2.41), (2.45, 2.60)]
    assert uncovered(narrow) == pytest.approx(0.01)
    assert uncovered(wide) == pytest.approx(0.04)
    assert uncovered(wide[::-1]) == pytest.approx(0.04)


@pytest.mark.parametrize("low, high", [(2.504, 2.380), (2.4, 2.4), (-1.0, 2.5), (math.nan, 2.5)])
def test_bad_range(low, high):
    with pytest.raises(MeasureError):
        uncovered(BANDS, low, high)


@pytest.mark.parametrize("bands", [[], [(2.3, math.nan)], [(2.3, 2.4, 2.5)], [("low", "high")]])
def test_bad_bands_for_uncovered(bands):
    with pytest.raises(MeasureError):
        uncovered(bands)
