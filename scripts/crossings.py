"""Run the calibration rule on every corner die at the table's step edges, beyond each by
the reading errors, and write records/crossings.txt.

usage: python3 scripts/crossings.py run          signoff sim calibration/sweep.toml edges and weakest
       python3 scripts/crossings.py edges        the command bench of the step edges
       python3 scripts/crossings.py weakest      the command bench of the compression runs
       python3 scripts/crossings.py record       write records/crossings.txt from the runs
"""
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import calibration as table

DECK = Path("bench/point.sp")
COMPRESSION_DECK = Path("bench/compression.sp")
COMPRESSION_FIGURES = ("cal_class", "cal_code", "cal_knob", "ip1db_dbm", "small_signal_gain_db", "sbi2_swing_mv", "follower_min_ua")
WEAKEST_COUNT = 10
RUNS = Path("build/crossings")
RECORD = Path("records/crossings.txt")
FIGURES = ("tester_i0_ua", "tester_i16_ua", "cal_class", "cal_code", "cal_knob",
           "supply_ua", "power_mw", "s21_min_db", "s21_center_db", "s11_max_db", "nf_max_db")

# the rows, without margins
S21_MIN_DB = 7.0
S11_MAX_DB = -7.0
NF_MAX_DB = 6.0

# a reading put just across its edge
ACROSS = 1e-3


def conditions(edges, span, widen):
    """(true value, offset of the reading) of every condition: the range ends read
    exactly, and each edge passed by the widening with the reading left on the far side,
    so that the die runs its neighbouring cell where that cell must still hold."""
    found = [(span[0], 0.0), (span[1], 0.0)]
    for edge in edges:
        found.append((edge + widen, -widen - ACROSS * widen))
        found.append((edge - widen, widen + ACROSS * widen))
    return found


def points():
    temps = conditions(table.TEMP_EDGES, table.TEMP_RANGE, table.TEMP_WIDEN)
    supplies = conditions(table.VDD_EDGES, table.VDD_RANGE, table.VDD_WIDEN)
    return list(itertools.product(temps, supplies))


def point_name(die, celsius, sensor, vdd, monitor):
    return f"{die}_{celsius:g}C{sensor:+.3g}_{vdd:g}V{monitor:+.3g}"


def point_deck(root, header, netlist, die, celsius, sensor, vdd, monitor, deck=DECK):
    """A deck at one point, with the sensor and monitor offsets after the rule's include,
    because the last .param of a name wins."""
    text = table.deck_text(root, deck, table.corner_header(header, die, celsius, vdd), netlist)
    rule = f".include {(root / 'bench/trim.inc').resolve()}"
    if rule not in text:
        raise table.CalibrationError(f"{deck} includes no bench/trim.inc")
    return text.replace(rule, f"{rule}\n.param sensor_offset_c = {sensor:.6g} monitor_offset_v = {monitor:.6g}", 1)


def read_log(text, path="log"):
    """The figures of one run, or the rule's own stop message."""
    stop = re.search(r"(?m)^calibration: .*$", text)
    if stop:
        return {"stop": stop.group(0)}
    if table.FAILED_RUN.search(text):
        raise table.CalibrationError(f"{path}: the run failed")
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        if name in FIGURES:
            if name in found:
                raise table.CalibrationError(f"{path}: {name} printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise table.CalibrationError(f"{path}: {name} = {value} is not a number") from None
            if found[name] != found[name]:
                raise table.CalibrationError(f"{path}: {name} is nan")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise table.CalibrationError(f"{path}: no {', '.join(missing)}")
    return found


def run_point(root, header, netlist, die, point):
    (celsius, sensor), (vdd, monitor) = point
    folder = RUNS / point_name(die, celsius, sensor, vdd, monitor)
    code, log = table.run_ngspice(folder, "point", point_deck(root, header, netlist, die, celsius, sensor, vdd, monitor))
    figures = read_log(log, folder / "point.log")
    if "stop" not in figures and code != 0:
        raise table.CalibrationError(f"{folder}/point.log: ngspice exited with {code}")
    return die, point, figures


def edges():
    header, netlist = table.signoff_inputs("edges")
    root = Path.cwd()
    jobs = list(itertools.product(table.dies(), points()))
    workers = int(os.environ.get("CALIBRATION_WORKERS", "8"))
    shutil.rmtree(RUNS, ignore_errors=True)
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda job: run_point(root, header, netlist, *job), jobs))
    lines = [" ".join(("die", "celsius", "sensor_offset_c", "vdd", "monitor_offset_v", *FIGURES))]
    for die, ((celsius, sensor), (vdd, monitor)), figures in results:
        values = ["stop"] * len(FIGURES) if "stop" in figures else [f"{figures[name]:.6g}" for name in FIGURES]
        lines.append(" ".join((die, f"{celsius:g}", f"{sensor:.6g}", f"{vdd:g}", f"{monitor:.6g}", *values)))
    (RUNS / "points.txt").write_text("\n".join(lines) + "\n")
    print(f"points = {len(results)}")


def within(value, low, high, margin):
    """Offset that puts a reading of value inside [low, high] by margin, or none."""
    return min(max(value, low + margin), high - margin) - value


def weakest_runs(choice, count=WEAKEST_COUNT):
    """(die, celsius, vdd, sensor offset, monitor offset, loss) of the members that lost
    most in the table's tone checks at each cell's chosen setting, the worst first, with
    the readings put inside the cell's own step."""
    bounds_t = [table.TEMP_RANGE[0], *table.TEMP_EDGES, table.TEMP_RANGE[1]]
    bounds_v = [table.VDD_RANGE[0], *table.VDD_EDGES, table.VDD_RANGE[1]]
    found = []
    for cell in choice["cells"]:
        for setting, checks in cell["checks"]:
            if setting != cell["chosen"]:
                continue
            for die, celsius, vdd, loss in checks:
                step_t, step_v = cell["temp_step"], cell["vdd_step"]
                sensor = within(celsius, bounds_t[step_t], bounds_t[step_t + 1], 0.5)
                monitor = within(vdd, bounds_v[step_v], bounds_v[step_v + 1], 0.001)
                found.append((die, celsius, vdd, round(sensor, 6), round(monitor, 6), loss))
    unique = {}
    for run in sorted(found, key=lambda run: -run[5]):
        unique.setdefault(run[:5], run)
    return list(unique.values())[:count]


def run_compression(root, header, netlist, run):
    die, celsius, vdd, sensor, monitor, _ = run
    folder = RUNS / "compression" / point_name(die, celsius, sensor, vdd, monitor)
    code, log = table.run_ngspice(folder, "compression",
                                  point_deck(root, header, netlist, die, celsius, sensor, vdd, monitor, COMPRESSION_DECK))
    if code != 0 or table.FAILED_RUN.search(log):
        raise table.CalibrationError(f"{folder}: the compression run failed")
    post = subprocess.run([sys.executable, "-m", "measure.compression", str(folder)], cwd=root, capture_output=True, text=True)
    if post.returncode != 0:
        raise table.CalibrationError(f"{folder}: the compression post failed: {post.stderr.strip()}")
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log + "\n" + post.stdout):
        if name in COMPRESSION_FIGURES:
            figures[name] = float(value)
    missing = [name for name in COMPRESSION_FIGURES if name not in figures]
    if missing:
        raise table.CalibrationError(f"{folder}: no {', '.join(missing)}")
    return run, figures


def weakest():
    header, netlist = table.signoff_inputs("weakest")
    if not table.CHOICE.is_file():
        raise table.CalibrationError(f"{table.CHOICE}: missing, make calibration writes it")
    runs = weakest_runs(json.loads(table.CHOICE.read_text()))
    root = Path.cwd()
    shutil.rmtree(RUNS / "compression", ignore_errors=True)
    workers = int(os.environ.get("CALIBRATION_WORKERS", "8"))
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda run: run_compression(root, header, netlist, run), runs))
    lines = [" ".join(("die", "celsius", "sensor_offset_c", "vdd", "monitor_offset_v", "tone_loss_db", *COMPRESSION_FIGURES))]
    for (die, celsius, vdd, sensor, monitor, loss), figures in results:
        lines.append(" ".join((die, f"{celsius:g}", f"{sensor:.6g}", f"{vdd:g}", f"{monitor:.6g}", f"{loss:.4g}",
                               *(f"{figures[name]:.6g}" for name in COMPRESSION_FIGURES))))
    (RUNS / "compression.txt").write_text("\n".join(lines) + "\n")
    print(f"runs = {len(results)}")


def read_compression(path):
    path = Path(path)
    if not path.is_file():
        raise table.CalibrationError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    columns = ["die", "celsius", "sensor_offset_c", "vdd", "monitor_offset_v", "tone_loss_db", *COMPRESSION_FIGURES]
    if not lines or lines[0] != columns or len(lines) < 2:
        raise table.CalibrationError(f"{path}: the header is not {' '.join(columns)}, or no run follows")
    rows = []
    for fields in lines[1:]:
        if len(fields) != len(columns):
            raise table.CalibrationError(f"{path}: a row of {len(fields)} fields")
        try:
            rows.append({"die": fields[0], **{name: float(value) for name, value in zip(columns[1:], fields[1:])}})
        except ValueError:
            raise table.CalibrationError(f"{path}: a value is not a number") from None
    return rows


def read_points(path):
    path = Path(path)
    if not path.is_file():
        raise table.CalibrationError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    columns = ["die", "celsius", "sensor_offset_c", "vdd", "monitor_offset_v", *FIGURES]
    if not lines or lines[0] != columns:
        raise table.CalibrationError(f"{path}: the header is not {' '.join(columns)}")
    rows = []
    for fields in lines[1:]:
        if len(fields) != len(columns):
            raise table.CalibrationError(f"{path}: a row of {len(fields)} fields")
        row = {"die": fields[0]}
        try:
            row.update({name: float(value) for name, value in zip(columns[1:5], fields[1:5])})
            row.update({name: (None if value == "stop" else float(value)) for name, value in zip(FIGURES, fields[5:])})
        except ValueError:
            raise table.CalibrationError(f"{path}: a value is not a number") from None
        rows.append(row)
    return rows


def misses(rows):
    """Every point that misses a row, as (die, point, row, figure), and every rule stop."""
    found = []
    for row in rows:
        where = (row["die"], row["celsius"], row["sensor_offset_c"], row["vdd"], row["monitor_offset_v"])
        if row["s21_min_db"] is None:
            found.append((*where, "rule", None))
            continue
        if row["s21_min_db"] < S21_MIN_DB:
            found.append((*where, "s21_band", row["s21_min_db"]))
        if row["s11_max_db"] > S11_MAX_DB:
            found.append((*where, "s11_band", row["s11_max_db"]))
        if row["nf_max_db"] > NF_MAX_DB:
            found.append((*where, "nf_band", row["nf_max_db"]))
    return found


def worst(rows, name, sign):
    """The row with the least margin for a figure, lowest (sign 1) or highest (sign -1)."""
    measured = [row for row in rows if row[name] is not None]
    if not measured:
        raise table.CalibrationError(f"no point gave {name}")
    return min(measured, key=lambda row: sign * row[name])


def compression_text(rows):
    lines = ["", f"compression bench (bench/compression.sp) at the {len(rows)} members that lost most in the table's tone checks,",
             "with the reading inside the cell that chose the setting; ip1db must be at least -32 dBm", "",
             "die             celsius  read_c  vdd    read_v  class code knob  tone_loss  ip1db_dbm  gain_db  sbi2_mv  follower_min_ua"]
    for row in rows:
        lines.append(f"{row['die']:<15} {row['celsius']:7g} {row['celsius'] + row['sensor_offset_c']:7.4g}  {row['vdd']:<6g} "
                     f"{row['vdd'] + row['monitor_offset_v']:6.4g}  {row['cal_class']:5g} {row['cal_code']:4g} {row['cal_knob']:4g}  "
                     f"{row['tone_loss_db']:9.2f}  {row['ip1db_dbm']:9.2f}  {row['small_signal_gain_db']:7.2f}  "
                     f"{row['sbi2_swing_mv']:7.0f}  {row['follower_min_ua']:15.1f}")
    missed = [row for row in rows if row["ip1db_dbm"] < -32.0]
    lines += ["", f"ip1db misses: {len(missed)}"]
    lines += [f"{row['die']} {row['celsius']:g} C {row['vdd']:g} V: {row['ip1db_dbm']:.2f} dBm" for row in missed]
    return lines


def record_text(rows, compression=()):
    def where(row):
        return (f"{row['die']} at {row['celsius']:g} C (read {row['celsius'] + row['sensor_offset_c']:.4g} C), "
                f"{row['vdd']:g} V (read {row['vdd'] + row['monitor_offset_v']:.4g} V), class {row['cal_class']:g}, "
                f"code {row['cal_code']:g}, knob {row['cal_knob']:g}")

    lines = [
        "calibration rule at the table's step edges, written by make crossings (signoff sim calibration/sweep.toml",
        "edges, bench/point.sp on each of the 45 corner dies, lna_core extracted, the other blocks schematic)",
        "",
        f"each edge is passed by the sensor or monitor error and the hysteresis ({table.TEMP_WIDEN:g} C, "
        f"{table.VDD_WIDEN * 1e3:g} mV) with the reading left",
        "on the far side, so the die runs the neighbouring cell; the range ends are read exactly; the tester",
        f"readings carry the rule's default errors ({table.TESTER_ERROR:.0%}, code 0 high and code 16 low)",
        "",
        f"points: {len(rows)}, dies: {len({row['die'] for row in rows})}",
        f"least S21 across the band: {worst(rows, 's21_min_db', 1)['s21_min_db']:.2f} dB, {where(worst(rows, 's21_min_db', 1))}",
        f"most S11: {worst(rows, 's11_max_db', -1)['s11_max_db']:.2f} dB, {where(worst(rows, 's11_max_db', -1))}",
        f"most NF: {worst(rows, 'nf_max_db', -1)['nf_max_db']:.2f} dB, {where(worst(rows, 'nf_max_db', -1))}",
        f"largest supply power: {worst(rows, 'power_mw', -1)['power_mw']:.3f} mW, {where(worst(rows, 'power_mw', -1))}",
        "",
    ]
    found = misses(rows)
    lines.append(f"misses of S21, S11 and NF: {len(found)}")
    for die, celsius, sensor, vdd, monitor, row, figure in found:
        text = "the rule stopped" if figure is None else f"{figure:.2f}"
        lines.append(f"{die} {celsius:g} C{sensor:+.3g} {vdd:g} V{monitor:+.3g}: {row} {text}")
    if compression:
        lines += compression_text(compression)
    lines += ["", "die             celsius  read_c  vdd    read_v  class code knob  s21_min s21_2g44  s11_max  nf_max  power_mw"]
    for row in rows:
        if row["s21_min_db"] is None:
            lines.append(f"{row['die']:<15} {row['celsius']:7g} {row['celsius'] + row['sensor_offset_c']:7.4g}  {row['vdd']:<6g} "
                         f"{row['vdd'] + row['monitor_offset_v']:6.4g}  the rule stopped")
            continue
        lines.append(f"{row['die']:<15} {row['celsius']:7g} {row['celsius'] + row['sensor_offset_c']:7.4g}  {row['vdd']:<6g} "
                     f"{row['vdd'] + row['monitor_offset_v']:6.4g}  {row['cal_class']:5g} {row['cal_code']:4g} {row['cal_knob']:4g}  "
                     f"{row['s21_min_db']:7.2f} {row['s21_center_db']:8.2f} {row['s11_max_db']:8.2f} {row['nf_max_db']:7.2f}  {row['power_mw']:8.3f}")
    return "\n".join(lines) + "\n"


def run():
    for bench, figure in (("edges", "points"), ("weakest", "runs")):
        result = subprocess.run(["signoff", "sim", str(table.CONFIG), bench, "--corner", "tt"], capture_output=True, text=True)
        print(result.stdout, end="")
        if result.returncode != 0 or not re.search(rf"\b{figure}=\d+", result.stdout):
            raise table.CalibrationError(f"signoff sim {table.CONFIG} {bench} failed: {result.stderr.strip()}")


def record():
    RECORD.write_text(record_text(read_points(RUNS / "points.txt"), read_compression(RUNS / "compression.txt")))
    print(RECORD.read_text(), end="")


def main(argv):
    commands = {"run": run, "edges": edges, "weakest": weakest, "record": record}
    if len(argv) != 1 or argv[0] not in commands:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        commands[argv[0]]()
    except table.CalibrationError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
