import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import calibration  # noqa: E402

TEMPERATURES = [-40.0, 27.0, 85.0]
SUPPLIES = [1.14, 1.2, 1.26]


def sweep_rows(gain):
    """A sweep whose S21 is gain(celsius, vdd, low_gain, code)."""
    rows = []
    for celsius in TEMPERATURES:
        for vdd in SUPPLIES:
            for low_gain in (0, 1):
                for code in range(calibration.CODES):
                    center = gain(celsius, vdd, low_gain, code)
                    rows.append([celsius, vdd, low_gain, code, 500, 1.0, 0.5, 0.5, center + 0.4, center, center - 0.4, -12])
    return rows


def write_sweep(path, rows, header=None):
    lines = [" ".join(header or calibration.COLUMNS)] + [" ".join(f"{value:g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def falling(start, slope=0.5, step=15.0):
    """Gain that falls by slope a code, and by step with the low-gain segment in."""
    return lambda celsius, vdd, low_gain, code: start(celsius, vdd) - slope * code - step * low_gain


def test_bin_edges_split_only_wide_gaps():
    edges = calibration.bin_edges([500.0, 400.0, 505.0])
    assert edges == pytest.approx([math.sqrt(400.0 * 500.0)])
    assert calibration.bin_edges([505.0, 500.0, 400.0]) == pytest.approx(edges)


def test_step_edges_are_midpoints():
    assert calibration.step_edges([85.0, -40.0, 27.0, 27.0]) == pytest.approx([-6.5, 56.0])
    assert calibration.step(-40.0, [-6.5, 56.0]) == 0
    assert calibration.step(27.0, [-6.5, 56.0]) == 1
    assert calibration.step(85.0, [-6.5, 56.0]) == 2


def test_code_is_deepest_in_the_window():
    codes = np.arange(calibration.CODES)
    without_segment = 20.0 - 0.5 * codes
    with_segment = without_segment - 15.0
    # 20 - 0.5 code is 10.5 at code 19, the middle of the window
    assert calibration.choose([(without_segment, with_segment)]) == (0, 19)


def test_segment_goes_in_where_it_still_reaches_the_window():
    codes = np.arange(calibration.CODES)
    without_segment = 30.0 - 0.5 * codes
    with_segment = 14.0 - 0.5 * codes
    assert calibration.choose([(without_segment, with_segment)]) == (1, 7)


def test_worst_member_sets_the_code_in_either_order():
    codes = np.arange(calibration.CODES)
    high = (22.0 - 0.5 * codes, 7.0 - 0.5 * codes)
    low = (21.0 - 0.5 * codes, 6.0 - 0.5 * codes)
    # the two dies lie 1 dB apart, wider than the window, so the code splits the miss
    first = calibration.choose([high, low])
    second = calibration.choose([low, high])
    assert first == second
    worst = min(calibration.score(high[0][first[1]]), calibration.score(low[0][first[1]]))
    others = [min(calibration.score(high[0][code]), calibration.score(low[0][code])) for code in codes]
    assert worst == pytest.approx(max(others))


def test_slow_die_takes_the_most_gain():
    codes = np.arange(calibration.CODES)
    assert calibration.choose([(8.0 - 0.1 * codes, -8.0 - 0.1 * codes)]) == (0, 0)


def test_segment_stays_out_where_it_drops_below_its_floor():
    codes = np.arange(calibration.CODES)
    floor = calibration.SEGMENT_FLOOR_DB
    assert calibration.choose([(25.0 - 0.5 * codes, floor - 0.1 - 0.5 * codes)])[0] == 0
    assert calibration.choose([(25.0 - 0.5 * codes, floor + 0.1 - 0.5 * codes)]) == (1, 0)


def test_empty_cell_fails():
    with pytest.raises(calibration.CalibrationError):
        calibration.choose([])


def test_sweep_reads(tmp_path):
    path = write_sweep(tmp_path / "sweep.txt", sweep_rows(falling(lambda celsius, vdd: 20.0)))
    sweep = calibration.read_sweep(path)
    assert list(calibration.gains(sweep, 27.0, 1.2, 0)[:3]) == pytest.approx([20.0, 19.5, 19.0])


@pytest.mark.parametrize("damage", ["missing", "header", "nan", "word", "short", "repeated"])
def test_damaged_sweep_fails(tmp_path, damage):
    rows = sweep_rows(falling(lambda celsius, vdd: 20.0))
    path = tmp_path / "sweep.txt"
    if damage == "header":
        write_sweep(path, rows, header=calibration.COLUMNS[:-1])
    elif damage == "nan":
        rows[5][9] = float("nan")
        write_sweep(path, rows)
    elif damage == "word":
        write_sweep(path, rows)
        path.write_text(path.read_text().replace("-12", "x", 1))
    elif damage == "short":
        write_sweep(path, rows[:-1])
    elif damage == "repeated":
        write_sweep(path, rows[:-1] + rows[:1])
    with pytest.raises(calibration.CalibrationError):
        calibration.read_sweep(path)


@pytest.mark.parametrize("text", [None, "", "reference 16 tester_ua", "reference 16 tester_ua nan", "reference x tester_ua 5"])
def test_damaged_tester_reading_fails(tmp_path, text):
    path = tmp_path / "tester.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(calibration.CalibrationError):
        calibration.read_tester(path)


@pytest.fixture
def dies(tmp_path):
    """A slow die whose gain rises with the supply and a fast one whose gain falls with heat."""
    slow = sweep_rows(falling(lambda celsius, vdd: 9.0 + 10 * (vdd - 1.14)))
    fast = sweep_rows(falling(lambda celsius, vdd: 26.0 - 0.02 * celsius))
    sweeps = {
        "slow": calibration.read_sweep(write_sweep(tmp_path / "slow.txt", slow)),
        "fast": calibration.read_sweep(write_sweep(tmp_path / "fast.txt", fast)),
    }
    return sweeps, {"slow": (16, 400.0), "fast": (16, 600.0)}


def test_table_follows_the_rule_order(dies):
    sweeps, testers = dies
    table = calibration.build(sweeps, testers)
    assert table["bins"] == {"slow": 0, "fast": 1}
    assert len(table["codes"]) == 2 * len(TEMPERATURES) * len(SUPPLIES)
    index = (1 * len(TEMPERATURES) + 1) * len(SUPPLIES) + 2
    assert (table["low_gains"][index], table["codes"][index]) == calibration.choose(
        [(calibration.gains(sweeps["fast"], 27.0, 1.26, 0), calibration.gains(sweeps["fast"], 27.0, 1.26, 1))])
    assert table["codes"][0] == 0 and table["low_gains"][0] == 0


def test_dies_at_different_reference_codes_fail(dies):
    sweeps, testers = dies
    testers["fast"] = (8, 600.0)
    with pytest.raises(calibration.CalibrationError):
        calibration.build(sweeps, testers)


def test_include_has_no_negative_number(dies):
    sweeps, testers = dies
    text = calibration.include_text(calibration.build(sweeps, testers))
    compose = [line for line in text.splitlines() if line.startswith("compose")]
    assert len(compose) == 5
    assert not any(field.startswith("-") for line in compose for field in line.split())
    edges = next(line for line in compose if "cal_temp_edges_k" in line).split()[3:]
    assert [float(edge) for edge in edges] == pytest.approx([-6.5 + 273.15, 56.0 + 273.15])


def rule_deck(include, celsius, vdd, load_ua):
    return "\n".join([
        "calibration rule on a resistive load",
        f".include {include}",
        f".include {ROOT / 'bench/trim.inc'}",
        f".temp {celsius}",
        f".param vdd={vdd}",
        "vsup supply 0 {vdd}",
        "vpd pd_drive 0 0",
        f"bload supply 0 i = {load_ua}u * (1 - v(pd_drive) / 1.2)",
        ".control",
        "op",
        ".endc",
        ".end",
        "",
    ])


@pytest.mark.parametrize("celsius, vdd, load_ua", [(-40, 1.14, 600), (85, 1.26, 400), (27, 1.2, 600), (-40, 1.26, 400)])
def test_rule_reads_the_written_table(dies, tmp_path, celsius, vdd, load_ua):
    sweeps, testers = dies
    table = calibration.build(sweeps, testers)
    include = tmp_path / "calibration.inc"
    include.write_text(calibration.include_text(table))
    deck = tmp_path / "run.sp"
    deck.write_text(rule_deck(include, celsius, vdd, load_ua))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if line.startswith("cal_"))
    number = calibration.step(load_ua, table["bin_edges"])
    index = (number * len(TEMPERATURES) + TEMPERATURES.index(celsius)) * len(SUPPLIES) + SUPPLIES.index(vdd)
    assert "error" not in (result.stdout + result.stderr).lower()
    assert int(float(printed["cal_bin"])) == number
    assert int(float(printed["cal_code"])) == table["codes"][index]
    assert int(float(printed["cal_low_gain"])) == table["low_gains"][index]
