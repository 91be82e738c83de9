"""Tests for the band search's bench runner: its figures and its refusals."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import band_bench  # noqa: E402


def test_reads_each_figure():
    text = "FAIL tt: channel 2450000 kHz\nfailures = 3\nsearch_us = 98.031\n"
    assert band_bench.figure(text, "failures", "log") == 3
    assert band_bench.figure(text, "search_us", "log") == pytest.approx(98.031)


@pytest.mark.parametrize(
    "text",
    ["search_us = 98.0\n", "failures = 1\nfailures = 0\n", "failures = none\n", "failures = 1 of 3\n", ""],
)
def test_missing_or_garbled_verdict(text):
    with pytest.raises(band_bench.BenchError):
        band_bench.figure(text, "failures", "log")


def run(tmp_path, *tables):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, str(ROOT / "scripts/band_bench.py"), *map(str, tables)],
                          capture_output=True, text=True, env=environment)


def test_missing_table_fails(tmp_path):
    result = run(tmp_path, tmp_path / "vco_table_tt.txt")
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_garbled_table_fails(tmp_path):
    good = ROOT / "tests/cases/vco_table_tt.txt"
    bad = tmp_path / "vco_table_ss_hot.txt"
    bad.write_text(good.read_text().replace("1 1000 ", "1 1000 x"))
    result = run(tmp_path, good, bad)
    assert result.returncode != 0
    assert "three integers" in result.stderr


def test_mean_is_weighted_by_each_run_count():
    results = {"tt": {"search_mean_us": 7.0, "searches": 3}, "ss_hot": {"search_mean_us": 9.0, "searches": 1}}
    assert band_bench.mean_of(results, "search_mean_us", "searches") == pytest.approx(7.5)
    assert band_bench.mean_of({"tt": {"search_mean_us": 0.0, "searches": 0}}, "search_mean_us", "searches") == 0


def test_missing_drift_table_fails(tmp_path):
    good = ROOT / "tests/cases/vco_table_tt.txt"
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(ROOT / "scripts/band_bench.py"), str(good),
                             "--drift", str(good), str(tmp_path / "drift_table_temp_85.txt")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "failures" not in result.stdout
