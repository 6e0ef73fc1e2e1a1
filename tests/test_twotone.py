import math
from pathlib import Path

import numpy as np
import pytest

from measure import twotone
from measure.post import MeasureError
from measure.spectrum import available_dbm

CASES = Path(__file__).parent / "cases"


def tones_table(a1, a3, tone_dbm=-45.0, second_dbm=None, stop=300e-9):
    """Two equal tones through y = a1 x + a3 x^3, sampled unevenly up to stop."""
    rng = np.random.default_rng(7)
    time = np.concatenate([[0.0], np.cumsum(rng.uniform(3e-12, 6e-12, int(stop / 3e-12)))])
    time = np.append(time[time < stop], stop)
    first = math.sqrt(8 * 50 * 1e-3) * 10 ** (tone_dbm / 20)
    second = first if second_dbm is None else math.sqrt(8 * 50 * 1e-3) * 10 ** (second_dbm / 20)
    source = first * np.sin(2 * np.pi * 2.435e9 * time) + second * np.sin(2 * np.pi * 2.445e9 * time + 1.0)
    return {"time": time, "source": source, "load": a1 * source + a3 * source**3}


def cubic_answer(a1, a3, tone_dbm=-45.0):
    """Gain and intercept of y = a1 x + a3 x^3 for two tones of emf A each: the fundamental
    is a1 A + 9/4 a3 A^3 and each third-order product 3/4 |a3| A^3."""
    amplitude = math.sqrt(8 * 50 * 1e-3) * 10 ** (tone_dbm / 20)
    fundamental = abs(a1 * amplitude + 9 / 4 * a3 * amplitude**3)
    product = 3 / 4 * abs(a3) * amplitude**3
    return 20 * math.log10(2 * fundamental / amplitude), tone_dbm + 10 * math.log10(fundamental / product)


@pytest.mark.parametrize("sign", [-1, 1])
def test_cubic_intercept(sign):
    # emf intercept A = sqrt(4/3 a1/|a3|), -20 dBm available, less the fundamental's own compression
    a1 = 1.5
    intercept = math.sqrt(8 * 50 * 1e-3) * 10 ** (-20 / 20)
    a3 = sign * 4 / 3 * a1 / intercept**2
    gain, iip3 = cubic_answer(a1, a3)
    figures = twotone.intercept_figures(tones_table(a1, a3))
    assert available_dbm(intercept) == pytest.approx(-20.0)
    assert iip3 == pytest.approx(-20.0, abs=0.05)
    assert figures["tone_dbm"] == pytest.approx(-45.0, abs=1e-3)
    assert figures["gain_db"] == pytest.approx(gain, abs=1e-3)
    assert figures["iip3_dbm"] == pytest.approx(iip3, abs=0.01)
    assert figures["im3_dbc"] == pytest.approx(2 * (-45.0 - iip3), abs=0.02)


def test_linear_path_cannot_be_judged():
    with pytest.raises(MeasureError):
        twotone.intercept_figures(tones_table(1.5, 0.0))


def test_unequal_tones_fail():
    with pytest.raises(MeasureError):
        twotone.intercept_figures(tones_table(1.5, -100.0, second_dbm=-44.0))


def test_short_record_fails():
    with pytest.raises(MeasureError):
        twotone.intercept_figures(tones_table(1.5, -100.0, stop=220e-9))


@pytest.mark.parametrize("case", ["twotone_truncated.dat", "twotone_header.dat", None])
def test_bad_data_fails(case, tmp_path, capsys):
    if case:
        (tmp_path / "twotone.dat").write_bytes((CASES / case).read_bytes())
    assert twotone.main([str(tmp_path)]) != 0
    assert "measure.twotone" in capsys.readouterr().err


def test_run_prints_figures(tmp_path, capsys):
    a1 = 1.5
    intercept = math.sqrt(8 * 50 * 1e-3) * 10 ** (-20 / 20)
    table = tones_table(a1, -4 / 3 * a1 / intercept**2)
    np.savetxt(tmp_path / "twotone.dat", np.column_stack([table["time"], table["source"], table["load"]]), header="time source load", comments="")
    assert twotone.main([str(tmp_path)]) == 0
    assert "iip3_dbm = -20.0" in capsys.readouterr().out
