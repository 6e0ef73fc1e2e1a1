"""Stage bias voltages after the power-down release at 50 ns, one panel for each of the five
corners, drawn into doc/wake.png.

Reads the wake bench's wake_tran.txt of the last `signoff run signoff/bosinvlna.toml`, in which
lna_core is extracted. Other folders holding BENCH/CORNER runs can be given instead, searched in
order.

usage: python3 scripts/plot_wake.py [--corner CORNER] [--output PNG] [FOLDER ...]
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from plotting import RELEASE, WAKE_NODES, arguments, corner_folder, finish_axis, run, save, wake_traces

SHOWN_NS = (40, 140)


def draw(options):
    traces = {corner: wake_traces(corner_folder(options.runs, "wake", corner)) for corner in options.corner}
    figure, axes = plt.subplots(1, len(traces), figsize=(11, 3.2), dpi=100, sharey=True, squeeze=False)
    for axis, (corner, (time, nodes)) in zip(axes[0], traces.items()):
        shown = (time >= SHOWN_NS[0] * 1e-9) & (time <= SHOWN_NS[1] * 1e-9)
        for node in WAKE_NODES:
            axis.plot(time[shown] * 1e9, nodes[node][shown], linewidth=1, label=node)
        axis.axvline(RELEASE * 1e9, color="k", linewidth=0.8, linestyle="--")
        axis.set_xlim(*SHOWN_NS)
        finish_axis(axis, "time (ns)", corner)
    axes[0][0].set_ylabel("voltage (V)", fontsize=8)
    figure.legend(*axes[0][0].get_legend_handles_labels(), fontsize=7, loc="center right")
    figure.suptitle("bosinvlna wake-up of the stage biases, pd released at 50 ns, lna_core extracted", fontsize=9)
    figure.tight_layout(rect=(0, 0, 0.86, 1))

    return save(figure, options, "wake.png")


def main(argv=None):
    options = arguments("stage bias wake-up at the corners", argv)
    return run("plot_wake", lambda: draw(options))


if __name__ == "__main__":
    sys.exit(main())
