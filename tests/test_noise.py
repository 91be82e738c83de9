"""Tests for the .noise reader and its grouping."""
import numpy as np
import pytest

from measure import MeasureError, grouped, read_noise

# 3-4-5: two devices of 3 and 4 nV/rtHz make 5 nV/rtHz in all
LINES = [
    "frequency = 1.0000000000e+06",
    "inoise_spectrum = 8.0e-07",
    "onoise.m.xdut.xm4.msky130_fd_pr__nfet_01v8 = 3.0e-09",
    "onoise.m.xdut.xm4.msky130_fd_pr__nfet_01v8.1overf = 2.4e-09",
    "onoise.m.xdut.xm4.msky130_fd_pr__nfet_01v8.id = 1.8e-09",
    "onoise.r.xdut.xr1.rsky130_fd_pr__res_high_po = 4.0e-09",
    "onoise_spectrum = 5.0e-09",
]


def write(tmp_path, lines, name="noise.txt"):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def test_devices_and_total(tmp_path):
    total, devices = read_noise(write(tmp_path, LINES))
    assert total == pytest.approx(5e-9)
    assert devices == pytest.approx({
        "m.xdut.xm4.msky130_fd_pr__nfet_01v8": 3e-9,
        "r.xdut.xr1.rsky130_fd_pr__res_high_po": 4e-9,
    })


def test_total_that_does_not_add_up_fails(tmp_path):
    lines = LINES[:-1] + ["onoise_spectrum = 1.0e-08"]
    with pytest.raises(MeasureError, match="add up"):
        read_noise(write(tmp_path, lines))


def test_missing_total_fails(tmp_path):
    with pytest.raises(MeasureError, match="onoise_spectrum"):
        read_noise(write(tmp_path, LINES[:-1]))


def test_garbled_value_fails(tmp_path):
    lines = LINES[:3] + ["onoise.m.xdut.xm4.msky130_fd_pr__nfet_01v8.id = 1.8e-0x"] + LINES[4:]
    with pytest.raises(MeasureError, match="not a number"):
        read_noise(write(tmp_path, lines))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_noise(tmp_path / "none.txt")


def test_groups_add_in_power_in_either_order(tmp_path):
    _, devices = read_noise(write(tmp_path, LINES))
    groups = [("tail", r"xm4\."), ("resistor", r"xr1\.")]
    forward = grouped(devices, groups)
    backward = grouped(dict(reversed(list(devices.items()))), list(reversed(groups)))
    assert forward == pytest.approx({"tail": 3e-9, "resistor": 4e-9, "other": 0.0})
    assert backward == pytest.approx(forward)
    both = grouped(devices, [("all", r"xdut\.")])
    assert both["all"] == pytest.approx(5e-9)
    assert np.isclose(both["other"], 0.0)
