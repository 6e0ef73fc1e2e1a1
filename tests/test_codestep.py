import math
from pathlib import Path

import numpy as np
import pytest

from measure import codestep
from measure.post import MeasureError

CASES = Path(__file__).parent / "cases"
FREQUENCY = 2.44e9
PERIOD = 1 / FREQUENCY
SAMPLES = 16
VDD = 1.2
EMF = 6.32456e-3

# the first pins cross at a sample 6/16 of a period after the planned edge
EDGE_INDEX = codestep.EDGE_PERIODS * SAMPLES + 6
EDGE = EDGE_INDEX / (SAMPLES * FREQUENCY)
RAMP = 0.2e-9
HOP_NS = 1e9 * codestep.HOP

# each order's gain jumps by offset_db at the edge and decays to gain_after with tau, and
# vdd_core carries a 0.4 ns wide bump of vdd_bump at bump_periods after the edge
LOW_FIRST = {"offset_db": -2.0, "tau": 10e-9, "vdd_bump": 0.05, "bump_periods": 1, "kick": 3e-3}
TOP_FIRST = {"offset_db": 1.5, "tau": 6e-9, "vdd_bump": -0.08, "bump_periods": 8, "kick": 1e-3}


def pin(time, falling, cross):
    fraction = np.clip((time - cross) / RAMP + 0.5, 0.0, 1.0)
    return VDD * (1.0 - fraction if falling else fraction)


def tables(order, offset_db, tau, vdd_bump, bump_periods, kick, gain_before=8.0, gain_after=7.5,
           vdd_before=1.012, vdd_after=1.006, periods=codestep.STOP_PERIODS, emf=EMF, top_lead=None, drift_db=0.0):
    """Tone and quiet runs of one order. The quiet load is a kick near the tone, which the
    tone run carries as well."""
    sample = np.arange(periods * SAMPLES + 1)
    time = sample / (SAMPLES * FREQUENCY)
    after = time - EDGE
    # top_lead is how long bit 4 crosses ahead of bits 0 to 3
    lead = (1 if order == "top_first" else -1) * codestep.SKEW if top_lead is None else top_lead
    low_cross, top_cross = (EDGE, EDGE - lead) if lead < 0 else (EDGE + lead, EDGE)

    gain = np.where(after < 0, gain_before + drift_db * time / EDGE, gain_after + offset_db * np.exp(-np.maximum(after, 0) / tau))
    amplitude = emf / 2 * 10 ** (gain / 20)
    bump_index = EDGE_INDEX + bump_periods * SAMPLES
    vdd_core = np.where(sample < EDGE_INDEX + 5 * SAMPLES, vdd_before, vdd_after)
    vdd_core = vdd_core + vdd_bump * np.exp(-(((sample - bump_index) / SAMPLES * PERIOD) / 0.2e-9) ** 2)
    # peak of the kick at two periods after the edge
    centre = after - 2 * PERIOD
    disturbance = np.where(after >= 0, kick * np.exp(-((centre / 20e-9) ** 2)) * np.cos(2 * np.pi * 1.02 * FREQUENCY * centre), 0.0)

    common = {"time": time, "vdd_core": vdd_core}
    for bit in range(4):
        common[f"trim{bit}"] = pin(time, True, low_cross)
    common["trim4"] = pin(time, False, top_cross)
    carrier = 2 * np.pi * FREQUENCY * time
    tone = dict(common, source=emf * np.sin(carrier), load=amplitude * np.sin(carrier - 1.2) + disturbance)
    quiet = dict(common, source=np.zeros_like(time), load=disturbance)
    return tone, quiet


def both(low=None, top=None):
    runs = {}
    for order, plan in (("low_first", low or LOW_FIRST), ("top_first", top or TOP_FIRST)):
        runs[order, "tone"], runs[order, "quiet"] = tables(order, **plan)
    return runs


def settle_ns(plan):
    """Where offset_db has decayed to the 0.1 dB band, plus half a window to the end of the
    window centred there, less half a hop, because the last window outside ends up to a hop
    earlier."""
    return 1e9 * (plan["tau"] * math.log(abs(plan["offset_db"]) / codestep.SETTLE_DB) + PERIOD / 2 - codestep.HOP / 2)


def excursion_db(plan, gain_before=8.0, gain_after=7.5):
    # the first window wholly after the edge is centred half a period into the decay
    peak = gain_after + plan["offset_db"] * math.exp(-PERIOD / (2 * plan["tau"]))
    return peak - max(gain_before, gain_after) if plan["offset_db"] > 0 else peak - min(gain_before, gain_after)


@pytest.mark.parametrize("swap", [False, True])
def test_known_step_in_both_orders(swap):
    low, top = (TOP_FIRST, LOW_FIRST) if swap else (LOW_FIRST, TOP_FIRST)
    figures = codestep.codestep_figures(both(low, top))
    for order, plan in (("low_first", low), ("top_first", top)):
        assert figures[f"{order}_gain_before_db"] == pytest.approx(8.0, abs=1e-3)
        assert figures[f"{order}_gain_step_db"] == pytest.approx(-0.5, abs=1e-3)
        assert figures[f"{order}_settle_ns"] == pytest.approx(settle_ns(plan), abs=HOP_NS)
        assert figures[f"{order}_excursion_db"] == pytest.approx(excursion_db(plan), abs=0.02)
        assert figures[f"{order}_vdd_core_step_mv"] == pytest.approx(-6.0, abs=0.01)
        assert figures[f"{order}_vdd_core_excursion_mv"] == pytest.approx(1e3 * plan["vdd_bump"], abs=0.01)
        assert figures[f"{order}_kick_mv"] == pytest.approx(1e3 * plan["kick"], rel=1e-6)

    # the worst of the two orders, with its sign
    assert figures["settle_ns"] == pytest.approx(settle_ns(LOW_FIRST), abs=HOP_NS)
    assert figures["excursion_db"] == pytest.approx(excursion_db(LOW_FIRST), abs=0.02)
    assert figures["vdd_core_excursion_mv"] == pytest.approx(-80.0, abs=0.01)
    assert figures["kick_mv"] == pytest.approx(3.0, rel=1e-6)


def test_excursion_inside_the_band_is_zero():
    plan = dict(LOW_FIRST, offset_db=0.3)
    figures = codestep.codestep_figures(both(low=plan))
    assert abs(figures["low_first_excursion_db"]) < 1e-3
    assert figures["low_first_settle_ns"] == pytest.approx(settle_ns(plan), abs=HOP_NS)


def test_beyond_keeps_the_side_and_sign():
    assert codestep.beyond(np.array([7.0, 8.5, 9.2]), 8.0, 9.0) == pytest.approx(-1.0)
    assert codestep.beyond(np.array([7.9, 8.5, 10.5]), 9.0, 8.0) == pytest.approx(1.5)
    assert codestep.beyond(np.array([8.2, 8.5]), 8.0, 9.0) == 0.0


@pytest.mark.parametrize(
    "change, match",
    [
        ({"top_lead": codestep.SKEW}, "bit 4 crosses"),
        ({"top_lead": -1e-9}, "bit 4 crosses"),
        ({"emf": 2 * EMF}, "dBm available"),
        ({"periods": 700}, "the run stops"),
        ({"tau": 85e-9}, "the last 100 periods"),
        ({"drift_db": 0.05}, "before the step"),
    ],
)
def test_run_off_the_plan_fails(change, match):
    runs = both()
    runs["low_first", "tone"], runs["low_first", "quiet"] = tables("low_first", **dict(LOW_FIRST, **change))
    with pytest.raises(MeasureError, match=match):
        codestep.codestep_figures(runs)


def test_other_codes_fail():
    runs = both()
    runs["top_first", "tone"]["trim0"] = VDD - runs["top_first", "tone"]["trim0"]
    with pytest.raises(MeasureError, match="code 14 before"):
        codestep.codestep_figures(runs)


def test_missing_tone_fails():
    runs = both()
    runs["top_first", "tone"]["load"] = runs["top_first", "quiet"]["load"] + 1e-4 * np.cos(1e8 * runs["top_first", "tone"]["time"])
    with pytest.raises(MeasureError, match="no tone"):
        codestep.codestep_figures(runs)


def test_quiet_run_with_a_tone_fails():
    runs = both()
    runs["low_first", "quiet"] = runs["low_first", "tone"]
    with pytest.raises(MeasureError, match="quiet run"):
        codestep.codestep_figures(runs)


def test_quiet_run_with_other_edges_fails():
    runs = both()
    _, runs["top_first", "quiet"] = tables("top_first", **dict(TOP_FIRST, top_lead=codestep.SKEW + 0.05e-9))
    with pytest.raises(MeasureError, match="quiet run"):
        codestep.codestep_figures(runs)


def write(folder, runs):
    for (order, run), table in runs.items():
        columns = np.column_stack([table[name] for name in codestep.COLUMNS])
        np.savetxt(folder / f"codestep_{order}_{run}.dat", columns, header=" ".join(codestep.COLUMNS), comments="")


@pytest.mark.parametrize("case", ["codestep_truncated.dat", "codestep_nan.dat", "codestep_header.dat", None])
def test_bad_data_fails(case, tmp_path, capsys):
    write(tmp_path, both())
    assert codestep.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["low_first_gain_step_db"]) == pytest.approx(-0.5, abs=1e-3)

    target = tmp_path / "codestep_top_first_quiet.dat"
    if case:
        target.write_bytes((CASES / case).read_bytes())
    else:
        target.unlink()
    assert codestep.main([str(tmp_path)]) != 0
    assert "measure.codestep" in capsys.readouterr().err
