"""Tests for reading printed figures and comparing two runs."""
import pytest

from measure import MeasureError, largest_difference, read_figures

LOG = """Note: Simulation executed from .control section
itail_final_ma = 3.0442
ref_mv = 807.93
vocm_mv = -1.25e3
"""


def test_reads_named_figures():
    assert read_figures(LOG, ["ref_mv", "itail_final_ma", "vocm_mv"]) == {
        "ref_mv": 807.93, "itail_final_ma": 3.0442, "vocm_mv": -1250.0}


def test_ignores_other_lines():
    assert read_figures(LOG + "window_us = oops\n", ["ref_mv"]) == {"ref_mv": 807.93}


def test_missing_figure_fails():
    with pytest.raises(MeasureError, match="not printed: casc_mv"):
        read_figures(LOG, ["ref_mv", "casc_mv"])


def test_garbled_figure_fails():
    with pytest.raises(MeasureError, match="not a number"):
        read_figures("ref_mv = 8.07e-1x\n", ["ref_mv"])
    with pytest.raises(MeasureError, match="not finite"):
        read_figures("ref_mv = nan\n", ["ref_mv"])


def test_figure_printed_twice_fails():
    with pytest.raises(MeasureError, match="twice"):
        read_figures(LOG + "ref_mv = 807.94\n", ["ref_mv"])


def test_largest_difference_in_both_orders():
    first = {"ref_mv": 807.93, "casc_mv": 1216.96, "vocm_mv": 1225.0}
    second = {"ref_mv": 807.90, "casc_mv": 1212.96, "vocm_mv": 1226.0}
    assert largest_difference(first, second, list(first)) == ("casc_mv", pytest.approx(4.0))
    assert largest_difference(second, first, list(first)) == ("casc_mv", pytest.approx(4.0))


def test_no_names_fails():
    with pytest.raises(MeasureError):
        largest_difference({}, {}, [])
