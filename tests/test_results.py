import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import results  # noqa: E402

ROW = {"name": "s21_band", "min": 7, "unit": "dB"}


def test_number_keeps_three_figures_near_one():
    assert [results.number(value) for value in (1.00742, 8.4107, -31.555, 295.07)] == ["1.007", "8.411", "-31.55", "295"]


def test_number_keeps_two_figures_of_a_leakage():
    assert [results.number(value) for value in (0.0068003, 4.45258e-06, 0.0105127, 0.0)] == ["0.0068", "4.5e-06", "0.011", "0.000"]


def test_cells_give_each_corner_and_the_misses():
    values = {"s21_band": {"tt": 10.02, "ss_cold": 6.5, "ss_hot": 10.0, "ff_cold": 10.29, "ss_cold_hv": 7.0}}
    shown, misses = results.cells(ROW, values)
    assert shown["ss_cold"] == "6.500" and misses == ["ss_cold"]
    assert results.status(ROW, misses) == "missed at ss_cold (pending)"
    assert results.status({**ROW, "stretch": True}, misses) == "missed at ss_cold (stretch)"


def test_mismatch_row_is_its_sample_range():
    row = {**ROW, "name": "s21_mismatch", "samples": 10}
    values = {"s21_mismatch": {"tt sample 2": 10.13, "tt sample 1": 9.886}}
    assert results.cells(row, values) == ({"tt": "9.886 to 10.13"}, [])


def test_missing_corner_fails():
    with pytest.raises(results.ResultsError):
        results.cells(ROW, {"s21_band": {"tt": 10.0}})


def test_missing_run_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path)


def test_garbled_values_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ns21_band,tt,nan-ish,dB,schematic\n")
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path)


def test_block_is_replaced_between_its_markers():
    text = f"head\n{results.START}\nold\n{results.END}\ntail\n"
    assert results.replace_block(text, "new") == f"head\n{results.START}\nnew\n{results.END}\ntail\n"
    with pytest.raises(results.ResultsError):
        results.replace_block("no markers", "new")
