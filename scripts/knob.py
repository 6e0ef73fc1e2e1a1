"""Write the record of the off knob switches from the figures of make knob.

usage: python3 -m scripts.knob record STORE RECORD [FAILED_CORNER]

With FAILED_CORNER the record holds the corners run before it and says where the run stopped.
"""
import json
import math
import sys
from pathlib import Path

from measure.knob import CONDUCTS_A, LOWEST_DBM, SETTINGS, STEP_DB, STEP_PERIODS, TOP_DBM, off_switches

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ss_cold_hv"]
RULE = ["cal_code", "cal_knob"]
SWITCH_FIGURES = ["conducts_dbm", "beyond_top", "node_min_mv_at_m32", "peak_ua_at_m32"]


def figure(column, corner, name):
    value = column.get(f"knob.{name}")
    if value is None:
        raise SystemExit(f"knob: no {name} at {corner}")
    if not math.isfinite(value):
        raise SystemExit(f"knob: {name} at {corner} is {value}")
    return value


def whole_number(column, corner, name):
    value = figure(column, corner, name)
    if value != round(value):
        raise SystemExit(f"knob: {name} at {corner} is {value}, not a whole number")
    return int(round(value))


def rows(store, corners):
    """Rule and table rows of the corners, in their order."""
    if missing := [corner for corner in corners if corner not in store]:
        raise SystemExit(f"knob: no figures at {', '.join(missing)}")
    rule, table = [], []
    for corner in corners:
        column = store[corner]
        code, knob = (whole_number(column, corner, name) for name in RULE)
        rule.append(f"{corner} code {code} knob {knob}")
        for setting in SETTINGS:
            for switch in off_switches(setting):
                name = f"knob{setting}_switch{switch}"
                conducts, beyond, node, peak = (figure(column, corner, f"{name}_{part}") for part in SWITCH_FIGURES)
                if beyond not in (0, 1):
                    raise SystemExit(f"knob: {name}_beyond_top at {corner} is {beyond}")
                onset = f"above {conducts:.0f}" if beyond else f"{conducts:.1f}"
                table.append([corner, str(setting), "yes" if setting == knob else "", str(switch), onset, f"{node:.0f}", f"{peak:.3g}"])
    return rule, table


def record(store_path, record_path, failed=None):
    corners = CORNERS
    if failed is not None:
        if failed not in CORNERS:
            raise SystemExit(f"knob: {failed} is not one of {', '.join(CORNERS)}")
        corners = CORNERS[: CORNERS.index(failed)]
    store = json.loads(Path(store_path).read_text()) if corners else {}
    rule, table = rows(store, corners)
    header = ["corner", "knob", "in_use", "switch", "conducts_dbm", "node_min_mv_at_m32", "peak_ua_at_m32"]
    widths = [max(len(row[k]) for row in [header] + table) for k in range(len(header))]
    lines = [
        "off knob switches under a large tone, written by make knob (signoff sim calibration/knob.toml knob, "
        "lna_core extracted, the other blocks schematic) at the rule's code and knob: " + (", ".join(rule) or "none"),
        "",
        f"Every knob setting with an off switch is run at the rule's code with a 2.44 GHz tone stepped from "
        f"{LOWEST_DBM:.0f} to {TOP_DBM:.0f} dBm available in {STEP_DB:.0f} dB steps of {STEP_PERIODS} periods. "
        f"A switch conducts where the peak channel current of its replica first passes {1e6 * CONDUCTS_A:g} uA, "
        f"interpolated in log current between steps. 'above {TOP_DBM:.0f}' means it stays below that up to the top step. "
        "node_min_mv_at_m32 is the most negative of its two channel nodes at -32 dBm. "
        f"Knob {len(SETTINGS)} turns every switch on and has no off switch.",
        "",
    ]
    if failed is not None:
        lines[1:1] = ["", f"The run at {failed} failed, so the table holds only the corners before it."]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in [header] + table]
    Path(record_path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) in (4, 5) and sys.argv[1] == "record":
        record(*sys.argv[2:])
    else:
        raise SystemExit(__doc__)
