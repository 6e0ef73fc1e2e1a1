import re
import sys
from pathlib import Path

from measure import netlist
from measure.post import MeasureError, figure_lines, run_post

SUMMARY = "noise_summary.raw"

NETLISTS = ("run.sp", "cells.spice")
CORE = "lna_core"
CORE_PATH = "xcore"
GROUP_NAMES = ("rf1", "sbi1", "inv", "rf2", "sbi2")

# one error for the reader and the measurement
NoiseError = MeasureError


def read_summary(path):
    """Vectors of a one-point ascii raw file, by name."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points:")))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path}: not an ascii raw file") from None
    if points != 1:
        raise NoiseError(f"{path}: {points} points, expected one summary point")

    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise NoiseError(f"{path}: bad variable line '{line}'")
        names.append(re.sub(r"^v\((.*)\)$", r"\1", fields[1]))

    fields = " ".join(lines[values_at:]).split()
    if len(fields) != count + 1:
        raise NoiseError(f"{path}: {len(fields) - 1} values for {count} variables")
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError:
        raise NoiseError(f"{path}: a value is not numeric") from None
    if any(value != value for value in values):
        raise NoiseError(f"{path}: NaN value")
    return dict(zip(names, values))


def read_subcircuits(paths):
    """Ports and element lines of every .subckt in the files, by lower-case name."""
    return {name: (cell.ports, cell.elements) for name, cell in netlist.read_subcircuits(paths).items()}


def leaf_devices(subcircuits, name, nets, path=()):
    """Kit devices under one subcircuit: (instance path, model, nets of the top)."""
    ports, elements = subcircuits[name]
    mapping = dict(zip(ports, nets))
    devices = []
    for fields in elements:
        if not fields[0].startswith("x"):
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        model, terminals = nodes[-1], [mapping.get(node, node) for node in nodes[:-1]]
        if model in subcircuits:
            devices += leaf_devices(subcircuits, model, terminals, path + (fields[0],))
        else:
            devices.append((path + (fields[0],), model, terminals))
    return devices


def core_groups(subcircuits):
    """Instance paths of each noise group inside the core, with the name of the noisy device."""
    if CORE not in subcircuits:
        raise NoiseError(f"no subcircuit {CORE} in the simulated netlist")
    ports = subcircuits[CORE][0]
    groups = {name: [] for name in GROUP_NAMES}
    for path, model, terminals in leaf_devices(subcircuits, CORE, ports):
        group = netlist.core_group(model, terminals)
        if group:
            inner = {**netlist.MOS, **netlist.RESISTORS}[model]
            groups[group].append(".".join(path) + "." + inner)
    for name, members in groups.items():
        if not members:
            raise NoiseError(f"no device of group {name} in {CORE}")
    return groups


def shares(vectors, groups):
    """Each group's part of the input-referred noise power."""
    if "inoise_total" not in vectors or not vectors["inoise_total"] > 0:
        raise NoiseError("no positive inoise_total")
    total = vectors["inoise_total"] ** 2
    result = {}
    for group, members in groups.items():
        power = 0.0
        for member in members:
            pattern = r"inoise_total_.*\." + CORE_PATH + r"\." + re.escape(member)
            found = [name for name in vectors if re.fullmatch(pattern, name)]
            if len(found) != 1:
                raise NoiseError(f"{len(found)} contributions match {member}")
            power += vectors[found[0]] ** 2
        result[group] = power / total
    return result


def measure(folder):
    groups = core_groups(read_subcircuits(folder / name for name in NETLISTS))
    figures = shares(read_summary(folder / SUMMARY), groups)
    return figure_lines({f"{group}_noise_share": share for group, share in figures.items()})


def main(argv=None):
    return run_post("noise", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
