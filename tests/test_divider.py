"""Tests for referring phase noise through the divider."""
import math

import numpy as np
import pytest

from measure import MeasureError, refer_through_divider


def test_divide_by_eight():
    assert refer_through_divider(-130.0, 8) == pytest.approx(-130.0 + 18.0618, abs=1e-3)


def test_divide_by_one_and_two():
    assert refer_through_divider(-120.0, 1) == pytest.approx(-120.0)
    assert refer_through_divider(-120.0, 2) == pytest.approx(-113.9794, abs=1e-3)


def test_spectrum():
    result = refer_through_divider([-100.0, -120.0, -140.0], 8)
    assert np.allclose(result, np.array([-100.0, -120.0, -140.0]) + 20 * math.log10(8))


@pytest.mark.parametrize("n", [0, 0.5, -8, math.nan])
def test_bad_ratio(n):
    with pytest.raises(MeasureError, match="divide ratio"):
        refer_through_divider(-120.0, n)


def test_bad_phase_noise():
    with pytest.raises(MeasureError, match="NaN"):
        refer_through_divider(math.nan, 8)
