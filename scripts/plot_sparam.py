"""S21, S11 and noise figure from 1 to 5 GHz at the five corners, drawn into doc/sparam.png.

Reads the stability bench's Touchstone file (stability.s2p) and the noise bench's wide sweep
(noise_spectrum.txt) of the last `signoff run signoff/bosinvlna.toml`, in which lna_core is
extracted. Other folders holding BENCH/CORNER runs can be given instead, searched in order.

usage: python3 scripts/plot_sparam.py [--corner CORNER] [--output PNG] [FOLDER ...]
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf

from plotting import PlotError, arguments, corner_folder, finish_axis, limit, noise_spectrum, run, save

BAND = (2.40, 2.48)
SPAN = (1.0, 5.0)


def touchstone(folder):
    path = folder / "stability.s2p"
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise PlotError(f"{path}: not a readable Touchstone file ({error})") from None
    if network.nports != 2:
        raise PlotError(f"{path}: {network.nports} ports, expected 2")
    ghz = network.f / 1e9
    keep = (ghz >= SPAN[0]) & (ghz <= SPAN[1])
    if np.count_nonzero(keep) < 3:
        raise PlotError(f"{path}: fewer than three points between {SPAN[0]:g} and {SPAN[1]:g} GHz")
    return ghz[keep], network.s[keep, 1, 0], network.s[keep, 0, 0]


def draw(options):
    figure, (gain, match, noise) = plt.subplots(1, 3, figsize=(8, 3.2), dpi=100)
    for corner in options.corner:
        ghz, s21, s11 = touchstone(corner_folder(options.runs, "stability", corner))
        frequency, nf_db = noise_spectrum(corner_folder(options.runs, "noise", corner))
        gain.plot(ghz, 20 * np.log10(np.abs(s21)), label=corner)
        match.plot(ghz, 20 * np.log10(np.abs(s11)), label=corner)
        noise.plot(frequency / 1e9, nf_db, label=corner)

    gain.axhline(limit("s21_band", "min"), color="k", linewidth=0.8, linestyle="--")
    match.axhline(limit("s11_band", "max"), color="k", linewidth=0.8, linestyle="--")
    noise.axhline(limit("nf_band", "max"), color="k", linewidth=0.8, linestyle="--")
    noise.set_ylim(0, 12)
    for axis, title in ((gain, "S21 (dB)"), (match, "S11 (dB)"), (noise, "NF (dB)")):
        axis.axvspan(*BAND, color="0.88")
        axis.set_xlim(*SPAN)
        finish_axis(axis, "frequency (GHz)", title)
    gain.legend(fontsize=7)
    figure.suptitle("bosinvlna S21, S11 and noise figure, lna_core extracted (band shaded, limits dashed)", fontsize=9)
    figure.tight_layout()

    return save(figure, options, "sparam.png")


def main(argv=None):
    options = arguments("S21, S11 and noise figure at the corners", argv)
    return run("plot_sparam", lambda: draw(options))


if __name__ == "__main__":
    sys.exit(main())
