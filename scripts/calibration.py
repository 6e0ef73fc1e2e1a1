"""Write the calibration table from a sweep of the kit's corner dies.

usage: python3 scripts/calibration.py run      sweep every die and choose the table, through signoff sim
       python3 scripts/calibration.py sweep    the sweep's command bench (CALIBRATION_DIES="die ..." sweeps only those)
       python3 scripts/calibration.py choose   the choice's command bench, which writes bench/calibration.inc
                                               and records/calibration.txt
"""
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# run as a file, so the project's packages are one folder up
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.post import FAILED_RUN  # noqa: E402

CONFIG = Path("calibration/sweep.toml")
DECK = Path("bench/calibration.sp")
TONE_DECK = Path("bench/tone.sp")
CHOICE = Path("build/calibration/choice.json")
RUNS = Path("build/calibration")
INCLUDE = Path("bench/calibration.inc")
RECORD = Path("records/calibration.txt")
COLUMNS = ["celsius", "vdd", "knob", "code", "supply_ua", "vdd_core_v", "sbi2_dc_v", "follower_dc_ua",
           "s21_low_db", "s21_center_db", "s21_high_db", "s11_max_db", "nf_max_db", "sbi2_gain", "follower_ac_ua"]
CODES = 32
KNOBS = 8

# the kit's corner space: every mos corner with every resistor and capacitor corner
MOS = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")
SECTIONS = {"cornerMOSlv.lib": "mos", "cornerMOShv.lib": "mos", "cornerRES.lib": "res", "cornerCAP.lib": "cap"}

# ranges of the specification, and the table's steps inside them
TEMP_RANGE = (-40.0, 85.0)
VDD_RANGE = (1.14, 1.26)
TEMP_EDGES = (-30.0, -10.0, 13.5, 38.5, 67.5)
VDD_EDGES = (1.155, 1.185, 1.215, 1.245)
NOMINAL = (27.0, 1.2)

# errors assumed for the chip's readings. A cell holds over its step widened on each
# side by the sensor or monitor error and the hysteresis.
TESTER_ERROR = 0.01
SENSOR_ERROR_C = 2.0
TEMP_HYSTERESIS_C = 2.0
MONITOR_ERROR_V = 0.005
VDD_HYSTERESIS_V = 0.005
TEMP_WIDEN = SENSOR_ERROR_C + TEMP_HYSTERESIS_C
VDD_WIDEN = MONITOR_ERROR_V + VDD_HYSTERESIS_V

# margins on the rows: three sigma of the mismatch spread of s21 (ten seeds at the old
# ss_cold gave a sigma of 0.15 dB), a decibel on s11 and 0.3 dB on the noise figure.
# The main figure at tt keeps three sigma of its own spread (0.078 dB) above 10 dB, and
# the tt die's power 5% under the power row.
S21_FLOOR_DB = 7.0 + 0.5
S11_CEILING_DB = -7.0 - 1.0
NF_CEILING_DB = 6.0 - 0.3
MAIN_FLOOR_DB = 10.0 + 0.25
MAIN_POWER_MW = 0.8 * 0.95
MAIN_DIE = "tt_rtyp_ctyp"

# compression is judged by a tone at the ip1db row's level plus 0.5 dB, which must lose
# less than 1 dB against a small tone in the same transient. A fit of the loss picks the
# settings to try and the members to try them on. Over 352 such checks on the corner dies
# (codes 0 to 24) the loss was 0.379 f^2 + 1.332 code / 31 dB within 0.29 dB, where f is
# the follower's ac current over its bias at the tone's level; 550 checks at codes 4 to 31
# had given 0.923 for the code, so the larger is kept. The rail code enters because the
# core's average current moves with the tone and the rail resistance turns that into a
# drop of vdd_core. Settings whose fitted loss stays FIT_MARGIN_DB under the row are tried
# first, in order of current.
STANDIN_DBM = -31.5
SMALL_DBM = -50.0
LOSS_FOLLOWER_DB = 0.379
LOSS_CODE_DB = 1.332
FIT_MARGIN_DB = 0.1
FIT_STEP_DB = 0.1
COMPRESSION_DB = 1.0
CHECKED_MEMBERS = 2
TRIED_SETTINGS = 6
TONE_HZ = 2.44e9
EMF_V = math.sqrt(8 * 50 * 1e-3 * 10 ** (STANDIN_DBM / 10))
SMALL_EMF_V = math.sqrt(8 * 50 * 1e-3 * 10 ** (SMALL_DBM / 10))

# readings whose code 0 currents lie this far apart start another group, and ratios
# this far apart another member. A die whose code 0 current lies between two groups is
# slower than the faster group, and the S21 floor binds before compression there, so each
# group edge sits near the faster group: 30 statistical dies at the geometric mean missed
# S21 on every die read between the groups (records/statistics.txt of that run).
GROUP_GAP = 0.10
GROUP_EDGE_SHARE = 0.8
RATIO_GAP = 0.03


class CalibrationError(Exception):
    pass


def die_name(mos, res, cap):
    return f"{mos}_r{res}_c{cap}"


def dies():
    return [die_name(*corner) for corner in itertools.product(MOS, PASSIVES, PASSIVES)]


def die_corner(name):
    match = re.fullmatch(r"(\w\w)_r(\w+)_c(\w+)", name)
    if not match or match.group(1) not in MOS or {match.group(2), match.group(3)} - set(PASSIVES):
        raise CalibrationError(f"{name} is not a die of the corner space")
    return {"mos": match.group(1), "res": match.group(2), "cap": match.group(3)}


def die_header(header, name):
    """The corner header that signoff wrote, moved to another die's sections."""
    corner = die_corner(name)
    lines, moved = [], set()
    for line in header.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0].lower() == ".lib" and Path(fields[1]).name in SECTIONS:
            kind = SECTIONS[Path(fields[1]).name]
            line = f".lib {fields[1]} {kind}_{corner[kind]}"
            moved.add(kind)
        lines.append(line)
    if moved != {"mos", "res", "cap"}:
        raise CalibrationError(f"the header has no .lib line for {' '.join(sorted({'mos', 'res', 'cap'} - moved))}")
    return "\n".join(lines) + "\n"


def signoff_inputs(bench, config=CONFIG):
    """The corner header and the simulated netlist that signoff gives a command bench."""
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(variable):
            raise CalibrationError(f"{variable} is not set: run through signoff sim {config} {bench}")
    return Path(os.environ["SIGNOFF_HEADER"]).read_text(), Path(os.environ["SIGNOFF_NETLIST"]).resolve()


def deck_text(root, deck, header, netlist, replaced=None):
    """A project deck under its own title, after the given header and netlist, with its
    includes made absolute and each line that starts with a key of replaced written as
    that key's value."""
    replaced = replaced or {}
    lines = (root / deck).read_text().splitlines()
    text = [lines[0], header.rstrip(), f".include {netlist}"]
    for line in lines[1:]:
        if line.startswith(".include "):
            line = f".include {(root / line.split()[1]).resolve()}"
        for start, replacement in replaced.items():
            if line.startswith(start):
                line = replacement
        text.append(line)
    return "\n".join(text) + "\n"


def corner_header(header, die, celsius, vdd):
    return die_header(header, die).replace(".temp 27", f".temp {celsius:g}").replace(".param vdd=1.2", f".param vdd={vdd:g}")


def run_ngspice(folder, name, text, stale=()):
    """One deck in its own folder with plain ngspice and the kit's .spiceinit, one thread;
    gives the return code and the log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    for file in stale:
        (folder / file).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    return result.returncode, log


def sweep_points():
    """Temperatures and supplies of the sweep: every edge of every widened step, the
    range ends and the nominal point."""
    temps = {*TEMP_RANGE, NOMINAL[0]}
    for edge in TEMP_EDGES:
        temps |= {edge - TEMP_WIDEN, edge + TEMP_WIDEN}
    supplies = {*VDD_RANGE, NOMINAL[1]}
    for edge in VDD_EDGES:
        supplies |= {round(edge - VDD_WIDEN, 4), round(edge + VDD_WIDEN, 4)}
    return sorted(temps), sorted(supplies)


def steps(edges, span, widen):
    """(low, high) of every step, widened on each side and clipped to the range."""
    bounds = [span[0], *edges, span[1]]
    return [(max(span[0], low - widen), min(span[1], high + widen)) for low, high in zip(bounds, bounds[1:])]


def run_deck(header, netlist, name, root):
    """One die's sweep in its own folder."""
    temps, supplies = sweep_points()
    points = {"set temps = ": f"set temps = ( {' '.join(f'{value:g}' for value in temps)} )",
              "set supplies = ": f"set supplies = ( {' '.join(f'{value:g}' for value in supplies)} )"}
    folder = RUNS / name
    code, log = run_ngspice(folder, "sweep", deck_text(root, DECK, die_header(header, name), netlist, points),
                            stale=("sweep.txt", "tester.txt"))
    if code != 0 or FAILED_RUN.search(log):
        raise CalibrationError(f"{folder}/sweep.log: the sweep of {name} failed")
    read_sweep(folder / "sweep.txt")
    read_tester(folder / "tester.txt")
    return name


def sweep():
    """The command bench: every die of the corner space, in parallel."""
    header, netlist = signoff_inputs("sweep")
    workers = int(os.environ.get("CALIBRATION_WORKERS", "8"))
    chosen = os.environ.get("CALIBRATION_DIES", "").split() or dies()
    unknown = set(chosen) - set(dies())
    if unknown:
        raise CalibrationError(f"CALIBRATION_DIES names {' '.join(sorted(unknown))}, not dies of the corner space")
    root = Path.cwd()
    with ThreadPoolExecutor(workers) as pool:
        done = list(pool.map(lambda name: run_deck(header, netlist, name, root), chosen))
    print(f"dies = {len(done)}")


def read_sweep(path):
    """The sweep of one die as a dict of columns, every point present once."""
    path = Path(path)
    if not path.is_file():
        raise CalibrationError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != COLUMNS:
        raise CalibrationError(f"{path}: the header is not {' '.join(COLUMNS)}")
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise CalibrationError(f"{path}: a line is not numeric") from None
    if data.ndim != 2 or data.shape[0] == 0 or data.shape[1] != len(COLUMNS):
        raise CalibrationError(f"{path}: rows of the wrong length")
    if not np.all(np.isfinite(data)):
        raise CalibrationError(f"{path}: NaN or infinite value")

    sweep = {name: data[:, index] for index, name in enumerate(COLUMNS)}
    expected = len(np.unique(sweep["celsius"])) * len(np.unique(sweep["vdd"])) * KNOBS * CODES
    keys = {tuple(row) for row in data[:, :4]}
    if len(keys) != data.shape[0] or data.shape[0] != expected:
        raise CalibrationError(f"{path}: {data.shape[0]} points, {len(keys)} distinct, expected {expected}")
    return sweep


def read_tester(path):
    """(code 0 current, code 16 current) in uA, the tester's exact readings of one die."""
    path = Path(path)
    if not path.is_file():
        raise CalibrationError(f"{path}: missing")
    fields = path.read_text().split()
    if len(fields) != 4 or fields[0] != "i0_ua" or fields[2] != "i16_ua":
        raise CalibrationError(f"{path}: expected 'i0_ua VALUE i16_ua VALUE'")
    try:
        readings = float(fields[1]), float(fields[3])
    except ValueError:
        raise CalibrationError(f"{path}: not a number") from None
    if not all(math.isfinite(value) and value > 0 for value in readings):
        raise CalibrationError(f"{path}: readings {readings}")
    return readings


def split_edges(values, gap, share=0.5):
    """Edges between neighbouring values more than gap apart, each at the given share of
    the way from the lower to the higher in log, the geometric mean at one half."""
    ordered = sorted(values)
    return [low ** (1 - share) * high ** share for low, high in zip(ordered, ordered[1:]) if high > low * (1 + gap)]


def position(value, edges):
    return sum(value > edge for edge in edges)


@dataclass
class Classes:
    """Classes of the two readings: the code 0 current gives the group, the ratio of
    the code 0 to the code 16 current the member inside it."""

    i0_edges: list
    ratio_edges: list
    error: float = TESTER_ERROR

    @property
    def members_per_group(self):
        """At least two, so that the rule always slices a vector of ratio edges; a
        padded member is never reached."""
        return max(1, *(len(edges) for edges in self.ratio_edges)) + 1

    def padded_ratio_edges(self):
        width = self.members_per_group - 1
        return [edges + [1e9] * (width - len(edges)) for edges in self.ratio_edges]

    def count(self):
        return len(self.ratio_edges) * self.members_per_group

    def classify(self, i0, i16):
        group = position(i0, self.i0_edges)
        return group * self.members_per_group + position(i0 / i16, self.ratio_edges[group])

    def reachable(self, i0, i16):
        """Every class that a die's readings can land in within the tester error."""
        low, high = 1 - self.error, 1 + self.error
        groups = range(position(i0 * low, self.i0_edges), position(i0 * high, self.i0_edges) + 1)
        ratio = i0 / i16
        found = set()
        for group in groups:
            first = position(ratio * low / high, self.ratio_edges[group])
            last = position(ratio * high / low, self.ratio_edges[group])
            found |= {group * self.members_per_group + member for member in range(first, last + 1)}
        return found


def build_classes(testers, error=TESTER_ERROR):
    i0_edges = split_edges([i0 for i0, _ in testers.values()], GROUP_GAP, GROUP_EDGE_SHARE)
    ratio_edges = []
    for group in range(len(i0_edges) + 1):
        ratios = [i0 / i16 for i0, i16 in testers.values() if position(i0, i0_edges) == group]
        ratio_edges.append(split_edges(ratios, RATIO_GAP))
    return Classes(i0_edges, ratio_edges, error)


def at(sweep, celsius, vdd):
    """Rows of one point, indexed [knob, code]."""
    chosen = (sweep["celsius"] == celsius) & (sweep["vdd"] == vdd)
    if np.count_nonzero(chosen) != KNOBS * CODES:
        raise CalibrationError(f"no sweep at {celsius:g} C and {vdd:g} V")
    order = np.lexsort((sweep["code"][chosen], sweep["knob"][chosen]))
    return {name: sweep[name][chosen][order].reshape(KNOBS, CODES) for name in COLUMNS}


def fitted_loss(point):
    """The fitted loss of the tone at the row's level, in dB, [knob, code]."""
    follower = EMF_V * point["follower_ac_ua"] / np.maximum(point["follower_dc_ua"], 1e-6)
    return LOSS_FOLLOWER_DB * follower ** 2 + LOSS_CODE_DB * point["code"] / (CODES - 1)


def margins(point):
    """Each row's margin in dB at one point, positive where held, [knob, code]."""
    return {
        "s21": np.minimum(point["s21_low_db"], point["s21_high_db"]) - S21_FLOOR_DB,
        "s11": S11_CEILING_DB - point["s11_max_db"],
        "nf": NF_CEILING_DB - point["nf_max_db"],
    }


def choose(points, main=None):
    """(settings, worst row, its margin, fitted loss) for one cell. points holds the rows of
    every member at every point of the widened cell; main, if given, the rows of the main
    die at the nominal point. A setting holds the cell where every row but compression
    holds its margin at every point. The settings that hold it come in order of their
    supply current, with the cheapest whose fitted loss keeps FIT_MARGIN_DB under the row
    moved first (or, where none does, the one of least fitted loss); the fitted loss, the
    largest over the points, comes with them for the tone checks. Where none holds, the one setting whose worst margin is largest comes
    alone, with that row and margin."""
    if not points:
        raise CalibrationError("a cell of the table has no die")
    worst = np.full((KNOBS, CODES), np.inf)
    which = np.full((KNOBS, CODES), "", dtype=object)
    loss = np.full((KNOBS, CODES), -np.inf)
    current = np.zeros((KNOBS, CODES))
    checks = [margins(point) for point in points]
    if main is not None:
        checks.append({"main": main["s21_center_db"] - MAIN_FLOOR_DB,
                       "power": MAIN_POWER_MW / NOMINAL[1] * 1e3 - main["supply_ua"]})
    for check in checks:
        for row, margin in check.items():
            lower = margin < worst
            worst = np.where(lower, margin, worst)
            which = np.where(lower, row, which)
    for point in points:
        current = np.maximum(current, point["supply_ua"])
        loss = np.maximum(loss, fitted_loss(point))

    held = worst >= 0
    if held.any():
        order = np.argsort(np.where(held, current, np.inf), axis=None, kind="stable")[:np.count_nonzero(held)]
        settings = [tuple(int(value) for value in np.unravel_index(index, held.shape)) for index in order]
        first = next((setting for setting in settings if loss[setting] <= COMPRESSION_DB - FIT_MARGIN_DB),
                     min(settings, key=lambda setting: loss[setting]))
        settings.remove(first)
        settings.insert(0, first)
        return settings, "", float(COMPRESSION_DB - loss[first]), loss
    best = tuple(int(value) for value in np.unravel_index(np.argmax(worst), worst.shape))
    return [best], str(which[best]), float(worst[best]), loss


def next_setting(settings, tried, loss):
    """The cheapest untried setting whose fitted loss lies FIT_STEP_DB under that of the
    last one tried, or None."""
    for setting in settings:
        if setting not in tried and loss[setting] <= loss[tried[-1]] - FIT_STEP_DB:
            return setting
    return None


def weakest(located, setting, count=CHECKED_MEMBERS):
    """The members and points of a cell nearest compression at one setting, by the
    fitted loss, one point a die. located holds (die, celsius, vdd, rows)."""
    ranked = sorted(located, key=lambda item: -fitted_loss(item[3])[setting])
    found, dies_seen = [], set()
    for die, celsius, vdd, _ in ranked:
        if die not in dies_seen:
            found.append((die, celsius, vdd))
            dies_seen.add(die)
        if len(found) == count:
            break
    return found


def build(sweeps, testers, checker=None):
    """The table from each die's sweep and its tester readings. checker takes a list of
    (die, celsius, vdd, knob, code) and gives the compression of each in dB; without it
    the first good setting of every cell stands unchecked."""
    classes = build_classes(testers)
    temps, supplies = sweep_points()
    temp_steps = steps(TEMP_EDGES, TEMP_RANGE, TEMP_WIDEN)
    vdd_steps = steps(VDD_EDGES, VDD_RANGE, VDD_WIDEN)
    reach = {die: classes.reachable(*testers[die]) for die in sweeps}
    home = {die: classes.classify(*testers[die]) for die in sweeps}
    main_class = home.get(MAIN_DIE)

    cells = []
    for number in range(classes.count()):
        members = sorted(die for die in sweeps if number in reach[die])
        for step_t, (t_low, t_high) in enumerate(temp_steps):
            for step_v, (v_low, v_high) in enumerate(vdd_steps):
                cell = {"class": number, "temp_step": step_t, "vdd_step": step_v, "members": members,
                        "settings": [(0, 0)], "row": "unreachable", "margin": math.nan, "checks": []}
                cells.append(cell)
                if not members:
                    continue
                inside_t = [value for value in temps if t_low - 1e-9 <= value <= t_high + 1e-9]
                inside_v = [value for value in supplies if v_low - 1e-9 <= value <= v_high + 1e-9]
                located = [(die, celsius, vdd, at(sweeps[die], celsius, vdd))
                           for die in members for celsius in inside_t for vdd in inside_v]
                main = None
                if number == main_class and t_low <= NOMINAL[0] <= t_high and v_low <= NOMINAL[1] <= v_high:
                    main = at(sweeps[MAIN_DIE], *NOMINAL)
                settings, row, margin, loss = choose([item[3] for item in located], main)
                cell.update(settings=settings, row=row, margin=margin, located=located, loss=loss)

    # compression, cell by cell: the cheapest setting whose weakest members keep the tone
    # within the row, tried in rounds so that the checks of every cell share the workers
    for cell in cells:
        cell["chosen"] = cell["settings"][0]
    pending = [cell for cell in cells if cell["members"] and checker is not None and not cell["row"]]
    for cell in pending:
        cell["next"] = cell["settings"][0]
    tried = {}
    while pending:
        wanted = []
        for cell in pending:
            cell["points"] = weakest(cell["located"], cell["next"])
            wanted += [(die, celsius, vdd, *cell["next"]) for die, celsius, vdd in cell["points"]]
        fresh = sorted(set(wanted) - set(tried))
        tried.update(zip(fresh, checker(fresh)))
        still = []
        for cell in pending:
            setting = cell["next"]
            drops = [tried[(die, celsius, vdd, *setting)] for die, celsius, vdd in cell["points"]]
            cell["checks"].append((setting, list(zip(cell["points"], drops))))
            following = next_setting(cell["settings"], [check[0] for check in cell["checks"]], cell["loss"])
            if max(drops) < COMPRESSION_DB:
                cell["chosen"] = setting
                cell["margin"] = COMPRESSION_DB - max(drops)
            elif following is not None and len(cell["checks"]) < TRIED_SETTINGS:
                cell["next"] = following
                still.append(cell)
            else:
                best = min(cell["checks"], key=lambda check: max(drop for _, drop in check[1]))
                cell["chosen"] = best[0]
                cell["row"] = "ip1db"
                cell["margin"] = COMPRESSION_DB - max(drop for _, drop in best[1])
        pending = still

    for cell in cells:
        for key in ("located", "loss", "next", "points"):
            cell.pop(key, None)
    return {"classes": classes, "homes": home, "cells": cells,
            "codes": [cell["chosen"][1] for cell in cells], "knobs": [cell["chosen"][0] for cell in cells],
            "temp_steps": temp_steps, "vdd_steps": vdd_steps}


def tone_deck(root, header, netlist, die, celsius, vdd, knob, code):
    setting = {".param code = ": f".param code = {code} knob = {knob}",
               ".param small_emf = ": f".param small_emf = {SMALL_EMF_V:.6g} tone_emf = {EMF_V:.6g}"}
    return deck_text(root, TONE_DECK, corner_header(header, die, celsius, vdd), netlist, setting)


def tone_phasor(time, signal, start, stop):
    inside = (time >= start - 1e-15) & (time <= stop + 1e-15)
    if np.count_nonzero(inside) < 40:
        raise CalibrationError(f"{np.count_nonzero(inside)} samples between {start:g} and {stop:g} s")
    span = time[inside][-1] - time[inside][0]
    return 2 * np.trapezoid(signal[inside] * np.exp(-2j * np.pi * TONE_HZ * time[inside]), time[inside]) / span


def tone_compression(path):
    """Gain lost by the large tone against the small one, in dB, each over the last 20
    periods of its level."""
    path = Path(path)
    if not path.is_file():
        raise CalibrationError(f"{path}: missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError:
        raise CalibrationError(f"{path}: not a table of numbers") from None
    if data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise CalibrationError(f"{path}: expected time, emf and load, all finite")
    time, emf, load = data.T
    period = 1 / TONE_HZ
    if time[-1] < 189.9 * period:
        raise CalibrationError(f"{path}: ends at {time[-1] * TONE_HZ:.1f} periods, before 190")

    def gain(first, last):
        return 20 * np.log10(2 * abs(tone_phasor(time, load, first * period, last * period))
                             / abs(tone_phasor(time, emf, first * period, last * period)))

    return gain(20, 40) - gain(170, 190)


def run_tone(root, header, netlist, job):
    die, celsius, vdd, knob, code = job
    folder = RUNS / "tone" / f"{die}_{celsius:g}_{vdd:g}_{knob}_{code}"
    status, log = run_ngspice(folder, "tone", tone_deck(root, header, netlist, *job), stale=("tone.dat",))
    if status != 0 or FAILED_RUN.search(log):
        raise CalibrationError(f"{folder}/tone.log: the tone run failed")
    return tone_compression(folder / "tone.dat")


def numbers(values):
    return " ".join(f"{value:.6g}" for value in values)


def outward(values):
    """The least and most of the training readings, rounded outward to 0.01 uA, so that a
    training die read with its whole error stays inside."""
    return f"{math.floor(min(values) * 100) / 100:.2f} {math.ceil(max(values) * 100) / 100:.2f}"


def include_text(table, testers):
    """The table as ngspice vectors. compose reads "-30 -10" as one difference, so the
    temperature edges are written in kelvin."""
    classes = table["classes"]
    i0 = [value for value, _ in testers.values()]
    i16 = [value for _, value in testers.values()]
    return "\n".join([
        "* written by make calibration (scripts/calibration.py) from the sweep of the kit's",
        "* corner dies on the extracted core; not edited by hand",
        ".control",
        f"compose cal_tester_error values {TESTER_ERROR:g}",
        f"compose cal_train_i0_ua values {outward(i0)}",
        f"compose cal_train_i16_ua values {outward(i16)}",
        f"compose cal_i0_edges_ua values {numbers(classes.i0_edges) or '1e9'}",
        f"compose cal_ratio_edge_count values {classes.members_per_group - 1}",
        f"compose cal_ratio_edges values {numbers(sum(classes.padded_ratio_edges(), [])) or '1e9'}",
        f"compose cal_temp_edges_k values {numbers([edge + 273.15 for edge in TEMP_EDGES])}",
        f"compose cal_vdd_edges values {numbers(VDD_EDGES)}",
        f"compose cal_codes values {numbers(table['codes'])}",
        f"compose cal_knobs values {numbers(table['knobs'])}",
        ".endc",
        "",
    ])


def record_text(table, testers):
    classes = table["classes"]
    lines = [
        "calibration table, written by make calibration (signoff sim calibration/sweep.toml sweep and choose,",
        f"{len(testers)} corner dies, lna_core extracted, the other blocks schematic)",
        "",
        f"tester error {TESTER_ERROR:.0%} on each reading; temperature steps widened by {TEMP_WIDEN:g} C "
        f"(sensor {SENSOR_ERROR_C:g} C, hysteresis {TEMP_HYSTERESIS_C:g} C)",
        f"and supply steps by {VDD_WIDEN * 1e3:g} mV (monitor {MONITOR_ERROR_V * 1e3:g} mV, hysteresis {VDD_HYSTERESIS_V * 1e3:g} mV)",
        f"a setting is good where S21 >= {S21_FLOOR_DB:g} dB, S11 <= {S11_CEILING_DB:g} dB and NF <= {NF_CEILING_DB:g} dB at every member",
        f"and point of the widened cell, and the fitted loss of a tone at {STANDIN_DBM:g} dBm ({LOSS_FOLLOWER_DB:g} f^2 + "
        f"{LOSS_CODE_DB:g} code / 31 dB) stays {FIT_MARGIN_DB:g} dB under {COMPRESSION_DB:g} dB;",
        f"at the nominal point the tt die keeps S21 at 2.44 GHz >= {MAIN_FLOOR_DB:g} dB. Good settings are tried in order of",
        f"supply current: a tone at {STANDIN_DBM:g} dBm must lose",
        f"less than {COMPRESSION_DB:g} dB against one at {SMALL_DBM:g} dBm (bench/tone.sp) at the {CHECKED_MEMBERS} members",
        f"nearest compression, else the next of at most {TRIED_SETTINGS} is tried.",
        "",
        "die              i0_ua   i16_ua  ratio  class",
    ]
    for die, (i0, i16) in sorted(testers.items(), key=lambda item: (item[1][0], item[1][0] / item[1][1])):
        lines.append(f"{die:<15} {i0:7.1f}  {i16:7.1f}  {i0 / i16:5.3f}  {table['homes'][die]}")
    lines += ["", "code 0 group edges (uA): " + (numbers(classes.i0_edges) or "none"),
              "ratio edges by group: " + " | ".join(numbers(edges) or "none" for edges in classes.ratio_edges),
              "temperature steps (C, widened): " + ", ".join(f"{low:g} to {high:g}" for low, high in table["temp_steps"]),
              "supply steps (V, widened): " + ", ".join(f"{low:g} to {high:g}" for low, high in table["vdd_steps"]), "",
              "class temp vdd  knob code  short_row  margin  tone checks (die celsius vdd: dB lost)  members"]
    failing = []
    for cell in table["cells"]:
        knob, code = cell["chosen"]
        checks = "; ".join(f"{knob_code[0]}/{knob_code[1]}: " + ", ".join(f"{die} {celsius:g} {vdd:g}: {drop:.2f}"
                                                                     for (die, celsius, vdd), drop in found)
                           for knob_code, found in cell["checks"]) or "none"
        lines.append(f"{cell['class']:<5} {cell['temp_step']:>4} {cell['vdd_step']:>3}  {knob:>4} {code:>4}  "
                     f"{cell['row'] or '-':<9}  {cell['margin']:6.2f}  {checks}  {' '.join(cell['members'])}")
        if cell["members"] and cell["row"]:
            failing.append(cell)
    lines += ["", f"cells with no good setting: {len(failing)}"]
    lines += [f"class {cell['class']} temp step {cell['temp_step']} vdd step {cell['vdd_step']}: {cell['row']} short by "
              f"{-cell['margin']:.2f}" for cell in failing]
    return "\n".join(lines) + "\n"


def run():
    for bench in ("sweep", "choose"):
        result = subprocess.run(["signoff", "sim", str(CONFIG), bench, "--corner", "tt"], capture_output=True, text=True)
        print(result.stdout, end="")
        if result.returncode != 0 or not re.search(rf"\b{'dies' if bench == 'sweep' else 'cells'}=\d+", result.stdout):
            raise CalibrationError(f"signoff sim {CONFIG} {bench} failed: {result.stderr.strip()}")
    print(RECORD.read_text(), end="")


def read_dies():
    names = dies()
    return ({die: read_sweep(RUNS / die / "sweep.txt") for die in names},
            {die: read_tester(RUNS / die / "tester.txt") for die in names})


def choice_data(table):
    """The cells with their settings and tone checks, for the crossing record."""
    return {"temp_steps": table["temp_steps"], "vdd_steps": table["vdd_steps"],
            "cells": [{"class": cell["class"], "temp_step": cell["temp_step"], "vdd_step": cell["vdd_step"],
                       "members": cell["members"], "chosen": list(cell["chosen"]), "row": cell["row"],
                       "checks": [[list(setting), [[die, celsius, vdd, drop] for (die, celsius, vdd), drop in found]]
                                  for setting, found in cell["checks"]]} for cell in table["cells"]]}


def choose_table():
    """The command bench that chooses every cell, with its tone checks, and writes the
    table and its record."""
    header, netlist = signoff_inputs("choose")
    workers = int(os.environ.get("CALIBRATION_WORKERS", "8"))
    root = Path.cwd()
    shutil.rmtree(RUNS / "tone", ignore_errors=True)

    def checker(jobs):
        with ThreadPoolExecutor(workers) as pool:
            return list(pool.map(lambda job: run_tone(root, header, netlist, job), jobs))

    sweeps, testers = read_dies()
    built = build(sweeps, testers, checker)
    INCLUDE.write_text(include_text(built, testers))
    RECORD.write_text(record_text(built, testers))
    CHOICE.write_text(json.dumps(choice_data(built), indent=1) + "\n")
    print(f"cells = {len(built['cells'])}")
    print(f"short_cells = {sum(1 for cell in built['cells'] if cell['members'] and cell['row'])}")


def main(argv):
    commands = {"run": run, "sweep": sweep, "choose": choose_table}
    if len(argv) != 1 or argv[0] not in commands:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        commands[argv[0]]()
    except CalibrationError as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
