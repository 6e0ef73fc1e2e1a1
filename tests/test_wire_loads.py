import shutil
from pathlib import Path

import pytest

from measure.netlist import read_subcircuits
from scripts import wire_loads

CASES = Path(__file__).parent / "cases" / "wire_loads"
FF = 1e-15
BLK = read_subcircuits([CASES / "blk.spice"])["blk"]


def extracted(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "blk.spice")
    return tmp_path


def test_floating_piece_is_removed_by_the_star_mesh_transform(tmp_path):
    loads = wire_loads.block_loads("blk", extracted(tmp_path, "blk_extracted.spice"), BLK)
    assert set(loads) == {("a", "n"), ("a", "b"), ("a", "vss"), ("b", "vss")}
    assert loads[("a", "n")] == pytest.approx(2 * FF)
    # 0.5 fF drawn between a and b, and 1 x 1 / 4 fF through the floating piece
    assert loads[("a", "b")] == pytest.approx(0.75 * FF)
    assert loads[("a", "vss")] == pytest.approx(0.5 * FF)
    assert loads[("b", "vss")] == pytest.approx(0.5 * FF)


def test_a_net_missing_from_the_schematic_stops(tmp_path):
    with pytest.raises(SystemExit, match="stray"):
        wire_loads.block_loads("blk", extracted(tmp_path, "blk_unknown_net.spice"), BLK)


def test_a_missing_extraction_stops(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        wire_loads.block_loads("blk", tmp_path, BLK)


def test_loads_go_before_the_cells_own_ends():
    text = wire_loads.with_loads(CASES / "blk.spice", "blk", ["xw0 a vss cparasitic c=1e-15"], "* loads")
    lines = text.splitlines()
    assert lines[-3:] == ["* loads", "xw0 a vss cparasitic c=1e-15", ".ends blk"]


def test_a_file_without_the_cell_stops():
    with pytest.raises(SystemExit, match="no .ends of other"):
        wire_loads.with_loads(CASES / "blk.spice", "other", [], "* loads")


def top_and_ports(tmp_path):
    (tmp_path / "top.spice").write_text(".subckt top p q vss\nx1 p m vss blk\nx2 m q vss blk\n.ends top\n")
    top = read_subcircuits([tmp_path / "top.spice"])["top"]
    ports = {"blk": BLK.ports}
    loads = {"blk": {("a", "vss"): 1 * FF, ("a", "b"): 2 * FF}}
    return top, ports, loads


def test_a_strap_is_the_macro_less_its_blocks(tmp_path):
    top, ports, loads = top_and_ports(tmp_path)
    # m joins b of x1 and a of x2: 2 + 3 fF in the blocks
    found = wire_loads.straps(top, ports, loads, {"p": 3.5 * FF, "m": 5.05 * FF, "q": 2 * FF})
    assert found == pytest.approx({"p": 0.5 * FF})


def test_a_macro_net_below_its_blocks_stops(tmp_path):
    top, ports, loads = top_and_ports(tmp_path)
    with pytest.raises(SystemExit, match="m has 1.00 fF less"):
        wire_loads.straps(top, ports, loads, {"p": 3 * FF, "m": 4 * FF, "q": 2 * FF})


def test_the_blocks_are_those_that_the_configurations_draw():
    blocks = wire_loads.drawn_blocks(Path(__file__).resolve().parent.parent / "layout" / "drawn.toml")
    assert blocks["lna_core"] == [Path("netlist/lna_core.spice"), Path("netlist/lna_sbi.spice"),
                                  Path("netlist/lna_inv.spice")]
    assert blocks["lna_rail"] == [Path("netlist/lna_rail.spice")]
