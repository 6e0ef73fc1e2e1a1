"""One mismatch sample through the calibration rule, with the rail register starting at
code 0 and at code 31.

usage: python3 -m scripts.same_sample                           the command bench, through signoff sim
       python3 -m scripts.same_sample record RUNS RECORD CORNER...
"""
import math
import os
import re
import sys
from pathlib import Path

from measure.post import MeasureError
from model.benches import CHOICES, READINGS, read_rule
from scripts.calibration import FAILED_RUN, deck_text, run_ngspice

CONFIG = Path("calibration/same_sample.toml")
DECK = Path("bench/sparam.sp")
TRIM = Path("bench/trim.inc")
STARTS = (0, 31)
TRIM_BITS = 5
SPARAM = (
    "supply_power_mw", "mixer_gate_v", "sbi2_offset_mv",
    "s21_min_db", "s11_max_db", "s22_max_db", "s21_center_db",
    "core_gain_db", "sbi1_gain_db", "cherry_hooper_gain_db",
    *(f"knob{knob}_s21_db" for knob in range(8)),
)
FIGURES = (*READINGS, *CHOICES, *SPARAM)
COUNT = "same_sample_differences"
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SEED = re.compile(r"(?im)^\.options?\b.*\bseed\s*=\s*(\d+)")


def read_printed(path, names):
    """The text of each named figure in a log, printed exactly once as a finite number.
    A meas line keeps only its value (s21_min_db = 1.0e+01 at= 2.48e+09)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    text = path.read_text()
    printed = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
        if len(found) != 1:
            raise MeasureError(f"{path}: {len(found)} lines of {name}, expected one")
        if not NUMBER.fullmatch(found[0]) or not math.isfinite(float(found[0])):
            raise MeasureError(f"{path}: {name} is {found[0]}, not a number")
        printed[name] = found[0]
    return printed


def differences(first, second):
    """Figures whose printed text differs between two runs, digit for digit."""
    if first.keys() != second.keys():
        raise MeasureError(f"the runs printed other figures: {' '.join(sorted(first.keys() ^ second.keys()))}")
    return [name for name in first if first[name] != second[name]]


# deck
def start_probe():
    """A control block ahead of the rule's that reads the code at which the trim pins
    power up. It runs no analysis, so the rule's first op is left as it was."""
    bits = " + ".join(f"{2 ** bit} * (@vtrim{bit}[dc] gt @vsup[dc] / 2)" for bit in range(TRIM_BITS))
    return [".control", f"let start_code = {bits}", 'echo "start_code = $&start_code"', ".endc"]


def start_deck(root, header, netlist, start):
    """bench/sparam.sp under the corner header and the simulated netlist. A start code
    other than 0 is set by a .param after the trim include, which wins over its own."""
    trim = f".include {(root / TRIM).resolve()}"
    lines = [*start_probe(), trim]
    if start:
        lines.append(f".param cal_start_code = {start}")
    text = deck_text(root, DECK, f".include {header}", netlist, {trim: "\n".join(lines)})
    if text.count("let start_code = ") != 1:
        raise MeasureError(f"{DECK} has no single line {trim}")
    return text


def simulate(folder, start, header, netlist):
    name = f"from{start}"
    code, log = run_ngspice(folder / name, name, start_deck(Path.cwd(), header, netlist, start))
    path = folder / name / f"{name}.log"
    if code != 0:
        raise MeasureError(f"{path}: ngspice exit {code}")
    if failure := FAILED_RUN.search(log):
        raise MeasureError(f"{path}: {failure.group(0).strip()}")
    read_rule(path)
    powered = float(read_printed(path, ["start_code"])["start_code"])
    if powered != start:
        raise MeasureError(f"{path}: the trim pins powered up at code {powered:g}, not {start}")
    return read_printed(path, FIGURES)


def command():
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(variable):
            raise MeasureError(f"{variable} is not set: run through signoff sim {CONFIG} same_sample")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()

    runs = {start: simulate(folder, start, header, netlist) for start in STARTS}
    for start, printed in runs.items():
        print(f"from{start}_start_code = {start}")
        for name, value in printed.items():
            print(f"from{start}_{name} = {value}")
    print(f"{COUNT} = {len(differences(*runs.values()))}")


# record
def read_run(log):
    """Both start codes' figures in the log of one command run, and the count it printed,
    which must be the count of those figures that differ."""
    names = [f"from{start}_{name}" for start in STARTS for name in FIGURES]
    printed = read_printed(log, [*names, COUNT])
    runs = [{name: printed[f"from{start}_{name}"] for name in FIGURES} for start in STARTS]
    count = len(differences(*runs))
    if float(printed[COUNT]) != count:
        raise MeasureError(f"{log}: {COUNT} is {printed[COUNT]}, but {count} figures differ")
    return runs, count


def read_seed(folder):
    header = Path(folder) / "header.spice"
    if not header.is_file():
        raise MeasureError(f"{header}: missing")
    text = header.read_text()
    seeds = SEED.findall(text)
    if len(seeds) != 1:
        raise MeasureError(f"{header}: {len(seeds)} seed options, expected one")
    return int(seeds[0]), "_mismatch" in text


def sample_folders(runs, corner):
    found = {}
    for folder in Path(runs).glob(f"{corner}_sample_*"):
        if match := re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", folder.name):
            found[int(match.group(1))] = folder
    if not found:
        raise MeasureError(f"{runs}: no mismatch sample of {corner}")
    return [found[number] for number in sorted(found)]


def corner_lines(runs, corner):
    nominal, _ = read_run(Path(runs) / corner / "command.log")
    if read_seed(Path(runs) / corner)[1]:
        raise MeasureError(f"{Path(runs) / corner}/header.spice: the nominal run has a mismatch section")
    header = ["figure", "nominal"]
    columns = [nominal[0]]
    lines = []
    for folder in sample_folders(runs, corner):
        sample, count = read_run(folder / "command.log")
        seed, mismatch = read_seed(folder)
        if not mismatch:
            raise MeasureError(f"{folder}/header.spice: no mismatch section, so the sample is the nominal die")
        moved = differences(nominal[0], sample[0])
        if "sbi2_offset_mv" not in moved:
            raise MeasureError(f"{folder}: the SBI2 offset is the nominal run's, so the sample carries no mismatch")
        lines.append(f"{corner}, seed {seed}: {COUNT} = {count} of {len(FIGURES)} figures, and {len(moved)} "
                     "of its figures from code 0 differ from the nominal run's")
        header += [f"seed{seed}_from{start}" for start in STARTS]
        columns += sample

    table = [header] + [[name, *(column[name] for column in columns)] for name in FIGURES]
    widths = [max(len(row[index]) for row in table) for index in range(len(header))]
    return lines + ["", *("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in table)]


def record(runs, record_path, corners):
    if not corners:
        raise MeasureError("no corner to record")
    lines = [
        "mismatch samples through the calibration rule from start codes 0 and 31, written by make same_sample "
        f"(signoff sim {CONFIG} same_sample, lna_core extracted, the other blocks schematic)",
        "",
        "Each mismatch seed runs the sparam bench twice, once with the rail register powering up at code 0 "
        "and once at code 31, and the printed figures are compared as text. The nominal column is the run "
        "of the same corner without mismatch, from code 0. signoff sim takes no fewer than two samples, "
        "so every corner has two seeds.",
    ]
    for corner in corners:
        lines += ["", *corner_lines(runs, corner)]
    Path(record_path).write_text("\n".join(lines) + "\n")


def main(argv):
    try:
        if not argv:
            command()
        elif argv[0] == "record" and len(argv) >= 3:
            record(argv[1], argv[2], argv[3:])
        else:
            print(__doc__.strip(), file=sys.stderr)
            return 2
    except (MeasureError, OSError) as error:
        print(f"same_sample: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
