import importlib.util
import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from tb.harness import prbs_bits
from whipcord.drift import (BLOCK_WORDS, Ramp, conditions, hex_text, interpolate, lane_clock_path, levels_of_bits,
                            prbs31_extend, q_log, weights)
from whipcord.model import NAMES, UI, Link, LinkParams
from whipcord.prbs import PERIOD

ROOT = Path(__file__).resolve().parent.parent
CODES = {"p0t0": 30, "p0t1": 64, "p0t2": 96, "p1t0": 30, "p1t1": 64, "p1t2": 96}


def bench_module():
    spec = importlib.util.spec_from_file_location("drift_bench_script", ROOT / "benches/drift.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def base():
    return LinkParams.load(ROOT / "tests/cases/model_tt.json")


def scaled(params, factor):
    """A point whose every interpolated number is the base's times factor (the replica's balance stays)."""
    point = LinkParams.from_dict(json.loads(json.dumps({**params.__dict__, "slicers": {
        name: slicer.__dict__ for name, slicer in params.slicers.items()}, "replica": params.replica.__dict__})))
    point.pulses = {code: list(factor * np.asarray(response)) for code, response in point.pulses.items()}
    point.compression = {"linear_v": list(point.compression["linear_v"]),
                         "output_v": list(factor * np.asarray(point.compression["output_v"]))}
    point.clock_to_sample *= factor
    for slicer in point.slicers.values():
        slicer.ref_gain *= factor
        slicer.offset_v = factor * 1e-3
        slicer.dac_v = list(factor * np.asarray(slicer.dac_v))
        slicer.aperture_s *= factor
        slicer.kick_v = [factor * 1e-4, -factor * 1e-4]
    point.replica.vc_per_period = list(factor * np.asarray(point.replica.vc_per_period))
    point.replica.vr *= factor
    return point.check()


@pytest.fixture(scope="module")
def ramp_points(base):
    return [scaled(base, 1.0), scaled(base, 2.0), scaled(base, 4.0)]


# THE LANE'S CLOCK PATH

def test_lane_clock_path_adds_the_rotators_change_from_the_first_point(base):
    points = [replace(base, clock_to_sample=c) for c in (80e-12, 82e-12, 85e-12)]
    # the rotator 598.4, 516.4 and 470.0 ps after the pins: 0, -82.0 and -128.4 ps from the first point
    moved = lane_clock_path(points, [598.4e-12, 516.4e-12, 470.0e-12])
    assert [p.clock_to_sample for p in moved] == pytest.approx([80e-12, 0e-12, -43.4e-12], abs=1e-15)
    # the other order: a later rotator moves the instant later, by the change and not twice it
    moved = lane_clock_path(points, [470.0e-12, 516.4e-12, 598.4e-12])
    assert [p.clock_to_sample for p in moved] == pytest.approx([80e-12, 128.4e-12, 213.4e-12], abs=1e-15)
    # the points themselves are left as they were
    assert [p.clock_to_sample for p in points] == pytest.approx([80e-12, 82e-12, 85e-12])


def test_lane_clock_path_takes_the_change_within_half_a_period(base):
    points = [replace(base, clock_to_sample=0.0) for _ in range(3)]
    # 980 ps to 20 ps across the whole nanosecond is 40 ps later, not 960 ps earlier
    moved = lane_clock_path(points, [980e-12, 20e-12, 960e-12])
    assert [p.clock_to_sample for p in moved] == pytest.approx([0.0, 40e-12, -20e-12], abs=1e-15)


def test_lane_clock_path_fails_on_a_missing_or_garbled_delay(base):
    points = [base, base, base]
    with pytest.raises(ValueError):
        lane_clock_path(points, [500e-12, 510e-12])
    with pytest.raises(ValueError):
        lane_clock_path(points, [500e-12, float("nan"), 510e-12])
    with pytest.raises(ValueError):
        lane_clock_path(points, [500e-12, "x", 510e-12])


# INTERPOLATION

def test_weights_and_conditions_at_the_ends_middle_and_quarters():
    assert np.allclose(weights([0, 0.25, 0.5, 0.75, 1]), [[1, 0, 0], [0.5, 0.5, 0], [0, 1, 0], [0, 0.5, 0.5], [0, 0, 1]])
    assert conditions(0) == (-40.0, 1.71)
    assert conditions(0.5) == pytest.approx((42.5, 1.80))
    assert conditions(1) == pytest.approx((125.0, 1.89))
    assert conditions(0.25) == pytest.approx((1.25, 1.755))
    assert np.allclose(weights([-0.5, 1.5]), [[1, 0, 0], [0, 0, 1]])


@pytest.mark.parametrize("fraction, factor", [(0.0, 1.0), (0.25, 1.5), (0.5, 2.0), (0.75, 3.0), (1.0, 4.0)])
def test_every_parameter_is_piecewise_linear_in_the_fraction(ramp_points, base, fraction, factor):
    mixed = interpolate(ramp_points, fraction)
    code = next(iter(base.pulses))
    assert np.allclose(mixed.pulses[code], factor * np.asarray(base.pulses[code]), rtol=1e-12, atol=1e-15)
    assert mixed.clock_to_sample == pytest.approx(factor * base.clock_to_sample)
    slicer, original = mixed.slicers["p1t2"], base.slicers["p1t2"]
    assert slicer.ref_gain == pytest.approx(factor * original.ref_gain)
    assert slicer.offset_v == pytest.approx(factor * 1e-3)
    assert np.allclose(slicer.dac_v, factor * np.asarray(original.dac_v))
    assert slicer.kick_v == pytest.approx([factor * 1e-4, -factor * 1e-4])
    assert mixed.replica.vr == pytest.approx(factor * base.replica.vr)
    probe = np.array(base.compression["linear_v"])[[3, 30]]
    assert np.allclose(Link(mixed).compress(probe), factor * Link(base).compress(probe))


def test_ramp_thresholds_phase_and_replica_follow_the_points(ramp_points, base):
    ramp = Ramp(ramp_points, CODES, 0.5e-9, 1000, 1, noise_v=0.0)
    for fraction, factor in ((0.0, 1.0), (0.5, 2.0), (1.0, 4.0), (0.75, 3.0)):
        expected = [factor * 1e-3 + factor * base.slicers[name].ref_gain * factor * base.slicers[name].dac_v[CODES[name]]
                    if fraction in (0.0, 0.5, 1.0) else None for name in NAMES]
        found = ramp.thresholds(np.array([fraction]))[0]
        if expected[0] is not None:
            assert np.allclose(found, expected)
        assert ramp.phase(fraction) == pytest.approx(0.5e-9 + factor * base.clock_to_sample)
    # the interpolated threshold is offset(f) + ref_gain(f) dac(f), not the mean of the points' thresholds
    mixed = interpolate(ramp_points, 0.75)
    assert ramp.thresholds(np.array([0.75]))[0][4] == pytest.approx(mixed.slicers["p1t1"].threshold(CODES["p1t1"]))
    # the replica scales as a whole: its balance stays, and the comparator's answer with it
    assert ramp.balance(0.3) == pytest.approx(base.replica.balance(), abs=1e-9)
    low = int(base.replica.balance())
    assert ramp.comparator(0.6, low, 1) == 1 and ramp.comparator(0.6, low + 1, 1) == 0


def test_slicer_values_against_the_pulse_sum(base):
    ramp = Ramp([base] * 3, CODES, base.phase - base.clock_to_sample, 10 ** 6, 1, noise_v=0.0, jitter_s=0.0)
    rng = np.random.default_rng(3)
    levels = rng.choice([-3.0, -1.0, 1.0, 3.0], 60 + Ramp.HISTORY + 2)
    codes = np.zeros(len(levels), dtype=np.int16)
    step = base.pulse_time[1] - base.pulse_time[0]
    # within one grid step, so that a fifth of a step later stays on the same segment
    delay = (np.round((base.phase + base.slicers["p0t1"].aperture_s) / step) + rng.integers(-4, 4, 60)
             + rng.uniform(0.1, 0.7, 60)) * step
    w = np.tile([0.0, 1.0, 0.0], (60, 1))
    value, slope = ramp.linear(levels, codes, w, delay)
    time, pulse = np.asarray(base.pulse_time), np.asarray(base.pulses[ramp.ccodes[0]])
    for n in range(60):
        position = n + Ramp.HISTORY
        ks = np.arange(-2, Ramp.HISTORY + 1)
        expected = sum(levels[position - k] * np.interp(delay[n] + k * UI, time, pulse, left=0, right=0) for k in ks)
        assert value[n] == pytest.approx(expected, abs=1e-12)
    late, _ = ramp.linear(levels, codes, w, delay + 0.2 * step)
    assert np.allclose(late - value, 0.2 * step * slope, atol=1e-12)


# PRBS31, LEVELS, RATE

def test_prbs31_matches_the_recurrence_and_continues():
    start = np.ones(31, np.uint8)
    bits = prbs31_extend(start, 20000)
    assert np.array_equal(bits, prbs_bits(31, 28, 20000))
    more = prbs31_extend(np.concatenate([start, bits]), 3000)
    assert np.array_equal(more, prbs_bits(31, 28, 23000)[20000:])
    with pytest.raises(ValueError):
        prbs31_extend(np.zeros(31, np.uint8), 10)


def test_levels_follow_the_gray_map_msb_first():
    assert list(levels_of_bits([0, 0, 0, 1, 1, 1, 1, 0])) == [-3, -1, 1, 3]
    with pytest.raises(ValueError):
        levels_of_bits([1, 0, 1])


def test_q_log_known_values():
    expected = {0.0: 0.5, 3.0: 1.3499e-3, 6.0: 9.8659e-10, 20.0: 2.7536e-89, -3.0: 1 - 1.3499e-3}
    for x, q in expected.items():
        assert math.exp(q_log(x)) == pytest.approx(q, rel=4e-3)


def test_rate_estimate_per_bit_and_the_hex_text():
    bench = bench_module()
    symbols = 5e7
    rate, log_rate = bench.rate_estimate({"slicer_decisions": 3 * symbols, "log_q": math.log(2 * symbols * 1e-12)})
    assert rate == pytest.approx(1e-12) and log_rate == pytest.approx(-12)
    rate, log_rate = bench.rate_estimate({"slicer_decisions": 3 * symbols, "log_q": -800.0})
    assert rate == 0.0 and log_rate == pytest.approx((-800 - math.log(1e8)) / math.log(10))
    assert hex_text(np.array([0x8001, 0x00ff], np.uint16)) == "8001\n00ff\n"
    with pytest.raises(ValueError):
        hex_text(np.array([1, 2]))


# DECISIONS AND THE CODE STEP

@pytest.fixture(scope="module")
def clean_run(base):
    code = int(base.replica.balance())
    ramp = Ramp([base] * 3, CODES, base.phase - base.clock_to_sample, 4 * 2048, 1, noise_v=0.0, jitter_s=0.0)
    link = Link(base)
    history = link.symbols[(1 - Ramp.HISTORY + np.arange(Ramp.HISTORY)) % PERIOD].astype(np.int8)
    state = ramp.start(1, history, code)
    bits = prbs31_extend(np.ones(31, np.uint8), 16 * 4096 + 4)
    return ramp, state, bits, code


def test_a_clean_link_decides_every_bit_right_and_packs_the_words(clean_run):
    ramp, state, bits, code = clean_run
    result, after = ramp.run(state, 2048, code, bits[:16 * 2048 + 4])
    assert result.errors.sum() == 0 and after.word == 2048
    weights_ = (1 << np.arange(15, -1, -1)).astype(np.uint32)
    words = (bits[:16 * 2048].reshape(-1, 16).astype(np.uint32) @ weights_).astype(np.uint16)
    assert np.array_equal(result.words, words)
    assert result.margin.min() > 0.02


def test_a_threshold_moved_into_a_level_makes_errors(base, clean_run):
    ramp, state, bits, code = clean_run
    moved = dict(CODES, p0t1=CODES["p0t1"] + 40)
    wrong = Ramp([base] * 3, moved, ramp.source_delay, ramp.words, 1, noise_v=0.0, jitter_s=0.0)
    result, _ = wrong.run(state, 256, code, bits[:16 * 256 + 4])
    assert result.errors.sum() > 0 and result.margin.min() < 0


def test_a_rerun_from_a_word_repeats_the_same_words(clean_run):
    ramp, state, bits, code = clean_run
    whole, _ = ramp.run(state, 512, code, bits[:16 * 512 + 4])
    middle = ramp.state_at(state, whole, 300)
    rest, _ = ramp.run(middle, 212, code, bits[16 * 300:16 * 512 + 4])
    assert np.array_equal(rest.words, whole.words[300:])
    with pytest.raises(ValueError):
        ramp.state_at(state, whole, 600)


def test_the_code_step_disturbance_and_its_size(base):
    if not {15, 16} <= set(base.pulses):
        base = replace(base, pulses={15: base.pulses[min(base.pulses)], 16: base.pulses[min(base.pulses)]}).check()
    ramp = Ramp([base] * 3, CODES, base.phase - base.clock_to_sample, 4096, 1, noise_v=0.0, jitter_s=0.0)
    outer = float(Link(base).compress(3 * np.interp(ramp.phase(0.0) + base.slicers["p0t1"].aperture_s,
                                                    base.pulse_time, base.pulses[16])))
    assert ramp.step_amplitude(15, 16, weights(0.0)) == pytest.approx(2 / 49 * 2 * outer)
    assert ramp.step_amplitude(16, 15, weights(0.0)) == pytest.approx(2 / 49 * 2 * outer)
    link = Link(base)
    history = link.symbols[(1 - Ramp.HISTORY + np.arange(Ramp.HISTORY)) % PERIOD].astype(np.int8)
    bits = prbs31_extend(np.ones(31, np.uint8), 16 * 64 + 4)
    quiet, _ = ramp.run(ramp.start(1, history, 16), 64, 16, bits)
    stepped, after = ramp.run(ramp.start(1, history, 15), 64, 16, bits)
    assert after.step_v == pytest.approx(2 / 49 * 2 * outer)
    # the pulses at both codes are the same here: the first words' margins shrink by at most the disturbance,
    # those after its 16 symbols not at all
    shrink = quiet.margin[:2] - stepped.margin[:2]
    assert shrink[0] > 0.1 * after.step_v and np.all(shrink <= after.step_v + 1e-12)
    assert stepped.margin[2:] == pytest.approx(quiet.margin[2:])


# THE BOARD COUPLING'S WANDER

TAU, GAIN = 10.3e-6, 0.085  # about the coupling's ac run at tt


@pytest.fixture(scope="module")
def coupled(base):
    return replace(base, coupling_tau_s=TAU, coupling_gain_v=GAIN).check()


def held_bits(level_bits, words):
    """Bits of a run of one level (its msb, lsb pair repeated), two symbols after included."""
    return np.tile(np.array(level_bits, np.uint8), 8 * words + 2)


def test_a_held_level_droops_by_the_coupling_time_constant(coupled):
    code = int(coupled.replica.balance())
    ramp = Ramp([coupled] * 3, CODES, coupled.phase - coupled.clock_to_sample, 10 ** 6, 1, noise_v=0.0, jitter_s=0.0)
    history = np.full(Ramp.HISTORY, 3, np.int8)
    words = 2500  # 20,000 symbols, 10 us: about one time constant
    result, after = ramp.run(ramp.start(1, history, code), words, code, held_bits((1, 0), words))
    # +3 is msb 1, lsb 0 (Gray): the baseline rises from 0 toward 3 with tau
    m = np.arange(len(result.baseline))
    assert result.baseline == pytest.approx(3 * (1 - np.exp(-m * UI / TAU)), rel=1e-9, abs=1e-12)
    assert after.baseline == pytest.approx(result.baseline[8 * words])
    last = 3 * GAIN * (1 - np.exp(-(8 * words + 1) * UI / TAU))
    assert result.wander[-1] == pytest.approx(last, rel=2e-3)
    assert result.wander[0] < 1e-4 and np.all(np.diff(result.wander) >= 0)
    # the outer level sinks toward t2: the least margin falls by about the wander times the compression's slope
    plain = Ramp([replace(coupled, coupling_tau_s=0.0, coupling_gain_v=0.0).check()] * 3, CODES, ramp.source_delay,
                 10 ** 6, 1, noise_v=0.0, jitter_s=0.0)
    flat, _ = plain.run(plain.start(1, history, code), words, code, held_bits((1, 0), words))
    assert np.all(flat.wander == 0)
    drop = flat.margin[-1] - result.margin[-1]
    assert 0.7 * last < drop < 1.05 * last


def test_a_held_minus_three_droops_the_other_way(coupled):
    code = int(coupled.replica.balance())
    ramp = Ramp([coupled] * 3, CODES, coupled.phase - coupled.clock_to_sample, 10 ** 6, 1, noise_v=0.0, jitter_s=0.0)
    result, _ = ramp.run(ramp.start(1, np.full(Ramp.HISTORY, -3, np.int8), code), 500, code, held_bits((0, 0), 500))
    assert result.baseline[-1] == pytest.approx(-3 * (1 - np.exp(-(len(result.baseline) - 1) * UI / TAU)), rel=1e-9)


def test_the_baseline_carries_from_run_to_run_and_into_a_rerun(coupled):
    code = int(coupled.replica.balance())
    ramp = Ramp([coupled] * 3, CODES, coupled.phase - coupled.clock_to_sample, 4 * 2048, 1, noise_v=0.0, jitter_s=0.0)
    history = Link(coupled).symbols[(1 - Ramp.HISTORY + np.arange(Ramp.HISTORY)) % PERIOD].astype(np.int8)
    state = ramp.start(1, history, code, baseline=0.5)
    bits = prbs31_extend(np.ones(31, np.uint8), 16 * 1024 + 4)
    whole, _ = ramp.run(state, 1024, code, bits)
    first, between = ramp.run(state, 400, code, bits[:16 * 400 + 4])
    rest, _ = ramp.run(between, 624, code, bits[16 * 400:])
    assert between.baseline == pytest.approx(whole.baseline[8 * 400], abs=1e-15)
    assert np.allclose(rest.baseline, whole.baseline[8 * 400:], atol=1e-12)
    assert np.array_equal(rest.words, whole.words[400:])
    assert ramp.state_at(state, whole, 400).baseline == pytest.approx(between.baseline, abs=1e-15)
    # the start's baseline decays: 0.5 level units fall by exp(-UI / tau) a symbol
    assert whole.baseline[0] == 0.5 and abs(whole.baseline[1] - 0.5) < 1e-3


def test_points_with_and_without_the_coupling_do_not_mix(base, coupled):
    with pytest.raises(ValueError, match="coupling"):
        Ramp([base, coupled, coupled], CODES, 0.5e-9, 100, 1)
    mixed = interpolate([coupled, replace(coupled, coupling_tau_s=2 * TAU).check(), coupled], 0.25)
    assert mixed.coupling_tau_s == pytest.approx(1.5 * TAU) and mixed.coupling_gain_v == pytest.approx(GAIN)


# GARBLED OR MISSING BLOCK-RUN DATA

def test_missing_or_garbled_points_fail(base, tmp_path):
    with pytest.raises(ValueError):
        Ramp([base, base], CODES, 0.5e-9, 100, 1)
    other = replace(base, pulses={code + 1: response for code, response in base.pulses.items()}).check()
    with pytest.raises(ValueError):
        Ramp([base, other, base], CODES, 0.5e-9, 100, 1)
    with pytest.raises(ValueError):
        Ramp([base] * 3, {**CODES, "p0t0": 200}, 0.5e-9, 100, 1)
    garbled = tmp_path / "model.json"
    garbled.write_text(json.dumps({"pulse_time": [0, 1e-12], "pulses": {"3": ["x"]}}))
    with pytest.raises(ValueError):
        LinkParams.load(garbled)
    ramp = Ramp([base] * 3, CODES, 0.5e-9, 100, 1)
    with pytest.raises(ValueError):
        ramp.index_of(31)
    history = np.ones(Ramp.HISTORY, np.int8)
    with pytest.raises(ValueError):
        ramp.run(ramp.start(1, history, ramp.ccodes[0]), 4, ramp.ccodes[0], np.zeros(10, np.uint8))
    with pytest.raises(ValueError):
        ramp.start(1, np.zeros(Ramp.HISTORY, np.int8), ramp.ccodes[0])


def test_the_bench_needs_every_point_figure(base):
    bench = bench_module()
    assert bench.figures("a = 1.5\nnoise\nb_c = -2") == {"a": 1.5, "b_c": -2.0}
    with pytest.raises(SystemExit):
        bench.point_figures([base], ["replica_balance_code = 15.1\n"], CODES, 0.5e-9)
    assert bench.ccode_span([15.3, 14.2, 13.9]) == [12, 13, 14, 15, 16]
    assert bench.ccode_span([0.4, 2.2, 3.1]) == [0, 1, 2, 3, 4]


def test_reversals_count_changes_against_the_last_direction():
    bench = bench_module()

    def changes(*codes):
        return [{"from": a, "to": b} for a, b in zip(codes, codes[1:])]
    assert bench.reversals(changes(15, 14, 13)) == 0
    assert bench.reversals(changes(15, 14, 15, 14, 13)) == 2
    assert bench.reversals(changes(13, 14, 13)) == 1
    assert bench.reversals([]) == 0


@pytest.mark.parametrize("rtl, inner, outer, agrees", [(0, 0, 0, True), (2, 1, 3, True), (1, 2, 2, False),
                                                       (3, 2, 2, False), (0, 0, 1, True), (1, 0, 0, False)])
def test_the_two_counts_must_agree_in_both_directions(rtl, inner, outer, agrees):
    bench = bench_module()
    result = {"prbs31_errors": rtl, "model_errors": inner, "model_errors_inner": inner, "model_errors_outer": outer,
              "bits_window_words": 1000, "bits_end": 1010, "window": [10, 1000]}
    assert (bench.check_counts(result) is None) == agrees


def test_a_count_window_unlike_the_replay_fails():
    bench = bench_module()
    result = {"prbs31_errors": 0, "model_errors": 0, "model_errors_inner": 0, "model_errors_outer": 0,
              "bits_window_words": 500, "bits_end": 1010, "window": [10, 1000]}
    assert bench.check_counts(result) is not None


# THE REPLAY INTO THE RTL

@pytest.fixture(scope="module")
def built(tmp_path_factory, verilator):
    """One build of the replay bench for the tests that follow, with 4096-word banks (Verilator: without it
    these tests fail, naming it)."""
    from tb.drift_run import run
    folder = tmp_path_factory.mktemp("replay")
    table = {"points": [str(ROOT / "tests/cases/model_tt.json")] * 3, "blocks": 2, "bank_words": 4096, "seed": 1,
             "known_answer": True}
    return folder, run(table, folder)


def replay_run(built, tmp_path, name, **config):
    from tb.drift_run import run
    table = {"points": [str(ROOT / "tests/cases/model_tt.json")] * 3, "blocks": 2, "bank_words": 4096, "seed": 1,
             "known_answer": True, **config}
    return run(table, tmp_path / name, built=built[0])


def word_in_stream(result, swap=False):
    """Whether the RTL's probed word is 32 bits of the PRBS31 stream, in order, within the words before it."""
    bits = prbs31_extend(np.ones(31, np.uint8), 16 * 9000)
    if swap:
        bits = bits.reshape(-1, 16)[:, ::-1].ravel()
    word = np.array([int(bit) for bit in f"{result['word_probe']['word']:032b}"], np.uint8)
    last = 16 * result["word_probe"]["launched"]
    return any(np.array_equal(bits[start:start + 32], word) for start in range(max(0, last - 16 * 24), last, 2))


def test_replayed_words_reach_the_checker_in_order(built):
    result = built[1]
    assert result["finished"] and result["locked"]
    assert result["prbs31_errors"] == 0 and result["prbs31_bits"] > 16 * 7000
    assert word_in_stream(result)


def test_swapped_bit_order_fails(built, tmp_path):
    result = replay_run(built, tmp_path, "swapped", swap_bits=True)
    assert not word_in_stream(result)
    assert not result["locked"] or result["prbs31_errors"] > 0 or result["prbs31_bits"] == 0


def test_a_planted_error_is_counted_once(built, tmp_path):
    result = replay_run(built, tmp_path, "planted", plant_errors=[4000, 8190 + 100])
    first, last = result["window"]
    assert first < 4000 < last < 8290
    assert result["prbs31_errors"] == 1
    bench = bench_module()
    # the bench's own cross-check sees the model decide no error there, and fails
    assert bench.check_counts(result) is not None


def test_ccode_steps_on_the_model_agree_with_the_rtl(built, tmp_path, base):
    """The model's own replay over a ramp whose replica balance falls from 15.5 to 12.5: the logic's ccode
    steps, the model recomputes the words from each step and both counts stay at zero."""
    from tb.cases import offset_for_balance
    from tb.drift_run import run
    pulse = base.pulses[min(base.pulses)]
    paths = []
    for index, balance in enumerate((15.5, 14.5, 12.5)):
        point = replace(base, pulses={code: list(pulse) for code in range(11, 18)}, coupling_tau_s=TAU,
                        coupling_gain_v=GAIN).check()
        point.replica.offset_v = offset_for_balance(point.replica, balance)
        paths.append(tmp_path / f"point{index}.json")
        point.save(paths[-1])
    result = run({"points": [str(path) for path in paths], "blocks": 4, "bank_words": 4096, "seed": 1},
                 tmp_path / "steps", built=built[0])
    assert result["finished"] and result["locked"]
    assert len(result["ccode_changes"]) >= 1 and result["reruns"] >= 1
    assert result["ccode_last"] < result["ccode_first"]
    assert all(change["step_v"] > 0 for change in result["ccode_changes"])
    assert result["prbs31_errors"] == result["model_errors"] == 0 and result["prbs31_bits"] > 16 * 15000


def test_points_without_the_coupling_are_refused(built, tmp_path):
    from tb.drift_run import run
    result = run({"points": [str(ROOT / "tests/cases/model_tt.json")] * 3, "blocks": 1, "bank_words": 4096,
                  "seed": 1}, tmp_path / "uncoupled", built=built[0])
    assert not result["finished"] and "coupling" in result["reason"]


def test_a_missing_point_file_fails(built, tmp_path):
    from tb.drift_run import run
    with pytest.raises(RuntimeError):
        run({"points": [str(tmp_path / "none.json")] * 3, "blocks": 1, "bank_words": 4096}, tmp_path / "missing",
            built=built[0])


def test_block_is_the_replay_bank():
    assert BLOCK_WORDS == 1 << 16
