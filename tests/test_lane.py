import numpy as np
import pytest

from whipcord.lane import (code_bits, crossings, pulse_cursor, sampling_phase, symbols_from_words, threshold_codes,
                           tx_pwl, words, worst_eye)

TIME = np.arange(0, 12e-9, 1e-12)


def triangle(peak_time, height, half_width):
    return np.clip(height * (1 - np.abs(TIME - peak_time) / half_width), 0, None)


def test_tx_levels_and_edges():
    points = tx_pwl([3, -1], start=1e-9)
    expected = [(1e-9, 0.0), (1.06e-9, 0.4), (1.5e-9, 0.4), (1.56e-9, -0.4 / 3)]
    assert np.allclose(points[1:5], expected)


def test_pulse_cursor_finds_peak_and_neighbours():
    response = triangle(3e-9, 0.09, 600e-12)
    peak, delay, pre, post = pulse_cursor(TIME, response, launch=2e-9)
    assert peak == pytest.approx(0.09) and delay == pytest.approx(1e-9)
    assert pre == pytest.approx(0.09 * (1 - 500 / 600), rel=1e-3) and post == pytest.approx(pre, rel=1e-3)
    with pytest.raises(ValueError):
        pulse_cursor(TIME, -response, launch=2e-9)


def test_worst_eye_counts_both_sides():
    response = triangle(3e-9, 0.09, 600e-12)
    eye, cursor = worst_eye(TIME, response, 3e-9)
    assert cursor == pytest.approx(0.09)
    assert eye == pytest.approx(2 * 0.09 - 6 * 2 * 0.015, rel=1e-3)


def test_sampling_phase_prefers_the_flat_centre_over_a_sharp_peak():
    # a sharp early peak (0.067 at +-50 ps, eye 0.133) and a broad clean plateau later (eye 0.16)
    response = triangle(2.7e-9, 0.10, 150e-12) + np.where((TIME > 3.35e-9) & (TIME < 3.55e-9), 0.08, 0.0)
    delay, cursor, eye = sampling_phase(TIME, response, launch=2e-9)
    assert delay == pytest.approx(1.45e-9, abs=6e-12)
    assert cursor == pytest.approx(0.08) and eye == pytest.approx(0.16)
    with pytest.raises(ValueError):
        sampling_phase(TIME[:2000], response[:2000], launch=2e-9)


def test_threshold_codes_and_reach():
    chosen = threshold_codes(0.08, 0.004)
    assert [code for _, code, _ in chosen] == [24, 64, 104]
    assert chosen[0][2] == pytest.approx(0.254 - 0.16)
    with pytest.raises(ValueError):
        threshold_codes(0.14, 0.004)
    with pytest.raises(ValueError):
        threshold_codes(0.08, -0.004)
    assert code_bits(100) == [1, 1, 0, 0, 1, 0, 0]


def test_crossings_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    volts = np.array([0.0, 1.0, 0.0, 1.0])
    assert list(crossings(time, volts, 0.5)) == [0.5, 2.5]
    assert list(crossings(time, volts, 0.5, rising=False)) == [1.5]


def test_words_on_falling_edges_and_symbol_order():
    time = np.arange(0, 20e-9, 10e-12)
    clock = np.where((time % 4e-9) < 2e-9, 1.8, 0.0)
    bits = np.zeros((16, len(time)))
    bits[0] = np.where(time > 6e-9, 1.8, 0.0)  # d15 rises between the first and second falling edge
    bits[15] = 1.8
    sampled, instants = words(time, bits, clock, 0.9, after=1e-9)
    assert list(instants[:2]) == pytest.approx([2e-9, 6e-9], abs=1e-11)
    assert list(sampled[:, 0]) == [0, 0, 1, 1, 1] and all(sampled[:, 15] == 1)
    pairs = symbols_from_words(sampled)
    assert pairs.shape == (40, 2) and list(pairs[8]) == [0, 0] and list(pairs[7]) == [0, 1]
    with pytest.raises(ValueError):
        words(time, bits[:15], clock, 0.9)
    with pytest.raises(ValueError):
        words(time, bits, np.zeros_like(time), 0.9)


def _lane_bench():
    from tests.test_model import bench
    return bench()


def test_pulses_between_simulated_codes_are_linear_in_the_code():
    import numpy as np
    import pytest
    bench = _lane_bench()
    low, high = np.array([0.0, 80e-3, 10e-3]), np.array([0.0, 84e-3, 6e-3])
    pulses = bench.interpolated_pulses({12: low, 16: high}, [12, 13, 14, 15, 16])
    assert sorted(pulses) == [12, 13, 14, 15, 16]
    assert pulses[13] == pytest.approx([0.0, 81e-3, 9e-3])  # a quarter of the way, not half or the far end
    assert pulses[15] == pytest.approx([0.0, 83e-3, 7e-3])
    assert pulses[12] is not None and list(pulses[16]) == list(high)
    # the same whichever order the simulated codes come in
    again = bench.interpolated_pulses({16: high, 12: low}, [13])
    assert again[13] == pytest.approx(pulses[13])


def test_pulses_outside_the_simulated_span_fail():
    import numpy as np
    import pytest
    bench = _lane_bench()
    with pytest.raises(SystemExit):
        bench.interpolated_pulses({12: np.zeros(3), 16: np.ones(3)}, [17])
    with pytest.raises(SystemExit):
        bench.interpolated_pulses({12: np.zeros(3)}, [11, 12])
