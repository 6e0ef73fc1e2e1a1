import math
from pathlib import Path

import numpy as np
import pytest

from measure import loop
from measure.post import MeasureError

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(3, 11, 801)


def two_pole(a0, f1, f2, frequency=FREQUENCY):
    return a0 / ((1 + 1j * frequency / f1) * (1 + 1j * frequency / f2))


def crossing_at_f2(f1, f2):
    # |T(f2)| = 1 exactly, margin 180 - atan(f2/f1) - 45
    a0 = math.sqrt(2 * (1 + (f2 / f1) ** 2))
    return two_pole(a0, f1, f2), 135.0 - math.degrees(math.atan(f2 / f1))


def test_two_pole_margin_by_hand():
    gain, margin = crossing_at_f2(1e6, 100e6)
    result = loop.phase_margin(FREQUENCY, gain)
    assert margin == pytest.approx(45.573, abs=1e-3)
    assert result[0] == pytest.approx(margin, abs=0.05)
    assert result[1] == pytest.approx(100e6, rel=5e-3)


def injections(amplifier, z_in, z_out):
    """Tie quantities of an amplifier of gain -A from the driven side (input
    impedance z_in) back to the returning side (output impedance z_out)."""
    ratio = z_out / z_in
    forward = 1 / (1 + amplifier + ratio)
    returned = forward - 1
    node = 1 / (1 / z_in + (1 + amplifier) / z_out)
    return forward, returned, node * (1 + amplifier) / z_out


@pytest.mark.parametrize(
    "amplifier, z_in, z_out",
    [(5.0, 1e3, 200.0), (20.0, 50.0, 4.4e3), (8.0 * np.exp(-0.6j), 300 - 900j, 1e3 + 50j)],
)
def test_double_injection_recovers_the_loaded_gain(amplifier, z_in, z_out):
    gain = loop.loop_gain(*injections(amplifier, z_in, z_out))
    assert gain == pytest.approx(amplifier * z_in / (z_in + z_out), rel=1e-9)


def one_setting(fb1, fb2):
    return {"fb1": (FREQUENCY, fb1), "fb2": (FREQUENCY, fb2)}


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_either_order(order):
    wide, wide_margin = crossing_at_f2(1e6, 100e6)
    narrow, narrow_margin = crossing_at_f2(1e5, 100e6)
    names = ["fb1", "fb2"][::order]
    figures, notes = loop.loop_figures({0: {names[0]: (FREQUENCY, wide), names[1]: (FREQUENCY, narrow)}})
    assert narrow_margin < wide_margin
    assert figures["pm_min_deg"] == pytest.approx(narrow_margin, abs=0.05)
    assert figures[f"pm_{names[0]}_knob0_deg"] == pytest.approx(wide_margin, abs=0.05)
    assert figures[f"pm_{names[1]}_knob0_deg"] == pytest.approx(narrow_margin, abs=0.05)
    assert notes == []


@pytest.mark.parametrize("worst", [0, 1, 2, 3])
def test_least_margin_over_the_knob_settings(worst):
    # the same wide loops at every setting but one, whose fb2 loop has the least margin
    wide, wide_margin = crossing_at_f2(1e6, 100e6)
    narrow, narrow_margin = crossing_at_f2(1e5, 100e6)
    settings = {knob: one_setting(wide, narrow if knob == worst else wide) for knob in range(4)}
    figures, notes = loop.loop_figures(settings)
    assert figures["pm_min_deg"] == pytest.approx(narrow_margin, abs=0.05)
    assert figures["pm_min_knob"] == worst
    assert figures[f"pm_fb2_knob{worst}_deg"] == pytest.approx(narrow_margin, abs=0.05)
    for knob in set(range(4)) - {worst}:
        assert figures[f"pm_fb2_knob{knob}_deg"] == pytest.approx(wide_margin, abs=0.05)
        assert figures[f"pm_fb1_knob{knob}_deg"] == pytest.approx(wide_margin, abs=0.05)
    assert figures[f"crossover_fb2_knob{worst}_hz"] == pytest.approx(100e6, rel=5e-3)
    assert notes == []


def test_each_setting_keeps_its_own_low_frequency_gain():
    settings = {knob: one_setting(*[crossing_at_f2(1e6, 100e6)[0] / (1 + knob)] * 2) for knob in range(4)}
    figures, _ = loop.loop_figures(settings)
    for knob in range(4):
        a0 = math.sqrt(2 * (1 + 100**2)) / (1 + knob)
        assert figures[f"low_frequency_gain_fb1_knob{knob}_db"] == pytest.approx(20 * math.log10(a0), abs=1e-3)


def test_loop_below_unity_is_stated_and_left_out():
    wide, wide_margin = crossing_at_f2(1e6, 100e6)
    figures, notes = loop.loop_figures({2: one_setting(two_pole(0.5, 1e6, 1e8), wide)})
    assert "pm_fb1_knob2_deg" not in figures
    assert figures["pm_min_deg"] == pytest.approx(wide_margin, abs=0.05)
    assert "fb1" in notes[0] and "knob 2" in notes[0]


def test_no_loop_crossing_fails():
    low = two_pole(0.5, 1e6, 1e8)
    with pytest.raises(MeasureError):
        loop.loop_figures({0: one_setting(low, low)})


def test_setting_without_crossing_fails_among_good_ones():
    wide, _ = crossing_at_f2(1e6, 100e6)
    low = two_pole(0.5, 1e6, 1e8)
    with pytest.raises(MeasureError, match="knob 3"):
        loop.loop_figures({0: one_setting(wide, wide), 3: one_setting(low, low)})


def test_no_setting_fails():
    with pytest.raises(MeasureError):
        loop.loop_figures({})


def test_crossover_beyond_the_sweep_fails():
    with pytest.raises(MeasureError):
        loop.phase_margin(FREQUENCY, two_pole(1e6, 1e6, 1e12))


def test_positive_feedback_fails():
    gain, _ = crossing_at_f2(1e6, 100e6)
    with pytest.raises(MeasureError):
        loop.phase_margin(FREQUENCY, -gain)


SOURCE = """.subckt bosinvlna rf_in rf_out pd knob0 knob1 knob2 vdd vss
* comment
xcore rf_in in n_out sum in sum vdd_core vss vss lna_core
xstep n_out sum knob0 knob1 knob2 vss lna_gain_switch
xwrf rf_in vss cparasitic c=10f
.ends bosinvlna
"""
COPY = """.subckt lna_open rf_in rf_out pd knob0 knob1 knob2 vdd vss in fb1 sum fb2
xcore rf_in in n_out sum fb1 fb2 vdd_core vss vss lna_core

xstep n_out fb2 knob0 knob1 knob2 vss lna_gain_switch
xwrf rf_in vss cparasitic c=10f
.ends lna_open
"""


def test_open_copy_matches():
    loop.check_copy(SOURCE, "bosinvlna", COPY, "lna_open")


@pytest.mark.parametrize(
    "source, copy",
    [
        (SOURCE.replace("c=10f", "c=12f"), COPY),
        (SOURCE, COPY.replace("c=10f", "c=15f")),
        (SOURCE.replace("in sum vdd_core", "in sum vdd"), COPY),
        (SOURCE, COPY.replace("xstep n_out fb2", "xstep n_out sum")),
        (SOURCE, COPY.replace(".ends lna_open", "")),
        (SOURCE.replace("knob0 knob1 knob2 vss", "low_gain vss"), COPY.replace("knob0 knob1 knob2 vss", "low_gain vss")),
        (SOURCE, COPY.replace("knob0 knob1 knob2 vss", "knob1 knob0 knob2 vss")),
    ],
)
def test_stale_open_copy_fails(source, copy):
    with pytest.raises(MeasureError):
        loop.check_copy(source, "bosinvlna", copy, "lna_open")


def write_sweep(directory, stem, frequency, forward, returned, current):
    def columns(*vectors):
        vectors = [np.broadcast_to(vector, frequency.shape) for vector in vectors]
        return np.column_stack([frequency] + [part for vector in vectors for part in (vector.real, vector.imag)])

    np.savetxt(directory / f"{stem}_voltage.dat", columns(forward, returned), header="frequency forward forward returned returned", comments="")
    np.savetxt(directory / f"{stem}_current.dat", columns(current), header="frequency probe_current probe_current", comments="")


def test_files_give_the_loop_gain(tmp_path):
    amplifier = 20 / (1 + 1j * FREQUENCY / 1e8)
    write_sweep(tmp_path, "loop_knob2_fb1", FREQUENCY, *injections(amplifier, 1e3, 100.0))
    frequency, gain = loop.read_loop(tmp_path, 2, "fb1")
    assert gain == pytest.approx(amplifier * 1e3 / 1.1e3, rel=1e-6)
    with pytest.raises(MeasureError):
        loop.read_loop(tmp_path, 1, "fb1")


@pytest.mark.parametrize("case", ["loop_truncated_voltage.dat", "loop_nan_voltage.dat", None])
def test_bad_sweep_file_fails(case, tmp_path):
    write_sweep(tmp_path, "loop_knob0_fb1", FREQUENCY, *injections(5.0, 1e3, 100.0))
    target = tmp_path / "loop_knob0_fb1_voltage.dat"
    if case is None:
        target.unlink()
    else:
        target.write_bytes((CASES / case).read_bytes())
    with pytest.raises(MeasureError):
        loop.read_loop(tmp_path, 0, "fb1")


def test_mismatched_sweeps_fail(tmp_path):
    write_sweep(tmp_path, "loop_knob0_fb1", FREQUENCY, *injections(5.0, 1e3, 100.0))
    current = (tmp_path / "loop_knob0_fb1_current.dat").read_text().replace("1.000000000000000000e+03", "2.000000000000000000e+03", 1)
    (tmp_path / "loop_knob0_fb1_current.dat").write_text(current)
    with pytest.raises(MeasureError):
        loop.read_loop(tmp_path, 0, "fb1")


def two_loop_run(directory, skip=None):
    """Files of every knob setting and loop, the two loops of the two-pole form above
    through injections(); skip names one (knob, loop) whose files are left out."""
    margins = {}
    for knob in loop.KNOBS:
        for name, f1 in (("fb1", 1e6), ("fb2", 1e6 / (1 + knob))):
            if (knob, name) == skip:
                continue
            a0 = math.sqrt(2 * (1 + (100e6 / f1) ** 2))
            amplifier = two_pole(a0, f1, 100e6) * 2
            write_sweep(directory, f"loop_knob{knob}_{name}", FREQUENCY, *injections(amplifier, 1e3, 1e3))
            margins[(knob, name)] = 135.0 - math.degrees(math.atan(100e6 / f1))
    return margins


FIXTURE_DUT = "xdut rf_in rf_out pd trim0 trim1 trim2 trim3 trim4 knob0 knob1 knob2 vdd vss"


@pytest.fixture
def project(tmp_path, monkeypatch):
    source = tmp_path / "bosinvlna.spice"
    fixture = tmp_path / "fixture.inc"
    deck = tmp_path / "loop.sp"
    source.write_text(SOURCE)
    fixture.write_text(f".subckt lna_fixture a b\n{FIXTURE_DUT} bosinvlna\nrgrid supply vdd 2\n.ends\n")
    deck.write_text(COPY + f".subckt loop_fixture a b\n{FIXTURE_DUT} in fb1 sum fb2 lna_open\nrgrid supply vdd 2\n.ends\n")
    monkeypatch.setattr(loop, "DECK", deck)
    monkeypatch.setattr(loop, "CORE_SOURCE", (source, "bosinvlna", "lna_open"))
    monkeypatch.setattr(loop, "FIXTURE_SOURCE", (fixture, "lna_fixture", "loop_fixture"))
    run = tmp_path / "run"
    run.mkdir()
    return run


def test_run_prints_every_setting(project, capsys):
    margins = two_loop_run(project)
    assert loop.main([str(project)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    last = loop.KNOBS[-1]
    assert float(printed["pm_min_deg"]) == pytest.approx(margins[(last, "fb2")], abs=0.05)
    assert float(printed["pm_min_knob"]) == last
    for (knob, name), margin in margins.items():
        assert float(printed[f"pm_{name}_knob{knob}_deg"]) == pytest.approx(margin, abs=0.05)


@pytest.mark.parametrize("skip", [(0, "fb1"), (3, "fb2")])
def test_missing_setting_fails(project, skip, capsys):
    two_loop_run(project, skip=skip)
    assert loop.main([str(project)]) != 0
    assert f"loop_knob{skip[0]}_{skip[1]}" in capsys.readouterr().err


def test_missing_run_directory_fails(tmp_path, capsys):
    assert loop.main([str(tmp_path / "absent")]) != 0
    assert "measure.loop" in capsys.readouterr().err
