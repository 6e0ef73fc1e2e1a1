"""Write the rail calibration table from the code sweep of each die.

usage: python3 scripts/calibration.py run      sweep every die of calibration/dies.toml
       python3 scripts/calibration.py table    write bench/calibration.inc and records/calibration.txt
"""
import math
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

CONFIG = Path("calibration/dies.toml")
RUNS = Path("build/calibration")
INCLUDE = Path("bench/calibration.inc")
RECORD = Path("records/calibration.txt")
COLUMNS = ["celsius", "vdd", "low_gain", "code", "supply_ua", "vdd_core_v", "sbi2_out_v",
           "follower_source_v", "s21_low_db", "s21_center_db", "s21_high_db", "s11_max_db"]
CODES = 32

# the window for S21 at 2.44 GHz on the extracted core: gain_typical needs 10 dB at tt,
# and ip1db reaches -32 dBm there near 11 dB
LOW_DB = 10.2
HIGH_DB = 10.8

# the low-gain segment goes in only where it leaves at least this much at code 0,
# 1 dB above the s21_band row
SEGMENT_FLOOR_DB = 8.0

# dies whose tester currents differ by less than this share the bin
BIN_GAP = 0.03


class CalibrationError(Exception):
    pass


def dies(config=CONFIG):
    return [corner["name"] for corner in tomllib.loads(Path(config).read_text())["corner"]]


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
    expected = len(np.unique(sweep["celsius"])) * len(np.unique(sweep["vdd"])) * 2 * CODES
    keys = {tuple(row) for row in data[:, :4]}
    if len(keys) != data.shape[0] or data.shape[0] != expected:
        raise CalibrationError(f"{path}: {data.shape[0]} points, {len(keys)} distinct, expected {expected}")
    return sweep


def read_tester(path):
    """(reference code, tester current in uA) of one die."""
    path = Path(path)
    if not path.is_file():
        raise CalibrationError(f"{path}: missing")
    fields = path.read_text().split()
    if len(fields) != 4 or fields[0] != "reference" or fields[2] != "tester_ua":
        raise CalibrationError(f"{path}: expected 'reference CODE tester_ua VALUE'")
    try:
        reference, current = int(float(fields[1])), float(fields[3])
    except ValueError:
        raise CalibrationError(f"{path}: not a number") from None
    if not math.isfinite(current) or current <= 0:
        raise CalibrationError(f"{path}: tester current {current}")
    return reference, current


def bin_edges(currents, gap=BIN_GAP):
    """Edges between neighbouring tester currents that lie more than gap apart, each at
    their geometric mean."""
    ordered = sorted(currents)
    return [math.sqrt(low * high) for low, high in zip(ordered, ordered[1:]) if high > low * (1 + gap)]


def step_edges(points):
    ordered = sorted(set(points))
    return [(low + high) / 2 for low, high in zip(ordered, ordered[1:])]


def step(value, edges):
    return sum(value > edge for edge in edges)


def gains(sweep, celsius, vdd, low_gain):
    """S21 at 2.44 GHz over the codes, at one temperature, supply and low-gain setting."""
    chosen = (sweep["celsius"] == celsius) & (sweep["vdd"] == vdd) & (sweep["low_gain"] == low_gain)
    order = np.argsort(sweep["code"][chosen])
    return sweep["s21_center_db"][chosen][order]


def score(gain):
    return np.minimum(gain - LOW_DB, HIGH_DB - gain)


def choose(members):
    """(low_gain, code) for one cell of the table. members holds, for every die and point
    of the cell, its S21 over the codes with the low-gain segment out and in. The segment
    goes in wherever it leaves SEGMENT_FLOOR_DB at code 0 on every member, because it
    lowers the gain without starving the rail, which costs compression on slow dies at a
    high supply. The code is then the one whose worst member lies deepest in the window,
    the lower code on a tie."""
    if not members:
        raise CalibrationError("a cell of the table has no die")
    low_gain = int(all(with_segment[0] >= SEGMENT_FLOOR_DB for _, with_segment in members))
    worst = np.min([score(pair[low_gain]) for pair in members], axis=0)
    return low_gain, int(np.argmax(worst))


def build(sweeps, testers):
    """The table from each die's sweep and tester reading."""
    references = {reference for reference, _ in testers.values()}
    if len(references) != 1:
        raise CalibrationError(f"the dies were tested at different reference codes {sorted(references)}")
    edges = bin_edges([current for _, current in testers.values()])
    temperatures = sorted(set(np.concatenate([sweep["celsius"] for sweep in sweeps.values()])))
    supplies = sorted(set(np.concatenate([sweep["vdd"] for sweep in sweeps.values()])))
    bins = {die: step(current, edges) for die, (_, current) in testers.items()}

    codes, lows, cells = [], [], []
    for number in range(len(edges) + 1):
        members_of_bin = [die for die in sweeps if bins[die] == number]
        for celsius in temperatures:
            for vdd in supplies:
                members = [(gains(sweeps[die], celsius, vdd, 0), gains(sweeps[die], celsius, vdd, 1))
                           for die in members_of_bin]
                low_gain, code = choose(members)
                chosen = [pair[low_gain][code] for pair in members]
                codes.append(code)
                lows.append(low_gain)
                cells.append((number, celsius, vdd, low_gain, code, min(chosen), max(chosen), members_of_bin))
    return {
        "reference": references.pop(),
        "bin_edges": edges,
        "temp_edges": step_edges(temperatures),
        "vdd_edges": step_edges(supplies),
        "codes": codes,
        "low_gains": lows,
        "bins": bins,
        "cells": cells,
    }


def numbers(values):
    return " ".join(f"{value:.6g}" for value in values)


def include_text(table):
    """The table as ngspice vectors. compose reads "-30 -10" as one difference, so the
    temperature edges are written in kelvin."""
    return "\n".join([
        "* written by make calibration (scripts/calibration.py) from the code sweep of the dies",
        "* in calibration/dies.toml on the extracted core; not edited by hand",
        ".control",
        f"compose cal_bin_edges_ua values {numbers(table['bin_edges']) or '1e9'}",
        f"compose cal_temp_edges_k values {numbers([edge + 273.15 for edge in table['temp_edges']])}",
        f"compose cal_vdd_edges values {numbers(table['vdd_edges'])}",
        f"compose cal_codes values {numbers(table['codes'])}",
        f"compose cal_low_gains values {numbers(table['low_gains'])}",
        ".endc",
        "",
    ])


def record_text(table, testers):
    lines = [
        "rail calibration table, written by make calibration (signoff sim calibration/dies.toml sweep",
        f"at each die, lna_core extracted, the other blocks schematic); S21 window {LOW_DB} to {HIGH_DB} dB at 2.44 GHz",
        "",
        f"tester current at code {table['reference']}, 27 C and 1.2 V, pd low less pd high",
        "",
        "die             tester_ua  bin",
    ]
    for die, (_, current) in sorted(testers.items(), key=lambda item: item[1][1]):
        lines.append(f"{die:<15} {current:9.2f}  {table['bins'][die]}")
    lines += ["", "bin edges (uA): " + (numbers(table["bin_edges"]) or "none"),
              "temperature step edges (C): " + numbers(table["temp_edges"]),
              "supply step edges (V): " + numbers(table["vdd_edges"]), "",
              "bin  celsius  vdd   low_gain  code  s21_least_db  s21_most_db  dies"]
    for number, celsius, vdd, low_gain, code, least, most, members in table["cells"]:
        lines.append(f"{number:<4} {celsius:>7g}  {vdd:<5g} {low_gain:>8}  {code:>4}  {least:12.2f}  {most:11.2f}  {' '.join(members)}")
    return "\n".join(lines) + "\n"


def run():
    for die in dies():
        folder = Path("build/signoff/dies.sim.sweep/spec/sweep") / die
        result = subprocess.run(["signoff", "sim", str(CONFIG), "sweep", "--corner", die], capture_output=True, text=True)
        print(result.stdout, end="")
        if result.returncode != 0:
            raise CalibrationError(f"signoff sim at {die} exited with {result.returncode}: {result.stderr.strip()}")
        target = RUNS / die
        target.mkdir(parents=True, exist_ok=True)
        for name in ("sweep.txt", "tester.txt"):
            if not (folder / name).is_file():
                raise CalibrationError(f"{folder / name}: missing after the run at {die}")
            shutil.copy(folder / name, target / name)
        read_sweep(target / "sweep.txt")


def table():
    names = dies()
    sweeps = {die: read_sweep(RUNS / die / "sweep.txt") for die in names}
    testers = {die: read_tester(RUNS / die / "tester.txt") for die in names}
    built = build(sweeps, testers)
    INCLUDE.write_text(include_text(built))
    RECORD.write_text(record_text(built, testers))
    print(RECORD.read_text(), end="")


def main(argv):
    commands = {"run": run, "table": table}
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
