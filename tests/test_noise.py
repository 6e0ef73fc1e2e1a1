import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure.noise import NoiseError, read_summary, shares

CASES = Path(__file__).parent / "cases"


def test_shares_of_known_summary():
    result = shares(read_summary(CASES / "noise_summary.raw"))
    assert result["rf1"] == pytest.approx(4.0 / 16.0)
    assert result["sbi1"] == pytest.approx(2.0 / 16.0)
    assert result["inv"] == pytest.approx(0.2 / 16.0)
    assert result["rf2"] == pytest.approx(9.0 / 16.0)
    assert result["sbi2"] == pytest.approx(0.25 / 16.0)


def test_missing_contribution_fails():
    vectors = read_summary(CASES / "noise_summary.raw")
    del vectors["inoise_total_n.xfix.xdut.xcore.xrf2.nr1"]
    with pytest.raises(NoiseError):
        shares(vectors)


def test_garbled_summary_fails(tmp_path):
    text = (CASES / "noise_summary.raw").read_text().replace("3.0", "x3")
    (tmp_path / "garbled.raw").write_text(text)
    with pytest.raises(NoiseError):
        read_summary(tmp_path / "garbled.raw")


def test_truncated_summary_fails(tmp_path):
    lines = (CASES / "noise_summary.raw").read_text().splitlines()
    (tmp_path / "short.raw").write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(NoiseError):
        read_summary(tmp_path / "short.raw")


def test_missing_file_exits_nonzero(tmp_path):
    run = subprocess.run([sys.executable, "-m", "measure.noise"], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                         cwd=Path(__file__).parent.parent, capture_output=True, text=True)
    assert run.returncode != 0
    assert "missing" in run.stderr
