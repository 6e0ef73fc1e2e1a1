import math

import numpy as np
from scipy.interpolate import CubicSpline

POINTS_PER_PERIOD = 64
LEAST_SAMPLES_PER_PERIOD = 8
LOAD_OHM = 50.0


def tone_phasor(time, value, frequency, start, stop):
    """Complex amplitude A of one tone, value = Re(A exp(j 2 pi f t)), over the
    last whole periods that fit in [start, stop]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("time or value holds NaN or infinity")
    if not (frequency > 0 and math.isfinite(frequency)):
        raise ValueError(f"frequency {frequency} is not positive")
    if not stop > start:
        raise ValueError(f"window [{start}, {stop}] is empty")

    # a rounding slack keeps an exact multiple of the period whole
    periods = math.floor((stop - start) * frequency + 1e-6)
    if periods < 1:
        raise ValueError(f"window of {stop - start:g} s is shorter than one period at {frequency:g} Hz")
    period = 1.0 / frequency
    begin = stop - periods * period
    slack = 1e-6 * period
    if time.size < 2 or time[0] > begin + slack or time[-1] < stop - slack:
        raise ValueError(f"data does not cover [{begin:g}, {stop:g}] s")

    time, value = distinct(time, value)
    inside = np.count_nonzero((time >= begin - slack) & (time <= stop + slack))
    if inside < LEAST_SAMPLES_PER_PERIOD * periods:
        raise ValueError(
            f"{inside} samples over {periods} periods, fewer than {LEAST_SAMPLES_PER_PERIOD} a period"
        )

    count = periods * POINTS_PER_PERIOD
    grid = begin + np.arange(count) * (periods * period / count)
    grid = np.clip(grid, time[0], time[-1])
    resampled = _spline(time, value, begin, stop)(grid)
    return 2.0 / count * np.sum(resampled * np.exp(-2j * np.pi * frequency * grid))


def window_mean(time, value, start, stop):
    time, value = distinct(np.asarray(time, dtype=float), np.asarray(value, dtype=float))
    if not stop > start:
        raise ValueError(f"window [{start}, {stop}] is empty")
    # the same rounding slack as tone_phasor, so a window may end on the last sample
    slack = 1e-6 * (stop - start)
    if time[0] > start + slack or time[-1] < stop - slack:
        raise ValueError(f"data does not cover [{start:g}, {stop:g}] s")
    grid = np.clip(np.linspace(start, stop, 4097), time[0], time[-1])
    return float(np.mean(_spline(time, value, start, stop)(grid)))


def distinct(time, *values):
    """Samples with the last of any repeated time point (breakpoints)."""
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    keep = np.append(np.diff(time) > 0, True)
    return (time[keep], *(value[keep] for value in values))


def _spline(time, value, start, stop):
    first = max(np.searchsorted(time, start, side="right") - 2, 0)
    last = min(np.searchsorted(time, stop, side="left") + 2, time.size)
    return CubicSpline(time[first:last], value[first:last])


def available_dbm(emf_amplitude, resistance=LOAD_OHM):
    return 10.0 * math.log10(abs(emf_amplitude) ** 2 / (8.0 * resistance) / 1e-3)


def load_dbm(amplitude, resistance=LOAD_OHM):
    return 10.0 * math.log10(abs(amplitude) ** 2 / (2.0 * resistance) / 1e-3)
