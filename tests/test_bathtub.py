import json
import math
from dataclasses import replace

import numpy as np
import pytest

from whipcord.bathtub import Bathtub, bathtub, load_training, log10_error, log10_q, log10_sum, main
from whipcord.model import NAMES, UI, Link, LinkParams, SlicerParams
from whipcord.prbs import PERIOD, pam4_symbols

STEP = 5e-12
CURSOR = 0.08  # V per level unit: levels +-80 and +-240 mV
CODES = {"p0t0": 32, "p0t1": 64, "p0t2": 96, "p1t0": 32, "p1t1": 64, "p1t2": 96}  # -160, 0, +160 mV
SYNTHETIC_CODES = {"p0t0": 31, "p0t1": 64, "p0t2": 96, "p1t0": 31, "p1t1": 64, "p1t2": 96}


def ramp(cursor=CURSOR, per_second=0.0):
    """One UI wide pulse, ISI-free, rising per_second (relative) through the sampling instant at 250 ps."""
    time = np.arange(0, 3e-9, STEP)
    pulse = np.where(time < UI, cursor * (1 + per_second * (time - 250e-12)), 0.0)
    slicers = {name: SlicerParams(ref_gain=1.25, dac_v=[(k - 64) * 4e-3 for k in range(128)]) for name in NAMES}
    return LinkParams(pulse_time=list(time), pulses={7: list(pulse)}, slicers=slicers, phase=250e-12).check()


def level_counts():
    levels = pam4_symbols(PERIOD)
    return int(np.sum(np.abs(levels) == 1)), int(np.sum(np.abs(levels) == 3))


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


# GAUSSIAN TAIL

def test_tail_known_values():
    assert 10 ** log10_q(7.0) == pytest.approx(1.28e-12, rel=0.01)
    assert log10_q(0.0) == pytest.approx(math.log10(0.5), abs=1e-12)
    assert 10 ** log10_q(-3.0) == pytest.approx(1 - 1.3499e-3, rel=1e-4)
    # beyond erfc's range: Q(40) = 3.655e-350
    assert log10_q(40.0) == pytest.approx(-349.4372, abs=2e-3)
    # the two branches meet at 30
    assert log10_q(30 - 1e-9) == pytest.approx(log10_q(30.0), abs=1e-6)
    with pytest.raises(ValueError):
        log10_q([1.0, float("nan")])


def test_decision_sigma_adds_noise_and_slope_times_jitter():
    seven = math.log10(1.28e-12)
    assert log10_error(7e-3, 0.0, 1e-3, 2e-12) == pytest.approx(seven, abs=0.005)
    # 0.5 mV/ps times 2 ps is 1 mV: a factor of two in either would move Q(7) to Q(3.5) or Q(14)
    assert log10_error(7e-3, 0.5e9, 1e-9, 2e-12) == pytest.approx(seven, abs=0.005)
    # 0.6 mV and 0.8 mV in quadrature
    assert log10_error(7e-3, 0.4e9, 0.6e-3, 2e-12) == pytest.approx(seven, abs=0.005)
    # a falling slope spreads the same as a rising one; a negative margin errs more often than not
    assert log10_error(7e-3, -0.5e9, 1e-9, 2e-12) == pytest.approx(seven, abs=0.005)
    assert 10 ** log10_error(-1e-3, 0.0, 1e-3, 0.0) == pytest.approx(1 - q(1.0), rel=1e-6)
    with pytest.raises(ValueError):
        log10_error(7e-3, 0.0, 0.0, 2e-12)


def test_sum_of_rates_without_underflow():
    assert log10_sum([-400.0, -400.0]) == pytest.approx(-400 + math.log10(2), abs=1e-12)
    assert log10_sum([-3.0, -700.0]) == pytest.approx(-3.0, abs=1e-12)
    with pytest.raises(ValueError):
        log10_sum([])


def test_width_reads_each_edge():
    offsets = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])
    tub = Bathtub(offsets=offsets, log10_ber=np.array([0.0, -20.0, -30.0, -20.0, -4.0]), phase=0.0, noise_v=1e-3,
                  jitter_s=0.0, ccode=0)
    # left edge 0.4 of the way from -1 to -2, right edge half way from 1 to 2
    assert tub.width(-12) == pytest.approx(1.4 + 1.5)
    assert tub.edges(-12) == pytest.approx((-1.4, 1.5))
    mirrored = replace(tub, log10_ber=tub.log10_ber[::-1])
    assert mirrored.width(-12) == pytest.approx(1.5 + 1.4)
    assert tub.floor() == (0.0, -30.0)
    assert tub.width(-40) == 0.0 and tub.edges(-40) is None


# KNOWN ANSWERS ON THE MODEL

def test_flat_channel_rate_at_the_centre():
    """Every decision next to a level lies 80 mV from its threshold: at 80/7 mV rms each errs with Q(7)."""
    ones, threes = level_counts()
    result = bathtub(ramp(), CODES, 7, noise_v=CURSOR / 7, jitter_s=2e-12)
    # +-1 symbols have two such decisions, +-3 symbols one; each is one bit of two
    expected = q(7) * (2 * ones + threes) / (2 * PERIOD)
    assert 10 ** result.at(0.0) == pytest.approx(expected, rel=0.1)
    assert 10 ** result.at(0.0) == pytest.approx(1.28e-12 * (2 * ones + threes) / (2 * PERIOD), rel=0.1)


def test_slope_times_jitter_on_a_ramp():
    """A pulse rising through the instant: each level's slope is level x cursor x rate, so the +-3 symbols' near
    decisions spread three times as much as the +-1 symbols'."""
    jitter = 20e-12
    per_second = 1 / (7 * jitter)
    ones, threes = level_counts()
    result = bathtub(ramp(per_second=per_second), CODES, 7, noise_v=1e-9, jitter_s=jitter)
    expected = (ones * 2 * q(7) + threes * (q(7 / 3) + q(7) + q(35 / 3))) / (2 * PERIOD)
    assert 10 ** result.at(0.0) == pytest.approx(expected, rel=0.05)


def test_a_threshold_beyond_its_level_errs():
    plus_ones = int(np.sum(pam4_symbols(PERIOD) == 1))
    codes = dict(CODES, p0t1=89, p1t1=89)  # +100 mV, above the +1 level
    result = bathtub(ramp(), codes, 7, noise_v=1e-3, jitter_s=0.0)
    # every +1 symbol, on either phase, reads as -1 on the msb: one bit in two
    assert 10 ** result.at(0.0) == pytest.approx(plus_ones / (2 * PERIOD), rel=0.01)
    assert result.at(0.0) > bathtub(ramp(), CODES, 7, noise_v=1e-3, jitter_s=0.0).at(0.0) + 100


@pytest.mark.parametrize("kick_v, noise", [
    ([0.0, 0.0], 40e-3),   # each near decision errs with Q(2)
    ([0.0, 0.04], 30e-3),  # a +3 adds 40 mV to the next symbol through the other phase's t2
])
def test_rate_agrees_with_the_models_own_noisy_decisions(kick_v, noise):
    """Count the model's own seeded decisions on the flat channel against the estimate."""
    params = ramp()
    slicers = {name: replace(slicer, kick_v=kick_v if name.endswith("t2") else [0.0, 0.0])
               for name, slicer in params.slicers.items()}
    params = replace(params, slicers=slicers).check()
    link = Link(params, seed=5, noise_v=noise)
    errors = bits = 0
    for block in range(60):
        first = block * 2 * PERIOD
        decided = link.decisions(CODES, 7, first, 2 * PERIOD)
        level = link.symbols[np.arange(first, first + 2 * PERIOD) % PERIOD]
        sent = np.stack([level > -2, level > 0, level > 2], axis=1).astype(int)
        msb_errors = np.sum(decided[:, 1] != sent[:, 1])
        lsb_errors = np.sum((decided[:, 0] ^ decided[:, 2]) != (sent[:, 0] ^ sent[:, 2]))
        errors += int(msb_errors + lsb_errors)
        bits += 4 * PERIOD
    estimate = 10 ** bathtub(params, CODES, 7, noise_v=noise, jitter_s=0.0).at(0.0)
    assert errors / bits == pytest.approx(estimate, rel=0.15)


def test_floor_falls_and_opening_grows_as_noise_falls():
    params = LinkParams.synthetic(outer_mv=240, eye_mv=60)
    noisy = bathtub(params, SYNTHETIC_CODES, 0, noise_v=4e-3, jitter_s=2e-12)
    quiet = bathtub(params, SYNTHETIC_CODES, 0, noise_v=1e-3, jitter_s=2e-12)
    assert quiet.floor()[1] < noisy.floor()[1] - 10
    assert quiet.width(-12) > noisy.width(-12) > 0
    # the walls: a UI away from the centre the eye is shut at any noise
    assert noisy.at(-UI / 2) > -3 and quiet.at(-UI / 2) > -3


# FILES

def test_cli_writes_figures_and_plot(tmp_path, capsys):
    ramp().save(tmp_path / "model.json")
    (tmp_path / "train.json").write_text(json.dumps({"codes": CODES, "ccode": 7}))
    assert main([str(tmp_path / "model.json"), "--plot", str(tmp_path / "tub.png"), "--run", "a known ramp"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["noise_mv"]) == 1 and float(printed["jitter_ps"]) == 2
    assert float(printed["log10_ber_trained_phase"]) < -12
    assert (tmp_path / "tub.png").stat().st_size > 1000


@pytest.mark.parametrize("model, train", [
    (None, {"codes": CODES, "ccode": 7}),              # no model.json
    ("{ not json", {"codes": CODES, "ccode": 7}),      # garbled model.json
    ('{"pulses": {}}', {"codes": CODES, "ccode": 7}),  # a table without its fields
    ("good", None),                                    # no train.json
    ("good", {"ccode": 7}),                            # no codes
    ("good", {"codes": dict(CODES, p0t0=128), "ccode": 7}),
    ("good", {"codes": dict(CODES, p0t0="32"), "ccode": 7}),
    ("good", {"codes": CODES, "ccode": 3}),            # no pulse at that ccode
])
def test_missing_or_garbled_inputs_fail(tmp_path, capsys, model, train):
    if model == "good":
        ramp().save(tmp_path / "model.json")
    elif model is not None:
        (tmp_path / "model.json").write_text(model)
    if train is not None:
        (tmp_path / "train.json").write_text(json.dumps(train))
    assert main([str(tmp_path / "model.json")]) == 1
    assert "bathtub:" in capsys.readouterr().err


def test_training_file_reads_codes_and_ccode(tmp_path):
    path = tmp_path / "train.json"
    path.write_text(json.dumps({"codes": CODES, "ccode": 6, "rcode": 7}))
    assert load_training(path) == (CODES, 6)
