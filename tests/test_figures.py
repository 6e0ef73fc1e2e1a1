import importlib.util
import json
import os
import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "figures.py"
specification = importlib.util.spec_from_file_location("figures", SCRIPT)
figures = importlib.util.module_from_spec(specification)
specification.loader.exec_module(figures)

CONFIG = """include = "lna.limits.toml"

[[bench]]
name = "sparam"
deck = "bench/sparam.sp"

[[bench]]
name = "follower"
deck = "bench/follower.sp"

[[bench]]
name = "wake"
deck = "bench/wake.sp"
post = "python3 -m measure.wake"

[[bench]]
name = "model"
command = "python3 -m model"
"""
LIMITS = """[[spec]]
name = "s21_band"
figure = "sparam.s21_min_db"
min = 7

[[spec]]
name = "power"
figure = "wake.power_mw"
max = 0.8

[[spec]]
name = "model_nf"
figure = "model.nf_error_db"
max = 0.5
"""
SPARAM_LOG = """Circuit: bosinvlna s-parameters across the band
mixer_gate_v = 0.5
s21_min_db          =  1.178126e+01
s11_max_db          = -2.562584e+01
"""
FOLLOWER_LOG = "mixer_gate_v = 0.4987\nfollower_gain = 0.7707\n"
FAILED_MEASURE = """Error: measure  s22_max_db  find(AT) : out of interval
 meas sp s22_max_db find s22db at=5g failed!
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "lna.toml").write_text(CONFIG)
    (tmp_path / "lna.limits.toml").write_text(LIMITS)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def write_run(bench, run_log, post_log=None, corner="tt"):
    folder = figures.run_folder("lna.toml", bench, corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)


def collect_sparam_and_follower():
    for bench, log in (("sparam", SPARAM_LOG), ("follower", FOLLOWER_LOG)):
        write_run(bench, log)
        figures.collect("lna.toml", bench, "tt", "store.json")


def test_every_bench_reaches_the_table(project):
    collect_sparam_and_follower()
    column = json.loads(Path("store.json").read_text())["tt"]
    assert column["sparam.s21_min_db"] == pytest.approx(11.78126)
    assert column["sparam.mixer_gate_v"] == pytest.approx(0.5)
    assert column["follower.mixer_gate_v"] == pytest.approx(0.4987)
    assert column["follower.follower_gain"] == pytest.approx(0.7707)


def test_a_bench_run_again_replaces_only_its_own_figures(project):
    collect_sparam_and_follower()
    write_run("follower", FOLLOWER_LOG, corner="ss_cold")
    figures.collect("lna.toml", "follower", "ss_cold", "store.json")
    write_run("sparam", SPARAM_LOG.replace("1.178126e+01", "9.5"))
    figures.collect("lna.toml", "sparam", "tt", "store.json")
    store = json.loads(Path("store.json").read_text())
    assert store["tt"]["sparam.s21_min_db"] == pytest.approx(9.5)
    assert store["tt"]["follower.follower_gain"] == pytest.approx(0.7707)
    assert store["ss_cold"] == {"follower.mixer_gate_v": 0.4987, "follower.follower_gain": 0.7707}


def test_command_bench_is_read_from_its_command_log(project):
    folder = figures.run_folder("lna.toml", "model", "tt")
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("nf_cascade_db = 4.46632\nnf_error_db = 0.116834\n")
    figures.collect("lna.toml", "model", "tt", "store.json")
    assert json.loads(Path("store.json").read_text())["tt"]["model.nf_error_db"] == pytest.approx(0.116834)


def test_command_bench_without_its_row_figure_stops_collect(project):
    folder = figures.run_folder("lna.toml", "model", "tt")
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("nf_cascade_db = 4.46632\n")
    with pytest.raises(SystemExit, match="nf_error_db"):
        figures.collect("lna.toml", "model", "tt", "store.json")


def test_table_prints_every_figure(project, capsys):
    collect_sparam_and_follower()
    figures.table("store.json")
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["figure", "tt"]
    assert [line.split()[0] for line in lines[1:]] == [
        "sparam.mixer_gate_v", "sparam.s21_min_db", "sparam.s11_max_db", "follower.mixer_gate_v", "follower.follower_gain",
    ]


@pytest.mark.parametrize(
    "bench, run_log, post_log, words",
    [
        ("follower", "Circuit: follower\nNo. of Data Rows : 70271\n", None, "no figure"),
        ("sparam", SPARAM_LOG.replace("s21_min_db", "s21_max_db"), None, "s21_min_db"),
        ("sparam", SPARAM_LOG + FAILED_MEASURE, None, "s22_max_db failed"),
        ("follower", FOLLOWER_LOG + "gain_max = failed\n", None, "gain_max failed"),
        ("follower", FOLLOWER_LOG + "follower_rout_ohm = nan\n", None, "follower_rout_ohm is nan"),
        ("wake", "mixer_gate_v = 0.5\n", "settle_ns = nan\npower_mw = 0.7\n", "settle_ns is nan"),
        ("wake", "mixer_gate_v = 0.5\n", None, "post did not run"),
        ("wake", "mixer_gate_v = 0.5\n", "ModuleNotFoundError: No module named 'scipy'\n", "post printed no figure"),
        ("wake", "mixer_gate_v = 0.5\n", "settle_ns = 51.6\ngain_db = 11.8\n", "power_mw"),
    ],
)
def test_broken_run_stops_collect(project, bench, run_log, post_log, words):
    write_run(bench, run_log, post_log)
    with pytest.raises(SystemExit, match=words):
        figures.collect("lna.toml", bench, "tt", "store.json")
    assert not Path("store.json").exists()


def test_missing_run_folder_stops_collect(project):
    with pytest.raises(SystemExit, match="run.log missing"):
        figures.collect("lna.toml", "sparam", "tt", "store.json")


def test_measure_allowed_to_fail(project):
    Path("lna.toml").write_text(CONFIG.replace('deck = "bench/sparam.sp"', 'deck = "bench/sparam.sp"\nmay_fail = ["S22_max_db"]'))
    write_run("sparam", SPARAM_LOG + FAILED_MEASURE)
    figures.collect("lna.toml", "sparam", "tt", "store.json")
    assert "sparam.s22_max_db" not in json.loads(Path("store.json").read_text())["tt"]


SUMMARY_MET = "sparam tt: mixer_gate_v=0.5, s21_min_db=11.781, s11_max_db=-25.626\n"
ROW_MET = "row s21_band, met on the schematic: 11.78126 dB (at least 7) at tt\n"
ROW_MISSED = "row s21_band, missed on the schematic: 6.5 dB (at least 7) at tt\n"
POST_FAULT = ("wake tt: the post of bench wake exited with 1: ModuleNotFoundError: No module named 'scipy'; "
              "see build/signoff/lna.sim.wake/spec/wake/tt/post.log\n")
ROW_FAULT = ("row power, not measured: 1 of 1 runs gave no value: at tt, the post of bench wake exited with 1: "
             "ModuleNotFoundError: No module named 'scipy'; see build/signoff/lna.sim.wake/spec/wake/tt/post.log\n")
CLOSING = "Not a sign-off. Schematic of lna_sbi; runs in build/signoff/lna.sim.sparam/spec\n"


@pytest.mark.parametrize(
    "bench, status, output",
    [
        ("sparam", 0, SUMMARY_MET + ROW_MET + CLOSING),
        ("sparam", 1, SUMMARY_MET.replace("11.781", "6.5") + ROW_MISSED + CLOSING),
        ("sparam", 0, "sparam tt: " + ", ".join(f"figure{n}={n}" for n in range(30)) + " and 4 more\n" + CLOSING),
    ],
)
def test_missed_row_is_left_to_signoff(bench, status, output):
    assert figures.reported_failures(bench, "tt", status, output) == []


@pytest.mark.parametrize(
    "bench, status, output, words",
    [
        ("wake", 1, POST_FAULT + ROW_FAULT + CLOSING, "exited with 1"),
        ("follower", 1, "follower tt: ngspice: Error: no such vector v(nowhere)\n" + CLOSING, "no such vector"),
        ("follower", 1, "follower tt: no line 'name = number' was printed\n" + CLOSING, "no line"),
        ("sparam", 0, SUMMARY_MET.replace("sparam tt: ", "sparam tt: s22_max_db=none, ") + ROW_MET + CLOSING, "s22_max_db"),
        ("sparam", 1, SUMMARY_MET + "row s21_band, not measured: no line 's21_min_db = number' was printed\n", "s21_band"),
        ("sparam", 2, "SIGNOFF ERROR: there is no bench sparam; there are: follower, wake\n", "exited with 2"),
        ("sparam", 0, CLOSING, "no result"),
        ("follower", 1, "follower tt: follower_gain=0.77\n" + CLOSING, "no missed row"),
    ],
)
def test_failed_run_is_reported(bench, status, output, words):
    found = figures.reported_failures(bench, "tt", status, output)
    assert found
    assert words in "; ".join(found)


FAKE_SIGNOFF = """#!{python}
import sys
from pathlib import Path

folder = Path("build/signoff/lna.sim.wake/spec/wake/tt")
folder.mkdir(parents=True, exist_ok=True)
(folder / "run.log").write_text("mixer_gate_v = 0.5\\n")
(folder / "post.log").write_text({post_log!r})
sys.stdout.write({output!r})
sys.exit({status})
"""


def fake_signoff(project, output, status, post_log):
    folder = project / "bin"
    folder.mkdir()
    path = folder / "signoff"
    path.write_text(FAKE_SIGNOFF.format(python=sys.executable, output=output, status=status, post_log=post_log))
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return {**os.environ, "PATH": f"{folder}{os.pathsep}{os.environ['PATH']}"}


def run_sim(project, environment):
    return subprocess.run([sys.executable, str(SCRIPT), "sim", "lna.toml", "wake", "tt", "store.json"],
                          cwd=project, env=environment, capture_output=True, text=True)


def test_sim_stops_on_a_failed_post(project):
    environment = fake_signoff(project, POST_FAULT + ROW_FAULT + CLOSING, 1, "ModuleNotFoundError: No module named 'scipy'\n")
    result = run_sim(project, environment)
    assert result.returncode != 0
    assert "the post of bench wake exited with 1" in result.stdout
    assert "figures: " in result.stderr
    assert not (project / "store.json").exists()


def test_sim_collects_past_a_missed_row(project):
    output = "wake tt: mixer_gate_v=0.5, power_mw=0.91\nrow power, missed on the schematic: 0.91 mW (at most 0.8) at tt\n" + CLOSING
    result = run_sim(project, fake_signoff(project, output, 1, "power_mw = 0.91\n"))
    assert result.returncode == 0, result.stderr
    assert json.loads((project / "store.json").read_text())["tt"]["wake.power_mw"] == pytest.approx(0.91)
