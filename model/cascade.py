import math
from dataclasses import dataclass

import numpy as np

T0 = 290.0


def db(ratio):
    return 10 * math.log10(ratio)


def ratio(value_db):
    return 10 ** (value_db / 10)


@dataclass
class Stage:
    """One block at the source impedance that the blocks before it present.
    gain is the available power gain and noise the noise factor, both as ratios.
    p1db_w and iip3_w are input-referred available powers in watts (None: linear)."""

    name: str
    gain: float
    noise: float
    p1db_w: float = None
    iip3_w: float = None


def attenuator_noise(loss, temperature):
    """Noise factor of a passive network of available loss L at ambient temperature T."""
    return 1 + (loss - 1) * temperature / T0


def friis(stages):
    """Noise factor of the cascade, F = F1 + (F2 - 1) / G1 + (F3 - 1) / (G1 G2) + ..."""
    total, gain = 0.0, 1.0
    for number, stage in enumerate(stages):
        total += stage.noise if number == 0 else (stage.noise - 1) / gain
        gain *= stage.gain
    return total


def gain(stages):
    return math.prod(stage.gain for stage in stages)


def input_referred(stages, attribute):
    """Cascade input power of the given kind, 1 / P = sum of G(before) / P(stage).
    Adding the inverses is exact for the intercept of coherent third-order terms
    and the usual estimate for the 1 dB point."""
    inverse, before = 0.0, 1.0
    for stage in stages:
        power = getattr(stage, attribute)
        if power is not None:
            inverse += before / power
        before *= stage.gain
    if inverse == 0:
        return None
    return 1 / inverse


def nf_error_db(model_db, transistor_db):
    """Distance of the model from the transistors, whichever side it falls on."""
    return abs(model_db - transistor_db)


def watts(dbm):
    return 1e-3 * 10 ** (dbm / 10)


def dbm(power):
    return 10 * math.log10(power / 1e-3)


def compressed_gain_db(stages, curves, pin_dbm):
    """Available gain of the cascade at one input power. Each block adds its small-signal
    gain and its compression at the power that reaches it; curves holds (input dBm,
    compression dB) by block name, and a block without one is linear."""
    power = pin_dbm
    for stage in stages:
        power += db(stage.gain)
        if stage.name in curves:
            levels, compression = curves[stage.name]
            if power - db(stage.gain) > levels[-1] + 0.1:
                raise ValueError(f"{stage.name}: {power - db(stage.gain):.1f} dBm is above its last level")
            power += float(np.interp(power - db(stage.gain), levels, compression))
    return power - pin_dbm


def one_db_point(pin_dbm, gain_db):
    """Input power where the gain first falls 1 dB below its value at the lowest input."""
    target = gain_db[0] - 1
    for index in range(1, len(pin_dbm)):
        if gain_db[index] <= target:
            fraction = (target - gain_db[index - 1]) / (gain_db[index] - gain_db[index - 1])
            return pin_dbm[index - 1] + fraction * (pin_dbm[index] - pin_dbm[index - 1])
    return None


# a cubic term alone gives an amplitude gain of 1 - P / P_IP3, so the
# intercept is fitted where the compression is small but well above noise
INTERCEPT_WINDOW_DB = (-0.6, -0.02)


def intercept_from_compression(pin_dbm, compression_db):
    """Input third-order intercept in watts from single-tone compression, None where
    the block compresses too little to fit."""
    low, high = INTERCEPT_WINDOW_DB
    compression_db = np.asarray(compression_db)
    keep = (compression_db > low) & (compression_db < high)
    if np.count_nonzero(keep) < 2:
        return None
    power = np.array([watts(value) for value in np.asarray(pin_dbm)[keep]])
    loss = 1 - 10 ** (compression_db[keep] / 20)
    slope = float(np.sum(power * loss) / np.sum(power * power))
    return 1 / slope if slope > 0 else None
