import math
import sys
from pathlib import Path

import numpy as np

from measure.post import MeasureError, figure_lines, read_table, run_post

LOOPS = ("fb1", "fb2")
KNOBS = tuple(range(8))
DECK = Path("bench/loop.sp")
CORE_SOURCE = (Path("netlist/bosinvlna.spice"), "bosinvlna", "lna_open")
FIXTURE_SOURCE = (Path("bench/fixture.inc"), "lna_fixture", "loop_fixture")
# the lines that differ between each source and its copy in the deck
OPENED = {
    "xcore rf_in in n_out sum in sum vdd_core vss vss lna_core": "xcore rf_in in n_out sum fb1 fb2 vdd_core vss vss lna_core",
    "xstep n_out sum knob0 knob1 knob2 vss lna_gain_switch": "xstep n_out fb2 knob0 knob1 knob2 vss lna_gain_switch",
    "xdut rf_in rf_out pd trim0 trim1 trim2 trim3 trim4 knob0 knob1 knob2 vdd vss bosinvlna":
        "xdut rf_in rf_out pd trim0 trim1 trim2 trim3 trim4 knob0 knob1 knob2 vdd vss in fb1 sum fb2 lna_open",
}


def loop_gain(forward, returned, probe_current):
    """Loop gain at a tie by Middlebrook's double injection, from one voltage and one current
    injection. forward and returned are the tie voltages on the driven and the returning side
    while the series source drives. probe_current flows into the returning side while a unit
    current is injected at the tie."""
    voltage_ratio = -returned / forward
    current_ratio = probe_current / (1 - probe_current)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """(margin in degrees, crossover in Hz) at the unity crossing of least margin, or None
    when |T| stays below 1 over the whole sweep."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not a rising sweep")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasureError("loop gain holds NaN, infinity or zero")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    if abs(phase[0]) > 90.0:
        raise MeasureError(f"loop gain starts at {phase[0]:.0f} deg, not as negative feedback")

    level = 20 * np.log10(np.abs(gain))
    if level[-1] > 0:
        raise MeasureError(f"loop gain is still {level[-1]:.1f} dB at {frequency[-1]:g} Hz")
    crossings = np.flatnonzero(np.sign(level[:-1]) != np.sign(level[1:]))
    if crossings.size == 0:
        return None

    margins = []
    for k in crossings:
        share = level[k] / (level[k] - level[k + 1])
        crossover = math.exp(math.log(frequency[k]) + share * math.log(frequency[k + 1] / frequency[k]))
        margins.append((180.0 + phase[k] + share * (phase[k + 1] - phase[k]), crossover))
    return min(margins)


def loop_figures(settings):
    """settings maps each knob setting to a map of loop name to (frequency, loop gain)."""
    if not settings:
        raise MeasureError("no knob setting was read")
    figures = {}
    notes = []
    margins = []
    for knob, sweeps in settings.items():
        crossed = 0
        for name, (frequency, gain) in sweeps.items():
            result = phase_margin(frequency, gain)
            figures[f"low_frequency_gain_{name}_knob{knob}_db"] = 20 * math.log10(abs(gain[0]))

            # a loop that never reaches unity gain has no margin, so it is named in a note and
            # left out of pm_min_deg. A setting in which neither loop crosses fails the run.
            if result is None:
                notes.append(f"{name} at knob {knob}: loop gain stays below unity over the sweep, so it has no phase margin")
                continue
            margin, crossover = result
            figures[f"pm_{name}_knob{knob}_deg"] = margin
            figures[f"crossover_{name}_knob{knob}_hz"] = crossover
            margins.append((margin, knob))
            crossed += 1
        if not crossed:
            raise MeasureError(f"no loop crosses unity gain at knob {knob}, so its margin cannot be judged")

    least, knob = min(margins)
    return {"pm_min_deg": least, "pm_min_knob": knob, **figures}, notes


def subckt_body(text, name):
    body = None
    for line in text.lower().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == name:
            body = []
        elif body is not None and fields[0] == ".ends":
            return body
        elif body is not None:
            body.append(" ".join(fields))
    raise MeasureError(f"no complete subcircuit {name}")


def check_copy(source_text, source_name, copy_text, copy_name):
    """The deck's opened copy must match its source but for the tie lines."""
    expected = [OPENED.get(line, line) for line in subckt_body(source_text, source_name)]
    if not any(line in OPENED for line in subckt_body(source_text, source_name)):
        raise MeasureError(f"{source_name} no longer holds the line that the loop bench opens")
    copy = subckt_body(copy_text, copy_name)
    if sorted(expected) != sorted(copy):
        differ = sorted(set(expected) ^ set(copy))
        raise MeasureError(f"{copy_name} in {DECK} no longer matches {source_name}: {differ}")


def read_loop(directory, knob, name):
    stem = f"loop_knob{knob}_{name}"
    voltage = read_table(directory / f"{stem}_voltage.dat", ["frequency", "forward", "returned"])
    current = read_table(directory / f"{stem}_current.dat", ["frequency", "probe_current"])
    frequency = voltage["frequency"].real
    if not np.array_equal(frequency, current["frequency"].real):
        raise MeasureError(f"{name} at knob {knob}: the two injection sweeps differ in frequency")
    return frequency, loop_gain(voltage["forward"], voltage["returned"], current["probe_current"])


def measure(directory):
    deck = DECK.read_text()
    for path, source_name, copy_name in (CORE_SOURCE, FIXTURE_SOURCE):
        check_copy(path.read_text(), source_name, deck, copy_name)
    settings = {knob: {name: read_loop(directory, knob, name) for name in LOOPS} for knob in KNOBS}
    figures, notes = loop_figures(settings)
    return notes + figure_lines(figures)


def main(argv=None):
    return run_post("loop", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
