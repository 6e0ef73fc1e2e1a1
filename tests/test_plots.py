import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.post import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = ROOT / "scripts"
sys.path.insert(0, str(SCRIPTS))
specification = importlib.util.spec_from_file_location("plotting", SCRIPTS / "plotting.py")
plotting = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plotting)


def write_columns(path, names, rows):
    np.savetxt(path, rows, header=" ".join(names), comments=" ", fmt="%.9e")
    return path


def test_corner_folder_takes_the_first_run(tmp_path):
    (tmp_path / "run" / "spec" / "noise" / "tt").mkdir(parents=True)
    (tmp_path / "other" / "noise" / "tt").mkdir(parents=True)
    runs = [tmp_path / "run", tmp_path / "other"]
    assert plotting.corner_folder(runs, "noise", "tt") == tmp_path / "run" / "spec" / "noise" / "tt"
    with pytest.raises(plotting.PlotError, match="no noise run at ss_cold"):
        plotting.corner_folder(runs, "noise", "ss_cold")


def test_limits_of_the_band_rows():
    assert plotting.limit("nf_band", "max") > 0
    assert plotting.limit("s21_band", "min") > 0
    with pytest.raises(plotting.PlotError):
        plotting.limit("nf_band", "min")
    with pytest.raises(plotting.PlotError):
        plotting.limit("no_such_row", "max")


def test_noise_spectrum(tmp_path):
    frequency = np.linspace(1e9, 5e9, 5)
    write_columns(tmp_path / "noise_spectrum.txt", ["frequency", "nf_db"], np.column_stack([frequency, frequency / 1e9]))
    read_frequency, nf_db = plotting.noise_spectrum(tmp_path)
    assert read_frequency == pytest.approx(frequency)
    assert nf_db == pytest.approx([1, 2, 3, 4, 5])


def test_missing_inputs_fail(tmp_path):
    for reader in (plotting.noise_spectrum, plotting.transfer_curve, plotting.wake_traces):
        with pytest.raises(MeasureError, match="missing"):
            reader(tmp_path)
    with pytest.raises(plotting.PlotError, match="missing"):
        plotting.model_curve(tmp_path / "model.txt")


def test_model_curve(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text("# pin_dbm pout_dbm\n-60 -48\n-40 -28.5  # near compression\n\n")
    pin, pout = plotting.model_curve(path)
    assert list(pin) == [-60, -40] and list(pout) == [-48, -28.5]
    path.write_text("-60 -48\n-40 nan\n")
    with pytest.raises(plotting.PlotError, match="line 2"):
        plotting.model_curve(path)
    path.write_text("-60 -48 1\n-40 -28\n")
    with pytest.raises(plotting.PlotError, match="line 1"):
        plotting.model_curve(path)


def test_wake_traces_must_span_the_release(tmp_path):
    names = ["time", *plotting.WAKE_NODES]
    time = np.linspace(0, 40e-9, 5)
    write_columns(tmp_path / "wake_tran.txt", names, np.column_stack([time] + [time] * len(plotting.WAKE_NODES)))
    with pytest.raises(plotting.PlotError, match="release"):
        plotting.wake_traces(tmp_path)


@pytest.mark.parametrize("script", ["plot_sparam.py", "plot_compression.py", "plot_wake.py"])
def test_generator_without_runs_exits_non_zero(tmp_path, script):
    output = tmp_path / "plot.png"
    result = subprocess.run(
        [sys.executable, str(SCRIPTS / script), "--output", str(output), str(tmp_path)],
        capture_output=True, text=True,
    )
    assert result.returncode == 1
    assert "no " in result.stderr and "run at tt" in result.stderr
    assert not output.exists()


def test_wake_plot_from_a_run(tmp_path):
    from test_wake import run_folder

    folder = tmp_path / "spec" / "wake" / "tt"
    folder.mkdir(parents=True)
    run_folder(folder, {"sf_source": 40e-9})
    output = tmp_path / "wake.png"
    result = subprocess.run(
        [sys.executable, str(SCRIPTS / "plot_wake.py"), "--corner", "tt", "--output", str(output), str(tmp_path)],
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    assert output.stat().st_size > 0
