from pathlib import Path

from measure.post import MeasureError

MOS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
RESISTORS = {"rppd": "nr1", "rhigh": "nr1"}

# a core device's group by the core nets on its terminals, so that the schematic
# and the extracted core, whose devices are renumbered, are read alike
GATES = {"in": "sbi1", "n1": "inv", "sum": "sbi2"}
FEEDBACK = {frozenset(("n1", "fb1")): "rf1", frozenset(("out", "fb2")): "rf2"}


class Subcircuit:
    def __init__(self, name, ports, elements):
        self.name = name
        self.ports = ports
        self.elements = elements


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuits(paths):
    """Every .subckt of the files by lower-case name, each element as its list of fields."""
    found = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path}: missing")
        current = None
        for line in logical_lines(path.read_text()):
            fields = line.lower().split()
            if fields[0] == ".subckt":
                ports = [field for field in fields[2:] if "=" not in field]
                current = found[fields[1]] = Subcircuit(fields[1], ports, [])
            elif fields[0] == ".ends":
                current = None
            elif current is not None:
                current.elements.append(fields)
    return found


def core_group(model, terminals):
    """The core group of a kit device from its model and its nets in the core's own
    names, None for a device of no group. A resistance extraction splits a net into
    pieces named NET__k, which count as NET."""
    terminals = [net.split("__")[0] for net in terminals]
    if model in MOS and len(terminals) == 4:
        return GATES.get(terminals[1])
    if model in RESISTORS and len(terminals) == 3:
        return FEEDBACK.get(frozenset(terminals[:2]))
    return None
