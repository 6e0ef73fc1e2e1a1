import sys
import warnings

import numpy as np
import skrf

from measure.post import MeasureError, figure_lines, run_post

SWEEP_HZ = (0.1e9, 20e9)
KNOBS = tuple(range(8))
TOUCHSTONE = "stability_knob{knob}.s2p"


def rollett_k(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def edwards_mu(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def read_network(path):
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise MeasureError(f"{path}: not a readable Touchstone file ({error})") from None
    if network.nports != 2:
        raise MeasureError(f"{path}: {network.nports} ports, expected 2")
    if not np.allclose(network.z0, 50.0):
        raise MeasureError(f"{path}: reference impedance is not 50 ohm")
    if not (np.all(np.isfinite(network.s)) and np.all(np.isfinite(network.f))):
        raise MeasureError(f"{path}: NaN or infinite value")
    return network


def least_over_sweep(network, sweep=SWEEP_HZ):
    frequency = network.f
    low, high = sweep
    if frequency.size < 2:
        raise MeasureError(f"{frequency.size} frequency points")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(
            f"sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz"
        )
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    s = network.s[inside]
    if np.any(s[:, 0, 1] * s[:, 1, 0] == 0):
        raise MeasureError("S12 S21 is zero, so k is undefined")

    k = rollett_k(s)
    mu = edwards_mu(s)
    return {
        "k_min": float(k.min()),
        "k_min_hz": float(frequency[inside][k.argmin()]),
        "mu_min": float(mu.min()),
        "mu_min_hz": float(frequency[inside][mu.argmin()]),
    }


def least_over_settings(settings):
    """settings maps each knob setting to its least_over_sweep figures."""
    if not settings:
        raise MeasureError("no knob setting was read")
    figures = {}
    for name in ("k_min", "mu_min"):
        value, knob = min((least[name], knob) for knob, least in settings.items())
        figures[name] = value
        figures[f"{name}_hz"] = settings[knob][f"{name}_hz"]
        figures[f"{name}_knob"] = knob
    for knob, least in settings.items():
        for name in ("k_min", "mu_min"):
            figures[f"{name}_knob{knob}"] = least[name]
            figures[f"{name}_knob{knob}_hz"] = least[f"{name}_hz"]
    return figures


def measure(directory):
    settings = {knob: least_over_sweep(read_network(directory / TOUCHSTONE.format(knob=knob))) for knob in KNOBS}
    return figure_lines(least_over_settings(settings))


def main(argv=None):
    return run_post("stability", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
