"""Tests for the wrdata reader."""
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, load_wrdata, zero_crossing_frequency

CASES = Path(__file__).parent / "cases"


def write_wrdata(path, header, rows):
    lines = ["".join(f" {name:<15s}" for name in header)]
    lines += ["".join(f" {value:.8e} " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def good_file(tmp_path):
    rows = [[k * 1e-12, 0.1 * k, -0.2 * k] for k in range(5)]
    return write_wrdata(tmp_path / "good.txt", ["time", "v(outp)", "v(outp,outn)"], rows)


def test_reads_named_columns(good_file):
    data = load_wrdata(good_file, ["v(outp,outn)", "v(outp)"])
    assert set(data) == {"time", "v(outp)", "v(outp,outn)"}
    assert np.allclose(data["time"], [0, 1e-12, 2e-12, 3e-12, 4e-12])
    assert np.allclose(data["v(outp)"], [0, 0.1, 0.2, 0.3, 0.4])
    assert np.allclose(data["v(outp,outn)"], [0, -0.2, -0.4, -0.6, -0.8])


def test_names_ignore_case(good_file):
    data = load_wrdata(good_file, ["V(OUTP)"])
    assert np.allclose(data["V(OUTP)"], [0, 0.1, 0.2, 0.3, 0.4])


def test_real_ngspice_file():
    # made by tests/cases/rc_wrdata.sp (ngspice -b rc_wrdata.sp in tests/cases)
    data = load_wrdata(CASES / "rc_wrdata.txt", ["v(in)", "v(outp)", "v(outp,outn)"], min_rows=100)
    assert data["time"][0] == 0
    assert data["time"][-1] == pytest.approx(40e-9)
    assert zero_crossing_frequency(data["time"], data["v(in)"]) == pytest.approx(100e6, rel=1e-3)
    assert np.max(np.abs(data["v(outp)"])) < np.max(np.abs(data["v(in)"]))


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        load_wrdata(tmp_path / "absent.txt", ["v(outp)"])


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n\n")
    with pytest.raises(MeasureError, match="empty"):
        load_wrdata(path, ["v(outp)"])


def test_missing_column(good_file):
    with pytest.raises(MeasureError, match="no column 'v\\(outn\\)'"):
        load_wrdata(good_file, ["v(outn)"])


def test_non_numeric_row(tmp_path):
    path = write_wrdata(tmp_path / "text.txt", ["time", "v(outp)"], [[0, 0], [1e-12, 0.1]])
    path.write_text(path.read_text() + " 2.0e-12 garbage\n")
    with pytest.raises(MeasureError, match=":4: non-numeric"):
        load_wrdata(path, ["v(outp)"])


def test_truncated_row(good_file):
    good_file.write_text(good_file.read_text() + " 5.00000000e-12  0.5\n")
    with pytest.raises(MeasureError, match=":7: 2 fields, header has 3"):
        load_wrdata(good_file, ["v(outp)"])


def test_nan_value(tmp_path):
    path = write_wrdata(tmp_path / "nan.txt", ["time", "v(outp)"], [[0, 0], [1e-12, float("nan")]])
    with pytest.raises(MeasureError, match="NaN"):
        load_wrdata(path, ["v(outp)"])


def test_too_few_rows(good_file):
    with pytest.raises(MeasureError, match="5 data rows, need at least 6"):
        load_wrdata(good_file, ["v(outp)"], min_rows=6)


def test_header_only(tmp_path):
    path = write_wrdata(tmp_path / "header.txt", ["time", "v(outp)"], [])
    with pytest.raises(MeasureError, match="0 data rows"):
        load_wrdata(path, ["v(outp)"])


def test_no_header_line(tmp_path):
    path = tmp_path / "bare.txt"
    path.write_text(" 0.0 0.0\n 1.0e-12 0.1\n")
    with pytest.raises(MeasureError, match="wr_vecnames"):
        load_wrdata(path, ["v(outp)"])


def test_repeated_scale(tmp_path):
    path = write_wrdata(tmp_path / "double.txt", ["time", "v(outp)", "time", "v(outn)"], [[0, 0, 0, 0]])
    with pytest.raises(MeasureError, match="wr_singlescale"):
        load_wrdata(path, ["v(outp)"])
