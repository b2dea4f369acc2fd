"""Known answers for the rotator's measurements (whipcord/rotator.py)."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from whipcord import rotator as m  # noqa: E402

P = 1e-9


def clock(delay, period=P, high=0.5, cycles=6, dt=1e-12, edge=40e-12):
    """A 1.8 V trapezoid clock rising at delay + k * period, sampled every dt."""
    t = np.arange(0, cycles * period, dt)
    phase = (t - delay) % period
    v = np.clip(phase / edge, 0, 1) * (phase < high * period)
    v = np.where(phase >= high * period, np.clip(1 - (phase - high * period) / edge, 0, 1), v)
    return t, 1.8 * v


def test_edges_rising_and_falling_are_not_swapped():
    t, v = clock(100e-12)
    up, down = m.edges(t, v, 0.9, True), m.edges(t, v, 0.9, False)
    assert up[0] == pytest.approx(120e-12, abs=1e-13)
    assert down[0] == pytest.approx(620e-12, abs=1e-13)


def test_delay_known_answer_and_factor_two():
    t, ref = clock(0.0)
    _, out = clock(250e-12)
    r, o = m.edges(t, ref, 0.9, True), m.edges(t, out, 0.9, True)
    assert m.delay_at(r, o, 2e-9, P) == pytest.approx(250.0, abs=0.1)
    _, out2 = clock(500e-12)
    assert m.delay_at(r, m.edges(t, out2, 0.9, True), 2e-9, P) == pytest.approx(500.0, abs=0.1)


def test_steps_with_the_wrap():
    delays = (37.0 + np.arange(128) * 1000 / 128) % 1000
    steps = m.cycle_steps(delays, 1000.0)
    assert steps.shape == (128,)
    assert np.allclose(steps, 7.8125)
    assert steps[127] == pytest.approx(7.8125)


def test_steps_find_a_large_wrap_step_and_a_backward_step():
    delays = np.arange(128) * 7.7
    delays[64] -= 10.0
    steps = m.cycle_steps(delays % 1000, 1000.0)
    assert steps[127] == pytest.approx(1000 - 127 * 7.7)
    assert steps.min() == pytest.approx(-2.3)
    assert steps[64] == pytest.approx(17.7)


def test_steps_reject_a_turn_that_is_not_one_period():
    with pytest.raises(ValueError):
        m.cycle_steps(np.arange(128) * 2.0, 1000.0)
    with pytest.raises(ValueError):
        m.cycle_steps(np.arange(127) * 7.8, 1000.0)
    with pytest.raises(ValueError):
        m.cycle_steps(np.full(128, np.nan), 1000.0)


def test_pulses_find_a_runt_in_either_level():
    t, v = clock(0.0, cycles=4)
    high, low = m.pulses(t, v, 0.9)
    assert high == pytest.approx(500.0, abs=0.5)
    assert low == pytest.approx(500.0, abs=0.5)
    runt = v.copy()
    runt[(t > 1.6e-9) & (t < 1.85e-9)] = 1.8     # a 250 ps high pulse in the low half
    high, low = m.pulses(t, runt, 0.9)
    assert high == pytest.approx(250.0, abs=2)
    assert low < 250.0


def test_duty_and_spacing():
    t, v = clock(0.0, high=0.45)
    lo, hi = m.duty(t, v, 0.9, 0.1e-9, 5.9e-9)
    assert lo == pytest.approx(45.0, abs=0.1) and hi == pytest.approx(45.0, abs=0.1)
    _, w = clock(500e-12)
    s = m.spacing(m.edges(t, v, 0.9, True), m.edges(t, w, 0.9, True), P)
    assert np.allclose(s, 500.0, atol=0.1)


def test_lock_time_and_a_loop_that_never_settles():
    times = np.arange(100) * 1e-9
    errors = np.where(times < 40e-9, 100.0, 1.0)
    assert m.lock_time(times, errors, 4.0, 30e-9) == pytest.approx(40e-9)
    with pytest.raises(ValueError):
        m.lock_time(times, np.full(100, 10.0), 4.0, 30e-9)
    with pytest.raises(ValueError):
        m.lock_time(times, np.where(times < 90e-9, 100.0, 1.0), 4.0, 30e-9)


def test_missing_or_garbled_waveforms_fail():
    with pytest.raises(ValueError):
        m.edges([], [], 0.9, True)
    with pytest.raises(ValueError):
        m.edges([0, 1e-9, 2e-9], [0, np.nan, 1.8], 0.9, True)
    with pytest.raises(ValueError):
        m.edges([0, 2e-9, 1e-9], [0, 1.8, 0], 0.9, True)
    t = np.linspace(0, 5e-9, 500)
    with pytest.raises(ValueError):
        m.pulses(t, np.zeros_like(t), 0.9)
    with pytest.raises(ValueError):
        m.delay_at(np.array([1e-9]), np.array([]), 0.0, P)


def test_bench_sweep_has_both_wraps_and_pins_carry_the_code():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import rotator as bench
    codes, moves = bench.sweep_codes()
    assert len(codes) == 256 and codes[0] == 1 and codes[127] == 0 and codes[128] == 127 and codes[-1] == 0
    previous = [0] + codes[:-1]
    assert all((c - p) % 128 == (m % 128) for c, p, m in zip(codes, previous, moves))
    pins, caps = bench.pin_sources([(1e-9, 64), (2e-9, 65)], 1.8)
    lines = dict(line.split(" ", 1) for line in pins.splitlines())
    assert "1.8" in lines["vp6"] and "1.8" in lines["vp0"]
    assert lines["vp5"].endswith("pwl(0 0)") and lines["vp1"].endswith("pwl(0 0)")
    assert caps.count("5f") == 7


def test_bench_held_delay_known_answer_and_missing_edges():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import rotator as bench
    t, ck0 = clock(0.0, cycles=9)
    for delay in (0.3e-9, 0.6e-9):
        ck0r = clock(delay, cycles=9)[1]
        value, last = bench.held_delay(t, ck0, ck0r, 0.9)
        assert value == pytest.approx(delay * 1e12, abs=0.5)
        # the last of the three edges follows 6.5 ns, the edge at 7 ns + delay or 6 ns + delay
        assert last == pytest.approx((7e-9 if delay < 0.5e-9 else 6e-9) + delay + 20e-12, abs=2e-12)
    with pytest.raises(SystemExit):
        bench.held_delay(t, ck0, np.zeros_like(t), 0.9)


def test_code_for_turns_through_zero_and_counts_steps():
    # delay at code 0 of 600 ps, 7.8125 ps a code, 1000 ps period
    step = 1000 / 128
    assert m.code_for(600 + 10 * step, 600, step, 1000) == 10
    assert m.code_for(600 - step, 600, step, 1000) == 127
    # a target one period on is the same code; a target half a period on is 64 codes on
    assert m.code_for(600 + 10 * step + 1000, 600, step, 1000) == 10
    assert m.code_for(100, 600, step, 1000) == 64
    # a step twice as large halves the code
    assert m.code_for(600 + 20 * 7.8125, 600, 2 * 7.8125, 1000) == 10
    with pytest.raises(ValueError):
        m.code_for(100, 600, 0.0, 1000)
    with pytest.raises(ValueError):
        m.code_for(float("nan"), 600, step, 1000)


def test_nearer_code_follows_the_miss_in_either_direction():
    step = 1000 / 128
    # within half a step: kept
    assert m.nearer_code(500, 40, 503, step, 1000) == 40
    # the held delay came 16 ps early: two codes on; 16 ps late: two codes back, through 0
    assert m.nearer_code(500, 40, 484, step, 1000) == 42
    assert m.nearer_code(500, 1, 516, step, 1000) == 127
    # a miss across the period's end is taken the short way
    assert m.nearer_code(5, 10, 990, step, 1000) == 12
    assert m.wrapped(-500, 1000) == 500 and m.wrapped(700, 1000) == -300


def test_inl_known_answer_through_the_wrap_and_both_sweep_orders():
    step = 1000 / 128
    delays = (990.0 + np.arange(128) * step) % 1000
    assert m.inl(delays, delays, 1000.0) == pytest.approx(0.0, abs=1e-9)
    bumped = delays.copy()
    bumped[40] = (bumped[40] + 6.0) % 1000
    assert m.inl(bumped, bumped, 1000.0) == pytest.approx(6.0, abs=0.2)
    doubled = delays.copy()
    doubled[40] = (doubled[40] + 12.0) % 1000
    assert m.inl(doubled, doubled, 1000.0) == pytest.approx(12.0, abs=0.4)
    # the mean of the two sweeps, whichever carries the bump; a late code is as far as an early one
    assert m.inl(doubled, delays, 1000.0) == pytest.approx(6.0, abs=0.2)
    assert m.inl(delays, doubled, 1000.0) == pytest.approx(6.0, abs=0.2)
    early = delays.copy()
    early[40] = (early[40] - 6.0) % 1000
    assert m.inl(early, early, 1000.0) == pytest.approx(6.0, abs=0.2)


def test_inl_rejects_missing_codes_and_a_wrong_turn():
    with pytest.raises(ValueError):
        m.inl(np.zeros(127), np.zeros(127), 1000.0)
    with pytest.raises(ValueError):
        m.inl(np.full(128, np.nan), np.zeros(128), 1000.0)
    with pytest.raises(ValueError):
        m.inl(np.arange(128) * 2.0, np.arange(128) * 2.0, 1000.0)


def locked_record(error_ps, spacing_ps=500.0, stop_at=None, cycles=60):
    """A rotator record: b0 rising at k ns, a4 error_ps after it, ck0r at k ns + 300 ps, ck180r spacing_ps after
    ck0r; every edge stops at stop_at."""
    t = np.arange(0, cycles * P, 2e-12)
    _, b0 = clock(0.0, cycles=cycles, dt=2e-12)
    _, a4 = clock(error_ps * 1e-12, cycles=cycles, dt=2e-12)
    _, out0 = clock(300e-12, cycles=cycles, dt=2e-12)
    _, out180 = clock(300e-12 + spacing_ps * 1e-12, cycles=cycles, dt=2e-12)
    if stop_at is not None:
        for wave in (out0, out180):
            wave[t > stop_at] = 0.0
    return t, a4, b0, out0, out180


def test_settled_known_answers():
    t, a4, b0, out0, out180 = locked_record(2.0)
    result = m.settled(t, a4, b0, out0, out180, 0.9, 0.0, 50e-9, P, 7.8, (490, 510))
    assert result["locked"] and result["error_max_ps"] == pytest.approx(2.0, abs=0.1)
    assert result["spacing_min_ps"] == pytest.approx(500.0, abs=0.5) and result["edges"] >= 49
    assert result["lock"] == pytest.approx(20e-12, abs=5e-12)
    # an error of 5 ps passes one code step but not half of one, early or late
    t, a4, b0, out0, out180 = locked_record(5.0)
    assert m.settled(t, a4, b0, out0, out180, 0.9, 0.0, 50e-9, P, 7.8, (490, 510))["locked"]
    assert not m.settled(t, a4, b0, out0, out180, 0.9, 0.0, 50e-9, P, 3.9, (490, 510))["locked"]
    t, a4, b0, out0, out180 = locked_record(-5.0)
    assert m.settled(t, a4, b0, out0, out180, 0.9, 0.0, 50e-9, P, 7.8, (490, 510))["locked"]
    assert not m.settled(t, a4, b0, out0, out180, 0.9, 0.0, 50e-9, P, 3.9, (490, 510))["locked"]


def test_settled_catches_outputs_together_or_stopped():
    # a lock on two periods puts ck180r with ck0r
    t, a4, b0, out0, out180 = locked_record(1.0, spacing_ps=5.0)
    assert not m.settled(t, a4, b0, out0, out180, 0.9, 0.0, 50e-9, P, 7.8, (490, 510))["locked"]
    t, a4, b0, out0, out180 = locked_record(1.0, spacing_ps=520.0)
    assert not m.settled(t, a4, b0, out0, out180, 0.9, 0.0, 50e-9, P, 7.8, (490, 510))["locked"]
    t, a4, b0, out0, out180 = locked_record(1.0, stop_at=30e-9)
    result = m.settled(t, a4, b0, out0, out180, 0.9, 0.0, 50e-9, P, 7.8, (490, 510))
    assert not result["locked"] and result["edges"] == 20


def test_settled_fails_on_a_short_or_garbled_record():
    t, a4, b0, out0, out180 = locked_record(1.0, cycles=20)
    with pytest.raises(ValueError):
        m.settled(t, a4, b0, out0, out180, 0.9, 0.0, 50e-9, P, 7.8, (490, 510))
    t, a4, b0, out0, out180 = locked_record(1.0)
    out0[100] = np.nan
    with pytest.raises(ValueError):
        m.settled(t, a4, b0, out0, out180, 0.9, 0.0, 50e-9, P, 7.8, (490, 510))
