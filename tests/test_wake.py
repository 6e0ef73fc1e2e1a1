import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import wake

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

FINALS = {
    "sbi1_in": 0.45,
    "sbi1_out": 0.55,
    "inv_out": 0.60,
    "sbi2_out": 0.58,
    "sf_gate": 0.85,
    "sf_source": 0.32,
    "vdd_sw": 1.19,
    "mixer_gate": 0.50,
}


def exponential(time, final, tau, start=wake.RELEASE, initial=0.0):
    rise = final + (initial - final) * np.exp(-(time - start) / tau)
    return np.where(time < start, initial, rise)


def run_folder(folder, taus, gain_db=10.0):
    time = np.concatenate([np.arange(0, 600e-9, 0.5e-9), np.arange(600e-9, 700.001e-9, 5e-12)])
    columns = {"time": time}
    for node, final in FINALS.items():
        columns[node] = exponential(time, final, taus.get(node, 10e-9))
    columns["supply_v"] = np.full_like(time, 1.2)
    columns["supply_i"] = np.where(time < wake.RELEASE, 1e-8, 0.5e-3)
    tone = time >= wake.TONE_START
    phase = 2 * math.pi * wake.FREQUENCY * (time - wake.TONE_START)
    columns["source_v"] = np.where(tone, 2e-3 * np.sin(phase), 0.0)
    load_amplitude = 1e-3 * 10 ** (gain_db / 20)
    columns["load_v"] = np.where(tone, load_amplitude * np.sin(phase - 1.0), 0.0)

    names = wake.TRAN_COLUMNS
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(folder / "wake_tran.txt", table, header=" ".join(names), comments=" ", fmt="%.9e")
    op_names = list(FINALS)
    np.savetxt(folder / "wake_op.txt", [[FINALS[name] for name in op_names]],
               header=" ".join(op_names), comments=" ", fmt="%.9e")
    return folder


def test_exponential_rise_settles_at_tau_ln10():
    tau = 20e-9
    time = np.arange(0, 600e-9, 0.05e-9)
    value = exponential(time, 0.6, tau)
    settle = wake.settle_time(time, value, 0.6, wake.RELEASE, wake.TONE_START)
    assert settle == pytest.approx(tau * math.log(10), rel=1e-3)


def test_exponential_fall_settles_at_tau_ln10():
    tau = 35e-9
    time = np.arange(0, 600e-9, 0.05e-9)
    value = exponential(time, 0.5, tau, initial=1.0)
    settle = wake.settle_time(time, value, 0.5, wake.RELEASE, wake.TONE_START)
    assert settle == pytest.approx(tau * math.log(10), rel=1e-3)


def test_last_exit_counts_not_first_entry():
    time = np.arange(0, 600e-9, 0.1e-9)
    value = np.where(time < 100e-9, 0.0, 1.0)
    value = np.where((time >= 150e-9) & (time < 200e-9), 1.5, value)
    settle = wake.settle_time(time, value, 1.0, wake.RELEASE, wake.TONE_START)
    assert settle == pytest.approx(149.98e-9, abs=0.05e-9)


def test_final_value_is_not_the_last_sample():
    time = np.arange(0, 600e-9, 0.1e-9)
    value = exponential(time, 0.56, 10e-9)
    with pytest.raises(wake.WakeError):
        wake.settle_time(time, value, 0.5, wake.RELEASE, wake.TONE_START)


def test_slow_node_never_enters_band():
    time = np.arange(0, 600e-9, 0.1e-9)
    value = exponential(time, 0.6, 300e-9)
    with pytest.raises(wake.WakeError, match="outside its band"):
        wake.settle_time(time, value, 0.6, wake.RELEASE, wake.TONE_START)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    times = dict(list({"slow": 300e-9, "fast": 20e-9, "middle": 90e-9}.items())[::order])
    assert wake.worst(times) == ("slow", 300e-9)


@pytest.mark.parametrize("slow", ["sbi1_in", "mixer_gate"])
def test_run_picks_slowest_node(tmp_path, slow):
    figures = wake.measure(run_folder(tmp_path, {slow: 60e-9}))
    assert figures["settle_ns"] == pytest.approx(60 * math.log(10), rel=2e-3)
    assert figures[f"settle_{slow}_ns"] == figures["settle_ns"]
    assert figures["settle_vdd_sw_ns"] == pytest.approx(10 * math.log(10), rel=2e-2)
    assert figures["power_mw"] == pytest.approx(0.6, rel=1e-6)
    assert figures["gain_db"] == pytest.approx(10.0, abs=0.05)
    assert figures["mixer_gate_v"] == pytest.approx(0.5)


def test_run_fails_on_unsettled_node(tmp_path):
    with pytest.raises(wake.WakeError, match="sf_gate never settles"):
        wake.measure(run_folder(tmp_path, {"sf_gate": 400e-9}))


@pytest.mark.parametrize("case", ["wake_op_garbled.txt", "wake_op_nan.txt"])
def test_bad_op_file_fails(tmp_path, case):
    run_folder(tmp_path, {})
    shutil.copy(CASES / case, tmp_path / "wake_op.txt")
    with pytest.raises(wake.WakeError, match="wake_op.txt"):
        wake.measure(tmp_path)


def test_truncated_tran_file_fails(tmp_path):
    run_folder(tmp_path, {})
    shutil.copy(CASES / "wake_tran_truncated.txt", tmp_path / "wake_tran.txt")
    with pytest.raises(wake.WakeError, match="line 4"):
        wake.measure(tmp_path)


def test_missing_file_exits_nonzero(tmp_path):
    run_folder(tmp_path, {})
    (tmp_path / "wake_tran.txt").unlink()
    result = subprocess.run([sys.executable, "-m", "measure.wake"], cwd=ROOT, capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "wake_tran.txt: missing" in result.stderr
    assert "settle_ns" not in result.stdout
