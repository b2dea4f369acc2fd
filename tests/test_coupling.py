"""The board coupling: the high-pass fit of the ac run, the model's baseline and its wander term."""

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from whipcord.coupling import FIT_BAND, fit, high_pass, read, transmitter
from whipcord.lane import COUPLING_F
from whipcord.model import UI, Link, LinkParams, baseline, periodic_baseline
from whipcord.prbs import PERIOD, pam4_symbols

ROOT = Path(__file__).resolve().parent.parent
FREQ = np.logspace(1, 8, 141)  # the ac run's sweep: 10 Hz to 100 MHz, 20 points a decade


# THE FIT

@pytest.mark.parametrize("tau, gain", [(10.15e-6, 0.0862), (1.03e-6, 0.0891), (20e-6, 0.05)])
def test_a_first_order_high_pass_gives_its_tau_and_gain(tau, gain):
    band = FIT_BAND if tau > 2e-6 else (10.0, 10e6)
    result = fit(FREQ, high_pass(FREQ, tau, gain), band=band)
    assert result.tau_s == pytest.approx(tau, rel=1e-6)
    assert result.gain_v == pytest.approx(gain, rel=1e-6)
    assert result.residual < 1e-6
    assert result.corner_hz == pytest.approx(1 / (2 * math.pi * tau), rel=1e-6)


def test_the_fit_tells_a_factor_of_two_in_tau_and_gain():
    measured = fit(FREQ, high_pass(FREQ, 10e-6, 0.086))
    doubled = fit(FREQ, high_pass(FREQ, 20e-6, 0.086))
    assert doubled.tau_s / measured.tau_s == pytest.approx(2.0, rel=1e-6)
    assert fit(FREQ, high_pass(FREQ, 10e-6, 0.043)).gain_v == pytest.approx(0.043, rel=1e-6)


def test_a_second_pole_or_a_low_pass_is_no_first_order_high_pass():
    s = 2j * math.pi * FREQ
    second = high_pass(FREQ, 10e-6, 0.086) * s * 2e-6 / (1 + s * 2e-6)
    with pytest.raises(ValueError):
        fit(FREQ, second)
    with pytest.raises(ValueError):
        fit(FREQ, 0.086 / (1 + s * 10e-6))  # a low-pass
    with pytest.raises(ValueError):
        fit(FREQ, -high_pass(FREQ, 10e-6, 0.086))  # the sign swapped: no gain of positive sign


def test_a_corner_near_the_band_edge_fails():
    with pytest.raises(ValueError, match="decade"):
        fit(FREQ, high_pass(FREQ, 0.5e-6, 0.086))  # corner at 318 kHz: within a decade of 1 MHz


@pytest.mark.parametrize("garble", ["nan", "short", "falling", "shape", "text", "negative"])
def test_garbled_ac_data_fail(garble):
    freq, h = FREQ.copy(), high_pass(FREQ, 10e-6, 0.086)
    if garble == "nan":
        h[40] = np.nan
    elif garble == "short":
        freq, h = freq[:5], h[:5]
    elif garble == "falling":
        freq = freq[::-1]
    elif garble == "shape":
        h = h[:-1]
    elif garble == "text":
        freq = ["a"] * len(h)
    elif garble == "negative":
        freq = freq - 1e3
    with pytest.raises(ValueError):
        fit(freq, h)


def test_the_run_file_is_read_and_checked(tmp_path):
    h = high_pass(FREQ, 10e-6, 0.086)
    good = tmp_path / "coupling.txt"
    np.savetxt(good, np.column_stack([FREQ, h.real, FREQ, h.imag]))
    freq, read_h = read(good)
    assert np.allclose(read_h, h) and np.allclose(freq, FREQ)
    bad = tmp_path / "bad.txt"
    np.savetxt(bad, np.column_stack([FREQ, h.real, 2 * FREQ, h.imag]))
    with pytest.raises(ValueError):
        read(bad)
    np.savetxt(bad, np.column_stack([FREQ, h.real]))
    with pytest.raises(ValueError):
        read(bad)
    with pytest.raises(ValueError):
        read(tmp_path / "none.txt")


# ONE COUPLING VALUE IN EVERY DECK

def test_every_deck_with_the_coupling_takes_the_one_value():
    from whipcord import blocks
    tx = blocks.transmitter([1, 0], 1e-9)
    assert f"ccp txp chp {COUPLING_F:.6g}" in tx and f"ccn txn chn {COUPLING_F:.6g}" in tx
    # the ac run's TX is the lane's, but for its source
    assert tx.splitlines()[1:] == transmitter().splitlines()[1:]
    behavioural = (ROOT / "benches/lane_behavioural.py").read_text()
    assert "COUPLING_F" in behavioural and "10n\n" not in behavioural
    assert "COUPLING_F" in (ROOT / "benches/channel.py").read_text() and "{coupling}" in (ROOT / "benches/channel.sp").read_text()


# THE MODEL'S BASELINE

def test_baseline_is_the_first_order_low_pass_of_the_levels():
    tau = 10e-6
    levels = np.full(20000, 3.0)
    b = baseline(levels, tau)
    m = np.arange(len(b))
    assert np.allclose(b, 3 * (1 - np.exp(-m * UI / tau)), rtol=1e-9, atol=1e-12)
    # starting elsewhere, it decays toward the level from there
    b = baseline(np.zeros(2000), tau, start=1.0)
    assert b[-1] == pytest.approx(math.exp(-2000 * UI / tau), rel=1e-9)
    assert np.all(baseline(levels, 0.0) == 0)
    with pytest.raises(ValueError):
        baseline(levels, -1e-6)


def test_the_periodic_baseline_returns_after_a_period_and_sits_at_the_mean():
    levels = pam4_symbols(PERIOD).astype(float)
    b = periodic_baseline(levels, 10e-6)
    after = baseline(levels, 10e-6, b[0])[-1]
    assert after == pytest.approx(b[0], rel=1e-9)
    assert np.mean(b) == pytest.approx(np.mean(levels), abs=2e-3)


@pytest.fixture(scope="module")
def synthetic():
    return LinkParams.synthetic(outer_mv=240.0, eye_mv=90.0)


def test_the_wander_shifts_every_prbs7_sample_by_the_gain_times_the_mean(synthetic):
    coupled = replace(synthetic, coupling_tau_s=10e-6, coupling_gain_v=0.086).check()
    plain, wandering = Link(synthetic), Link(coupled)
    delay = synthetic.phase
    shift = plain.linear_values(7, delay, 0, PERIOD) - wandering.linear_values(7, delay, 0, PERIOD)
    mean = float(np.mean(pam4_symbols(PERIOD)))
    assert np.mean(shift) == pytest.approx(0.086 * mean, rel=0.01)
    assert np.ptp(shift) < 0.2e-3  # the ripple over a period: 22 level units of excursion x UI / tau x G
    # a uniform shift leaves the eye's height
    assert wandering.eye(7)[0] == pytest.approx(plain.eye(7)[0], abs=0.3e-3)


def test_coupling_terms_are_saved_loaded_and_checked(synthetic, tmp_path):
    coupled = replace(synthetic, coupling_tau_s=10.2e-6, coupling_gain_v=0.0862).check()
    coupled.save(tmp_path / "link.json")
    loaded = LinkParams.load(tmp_path / "link.json")
    assert loaded.coupling_tau_s == pytest.approx(10.2e-6) and loaded.coupling_gain_v == pytest.approx(0.0862)
    for tau, gain in ((10e-6, 0.0), (10e-9, 0.08), (0.0, 0.08), (10e-6, -0.08), (10e-6, 2.0), ("x", 0.08)):
        with pytest.raises(ValueError):
            replace(synthetic, coupling_tau_s=tau, coupling_gain_v=gain).check()
