import math
import os
import re
import sys
from pathlib import Path

import numpy as np


# what voids an ngspice run that the project starts itself
FAILED_RUN = re.compile(r"(?im)^\s*error|transient op|timestep too small|singular matrix|simulation interrupted")


class MeasureError(Exception):
    pass


def read_table(path, columns, least_rows=2):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale.
    A vector written as two columns of the same name is complex (real, imaginary)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < least_rows + 1:
        raise MeasureError(f"{path}: fewer than {least_rows} data rows")

    header = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value")

    table = {}
    for name in columns:
        places = [index for index, field in enumerate(header) if field == name]
        if len(places) == 1:
            table[name] = data[:, places[0]]
        elif len(places) == 2 and places[1] == places[0] + 1:
            table[name] = data[:, places[0]] + 1j * data[:, places[1]]
        else:
            raise MeasureError(f"{path}: no single column {name}")
    return table


def run_directory(argv):
    if len(argv) > 1:
        raise MeasureError("usage: python3 -m measure.NAME [RUN_DIRECTORY]")
    if argv:
        return Path(argv[0])
    if not os.environ.get("SIGNOFF_DIR"):
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(os.environ["SIGNOFF_DIR"])


def figure_lines(figures):
    lines = []
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
        lines.append(f"{name} = {value:.6g}")
    return lines


def run_post(name, measure, argv):
    try:
        lines = measure(run_directory(argv))
    except (MeasureError, ValueError, OSError) as error:
        print(f"measure.{name}: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0
