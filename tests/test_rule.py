import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RULE = ROOT / "bench/trim.inc"
TABLE = ROOT / "tests/cases/rule_table.inc"

# a load in place of the LNA: 900 uA at code 0, 2% less a code, nothing with pd high
LOAD = """rule test
.param vdd = {supply}
vsup supply 0 {supply}
vpd pd_drive 0 {pd}
bload supply 0 i = {i0}u * (1 - v(pd_drive) / v(supply)) * (1 - 0.02 * (v(trim_drive0) + 2 * v(trim_drive1) + 4 * v(trim_drive2) + 8 * v(trim_drive3) + 16 * v(trim_drive4)) / v(supply))
.temp {celsius}
.include {table}
.include {rule}
.control
op
echo "trim4_v = $&v(trim_drive4)"
echo "knob1_v = $&v(knob_drive1)"
echo "pd_v = $&v(pd_drive)"
.endc
.end
"""


def run(tmp_path, supply=1.2, pd=0.0, i0=900.0, celsius=27.0, start=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "rule.sp"
    text = LOAD.format(supply=supply, pd=pd, i0=i0, celsius=celsius, table=TABLE, rule=RULE)
    if start is not None:
        text = text.replace(f".include {RULE}", f".include {RULE}\n.param cal_start_code = {start}")
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout)}
    return result, figures


def test_readings_carry_the_tester_error(tmp_path):
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["tester_i0_ua"] == pytest.approx(900 * 1.01, rel=1e-4)
    assert figures["tester_i16_ua"] == pytest.approx(900 * 0.68 * 0.99, rel=1e-4)


def test_class_code_and_knob_come_from_the_cell(tmp_path):
    # the middle group, ratio 1.50 below its edge of 1.6: class 2; 27 C below the 300.15 K
    # edge and 1.2 V not above 1.2: cell (2 * 2 + 0) * 2 + 0 = 8
    result, figures = run(tmp_path)
    assert (figures["cal_class"], figures["cal_code"], figures["cal_knob"]) == (2, 8, 0)
    assert figures["trim4_v"] == 0 and figures["knob1_v"] == 0


def test_own_temperature_and_supply_pick_the_cell(tmp_path):
    # 60 C and 1.26 V: cell 8 + 2 + 1 = 11, code 11 (01011) and knob 3
    result, figures = run(tmp_path, supply=1.26, celsius=60)
    assert (figures["cal_class"], figures["cal_code"], figures["cal_knob"]) == (2, 11, 3)
    assert figures["knob1_v"] == pytest.approx(1.26)
    assert figures["trim4_v"] == 0


RULE_FIGURES = ("tester_i0_ua", "tester_i16_ua", "cal_class", "cal_code", "cal_knob", "trim4_v")


def plain_and_changed(tmp_path, **changed):
    """The figures of the plain deck and of the deck with the changed arguments."""
    for folder in ("plain", "changed"):
        (tmp_path / folder).mkdir()
    _, plain = run(tmp_path / "plain")
    result, other = run(tmp_path / "changed", **changed)
    assert result.returncode == 0, result.stdout
    return plain, other


def test_a_deck_that_starts_powered_down_reads_the_same(tmp_path):
    awake, asleep = plain_and_changed(tmp_path, pd=1.2)
    assert all(asleep[name] == awake[name] for name in RULE_FIGURES)
    assert asleep["pd_v"] == pytest.approx(1.2)


def test_a_register_that_powers_up_at_code_31_reads_the_same(tmp_path):
    zero, top = plain_and_changed(tmp_path, start=31)
    assert all(top[name] == zero[name] for name in RULE_FIGURES)


def test_the_register_powers_up_at_its_start_code(tmp_path):
    deck = LOAD.format(supply=1.2, pd=0.0, i0=900.0, celsius=27.0, table=TABLE, rule=RULE)
    deck = deck.replace(f".include {RULE}", f".include {RULE}\n.param cal_start_code = 18")
    # only the netlist, so that the pins keep their power-up levels
    deck = deck[: deck.index(".control")] + ".control\nop\necho \"trim1_v = $&v(trim_drive1)\"\necho \"trim4_v = $&v(trim_drive4)\"\necho \"trim0_v = $&v(trim_drive0)\"\n.endc\n.end\n"
    rule = (tmp_path / "netlist_only.inc")
    rule.write_text(RULE.read_text().split(".control")[0])
    (tmp_path / "rule.sp").write_text(deck.replace(str(RULE), str(rule)))
    result = subprocess.run(["ngspice", "-b", "rule.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout)}
    assert (figures["trim0_v"], figures["trim1_v"], figures["trim4_v"]) == (0, pytest.approx(1.2), pytest.approx(1.2))


def test_a_reading_outside_the_training_dies_stops_the_deck(tmp_path):
    result, figures = run(tmp_path, i0=1500.0)
    assert result.returncode != 0
    assert "calibration: the code 0 reading" in result.stdout
    assert "cal_code" not in figures


def test_a_reading_inside_the_tester_error_is_kept(tmp_path):
    # 1290 uA reads 1302.9 uA, above the training edge of 1300 uA by less than the error
    result, figures = run(tmp_path, i0=1290.0)
    assert result.returncode == 0, result.stdout
    assert figures["cal_class"] == 4


def test_sensor_and_monitor_offsets_move_the_cell_only(tmp_path):
    # at 20 C and 1.18 V the exact readings give cell 8; offsets of +10 C and +30 mV
    # give cell 11, while the deck stays at its own temperature and supply
    for folder in ("exact", "offset"):
        (tmp_path / folder).mkdir()
    _, exact = run(tmp_path / "exact", supply=1.18, celsius=20)
    # a deck's own values follow the rule's include, because the last .param of a name wins
    deck = LOAD.replace(".include {rule}", ".include {rule}\n.param sensor_offset_c = 10 monitor_offset_v = 0.03")
    (tmp_path / "offset" / "rule.sp").write_text(deck.format(supply=1.18, pd=0.0, i0=900.0, celsius=20, table=TABLE, rule=RULE).replace(
        'echo "pd_v', 'echo "temp_c = $&v(die_temp)"\necho "supply_v = $&v(supply)"\necho "pd_v'))
    result = subprocess.run(["ngspice", "-b", "rule.sp"], cwd=tmp_path / "offset", capture_output=True, text=True, timeout=60)
    offset = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout)}
    assert exact["cal_code"] == 8
    assert offset["cal_code"] == 11
    assert offset["temp_c"] == pytest.approx(20)
    assert offset["supply_v"] == pytest.approx(1.18)
