import sys

import numpy as np

from measure.post import MeasureError, figure_lines, read_table, run_post
from measure.spectrum import available_dbm, load_dbm, tone_phasor

TONES = (2.435e9, 2.445e9)
PRODUCTS = (2.425e9, 2.455e9)
# bins on the 5 MHz grid that no odd-order product near the band reaches
EMPTY = (2.43e9, 2.44e9, 2.45e9)
WINDOW = 200e-9
SETTLE = 50e-9
FLOOR_MARGIN_DB = 10.0
DATA = "twotone.dat"
COLUMNS = ["time", "source", "load"]


def intercept_figures(table, window=WINDOW, settle=SETTLE):
    time = table["time"]
    stop = time[-1]
    start = stop - window
    if start - time[0] < settle:
        raise MeasureError(f"record of {time[-1] - time[0]:g} s leaves under {settle:g} s to settle before the window")

    def output(frequency):
        return load_dbm(tone_phasor(time, table["load"], frequency, start, stop))

    pin = [available_dbm(tone_phasor(time, table["source"], frequency, start, stop)) for frequency in TONES]
    if abs(pin[0] - pin[1]) > 0.1:
        raise MeasureError(f"tones differ, {pin[0]:.2f} and {pin[1]:.2f} dBm")
    fundamental = [output(frequency) for frequency in TONES]
    product = [output(frequency) for frequency in PRODUCTS]
    floor = max(output(frequency) for frequency in EMPTY)
    if min(product) < floor + FLOOR_MARGIN_DB:
        raise MeasureError(
            f"third-order products ({min(product):.1f} dBm) are not {FLOOR_MARGIN_DB:g} dB above "
            f"the empty bins ({floor:.1f} dBm)"
        )

    tone_dbm = float(np.mean(pin))
    fundamental_dbm = float(np.mean(fundamental))
    product_dbm = float(np.mean(product))
    return {
        "tone_dbm": tone_dbm,
        "gain_db": fundamental_dbm - tone_dbm,
        "im3_dbc": product_dbm - fundamental_dbm,
        "floor_dbm": floor,
        "iip3_dbm": tone_dbm + (fundamental_dbm - product_dbm) / 2,
    }


def measure(directory):
    return figure_lines(intercept_figures(read_table(directory / DATA, COLUMNS)))


def main(argv=None):
    return run_post("twotone", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
