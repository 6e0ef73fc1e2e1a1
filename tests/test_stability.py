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


@pytest.mark.parametrize("case", ["short_sweep", "nan", "garbled", "truncated", "absent"])
def test_bad_touchstone_fails(case, tmp_path, capsys):
    source = CASES / f"stability_{case}.s2p"
    if source.exists():
        (tmp_path / "stability.s2p").write_bytes(source.read_bytes())
    assert stability.main([str(tmp_path)]) != 0
    assert "measure.stability" in capsys.readouterr().err


def test_run_prints_figures(tmp_path, capsys):
    (tmp_path / "stability.s2p").write_bytes((CASES / "stability_attenuator.s2p").read_bytes())
    assert stability.main([str(tmp_path)]) == 0
    assert "k_min = 2.125" in capsys.readouterr().out
