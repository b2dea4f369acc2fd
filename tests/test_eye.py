import numpy as np
import pytest

from whipcord.eye import eye, heights

UI = 500e-12


def waveform(levels, amplitudes, rise=100e-12):
    """Piecewise-linear PAM4 with symbol k centred at (k + 0.5) UI, linear transitions of the given length."""
    times, volts = [], []
    for k, level in enumerate(levels):
        value = amplitudes[level]
        times += [k * UI + rise / 2, (k + 1) * UI - rise / 2]
        volts += [value, value]
    return np.array(times), np.array(volts)


def test_known_eye_height_and_width():
    rng = np.random.default_rng(1)
    levels = np.concatenate([[0, 1, 2, 3, 3, 2, 1, 0], rng.integers(0, 4, 60)])
    amplitudes = {0: -0.24, 1: -0.08, 2: 0.08, 3: 0.24}
    time, volt = waveform(levels, amplitudes)
    instants = (np.arange(len(levels)) + 0.5) * UI
    height, width, each_height, each_width = eye(time, volt, instants[1:-1], levels[1:-1])
    assert height == pytest.approx(0.16, abs=1e-9)
    # flat for 200 ps either side; the middle eye then closes where a +1 falling to -3 meets a -1 rising
    # to +3, 25 ps into the 100 ps edge (0.16 V apart, closing at 0.64 V per 100 ps): 2 * 225 ps
    assert width == pytest.approx(450e-12, abs=3e-12)


def test_smallest_eye_is_chosen_in_either_order():
    levels = np.array([0, 1, 2, 3, 2, 1, 0, 3, 0, 2, 1, 3] * 3)
    instants = (np.arange(len(levels)) + 0.5) * UI
    for amplitudes, expected in (({0: -0.3, 1: -0.1, 2: 0.02, 3: 0.3}, 0.12), ({0: -0.3, 1: -0.02, 2: 0.1, 3: 0.3}, 0.12)):
        time, volt = waveform(levels, amplitudes)
        each = heights(time, volt, instants[1:-1], levels[1:-1])
        assert min(each) == pytest.approx(expected, abs=1e-9)
        assert eye(time, volt, instants[1:-1], levels[1:-1])[0] == pytest.approx(expected, abs=1e-9)


def test_swapped_levels_close_the_eye():
    levels = np.array([0, 1, 2, 3, 1, 0, 2, 3] * 4)
    time, volt = waveform(levels, {0: -0.24, 1: -0.08, 2: 0.08, 3: 0.24})
    instants = (np.arange(len(levels)) + 0.5) * UI
    height, width, _, _ = eye(time, -volt, instants[1:-1], levels[1:-1])
    assert height < 0 and width == 0


def test_isi_halves_the_eye():
    levels = np.array([0, 1, 2, 3, 0, 3, 1, 2, 2, 1] * 4)
    time, volt = waveform(levels, {0: -0.24, 1: -0.08, 2: 0.08, 3: 0.24})
    volt = volt + 0.04 * np.interp(time - UI, time, volt) / 0.24  # a post-cursor of 1/6
    instants = (np.arange(len(levels)) + 0.5) * UI
    height = eye(time, volt, instants[2:-2], levels[2:-2])[0]
    assert height == pytest.approx(0.16 - 2 * 0.04, abs=1e-6)


def test_bad_input_fails():
    time, volt = waveform([0, 1, 2, 3], {0: -0.2, 1: -0.1, 2: 0.1, 3: 0.2})
    instants = (np.arange(4) + 0.5) * UI
    with pytest.raises(ValueError):
        heights(time, volt, instants, [0, 1, 2])
    with pytest.raises(ValueError):
        heights(time, volt, instants + 10 * UI, [0, 1, 2, 3])
    with pytest.raises(ValueError):
        heights(time, volt, instants, [0, 1, 2, 5])
    with pytest.raises(ValueError):
        heights(time, volt, instants, [0, 0, 0, 0])
    bad = volt.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError):
        heights(time, bad, instants, [0, 1, 2, 3])
