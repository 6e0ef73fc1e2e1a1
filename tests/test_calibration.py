import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import calibration  # noqa: E402

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
"""


@pytest.fixture
def small_grid(monkeypatch):
    """Two temperature and two supply steps, widened by 5 C and 10 mV."""
    monkeypatch.setattr(calibration, "TEMP_EDGES", (30.0,))
    monkeypatch.setattr(calibration, "VDD_EDGES", (1.2,))
    monkeypatch.setattr(calibration, "TEMP_WIDEN", 5.0)
    monkeypatch.setattr(calibration, "VDD_WIDEN", 0.01)
    return calibration.sweep_points()


def rows_for(temps, supplies, gain, current=lambda knob, code: 900.0 - 10 * code):
    """A die whose S21 is gain(celsius, vdd, knob, code), with every other row held."""
    rows = []
    for celsius in temps:
        for vdd in supplies:
            for knob in range(calibration.KNOBS):
                for code in range(calibration.CODES):
                    center = gain(celsius, vdd, knob, code)
                    rows.append([celsius, vdd, knob, code, current(knob, code), 1.1, 0.55, 200.0,
                                 center + 0.3, center, center - 0.3, -12.0, 4.0, 1.0, 1.0])
    return rows


def write_sweep(path, rows, header=None):
    lines = [" ".join(header or calibration.COLUMNS)] + [" ".join(f"{value:g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_die_header_moves_the_corner_sections():
    text = calibration.die_header(HEADER, "ss_rbcs_cwcs")
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss" in text
    assert ".lib /kit/models/cornerMOShv.lib mos_ss" in text
    assert ".lib /kit/models/cornerRES.lib res_bcs" in text
    assert ".lib /kit/models/cornerCAP.lib cap_wcs" in text
    assert ".lib /kit/models/cornerHBT.lib hbt_typ" in text
    assert ".option seed=1 method=gear reltol=1e-4" in text


@pytest.mark.parametrize("name", ["nokit_rtyp_ctyp", "tt_rtyp", "tt_rhot_ctyp"])
def test_a_die_outside_the_corner_space_fails(name):
    with pytest.raises(calibration.CalibrationError):
        calibration.die_header(HEADER, name)


def test_a_header_without_a_section_fails():
    with pytest.raises(calibration.CalibrationError):
        calibration.die_header(HEADER.replace(".lib /kit/models/cornerCAP.lib cap_typ\n", ""), "tt_rtyp_ctyp")


def test_corner_space_has_45_dies():
    assert len(set(calibration.dies())) == 45
    assert "ff_rwcs_cbcs" in calibration.dies()


def test_sweep_points_cover_every_widened_edge(small_grid):
    temps, supplies = small_grid
    assert temps == [-40.0, 25.0, 27.0, 35.0, 85.0]
    assert supplies == pytest.approx([1.14, 1.19, 1.2, 1.21, 1.26])


def test_steps_are_widened_and_clipped():
    assert calibration.steps((0.0, 50.0), (-40.0, 85.0), 4.0) == [(-40.0, 4.0), (-4.0, 54.0), (46.0, 85.0)]


def test_split_edges_take_only_wide_gaps_in_either_order():
    edges = calibration.split_edges([500.0, 400.0, 505.0], 0.05)
    assert edges == pytest.approx([math.sqrt(400.0 * 500.0)])
    assert calibration.split_edges([505.0, 500.0, 400.0], 0.05) == pytest.approx(edges)
    assert calibration.split_edges([500.0, 400.0], 0.05, 0.8) == pytest.approx([400.0 ** 0.2 * 500.0 ** 0.8])


def test_classes_group_by_the_code_0_reading_and_split_by_the_ratio():
    testers = {"slow_low": (620.0, 440.0), "slow_high": (610.0, 380.0), "fast": (1300.0, 600.0)}
    classes = calibration.build_classes(testers)
    assert len(classes.i0_edges) == 1
    assert classes.members_per_group == 2
    assert classes.classify(620.0, 440.0) == 0
    assert classes.classify(610.0, 380.0) == 1
    assert classes.classify(1300.0, 600.0) == 2
    assert classes.padded_ratio_edges()[1] == [1e9]
    assert calibration.Classes([1000.0], [[], []]).members_per_group == 2


def test_a_reading_near_an_edge_reaches_both_classes():
    classes = calibration.Classes([1000.0], [[1.5], [2.0]], 0.01)
    assert classes.reachable(800.0, 800.0 / 1.49) == {0, 1}
    assert classes.reachable(800.0, 800.0 / 1.40) == {0}
    assert classes.reachable(995.0, 995.0 / 1.4) == {0, 2}


def point_of(**rows):
    base = {name: np.zeros((calibration.KNOBS, calibration.CODES)) for name in calibration.COLUMNS}
    base.update({"s21_low_db": np.full_like(base["code"], 10.0), "s21_high_db": np.full_like(base["code"], 10.0),
                 "s21_center_db": np.full_like(base["code"], 10.0), "s11_max_db": np.full_like(base["code"], -12.0),
                 "nf_max_db": np.full_like(base["code"], 4.0), "vdd_core_v": np.full_like(base["code"], 1.1),
                 "sbi2_dc_v": np.full_like(base["code"], 0.5), "sbi2_gain": np.full_like(base["code"], 1.0),
                 "follower_dc_ua": np.full_like(base["code"], 200.0), "follower_ac_ua": np.full_like(base["code"], 100.0),
                 "supply_ua": np.tile(900.0 - 10.0 * np.arange(calibration.CODES), (calibration.KNOBS, 1)),
                 "code": np.tile(np.arange(calibration.CODES, dtype=float), (calibration.KNOBS, 1)),
                 "knob": np.repeat(np.arange(calibration.KNOBS, dtype=float)[:, None], calibration.CODES, axis=1)})
    base.update(rows)
    return base


def test_margins_have_known_values():
    margin = calibration.margins(point_of())
    assert margin["s21"][0, 0] == pytest.approx(10.0 - calibration.S21_FLOOR_DB)
    assert margin["s11"][0, 0] == pytest.approx(calibration.S11_CEILING_DB + 12.0)
    assert margin["nf"][0, 0] == pytest.approx(calibration.NF_CEILING_DB - 4.0)


def test_fitted_loss_has_known_values():
    # 220 uA of ac current against 200 uA of bias, at code 0 and code 31
    loss = calibration.fitted_loss(point_of(follower_ac_ua=np.full((calibration.KNOBS, calibration.CODES), 220.0 / calibration.EMF_V)))
    assert loss[0, 0] == pytest.approx(calibration.LOSS_FOLLOWER_DB * 1.1 ** 2)
    assert loss[calibration.KNOBS - 1, 31] == pytest.approx(calibration.LOSS_FOLLOWER_DB * 1.1 ** 2 + calibration.LOSS_CODE_DB)


def fitted_top_code():
    """The highest code whose fitted loss, with a negligible follower, keeps the margin."""
    return int((calibration.COMPRESSION_DB - calibration.FIT_MARGIN_DB) * (calibration.CODES - 1) / calibration.LOSS_CODE_DB)


def test_least_current_wins_among_good_settings():
    gain = 14.0 - 0.4 * np.arange(calibration.CODES)
    point = point_of(s21_low_db=np.tile(gain, (calibration.KNOBS, 1)), s21_high_db=np.tile(gain, (calibration.KNOBS, 1)))
    # the highest code whose s21 still holds the floor draws the least current, and the
    # codes below it follow in order of current
    code = int(np.flatnonzero(gain >= calibration.S21_FLOOR_DB).max())
    assert code < fitted_top_code()
    settings, row, _, _ = calibration.choose([point])
    assert settings[:3] == [(0, code), (1, code), (2, code)] and row == ""
    assert len(settings) == calibration.KNOBS * (code + 1)


def test_the_cheapest_setting_inside_the_fit_goes_first():
    settings, row, margin, loss = calibration.choose([point_of()])
    assert settings[0] == (0, fitted_top_code()) and row == ""
    assert settings[1] == (0, 31) and margin >= calibration.FIT_MARGIN_DB
    assert loss[settings[0]] <= calibration.COMPRESSION_DB - calibration.FIT_MARGIN_DB


def test_the_worst_member_bounds_the_choice_in_either_order():
    codes = np.arange(calibration.CODES)
    high = point_of(s21_low_db=np.tile(14.0 - 0.4 * codes, (calibration.KNOBS, 1)), s21_high_db=np.tile(14.0 - 0.4 * codes, (calibration.KNOBS, 1)))
    low = point_of(s21_low_db=np.tile(12.0 - 0.4 * codes, (calibration.KNOBS, 1)), s21_high_db=np.tile(12.0 - 0.4 * codes, (calibration.KNOBS, 1)))
    first = calibration.choose([high, low])[0][0]
    assert first == calibration.choose([low, high])[0][0]
    assert 12.0 - 0.4 * first[1] >= calibration.S21_FLOOR_DB
    assert 12.0 - 0.4 * (first[1] + 1) < calibration.S21_FLOOR_DB


def test_a_setting_of_large_fitted_loss_goes_last():
    follower = np.full((calibration.KNOBS, calibration.CODES), 1.0)
    follower[1:, :] = 320.0 / calibration.EMF_V
    settings, _, _, loss = calibration.choose([point_of(follower_ac_ua=follower)])
    # knob 0 alone keeps its fitted loss under the margin, so its cheapest code leads
    assert settings[0] == (0, fitted_top_code())
    assert loss[1, 0] > calibration.COMPRESSION_DB - calibration.FIT_MARGIN_DB


def test_no_good_setting_gives_the_largest_worst_margin():
    codes = np.arange(calibration.CODES)
    point = point_of(s21_low_db=np.tile(5.0 - 0.1 * codes, (calibration.KNOBS, 1)), s21_high_db=np.tile(5.0 - 0.1 * codes, (calibration.KNOBS, 1)))
    settings, row, margin, _ = calibration.choose([point])
    assert (settings, row) == ([(0, 0)], "s21")
    assert margin == pytest.approx(5.0 - calibration.S21_FLOOR_DB)


def test_the_main_die_keeps_the_main_floor():
    codes = np.arange(calibration.CODES)
    gain = np.tile(14.0 - 0.25 * codes, (calibration.KNOBS, 1))
    point = point_of(s21_low_db=gain, s21_high_db=gain, s21_center_db=gain,
                     supply_ua=np.tile(600.0 - 5.0 * codes, (calibration.KNOBS, 1)))
    (knob, code), *_ = calibration.choose([point], main=point)[0]
    assert 14.0 - 0.25 * code >= calibration.MAIN_FLOOR_DB
    assert 14.0 - 0.25 * (code + 1) < calibration.MAIN_FLOOR_DB


def test_the_main_die_keeps_the_power_row():
    current = np.tile(900.0 - 10.0 * np.arange(calibration.CODES), (calibration.KNOBS, 1))
    point = point_of(supply_ua=current, s21_center_db=np.full((calibration.KNOBS, calibration.CODES), 11.0))
    settings, row, _, _ = calibration.choose([point], main=point)
    limit = calibration.MAIN_POWER_MW / calibration.NOMINAL[1] * 1e3
    assert row == "" and all(current[setting] <= limit for setting in settings)


def test_empty_cell_fails():
    with pytest.raises(calibration.CalibrationError):
        calibration.choose([])


def test_sweep_reads(tmp_path, small_grid):
    temps, supplies = small_grid
    path = write_sweep(tmp_path / "sweep.txt", rows_for(temps, supplies, lambda celsius, vdd, knob, code: 20.0 - code))
    sweep = calibration.read_sweep(path)
    point = calibration.at(sweep, 27.0, 1.2)
    assert point["s21_center_db"][2, :3] == pytest.approx([20.0, 19.0, 18.0])
    with pytest.raises(calibration.CalibrationError):
        calibration.at(sweep, 26.0, 1.2)


@pytest.mark.parametrize("damage", ["missing", "header", "nan", "word", "short", "repeated"])
def test_damaged_sweep_fails(tmp_path, small_grid, damage):
    temps, supplies = small_grid
    rows = rows_for(temps, supplies, lambda celsius, vdd, knob, code: 20.0 - code)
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


@pytest.mark.parametrize("text", [None, "", "i0_ua 900 i16_ua", "i0_ua 900 i16_ua nan", "i0_ua x i16_ua 500", "i16_ua 500 i0_ua 900"])
def test_damaged_tester_reading_fails(tmp_path, text):
    path = tmp_path / "tester.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(calibration.CalibrationError):
        calibration.read_tester(path)


@pytest.fixture
def two_dies(tmp_path, small_grid, monkeypatch):
    """A slow die whose gain rises with the supply and a fast one whose gain falls with
    heat and with each knob step."""
    temps, supplies = small_grid
    monkeypatch.setattr(calibration, "MAIN_DIE", "fast")
    slow = rows_for(temps, supplies, lambda celsius, vdd, knob, code: 9.0 + 10 * (vdd - 1.14) - 0.3 * code - 2 * knob)
    fast = rows_for(temps, supplies, lambda celsius, vdd, knob, code: 26.0 - 0.02 * celsius - 0.3 * code - 3 * knob)
    sweeps = {
        "slow": calibration.read_sweep(write_sweep(tmp_path / "slow.txt", slow)),
        "fast": calibration.read_sweep(write_sweep(tmp_path / "fast.txt", fast)),
    }
    return sweeps, {"slow": (620.0, 420.0), "fast": (1300.0, 620.0)}


def test_table_follows_the_rule_order(two_dies):
    sweeps, testers = two_dies
    table = calibration.build(sweeps, testers)
    assert table["homes"] == {"slow": 0, "fast": 2}
    assert len(table["codes"]) == table["classes"].count() * 2 * 2
    # unchecked, every cell takes its first good setting; the fast class at the hot step and the high supply step, whose widened box holds
    # the nominal point, so the main die's floor applies there too
    index = (2 * 2 + 1) * 2 + 1
    points = [calibration.at(sweeps["fast"], celsius, vdd) for celsius in (25.0, 27.0, 35.0, 85.0)
              for vdd in (1.19, 1.2, 1.21, 1.26)]
    main = calibration.at(sweeps["fast"], 27.0, 1.2)
    assert (table["knobs"][index], table["codes"][index]) == calibration.choose(points, main)[0][0]
    # the slow class at the cold step and the low supply step: s21 at 1.14 V is
    # 8.7 - 0.3 code at its low edge, so code 4 is the last to hold the floor
    assert (table["knobs"][0], table["codes"][0]) == (0, 4)


def test_include_has_no_negative_number(two_dies):
    sweeps, testers = two_dies
    text = calibration.include_text(calibration.build(sweeps, testers), testers)
    compose = [line for line in text.splitlines() if line.startswith("compose")]
    assert len(compose) == 10
    assert not any(field.startswith("-") for line in compose for field in line.split())
    edges = next(line for line in compose if "cal_temp_edges_k" in line).split()[3:]
    assert [float(edge) for edge in edges] == pytest.approx([30.0 + 273.15])


LOAD = """calibration rule on a stand-in load
.include {include}
.include {rule}
.temp {celsius}
.param vdd = {vdd}
vsup supply 0 {vdd}
vpd pd_drive 0 0
bload supply 0 i = {i0}u * (1 - v(pd_drive) / v(supply)) * (1 - {drop} * (v(trim_drive0) + 2 * v(trim_drive1) + 4 * v(trim_drive2) + 8 * v(trim_drive3) + 16 * v(trim_drive4)) / v(supply))
.control
op
.endc
.end
"""


@pytest.mark.parametrize("die, celsius, vdd", [("slow", -40, 1.14), ("fast", 85, 1.26), ("fast", 27, 1.2), ("slow", 40, 1.26)])
def test_rule_reads_the_written_table(two_dies, tmp_path, die, celsius, vdd):
    sweeps, testers = two_dies
    table = calibration.build(sweeps, testers)
    include = tmp_path / "calibration.inc"
    include.write_text(calibration.include_text(table, testers))
    i0, i16 = testers[die]
    drop = (1 - i16 / i0) / 16
    deck = tmp_path / "run.sp"
    deck.write_text(LOAD.format(include=include, rule=ROOT / "bench/trim.inc", celsius=celsius, vdd=vdd, i0=i0, drop=drop))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    printed = {name: float(value) for name, value in re.findall(r"(?m)^(cal_\w+) = (\S+)$", result.stdout)}
    number = table["homes"][die]
    index = (number * 2 + int(celsius > 30.0)) * 2 + int(vdd > 1.2)
    assert result.returncode == 0, result.stdout + result.stderr
    assert printed["cal_class"] == number
    assert printed["cal_code"] == table["codes"][index]
    assert printed["cal_knob"] == table["knobs"][index]


def test_weakest_members_come_by_stress_one_point_a_die_in_either_order():
    calm = point_of()
    tight = point_of(follower_ac_ua=np.full((calibration.KNOBS, calibration.CODES), 250.0 / calibration.EMF_V))
    tighter = point_of(follower_ac_ua=np.full((calibration.KNOBS, calibration.CODES), 280.0 / calibration.EMF_V))
    located = [("a", -40.0, 1.14, calm), ("a", 85.0, 1.26, tighter), ("b", 27.0, 1.2, tight), ("c", 27.0, 1.2, calm)]
    for order in (located, located[::-1]):
        assert calibration.weakest(order, (0, 3)) == [("a", 85.0, 1.26), ("b", 27.0, 1.2)]


def test_compression_checks_move_a_cell_to_its_next_setting(two_dies):
    sweeps, testers = two_dies
    unchecked = calibration.build(sweeps, testers)
    first = {(cell["class"], cell["temp_step"], cell["vdd_step"]): cell["chosen"] for cell in unchecked["cells"]}
    asked = []

    def checker(jobs):
        asked.extend(jobs)
        return [1.5 if (knob, code) == first_of(die) else 0.2 for die, _, _, knob, code in jobs]

    def first_of(die):
        return first[(unchecked["homes"][die], 0, 0)]

    table = calibration.build(sweeps, testers, checker)
    cell = table["cells"][0]
    assert len(cell["checks"]) == 2 and cell["chosen"] != first_of("slow") and cell["row"] == ""
    assert len(asked) == len(set(asked))


def test_a_cell_whose_settings_all_compress_keeps_the_least_loss(two_dies, monkeypatch):
    sweeps, testers = two_dies
    monkeypatch.setattr(calibration, "TRIED_SETTINGS", 3)
    losses = iter(np.linspace(3.0, 1.2, 10000))
    table = calibration.build(sweeps, testers, lambda jobs: [next(losses) for _ in jobs])
    cell = table["cells"][0]
    assert 2 <= len(cell["checks"]) <= 3 and cell["row"] == "ip1db"
    tried = [check[0] for check in cell["checks"]]
    assert len(set(tried)) == len(tried)
    least = min(cell["checks"], key=lambda check: max(drop for _, drop in check[1]))
    assert cell["chosen"] == least[0] and cell["margin"] < 0


def tone_table(path, small_gain_db, large_gain_db, periods=190.0):
    time = np.arange(0, periods / calibration.TONE_HZ, 5e-12)
    small, large = calibration.SMALL_EMF_V, calibration.EMF_V
    emf = np.where(time < 40 / calibration.TONE_HZ, small, large) * np.sin(2 * np.pi * calibration.TONE_HZ * time)
    gain = np.where(time < 40 / calibration.TONE_HZ, 10 ** (small_gain_db / 20), 10 ** (large_gain_db / 20))
    load = 0.5 * gain * emf
    np.savetxt(path, np.column_stack([time, emf, load]), header="time emf load", comments="")
    return path


def test_tone_compression_has_a_known_answer(tmp_path):
    assert calibration.tone_compression(tone_table(tmp_path / "tone.dat", 10.0, 9.2)) == pytest.approx(0.8, abs=0.01)
    assert calibration.tone_compression(tone_table(tmp_path / "tone.dat", 9.2, 10.0)) == pytest.approx(-0.8, abs=0.01)


@pytest.mark.parametrize("damage", ["missing", "short", "nan", "columns", "word"])
def test_damaged_tone_table_fails(tmp_path, damage):
    path = tmp_path / "tone.dat"
    if damage == "short":
        tone_table(path, 10.0, 9.0, periods=150.0)
    elif damage != "missing":
        tone_table(path, 10.0, 9.0)
        lines = path.read_text().splitlines()
        if damage == "nan":
            lines[500] = lines[500].rsplit(" ", 1)[0] + " nan"
        elif damage == "columns":
            lines[500] = lines[500] + " 1.0"
        elif damage == "word":
            lines[500] = "x y z"
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(calibration.CalibrationError):
        calibration.tone_compression(path)


def test_training_range_is_rounded_outward():
    assert calibration.outward([377.7515, 692.5012, 500.0]) == "377.75 692.51"
