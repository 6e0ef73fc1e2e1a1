import math
import sys
from pathlib import Path

import numpy as np

from measure.post import MeasureError, figure_lines, read_table, run_post
from measure.spectrum import tone_phasor

RELEASE = 50e-9
TONE_START = 600e-9
TONE_WINDOW = (620e-9, 700e-9)
FREQUENCY = 2.44e9
BAND = 0.1

NODES = [
    "sbi1_in",
    "sbi1_out",
    "inv_out",
    "sbi2_out",
    "sf_gate",
    "sf_source",
    "vdd_sw",
    "mixer_gate",
]
TRAN_COLUMNS = ["time", *NODES, "supply_v", "supply_i", "source_v", "load_v"]


# one error for the reader and the measurement
WakeError = MeasureError


def settle_time(time, value, final, start, stop, band=BAND):
    """Seconds after start until value stays within band * |final| of final, up to stop."""
    if not math.isfinite(final) or abs(final) < 1e-3:
        raise WakeError(f"final value {final} gives no usable band")
    keep = (time >= start) & (time <= stop)
    t = time[keep]
    if t.size < 2:
        raise WakeError(f"fewer than two samples between {start:g} and {stop:g} s")

    excess = np.abs(value[keep] - final) - band * abs(final)
    outside = excess > 0
    if outside[-1]:
        raise WakeError(f"outside its band at {t[-1]:g} s")
    if not outside.any():
        return 0.0

    # interpolate the last exit from the band
    k = np.flatnonzero(outside)[-1]
    crossing = t[k] + (t[k + 1] - t[k]) * excess[k] / (excess[k] - excess[k + 1])
    return float(crossing - start)


def worst(times):
    name = max(times, key=times.get)
    return name, times[name]


def mean_power(time, voltage, current, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2 or time[keep][-1] <= time[keep][0]:
        raise WakeError(f"no settled tone-free window between {start:g} and {stop:g} s")
    t = time[keep]
    power = voltage[keep] * current[keep]
    return float(np.trapezoid(power, t) / (t[-1] - t[0]))


def transducer_gain_db(load_phasor, source_phasor):
    """Load power over the power available from an emf behind the same resistance."""
    if not abs(source_phasor) > 0:
        raise WakeError("no source tone found")
    if not abs(load_phasor) > 0:
        raise WakeError("no load tone found")
    return 20 * math.log10(2 * abs(load_phasor) / abs(source_phasor))


def measure(folder):
    folder = Path(folder)
    final = read_table(folder / "wake_op.txt", NODES, least_rows=1)
    tran = read_table(folder / "wake_tran.txt", TRAN_COLUMNS)
    time = tran["time"]
    if np.any(np.diff(time) < 0):
        raise WakeError("wake_tran.txt: time runs backwards")
    if time[0] > RELEASE or time[-1] < TONE_WINDOW[1] * (1 - 1e-6):
        raise WakeError(f"wake_tran.txt: covers {time[0]:g} to {time[-1]:g} s only")

    figures = {}
    settle = {}
    for node in NODES:
        try:
            settle[node] = settle_time(time, tran[node], float(final[node][0]), RELEASE, TONE_START)
        except WakeError as error:
            raise WakeError(f"{node} never settles before the tone: {error}") from None
        figures[f"settle_{node}_ns"] = settle[node] * 1e9
    _, slowest = worst(settle)
    figures["settle_ns"] = slowest * 1e9

    power = mean_power(time, tran["supply_v"], tran["supply_i"], RELEASE + slowest, TONE_START)
    figures["power_mw"] = power * 1e3

    load = tone_phasor(time, tran["load_v"], FREQUENCY, *TONE_WINDOW)
    source = tone_phasor(time, tran["source_v"], FREQUENCY, *TONE_WINDOW)
    figures["gain_db"] = transducer_gain_db(load, source)

    figures["mixer_gate_v"] = float(final["mixer_gate"][0])
    return figures


def main(argv=None):
    return run_post("wake", lambda folder: figure_lines(measure(folder)), sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
