from measure.netlist import Subcircuit, read_subcircuits  # noqa: F401
from measure.post import MeasureError

# nets that carry no signal, so a wiring capacitance to one of them stays
# on the near side of a cut. A stage's meter node counts as its supply.
QUIET = {"0", "vss", "vdd", "vdd_sw", "vdd_core", "supply"}
METER = "vmeter_"


def quiet(net):
    return net in QUIET or any(net.startswith(supply + "_") for supply in ("vdd_sw", "vdd_core"))


def nodes(fields):
    """Nets of an element. A subcircuit call ends in its cell name, a kit device in its model."""
    plain = [field for field in fields[1:] if "=" not in field]
    if fields[0][0] in "xq":
        return plain[:-1]
    if fields[0][0] in "rlcvieg":
        return plain[:2]
    raise MeasureError(f"element {fields[0]} is not read by the model")


def with_nodes(fields, new):
    count = len(nodes(fields))
    return [fields[0], *new, *fields[1 + count:]]


def flatten(elements, subcircuits, names):
    """Elements with every call of the named subcircuits replaced by its body.
    Inner nets and elements keep their names, so that a cut can name them."""
    result = []
    for fields in elements:
        terminals = nodes(fields)
        cell = fields[1 + len(terminals)] if fields[0][0] == "x" else None
        if cell not in names:
            result.append(fields)
            continue
        body = subcircuits[cell]
        if len(body.ports) != len(terminals):
            raise MeasureError(f"{fields[0]}: {len(terminals)} nets for the {len(body.ports)} ports of {cell}")
        mapping = dict(zip(body.ports, terminals))
        for inner in flatten(body.elements, subcircuits, names):
            ends = [mapping.get(net, net) for net in nodes(inner)]
            # a capacitance between two ports tied together is shorted
            if inner[0][0] == "c" and len(set(ends)) == 1:
                continue
            result.append(with_nodes(inner, ends))
    seen = set()
    for fields in result:
        if fields[0] in seen:
            raise MeasureError(f"element {fields[0]} appears twice once flattened")
        seen.add(fields[0])
    return result


def marked_wiring(core):
    """The extracted core with its capacitors named as wiring, so that a cut can tell
    them from devices."""
    elements = [["cw_" + fields[0][1:], *fields[1:]] if fields[0][0] == "c" else fields for fields in core.elements]
    if not any(fields[0].startswith("cw_") for fields in elements):
        raise MeasureError(f"no wiring capacitance in the extracted {core.name}")
    return Subcircuit(core.name, core.ports, elements)


def metered(elements, stages, supply):
    """Each stage's elements on the supply net fed through the stage's own zero-volt
    meter, so that a deck can print the stage's current."""
    result = [list(fields) for fields in elements]
    where = {fields[0]: number for number, fields in enumerate(result)}
    for stage, names in stages.items():
        node = f"{supply[stage]}_{stage}"
        fed = 0
        for name in names:
            if name not in where:
                raise MeasureError(f"meter of {stage}: no element {name}")
            fields = result[where[name]]
            terminals = nodes(fields)
            if supply[stage] in terminals:
                result[where[name]] = with_nodes(fields, [node if net == supply[stage] else net for net in terminals])
                fed += 1
        if not fed:
            raise MeasureError(f"meter of {stage}: no element on {supply[stage]}")
        result.append([METER + stage, supply[stage], node, "0"])
    return result


def cut(elements, net, far):
    """Splits net in two. The far elements take net_far, as do the wiring capacitances
    from net to a signal net of a far element."""
    far_net = net + "_far"
    far_nets = set()
    for fields in elements:
        if fields[0] in far:
            far_nets.update(nodes(fields))
    far_nets = {other for other in far_nets if other != net and not quiet(other)}
    missing = set(far) - {fields[0] for fields in elements}
    if missing:
        raise MeasureError(f"cut at {net}: no element {' '.join(sorted(missing))}")

    result = []
    for fields in elements:
        terminals = nodes(fields)
        moved = fields[0] in far
        if fields[0].startswith("cw_") and net in terminals:
            moved = any(other in far_nets for other in terminals if other != net)
        if moved:
            fields = with_nodes(fields, [far_net if node == net else node for node in terminals])
        result.append(fields)
    return result, far_net
