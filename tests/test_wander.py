"""The link model's coupling term against the long transistor run of a +3 run (benches/wander.py at tt), and the
wander bench's own measurement code."""

import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from whipcord.model import UI, baseline
from whipcord.prbs import PERIOD, pam4_symbols

ROOT = Path(__file__).resolve().parent.parent
CASE = json.loads((ROOT / "tests/cases/wander_tt.json").read_text())


def bench():
    spec = importlib.util.spec_from_file_location("wander_bench", ROOT / "benches/wander.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def model_droop(tau, gain, sign=1.0):
    """The model's droop of the held +3 level from the reference on: the static transfer's slope at the held
    level times G_lf times the baseline's rise, b from whipcord.model.baseline over the run's own levels."""
    levels = np.concatenate([pam4_symbols(PERIOD), np.full(int(5e-6 / UI), 3)]).astype(float)
    b = sign * baseline(levels, tau)
    slot = PERIOD + np.floor((np.array([CASE["reference_s"], *CASE["check_s"]]) + 1.5 * UI) / UI).astype(int)
    return CASE["held_slope"] * gain * (b[slot[1:]] - b[slot[0]])


def test_the_model_droops_as_the_transistor_run():
    droop = model_droop(CASE["coupling_tau_s"], CASE["coupling_gain_v"])
    measured = np.array(CASE["droop_v"])
    late = np.array(CASE["check_s"]) >= 0.5e-6  # where the droop is several mV
    assert np.all(np.abs(droop[late] / measured[late] - 1) < 0.05)
    assert np.all(np.abs(droop - measured) < 0.5e-3 + 0.05 * measured)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_factor_of_two_in_the_time_constant_misses_the_run(factor):
    droop = model_droop(factor * CASE["coupling_tau_s"], CASE["coupling_gain_v"])
    assert np.max(np.abs(droop / np.array(CASE["droop_v"]) - 1)) > 0.3


def test_a_swapped_sign_misses_the_run():
    droop = model_droop(CASE["coupling_tau_s"], CASE["coupling_gain_v"], sign=-1.0)
    assert np.all(np.sign(droop) != np.sign(CASE["droop_v"]))


def test_droop_errors_known_answer_and_bad_input():
    wander = bench()
    errors = wander.droop_errors([10e-3, 20e-3], [11e-3, 19e-3])
    assert errors == pytest.approx([0.1, 0.05])
    assert wander.droop_errors([-10e-3], [10e-3])[0] == pytest.approx(2.0)  # a swapped sign: 200 %
    for tran, model in (([0.0, 1e-3], [1e-3, 1e-3]), ([1e-3], [1e-3, 2e-3]), ([np.nan], [1e-3]), ([], [])):
        with pytest.raises(ValueError):
            wander.droop_errors(tran, model)


def test_model_levels_on_a_linear_transfer():
    from whipcord.coupling import Fit
    wander = bench()
    fit = Fit(tau_s=10e-6, gain_v=0.085, residual=0.0)
    identity = {"linear_v": [-1.0, 1.0], "output_v": [-1.0, 1.0]}
    run_start = PERIOD * UI
    times = run_start + np.array([1e-6, 4e-6])
    levels = wander.model_levels(fit, identity, times)
    b0 = baseline(pam4_symbols(PERIOD).astype(float), 10e-6)[-1]
    expected = 0.085 * (3 - (3 + (b0 - 3) * np.exp(-np.floor((times - run_start) / UI) * UI / 10e-6)))
    assert levels == pytest.approx(expected, rel=2e-4)  # within one slot of the floor
