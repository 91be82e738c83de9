"""Tests for the steady-oscillation reader."""
import numpy as np
import pytest

from measure import MeasureError, steady_oscillation

FREQ = 2.44e9


def write_record(path, swing_pp, freq=FREQ, stop=40e-9, names=("v(outp)", "v(outn)")):
    t = np.arange(0, stop, 2e-12)
    half = 0.25 * swing_pp * np.sin(2 * np.pi * freq * t)
    columns = [t, 1.25 + half, 1.25 - half]
    lines = ["".join(f" {name:<15s}" for name in ("time",) + names)]
    lines += ["".join(f" {value:.8e} " for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_sine(tmp_path):
    freq, swing = steady_oscillation(write_record(tmp_path / "a.txt", 0.8), (10e-9, 40e-9))
    assert freq == pytest.approx(FREQ, rel=1e-3)
    assert swing == pytest.approx(0.8, rel=1e-2)


def test_swapped_outputs_keep_swing_and_frequency(tmp_path):
    path = write_record(tmp_path / "b.txt", 0.6, names=("v(outn)", "v(outp)"))
    freq, swing = steady_oscillation(path, (10e-9, 40e-9))
    assert freq == pytest.approx(FREQ, rel=1e-3)
    assert swing == pytest.approx(0.6, rel=1e-2)


def test_two_records_in_both_orders(tmp_path):
    low = steady_oscillation(write_record(tmp_path / "low.txt", 0.4, freq=2.2e9), (10e-9, 40e-9))
    high = steady_oscillation(write_record(tmp_path / "high.txt", 1.2, freq=2.7e9), (10e-9, 40e-9))
    assert low[0] < high[0] and low[1] < high[1]
    assert high[1] / low[1] == pytest.approx(3, rel=2e-2)


def test_too_few_cycles_fail(tmp_path):
    with pytest.raises(MeasureError, match="whole cycles"):
        steady_oscillation(write_record(tmp_path / "c.txt", 0.8), (38e-9, 40e-9))


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        steady_oscillation(tmp_path / "none.txt", (10e-9, 40e-9))


def test_missing_column_fails(tmp_path):
    path = write_record(tmp_path / "d.txt", 0.8, names=("v(outp)", "v(other)"))
    with pytest.raises(MeasureError):
        steady_oscillation(path, (10e-9, 40e-9))
