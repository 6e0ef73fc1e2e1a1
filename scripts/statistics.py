"""Statistical dies of the calibration rule and their record.

usage: python3 scripts/statistics.py run [--seeds 1-30] [--workers 2]   (command bench of statistics/statistics.toml)
       python3 scripts/statistics.py record RESULTS RECORD
"""
import argparse
import json
import math
import os
import queue
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = Path("signoff/bosinvlna.limits.toml")
TABLE = Path("bench/calibration.inc")
LIBRARY = Path("build/statistics/sg13g2_stat_mismatch.lib")
DRAWS_DECK = Path("statistics/draws.sp")
PRODUCT_DECKS = {"sparam": Path("bench/sparam.sp"), "noise": Path("bench/noise.sp")}
LINKED = ("netlist", "bench", "statistics")
KIT = "ihp-sg13g2"
RUN_SECONDS = 600

# the kit's typical sections and the corner files that hold them
SECTIONS = {"cornerMOSlv.lib": "mos_tt", "cornerRES.lib": "res_typ", "cornerCAP.lib": "cap_typ"}

ROWS = ("s21_band", "s11_band", "nf_band")
READINGS = ("tester_i0_ua", "tester_i16_ua", "cal_class", "cal_code", "cal_knob")
WHOLE = ("cal_class", "cal_code", "cal_knob")
POWER = "supply_power_mw"
BAND = ("s21_min_db", "s21_center_db", "s11_max_db")
NOISE = ("nf_max_db",)
GLOBALS = ("nmos_ctl", "pmos_ctl", "rppd_sheet_ohm", "rsil_sheet_ohm", "rhigh_sheet_ohm", "cmim_ff_um2")
SPLITS = ("nmos_split_pct", "rppd_split_pct")

# readings of one die taken in different runs agree to the solver's tolerance, not bit for bit
READING_TOLERANCE = 1e-3

FAILED = re.compile(r"(?im)^\s*(?:error|fatal)\b.*$|^.*(?:transient op|timestep too small|singular matrix|simulation\(s\) aborted"
                    r"|failed!|no such vector|undefined parameter|unable to open|is not a valid).*$")
STOP = re.compile(r"(?m)^calibration: .*$")
INCLUDE = re.compile(r"(?i)^\s*\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$")
LIB_CALL = re.compile(r"(?i)^\s*\.lib\s+['\"]?([^'\"\s]+)['\"]?\s+(\S+)\s*$")
LIB_START = re.compile(r"(?i)^\s*\.lib\s+(\S+)\s*$")
LIB_END = re.compile(r"(?i)^\s*\.endl\b")
COMPOSE = re.compile(r"(?im)^\s*compose\s+(\w+)\s+values\s+(.*)$")


class StatisticsError(Exception):
    pass


def parse_seeds(text):
    seeds = []
    for part in text.split(","):
        match = re.fullmatch(r"\s*(\d+)\s*(?:-\s*(\d+)\s*)?", part)
        if not match:
            raise StatisticsError(f"seeds: '{part}' is neither N nor N-M")
        first, last = int(match[1]), int(match[2] or match[1])
        if first < 1 or last < first:
            raise StatisticsError(f"seeds: '{part}' is not an ascending range of positive seeds")
        seeds += range(first, last + 1)
    if len(set(seeds)) != len(seeds):
        raise StatisticsError(f"seeds: '{text}' names a seed twice")
    return seeds


def seed_text(seeds):
    if seeds == list(range(seeds[0], seeds[0] + len(seeds))) and len(seeds) > 2:
        return f"{seeds[0]} to {seeds[-1]}"
    return " ".join(str(seed) for seed in seeds)


# combined library

def read_sections(text):
    """Body lines of every .lib section of a corner file, by lower-case name."""
    sections, current = {}, None
    for line in text.splitlines():
        if current is None:
            start = LIB_START.match(line)
            if start:
                current = sections.setdefault(start[1].lower(), [])
        elif LIB_END.match(line):
            current = None
        else:
            current.append(line)
    if current is not None:
        raise StatisticsError("a .lib section has no .endl")
    return sections


def included(lines):
    return [match[1] for line in lines if (match := INCLUDE.match(line))]


def combined_section(sections, base, models):
    """The stat section of base with its model file swapped for those of the mismatch
    section. The mismatch section's own parameters are left out, because they would
    reset the global draw to nominal."""
    missing = [name for name in (base, f"{base}_stat", f"{base}_mismatch") if name not in sections]
    if missing:
        raise StatisticsError(f"no section {', '.join(missing)}")
    plain = set(included(sections[base]))
    mismatch = included(sections[f"{base}_mismatch"])
    if not plain or not mismatch:
        raise StatisticsError(f"{base}: the typical or the mismatch section includes no model file")

    body, swapped = [], 0
    for line in sections[f"{base}_stat"]:
        match = INCLUDE.match(line)
        if match and match[1] in plain:
            body += [f".include {Path(models) / name}" for name in mismatch]
            swapped += 1
        elif match:
            body.append(f".include {Path(models) / match[1]}")
        elif line.strip() and not line.lstrip().startswith("*"):
            body.append(line.strip())
    if swapped != 1:
        raise StatisticsError(f"{base}_stat includes the model file of {base} {swapped} times, expected once")
    return body


def library_text(models):
    lines = ["* the kit's statistical sections with its mismatch models, written by scripts/statistics.py"]
    for file, base in SECTIONS.items():
        path = Path(models) / file
        if not path.is_file():
            raise StatisticsError(f"{path}: missing")
        name = f"{base}_stat_mismatch"
        lines += [f".lib {name}", *combined_section(read_sections(path.read_text()), base, models), f".endl {name}", ""]
    return "\n".join(lines)


def kit_models():
    if not os.environ.get("PDK_ROOT"):
        raise StatisticsError("PDK_ROOT is not set")
    models = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech/ngspice/models"
    if not models.is_dir():
        raise StatisticsError(f"{models}: missing")
    return models


# header of one run

def stat_header(header, library, seed, celsius, vdd):
    """signoff's typical header with the combined sections, the seed, and the run's own
    temperature and supply. Every other line (the other corner sections, the options) stays."""
    lines = [f"* seed {seed}, {celsius:g} C, {vdd:g} V"]
    counts = {"option": 0, "temp": 0, "vdd": 0, **{file: 0 for file in SECTIONS}}
    for raw in header.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        call = LIB_CALL.match(line)
        if call and Path(call[1]).name in SECTIONS:
            file = Path(call[1]).name
            if call[2].lower() != SECTIONS[file]:
                raise StatisticsError(f"the header loads {file} {call[2]}, not the typical section {SECTIONS[file]}")
            lines.append(f".lib {library} {SECTIONS[file]}_stat_mismatch")
            counts[file] += 1
        elif re.match(r"(?i)\.options?\s", line):
            words = [word for word in line.split()[1:] if not word.lower().startswith("seed=")]
            lines.append(" ".join([".options", f"seed={seed}", *words]))
            counts["option"] += 1
        elif re.match(r"(?i)\.temp\s", line):
            lines.append(f".temp {celsius:g}")
            counts["temp"] += 1
        elif re.match(r"(?i)\.param\s+vdd\s*=", line):
            if not re.fullmatch(r"(?i)\.param\s+vdd\s*=\s*\S+", line):
                raise StatisticsError(f"the header's line '{line}' sets more than vdd")
            lines.append(f".param vdd={vdd:g}")
            counts["vdd"] += 1
        else:
            lines.append(line)
    wrong = [name for name, count in counts.items() if count != 1]
    if wrong:
        raise StatisticsError(f"the header holds {', '.join(f'{name} {counts[name]} times' for name in wrong)}, expected once each")
    return "\n".join(lines) + "\n"


def run_deck(deck, header, netlist=None):
    """The deck unchanged below its title, after the header and the simulated cells."""
    lines = deck.splitlines()
    if len(lines) < 2:
        raise StatisticsError("a deck has no body")
    includes = [f".include {header}", *([f".include {netlist}"] if netlist else [])]
    return "\n".join([lines[0], *includes, *lines[1:]]) + "\n"


# points

def table_vectors(text):
    vectors = {}
    for name, values in COMPOSE.findall(text):
        try:
            vectors[name] = [float(value) for value in values.split()]
        except ValueError:
            raise StatisticsError(f"the table's vector {name} is not numeric") from None
    return vectors


def step_points(edges, low, high, digits):
    """Ends of the range and the middle of every step inside it."""
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise StatisticsError(f"step edges {edges} do not ascend")
    bounds = [low, *(edge for edge in edges if low < edge < high), high]
    middles = [(first + second) / 2 for first, second in zip(bounds, bounds[1:])]
    return sorted({round(value, digits) for value in [low, high, *middles]})


def ranges(limits):
    corners = tomllib.loads(Path(limits).read_text()).get("corner", [])
    if not corners:
        raise StatisticsError(f"{limits}: no corner")
    temperatures = [float(corner["temp"]) for corner in corners]
    supplies = [float(corner["vdd"]) for corner in corners]
    return (min(temperatures), max(temperatures)), (min(supplies), max(supplies))


def points(table_text, limits):
    vectors = table_vectors(table_text)
    for name in ("cal_temp_edges_k", "cal_vdd_edges"):
        if not vectors.get(name):
            raise StatisticsError(f"the table has no vector {name}")
    (cold, hot), (low, high) = ranges(limits)
    celsius = step_points([edge - 273.15 for edge in vectors["cal_temp_edges_k"]], cold, hot, 4)
    supplies = step_points(vectors["cal_vdd_edges"], low, high, 5)
    return celsius, supplies


# logs

def read_log(text, names, code):
    """(figures, stop) of one run. A stop of the rule is its message, with the tester
    readings printed before it. Anything else that is not a clean run with every
    figure once and finite raises."""
    stop = STOP.search(text)
    if stop:
        if code == 0:
            raise StatisticsError(f"the rule stopped ('{stop[0]}') but ngspice exited with 0")
        found = {}
        for name in ("tester_i0_ua", "tester_i16_ua"):
            values = figure_values(text, name)
            if len(values) == 1:
                found[name] = number(name, values[0])
        return found, stop[0]
    if code != 0:
        raise StatisticsError(f"ngspice exited with {code}")
    failed = FAILED.search(text)
    if failed:
        raise StatisticsError(f"ngspice: {failed[0].strip()}")

    found = {}
    for name in names:
        values = figure_values(text, name)
        if len(values) != 1:
            raise StatisticsError(f"{name} printed {len(values)} times, expected once")
        found[name] = number(name, values[0])
        if name in WHOLE and found[name] != round(found[name]):
            raise StatisticsError(f"{name} = {values[0]} is not a whole number")
    return found, None


def figure_values(text, name):
    return re.findall(rf"(?m)^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S*)", text)


def number(name, word):
    try:
        value = float(word)
    except ValueError:
        raise StatisticsError(f"{name} = {word} is not a number") from None
    if not math.isfinite(value):
        raise StatisticsError(f"{name} = {word}")
    return value


def merge(found, more, where):
    for name, value in more.items():
        if name in found and not agree(name, found[name], value):
            raise StatisticsError(f"{where}: {name} is {found[name]:g} in one deck and {value:g} in another")
        found.setdefault(name, value)


def agree(name, first, second):
    if name in WHOLE:
        return first == second
    return abs(first - second) <= READING_TOLERANCE * max(abs(first), abs(second))


# running

def benches(sparam_text):
    """Deck and figures of every run at a point; the sparam deck gives the power too."""
    if not re.search(rf"(?m)^\s*echo\s+\"{POWER} = ", sparam_text):
        raise StatisticsError(f"{PRODUCT_DECKS['sparam']} prints no {POWER}")
    return {"sparam": (PRODUCT_DECKS["sparam"], READINGS + BAND + (POWER,)), "noise": (PRODUCT_DECKS["noise"], READINGS + NOISE)}


def environment():
    """Plain ngspice that reads the kit's .spiceinit in its run folder."""
    kept = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    return kept | {"PDK": KIT, "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}


def snapshot(out):
    """A copy of the decks and netlists that every run of the record reads, so that an
    edit in the tree during the run cannot mix two versions of the rule."""
    folder = out / "snapshot"
    for name in LINKED:
        if (folder / name).exists():
            shutil.rmtree(folder / name)
        shutil.copytree(ROOT / name, folder / name)
    return folder


def prepare(folder, source):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise StatisticsError(f"{spiceinit}: missing")
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    for name in LINKED:
        link = folder / name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(source / name)


def ngspice(folder, name, text, log):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment(), stdin=subprocess.DEVNULL,
                                  stdout=stream, stderr=subprocess.STDOUT, timeout=RUN_SECONDS)
        except subprocess.TimeoutExpired:
            raise StatisticsError(f"{log}: ngspice had not finished after {RUN_SECONDS} s") from None
    return done.returncode, Path(log).read_text(errors="replace")


class Runner:
    def __init__(self, out, source, header, netlist, library, workers):
        self.out, self.header, self.netlist, self.library = out, header, netlist, library
        sparam = (source / PRODUCT_DECKS["sparam"]).read_text()
        self.decks = {name: ((source / path).read_text(), names) for name, (path, names) in benches(sparam).items()}
        self.folders = queue.Queue()
        for number in range(workers):
            folder = out / f"worker_{number}"
            prepare(folder, source)
            self.folders.put(folder)
        self.failed = threading.Event()

    def point(self, seed, celsius, vdd):
        if self.failed.is_set():
            return None
        folder = self.folders.get()
        try:
            return self.measure(folder, seed, celsius, vdd)
        except Exception:
            self.failed.set()
            raise
        finally:
            self.folders.put(folder)

    def measure(self, folder, seed, celsius, vdd):
        where = f"seed {seed}, {celsius:g} C, {vdd:g} V"
        (folder / "header.spice").write_text(stat_header(self.header, self.library, seed, celsius, vdd))
        logs = self.out / "logs" / f"seed_{seed}"
        logs.mkdir(parents=True, exist_ok=True)
        result = {"seed": seed, "celsius": celsius, "vdd": vdd, "figures": {}, "stop": None}
        for name, (deck, names) in self.decks.items():
            log = logs / f"{name}_{celsius:g}C_{vdd:g}V.log"
            code, text = ngspice(folder, name, run_deck(deck, (folder / "header.spice").resolve(), self.netlist), log)
            try:
                found, stop = read_log(text, names, code)
                merge(result["figures"], found, where)
            except StatisticsError as error:
                raise StatisticsError(f"{log}: {error}") from None
            if stop:
                # the rule stops at test, before any analysis of the point, so the other decks would stop alike
                result["stop"] = stop
                break
        return result


def draws(out, source, header, library, seeds):
    """The draws deck at two seeds, from which the record shows that the global and the
    mismatch draws both move."""
    folder = out / "draws"
    prepare(folder, source)
    found = {}
    for seed in seeds:
        (folder / "header.spice").write_text(stat_header(header, library, seed, 27, 1.2))
        log = folder / f"draws_{seed}.log"
        code, text = ngspice(folder, "draws", run_deck((source / DRAWS_DECK).read_text(), (folder / "header.spice").resolve()), log)
        figures, stop = read_log(text, GLOBALS + SPLITS, code)
        if stop:
            raise StatisticsError(f"{log}: {stop}")
        found[seed] = figures
    judge_draws(found)
    return found


def judge_draws(found):
    if len(found) != 2:
        raise StatisticsError(f"the draws need two seeds, not {len(found)}")
    first, second = found.values()
    still = [name for name in GLOBALS if first[name] == second[name]]
    if still:
        raise StatisticsError(f"the global draw did not move between the two seeds: {', '.join(still)}")
    for name in SPLITS:
        if first[name] == 0 or second[name] == 0 or first[name] == second[name]:
            raise StatisticsError(f"the mismatch draw did not move: {name} is {first[name]:g} and {second[name]:g}")


def run(options):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise StatisticsError(f"{name} is not set")
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    if not re.search(r"(?im)^\*.*\blna_core, extracted\b", netlist.read_text()):
        raise StatisticsError(f"{netlist} does not hold the extracted lna_core")
    out = Path(os.environ["SIGNOFF_DIR"]).resolve()
    seeds = parse_seeds(options.seeds)
    if len(seeds) < 2:
        raise StatisticsError("at least two seeds are needed")
    if options.workers < 1:
        raise StatisticsError("at least one worker is needed")

    library = (ROOT / LIBRARY).resolve()
    library.parent.mkdir(parents=True, exist_ok=True)
    library.write_text(library_text(kit_models()))

    source = snapshot(out)
    celsius, supplies = points((source / TABLE).read_text(), LIMITS)
    if options.temperatures:
        celsius = [float(value) for value in options.temperatures.split(",")]
    if options.supplies:
        supplies = [float(value) for value in options.supplies.split(",")]

    started = time.monotonic()
    shown = draws(out, source, header, library, seeds[:2])
    runner = Runner(out, source, header, netlist, library, options.workers)
    tasks = [(seed, temperature, vdd) for seed in seeds for temperature in celsius for vdd in supplies]
    with ThreadPoolExecutor(options.workers) as pool:
        futures = [pool.submit(runner.point, *task) for task in tasks]
    failures = [str(future.exception()) for future in futures if future.exception()]
    if failures:
        raise StatisticsError("\n".join(failures))

    results = {
        "seeds": seeds,
        "celsius": celsius,
        "supplies": supplies,
        "table_points": not (options.temperatures or options.supplies),
        "draws": {str(seed): figures for seed, figures in shown.items()},
        "runs": [future.result() for future in futures],
    }
    summary = judge(results, rows(LIMITS))
    (out / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    minutes = (time.monotonic() - started) / 60
    print(f"statistics: {len(seeds)} dies at {len(celsius) * len(supplies)} points each, {len(runner.decks)} decks a point, "
          f"in {minutes:.1f} min with {options.workers} workers")
    for name, value in summary["figures"].items():
        print(f"{name} = {value:.6g}")


# judging

def rows(limits):
    """(name, figure, bound, sense, unit) of each row that the record judges."""
    found = {row["name"]: row for row in tomllib.loads(Path(limits).read_text()).get("spec", [])}
    judged = []
    for name in ROWS:
        if name not in found:
            raise StatisticsError(f"{limits}: no row {name}")
        row = found[name]
        figure = row["figure"].split(".")[-1]
        if figure not in BAND + NOISE:
            raise StatisticsError(f"row {name}: figure {row['figure']} is not one that the record collects")
        if ("min" in row) == ("max" in row):
            raise StatisticsError(f"row {name}: needs exactly one of min and max")
        sense = "min" if "min" in row else "max"
        judged.append((name, figure, float(row[sense]), sense, row.get("unit", "")))
    return judged


def margin(value, bound, sense):
    return value - bound if sense == "min" else bound - value


def where(run):
    return f"seed {run['seed']}, {run['celsius']:g} C, {run['vdd']:g} V"


def checked_runs(results):
    """Every seed at every point once, each with all its figures or a stop."""
    for key in ("seeds", "celsius", "supplies", "runs", "draws"):
        if key not in results:
            raise StatisticsError(f"results: no {key}")
    expected = {(seed, celsius, vdd) for seed in results["seeds"] for celsius in results["celsius"] for vdd in results["supplies"]}
    seen = {}
    names = READINGS + BAND + NOISE + (POWER,)
    for run in results["runs"]:
        key = (run["seed"], run["celsius"], run["vdd"])
        if key in seen:
            raise StatisticsError(f"results: {where(run)} twice")
        seen[key] = run
        if run.get("stop"):
            if not str(run["stop"]).startswith("calibration:"):
                raise StatisticsError(f"results: {where(run)} stopped without the rule's message")
            continue
        for name in names:
            value = run["figures"].get(name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise StatisticsError(f"results: {where(run)} has {name} = {value}")
    if set(seen) != expected:
        missing = sorted(expected - set(seen))
        raise StatisticsError(f"results: {len(missing)} points missing, {len(set(seen) - expected)} unexpected")
    return [seen[key] for key in sorted(seen)]


def judge(results, judged):
    runs = checked_runs(results)
    measured = [run for run in runs if not run["stop"]]
    dies = {}
    for run in runs:
        die = dies.setdefault(run["seed"], {"runs": [], "stops": []})
        die["runs"].append(run)
        if run["stop"]:
            die["stops"].append(run)
        for name in ("tester_i0_ua", "tester_i16_ua"):
            if name in run["figures"]:
                first = die.setdefault(name, run["figures"][name])
                if not agree(name, first, run["figures"][name]):
                    raise StatisticsError(f"seed {run['seed']}: {name} is {first:g} in one run and {run['figures'][name]:g} in another")

    misses = []
    for run in measured:
        for name, figure, bound, sense, unit in judged:
            if margin(run["figures"][figure], bound, sense) < 0:
                misses.append((run, name, figure, bound, sense, unit))

    least = {}
    for name, figure, bound, sense, unit in judged:
        if measured:
            worst = min(measured, key=lambda run: margin(run["figures"][figure], bound, sense))
            least[name] = (worst, margin(worst["figures"][figure], bound, sense))
    power = max(measured, key=lambda run: run["figures"][POWER]) if measured else None

    figures = {"dies": len(dies), "points": len(results["celsius"]) * len(results["supplies"]),
               "rule_stops": sum(1 for die in dies.values() if die["stops"]), "misses": len(misses)}
    for name, figure, bound, sense, unit in judged:
        if name in least:
            figures[figure] = least[name][0]["figures"][figure]
    if power:
        figures[POWER] = power["figures"][POWER]
    return {"runs": runs, "dies": dies, "misses": misses, "least": least, "power": power, "figures": figures}


# record

def columns(rows_of_text, header):
    widths = [max(len(str(row[index])) for row in [header, *rows_of_text]) for index in range(len(header))]
    return ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in [header, *rows_of_text]]


def spread(values, digits=0):
    low, high = min(values), max(values)
    text = f"{low:.{digits}f}"
    return text if high == low else f"{text}..{high:.{digits}f}"


def extreme(runs, figure, most):
    pick = max if most else min
    run = pick(runs, key=lambda run: run["figures"][figure])
    return f"{run['figures'][figure]:.2f} ({run['seed']})" if figure != POWER else f"{run['figures'][figure]:.3f} ({run['seed']})"


def record(results, judged, table_title):
    summary = judge(results, judged)
    seeds = results["seeds"]
    lines = [
        f"statistical dies of the calibration rule, written by make statistics (lna_core extracted, the other blocks schematic, "
        f"the kit's mos_tt_stat, res_typ_stat and cap_typ_stat sections each combined with the kit's mismatch models "
        f"by scripts/statistics.py into a library under build/, seeds {seed_text(seeds)})",
        "",
        "Each seed is one die, a global draw of the process at typical together with a mismatch draw of every device. "
        "In every run the rule of bench/trim.inc takes the die's tester readings at 27 C and 1.2 V and sets the rail code and "
        "the knob for the run's own temperature and supply. bench/sparam.sp and bench/noise.sp run unchanged below their title.",
        f"The decks, the rule and the table were copied from the tree when the run began. The table's first line reads "
        f"'{table_title}'.",
    ]
    at = f"{' '.join(f'{value:g}' for value in results['celsius'])} C and {' '.join(f'{value:g}' for value in results['supplies'])} V"
    if results.get("table_points"):
        lines.append(f"Every die runs at the middle of every temperature and supply step of bench/calibration.inc and at the "
                     f"ends of the ranges, every combination: {at}.")
    else:
        lines.append(f"Every die runs at these points only, every combination, and not at every step of the table: {at}.")
    lines += [
        "Two kit quirks bear on the figures. The PMOS mobility term of the stat section never varies, because a comma is "
        "missing in its gauss call, so the PMOS global spread is understated. The resistor mismatch term is gauss(1, ...), "
        "which raises the mean of rhigh by about 1.2% and that of rppd by about 0.3%.",
        "",
        "draws of the first two seeds, global parameters and the split of twin devices (nmos 3/0.18 um at 0.6 V, rppd 0.5/14 um)",
    ]
    draw_rows = [[seed, *(f"{figures[name]:.5g}" for name in GLOBALS + SPLITS)] for seed, figures in results["draws"].items()]
    lines += columns(draw_rows, ["seed", *GLOBALS, *SPLITS])

    lines += ["", "dies (readings at 27 C and 1.2 V, codes, knobs and worst figures over the points)"]
    die_rows = []
    for seed, die in summary["dies"].items():
        readings = [f"{die[name]:.1f}" if name in die else "-" for name in ("tester_i0_ua", "tester_i16_ua")]
        measured = [run for run in die["runs"] if not run["stop"]]
        if not measured:
            die_rows.append([seed, *readings, "-", "-", "-", "rule stop", "", "", "", ""])
            continue
        values = lambda name: [run["figures"][name] for run in measured]  # noqa: E731
        die_rows.append([seed, *readings, spread(values("cal_class")), spread(values("cal_code")), spread(values("cal_knob")),
                         f"{min(values('s21_min_db')):.2f}", f"{max(values('s11_max_db')):.2f}",
                         f"{max(values('nf_max_db')):.2f}", f"{max(values(POWER)):.3f}",
                         sum(1 for miss in summary["misses"] if miss[0]["seed"] == seed)])
    lines += columns(die_rows, ["seed", "tester_i0_ua", "tester_i16_ua", "cal_class", "cal_code", "cal_knob",
                                "s21_min_db", "s11_max_db", "nf_max_db", POWER, "misses"])

    lines += ["", "points (over the dies that the rule took: least S21, most S11, NF and power, with the seed)"]
    point_rows = []
    for celsius in results["celsius"]:
        for vdd in results["supplies"]:
            here = [run for run in summary["runs"] if run["celsius"] == celsius and run["vdd"] == vdd and not run["stop"]]
            if not here:
                point_rows.append([f"{celsius:g}", f"{vdd:g}", "-", "-", "-", "-", "-", "-", "-"])
                continue
            point_rows.append([f"{celsius:g}", f"{vdd:g}", spread([run["figures"]["cal_code"] for run in here]),
                               spread([run["figures"]["cal_knob"] for run in here]), extreme(here, "s21_min_db", False),
                               spread([run["figures"]["s21_center_db"] for run in here], 2), extreme(here, "s11_max_db", True),
                               extreme(here, "nf_max_db", True), extreme(here, POWER, True)])
    lines += columns(point_rows, ["celsius", "vdd", "cal_code", "cal_knob", "s21_min_db", "s21_center_db", "s11_max_db",
                                  "nf_max_db", POWER])

    lines += ["", "misses"]
    stopped = [(seed, die) for seed, die in summary["dies"].items() if die["stops"]]
    for seed, die in stopped:
        lines.append(f"seed {seed}, rule stop at {len(die['stops'])} of {len(die['runs'])} points: {die['stops'][0]['stop']}")
    for run, name, figure, bound, sense, unit in summary["misses"]:
        limit = "at least" if sense == "min" else "at most"
        lines.append(f"{where(run)}, code {run['figures']['cal_code']:g}, knob {run['figures']['cal_knob']:g}: "
                     f"{name} {run['figures'][figure]:.2f} {unit} ({limit} {bound:g} {unit})")
    if not stopped and not summary["misses"]:
        lines.append("none")

    lines += ["", "rows"]
    row_lines = []
    for name, figure, bound, sense, unit in judged:
        count = sum(1 for miss in summary["misses"] if miss[1] == name)
        if name in summary["least"]:
            run, least = summary["least"][name]
            row_lines.append([name, f"{'at least' if sense == 'min' else 'at most'} {bound:g} {unit}",
                              f"{run['figures'][figure]:.2f}", f"{least:.2f}", where(run), count])
        else:
            row_lines.append([name, f"{bound:g} {unit}", "-", "-", "no die taken by the rule", count])
    lines += columns(row_lines, ["row", "limit", "worst", "least margin", "where", "misses"])
    if summary["power"]:
        lines += ["", f"largest supply power {summary['power']['figures'][POWER]:.3f} mW at {where(summary['power'])}"]
    return "\n".join(lines) + "\n"


def write_record(results_path, record_path):
    path = Path(results_path)
    if not path.is_file():
        raise StatisticsError(f"{path}: missing")
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StatisticsError(f"{path}: {error}") from None
    # the table that the runs read is the copy beside the results, not the one in the tree now
    table = path.parent / "snapshot" / TABLE
    if not table.is_file():
        raise StatisticsError(f"{table}: missing")
    title = next(iter(table.read_text().splitlines()), "").strip()
    if not title:
        raise StatisticsError(f"{table}: empty first line")
    text = record(results, rows(LIMITS), title)
    Path(record_path).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="statistics.py")
    commands = parser.add_subparsers(dest="command", required=True)
    running = commands.add_parser("run")
    running.add_argument("--seeds", default="1-30")
    running.add_argument("--workers", type=int, default=2)
    running.add_argument("--temperatures", help="comma-separated celsius in place of the table's points")
    running.add_argument("--supplies", help="comma-separated volts in place of the table's points")
    recording = commands.add_parser("record")
    recording.add_argument("results")
    recording.add_argument("record")
    options = parser.parse_args(argv)
    os.chdir(ROOT)
    try:
        if options.command == "run":
            run(options)
        else:
            write_record(options.results, options.record)
    except (StatisticsError, OSError, KeyError, TypeError, ValueError) as error:
        print(f"statistics: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
