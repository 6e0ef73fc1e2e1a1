"""Run folders, limits and traces shared by the datasheet plot generators."""
import argparse
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import compression, wake  # noqa: E402
from measure.post import MeasureError, read_table  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ss_cold_hv"]
SIGNOFF_RUN = ROOT / "build/signoff/bosinvlna/spec"
LIMITS = ROOT / "signoff/bosinvlna.limits.toml"
RELEASE = wake.RELEASE
WAKE_NODES = ["sbi1_in", "sbi1_out", "inv_out", "sbi2_out", "sf_gate", "sf_source", "vdd_sw"]


class PlotError(Exception):
    pass


def arguments(description, argv=None, model=False):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument(
        "runs", nargs="*", type=Path,
        help="folders holding BENCH/CORNER run folders, searched in order "
        f"(default {SIGNOFF_RUN.relative_to(ROOT)})",
    )
    parser.add_argument("--corner", action="append", choices=CORNERS, help="draw only this corner (repeatable)")
    parser.add_argument("--output", type=Path, help="PNG to write instead of the one in doc/")
    if model:
        parser.add_argument("--model", type=Path, help="text file of pin_dbm pout_dbm rows, drawn dashed")
    options = parser.parse_args(argv)
    options.runs = options.runs or [SIGNOFF_RUN]
    options.corner = options.corner or CORNERS
    return options


def corner_folder(runs, bench, corner):
    """The first BENCH/CORNER folder under the runs; a signoff sim folder may be given with or without its spec/."""
    tried = []
    for run in runs:
        for folder in (Path(run) / bench / corner, Path(run) / "spec" / bench / corner):
            if folder.is_dir():
                return folder
            tried.append(str(folder))
    raise PlotError(f"no {bench} run at {corner}, looked in " + ", ".join(tried))


def limit(row, bound, path=LIMITS):
    """The min or max of a spec row of the limits file."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path}: {error}") from None
    for spec in rows:
        if spec.get("name") == row:
            if bound not in spec:
                raise PlotError(f"{path}: row {row} has no {bound}")
            return float(spec[bound])
    raise PlotError(f"{path}: no row {row}")


def noise_spectrum(folder):
    """Frequency (Hz) and noise figure (dB) of the noise bench's wide sweep."""
    table = read_table(Path(folder) / "noise_spectrum.txt", ["frequency", "nf_db"], least_rows=3)
    return table["frequency"].real, table["nf_db"].real


def transfer_curve(folder):
    """Available input power and load power (dBm) of every compression step, and the 1 dB point or None."""
    table = read_table(Path(folder) / compression.DATA, compression.COLUMNS)
    levels = compression.step_levels(table)
    pin = np.array([level[0] for level in levels])
    gain = np.array([level[1] for level in levels])
    try:
        one_db = compression.one_db_point(pin, gain)
    except MeasureError:
        one_db = None
    return pin, pin + gain, one_db


def model_curve(path):
    """Two columns, input and output power in dBm; lines starting with # are skipped."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path}: line {number} is not numeric") from None
        if len(values) != 2 or not np.all(np.isfinite(values)):
            raise PlotError(f"{path}: line {number} is not two finite numbers")
        rows.append(values)
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two points")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def wake_traces(folder):
    """Time and every stage bias of the wake transient."""
    table = read_table(Path(folder) / "wake_tran.txt", ["time", *WAKE_NODES])
    time = table["time"].real
    if np.any(np.diff(time) < 0):
        raise PlotError(f"{folder}/wake_tran.txt: time runs backwards")
    if time[0] > RELEASE or time[-1] <= RELEASE:
        raise PlotError(f"{folder}/wake_tran.txt: does not span the release at {RELEASE * 1e9:g} ns")
    return time, {node: table[node].real for node in WAKE_NODES}


def run(name, draw):
    """Call draw and turn a missing or unreadable input into a message and exit status 1."""
    try:
        path = draw()
    except (PlotError, MeasureError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print(f"{name}: wrote {path}")
    return 0


def finish_axis(axis, xlabel, title=None):
    if title:
        axis.set_title(title, fontsize=9)
    axis.set_xlabel(xlabel, fontsize=8)
    axis.tick_params(labelsize=8)
    axis.grid(True, alpha=0.4)


def save(figure, options, name):
    path = options.output or ROOT / "doc" / name
    figure.savefig(path)
    return path
