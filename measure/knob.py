import math
import sys
from pathlib import Path

import numpy as np

from measure.compression import nmos_sizes, plateaus
from measure.post import MeasureError, figure_lines, read_table, run_post
from measure.spectrum import available_dbm

FREQUENCY = 2.44e9
SWITCHES = (0, 1, 2)
NODES = {switch: (f"node{switch}2", f"node{switch}3") for switch in SWITCHES}
COLUMNS = (
    ["time", "envelope"]
    + [f"gate{switch}" for switch in SWITCHES]
    + [node for switch in SWITCHES for node in NODES[switch]]
    + [f"switch{switch}_id" for switch in SWITCHES]
)
# the last setting turns every switch on
SETTINGS = tuple(range(2 ** len(SWITCHES) - 1))
DECK = Path("bench/knob.sp")
CELL = Path("netlist/lna_gain_switch.spice")

# step plan of the deck
LOWEST_DBM = -45.0
TOP_DBM = 0.0
STEP_DB = 1.0
STEP_PERIODS = 16
LEVEL_SLACK_DB = 0.01
PERIOD_SLACK = 0.1

SWING_LEVEL_DBM = -32.0

# A switch conducts once its peak channel current passes 1 uA. That is about 6% of the
# 16 uA which its two 49 kohm holds carry with both channel nodes 0.4 V below vss, where
# the nodes clip at tt.
CONDUCTS_A = 1e-6
LEAST_CURRENT_A = 1e-18

# the holds keep the channel nodes at vss in the operating point, and the knob pins
# sit at vss or at the supply
BIAS_SLACK_V = 0.01
GATE_OFF_V = 0.1
GATE_ON_V = 1.0


def off_switches(setting):
    return [switch for switch in SWITCHES if not (setting >> switch) & 1]


def step_plan(table):
    """(planned dBm, start, stop) of every step, after its measured level and length are
    checked against the plan."""
    time = table["time"]
    envelope = table["envelope"]
    count = round((TOP_DBM - LOWEST_DBM) / STEP_DB) + 1
    expected = LOWEST_DBM + STEP_DB * np.arange(count)

    steps = []
    for start, stop in plateaus(time, envelope):
        middle = envelope[np.searchsorted(time, 0.5 * (start + stop))]
        if not middle > 0:
            raise MeasureError(f"envelope is {middle:g} V in the step at {1e9 * start:.3f} ns")
        steps.append((available_dbm(middle), start, stop))

    if len(steps) != count:
        raise MeasureError(f"{len(steps)} steps found, the plan has {count}")
    for (level, start, stop), planned in zip(steps, expected):
        if abs(level - planned) > LEVEL_SLACK_DB:
            raise MeasureError(f"step at {1e9 * start:.3f} ns is {level:.3f} dBm, the plan has {planned:.1f} dBm")
        periods = (stop - start) * FREQUENCY
        if abs(periods - STEP_PERIODS) > PERIOD_SLACK:
            raise MeasureError(f"step at {level:.1f} dBm lasts {periods:.2f} periods, the plan has {STEP_PERIODS}")
    return [(planned, start, stop) for planned, (_, start, stop) in zip(expected, steps)]


def step_extreme(table, column, start, stop, pick):
    inside = (table["time"] >= start) & (table["time"] <= stop)
    return float(pick(table[column][inside]))


def onset(levels, peaks):
    """Level where the peak current first passes CONDUCTS_A, interpolated in log current
    between steps, and whether it stays below up to the top step (then the top level)."""
    levels = np.asarray(levels, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    above = np.flatnonzero(peaks > CONDUCTS_A)
    if above.size == 0:
        return levels[-1], 1
    k = above[0]
    if k == 0:
        raise MeasureError(
            f"{1e6 * peaks[0]:.3g} uA already at the lowest step, {levels[0]:.1f} dBm, "
            f"above the {1e6 * CONDUCTS_A:g} uA threshold"
        )
    low, high = np.log10(np.maximum(peaks[k - 1 : k + 1], LEAST_CURRENT_A))
    fraction = (math.log10(CONDUCTS_A) - low) / (high - low)
    return levels[k - 1] + fraction * (levels[k] - levels[k - 1]), 0


def check_bias(table, setting):
    for switch in off_switches(setting):
        for node in NODES[switch]:
            if abs(table[node][0]) > BIAS_SLACK_V:
                raise MeasureError(
                    f"knob {setting}: {node} sits at {1e3 * table[node][0]:.1f} mV in the operating point, not at vss"
                )


def check_gates(table, setting):
    for switch in SWITCHES:
        gate = table[f"gate{switch}"]
        if (setting >> switch) & 1:
            if not np.min(gate) > GATE_ON_V:
                raise MeasureError(f"knob {setting}: switch {switch} should be on, its gate falls to {np.min(gate):.3f} V")
        elif not np.max(np.abs(gate)) < GATE_OFF_V:
            raise MeasureError(f"knob {setting}: switch {switch} should be off, its gate reaches {np.max(np.abs(gate)):.3f} V")


def setting_figures(table, setting):
    steps = step_plan(table)
    check_bias(table, setting)
    check_gates(table, setting)
    levels = [level for level, _, _ in steps]
    swing_step = steps[int(np.argmin(np.abs(np.asarray(levels) - SWING_LEVEL_DBM)))]

    figures = {}
    for switch in off_switches(setting):
        name = f"knob{setting}_switch{switch}"
        column = f"switch{switch}_id"
        peaks = [step_extreme(table, column, start, stop, lambda value: np.max(np.abs(value))) for _, start, stop in steps]
        figures[f"{name}_conducts_dbm"], figures[f"{name}_beyond_top"] = onset(levels, peaks)
        figures[f"{name}_node_min_mv_at_m32"] = 1e3 * min(
            step_extreme(table, node, swing_step[1], swing_step[2], np.min) for node in NODES[switch]
        )
        figures[f"{name}_peak_ua_at_m32"] = 1e6 * step_extreme(
            table, column, swing_step[1], swing_step[2], lambda value: np.max(np.abs(value))
        )
    return figures


def replica_wiring(deck_text, cell_text, switch):
    """The deck's replica must be sized as the switch and held at its own gate, drain and source."""
    lines = {line.split()[0].lower(): line.split() for line in deck_text.splitlines() if line.strip()}
    cell = [line.split() for line in cell_text.splitlines() if line.lower().startswith(f"xsw{switch} ")]
    replica = lines.get(f"xreplica{switch}")
    if len(cell) != 1 or replica is None:
        raise MeasureError(f"switch {switch}: expected one xsw{switch} in the cell and one xreplica{switch} in the deck")
    drain, gate, source = cell[0][1:4]

    sizes, wanted = nmos_sizes(" ".join(replica)), nmos_sizes(" ".join(cell[0]))
    if sizes.keys() != wanted.keys() or not all(math.isclose(sizes[key], wanted[key], rel_tol=1e-9) for key in wanted):
        raise MeasureError(f"xreplica{switch} ({' '.join(replica)}) is not sized as xsw{switch} ({' '.join(cell[0])})")
    probes = {"erd": f"xfix.xdut.xstep.{drain}", "erg": f"xfix.{gate}", "ers": f"xfix.xdut.xstep.{source}"}
    for terminal, (prefix, node) in enumerate(probes.items()):
        source_line = lines.get(f"{prefix}{switch}")
        if source_line is None or source_line[3:6] != [node, "0", "1"] or replica[1 + terminal] != source_line[1]:
            raise MeasureError(f"xreplica{switch} is not held at {node} through {prefix}{switch}")


def measure(directory):
    deck_text, cell_text = DECK.read_text(), CELL.read_text()
    switches = [line for line in cell_text.splitlines() if "sg13_lv_nmos" in line.split()]
    if len(switches) != len(SWITCHES):
        raise MeasureError(f"{CELL} has {len(switches)} switches, the deck reads {len(SWITCHES)}")
    for switch in SWITCHES:
        replica_wiring(deck_text, cell_text, switch)
    figures = {}
    for setting in SETTINGS:
        figures.update(setting_figures(read_table(directory / f"knob{setting}.dat", COLUMNS), setting))
    return figure_lines(figures)


def main(argv=None):
    return run_post("knob", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
