"""Schematics with the estimated wire and plate loads of the drawn blocks.

usage: python3 scripts/wire_loads.py EXTRACTED OUT

Each drawn block's schematic is written to OUT/CELL.spice with the capacitors of its own
extraction (EXTRACTED/CELL.spice, from signoff extract) as the kit's cparasitic, on the
schematic's nets. A floating piece of the extraction (a net held by its Rfloat) is removed
by the star-mesh transform, which keeps the capacitance that it couples between its
neighbours. The macro's straps are the capacitance of each net of the macro's extraction
less that of the blocks' extractions on the same net, written into OUT/bosinvlna.spice to
vss. OUT/loads.txt lists each net's total. Any net that the schematic does not have, a
missing file or a strap that comes out below zero stops the script.
"""
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.netlist import logical_lines, read_subcircuits  # noqa: E402
from model.netlist import nodes  # noqa: E402

NETLIST = Path("netlist")
DRAWN = Path("layout/drawn.toml")
TOP = "bosinvlna"
# a strap smaller than this is left out, below the extraction's own resolution
LEAST_STRAP = 0.1e-15


def drawn_blocks(path=DRAWN):
    """Each drawn block and the schematic files that define it, its own first, as the
    whole-LNA configurations take them."""
    blocks = {}
    for cell in tomllib.loads(path.read_text())["cell"]:
        files = cell["schematic"]
        blocks[cell["name"]] = [Path(file) for file in ([files] if isinstance(files, str) else files)]
    return blocks


def capacitors(path):
    """The extraction's capacitors as {(a, b): farad}, and its floating nets."""
    if not path.is_file():
        raise SystemExit(f"wire_loads: {path} missing")
    caps = defaultdict(float)
    floating = set()
    for line in logical_lines(path.read_text()):
        fields = line.split()
        name = fields[0].lower()
        if name.startswith("cw"):
            a, b, value = fields[1].lower(), fields[2].lower(), float(fields[3])
            if a != b:
                caps[tuple(sorted((a, b)))] += value
        elif name.startswith("rfloat"):
            floating.add(fields[1].lower())
    return caps, floating


def eliminate(caps, net):
    """Star-mesh transform of one floating net: each pair of its neighbours gains
    c_i c_j / sum c."""
    arms = {}
    for pair in [pair for pair in caps if net in pair]:
        other = pair[1] if pair[0] == net else pair[0]
        arms[other] = caps.pop(pair)
    total = sum(arms.values())
    if total <= 0:
        return
    others = sorted(arms)
    for i, a in enumerate(others):
        for b in others[i + 1:]:
            caps[(a, b)] += arms[a] * arms[b] / total


def nets_of(subckt):
    """Every net of a schematic subcircuit: its ports and the nodes of its elements."""
    nets = set(subckt.ports)
    for fields in subckt.elements:
        nets.update(nodes(fields))
    return nets


def block_loads(cell, extracted, subckt):
    """The loads of one block from EXTRACTED/CELL.spice, on the nets of its schematic subcircuit."""
    caps, floating = capacitors(extracted / f"{cell}.spice")
    for net in sorted(floating):
        eliminate(caps, net)
    known = nets_of(subckt)
    unknown = sorted({net for pair in caps for net in pair} - known)
    if unknown:
        raise SystemExit(f"wire_loads: {cell}: nets {', '.join(unknown)} are not in its schematic")
    return {pair: value for pair, value in caps.items() if value > 0}


def with_loads(source, cell, lines, header):
    """The schematic file's text with the load lines before the cell's .ends."""
    out, inside, placed = [], False, False
    for raw in source.read_text().splitlines():
        fields = raw.lower().split()
        if fields[:2] == [".subckt", cell]:
            inside = True
        if inside and fields[:1] == [".ends"]:
            out.append(header)
            out.extend(lines)
            inside, placed = False, True
        out.append(raw)
    if not placed:
        raise SystemExit(f"wire_loads: {source}: no .ends of {cell}")
    return "\n".join(out) + "\n"


def totals(caps):
    total = defaultdict(float)
    for (a, b), value in caps.items():
        total[a] += value
        total[b] += value
    return total


def straps(top, ports, loads, macro):
    """Each net of the top cell but vss: its total in the macro's extraction less the
    blocks' totals on the ports that it joins, from LEAST_STRAP up."""
    blocks = defaultdict(float)
    for fields in top.elements:
        cell = fields[-1]
        if cell not in loads:
            raise SystemExit(f"wire_loads: {top.name}: {cell} is not a drawn block")
        joined = nodes(fields)
        for net, value in totals(loads[cell]).items():
            if net in ports[cell]:
                blocks[joined[ports[cell].index(net)]] += value
    found = {}
    for net in sorted(nets_of(top) - {"vss"}):
        strap = macro.get(net, 0.0) - blocks.get(net, 0.0)
        if strap < -LEAST_STRAP:
            raise SystemExit(f"wire_loads: {top.name}: {net} has {-strap * 1e15:.2f} fF less in "
                             "the macro than in its blocks")
        if strap >= LEAST_STRAP:
            found[net] = strap
    return found


def main(extracted, out):
    extracted, out = Path(extracted), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    generated = "* generated by scripts/wire_loads.py from build/extracted; not to be edited"
    report = []
    loads = {}
    ports = {}
    for cell, files in drawn_blocks().items():
        subckt = read_subcircuits(files)[cell]
        loads[cell] = block_loads(cell, extracted, subckt)
        ports[cell] = subckt.ports
        lines = [f"xwire{i} {a} {b} cparasitic c={value:.4g}"
                 for i, ((a, b), value) in enumerate(sorted(loads[cell].items()))]
        header = f"{generated}\n* wire and plate loads of the drawn {cell}, from its extraction"
        (out / f"{cell}.spice").write_text(with_loads(files[0], cell, lines, header))
        for file in files[1:]:
            (out / file.name).write_text(file.read_text())
        for net, value in sorted(totals(loads[cell]).items()):
            report.append(f"{cell:16s} {net:10s} {value * 1e15:8.2f} fF")

    # the straps: the macro's extraction less the blocks' on each net of bosinvlna
    top = read_subcircuits([NETLIST / f"{TOP}.spice"])[TOP]
    macro = totals(capacitors(extracted / f"{TOP}.spice")[0])
    lines = []
    for net, strap in straps(top, ports, loads, macro).items():
        lines.append(f"xstrap_{net} {net} vss cparasitic c={strap:.4g}")
        report.append(f"{TOP:16s} {net:10s} {strap * 1e15:8.2f} fF strap")
    header = f"{generated}\n* the straps between the blocks, from the macro's extraction less the blocks'"
    (out / f"{TOP}.spice").write_text(with_loads(NETLIST / f"{TOP}.spice", TOP, lines, header))
    (out / "loads.txt").write_text(
        "# each net's estimated load: the sum of its capacitors, generated by scripts/wire_loads.py\n"
        + "\n".join(report) + "\n")
    print("\n".join(report))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
