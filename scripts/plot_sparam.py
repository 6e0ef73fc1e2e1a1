"""S21 and S11 at the three corners, from the stability bench's Touchstone files of the last
signoff run, drawn into doc/sparam.png.

usage: python3 scripts/plot_sparam.py
"""
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf

CORNERS = ["tt", "ss_cold", "ff_hot"]
RUN = Path("build/signoff/bosinvlna/spec/stability")


def main():
    figure, (gain, match) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for corner in CORNERS:
        path = RUN / corner / "stability.s2p"
        if not path.is_file():
            raise SystemExit(f"plot_sparam: {path} missing, run make signoff first")
        network = skrf.Network(str(path))
        ghz = network.f / 1e9
        keep = (ghz >= 1) & (ghz <= 5)
        gain.plot(ghz[keep], 20 * np.log10(abs(network.s[keep, 1, 0])), label=corner)
        match.plot(ghz[keep], 20 * np.log10(abs(network.s[keep, 0, 0])), label=corner)
    for axis, title in ((gain, "S21 (dB)"), (match, "S11 (dB)")):
        axis.axvspan(2.40, 2.48, color="0.9")
        axis.set_xlabel("frequency (GHz)")
        axis.set_title(title)
        axis.grid(True, alpha=0.4)
    gain.axhline(7, color="k", linewidth=0.8, linestyle="--")
    match.axhline(-7, color="k", linewidth=0.8, linestyle="--")
    gain.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig("doc/sparam.png")


if __name__ == "__main__":
    main()
