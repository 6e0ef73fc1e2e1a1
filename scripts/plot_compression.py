"""Output power and gain against available input power at 2.44 GHz, at the five corners,
drawn into doc/compression.png with the 1 dB compression point of each corner marked.

Reads the compression bench's compression.dat of the last `signoff run signoff/bosinvlna.toml`,
in which lna_core is extracted. Other folders holding BENCH/CORNER runs can be given instead,
searched in order. --model draws a curve of pin_dbm pout_dbm rows dashed over the runs.

usage: python3 scripts/plot_compression.py [--corner CORNER] [--model FILE] [--output PNG] [FOLDER ...]
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from plotting import arguments, corner_folder, finish_axis, model_curve, run, save, transfer_curve


def draw(options):
    model = model_curve(options.model) if options.model else None
    figure, (power, gain) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for corner in options.corner:
        pin, pout, one_db = transfer_curve(corner_folder(options.runs, "compression", corner))
        label = corner if one_db is None else f"{corner}, 1 dB at {one_db:.1f} dBm"
        line, = power.plot(pin, pout, label=label)
        gain.plot(pin, pout - pin, color=line.get_color())
        if one_db is not None:
            at_pin = np.interp(one_db, pin, pout)
            power.plot(one_db, at_pin, "o", color=line.get_color(), markersize=4)
            gain.plot(one_db, at_pin - one_db, "o", color=line.get_color(), markersize=4)
    if model is not None:
        power.plot(*model, color="k", linestyle="--", linewidth=1, label="model")
        gain.plot(model[0], model[1] - model[0], color="k", linestyle="--", linewidth=1)

    power.set_ylabel("output power (dBm)", fontsize=8)
    gain.set_ylabel("transducer gain (dB)", fontsize=8)
    for axis in (power, gain):
        finish_axis(axis, "available input power (dBm)")
    power.legend(fontsize=7, loc="lower right")
    figure.suptitle("bosinvlna compression at 2.44 GHz, lna_core extracted (dots: input 1 dB compression points)",
                    fontsize=9)
    figure.tight_layout()

    return save(figure, options, "compression.png")


def main(argv=None):
    options = arguments("output power against input power at the corners", argv, model=True)
    return run("plot_compression", lambda: draw(options))


if __name__ == "__main__":
    sys.exit(main())
