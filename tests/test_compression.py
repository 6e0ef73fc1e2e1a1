import math
from pathlib import Path

import numpy as np
import pytest

from measure import compression
from measure.post import MeasureError
from measure.spectrum import available_dbm

CASES = Path(__file__).parent / "cases"
FREQUENCY = 2.44e9


def stepped_table(a1, a3, lowest=-60, steps=41, step=1.0):
    """The bench's source, stepped every 20 periods after 50, through y = a1 x + a3 x^3."""
    time = np.arange(0, (50 + 20 * (steps - 1)) / FREQUENCY, 5e-12)
    index = np.minimum(np.floor(np.maximum(time * FREQUENCY - 30, 0) / 20), steps - 1)
    envelope = math.sqrt(8 * 50 * 1e-3) * 10 ** ((lowest + step * index) / 20)
    source = envelope * np.sin(2 * np.pi * FREQUENCY * time)
    carrier = np.sin(2 * np.pi * FREQUENCY * time)
    return {
        "time": time,
        "envelope": envelope,
        "source": source,
        "load": a1 * source + a3 * source**3,
        "sbi2_out": 0.6 + 0.1 * envelope / envelope.max() * carrier + 0.01 * (index > 0),
        "follower_id": 300e-6 + 200e-6 * np.sqrt(envelope / envelope.max()) * carrier,
    }


def test_cubic_one_db_point():
    # 1 dB down at emf A = sqrt(0.145 a1/|a3|), here -30 dBm available
    a1 = 2.0
    amplitude = math.sqrt(8 * 50 * 1e-3) * 10 ** (-30 / 20)
    a3 = -0.145 * a1 / amplitude**2
    figures = compression.compression_figures(stepped_table(a1, a3))
    assert available_dbm(amplitude) == pytest.approx(-30.0)
    assert figures["small_signal_gain_db"] == pytest.approx(20 * math.log10(2 * a1), abs=0.01)
    assert figures["ip1db_dbm"] == pytest.approx(-30.0, abs=0.1)


def test_swing_and_follower_at_minus_32_dbm():
    table = stepped_table(2.0, -725.0)
    figures = compression.compression_figures(table)
    scale = 10 ** ((-32 + 20) / 20)
    # peak excursion from the first sample, which holds the operating point
    assert figures["sbi2_swing_mv"] == pytest.approx(1e3 * (0.1 * scale + 0.01), rel=1e-3)
    assert figures["sbi2_excursion_mv"] == pytest.approx(figures["sbi2_swing_mv"] + 3 * compression.OFFSET_SIGMA_MV)
    assert figures["follower_min_ua"] == pytest.approx(300 - 200 * math.sqrt(scale), rel=1e-3)
    assert figures["follower_dc_ua"] == pytest.approx(300.0, rel=1e-6)


def test_one_db_point_interpolates_past_an_expansion():
    point = compression.one_db_point([-40, -30, -20, -10], [10.0, 10.5, 9.5, 8.0])
    assert point == pytest.approx(-20 + 10 / 3)


def test_one_db_point_not_bracketed_fails():
    with pytest.raises(MeasureError):
        compression.one_db_point([-40, -30, -20], [10.0, 9.8, 9.2])


def test_unbracketed_steps_fail():
    with pytest.raises(MeasureError):
        compression.compression_figures(stepped_table(2.0, -1e-3))


def test_missing_minus_32_dbm_step_fails():
    with pytest.raises(MeasureError):
        compression.compression_figures(stepped_table(2.0, -10.0, lowest=-50.5, steps=20, step=1.5))


REPLICA = "xreplica replica_vdd replica_g replica_s 0 sg13_lv_nmos w=20u l=0.13u ng=4\n"
FOLLOWER = ".subckt lna_follower in out vdd vss\nxm1 vdd in out vss sg13_lv_nmos w=20e-6 l=130n ng=4\n.ends\n"


def test_replica_sized_as_follower():
    compression.check_replica(REPLICA, FOLLOWER)


@pytest.mark.parametrize(
    "deck, cell",
    [
        (REPLICA.replace("ng=4", "ng=8"), FOLLOWER),
        (REPLICA, FOLLOWER.replace("l=130n", "l=0.18u")),
        ("", FOLLOWER),
        (REPLICA, FOLLOWER + "xm2 vdd in out vss sg13_lv_nmos w=1u l=0.13u ng=1\n"),
    ],
)
def test_stale_replica_fails(deck, cell):
    with pytest.raises(MeasureError):
        compression.check_replica(deck, cell)


@pytest.mark.parametrize("case", ["compression_truncated.dat", "compression_nan.dat", None])
def test_bad_data_fails(case, tmp_path, monkeypatch, capsys):
    (tmp_path / "deck.sp").write_text(REPLICA)
    (tmp_path / "cell.spice").write_text(FOLLOWER)
    monkeypatch.setattr(compression, "DECK", tmp_path / "deck.sp")
    monkeypatch.setattr(compression, "FOLLOWER", tmp_path / "cell.spice")
    if case:
        (tmp_path / "compression.dat").write_bytes((CASES / case).read_bytes())
    assert compression.main([str(tmp_path)]) != 0
    assert "measure.compression" in capsys.readouterr().err
