import json
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from measure import knob
from measure.post import MeasureError
from scripts import knob as knob_record

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FREQUENCY = 2.44e9
SAMPLES = 32


def plan(lowest=-45, steps=46, periods=16):
    return [(lowest + k, periods) for k in range(steps)]


def stepped_table(setting, onsets=None, swing=None, sign=1.0, levels=None, vdd=1.2):
    """The deck's tone stepped by plan, sampled 32 times a period. The peak current of
    switch s is 1 uA at onsets[s] dBm and grows tenfold every 2 dB, and the two channel
    nodes of switch s swing swing[s] = (a, b) volts peak at -32 dBm, with the emf."""
    levels = plan() if levels is None else levels
    onsets = onsets or {0: -27.5, 1: -20.0, 2: -12.0}
    swing = swing or {0: (0.1, 0.2), 1: (0.15, 0.05), 2: (0.05, 0.1)}
    edges = np.cumsum([0] + [SAMPLES * periods for _, periods in levels])
    sample = np.arange(edges[-1] + 1)
    index = np.minimum(np.searchsorted(edges, sample, side="right") - 1, len(levels) - 1)
    time = sample / (SAMPLES * FREQUENCY)
    dbm = np.array([level for level, _ in levels], dtype=float)[index]
    envelope = math.sqrt(8 * 50 * 1e-3) * 10 ** (dbm / 20)
    carrier = np.sin(2 * np.pi * sample / SAMPLES)
    scale = 10 ** ((dbm + 32) / 20)
    table = {"time": time, "envelope": envelope}
    for switch in knob.SWITCHES:
        table[f"gate{switch}"] = np.full(time.shape, vdd * ((setting >> switch) & 1))
        first, second = knob.NODES[switch]
        table[first] = -swing[switch][0] * scale * carrier
        table[second] = swing[switch][1] * scale * carrier
        table[f"switch{switch}_id"] = sign * 1e-6 * 10 ** ((dbm - onsets[switch]) / 2) * carrier
    return table


def test_onset_between_steps():
    figures = knob.setting_figures(stepped_table(0), 0)
    assert figures["knob0_switch0_conducts_dbm"] == pytest.approx(-27.5, abs=0.01)
    assert figures["knob0_switch1_conducts_dbm"] == pytest.approx(-20.0, abs=0.01)
    assert figures["knob0_switch2_conducts_dbm"] == pytest.approx(-12.0, abs=0.01)
    assert [figures[f"knob0_switch{switch}_beyond_top"] for switch in knob.SWITCHES] == [0, 0, 0]


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_current_of_either_direction(sign):
    figures = knob.setting_figures(stepped_table(2, sign=sign), 2)
    assert figures["knob2_switch0_conducts_dbm"] == pytest.approx(-27.5, abs=0.01)
    # 1 uA at -27.5 dBm, tenfold every 2 dB
    assert figures["knob2_switch0_peak_ua_at_m32"] == pytest.approx(10 ** (-4.5 / 2), rel=1e-3)


@pytest.mark.parametrize("swing, least", [((0.1, 0.3), -300.0), ((0.3, 0.1), -300.0), ((0.25, 0.0), -250.0)])
def test_most_negative_node_at_minus_32_dbm(swing, least):
    figures = knob.setting_figures(stepped_table(5, swing={0: (0.0, 0.0), 1: swing, 2: (0.0, 0.0)}), 5)
    assert figures["knob5_switch1_node_min_mv_at_m32"] == pytest.approx(least, rel=1e-3)


def test_only_off_switches_are_read():
    assert set(knob.setting_figures(stepped_table(5), 5)) == {
        f"knob5_switch1_{name}" for name in ("conducts_dbm", "beyond_top", "node_min_mv_at_m32", "peak_ua_at_m32")
    }
    assert knob.SETTINGS == (0, 1, 2, 3, 4, 5, 6)
    assert knob.off_switches(0) == [0, 1, 2]
    assert knob.off_switches(1) == [1, 2]
    assert knob.off_switches(6) == [0]
    assert knob.off_switches(7) == []


def test_switch_that_never_conducts_gives_the_top_level_and_its_flag():
    figures = knob.setting_figures(stepped_table(0, onsets={0: -27.5, 1: 3.0, 2: -12.0}), 0)
    assert figures["knob0_switch1_conducts_dbm"] == 0.0
    assert figures["knob0_switch1_beyond_top"] == 1


def test_switch_conducting_at_the_lowest_step_fails():
    with pytest.raises(MeasureError, match="lowest step"):
        knob.setting_figures(stepped_table(0, onsets={0: -47.0, 1: -20.0, 2: -12.0}), 0)


@pytest.mark.parametrize(
    "levels, match",
    [
        (plan(lowest=-44, steps=45), "steps found"),
        (plan(lowest=-45.5), "the plan has -45.0"),
        (plan(periods=12), "periods"),
        (plan()[:-1], "steps found"),
    ],
)
def test_other_step_plan_fails(levels, match):
    with pytest.raises(MeasureError, match=match):
        knob.setting_figures(stepped_table(0, levels=levels), 0)


def test_wrong_gate_fails():
    with pytest.raises(MeasureError, match="switch 0 should be on"):
        knob.setting_figures(stepped_table(0), 1)
    with pytest.raises(MeasureError, match="switch 0 should be off"):
        knob.setting_figures(stepped_table(1), 0)
    with pytest.raises(MeasureError, match="switch 2 should be on"):
        knob.setting_figures(stepped_table(3), 7)


def test_channel_node_off_vss_fails():
    table = stepped_table(0)
    table["node03"] = table["node03"] + 0.05
    with pytest.raises(MeasureError, match="not at vss"):
        knob.setting_figures(table, 0)


def test_deck_replicas_match_the_cell():
    deck, cell = (ROOT / "bench/knob.sp").read_text(), (ROOT / "netlist/lna_gain_switch.spice").read_text()
    for switch in knob.SWITCHES:
        knob.replica_wiring(deck, cell, switch)


@pytest.mark.parametrize(
    "old, new",
    [
        ("xreplica0 replica_d0 replica_g0 replica_s0 0 sg13_lv_nmos w=1u", "xreplica0 replica_d0 replica_g0 replica_s0 0 sg13_lv_nmos w=2u"),
        ("erd0 replica_d0 0 xfix.xdut.xstep.k02", "erd0 replica_d0 0 xfix.xdut.xstep.k03"),
        ("erg1 replica_g1 0 xfix.knob1", "erg1 replica_g1 0 xfix.knob0"),
        ("xreplica1 replica_d1 replica_g1 replica_s1", "xreplica1 replica_s1 replica_g1 replica_d1"),
        ("ers2 replica_s2 0 xfix.xdut.xstep.k23 0 1", "ers2 replica_s2 0 xfix.xdut.xstep.k23 0 2"),
        ("xreplica2 replica_d2 replica_g2 replica_s2 0 sg13_lv_nmos w=2u l=0.13u ng=1", "xreplica2 replica_d2 replica_g2 replica_s2 0 sg13_lv_nmos w=2u l=0.13u ng=2"),
    ],
)
def test_stale_replica_fails(old, new):
    deck, cell = (ROOT / "bench/knob.sp").read_text(), (ROOT / "netlist/lna_gain_switch.spice").read_text()
    assert old in deck
    with pytest.raises(MeasureError):
        for switch in knob.SWITCHES:
            knob.replica_wiring(deck.replace(old, new), cell, switch)


@pytest.mark.parametrize("case", ["knob_truncated.dat", "knob_nan.dat", "knob_header.dat", None])
def test_bad_data_fails(case, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    for setting in knob.SETTINGS:
        table = stepped_table(setting)
        columns = np.column_stack([table[name] for name in knob.COLUMNS])
        np.savetxt(tmp_path / f"knob{setting}.dat", columns, header=" ".join(knob.COLUMNS), comments="")
    assert knob.main([str(tmp_path)]) == 0
    assert "knob2_switch0_conducts_dbm = -27.5" in capsys.readouterr().out

    target = tmp_path / "knob1.dat"
    if case:
        target.write_bytes((CASES / case).read_bytes())
    else:
        target.unlink()
    assert knob.main([str(tmp_path)]) != 0
    assert "measure.knob" in capsys.readouterr().err


def corners(path):
    return tomllib.loads((ROOT / path).read_text())["corner"]


def test_configuration_has_the_locked_corners_and_the_signoff_netlists():
    own = tomllib.loads((ROOT / "calibration/knob.toml").read_text())
    signoff = tomllib.loads((ROOT / "signoff/bosinvlna.toml").read_text())
    assert own["corner"] == corners("signoff/bosinvlna.limits.toml")
    assert [corner["name"] for corner in own["corner"]] == knob_record.CORNERS
    for key in ("library", "spice"):
        assert own[key] == signoff[key]
    assert "layout/drawn.toml" in own["include"] and "layout/drawn.toml" in signoff["include"]
    assert [bench["name"] for bench in own["bench"]] == ["knob"]


def store_column(code=16, rule=1):
    column = {"knob.cal_code": code, "knob.cal_knob": rule}
    for setting in knob.SETTINGS:
        for switch in knob.off_switches(setting):
            name = f"knob.knob{setting}_switch{switch}"
            column.update({
                f"{name}_conducts_dbm": -20.0 - setting - 0.25 * switch,
                f"{name}_beyond_top": 0,
                f"{name}_node_min_mv_at_m32": -200.0 - 10 * switch,
                f"{name}_peak_ua_at_m32": 0.01,
            })
    return column


def test_record_table(tmp_path):
    store = {corner: store_column(code=10 + k) for k, corner in enumerate(knob_record.CORNERS)}
    store["ss_hot"]["knob.knob0_switch1_beyond_top"] = 1
    store["ss_hot"]["knob.knob0_switch1_conducts_dbm"] = 0.0
    (tmp_path / "store.json").write_text(json.dumps(store))
    knob_record.record(tmp_path / "store.json", tmp_path / "knob.txt")
    lines = (tmp_path / "knob.txt").read_text().splitlines()
    assert lines[0].startswith("off knob switches under a large tone, written by make knob")
    assert "tt code 10 knob 1, ss_cold code 11 knob 1" in lines[0]
    assert lines[4].split()[:4] == ["corner", "knob", "in_use", "switch"]
    table = [line.split() for line in lines[5:]]
    assert len(table) == 5 * 12
    assert table[0] == ["tt", "0", "0", "-20.0", "-200", "0.01"]
    assert table[3] == ["tt", "1", "yes", "1", "-21.2", "-210", "0.01"]
    assert table[4] == ["tt", "1", "yes", "2", "-21.5", "-220", "0.01"]
    assert ["ss_hot", "0", "1", "above", "0", "-210", "0.01"] in table


@pytest.mark.parametrize(
    "change",
    [
        lambda store: store.pop("ff_cold"),
        lambda store: store["tt"].pop("knob.knob2_switch0_node_min_mv_at_m32"),
        lambda store: store["tt"].update({"knob.cal_knob": 1.5}),
        lambda store: store["tt"].update({"knob.knob1_switch1_beyond_top": 2}),
        lambda store: store["tt"].update({"knob.knob0_switch0_conducts_dbm": float("nan")}),
    ],
)
def test_incomplete_store_fails(change, tmp_path):
    store = {corner: store_column() for corner in knob_record.CORNERS}
    change(store)
    (tmp_path / "store.json").write_text(json.dumps(store))
    with pytest.raises(SystemExit):
        knob_record.record(tmp_path / "store.json", tmp_path / "knob.txt")


def test_cell_with_another_switch_count_fails(tmp_path, monkeypatch):
    cell = (ROOT / "netlist/lna_gain_switch.spice").read_text()
    (tmp_path / "cell.spice").write_text("".join(line for line in cell.splitlines(keepends=True) if not line.startswith("xsw2 ")))
    monkeypatch.setattr(knob, "DECK", ROOT / "bench/knob.sp")
    monkeypatch.setattr(knob, "CELL", tmp_path / "cell.spice")
    with pytest.raises(MeasureError, match="switches"):
        knob.measure(tmp_path)


@pytest.mark.parametrize("failed, kept", [("ss_cold_hv", 4), ("ss_cold", 1), ("tt", 0)])
def test_record_of_a_failed_corner(failed, kept, tmp_path):
    store = {corner: store_column() for corner in knob_record.CORNERS[:kept]}
    if kept:
        (tmp_path / "store.json").write_text(json.dumps(store))
    knob_record.record(tmp_path / "store.json", tmp_path / "knob.txt", failed)
    lines = (tmp_path / "knob.txt").read_text().splitlines()
    assert lines[2] == f"The run at {failed} failed, so the table holds only the corners before it."
    assert lines[6].split()[0] == "corner"
    assert [line.split()[0] for line in lines[7:]] == [corner for corner in knob_record.CORNERS[:kept] for _ in range(12)]


def test_record_of_an_unknown_failed_corner_fails(tmp_path):
    (tmp_path / "store.json").write_text(json.dumps({corner: store_column() for corner in knob_record.CORNERS}))
    with pytest.raises(SystemExit):
        knob_record.record(tmp_path / "store.json", tmp_path / "knob.txt", "ss")
