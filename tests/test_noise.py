import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure.noise import NoiseError, core_groups, read_subcircuits, read_summary, shares

CASES = Path(__file__).parent / "cases"


def schematic_groups():
    return core_groups(read_subcircuits([CASES / "noise_schematic.spice"]))


def test_shares_of_known_summary():
    result = shares(read_summary(CASES / "noise_summary.raw"), schematic_groups())
    assert result["rf1"] == pytest.approx(4.0 / 16.0)
    assert result["sbi1"] == pytest.approx(2.0 / 16.0)
    assert result["inv"] == pytest.approx(0.2 / 16.0)
    assert result["rf2"] == pytest.approx(9.0 / 16.0)
    assert result["sbi2"] == pytest.approx(0.25 / 16.0)


def test_schematic_groups_follow_the_hierarchy():
    groups = schematic_groups()
    assert groups["rf1"] == ["xsbi1.xrf.nr1"]
    assert groups["rf2"] == ["xrf2.nr1"]
    assert sorted(groups["inv"]) == ["xinv.xmn.nsg13_lv_nmos", "xinv.xmp.nsg13_lv_pmos"]


def test_extracted_core_is_grouped_by_nets():
    groups = core_groups(read_subcircuits([CASES / "noise_extracted.spice"]))
    assert sorted(groups["sbi1"]) == ["x1.nsg13_lv_nmos", "x2.nsg13_lv_nmos", "x3.nsg13_lv_pmos"]
    assert groups["rf1"] == ["x4.nr1"]
    assert groups["rf2"] == ["x9.nr1"]
    result = shares(read_summary(CASES / "noise_summary_extracted.raw"), groups)
    assert result["sbi1"] == pytest.approx(25.0 / 100.0)
    assert result["rf1"] == pytest.approx(36.0 / 100.0)
    assert result["inv"] == pytest.approx(5.0 / 100.0)
    assert result["sbi2"] == pytest.approx(0.25 / 100.0)
    assert result["rf2"] == pytest.approx(4.0 / 100.0)


def test_pieces_of_a_resistance_extraction_keep_their_group(tmp_path):
    text = (CASES / "noise_extracted.spice").read_text()
    text = text.replace("X4 fb1 n1 vss rppd", "X4 fb1__1 n1__2 vss rppd").replace("X2 vss in n1 vss", "X2 vss in__3 n1__1 vss")
    (tmp_path / "pieces.spice").write_text(text)
    groups = core_groups(read_subcircuits([tmp_path / "pieces.spice"]))
    assert groups["rf1"] == ["x4.nr1"]
    assert "x2.nsg13_lv_nmos" in groups["sbi1"]


def test_feedback_resistor_on_the_wrong_net_fails(tmp_path):
    text = (CASES / "noise_extracted.spice").read_text().replace("X9 out fb2 vss rhigh", "X9 out sum vss rhigh")
    (tmp_path / "moved.spice").write_text(text)
    with pytest.raises(NoiseError):
        core_groups(read_subcircuits([tmp_path / "moved.spice"]))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NoiseError):
        read_subcircuits([tmp_path / "run.sp"])


def test_missing_contribution_fails():
    vectors = read_summary(CASES / "noise_summary.raw")
    del vectors["inoise_total_n.xfix.xdut.xcore.xrf2.nr1"]
    with pytest.raises(NoiseError):
        shares(vectors, schematic_groups())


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
