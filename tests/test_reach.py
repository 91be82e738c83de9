"""Tests for the band search's choice by reach and its margin."""
import pytest

from measure import MeasureError
from measure.reach import pick_code, pick_margin, read_reach_ratios, read_tune_points

HELD = [2.6, 2.5, 2.4, 2.3]
LOW = [0.97] * 4
HIGH = [1.04] * 4
POINTS = {code: (held, held * 0.97, held * 1.04) for code, held in enumerate(HELD)}

RATIOS = """// Reach ratios, generated for a test
localparam logic [15:0] RATIO_LOW_0 = 16'd16000;
localparam logic [15:0] RATIO_LOW_1 = 16'd16100;
localparam logic [15:0] RATIO_LOW_2 = 16'd16200;
localparam logic [15:0] RATIO_LOW_3 = 16'd16300;
localparam logic [15:0] RATIO_HIGH_0 = 16'd17000;
localparam logic [15:0] RATIO_HIGH_1 = 16'd17100;
localparam logic [15:0] RATIO_HIGH_2 = 16'd17200;
localparam logic [15:0] RATIO_HIGH_3 = 16'd17300;
"""


@pytest.mark.parametrize("target, code", [(2.45, 2), (2.65, 0), (2.25, 3), (2.56, 1), (2.50, 1)])
def test_walk_picks_the_code_with_most_margin(target, code):
    # code 01 keeps 0.025 at 2.45 and code 10 keeps 0.046; at 2.56 code 01 keeps 0.040 and code 00 0.038
    assert pick_code(HELD, LOW, HIGH, target) == code


def test_walk_stops_where_the_score_falls():
    # code 11 would keep more at 2.40, but code 10 keeps less than code 01 so the walk never gets there
    held = [2.6, 2.5, 2.45, 2.41]
    assert pick_code(held, [0.97, 0.97, 0.995, 0.97], [1.04, 1.04, 1.0, 1.04], 2.40) == 1


def test_margin_at_the_worst_channel_in_either_order():
    for channels in ([2.45, 2.56], [2.56, 2.45]):
        margin, channel, code = pick_margin(POINTS, LOW, HIGH, channels)
        assert (channel, code) == (2.56, 1)
        assert margin == pytest.approx(0.040)


def test_margin_is_negative_outside_the_reach():
    margin, channel, code = pick_margin(POINTS, LOW, HIGH, [2.75])
    assert code == 0 and margin == pytest.approx(2.704 - 2.75)


def test_bad_points():
    with pytest.raises(MeasureError):
        pick_margin({0: POINTS[0], 1: POINTS[1]}, LOW, HIGH, [2.45])
    with pytest.raises(MeasureError):
        pick_margin({**POINTS, 1: (2.5, 2.51, 2.6)}, LOW, HIGH, [2.45])
    with pytest.raises(MeasureError):
        pick_margin(POINTS, LOW, HIGH, [])
    with pytest.raises(MeasureError):
        pick_code([2.6, 2.5, 0.0, 2.3], LOW, HIGH, 2.45)


def test_reads_ratios(tmp_path):
    path = tmp_path / "ratios.svh"
    path.write_text(RATIOS)
    low, high = read_reach_ratios(path)
    assert low[0] == pytest.approx(16000 / 16384) and low[3] == pytest.approx(16300 / 16384)
    assert high[1] == pytest.approx(17100 / 16384) and high[3] == pytest.approx(17300 / 16384)


@pytest.mark.parametrize(
    "text",
    [
        "",
        RATIOS.replace("localparam logic [15:0] RATIO_HIGH_3 = 16'd17300;\n", ""),
        RATIOS + "localparam logic [15:0] RATIO_LOW_0 = 16'd16000;\n",
        RATIOS.replace("16'd17200", "17200"),
        RATIOS.replace("RATIO_LOW_2 = 16'd16200", "RATIO_LOW_2 = 16'd17200"),
        RATIOS + "garbage\n",
    ],
)
def test_bad_ratio_files(tmp_path, text):
    path = tmp_path / "ratios.svh"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_reach_ratios(path)


def test_missing_ratio_file(tmp_path):
    with pytest.raises(MeasureError):
        read_reach_ratios(tmp_path / "none.svh")


POINTS_TEXT = "# tune points, generated for a test\n" + "".join(
    f"{corner} {code} {vtune} {2500000 - 100000 * code - vtune}\n"
    for corner in ("tt", "ss_hot") for code in range(4) for vtune in (200, 900, 1600))


def test_reads_tune_points(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text(POINTS_TEXT)
    points = read_tune_points(path)
    assert sorted(points) == ["ss_hot", "tt"]
    assert points["tt"][2] == (2299100.0, 2298400.0, 2299800.0)


@pytest.mark.parametrize("text", [
    "",
    POINTS_TEXT.replace("# tune points, generated for a test", "# tune points"),
    POINTS_TEXT.replace("tt 3 1600 2198400\n", ""),
    POINTS_TEXT + "tt 3 1600 2198400\n",
    POINTS_TEXT + "tt 4 1600 2198400\n",
    POINTS_TEXT.replace("tt 1 900", "tt 1 0.9"),
])
def test_bad_tune_points(tmp_path, text):
    path = tmp_path / "points.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_tune_points(path)
