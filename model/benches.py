import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.netlist import MOS, RESISTORS
from measure.netlist import core_group as device_group
from measure.noise import read_summary
from measure.post import FAILED_RUN, MeasureError, read_table
from measure.spectrum import tone_phasor
from model import netlist
from model.cascade import T0

BOLTZMANN = 1.380649e-23
PORT_OHM = 50.0
TIE_OHM = 10e6
JOINED_OHM = 1e-3
BLOCK_FARAD = 10e-9
SETTLE_PERIODS = 50
STEP_PERIODS = 20
TIME_STEP = 5e-12

TOP = "lna_fixture"
CORE = "lna_core"
FLATTENED = {TOP, "bosinvlna", CORE}
WRAPPERS = ["netlist/bosinvlna.spice", "bench/fixture.inc"]
RULE = ["bench/calibration.inc", "bench/trim.inc"]
TRIM_BITS = 5
KNOB_BITS = 3

# fixture nets, and the supply and pd sources by the names that bench/trim.inc alters
FIXTURE_NETS = [
    "port_in",
    "port_out",
    "pd_drive",
    "supply",
    *(f"trim_drive{bit}" for bit in range(TRIM_BITS)),
    *(f"knob_drive{bit}" for bit in range(KNOB_BITS)),
    "0",
]
SUPPLY = ["vsup supply 0 {vdd}", "vpd pd_drive 0 0"]

# the stages whose current every deck prints, each on its own meter: the core groups
# on vdd_core, the follower with its divider on vdd_sw
CORE_STAGES = ("sbi1", "inv", "sbi2")
FOLLOWER = "xsf"
KIT_DEVICES = {*MOS, *RESISTORS, "cap_cmim"}
STAGE_SUPPLY = {"sbi1": "vdd_core", "inv": "vdd_core", "sbi2": "vdd_core", "follower": "vdd_sw"}
OPERATING = ("vdd_core_v", *(f"{stage}_ua" for stage in STAGE_SUPPLY))
VDD_CORE_MATCH_V = 2e-3
CURRENT_MATCH = 0.01
SUMMED_NOISE_MATCH = 0.01


@dataclass
class Block:
    """One block of the cascade. far and far_groups name the elements that start the
    next block (top-level names and core groups), own and own_groups the noise
    generators that belong to this one."""

    name: str
    passive: bool
    output: str
    far: tuple = ()
    far_groups: tuple = ()
    own: tuple = ()
    own_groups: tuple = ()


# the LNA in signal order, each block ending at a cut whose far
# elements start the next block
BLOCKS = [
    Block("input", True, "in", far_groups=("sbi1", "rf1"), own=("xin",)),
    Block("sbi1", False, "n1", far_groups=("inv",), own_groups=("sbi1", "rf1")),
    Block("cherry_hooper", False, "n_out", far=("xsf",), own=("xstep",), own_groups=("inv", "sbi2", "rf2")),
    Block("follower", False, "rf_out", far=("xout", "xmix", "xrmix"), own=("xsf",)),
    Block("output", True, "port_out", own=("xout", "xmix", "xrmix")),
]


@dataclass(frozen=True)
class Rule:
    """What the calibration rule read and chose in one deck: the two tester readings as
    printed, the class, the rail code and the knob setting."""

    tester_i0_ua: float
    tester_i16_ua: float
    cal_class: int
    cal_code: int
    cal_knob: int


READINGS = ("tester_i0_ua", "tester_i16_ua")
CHOICES = ("cal_class", "cal_code", "cal_knob")


@dataclass
class Measured:
    """A block's Thevenin output and input-referred noise at its source impedance, and
    the share of that noise power that comes from generators outside the block."""

    source: complex
    voc: complex
    output: complex
    inoise: float
    others: float = 0.0

    @property
    def gain(self):
        """Available power gain, |Voc / Vs|^2 Re(Zs) / Re(Zout)."""
        if not self.output.real > 0:
            raise MeasureError(f"output resistance {self.output.real:.4g} ohm is not positive")
        return abs(self.voc) ** 2 * self.source.real / self.output.real

    @property
    def noise(self):
        """Noise factor at the source impedance, F = 1 + vn^2 / (4 k T0 Re(Zs))."""
        return 1 + self.inoise ** 2 / (4 * BOLTZMANN * T0 * self.source.real)

    @property
    def own_noise(self):
        """Noise factor with the generators outside the block silenced."""
        return 1 + (1 - self.others) * self.inoise ** 2 / (4 * BOLTZMANN * T0 * self.source.real)


class Circuit:
    """The whole LNA flattened down to the leaf blocks, with the devices and wiring
    capacitance of the extracted core that the simulated netlist holds, so that the block
    decks and the whole LNA run the same devices. The rail, the gain switch, the follower
    and the networks stay whole, as the cells of the simulated netlist."""

    def __init__(self, root, cells):
        root = Path(root)
        self.root = root
        self.cells = Path(cells)
        for path in RULE:
            if not (root / path).is_file():
                raise MeasureError(f"{root / path}: missing")
        simulated = netlist.read_subcircuits([self.cells])
        wrappers = netlist.read_subcircuits(root / path for path in WRAPPERS)
        if CORE not in simulated:
            raise MeasureError(f"{self.cells}: no {CORE}")
        core = simulated[CORE]
        for fields in core.elements:
            cell = fields[len(netlist.nodes(fields)) + 1] if fields[0][0] == "x" else None
            if cell is not None and cell not in KIT_DEVICES:
                raise MeasureError(f"{self.cells}: {CORE} calls {cell}, so it is not the drawn core")
        self.groups = core_groups(core)
        subcircuits = {**wrappers, CORE: netlist.marked_wiring(core)}
        if TOP not in subcircuits:
            raise MeasureError(f"no {TOP} in {' '.join(WRAPPERS)}")
        elements = netlist.flatten([["xfix", *FIXTURE_NETS, TOP]], subcircuits, FLATTENED)
        stages = {stage: self.groups[stage] for stage in CORE_STAGES}
        stages["follower"] = [FOLLOWER]
        self.elements = netlist.metered(elements, stages, STAGE_SUPPLY)

    def far(self, block):
        return tuple(block.far) + tuple(name for group in block.far_groups for name in self.groups[group])

    def own(self, block):
        return set(block.own) | {name for group in block.own_groups for name in self.groups[group]}

    def project(self, paths):
        return [f".include {(self.root / path).resolve()}" for path in paths]

    def includes(self, header):
        """The simulated cells, then the calibration rule, whose .control blocks run
        ahead of the deck's own and leave the pins at the chosen code and knob."""
        return [f".include {header}", f".include {self.cells.resolve()}"] + self.project(RULE)


def core_groups(core):
    """The names of the core's elements in each group, by the nets on their terminals."""
    groups = {name: [] for name in (*CORE_STAGES, "rf1", "rf2")}
    for fields in core.elements:
        if fields[0][0] != "x":
            continue
        terminals = netlist.nodes(fields)
        group = device_group(fields[len(terminals) + 1], terminals)
        if group:
            groups[group].append(fields[0])
    for name, members in groups.items():
        if not members:
            raise MeasureError(f"no device of group {name} in {core.name}")
    return groups


def operating_lines():
    """Control lines that print vdd_core and each stage's current at the operating point."""
    lines = ['echo "op_vdd_core_v = $&v(vdd_core)"']
    for stage in STAGE_SUPPLY:
        lines += [f"let op_{stage} = i({netlist.METER}{stage}) * 1e6", f'echo "op_{stage}_ua = $&op_{stage}"']
    return lines


def source_lines(node, impedance, frequency):
    """Noiseless source of the given impedance at one frequency, off until the deck turns
    it on. A capacitive source blocks dc by itself, an inductive one gets a large series
    capacitor."""
    omega = 2 * math.pi * frequency
    lines = ["vsig sig 0 dc 0 ac 0", f"rsig sig sig_r {impedance.real:.6g} noisy=0"]
    if impedance.imag < 0:
        return lines + [f"csig sig_r {node} {-1 / (omega * impedance.imag):.6g}"]
    reactance = impedance.imag + 1 / (omega * BLOCK_FARAD)
    return lines + [f"lsig sig_r sig_x {reactance / omega:.6g}", f"csig sig_x {node} {BLOCK_FARAD:.6g}"]


def tie_lines(ties):
    """Each cut starts joined, so that the rule reads the whole LNA. The far side keeps
    its dc level through the tie once it is opened."""
    return [f"rtie_{near} {near} {far} {JOINED_OHM:.6g} noisy=0" for near, far in ties]


def opening_lines(ties):
    """Control lines that open the ties to their cut value, after the rule has run."""
    return [f"alter rtie_{near} = {TIE_OHM:.6g}" for near, _ in ties]


def block_deck(circuit, number, source, frequency, header):
    block = BLOCKS[number]
    elements = circuit.elements
    ties = []
    lines = [f"bosinvlna model, {block.name} block", *circuit.includes(header), ".options sparse", *SUPPLY]

    if number == 0:
        lines += ["vsig sig 0 dc 0 ac 0", f"rsig sig port_in {PORT_OHM} noisy=0"]
    else:
        before = BLOCKS[number - 1]
        elements, far_net = netlist.cut(elements, before.output, circuit.far(before))
        ties.append((before.output, far_net))
        lines.append(f"rport port_in 0 {PORT_OHM} noisy=0")
        lines += source_lines(far_net, source, frequency)
    if block.far or block.far_groups:
        elements, far_net = netlist.cut(elements, block.output, circuit.far(block))
        ties.append((block.output, far_net))
    if block.output != "port_out":
        lines.append(f"rload port_out 0 {PORT_OHM} noisy=0")

    lines += tie_lines(ties)
    lines += [" ".join(fields) for fields in elements]
    lines.append(f"iout 0 {block.output} dc 0 ac 0")

    sweep = f"lin 1 {frequency:.6g} {frequency:.6g}"
    out = f"v({block.output})"
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *opening_lines(ties),
        "alter @vsig[acmag] = 1",
        "op",
        *operating_lines(),
        f"ac {sweep}",
        f"wrdata signal.dat {out}",
        "alter @vsig[acmag] = 0",
        "alter @iout[acmag] = 1",
        f"ac {sweep}",
        f"wrdata output.dat {out}",
        "alter @vsig[acmag] = 1",
        "alter @iout[acmag] = 0",
        f"noise {out} vsig {sweep} 1",
        "wrdata noise.dat inoise_spectrum",
        "set filetype=ascii",
        "write contributions.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def compression_deck(circuit, number, source, frequency, levels, header):
    """The LNA cut before one block and driven there from a noiseless source of the
    given impedance, the tone stepped through the available powers (first dBm, step dB,
    count), every later block in place as its load."""
    block, before = BLOCKS[number], BLOCKS[number - 1]
    first, step, count = levels
    elements, far_net = netlist.cut(circuit.elements, before.output, circuit.far(before))
    ties = [(before.output, far_net)]
    emf = math.sqrt(8 * source.real * 1e-3 * 10 ** (first / 10))
    periods = SETTLE_PERIODS + STEP_PERIODS * (count - 1) + 1

    lines = [f"bosinvlna model, {block.name} compression", *circuit.includes(header), *SUPPLY]
    lines += [f"rport port_in 0 {PORT_OHM} noisy=0", f"rload port_out 0 {PORT_OHM} noisy=0"]
    lines += tie_lines(ties)
    lines += [" ".join(fields) for fields in elements]

    # the first level settles, and every change falls on a zero crossing of the tone
    lines += [
        "vdrive drive 0 dc 0",
        f"benv env 0 v = v(drive) * {emf:.6g} * pow(10, min(floor(max(time * {frequency:.6g} - {SETTLE_PERIODS - STEP_PERIODS}, 0)"
        f" / {STEP_PERIODS}), {count - 1}) * {step:.6g} / 20)",
        f"bsig sig 0 v = v(env) * sin(2 * pi * {frequency:.6g} * time)",
    ]
    lines += source_lines(far_net, source, frequency)[1:]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *opening_lines(ties),
        "alter vdrive dc = 1",
        "op",
        *operating_lines(),
        f"save env sig {block.output}",
        f"tran {TIME_STEP:.6g} {periods / frequency:.6g} 0 {TIME_STEP:.6g}",
        "let envelope = v(env)",
        "let source = v(sig)",
        f"let output = v({block.output})",
        "wrdata compression.dat envelope source output",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def lna_deck(circuit, frequency, header):
    """The whole LNA, flattened from the same cells as the block decks and not cut,
    with the noise of every generator."""
    lines = ["bosinvlna model, whole lna", *circuit.includes(header), ".options sparse", *SUPPLY]
    lines += ["vsig sig 0 dc 0 ac 1", f"rsig sig port_in {PORT_OHM} noisy=0", f"rload port_out 0 {PORT_OHM} noisy=0"]
    lines += [" ".join(fields) for fields in circuit.elements]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        *operating_lines(),
        f"ac lin 1 {frequency:.6g} {frequency:.6g}",
        "wrdata transfer.dat v(port_out)",
        f"noise v(port_out) vsig lin 1 {frequency:.6g} {frequency:.6g} 1",
        "wrdata noise.dat inoise_spectrum",
        "set filetype=ascii",
        "write contributions.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, deck, reference=None, operating=None):
    """Runs one deck in its own folder. Returns the folder, what the rule read and chose
    there and the deck's operating point, which must be the reference's and the whole
    LNA's where they are given."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in [*folder.glob("*.dat"), *folder.glob("*.raw")]:
        stale.unlink()
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"{folder}: ngspice exit {result.returncode}")
    failure = FAILED_RUN.search(log)
    if failure:
        raise MeasureError(f"{folder}: {failure.group(0).strip()}")

    rule = read_rule(folder / "run.log")
    if reference is not None:
        check_rule(folder, rule, reference)
    point = read_operating(folder / "run.log")
    if operating is not None:
        check_operating(folder, point, operating)
    return folder, rule, point


def printed_once(path, text, name):
    """The number that a log printed once under name, with its printed text."""
    printed = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
    if len(printed) != 1:
        raise MeasureError(f"{path}: {len(printed)} lines of {name}, expected one")
    try:
        return float(printed[0]), printed[0]
    except ValueError:
        raise MeasureError(f"{path}: {name} is {printed[0]}") from None


def read_operating(path):
    """vdd_core in volts and each stage's current in uA, as the deck printed them once."""
    text = Path(path).read_text()
    found = {}
    for name in OPERATING:
        value, printed = printed_once(path, text, f"op_{name}")
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{path}: op_{name} is {printed}, not a positive figure")
        found[name] = value
    return found


def check_operating(folder, point, reference):
    """Stops where a deck's vdd_core is more than 2 mV or a stage's current more than 1%
    from the whole LNA's, since its block would then be measured at another bias."""
    differences = []
    for name in OPERATING:
        value, expected = point[name], reference[name]
        if name == "vdd_core_v":
            wrong = abs(value - expected) > VDD_CORE_MATCH_V
        else:
            wrong = abs(value - expected) > CURRENT_MATCH * abs(expected)
        if wrong:
            differences.append(f"{name} {value:.6g} against {expected:.6g}")
    if differences:
        raise MeasureError(f"{folder}: bias differs from the whole LNA's (this deck against the whole LNA): {', '.join(differences)}")


def check_rule(folder, rule, reference):
    """Stops where a deck read or chose otherwise than the whole LNA, since its blocks
    would then be measured on another die class, code or knob."""
    differences = [
        f"{name} {getattr(rule, name)} against {getattr(reference, name)}"
        for name in READINGS + CHOICES
        if getattr(rule, name) != getattr(reference, name)
    ]
    if differences:
        raise MeasureError(f"{folder}: calibration differs from the whole LNA's (this deck against the whole LNA): {', '.join(differences)}")


def read_rule(path):
    """The readings, class, code and knob that bench/trim.inc printed, each once.
    A reading keeps its printed digits, and the choices are whole numbers."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    text = path.read_text()
    found = {}
    for name in READINGS + CHOICES:
        value, printed = printed_once(path, text, name)
        if name in READINGS:
            if not (math.isfinite(value) and value > 0):
                raise MeasureError(f"{path}: {name} is {printed}, not a positive current")
            found[name] = value
            continue
        if not (math.isfinite(value) and value >= 0 and abs(value - round(value)) < 1e-6):
            raise MeasureError(f"{path}: {name} is {printed}, not a whole number")
        found[name] = round(value)
    if found["cal_code"] >= 2 ** TRIM_BITS or found["cal_knob"] >= 2 ** KNOB_BITS:
        raise MeasureError(f"{path}: code {found['cal_code']} or knob {found['cal_knob']} is out of range")
    return Rule(**found)


def read_point(path, column):
    value = read_table(path, [column], least_rows=1)[column]
    if value.size != 1:
        raise MeasureError(f"{path}: {value.size} points, expected one")
    return value[0]


def read_noise(path):
    """Input-referred noise density in V/sqrt(Hz) from a one-point noise file."""
    value = read_point(path, "inoise_spectrum")
    if isinstance(value, complex) or not value > 0:
        raise MeasureError(f"{path}: inoise_spectrum is {value}, not a positive density")
    return float(value)


def contribution_totals(vectors):
    """Each generator's output noise density by the top-level element that holds it.
    A device's total is the vector that its generators' names extend."""
    densities = {name[len("onoise_"):]: value for name, value in vectors.items() if name.startswith("onoise_") and name != "onoise_spectrum"}
    if "onoise_spectrum" not in vectors or not vectors["onoise_spectrum"] > 0:
        raise MeasureError("no positive onoise_spectrum")
    totals = {}
    for name, value in densities.items():
        if any(name.startswith(other + "_") for other in densities if other != name):
            continue
        element = name.split(".")[1] if "." in name else name
        totals[element] = totals.get(element, 0.0) + value ** 2
    summed = sum(totals.values())
    if abs(summed / vectors["onoise_spectrum"] ** 2 - 1) > SUMMED_NOISE_MATCH:
        raise MeasureError(f"device contributions add up to {summed:.4g} V^2/Hz against {vectors['onoise_spectrum'] ** 2:.4g}")
    return totals, summed


def others_share(path, own):
    """Share of a deck's output noise power from generators outside the named elements."""
    totals, summed = contribution_totals(read_summary(path))
    if not any(name in totals for name in own):
        raise MeasureError(f"{path}: no contribution of {' '.join(sorted(own))}")
    return sum(value for name, value in totals.items() if name not in own) / summed


def measure_block(circuit, number, source, frequency, header, folder, reference, operating):
    folder, _, point = simulate(folder, block_deck(circuit, number, source, frequency, header), reference, operating)
    block = BLOCKS[number]
    out = f"v({block.output})"
    measured = Measured(
        source=source,
        voc=complex(read_point(folder / "signal.dat", out)),
        output=complex(read_point(folder / "output.dat", out)),
        inoise=read_noise(folder / "noise.dat"),
        others=others_share(folder / "contributions.raw", circuit.own(block)),
    )
    return measured, point


def measure_compression(circuit, number, source, frequency, levels, header, folder, reference, operating):
    """Available input power in dBm at each level, and the gain there against the first, in dB."""
    folder, _, _ = simulate(folder, compression_deck(circuit, number, source, frequency, levels, header), reference, operating)
    table = read_table(folder / "compression.dat", ["time", "envelope", "source", "output"])
    first, step, count = levels
    power, gain = [], []
    for index in range(count):
        stop = (SETTLE_PERIODS + STEP_PERIODS * index) / frequency
        start = stop - STEP_PERIODS / 2 / frequency
        inside = (table["time"] >= start) & (table["time"] <= stop)
        expected = math.sqrt(8 * source.real * 1e-3 * 10 ** ((first + step * index) / 10))
        if not np.allclose(table["envelope"][inside], expected, rtol=1e-4):
            raise MeasureError(f"{folder}: envelope of level {index} is not {expected:.4g} V")
        emf = tone_phasor(table["time"], table["source"], frequency, start, stop)
        output = tone_phasor(table["time"], table["output"], frequency, start, stop)
        power.append(10 * math.log10(abs(emf) ** 2 / (8 * source.real) / 1e-3))
        gain.append(20 * math.log10(abs(output) / abs(emf)))
    return np.array(power), np.array(gain) - gain[0]


@dataclass
class Whole:
    """The whole LNA between 50 ohm ports: its noise factor and S21 as ratios, what the
    rule read and chose, and the operating point that every other deck must repeat."""

    noise: float
    s21: float
    rule: Rule
    operating: dict


def port_s21(transfer):
    """|S21|^2 from the port voltage that a 1 V source behind 50 ohm gives across 50 ohm."""
    return abs(2 * transfer) ** 2


def measure_lna(circuit, frequency, header, folder):
    folder, rule, point = simulate(folder, lna_deck(circuit, frequency, header))
    transfer = complex(read_point(folder / "transfer.dat", "v(port_out)"))
    return Whole(1 + read_noise(folder / "noise.dat") ** 2 / (4 * BOLTZMANN * T0 * PORT_OHM), port_s21(transfer), rule, point)
