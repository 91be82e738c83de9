"""Tests of the model's parameter readers: a missing or garbled figure must fail."""
import pytest

from model import ParameterError, read_parameters, read_tank
from model.parameters import SCALARS, TANK_COLUMNS

GOOD = {name: 1.0 for name in SCALARS}


def write(tmp_path, text, name="parameters.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def lines(values):
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def test_reads_every_figure(tmp_path):
    values = dict(GOOD, itail_ma=3.04, tail_noise_thermal=3.03e-11)
    read = read_parameters(write(tmp_path, "# from the model bench\n" + lines(values)))
    assert read["itail_ma"] == 3.04
    assert read["tail_noise_thermal"] == 3.03e-11


@pytest.mark.parametrize("name", ["itail_ma", "varactor_noise", "tail_settle_us"])
def test_missing_figure_fails(tmp_path, name):
    values = dict(GOOD)
    del values[name]
    with pytest.raises(ParameterError, match=name):
        read_parameters(write(tmp_path, lines(values)))


@pytest.mark.parametrize("line", ["itail_ma = 3.0x", "itail_ma = nan", "itail_ma = ", "itail_ma 3.0", "itail_ma = 1.0"])
def test_garbled_figure_fails(tmp_path, line):
    values = dict(GOOD)
    del values["itail_ma"]
    if line == "itail_ma = 1.0":
        values["itail_ma"] = 1.0  # a second copy follows
    with pytest.raises(ParameterError):
        read_parameters(write(tmp_path, lines(values) + line + "\n"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        read_parameters(tmp_path / "absent.txt")


def tank_text(drop=None, field="1.0"):
    rows = []
    for running in (0, 1):
        for code in range(4):
            for tune in (0.2, 0.5, 0.8, 1.1, 1.4):
                for frequency in (2.2e9, 2.4e9, 2.6e9):
                    if (running, code, tune) == drop:
                        continue
                    values = [frequency, running, code, tune] + [field] * (len(TANK_COLUMNS) - 4)
                    rows.append(" ".join(str(value) for value in values))
    return "\n".join(rows) + "\n"


def test_tank_reads_a_whole_grid(tmp_path):
    columns = read_tank(write(tmp_path, tank_text(), "tank.txt"))
    assert len(columns["frequency"]) == 2 * 4 * 5 * 3


def test_tank_with_a_missing_point_fails(tmp_path):
    with pytest.raises(ParameterError, match="vtune"):
        read_tank(write(tmp_path, tank_text(drop=(1, 2, 0.8)), "tank.txt"))


@pytest.mark.parametrize("field", ["abc", "nan"])
def test_tank_with_a_garbled_field_fails(tmp_path, field):
    with pytest.raises(ParameterError):
        read_tank(write(tmp_path, tank_text(field=field), "tank.txt"))


def test_tank_with_a_short_row_fails(tmp_path):
    text = tank_text() + "2.4e9 0 0 0.2 1.0\n"
    with pytest.raises(ParameterError, match="fields"):
        read_tank(write(tmp_path, text, "tank.txt"))


def test_empty_tank_fails(tmp_path):
    with pytest.raises(ParameterError):
        read_tank(write(tmp_path, "", "tank.txt"))
