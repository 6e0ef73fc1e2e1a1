import sys

import numpy as np
from scipy.interpolate import CubicSpline

from measure.post import MeasureError, figure_lines, read_table, run_post
from measure.spectrum import available_dbm, distinct, load_dbm, tone_phasor, window_mean

FREQUENCY = 2.44e9
PERIOD = 1 / FREQUENCY
BITS = 5
COLUMNS = ["time", "source", "load", "vdd_core"] + [f"trim{bit}" for bit in range(BITS)]
ORDERS = ("low_first", "top_first")

# plan of the deck
EMF_DBM = -40.0
EDGE_PERIODS = 100
STOP_PERIODS = 800
SKEW = 0.5e-9
BEFORE_CODE = 15
AFTER_CODE = 16
PASSED_CODE = {"low_first": 0, "top_first": 31}

# windows and bands
BEFORE_PERIODS = 40
FINAL_PERIODS = 100
HOP = PERIOD / 4
SETTLE_DB = 0.1
SETTLED_DB = 0.01
LEVEL_SLACK_DB = 0.01
SKEW_SLACK = 0.1e-9
EDGE_SLACK = 1e-9
EDGE_MATCH = 1e-12
QUIET_V = 1e-9

# the tone must carry this share of the load's ac power in the before and final windows
TONE_SHARE = 0.9


def crossing(time, value, level):
    """Time of the one crossing of level, interpolated."""
    above = value > level
    places = np.flatnonzero(above[1:] != above[:-1])
    if places.size != 1:
        raise MeasureError(f"{places.size} crossings of {level:.3f} V, expected one")
    k = places[0]
    return float(time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k]))


def code_at(time, pins, moment, high):
    return sum(int(np.interp(moment, time, pin) > high / 2) << bit for bit, pin in enumerate(pins))


def check_edges(table, order):
    """Crossing times of the pins, once their order and skew and the codes before, between
    and after the edges are checked against the plan."""
    time, *pins = distinct(table["time"], *(table[f"trim{bit}"] for bit in range(BITS)))
    high = max(pins[bit][0] for bit in range(BITS))
    if not high > 0.5:
        raise MeasureError(f"{order}: no trim pin is high at the start ({high:.3f} V)")
    edges = []
    for bit in range(BITS):
        try:
            edges.append(crossing(time, pins[bit], high / 2))
        except MeasureError as error:
            raise MeasureError(f"{order}: trim{bit}: {error}") from None
    low, top = edges[:4], edges[4]
    if max(low) - min(low) > SKEW_SLACK:
        raise MeasureError(f"{order}: bits 0 to 3 cross {1e9 * (max(low) - min(low)):.3f} ns apart")

    skew = top - np.mean(low)
    wanted = SKEW if order == "low_first" else -SKEW
    if abs(skew - wanted) > SKEW_SLACK:
        raise MeasureError(f"{order}: bit 4 crosses {1e9 * skew:+.3f} ns after bits 0 to 3, the plan has {1e9 * wanted:+.3f} ns")
    first, planned = min(edges), EDGE_PERIODS * PERIOD
    if not planned <= first <= planned + EDGE_SLACK:
        raise MeasureError(f"{order}: first edge at {1e9 * first:.3f} ns, the plan has {1e9 * planned:.3f} ns")

    moments = {"before": planned, "between": 0.5 * (min(edges) + max(edges)), "after": time[-1]}
    wanted = {"before": BEFORE_CODE, "between": PASSED_CODE[order], "after": AFTER_CODE}
    for name, moment in moments.items():
        if (code := code_at(time, pins, moment, high)) != wanted[name]:
            raise MeasureError(f"{order}: code {code} {name} the edges, the plan has {wanted[name]}")
    return np.array(edges)


def tone_of(tone, quiet):
    """The tone run's load less the quiet run's, on the tone run's time points."""
    if not np.max(np.abs(quiet["source"])) <= QUIET_V:
        raise MeasureError(f"the quiet run has a source of {np.max(np.abs(quiet['source'])):g} V")
    time, load = distinct(tone["time"], tone["load"])
    quiet_time, quiet_load = distinct(quiet["time"], quiet["load"])
    if quiet_time[0] > time[0] or quiet_time[-1] < time[-1]:
        raise MeasureError("the quiet run does not cover the tone run")
    return time, load - CubicSpline(quiet_time, quiet_load)(time)


def gain_db(time, load, emf, start, stop):
    return load_dbm(tone_phasor(time, load, FREQUENCY, start, stop)) - available_dbm(emf)


def check_tone(time, load, start, stop, name):
    amplitude = abs(tone_phasor(time, load, FREQUENCY, start, stop))
    mean = window_mean(time, load, start, stop)
    power = window_mean(time, (load - mean) ** 2, start, stop)
    if not amplitude**2 / 2 >= TONE_SHARE * power:
        raise MeasureError(f"no tone at the load {name} the step: {amplitude:g} V peak, {np.sqrt(power):g} V rms")


def beyond(values, first, second):
    """Signed distance of the furthest value outside [first, second], or zero inside."""
    low, high = min(first, second), max(first, second)
    above, below = np.max(values) - high, low - np.min(values)
    if max(above, below) <= 0:
        return 0.0
    return float(above) if above >= below else -float(below)


def order_figures(tone, quiet, order):
    edges = check_edges(tone, order)
    if np.max(np.abs(check_edges(quiet, order) - edges)) > EDGE_MATCH:
        raise MeasureError(f"{order}: the pins of the quiet run do not cross with those of the tone run")
    edge = float(np.min(edges))
    time, load = tone_of(tone, quiet)
    stop = STOP_PERIODS * PERIOD
    if time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"{order}: the run stops at {1e9 * time[-1]:.3f} ns, the plan has {1e9 * stop:.3f} ns")

    before = (EDGE_PERIODS * PERIOD - BEFORE_PERIODS * PERIOD, EDGE_PERIODS * PERIOD)
    earlier = (before[0] - BEFORE_PERIODS * PERIOD, before[0])
    final = (stop - FINAL_PERIODS * PERIOD, stop)
    halves = ((final[0], final[0] + FINAL_PERIODS * PERIOD / 2), (final[0] + FINAL_PERIODS * PERIOD / 2, stop))

    emf = tone_phasor(time, tone["source"], FREQUENCY, *before)
    if abs(available_dbm(emf) - EMF_DBM) > LEVEL_SLACK_DB:
        raise MeasureError(f"{order}: {available_dbm(emf):.3f} dBm available, the plan has {EMF_DBM:.1f} dBm")
    check_tone(time, load, *before, "before")
    check_tone(time, load, *final, "after")

    gain_before = gain_db(time, load, emf, *before)
    if abs(gain_before - gain_db(time, load, emf, *earlier)) > SETTLED_DB:
        raise MeasureError(f"{order}: gain not settled to {SETTLED_DB} dB before the step")
    gain_after = gain_db(time, load, emf, *final)
    if abs(gain_db(time, load, emf, *halves[1]) - gain_db(time, load, emf, *halves[0])) > SETTLED_DB:
        raise MeasureError(f"{order}: gain not settled to {SETTLED_DB} dB in the last {FINAL_PERIODS} periods")

    # one-period windows that end after the first edge
    ends = edge + HOP * np.arange(1, int((stop - edge) / HOP) + 1)
    ends = ends[ends <= stop]
    windows = np.array([gain_db(time, load, emf, end - PERIOD, end) for end in ends])
    outside = np.flatnonzero(np.abs(windows - gain_after) > SETTLE_DB)
    settle = ends[outside[-1]] - edge if outside.size else 0.0
    if edge + settle > final[0]:
        raise MeasureError(f"{order}: gain not within {SETTLE_DB} dB of its final value before the last {FINAL_PERIODS} periods")

    vdd_time, vdd_core = distinct(tone["time"], tone["vdd_core"])
    vdd_before = window_mean(vdd_time, vdd_core, *before)
    vdd_after = window_mean(vdd_time, vdd_core, *final)
    return {
        f"{order}_gain_before_db": gain_before,
        f"{order}_gain_step_db": gain_after - gain_before,
        f"{order}_settle_ns": 1e9 * settle,
        f"{order}_excursion_db": beyond(windows, gain_before, gain_after),
        f"{order}_vdd_core_step_mv": 1e3 * (vdd_after - vdd_before),
        f"{order}_vdd_core_excursion_mv": 1e3 * beyond(vdd_core[vdd_time >= edge], vdd_before, vdd_after),
        f"{order}_kick_mv": 1e3 * np.max(np.abs(quiet["load"][quiet["time"] >= edge])),
    }


def largest(figures, name):
    """The value of either order that is furthest from zero, with its sign."""
    values = [figures[f"{order}_{name}"] for order in ORDERS]
    return max(values, key=abs)


def codestep_figures(tables):
    figures = {}
    for order in ORDERS:
        figures.update(order_figures(tables[order, "tone"], tables[order, "quiet"], order))
    for name in ("settle_ns", "excursion_db", "vdd_core_excursion_mv", "kick_mv"):
        figures[name] = largest(figures, name)
    return figures


def measure(directory):
    tables = {
        (order, run): read_table(directory / f"codestep_{order}_{run}.dat", COLUMNS)
        for order in ORDERS
        for run in ("tone", "quiet")
    }
    return figure_lines(codestep_figures(tables))


def main(argv=None):
    return run_post("codestep", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
