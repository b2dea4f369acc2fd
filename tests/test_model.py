import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from whipcord.model import JITTER_S, NAMES, NOISE_V, ROTATION, UI, Link, LinkParams, ReplicaParams, SlicerParams
from whipcord.prbs import PERIOD, compare, pam4_symbols

CASES = Path(__file__).resolve().parent / "cases"
STEP = 5e-12
CURSOR = 0.08  # V per level unit: outer level 240 mV
IDEAL = {"p0t0": 31, "p0t1": 64, "p0t2": 96, "p1t0": 31, "p1t1": 64, "p1t2": 96}  # -162.5, +2.5, +162.5 mV


def flat(cursor=CURSOR, length=3e-9, **changes):
    """A flat channel: the pulse is one UI wide and ISI-free."""
    time = np.arange(0, length, STEP)
    pulse = np.where(time < UI, cursor, 0.0)
    params = LinkParams(pulse_time=list(time), pulses={7: list(pulse)}, phase=250e-12,
                        replica=ReplicaParams(vc_per_period=[0.55 * 40 / (25 + k) for k in range(32)], vr=0.55))
    return replace(params, **changes).check()


def decoded(words):
    bits = ((np.asarray(words, dtype=np.uint32)[:, None] >> np.arange(15, -1, -1)) & 1).astype(int)
    return bits.reshape(-1, 2)


# FLAT CHANNEL

def test_flat_channel_gives_the_tx_levels():
    link = Link(flat())
    time, volts, instants, levels = link.waveform(7)
    samples = np.interp(instants, time, volts)
    assert samples == pytest.approx(CURSOR * np.array([-3, -1, 1, 3])[levels], abs=1e-12)
    height, width, heights, widths = link.eye(7)
    assert height == pytest.approx(2 * CURSOR, abs=1e-9) and heights == pytest.approx([2 * CURSOR] * 3, abs=1e-9)
    # open from one step after the launch to the next launch, clipped at the measurement's 250 ps reach
    assert width == pytest.approx(2 * 245e-12, abs=2e-12)


def test_flat_channel_words_carry_prbs7_in_every_start_state():
    shifts = []
    for state in range(4):
        link = Link(flat(start_state=state))
        words = np.concatenate([link.words(IDEAL, 7, 5) for _ in range(8)])
        errors, bits, shift = compare(decoded(words), pam4_symbols(PERIOD))
        assert errors == 0 and bits == 640
        shifts.append(shift)
    # the oldest symbol of a word is symbol 1 + rotation, a phase-1 symbol
    assert shifts == [(1 + rotation) % PERIOD for rotation in ROTATION]


def test_an_offset_errs_on_its_own_phase_only():
    slicers = {name: SlicerParams() for name in NAMES}
    slicers["p0t1"] = SlicerParams(offset_v=0.085)  # middle threshold above the +1 level on phase 0
    link = Link(flat(slicers=slicers))
    words = link.words(IDEAL, 7, 2 * PERIOD)
    bits = ((words[:, None].astype(np.uint32) >> np.arange(15, -1, -1)) & 1).astype(int).reshape(-1, 8, 2)
    sent = pam4_symbols(PERIOD)
    symbols = sent[(1 + np.arange(bits.shape[0] * 8)) % PERIOD].reshape(-1, 8)
    msb_wrong = bits[:, :, 0] != (symbols > 0)
    # word positions 1, 3, 5, 7 (d13, d9, d5, d1) hold phase 0
    assert msb_wrong[:, 0::2].sum() == 0
    assert msb_wrong[:, 1::2].sum() == np.sum(symbols[:, 1::2] == 1) > 0
    assert np.all(bits[:, :, 1] == np.isin(symbols, (-1, 1)))


def test_words_continue_the_stream():
    one = Link(flat())
    two = Link(flat())
    assert np.array_equal(np.concatenate([one.words(IDEAL, 7, 3), one.words(IDEAL, 7, 4)]), two.words(IDEAL, 7, 7))


# KICKBACK AND COMPRESSION

@pytest.mark.parametrize("kicked", [0, 1])
def test_kickback_lands_at_the_other_phase_instant(kicked):
    slicers = {name: SlicerParams() for name in NAMES}
    for position in range(3):
        slicers[f"p{kicked}t{position}"] = SlicerParams(kick_v=[-0.001 * (position + 1), 0.002 * (position + 1)])
    link = Link(flat(slicers=slicers))
    time, volts, instants, levels = link.waveform(7)
    samples = np.interp(instants, time, volts)
    sent = pam4_symbols(PERIOD)
    middle = np.arange(PERIOD, 2 * PERIOD)
    previous = sent[(middle - 1) % PERIOD]
    expected = CURSOR * sent[middle % PERIOD].astype(float)
    for position, edge in enumerate((-2, 0, 2)):
        decided = previous > edge
        kick = np.where(decided, 0.002, -0.001) * (position + 1)
        expected += np.where(middle % 2 == 1 - kicked, kick, 0.0)
    assert samples == pytest.approx(expected, abs=1e-12)


def test_kickback_follows_the_decisions_not_the_levels():
    slicers = {name: SlicerParams(kick_v=[0.0, 0.003]) if name == "p0t2" else SlicerParams() for name in NAMES}
    link = Link(flat(slicers=slicers))
    ideal = link.waveform(7)
    high = dict(IDEAL, p0t2=127)  # never decides 1: no kick from it
    time, volts, instants, levels = link.waveform(7, codes=high)
    changed = np.interp(instants, time, volts) - np.interp(ideal[2], ideal[0], ideal[1])
    sent = pam4_symbols(PERIOD)
    middle = np.arange(PERIOD, 2 * PERIOD)
    was_three = (sent[(middle - 1) % PERIOD] == 3) & (middle % 2 == 1)
    assert changed[was_three] == pytest.approx(-0.003) and np.all(changed[~was_three] == 0)


@pytest.mark.parametrize("side", [1, -1])
def test_compression_closes_the_compressed_outer_eye(side):
    linear = np.linspace(-0.5, 0.5, 101)
    output = np.where(side * linear > 0.1, linear - 0.2 * (linear - side * 0.1), linear)
    link = Link(flat(compression={"linear_v": list(linear), "output_v": list(output)}))
    height, width, heights, widths = link.eye(7)
    outer = 2 if side > 0 else 0
    # the +-3 level 240 mV -> 0.1 + 0.8 * 0.14 = 212 mV, its eye 132 mV; the other two stay 160 mV
    assert heights[outer] == pytest.approx(0.132, abs=1e-9) and height == pytest.approx(0.132, abs=1e-9)
    assert heights[2 - outer] == pytest.approx(0.16, abs=1e-9)


def test_isi_closes_the_eye_by_its_worst_case():
    time = np.arange(0, 3e-9, STEP)
    pulse = np.where(time < UI, CURSOR, 0.0) + np.where((time >= UI) & (time < 2 * UI), 0.01, 0.0)
    link = Link(flat(pulses={7: list(pulse)}))
    # a post-cursor of 10 mV per level: each inner eye loses 2 * 3 * 10 mV where PRBS7 holds both +-3 neighbours
    assert link.eye(7)[0] == pytest.approx(2 * CURSOR - 0.06, abs=1e-9)


# REPLICA

def test_comparator_balances_and_answers_known_periods():
    link = Link(flat())
    assert link.params.replica.balance() == pytest.approx(15.0, abs=1e-9)
    assert [link.comparator(code, 1) for code in (14, 15, 16)] == [1, 0, 0]
    assert link.comparator(20, 0) == 0 and link.comparator(20, 2) == 1


@pytest.mark.parametrize("mode, answers", [("stuck0", {0}), ("stuck1", {1}), ("inverted", None)])
def test_comparator_modes(mode, answers):
    params = flat()
    params.replica.mode = mode
    link = Link(params)
    found = [link.comparator(code, 1) for code in range(32)]
    if answers is None:
        assert found == [0 if code < 15 else 1 for code in range(32)]
    else:
        assert set(found) == answers


def test_random_comparator_is_seeded():
    def draws(seed):
        params = flat()
        params.replica.mode, params.replica.seed = "random", seed
        link = Link(params)
        return [link.comparator(10, 1) for _ in range(64)]
    assert draws(3) == draws(3) and draws(3) != draws(4) and set(draws(3)) == {0, 1}


# SYNTHETIC SETS

def test_synthetic_meets_its_eye_and_level():
    params = LinkParams.synthetic(outer_mv=240, eye_mv=50, offsets_mv={"p1t1": 22}, balance=15.4)
    link = Link(params)
    assert link.eye(20)[0] == pytest.approx(0.05, abs=1e-6)
    assert link.cursors(20, params.phase)[1][list(link.cursors(20, params.phase)[0]).index(0)] == pytest.approx(0.08)
    assert params.slicers["p1t1"].offset_v == pytest.approx(0.022) and params.slicers["p0t1"].offset_v == 0
    assert params.replica.balance() == pytest.approx(15.4, abs=0.01)
    assert [link.comparator(code, 1) for code in (15, 16)] == [1, 0]
    with pytest.raises(ValueError):
        LinkParams.synthetic(eye_mv=200)
    with pytest.raises(ValueError):
        LinkParams.synthetic(offsets_mv={"p2t1": 5})


# FILES AND GARBLED INPUT

def test_save_and_load_round_trip(tmp_path):
    params = flat()
    path = tmp_path / "link.json"
    params.save(path)
    loaded = LinkParams.load(path)
    assert loaded.pulses.keys() == {7} and loaded.phase == pytest.approx(params.phase)
    assert Link(loaded).eye(7)[0] == pytest.approx(Link(params).eye(7)[0], abs=1e-6)
    assert json.loads(path.read_text())["slicers"]["p0t0"]["ref_gain"] == 1.25


@pytest.mark.parametrize("garble", [
    lambda table: table.pop("pulses"),
    lambda table: table.update(pulse_time=table["pulse_time"][:3]),
    lambda table: table.update(pulse_time=[t * 2 for t in table["pulse_time"]]),
    lambda table: table["pulse_time"].__setitem__(5, 1.0),
    lambda table: table["pulses"].update({"7": ["0.1"] * len(table["pulse_time"])}),
    lambda table: table["pulses"].update({"40": table["pulses"]["7"]}),
    lambda table: table["slicers"].pop("p1t2"),
    lambda table: table["slicers"]["p0t0"].update(dac_v=[0.0] * 127),
    lambda table: table["slicers"]["p0t0"].update(ref_gain=-1.25),
    lambda table: table["replica"].update(mode="sometimes"),
    lambda table: table.update(start_state=4),
    lambda table: table.update(phase=-1e-12),
    lambda table: table.update(extra=1),
    lambda table: table["compression"].update(output_v=table["compression"]["output_v"][::-1]),
])
def test_garbled_parameters_fail(tmp_path, garble):
    path = tmp_path / "link.json"
    flat().save(path)
    table = json.loads(path.read_text())
    garble(table)
    path.write_text(json.dumps(table))
    with pytest.raises(ValueError):
        LinkParams.load(path)


def test_unreadable_file_and_bad_calls_fail(tmp_path):
    with pytest.raises(ValueError):
        LinkParams.load(tmp_path / "missing.json")
    (tmp_path / "bad.json").write_text("{ not json")
    with pytest.raises(ValueError):
        LinkParams.load(tmp_path / "bad.json")
    link = Link(flat())
    with pytest.raises(ValueError):
        link.words(IDEAL, 8, 1)  # no pulse at ccode 8
    with pytest.raises(ValueError):
        link.words(dict(IDEAL, p0t0=128), 7, 1)
    with pytest.raises(ValueError):
        link.words({name: 64 for name in NAMES[:5]}, 7, 1)
    with pytest.raises(ValueError):
        link.comparator(32, 1)


# PARAMETER MEASUREMENTS OF THE LANE BENCH

def bench():
    from whipcord import blocks
    return blocks


def test_replica_fit_places_the_balance():
    lane = bench()
    codes = np.array([0, 6, 12, 18, 24, 31])
    vc = 0.9 * 30 / (30 + codes)  # C1 = 30 + code units: Vc = Vr at code 15.4 for Vr = 0.9 * 30 / 45.4
    vr = np.full(6, 0.9 * 30 / 45.4)
    replica, error, (low, high) = lane.replica_params(codes, vc, vr, [1, 1, 1, 0, 0, 0])
    assert error < 1e-9 and replica.balance() == pytest.approx(15.4, abs=1e-6)
    assert replica.offset_v == 0 and low < 0 < high
    with pytest.raises(ValueError):
        lane.replica_params(codes, vc[::-1], vr, [1, 1, 1, 0, 0, 0])
    with pytest.raises(ValueError):
        lane.replica_params(codes, vc, vr, [0, 1, 1, 0, 0, 0])  # contradicts itself


@pytest.mark.parametrize("decisions, sign", [([1, 1, 1, 1, 0, 0], 1), ([1, 1, 0, 0, 0, 0], -1)])
def test_replica_offset_is_the_smallest_the_decisions_allow(decisions, sign):
    lane = bench()
    codes = np.array([0, 6, 12, 18, 24, 31])
    vc = 0.9 * 30 / (30 + codes)
    vr = np.full(6, 0.9 * 30 / 45.4)
    replica = lane.replica_params(codes, vc, vr, decisions)[0]
    # code 18 read "too small" needs Vc + offset > Vr; code 12 read "too large" needs the opposite
    edge = vr[0] - vc[3] if sign > 0 else vr[0] - vc[2]
    assert replica.offset_v == pytest.approx(edge) and np.sign(replica.offset_v) == sign


def test_static_transfer_gain_and_compression():
    lane = bench()
    pad = np.linspace(-0.6, 0.6, 61)
    out = 0.3 * np.tanh(2 * pad)
    table, gain = lane.static_transfer(pad, out)
    assert gain == pytest.approx(0.6, rel=2e-3)
    assert table["linear_v"][-1] == pytest.approx(gain * 0.6) and table["output_v"][-1] == pytest.approx(out[-1])
    with pytest.raises(ValueError):
        lane.static_transfer(pad, -out)
    with pytest.raises(ValueError):
        lane.static_transfer(pad + 1.0, out)


def test_ramp_average_cancels_the_lag():
    lane = bench()
    time = np.linspace(0, 44e-9, 4401)
    drive = np.interp(time, [0, 2e-9, 22e-9, 24e-9, 44e-9], [-1.2, -1.2, 1.2, 1.2, -1.2])
    lagged = np.interp(time - 0.5e-9, time, drive)  # the output follows 0.5 ns late
    grid, pad, out = lane.ramp_average(time, drive, drive / 2, np.tanh(lagged), (2e-9, 22e-9), (24e-9, 44e-9))
    inside = np.abs(grid) < 1.0
    assert np.max(np.abs(out[inside] - np.tanh(grid[inside]))) < 2e-3
    assert pad == pytest.approx(grid / 2)


def test_pulse_response_is_taken_from_the_launch():
    lane = bench()
    time = np.arange(0, 8e-9, 1e-12)
    volts = 0.01 + np.where((time > 1.7e-9) & (time < 2.2e-9), 0.08, 0.0)
    grid = np.arange(0, 5e-9 + 2.5e-12, 5e-12)
    response = lane.pulse_response(time, volts, 1e-9, grid)
    assert response.max() == pytest.approx(0.08) and grid[np.argmax(response)] == pytest.approx(0.705e-9, abs=6e-12)
    assert response[0] == pytest.approx(0.0)
    with pytest.raises(ValueError):
        lane.pulse_response(time[:5000], volts[:5000], 1e-9, grid)
    with pytest.raises(ValueError):
        lane.pulse_response(time, -volts, 1e-9, grid)


def test_training_result_is_checked(tmp_path):
    lane = bench()
    good = {"codes": dict(IDEAL), "rcode": 16, "ccode": 15, "cal_done": 1, "cal_fail": 0, "train_fail": [0] * 6,
            "train_failures": 0, "trace": [[0.0] + [64] * 6 + [16, 15]]}
    path = tmp_path / "train.json"
    path.write_text(json.dumps(good))
    table, codes = lane.training_result(path)
    assert codes == IDEAL and table["ccode"] == 15
    for garble in ({"codes": {"p0t0": 3}}, {"ccode": 40}, {"train_fail": [0] * 5}, {"codes": dict(IDEAL, p1t2=200)}):
        path.write_text(json.dumps(dict(good, **garble)))
        with pytest.raises(SystemExit):
            lane.training_result(path)
    path.write_text(json.dumps({key: value for key, value in good.items() if key != "trace"}))
    with pytest.raises(SystemExit):
        lane.training_result(path)
    path.write_text("{")
    with pytest.raises(SystemExit):
        lane.training_result(path)


# AGAINST THE TRANSISTOR LANE AT TT

def lane_case():
    return json.loads((CASES / "lane_tt.json").read_text())


def from_cursors(case):
    """LinkParams whose pulse passes through the lane's cursors at its phase, straight between them: exact at
    every sampling instant, which is all that the eye height reads."""
    time = np.arange(0, 5e-9 + STEP / 2, STEP)
    ks = sorted(int(k) for k in case["cursors_v"])
    instants = [case["phase_s"] + k * UI for k in ks]
    values = [case["cursors_v"][str(k)] for k in ks]
    pulse = np.interp(time, instants, values, left=0.0, right=0.0)
    slicers = {f"p{p}t{s}": SlicerParams(kick_v=case["kick_v"][f"t{s}"]) for p in (0, 1) for s in range(3)}
    return LinkParams(pulse_time=list(time), pulses={case["ccode"]: list(pulse)}, compression=case["compression"],
                      slicers=slicers, phase=case["phase_s"]).check()


def test_the_lanes_own_pulse_gives_its_eye_within_two_percent():
    case = lane_case()
    link = Link(from_cursors(case))
    height, width, heights, widths = link.eye(case["ccode"], codes=case["codes"])
    lane = min(case["lane_heights_v"])
    assert abs(height - lane) / lane <= 0.02
    # each eye on its own agrees within 2 % too (the high eye is the furthest, 1.3 % at tt)
    assert np.all(np.abs(np.array(heights) - case["lane_heights_v"]) / case["lane_heights_v"] <= 0.02)


def test_a_wrong_cursor_or_level_breaks_the_agreement():
    case = lane_case()
    for change in ({"1": -2.0}, {"0": 1.05}):
        wrong = json.loads(json.dumps(case))
        for key, factor in change.items():
            wrong["cursors_v"][key] *= factor
        height = Link(from_cursors(wrong)).eye(case["ccode"], codes=case["codes"])[0]
        assert abs(height - min(case["lane_heights_v"])) / min(case["lane_heights_v"]) > 0.02


@pytest.mark.xfail(strict=True, reason="the lane's PRBS7 waveform at tt shows -2.3 +- 0.5 mV against the other phase's "
                   "decision, the block runs' kickback -0.17 mV (doc/failures/model-kickback-lane.md)")
def test_kickback_against_the_lanes_waveform():
    case = json.loads((CASES / "lane_tt_kick.json").read_text())
    step = sum(case["kick_v"][f"t{s}"][1] - case["kick_v"][f"t{s}"][0] for s in range(3))
    assert abs(step - case["lane_kick_step_v"]) <= 3 * case["lane_kick_step_sigma_v"]


def test_decisions_match_a_symbol_by_symbol_evaluation():
    slicers = {name: SlicerParams(kick_v=[-0.03, 0.05]) for name in NAMES}  # large enough to flip decisions
    link = Link(flat(slicers=slicers), seed=5, noise_v=0.02)
    codes = dict(IDEAL, p0t1=70, p1t2=90)
    first, count = 3, 300
    found = link.decisions(codes, 7, first, count)
    reference = Link(flat(slicers=slicers), seed=5, noise_v=0.02)
    values = reference._slicer_values(7, first, count) + reference.rng.normal(0.0, 0.02, count)[None, :]
    sent = pam4_symbols(PERIOD)
    last = np.array([sent[(first - 1) % PERIOD] > edge for edge in (-2, 0, 2)], dtype=int)
    for i in range(count):
        phase = (first + i) % 2
        names = NAMES[3 * phase:3 * phase + 3]
        kick = sum(slicers[other].kick_v[last[k]] for k, other in enumerate(NAMES[3 * (1 - phase):3 * (1 - phase) + 3]))
        decided = np.array([values[3 * phase + k, i] + kick > slicers[name].threshold(codes[name])
                            for k, name in enumerate(names)], dtype=int)
        assert np.array_equal(found[i], decided), i
        last = decided


@pytest.mark.parametrize("start", [0.0, 300e-12])
def test_eye_centre_is_the_middle_of_the_opening(start):
    time = np.arange(0, 3e-9, STEP)
    pulse = np.where((time >= start) & (time < start + UI), CURSOR, 0.0)
    link = Link(flat(pulses={7: list(pulse)}))
    phase, height, width = link.eye_centre(7, span=(100e-12, 1200e-12))
    assert phase == pytest.approx(start + UI / 2, abs=5e-12) and height == pytest.approx(2 * CURSOR)



@pytest.mark.parametrize("aperture", [0.0, 66e-12, -40e-12])
def test_the_decision_instant_not_the_clock_sits_at_the_eye_centre(aperture):
    """The slicers decide one aperture after their clock crossing: the centre search returns the crossing one
    aperture before the eye's centre, and timing() gives the decision instant at the centre."""
    time = np.arange(0, 3e-9, STEP)
    start = 300e-12
    pulse = np.where((time >= start) & (time < start + UI), CURSOR, 0.0)
    params = flat(pulses={7: list(pulse)})
    for slicer in params.slicers.values():
        slicer.aperture_s = aperture
    link = Link(params.check())
    phase, height, width = link.eye_centre(7, span=(100e-12, 1200e-12))
    assert phase == pytest.approx(start + UI / 2 - aperture, abs=5e-12)
    decision, centre = Link(replace(params, phase=phase).check()).timing(7)
    assert decision == pytest.approx(phase + aperture, abs=1e-15)
    assert centre == pytest.approx(start + UI / 2, abs=3e-12)
    # clocked at the old centre, the decisions land one aperture right of it
    decision, centre = Link(replace(params, phase=start + UI / 2).check()).timing(7)
    assert decision - centre == pytest.approx(aperture, abs=3e-12)

def test_threshold_bracket():
    lane = bench()
    assert lane.bracket([0.098, 0.1012, 0.0995, 0.1003], [0, 1, 0, 1]) == pytest.approx((0.0999, 0.0008))
    with pytest.raises(ValueError):
        lane.bracket([0.098, 0.1012], [1, 1])
    with pytest.raises(ValueError):
        lane.bracket([0.08, 0.1012], [1, 0])  # a 1 far below a 0
    assert lane.bracket([0.1, 0.1004], [1, 0]) == pytest.approx((0.1002, -0.0004))
    with pytest.raises(ValueError):
        lane.bracket([0.098, 0.1012], [1, 2])


@pytest.mark.parametrize("order", [1, -1])
def test_kick_solution_separates_the_positions(order):
    lane = bench()
    steps = {0: -0.0002 * order, 1: 0.0001 * order, 2: 0.0003}
    common, slope = 0.0006, 0.01
    levels = {0: -0.1, 1: 0.0, 2: 0.1}
    lows = {0: common + slope * levels[0], 1: common + slope * levels[1] + steps[0],
            2: common + slope * levels[2] + steps[0] + steps[1]}
    highs = {s: lows[s] + steps[s] for s in range(3)}
    kick, found_common, found_slope = lane.kick_solution(lows, highs, levels)
    assert found_common == pytest.approx(common) and found_slope == pytest.approx(slope)
    for s in range(3):
        assert kick[s][1] - kick[s][0] == pytest.approx(steps[s]) and kick[s][0] == pytest.approx(common / 3)


def test_aperture_between_the_last_seen_and_the_first_missed():
    lane = bench()
    offsets = np.array([-62.5, -37.5, -12.5, 12.5, 37.5, 62.5]) * 1e-12
    assert lane.aperture(offsets, [1, 1, 1, 0, 0, 0]) == pytest.approx((0.0, 25e-12))
    assert lane.aperture(offsets[::-1], [0, 0, 1, 1, 1, 1]) == pytest.approx((25e-12, 25e-12))
    with pytest.raises(ValueError):
        lane.aperture(offsets, [1] * 6)
    with pytest.raises(ValueError):
        lane.aperture(offsets, [0, 1, 1, 0, 0, 0])


def test_an_unstarted_bias_stops_the_bench():
    lane = bench()
    time = np.linspace(0, 10e-9, 101)
    lane.bias_started(time, np.full(101, 0.78), 0.8, "pulse")
    with pytest.raises(SystemExit):
        lane.bias_started(time, np.where(time < 2e-9, 0.0, 0.8), 0.8, "pulse")
    with pytest.raises(SystemExit):
        lane.bias_started(time, np.full(101, 1.0), 0.8, "pulse")


def test_bias_nodes_from_a_started_operating_point(tmp_path):
    lane = bench()
    path = tmp_path / "bias_op.txt"
    path.write_text("xbias.pgm = 7.3e-01\nxbias.cgm = 2.58e-01\nxbias.r1n[0] = 6.6e-01\nm.xbias.xm1.m#body = 1e-11\n"
                    "xbias.ngm = 8.3e-01\nxbias.okb = 2.8e-06\nok = 1.8e+00\nibd0 = 7.8e-01\nibctle = 8.1e-01\n")
    nodes = lane.bias_nodes(path)
    assert nodes == {"xbias.pgm": 0.73, "xbias.cgm": 0.258, "xbias.ngm": 0.83, "xbias.okb": 2.8e-6, "ok": 1.8, "ibctle": 0.81}
    text = lane.nodeset(nodes, "xrx.")
    assert text.startswith(".nodeset v(xrx.xbias.pgm)=0.73 ") and " v(ok)=1.8" in text and " v(xrx.ibctle)=0.81" in text
    assert " v(ibctle)=0.81" in lane.nodeset(nodes)
    path.write_text(path.read_text().replace("ok = 1.8e+00", "ok = 2.0e-03"))
    with pytest.raises(SystemExit):
        lane.bias_nodes(path)
    with pytest.raises(SystemExit):
        lane.bias_nodes(tmp_path / "missing.txt")


@pytest.mark.parametrize("rising, start", [(0.8e-9, 0.55e-9), (0.3e-9, 0.05e-9), (1.1e-9, 0.85e-9), (2.75e-9, 0.5e-9)])
def test_clocks_start_low_in_their_first_low_half(rising, start):
    lane = bench()
    text = lane.clock_source("ck", 1.8, rising)
    assert text.endswith(f"* (time > {start:.6g})")
    # the clock is low at its start: half a period away from its next rising edge, a quarter before it
    assert np.sin(2 * np.pi * 1e9 * (start - rising)) == pytest.approx(-1.0, abs=1e-9)


def test_noise_and_jitter_are_seeded_and_off_by_default():
    params = LinkParams.synthetic(eye_mv=20)
    codes = dict(IDEAL, p0t1=68)  # a middle threshold near the eye's edge, where noise flips decisions
    runs = [Link(params, seed=seed, noise_v=NOISE_V, jitter_s=JITTER_S).words(codes, 15, 400) for seed in (3, 3, 4)]
    assert np.array_equal(runs[0], runs[1]) and not np.array_equal(runs[0], runs[2])
    quiet = [Link(params, seed=seed).words(codes, 15, 400) for seed in (3, 4)]
    assert np.array_equal(quiet[0], quiet[1])
