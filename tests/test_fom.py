"""Tests for the oscillator figure of merit."""
import math

import pytest

from measure import MeasureError, figure_of_merit


def test_known_value():
    assert figure_of_merit(-118.0, 2.44e9, 1e6, 5.4e-3) == pytest.approx(-178.424, abs=1e-3)


def test_scaling():
    base = figure_of_merit(-118.0, 2.44e9, 1e6, 5.4e-3)
    assert figure_of_merit(-118.0, 2.44e9, 1e6, 10.8e-3) == pytest.approx(base + 3.0103, abs=1e-3)
    assert figure_of_merit(-118.0, 2.44e9, 10e6, 5.4e-3) == pytest.approx(base + 20.0)
    assert figure_of_merit(-118.0, 4.88e9, 1e6, 5.4e-3) == pytest.approx(base - 6.0206, abs=1e-3)
    assert figure_of_merit(-121.0, 2.44e9, 1e6, 5.4e-3) == pytest.approx(base - 3.0)


@pytest.mark.parametrize(
    "arguments",
    [
        (-118.0, 0.0, 1e6, 5.4e-3),
        (-118.0, 2.44e9, -1e6, 5.4e-3),
        (-118.0, 2.44e9, 1e6, 0.0),
        (-118.0, 2.44e9, 1e6, math.nan),
        (math.nan, 2.44e9, 1e6, 5.4e-3),
    ],
)
def test_bad_inputs(arguments):
    with pytest.raises(MeasureError):
        figure_of_merit(*arguments)
