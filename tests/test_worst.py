"""Tests for the worst-case pick."""
import math

import pytest

from measure import MeasureError, worst


def test_min_and_max_in_both_orders():
    values = [2.41, 2.38, 2.47, 2.44]
    for ordered in (values, values[::-1], sorted(values), sorted(values, reverse=True)):
        assert worst(ordered) == 2.38
        assert worst(ordered, sense="max") == 2.47


def test_generator_and_negative_values():
    assert worst(value for value in (-118.2, -121.5, -119.0)) == -121.5
    assert worst((-118.2, -121.5, -119.0), sense="max") == -118.2


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.nan]])
def test_bad_values(values):
    with pytest.raises(MeasureError):
        worst(values)


def test_bad_sense():
    with pytest.raises(MeasureError, match="sense"):
        worst([1.0, 2.0], sense="worst")
