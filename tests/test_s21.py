import numpy as np
import pytest

from whipcord.s21 import pulse_error, pulse_from_s21

TAU, WIDTH, EDGE = 200e-12, 500e-12, 60e-12
FREQS = np.arange(1, 4001) * 10e6
TIME = np.arange(0, 10e-9, 2e-12)


def rc_pulse(tau, time):
    """Half the response of 1/(1 + j w tau) to the trapezoid, by integrating the RC low-pass in small steps."""
    source = np.interp(time, [0, EDGE, WIDTH, WIDTH + EDGE, 1], [0, 1, 1, 0, 0])
    out, y = [], 0.0
    step = time[1] - time[0]
    for value in source:
        y += (value - y) * (1 - np.exp(-step / tau))
        out.append(y)
    return 0.5 * np.array(out)


def test_rc_pulse_matches():
    s21 = 1 / (1 + 2j * np.pi * FREQS * TAU)
    assert pulse_error(FREQS, s21, WIDTH, EDGE, TIME, rc_pulse(TAU, TIME)) < 0.03


def test_factor_two_and_sign_and_delay_are_caught():
    s21 = 1 / (1 + 2j * np.pi * FREQS * TAU)
    pulse = rc_pulse(TAU, TIME)
    assert pulse_error(FREQS, 2 * s21, WIDTH, EDGE, TIME, pulse) > 0.5
    assert pulse_error(FREQS, -s21, WIDTH, EDGE, TIME, pulse) > 1.0
    delayed = s21 * np.exp(-2j * np.pi * FREQS * 100e-12)
    assert pulse_error(FREQS, delayed, WIDTH, EDGE, TIME, pulse) > 0.2
    assert pulse_error(FREQS, 1 / (1 + 2j * np.pi * FREQS * 2 * TAU), WIDTH, EDGE, TIME, pulse) > 0.1


def test_garbled_input_fails():
    s21 = 1 / (1 + 2j * np.pi * FREQS * TAU)
    with pytest.raises(ValueError):
        pulse_from_s21(FREQS[::-1], s21, WIDTH, EDGE, TIME)
    with pytest.raises(ValueError):
        pulse_from_s21(FREQS[:10], s21[:10], WIDTH, EDGE, TIME)
    with pytest.raises(ValueError):
        pulse_from_s21(FREQS, s21, WIDTH, EDGE, np.arange(0, 200e-9, 1e-9))
    with pytest.raises(ValueError):
        pulse_error(FREQS, s21, WIDTH, EDGE, TIME, np.zeros_like(TIME))
    bad = rc_pulse(TAU, TIME)
    bad[5] = np.nan
    with pytest.raises(ValueError):
        pulse_error(FREQS, s21, WIDTH, EDGE, TIME, bad)
