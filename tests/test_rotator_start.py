"""The start-up bench's clock pins (benches/rotator_start.py): where the clock runs, rests and returns."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import rotator_start as bench  # noqa: E402

VDD = 1.8


def waveform(text):
    values = np.array([float(word) for word in text.split()])
    t, v = values[::2], values[1::2]
    assert np.all(np.diff(t) > 0), "the pin's time points must rise"
    return t, v


def level(text, at):
    t, v = waveform(text)
    return float(np.interp(at, t, v))


def test_a_running_pin_rises_every_period_and_its_complement_falls():
    ck0 = bench.pin_pwl(VDD, [(0.5e-9, 10.5e-9)], [0, 0], False)
    ck180 = bench.pin_pwl(VDD, [(0.5e-9, 10.5e-9)], [1, 1], True)
    for k in range(3, 8):
        # a quarter period into each half period, well clear of the 50 ps edges
        assert level(ck0, 0.5e-9 + k * 1e-9 + 0.25e-9) == pytest.approx(VDD)
        assert level(ck0, 0.5e-9 + k * 1e-9 + 0.75e-9) == pytest.approx(0.0)
        assert level(ck180, 0.5e-9 + k * 1e-9 + 0.25e-9) == pytest.approx(0.0)
        assert level(ck180, 0.5e-9 + k * 1e-9 + 0.75e-9) == pytest.approx(VDD)
    assert level(ck0, 0.25e-9) == 0.0 and level(ck180, 0.25e-9) == pytest.approx(VDD)


def test_both_pins_rest_low_before_the_clock_and_ck180_rises_half_a_period_after_ck0():
    ck0 = bench.pin_pwl(VDD, [(8e-6, 8e-6 + 5e-9)], [0, 0], False)
    ck180 = bench.pin_pwl(VDD, [(8e-6, 8e-6 + 5e-9)], [0, 0], True)
    assert level(ck0, 4e-6) == 0.0 and level(ck180, 4e-6) == 0.0
    assert level(ck0, 8e-6 + 0.25e-9) == pytest.approx(VDD)
    assert level(ck180, 8e-6 + 0.25e-9) == pytest.approx(0.0)
    assert level(ck180, 8e-6 + 0.75e-9) == pytest.approx(VDD)


@pytest.mark.parametrize("high", [False, True])
def test_a_stopped_clock_rests_where_it_is_told_and_returns(high):
    rest = (1, 0) if high else (0, 1)
    spans = [(0.2e-9, 100.2e-9), (1100.2e-9, 1110.2e-9)]
    ck0 = bench.pin_pwl(VDD, spans, [0, rest[0], rest[0]], False)
    ck180 = bench.pin_pwl(VDD, spans, [0, rest[1], rest[1]], True)
    for at in (300e-9, 900e-9, 1100e-9):
        assert level(ck0, at) == pytest.approx(rest[0] * VDD)
        assert level(ck180, at) == pytest.approx(rest[1] * VDD)
    # no edge in the stop: the pin's last point before the return is at most one edge after the stop
    t, _ = waveform(ck0)
    assert not np.any((t > 100.5e-9) & (t < 1100.2e-9))
    # back: ck0 high in the first half period of the return, low in the second
    assert level(ck0, 1105.2e-9 + 0.25e-9) == pytest.approx(VDD)
    assert level(ck0, 1105.2e-9 + 0.75e-9) == pytest.approx(0.0)


def test_the_fine_source_and_the_deck_carry_the_pins():
    text = bench.deck(VDD, True, [(0.5e-9, 2.5e-9)], [0, 0], [1, 1], [(1e-9, 1.5e-9), (2e-9, 2.25e-9)])
    assert "vdd vdd 0 pwl(0 0 1.0000e-08 1.8)" in text
    assert "xdut ck0 ck180 ck0r ck180r p6 p5 p4 p3 p2 p1 p0 pd vdd 0 rotator" in text
    assert "vpd pd 0 0" in text
    fine = next(line for line in text.splitlines() if line.startswith("vfine"))
    t, _ = waveform(fine[fine.index("pwl(") + 4:-1])
    inside = t[1:]
    # a corner every FINE_STEP through each window and none between them
    assert inside[0] == pytest.approx(1e-9) and inside[-1] == pytest.approx(2.25e-9)
    gaps = np.diff(inside)
    assert np.allclose(gaps[gaps < 0.4e-9], bench.FINE_STEP) and np.sum(gaps > 0.4e-9) == 1
    assert len(inside) == round(0.5e-9 / bench.FINE_STEP) + 1 + round(0.25e-9 / bench.FINE_STEP) + 1
