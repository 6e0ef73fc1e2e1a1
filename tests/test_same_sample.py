from pathlib import Path

import pytest

from measure.post import MeasureError
from scripts import same_sample

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def printed(name):
    return same_sample.read_printed(CASES / f"same_sample_{name}.log", same_sample.FIGURES)


def test_known_answer():
    first = printed("from0")
    assert len(first) == len(same_sample.FIGURES)
    assert first["sbi2_offset_mv"] == "-28.6467"
    assert first["s21_min_db"] == "1.001463e+01"
    assert first["cal_code"] == "11"
    assert same_sample.differences(first, printed("from31")) == []


def test_last_digit_counts():
    assert same_sample.differences(printed("from0"), printed("last_digit")) == ["sbi2_offset_mv"]


@pytest.mark.parametrize("order", [("from0", "unequal"), ("unequal", "from0")])
def test_unequal_in_either_order(order):
    assert same_sample.differences(*(printed(name) for name in order)) == ["s21_min_db", "knob7_s21_db"]


def test_other_figures_fail():
    first = printed("from0")
    second = dict(first)
    del second["knob7_s21_db"]
    with pytest.raises(MeasureError, match="other figures"):
        same_sample.differences(first, second)


@pytest.mark.parametrize("name, message", [
    ("missing", "0 lines of s21_center_db"),
    ("twice", "2 lines of sbi2_offset_mv"),
    ("garbled", "sbi2_offset_mv is -28.64#67"),
    ("nan", "s21_min_db is nan"),
])
def test_bad_figure_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        printed(name)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        same_sample.read_printed(tmp_path / "run.log", same_sample.FIGURES)


def test_command_log():
    runs, count = same_sample.read_run(CASES / "same_sample_command.log")
    assert count == 0
    assert runs[0]["sbi2_offset_mv"] == runs[1]["sbi2_offset_mv"] == "-28.6467"


def test_miscounted_command_log_fails():
    with pytest.raises(MeasureError, match="but 1 figures differ"):
        same_sample.read_run(CASES / "same_sample_command_miscounted.log")


@pytest.mark.parametrize("start", same_sample.STARTS)
def test_deck(start):
    lines = same_sample.start_deck(ROOT, "/run/header.spice", "/run/cells.spice", start).splitlines()
    assert lines[:3] == ["bosinvlna s-parameters across the band", ".include /run/header.spice", ".include /run/cells.spice"]
    assert f".include {ROOT / 'netlist/bosinvlna.spice'}" in lines
    trim = lines.index(f".include {ROOT / 'bench/trim.inc'}")
    assert lines[trim - 1] == ".endc"
    overrides = [line for line in lines if line.startswith(".param cal_start_code")]
    if start:
        assert lines[trim + 1] == f".param cal_start_code = {start}"
        assert overrides == [f".param cal_start_code = {start}"]
    else:
        assert overrides == []
