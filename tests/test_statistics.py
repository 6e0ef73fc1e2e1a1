import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

# loaded by path, because the name statistics is taken by the standard library
SPEC = importlib.util.spec_from_file_location("die_statistics", ROOT / "scripts/statistics.py")
dies = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(dies)

ROWS = [("s21_band", "s21_min_db", 7.0, "min", "dB"), ("s11_band", "s11_max_db", -7.0, "max", "dB"),
        ("nf_band", "nf_max_db", 6.0, "max", "dB")]
TITLE = "* placeholder"
STOP = "calibration: the code 0 reading, 903.048 uA, lies outside the training dies (1000 to 1346.2 uA) by more than the tester error"


def case(name):
    return (CASES / name).read_text()


def figures(s21=10.0, s11=-12.0, nf=4.5, power=0.6, i0=900.0, i16=500.0, code=16, knob=1):
    return {"tester_i0_ua": i0, "tester_i16_ua": i16, "cal_class": 4, "cal_code": code, "cal_knob": knob,
            "s21_min_db": s21, "s21_center_db": s21 + 0.4, "s11_max_db": s11, "nf_max_db": nf, "supply_power_mw": power}


def results(runs, seeds=(1, 2), celsius=(-40.0, 85.0), supplies=(1.2,)):
    draws = {str(seed): {name: 1.0 + seed for name in dies.GLOBALS + dies.SPLITS} for seed in seeds[:2]}
    return {"seeds": list(seeds), "celsius": list(celsius), "supplies": list(supplies), "table_points": True,
            "draws": draws, "runs": runs}


def run(seed, celsius, vdd=1.2, stop=None, **values):
    return {"seed": seed, "celsius": celsius, "vdd": vdd, "figures": figures(**values), "stop": stop}


def plain_runs():
    return [run(1, -40.0), run(1, 85.0), run(2, -40.0), run(2, 85.0)]


# seeds

def test_seeds_are_ranges_and_lists():
    assert dies.parse_seeds("1-3,7") == [1, 2, 3, 7]
    assert dies.seed_text(dies.parse_seeds("1-30")) == "1 to 30"
    assert dies.seed_text([1, 2]) == "1 2"


@pytest.mark.parametrize("text", ["3-1", "1,1", "x", "0-2", ""])
def test_bad_seeds_fail(text):
    with pytest.raises(dies.StatisticsError):
        dies.parse_seeds(text)


# combined library

def test_stat_section_takes_the_mismatch_models():
    sections = dies.read_sections(case("statistics_corner.lib"))
    body = dies.combined_section(sections, "dev_tt", "/kit")
    assert body == [".param dev_vth_norm = 0.5", ".include /kit/dev_stat.lib", ".include /kit/dev_mismatch.lib",
                    ".include /kit/dev_mod_mismatch.lib"]


def test_missing_mismatch_section_fails():
    sections = dies.read_sections(case("statistics_corner.lib"))
    del sections["dev_tt_mismatch"]
    with pytest.raises(dies.StatisticsError, match="dev_tt_mismatch"):
        dies.combined_section(sections, "dev_tt", "/kit")


def test_stat_section_without_the_plain_models_fails():
    sections = dies.read_sections(case("statistics_corner.lib").replace("  .include dev_mod.lib\n.ENDL dev_tt_stat", ".ENDL dev_tt_stat"))
    with pytest.raises(dies.StatisticsError, match="0 times"):
        dies.combined_section(sections, "dev_tt", "/kit")


def test_unclosed_section_fails():
    with pytest.raises(dies.StatisticsError):
        dies.read_sections(".LIB dev_tt\n.include dev_mod.lib\n")


# header

def test_header_takes_the_combined_sections_seed_temperature_and_supply():
    header = dies.stat_header(case("statistics_header.spice"), "/build/stat.lib", 7, -35.0, 1.1475)
    lines = header.splitlines()
    assert ".lib /build/stat.lib mos_tt_stat_mismatch" in lines
    assert ".lib /build/stat.lib res_typ_stat_mismatch" in lines
    assert ".lib /build/stat.lib cap_typ_stat_mismatch" in lines
    assert ".options seed=7 method=gear reltol=1e-4" in lines
    assert ".temp -35" in lines and ".param vdd=1.1475" in lines
    assert not any("cornerMOSlv.lib" in line or "cornerRES.lib" in line or "cornerCAP.lib" in line for line in lines)
    assert any(line.endswith("cornerMOShv.lib mos_tt") for line in lines)
    assert any(line.endswith("sg13g2_bondpad.lib") for line in lines)


def test_header_of_another_corner_fails():
    with pytest.raises(dies.StatisticsError, match="mos_ss"):
        dies.stat_header(case("statistics_header.spice").replace("cornerMOSlv.lib mos_tt", "cornerMOSlv.lib mos_ss"), "/l", 1, 27, 1.2)


def test_header_without_temperature_fails():
    with pytest.raises(dies.StatisticsError, match="temp 0 times"):
        dies.stat_header(case("statistics_header.spice").replace(".temp 27\n", ""), "/l", 1, 27, 1.2)


def test_run_deck_keeps_the_body():
    deck = "title\n.include bench/trim.inc\n.end\n"
    assert dies.run_deck(deck, "/h.spice", "/c.spice") == "title\n.include /h.spice\n.include /c.spice\n.include bench/trim.inc\n.end\n"
    with pytest.raises(dies.StatisticsError):
        dies.run_deck("title only\n", "/h.spice")


# points

def test_points_are_step_middles_and_range_ends():
    table = "compose cal_temp_edges_k values 243.15 263.15\ncompose cal_vdd_edges values 1.17 1.30\n"
    celsius, supplies = dies.points(table, ROOT / dies.LIMITS)
    assert celsius == [-40.0, -35.0, -20.0, 37.5, 85.0]
    # an edge outside the range splits nothing
    assert supplies == [1.14, 1.155, 1.215, 1.26]


def test_points_of_the_project_table():
    celsius, supplies = dies.points((ROOT / dies.TABLE).read_text(), ROOT / dies.LIMITS)
    assert celsius[0] == -40 and celsius[-1] == 85 and supplies[0] == 1.14 and supplies[-1] == 1.26


@pytest.mark.parametrize("table", ["compose cal_vdd_edges values 1.17\n",
                                   "compose cal_temp_edges_k values 263.15 243.15\ncompose cal_vdd_edges values 1.17\n",
                                   "compose cal_temp_edges_k values 263.15 x\ncompose cal_vdd_edges values 1.17\n"])
def test_bad_table_fails(table):
    with pytest.raises(dies.StatisticsError):
        dies.points(table, ROOT / dies.LIMITS)


# logs

def test_sparam_log_known_figures():
    found, stop = dies.read_log(case("statistics_sparam.log"), dies.READINGS + dies.BAND, 0)
    assert stop is None
    assert found == {"tester_i0_ua": 903.048, "tester_i16_ua": 504.917, "cal_class": 4, "cal_code": 16, "cal_knob": 1,
                     "s21_min_db": 7.887973, "s21_center_db": 8.252598, "s11_max_db": -11.90341}


def test_noise_log_agrees_with_the_sparam_log():
    found, _ = dies.read_log(case("statistics_sparam.log"), dies.READINGS + dies.BAND, 0)
    noise, _ = dies.read_log(case("statistics_noise.log"), dies.READINGS + dies.NOISE, 0)
    dies.merge(found, noise, "here")
    assert found["nf_max_db"] == 4.27733


def test_sparam_log_gives_the_power():
    found, _ = dies.read_log(case("statistics_sparam_power.log"), dies.READINGS + dies.BAND + (dies.POWER,), 0)
    assert found[dies.POWER] == 0.61808


def test_decks_that_disagree_on_the_code_fail():
    found, _ = dies.read_log(case("statistics_sparam.log"), dies.READINGS, 0)
    with pytest.raises(dies.StatisticsError, match="cal_code"):
        dies.merge(found, {**found, "cal_code": 15.0}, "here")
    with pytest.raises(dies.StatisticsError, match="tester_i0_ua"):
        dies.merge(found, {**found, "tester_i0_ua": 910.0}, "here")


@pytest.mark.parametrize("name, match", [("statistics_sparam_nan.log", "nan"), ("statistics_sparam_truncated.log", "0 times"),
                                         ("statistics_sparam_failed.log", "failed"), ("statistics_sparam_twice.log", "2 times")])
def test_bad_log_fails(name, match):
    with pytest.raises(dies.StatisticsError, match=match):
        dies.read_log(case(name), dies.READINGS + dies.BAND, 0)


def test_empty_log_and_exit_code_fail():
    with pytest.raises(dies.StatisticsError):
        dies.read_log("", dies.READINGS, 0)
    with pytest.raises(dies.StatisticsError, match="exited with 1"):
        dies.read_log(case("statistics_sparam.log"), dies.READINGS, 1)


def test_rule_stop_is_its_message():
    found, stop = dies.read_log(case("statistics_stop.log"), dies.READINGS + dies.BAND, 1)
    assert stop == STOP
    assert found == {"tester_i0_ua": 903.048, "tester_i16_ua": 504.917}
    with pytest.raises(dies.StatisticsError, match="exited with 0"):
        dies.read_log(case("statistics_stop.log"), dies.READINGS, 0)


def test_sparam_deck_without_power_fails():
    with pytest.raises(dies.StatisticsError):
        dies.benches("op\n.endc\n")
    found = dies.benches('op\necho "supply_power_mw = $&supply_power_mw"\n')
    assert set(found) == {"sparam", "noise"}
    assert dies.POWER in found["sparam"][1]


def test_draws_of_two_seeds_both_move():
    found = {}
    for seed in (1, 2):
        found[seed], _ = dies.read_log(case(f"statistics_draws_{seed}.log"), dies.GLOBALS + dies.SPLITS, 0)
    dies.judge_draws(found)
    assert found[1]["rppd_sheet_ohm"] == 265.356 and found[2]["rppd_sheet_ohm"] == 246.054


def test_draws_that_do_not_move_fail():
    first, _ = dies.read_log(case("statistics_draws_1.log"), dies.GLOBALS + dies.SPLITS, 0)
    second, _ = dies.read_log(case("statistics_draws_2.log"), dies.GLOBALS + dies.SPLITS, 0)
    with pytest.raises(dies.StatisticsError, match="global"):
        dies.judge_draws({1: first, 2: {**second, "rppd_sheet_ohm": first["rppd_sheet_ohm"]}})
    with pytest.raises(dies.StatisticsError, match="mismatch"):
        dies.judge_draws({1: first, 2: {**second, "nmos_split_pct": 0.0}})


# judging

def test_rows_of_the_locked_limits():
    assert dies.rows(ROOT / dies.LIMITS) == ROWS


def test_limits_without_a_row_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "s21_band"\nfigure = "sparam.s21_min_db"\nmin = 7\n')
    with pytest.raises(dies.StatisticsError, match="s11_band"):
        dies.rows(limits)


def test_misses_against_each_row():
    runs = plain_runs()
    runs[1] = run(1, 85.0, s21=6.5, nf=6.2)
    runs[2] = run(2, -40.0, s11=-6.9)
    summary = dies.judge(results(runs), ROWS)
    missed = sorted((miss[0]["seed"], miss[0]["celsius"], miss[1]) for miss in summary["misses"])
    assert missed == [(1, 85.0, "nf_band"), (1, 85.0, "s21_band"), (2, -40.0, "s11_band")]
    assert summary["figures"]["misses"] == 3


def test_a_limit_met_exactly_is_no_miss():
    runs = plain_runs()
    runs[0] = run(1, -40.0, s21=7.0, s11=-7.0, nf=6.0)
    summary = dies.judge(results(runs), ROWS)
    assert summary["misses"] == []
    assert all(least == 0 for _, least in summary["least"].values())


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_and_power_in_both_orders(order):
    runs = plain_runs()
    runs[0] = run(1, -40.0, s21=8.0, nf=5.0, power=0.5)
    runs[3] = run(2, 85.0, s21=7.5, s11=-8.0, nf=5.5, power=0.9)
    summary = dies.judge(results(runs[::order]), ROWS)
    worst, least = summary["least"]["s21_band"]
    assert (worst["seed"], worst["celsius"], least) == (2, 85.0, pytest.approx(0.5))
    worst, least = summary["least"]["s11_band"]
    assert (worst["seed"], least) == (2, pytest.approx(1.0))
    worst, least = summary["least"]["nf_band"]
    assert (worst["seed"], least) == (2, pytest.approx(0.5))
    assert summary["power"]["seed"] == 2 and summary["figures"][dies.POWER] == 0.9


@pytest.mark.parametrize("order", [1, -1])
def test_point_table_picks_the_worst_die_in_both_orders(order):
    runs = plain_runs()
    runs[0] = run(1, -40.0, s21=9.0, s11=-9.0, nf=5.5, power=0.7)
    runs[2] = run(2, -40.0, s21=7.5, s11=-8.0, nf=5.0, power=0.8)
    lines = dies.record(results(runs[::order]), ROWS, TITLE).splitlines()
    row = next(line for line in lines if line.startswith("-40 "))
    assert row.split() == ["-40", "1.2", "16", "1", "7.50", "(2)", "7.90..9.40", "-8.00", "(2)", "5.50", "(1)", "0.800", "(2)"]


def test_rule_stop_is_a_recorded_miss():
    runs = plain_runs()
    for index in (2, 3):
        runs[index] = {"seed": 2, "celsius": runs[index]["celsius"], "vdd": 1.2,
                       "figures": {"tester_i0_ua": 903.048, "tester_i16_ua": 504.917}, "stop": STOP}
    summary = dies.judge(results(runs), ROWS)
    assert summary["figures"]["rule_stops"] == 1
    text = dies.record(results(runs), ROWS, TITLE)
    assert f"seed 2, rule stop at 2 of 2 points: {STOP}" in text.splitlines()


def test_record_lists_misses_rows_and_power():
    runs = plain_runs()
    runs[1] = run(1, 85.0, s21=6.5, power=0.75)
    text = dies.record(results(runs), ROWS, TITLE)
    lines = text.splitlines()
    assert lines[0].startswith("statistical dies of the calibration rule, written by make statistics (lna_core extracted")
    assert lines[0].endswith("seeds 1 2)")
    assert "seed 1, 85 C, 1.2 V, code 16, knob 1: s21_band 6.50 dB (at least 7 dB)" in lines
    row = next(line for line in lines if line.startswith("s21_band "))
    assert row.split() == ["s21_band", "at", "least", "7", "dB", "6.50", "-0.50", "seed", "1,", "85", "C,", "1.2", "V", "1"]
    assert lines[-1] == "largest supply power 0.750 mW at seed 1, 85 C, 1.2 V"


def test_record_without_misses_says_none():
    lines = dies.record(results(plain_runs()), ROWS, TITLE).splitlines()
    assert lines[lines.index("misses") + 1] == "none"


def test_missing_point_fails():
    with pytest.raises(dies.StatisticsError, match="1 points missing"):
        dies.judge(results(plain_runs()[:3]), ROWS)


def test_nan_in_the_results_fails():
    runs = plain_runs()
    runs[0]["figures"]["nf_max_db"] = float("nan")
    with pytest.raises(dies.StatisticsError, match="nf_max_db"):
        dies.judge(results(runs), ROWS)


def test_stop_without_the_rule_message_fails():
    runs = plain_runs()
    runs[0]["stop"] = "ngspice stopped"
    with pytest.raises(dies.StatisticsError, match="rule's message"):
        dies.judge(results(runs), ROWS)


def test_one_die_with_two_readings_fails():
    runs = plain_runs()
    runs[1] = run(1, 85.0, i0=950.0)
    with pytest.raises(dies.StatisticsError, match="seed 1: tester_i0_ua"):
        dies.judge(results(runs), ROWS)


def test_record_names_the_table_of_the_run(tmp_path):
    (tmp_path / "snapshot/bench").mkdir(parents=True)
    (tmp_path / "snapshot/bench/calibration.inc").write_text("* table of the run\n.control\n.endc\n")
    (tmp_path / "results.json").write_text(json.dumps(results(plain_runs())))
    assert dies.main(["record", str(tmp_path / "results.json"), str(tmp_path / "record.txt")]) == 0
    assert "The table's first line reads '* table of the run'." in (tmp_path / "record.txt").read_text()


def test_record_without_the_table_of_the_run_fails(tmp_path):
    (tmp_path / "results.json").write_text(json.dumps(results(plain_runs())))
    assert dies.main(["record", str(tmp_path / "results.json"), str(tmp_path / "record.txt")]) == 1
    assert not (tmp_path / "record.txt").exists()


def test_garbled_or_missing_results_fail(tmp_path):
    garbled = tmp_path / "results.json"
    garbled.write_text('{"seeds": [1, 2], "runs": [')
    assert dies.main(["record", str(garbled), str(tmp_path / "record.txt")]) == 1
    assert dies.main(["record", str(tmp_path / "none.json"), str(tmp_path / "record.txt")]) == 1
    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps({"seeds": [1, 2]}))
    assert dies.main(["record", str(partial), str(tmp_path / "record.txt")]) == 1
    assert not (tmp_path / "record.txt").exists()
