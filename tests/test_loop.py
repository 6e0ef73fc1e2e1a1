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


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_either_order(order):
    wide, wide_margin = crossing_at_f2(1e6, 100e6)
    narrow, narrow_margin = crossing_at_f2(1e5, 100e6)
    names = ["fb1", "fb2"][::order]
    figures, notes = loop.loop_figures({names[0]: (FREQUENCY, wide), names[1]: (FREQUENCY, narrow)})
    assert narrow_margin < wide_margin
    assert figures["pm_min_deg"] == pytest.approx(narrow_margin, abs=0.05)
    assert figures[f"{names[0]}_pm_deg"] == pytest.approx(wide_margin, abs=0.05)
    assert notes == []


def test_loop_below_unity_is_stated_and_left_out():
    wide, wide_margin = crossing_at_f2(1e6, 100e6)
    figures, notes = loop.loop_figures({"fb1": (FREQUENCY, two_pole(0.5, 1e6, 1e8)), "fb2": (FREQUENCY, wide)})
    assert "fb1_pm_deg" not in figures
    assert figures["pm_min_deg"] == pytest.approx(wide_margin, abs=0.05)
    assert "fb1" in notes[0]


def test_no_loop_crossing_fails():
    low = two_pole(0.5, 1e6, 1e8)
    with pytest.raises(MeasureError):
        loop.loop_figures({"fb1": (FREQUENCY, low), "fb2": (FREQUENCY, low)})


def test_crossover_beyond_the_sweep_fails():
    with pytest.raises(MeasureError):
        loop.phase_margin(FREQUENCY, two_pole(1e6, 1e6, 1e12))


def test_positive_feedback_fails():
    gain, _ = crossing_at_f2(1e6, 100e6)
    with pytest.raises(MeasureError):
        loop.phase_margin(FREQUENCY, -gain)


SOURCE = """.subckt bosinvlna rf_in rf_out pd vdd vss
* comment
xcin rf_in in cap_cmim w=20u l=20u
xcore in n_out sum in sum vdd_core vss lna_core
xstep n_out sum low_gain vss lna_gain_switch
xwrf rf_in vss cparasitic c=10f
.ends bosinvlna
"""
COPY = """.subckt lna_open rf_in rf_out pd vdd vss in fb1 sum fb2
xcin rf_in in cap_cmim w=20u l=20u
xcore in n_out sum fb1 fb2 vdd_core vss lna_core

xstep n_out fb2 low_gain vss lna_gain_switch
xwrf rf_in vss cparasitic c=10f
.ends lna_open
"""


def test_open_copy_matches():
    loop.check_copy(SOURCE, "bosinvlna", COPY, "lna_open")


@pytest.mark.parametrize(
    "source, copy",
    [
        (SOURCE.replace("c=10f", "c=12f"), COPY),
        (SOURCE, COPY.replace("w=20u l=20u", "w=25u l=20u")),
        (SOURCE.replace("in sum vdd_core", "in sum vdd"), COPY),
        (SOURCE, COPY.replace("xstep n_out fb2", "xstep n_out sum")),
        (SOURCE, COPY.replace(".ends lna_open", "")),
    ],
)
def test_stale_open_copy_fails(source, copy):
    with pytest.raises(MeasureError):
        loop.check_copy(source, "bosinvlna", copy, "lna_open")


def write_sweep(directory, name, frequency, forward, returned, current):
    def columns(*vectors):
        vectors = [np.broadcast_to(vector, frequency.shape) for vector in vectors]
        return np.column_stack([frequency] + [part for vector in vectors for part in (vector.real, vector.imag)])

    np.savetxt(directory / f"loop_{name}_voltage.dat", columns(forward, returned), header="frequency forward forward returned returned", comments="")
    np.savetxt(directory / f"loop_{name}_current.dat", columns(current), header="frequency probe_current probe_current", comments="")


def test_files_give_the_loop_gain(tmp_path):
    amplifier = 20 / (1 + 1j * FREQUENCY / 1e8)
    write_sweep(tmp_path, "fb1", FREQUENCY, *injections(amplifier, 1e3, 100.0))
    frequency, gain = loop.read_loop(tmp_path, "fb1")
    assert gain == pytest.approx(amplifier * 1e3 / 1.1e3, rel=1e-6)


@pytest.mark.parametrize("case", ["loop_truncated_voltage.dat", "loop_nan_voltage.dat", None])
def test_bad_sweep_file_fails(case, tmp_path):
    write_sweep(tmp_path, "fb1", FREQUENCY, *injections(5.0, 1e3, 100.0))
    target = tmp_path / "loop_fb1_voltage.dat"
    if case is None:
        target.unlink()
    else:
        target.write_bytes((CASES / case).read_bytes())
    with pytest.raises(MeasureError):
        loop.read_loop(tmp_path, "fb1")


def test_mismatched_sweeps_fail(tmp_path):
    write_sweep(tmp_path, "fb1", FREQUENCY, *injections(5.0, 1e3, 100.0))
    current = (tmp_path / "loop_fb1_current.dat").read_text().replace("1.000000000000000000e+03", "2.000000000000000000e+03", 1)
    (tmp_path / "loop_fb1_current.dat").write_text(current)
    with pytest.raises(MeasureError):
        loop.read_loop(tmp_path, "fb1")


def test_missing_run_directory_fails(tmp_path, capsys):
    assert loop.main([str(tmp_path / "absent")]) != 0
    assert "measure.loop" in capsys.readouterr().err
