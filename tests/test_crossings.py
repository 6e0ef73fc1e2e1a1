import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import calibration  # noqa: E402
import crossings  # noqa: E402

LOG = """tester_i0_ua = 929.79
tester_i16_ua = 509.91
cal_class = 4
cal_code = 21
cal_knob = 1
supply_ua = 480.2
power_mw = 0.5762
s21_min_db = 9.9
s21_center_db = 10.3
s11_max_db = -11.6
nf_max_db = 4.5
"""


def test_conditions_leave_each_reading_across_its_edge():
    found = crossings.conditions((0.0,), (-40.0, 85.0), 4.0)
    assert found[:2] == [(-40.0, 0.0), (85.0, 0.0)]
    above, below = found[2:]
    assert above[0] == 4.0 and above[0] + above[1] < 0.0
    assert below[0] == -4.0 and below[0] + below[1] > 0.0


def test_points_cover_every_combination():
    temps = 2 + 2 * len(calibration.TEMP_EDGES)
    supplies = 2 + 2 * len(calibration.VDD_EDGES)
    assert len(crossings.points()) == temps * supplies


def test_log_gives_its_figures():
    figures = crossings.read_log(LOG)
    assert figures["cal_code"] == 21 and figures["nf_max_db"] == pytest.approx(4.5)


def test_rule_stop_is_kept_as_a_miss():
    figures = crossings.read_log("tester_i0_ua = 1500\ncalibration: the code 0 reading, 1500 uA, lies outside\n")
    assert figures == {"stop": "calibration: the code 0 reading, 1500 uA, lies outside"}


@pytest.mark.parametrize("text", [
    LOG.replace("nf_max_db = 4.5\n", ""),
    LOG.replace("4.5", "nan"),
    LOG.replace("4.5", "x"),
    LOG + "nf_max_db = 4.6\n",
    LOG + "Error: no such vector\n",
    "",
])
def test_damaged_log_fails(text):
    with pytest.raises(calibration.CalibrationError):
        crossings.read_log(text)


def rows_text(rows):
    header = ["die", "celsius", "sensor_offset_c", "vdd", "monitor_offset_v", *crossings.FIGURES]
    return "\n".join([" ".join(header)] + [" ".join(row) for row in rows]) + "\n"


def row(die, s21, s11, nf, power="0.6"):
    return [die, "-40", "0", "1.14", "0", "900", "500", "4", "0", "0", "500", power, s21, "10", s11, nf]


def test_misses_and_worst_points_in_either_order(tmp_path):
    first = [row("a", "6.5", "-12", "4"), row("b", "9", "-6.5", "6.2", "0.9")]
    for order in (first, first[::-1]):
        path = tmp_path / "points.txt"
        path.write_text(rows_text(order))
        rows = crossings.read_points(path)
        found = {(miss[0], miss[5]) for miss in crossings.misses(rows)}
        assert found == {("a", "s21_band"), ("b", "s11_band"), ("b", "nf_band")}
        assert crossings.worst(rows, "s21_min_db", 1)["die"] == "a"
        assert crossings.worst(rows, "power_mw", -1)["die"] == "b"


def test_stopped_point_is_a_miss(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text(rows_text([row("a", "9", "-12", "4"), ["b", "-40", "0", "1.14", "0"] + ["stop"] * len(crossings.FIGURES)]))
    assert [(miss[0], miss[5]) for miss in crossings.misses(crossings.read_points(path))] == [("b", "rule")]


@pytest.mark.parametrize("damage", ["missing", "header", "short", "word"])
def test_damaged_points_fail(tmp_path, damage):
    path = tmp_path / "points.txt"
    text = rows_text([row("a", "9", "-12", "4")])
    if damage == "header":
        text = text.replace("nf_max_db", "nf")
    elif damage == "short":
        text = text.rsplit(" ", 1)[0] + "\n"
    elif damage == "word":
        text = text.replace(" 9 ", " x ")
    if damage != "missing":
        path.write_text(text)
    with pytest.raises(calibration.CalibrationError):
        crossings.read_points(path)
