import cmath
import math

import numpy as np
import pytest

from measure.spectrum import available_dbm, load_dbm, tone_phasor, window_mean

FREQUENCY = 2.44e9


def uneven_time(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.0, int(2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def test_sine_gives_its_phasor():
    time = uneven_time(20e-9, 10e-12)
    value = 0.3 + 0.02 * np.cos(2 * np.pi * FREQUENCY * time + 0.7)
    phasor = tone_phasor(time, value, FREQUENCY, 5e-9, 19.9e-9)
    assert abs(phasor) == pytest.approx(0.02, rel=1e-4)
    assert cmath.phase(phasor) == pytest.approx(0.7, abs=1e-3)


def test_sine_phase_is_referred_to_time_zero():
    time = uneven_time(20e-9, 10e-12)
    value = 1e-3 * np.sin(2 * np.pi * FREQUENCY * time)
    phasor = tone_phasor(time, value, FREQUENCY, 10e-9, 20e-9)
    assert phasor.real == pytest.approx(0.0, abs=1e-7)
    assert phasor.imag == pytest.approx(-1e-3, rel=1e-4)


def test_two_tones_on_one_grid_are_separated():
    time = uneven_time(230e-9, 12e-12)
    value = 1e-3 * np.cos(2 * np.pi * 2.435e9 * time) + 3e-6 * np.cos(2 * np.pi * 2.425e9 * time)
    window = (30e-9, 230e-9)
    assert abs(tone_phasor(time, value, 2.425e9, *window)) == pytest.approx(3e-6, rel=2e-3)
    assert abs(tone_phasor(time, value, 2.435e9, *window)) == pytest.approx(1e-3, rel=1e-4)
    assert abs(tone_phasor(time, value, 2.44e9, *window)) < 1e-8


def test_repeated_time_points_are_accepted():
    time = np.linspace(0, 10e-9, 2001)
    time = np.sort(np.concatenate([time, time[::100]]))
    value = 0.5 * np.cos(2 * np.pi * FREQUENCY * time)
    assert abs(tone_phasor(time, value, FREQUENCY, 2e-9, 10e-9)) == pytest.approx(0.5, rel=1e-4)


def test_window_shorter_than_a_period_fails():
    time = np.linspace(0, 10e-9, 2001)
    with pytest.raises(ValueError):
        tone_phasor(time, np.cos(2 * np.pi * FREQUENCY * time), FREQUENCY, 5e-9, 5.3e-9)


def test_too_few_samples_fail():
    time = np.linspace(0, 10e-9, 60)
    with pytest.raises(ValueError):
        tone_phasor(time, np.cos(2 * np.pi * FREQUENCY * time), FREQUENCY, 1e-9, 10e-9)


def test_window_outside_data_fails():
    time = np.linspace(0, 10e-9, 2001)
    with pytest.raises(ValueError):
        tone_phasor(time, np.cos(2 * np.pi * FREQUENCY * time), FREQUENCY, 5e-9, 12e-9)


def test_nan_fails():
    time = np.linspace(0, 10e-9, 2001)
    value = np.cos(2 * np.pi * FREQUENCY * time)
    value[1500] = np.nan
    with pytest.raises(ValueError):
        tone_phasor(time, value, FREQUENCY, 1e-9, 10e-9)


def test_window_mean():
    time = np.linspace(0, 10e-9, 4001)
    value = 0.25 + 0.1 * np.cos(2 * np.pi * FREQUENCY * time)
    assert window_mean(time, value, 0, 10e-9) == pytest.approx(0.25, abs=1e-3)


def test_window_mean_takes_a_window_that_ends_on_the_last_sample_within_rounding():
    time = np.linspace(0, 10e-9, 4001) * (1 - 1e-12)
    value = np.full_like(time, 0.3)
    value[:2000] = 0.1
    assert window_mean(time, value, 5e-9, 10e-9) == pytest.approx(0.3, abs=2e-3)
    assert window_mean(time, value, 0, 5e-9) == pytest.approx(0.1, abs=2e-3)


def test_window_mean_outside_the_data_fails():
    time = np.linspace(0, 10e-9, 4001)
    value = np.zeros_like(time)
    for start, stop in ((0, 10.1e-9), (-0.1e-9, 5e-9), (5e-9, 5e-9)):
        with pytest.raises(ValueError):
            window_mean(time, value, start, stop)


def test_power_of_a_50_ohm_port():
    # 0 dBm available from 632 mV peak emf, delivered as 316 mV peak into the load
    emf = math.sqrt(8 * 50 * 1e-3)
    assert available_dbm(emf) == pytest.approx(0.0, abs=1e-9)
    assert load_dbm(emf / 2) == pytest.approx(0.0, abs=1e-9)
    assert available_dbm(emf / 10) == pytest.approx(-20.0, abs=1e-9)
