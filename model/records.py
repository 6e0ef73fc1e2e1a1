import sys
from pathlib import Path

import numpy as np

from measure.post import MeasureError, figure_lines, run_post
from model import benches, cascade
from model.__main__ import FREQUENCY as CENTER
from model.__main__ import environment, mismatch_db, rule_figures, stages

FREQUENCIES = [2.40e9, 2.42e9, 2.44e9, 2.46e9, 2.48e9]

# lna input from -50 to -14 dBm, each block driven at the same levels
# shifted by the small-signal gain before it, and three steps further, because a
# block ahead of it can expand the signal (sbi1 does at ss_cold)
LEVELS = (-50.0, 2.0, 19)
EXTRA_STEPS = 3
COMPRESSING = ("sbi1", "cherry_hooper", "follower")


def at_frequency(circuit, frequency, header, folder, temperature, reference, operating):
    chain = stages(circuit, frequency, header, folder, temperature, reference, operating)
    curves, before = {}, 0.0
    for number, (stage, measured, _) in enumerate(chain):
        if stage.name in COMPRESSING:
            levels = (LEVELS[0] + before, LEVELS[1], LEVELS[2] + EXTRA_STEPS)
            power, compression = benches.measure_compression(
                circuit, number, measured.source, frequency, levels, header, folder / f"{stage.name}_compression", reference, operating
            )
            curves[stage.name] = (power, compression)
            stage.iip3_w = cascade.intercept_from_compression(power, compression)
        before += cascade.db(stage.gain)

    only = [stage for stage, _, _ in chain]
    pin = LEVELS[0] + LEVELS[1] * np.arange(LEVELS[2])
    gain = np.array([cascade.compressed_gain_db(only, curves, level) for level in pin])
    load = mismatch_db(chain[-1][1].output)
    intercept = cascade.input_referred(only, "iip3_w")
    if intercept is None:
        raise MeasureError(f"no block compresses enough at {frequency / 1e9:.2f} GHz to fit an intercept")
    ip1db = cascade.one_db_point(pin, gain)
    if ip1db is None:
        raise MeasureError(f"1 dB point above {pin[-1]:.0f} dBm at {frequency / 1e9:.2f} GHz")
    return {
        "s21_db": gain[0] + load,
        "nf_db": cascade.db(cascade.friis(only)),
        "ip1db_dbm": ip1db,
        "iip3_dbm": cascade.dbm(intercept),
    }, pin, gain + load


def sweep(folder, header, cells, temperature, frequencies):
    circuit = benches.Circuit(Path.cwd(), cells)

    # the whole lna sets the readings, class, code and knob that every block deck must repeat
    whole = benches.measure_lna(circuit, CENTER, header, folder / "lna")
    rule, operating = whole.rule, whole.operating
    figures, curve = rule_figures(rule), []
    lines = [
        f"tester readings {rule.tester_i0_ua} and {rule.tester_i16_ua} uA, class {rule.cal_class},"
        f" rail code {rule.cal_code}, knob {rule.cal_knob}",
        "",
    ]
    lines.append(f"{'frequency_ghz':>14} {'s21_db':>8} {'nf_db':>8} {'ip1db_dbm':>10} {'iip3_dbm':>9}")
    for frequency in frequencies:
        tag = f"f{frequency / 1e6:.0f}"
        values, pin, gain = at_frequency(circuit, frequency, header, folder / tag, temperature, rule, operating)
        figures.update({f"{tag}_{name}": value for name, value in values.items()})
        lines.append(f"{frequency / 1e9:>14.2f} {values['s21_db']:>8.2f} {values['nf_db']:>8.2f} {values['ip1db_dbm']:>10.2f} {values['iip3_dbm']:>9.2f}")
        if frequency == CENTER:
            curve = ["", f"output power into 50 ohm at {CENTER / 1e9:.2f} GHz", f"{'pin_dbm':>8} {'pout_dbm':>9} {'gain_db':>8}"]
            curve += [f"{level:>8.1f} {level + value:>9.2f} {value:>8.2f}" for level, value in zip(pin, gain)]
    return figures, lines + curve


def measure(folder, frequencies):
    figures, lines = sweep(folder, *environment(), frequencies)
    printed = figure_lines(figures)
    (folder / "records.txt").write_text("\n".join(lines) + "\n")
    return printed


if __name__ == "__main__":
    chosen = [float(value) * 1e9 for value in sys.argv[1:]] or FREQUENCIES
    sys.exit(run_post("model.records", lambda folder: measure(folder, chosen), []))
