import math
from pathlib import Path

import numpy as np
import pytest

from measure import compression
from measure.post import MeasureError
from measure.spectrum import available_dbm

CASES = Path(__file__).parent / "cases"
FREQUENCY = 2.44e9


def schedule(lowest=-45, steps=31, step=1.0, periods=60, reference=-60, first=50):
    """(available dBm, periods) of each step: the reference level, then the sweep."""
    return [(reference, first)] + [(lowest + step * k, periods) for k in range(steps)]


def stepped_table(a1, a3, levels=None, drift=None, time_constant=10.0):
    """The source stepped as the bench steps it, each change on a zero crossing, through
    y = a1 x + a3 x^3. drift maps a level to a fractional change of a1 that decays with
    time_constant periods from the start of that step."""
    levels = schedule() if levels is None else levels
    edges = np.cumsum([0] + [periods for _, periods in levels])
    time = np.arange(0, edges[-1] / FREQUENCY, 5e-12)
    cycles = time * FREQUENCY
    index = np.minimum(np.searchsorted(edges, cycles, side="right") - 1, len(levels) - 1)
    dbm = np.array([level for level, _ in levels])[index]
    envelope = math.sqrt(8 * 50 * 1e-3) * 10 ** (dbm / 20)
    gain = np.full(time.shape, a1)
    for level, fraction in (drift or {}).items():
        k = [level for level, _ in levels].index(level)
        inside = index == k
        gain[inside] *= 1 + fraction * np.exp(-(cycles[inside] - edges[k]) / time_constant)
    source = envelope * np.sin(2 * np.pi * FREQUENCY * time)
    carrier = np.sin(2 * np.pi * FREQUENCY * time)
    return {
        "time": time,
        "envelope": envelope,
        "source": source,
        "load": gain * source + a3 * source**3,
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
    scale = 10 ** ((-32 + 15) / 20)
    # peak excursion from the first sample, which holds the operating point
    assert figures["sbi2_swing_mv"] == pytest.approx(1e3 * (0.1 * scale + 0.01), rel=1e-3)
    assert figures["sbi2_excursion_mv"] == pytest.approx(figures["sbi2_swing_mv"] + 3 * compression.OFFSET_SIGMA_MV)
    assert figures["follower_min_ua"] == pytest.approx(300 - 200 * math.sqrt(scale), rel=1e-3)
    assert figures["follower_dc_ua"] == pytest.approx(300.0, rel=1e-6)


def test_one_db_point_interpolates_past_an_expansion():
    point = compression.one_db_point([-60, -33, -32, -31], [10.0, 10.5, 9.5, 8.0])
    assert point == pytest.approx(-32 + 1 / 3)


def test_one_db_point_across_the_gap_after_the_reference_fails():
    # the first swept step is already 1 dB down, so the point is not bracketed by 1 dB steps
    with pytest.raises(MeasureError):
        compression.one_db_point([-60, -45, -44], [10.0, 8.8, 8.5])


def test_one_db_point_not_bracketed_fails():
    with pytest.raises(MeasureError):
        compression.one_db_point([-40, -30, -20], [10.0, 9.8, 9.2])


def test_unbracketed_steps_fail():
    with pytest.raises(MeasureError):
        compression.compression_figures(stepped_table(2.0, -1e-3))


def test_missing_minus_32_dbm_step_fails():
    with pytest.raises(MeasureError, match="no step at"):
        compression.compression_figures(stepped_table(2.0, -725.0, schedule(lowest=-45.5)))


def window_drift_db(fraction, time_constant, periods=60):
    """Gain change between the last two windows of a step whose a1 carries
    1 + fraction exp(-t / time_constant), t in periods from the start of the step."""
    window = compression.WINDOW_PERIODS

    def mean(start):
        decay = math.exp(-start / time_constant) - math.exp(-(start + window) / time_constant)
        return 1 + fraction * time_constant / window * decay

    return 20 * math.log10(mean(periods - window) / mean(periods - 2 * window))


def test_settled_steps_give_their_drift():
    table = stepped_table(2.0, -725.0, drift={-40: 0.01}, time_constant=4.0)
    figures = compression.compression_figures(table)
    assert figures["step_drift_db"] == pytest.approx(abs(window_drift_db(0.01, 4.0)), rel=0.02)
    assert figures["step_drift_dbm"] == pytest.approx(-40, abs=0.01)


@pytest.mark.parametrize("levels", [(-40, -30), (-30, -40)])
def test_worst_drift_is_found_in_either_order(levels):
    # a falling gain at one level and a rising one, four times larger, at the other
    small, large = 0.0005, -0.002
    table = stepped_table(2.0, 0.0, drift={levels[0]: small, levels[1]: large}, time_constant=30.0)
    figures = compression.check_settled(compression.step_levels(table))
    assert window_drift_db(small, 30.0) < 0 < window_drift_db(large, 30.0)
    assert figures["step_drift_db"] == pytest.approx(abs(window_drift_db(large, 30.0)), rel=0.02)
    assert figures["step_drift_dbm"] == pytest.approx(levels[1], abs=0.01)


@pytest.mark.parametrize("level", [-60, -32, -15])
def test_unsettled_step_fails(level):
    # 10% of a1 decaying over 30 periods still moves the gain by 0.15 dB late in the step
    table = stepped_table(2.0, -725.0, drift={level: 0.1}, time_constant=30.0)
    with pytest.raises(MeasureError, match=f"{level}.0 dBm"):
        compression.compression_figures(table)


def test_step_shorter_than_two_windows_fails():
    levels = schedule()
    levels[10] = (levels[10][0], 2 * compression.WINDOW_PERIODS - 5)
    with pytest.raises(MeasureError, match="two windows"):
        compression.compression_figures(stepped_table(2.0, -725.0, levels))


def test_run_cut_short_fails():
    # the last step keeps 10 of its 60 periods
    table = stepped_table(2.0, -725.0)
    keep = table["time"] < table["time"][-1] - 50 / FREQUENCY
    with pytest.raises(MeasureError):
        compression.compression_figures({name: column[keep] for name, column in table.items()})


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
