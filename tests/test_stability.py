from pathlib import Path

import numpy as np
import pytest
import skrf

from measure import stability
from measure.post import MeasureError

CASES = Path(__file__).parent / "cases"


def network(frequency, matrices):
    return skrf.Network(f=np.asarray(frequency), s=np.asarray(matrices, dtype=complex), z0=50, f_unit="Hz")


def attenuator(gain):
    return [[0, gain], [gain, 0]]


def test_matched_6db_attenuator():
    figures = stability.least_over_sweep(stability.read_network(CASES / "stability_attenuator.s2p"))
    assert figures["k_min"] == pytest.approx(2.125)
    assert figures["mu_min"] == pytest.approx(4.0)


def test_complex_reflection_uses_its_conjugate():
    # unilateral-ish amplifier with S11 = 0.5j, by hand: k = 140.626, mu = 1.98938
    s = np.array([[[0.5j, 0.001], [2.0, 0.5]]])
    assert stability.rollett_k(s)[0] == pytest.approx(140.626, rel=1e-5)
    assert stability.edwards_mu(s)[0] == pytest.approx(1.98938, rel=1e-5)


@pytest.mark.parametrize("order", [1, -1])
def test_least_is_found_in_either_order(order):
    # 3 dB attenuator: k = 1.25, mu = 2
    frequency = [0.1e9, 5e9, 20e9]
    matrices = [attenuator(0.5), attenuator(0.5), attenuator(2**-0.5)][::order]
    figures = stability.least_over_sweep(network(frequency, matrices))
    assert figures["k_min"] == pytest.approx(1.25)
    assert figures["mu_min"] == pytest.approx(2.0)
    assert figures["k_min_hz"] == frequency[::order][2]


def test_points_outside_the_sweep_are_ignored():
    frequency = [0.05e9, 0.1e9, 20e9, 25e9]
    matrices = [attenuator(0.9), attenuator(0.5), attenuator(0.5), attenuator(0.9)]
    assert stability.least_over_sweep(network(frequency, matrices))["k_min"] == pytest.approx(2.125)


def test_unilateral_network_fails():
    frequency = [0.1e9, 20e9]
    matrices = [[[0, 0], [2, 0]]] * 2
    with pytest.raises(MeasureError):
        stability.least_over_sweep(network(frequency, matrices))


def least(k, k_hz, mu, mu_hz):
    return {"k_min": k, "k_min_hz": k_hz, "mu_min": mu, "mu_min_hz": mu_hz}


@pytest.mark.parametrize("order", [1, -1])
def test_least_over_settings_in_either_order(order):
    # k is least at one setting and mu at another, so each keeps its own frequency and setting
    knobs = [0, 1, 2, 3][::order]
    values = [least(3.0, 1e9, 2.0, 2e9), least(1.5, 5e9, 1.8, 6e9), least(2.5, 7e9, 1.2, 8e9), least(4.0, 9e9, 3.0, 1e10)]
    settings = {knob: value for knob, value in zip(knobs, values)}
    figures = stability.least_over_settings(settings)
    assert figures["k_min"] == 1.5
    assert figures["k_min_hz"] == 5e9
    assert figures["k_min_knob"] == knobs[1]
    assert figures["mu_min"] == 1.2
    assert figures["mu_min_hz"] == 8e9
    assert figures["mu_min_knob"] == knobs[2]
    for knob, value in settings.items():
        assert figures[f"k_min_knob{knob}"] == value["k_min"]
        assert figures[f"mu_min_knob{knob}_hz"] == value["mu_min_hz"]


def test_no_setting_fails():
    with pytest.raises(MeasureError):
        stability.least_over_settings({})


def write_settings(directory, case="attenuator", missing=None):
    for knob in stability.KNOBS:
        if knob != missing:
            (directory / f"stability_knob{knob}.s2p").write_bytes((CASES / f"stability_{case}.s2p").read_bytes())


@pytest.mark.parametrize("case", ["short_sweep", "nan", "garbled", "truncated"])
def test_bad_touchstone_fails(case, tmp_path, capsys):
    write_settings(tmp_path)
    (tmp_path / "stability_knob2.s2p").write_bytes((CASES / f"stability_{case}.s2p").read_bytes())
    assert stability.main([str(tmp_path)]) != 0
    assert "measure.stability" in capsys.readouterr().err


@pytest.mark.parametrize("missing", [0, 3])
def test_missing_setting_fails(missing, tmp_path, capsys):
    write_settings(tmp_path, missing=missing)
    assert stability.main([str(tmp_path)]) != 0
    assert f"stability_knob{missing}.s2p: missing" in capsys.readouterr().err


def test_run_prints_figures(tmp_path, capsys):
    write_settings(tmp_path)
    assert stability.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "k_min = 2.125" in out
    assert "mu_min = 4" in out
    assert "k_min_knob3 = 2.125" in out


def test_run_finds_the_least_setting(tmp_path, capsys):
    # 3 dB attenuator at setting 1: k = 1.25, mu = 2, least at 20 GHz
    write_settings(tmp_path)
    frequency = [0.1e9, 5e9, 20e9]
    network(frequency, [attenuator(0.5), attenuator(0.5), attenuator(2**-0.5)]).write_touchstone(str(tmp_path / "stability_knob1"))
    assert stability.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["k_min"]) == pytest.approx(1.25)
    assert float(printed["k_min_hz"]) == pytest.approx(20e9)
    assert float(printed["k_min_knob"]) == 1
    assert float(printed["mu_min"]) == pytest.approx(2.0)
    assert float(printed["k_min_knob0"]) == pytest.approx(2.125)
