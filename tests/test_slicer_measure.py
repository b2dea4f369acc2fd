import math

import pytest

from whipcord import slicer


def linear(step, offset=0.0):
    return lambda code: offset + (code - 63.5) * step


def test_clouds_and_edges():
    cloud = slicer.clouds(0.24)
    assert cloud[3] == pytest.approx((0.216, 0.264))
    assert cloud[1] == pytest.approx((0.056, 0.104))
    assert cloud[-3] == pytest.approx((-0.264, -0.216))
    assert slicer.eye_edges("t2", 0.24) == pytest.approx((0.104, 0.216))
    assert slicer.eye_edges("t0", 0.24) == pytest.approx((-0.216, -0.104))
    assert slicer.eye_edges("t1", 0.24) == pytest.approx((-0.056, 0.056))
    assert slicer.ideal_threshold("t2", 0.264) == pytest.approx(0.176)
    assert slicer.ideal_threshold("t0", 0.24) == pytest.approx(-0.16)


def test_errors_sides():
    # below the near edge the +1 cloud decides 1; at or above the far edge the +3 cloud decides 0
    assert slicer.errors("t2", 0.10, 0.24)
    assert not slicer.errors("t2", 0.15, 0.24)
    assert slicer.errors("t2", 0.216, 0.24)
    assert slicer.errors("t0", -0.10, 0.24)
    assert not slicer.errors("t0", -0.15, 0.24)


def test_window_and_midway_known_answer():
    # 5 mV a code: t2's clean codes are 85..106, the logic sets 95, 2.5 mV below the ideal 160 mV
    window = slicer.error_window("t2", linear(0.005), 0.24)
    assert window == (85, 106)
    assert slicer.midway(window) == 95
    assert linear(0.005)(95) - slicer.ideal_threshold("t2", 0.24) == pytest.approx(-0.0025)
    # a +20 mV offset moves the window four codes down
    assert slicer.error_window("t2", linear(0.005, 0.02), 0.24) == (81, 102)
    # t0 mirrors t2
    assert slicer.error_window("t0", linear(0.005), 0.24) == (21, 42)
    assert slicer.midway((21, 42)) == 31


def test_window_sign_and_reach():
    # a threshold that falls with the code puts t2's window where t0's belongs
    assert slicer.midway(slicer.error_window("t2", linear(-0.005), 0.24)) == 31
    # too little reach: the window runs into code 127
    window = slicer.error_window("t2", linear(0.002), 0.24)
    assert window[1] == 127 and slicer.midway(window) is None
    # no reach at all
    assert slicer.error_window("t2", lambda code: 0.0, 0.24) is None
    assert slicer.midway(None) is None


def test_window_picks_the_longest_run_in_either_order():
    def two_runs(first_long):
        short, long = range(10, 13), range(40, 50)
        runs = (long, short) if first_long else (short, long)
        clean = set(runs[0]) | set(runs[1])
        return lambda code: 0.15 if code in clean else 0.0
    assert slicer.error_window("t2", two_runs(True), 0.24) == (40, 49)
    assert slicer.error_window("t2", two_runs(False), 0.24) == (40, 49)
    # equal runs: the first is kept
    equal = lambda code: 0.15 if code in (10, 11, 40, 41) else 0.0
    assert slicer.error_window("t2", equal, 0.24) == (10, 11)


def test_midway_rounds_down_and_rejects_garbage():
    assert slicer.midway((5, 8)) == 6
    assert slicer.midway((5, 9)) == 7
    assert slicer.midway((0, 10)) is None
    with pytest.raises(ValueError):
        slicer.midway((10, 5))
    with pytest.raises(ValueError):
        slicer.midway((120, 130))


def test_flip_point_known_answer():
    flip, gain = slicer.flip_point([(0.001, 0.02), (0.003, -0.01)])
    assert flip == pytest.approx(0.0023333, rel=1e-4)
    assert gain == pytest.approx(-15.0)
    # order of probes does not matter
    assert slicer.flip_point([(0.003, -0.01), (0.001, 0.02)])[0] == pytest.approx(flip)
    # one probe with a known gain
    assert slicer.flip_point([(0.001, 0.02)], gain=-15.0)[0] == pytest.approx(flip)
    # a factor of two in the gain moves the answer
    assert slicer.flip_point([(0.001, 0.02)], gain=-30.0)[0] == pytest.approx(0.0016667, rel=1e-4)


def test_line_through():
    assert slicer.line_through([(0, 1.0), (2, 5.0), (4, 9.0)]) == pytest.approx((2.0, 1.0))
    # a single outlier pulls the least-squares line, not an end segment
    slope, intercept = slicer.line_through([(90, 0.150), (95, 0.1725), (100, 0.20)])
    assert slope == pytest.approx(0.005) and intercept + 95 * slope == pytest.approx(0.5225 / 3)
    with pytest.raises(ValueError):
        slicer.line_through([(1, 0.1), (1, 0.2)])
    with pytest.raises(ValueError):
        slicer.line_through([(1, 0.1)])


def test_flip_point_rejects_bad_input():
    with pytest.raises(ValueError):
        slicer.flip_point([])
    with pytest.raises(ValueError):
        slicer.flip_point([(0.001, 0.02)])
    with pytest.raises(ValueError):
        slicer.flip_point([(0.001, math.nan), (0.002, 0.01)])
    with pytest.raises(ValueError):
        slicer.flip_point([(0.001, 0.01), (0.001, 0.02)])
    with pytest.raises(ValueError):
        slicer.flip_point([(0.001, 0.01), (0.002, 0.01)])


def test_edge_tests_levels_bits_and_memory():
    tests = slicer.edge_tests("t2", 0.24)
    # lower: the top of the +1 cloud, lsb 1 (symbol +1 = 11), after the top of the +3 cloud
    assert tests["lower"]["level"] == pytest.approx(0.104) and tests["lower"]["wanted"] == 1
    assert tests["lower"]["previous"] == pytest.approx(0.264) and tests["lower"]["bit"] == "lsb"
    # upper: the bottom of the +3 cloud, lsb 0 (symbol +3 = 10), after the bottom of the -3 cloud
    assert tests["upper"]["level"] == pytest.approx(0.216) and tests["upper"]["wanted"] == 0
    assert tests["upper"]["previous"] == pytest.approx(-0.264)
    low = slicer.edge_tests("t0", 0.24)
    assert low["lower"]["level"] == pytest.approx(-0.216) and low["lower"]["wanted"] == 0
    assert low["upper"]["level"] == pytest.approx(-0.104) and low["upper"]["wanted"] == 1
    middle = slicer.edge_tests("t1", 0.24)
    assert middle["lower"]["bit"] == "msb" and middle["lower"]["wanted"] == 0 and middle["upper"]["wanted"] == 1
    assert middle["lower"]["level"] == pytest.approx(-0.056) and middle["upper"]["level"] == pytest.approx(0.056)
    # each test's previous symbol lies on the far side of the slicer's threshold from the test level
    for role in ("t0", "t1", "t2"):
        ideal = slicer.ideal_threshold(role, 0.24)
        for test in slicer.edge_tests(role, 0.24).values():
            assert (test["level"] - ideal) * (test["previous"] - ideal) < 0


def test_held_codes_as_the_logic_holds_them():
    assert slicer.HELD["t2"] == {"t0": 0}
    assert slicer.HELD["t0"] == {"t2": 127}
    assert slicer.HELD["t1"] == {"t0": 64, "t2": 64}


def test_predict_edge_known_answer():
    # 5 mV a code, 160 mV at code 95: the +1 top (104 mV) is first reached at code 84 (105 mV)
    assert slicer.predict_edge("lower", 0.104, 95, 0.160, 0.005) == 84
    # the +3 bottom (216 mV): code 106 reads 215 mV, below it; 107 reads 220 mV
    assert slicer.predict_edge("upper", 0.216, 95, 0.160, 0.005) == 106
    # a factor of two in the slope halves the distance
    assert slicer.predict_edge("upper", 0.216, 95, 0.160, 0.010) == 100
    # an offset of +20 mV moves both edges four codes down
    assert slicer.predict_edge("lower", 0.104, 95, 0.180, 0.005) == 80
    assert slicer.predict_edge("upper", 0.216, 95, 0.180, 0.005) == 102
    # clamped to the code range
    assert slicer.predict_edge("upper", 0.5, 95, 0.160, 0.005) == 127
    with pytest.raises(ValueError):
        slicer.predict_edge("lower", 0.104, 95, 0.160, -0.005)
    with pytest.raises(ValueError):
        slicer.predict_edge("middle", 0.104, 95, 0.160, 0.005)
    with pytest.raises(ValueError):
        slicer.predict_edge("lower", math.nan, 95, 0.160, 0.005)


def walk(side, start, clean_of):
    """Drive edge_walk against a known clean/err map; return the outcome and the codes decided."""
    decided = {}
    for _ in range(20):
        state, code = slicer.edge_walk(decided, side, start)
        if state != "decide":
            return state, code, sorted(decided)
        decided[code] = clean_of(code)
    raise AssertionError("the walk did not end")


def test_edge_walk_known_answers():
    window = lambda code: 84 <= code <= 106
    # predicted right: two decisions bracket each edge
    assert walk("lower", 84, window) == ("edge", 84, [83, 84])
    assert walk("upper", 106, window) == ("edge", 106, [106, 107])
    # predicted two codes inside or outside: the walk goes the right way
    assert walk("lower", 86, window)[:2] == ("edge", 84)
    assert walk("lower", 81, window)[:2] == ("edge", 84)
    assert walk("upper", 104, window)[:2] == ("edge", 106)
    assert walk("upper", 109, window)[:2] == ("edge", 106)
    # a window reaching the ends: edge 0 or 127, which midway turns into a failure
    assert walk("lower", 3, lambda code: code <= 40)[:2] == ("edge", 0)
    assert walk("upper", 124, lambda code: code >= 20)[:2] == ("edge", 127)
    assert slicer.midway(slicer.window_from_edges(0, 40)) is None
    # no clean code at all
    assert walk("lower", 120, lambda code: False)[:2] == ("none", None)
    assert walk("upper", 5, lambda code: False)[:2] == ("none", None)


def test_edge_walk_non_monotonic_step():
    # a code that errs inside the clean run next to the edge ends the run there, as the logic's count would
    clean = lambda code: 84 <= code <= 106 and code != 86
    assert walk("lower", 88, clean)[:2] == ("edge", 87)


def test_edge_walk_rejects_garbage():
    with pytest.raises(ValueError):
        slicer.edge_walk({130: True}, "lower", 84)
    with pytest.raises(ValueError):
        slicer.edge_walk({}, "up", 84)


def test_window_from_edges():
    assert slicer.window_from_edges(84, 106) == (84, 106)
    assert slicer.midway(slicer.window_from_edges(84, 106)) == 95
    assert slicer.window_from_edges(None, 106) is None
    assert slicer.window_from_edges(90, 80) is None


def test_parallel_rc_known_answer():
    r, c, f = 153.0, 290e-15, 1e9
    z = lambda freq: 1 / (1 / r + 2j * math.pi * freq * c)
    resistance, capacitance = slicer.parallel_rc(z(1e7), z(f), f)
    assert resistance == pytest.approx(r, rel=2e-3)
    assert capacitance == pytest.approx(c, rel=1e-6)
    # a factor of two in the frequency halves the capacitance read
    assert slicer.parallel_rc(z(1e7), z(f), 2 * f)[1] == pytest.approx(c / 2, rel=1e-6)
    with pytest.raises(ValueError):
        slicer.parallel_rc(complex(math.nan, 0), z(f), f)
    with pytest.raises(ValueError):
        slicer.parallel_rc(-50, z(f), f)
    with pytest.raises(ValueError):
        slicer.parallel_rc(z(1e7), complex(10, 100), f)   # inductive: no capacitance


def test_edge_walk_far_prediction_steps_out_then_halves():
    window = lambda code: 84 <= code <= 106
    state, edge, codes = walk("lower", 96, window)
    assert (state, edge) == ("edge", 84)
    assert len(codes) <= 9 and 80 in codes   # 96, 95, 94, 92, 88, 80, then halving
    state, edge, codes = walk("upper", 95, window)
    assert (state, edge) == ("edge", 106) and len(codes) <= 9
    # far on the erring side
    assert walk("upper", 120, window)[:2] == ("edge", 106)
    assert walk("lower", 60, window)[:2] == ("edge", 84)


def test_bracket_nearest_each_side_in_any_order():
    probes = [(-0.170, 0.05), (-0.150, -0.04), (-0.162, 0.01), (-0.158, -0.02)]
    assert slicer.bracket(probes) == ((-0.162, 0.01), (-0.158, -0.02))
    assert slicer.bracket(list(reversed(probes))) == ((-0.162, 0.01), (-0.158, -0.02))
    # a positive differential means below the flip: swapping the signs swaps the sides
    swapped = [(v, -d) for v, d in probes]
    assert slicer.bracket(swapped) == ((-0.150, 0.04), (-0.170, -0.05))
    # one side only
    assert slicer.bracket([(-0.162, 0.029), (-0.155, 0.031)]) is None
    assert slicer.bracket([]) is None
    with pytest.raises(ValueError):
        slicer.bracket([(math.nan, 0.01), (0.0, -0.01)])


def test_next_probe_one_side_steps_past_the_flip_at_the_gain():
    # flip at -164 mV, gain -15 V/V: a probe at -162 mV reads -0.03 V; at the true gain the step aims 0.5 mV past
    assert slicer.next_probe([(-0.162, -0.03)], -15.0) == pytest.approx(-0.1645)
    # a gain of half the true one doubles the step (4 mV, then 0.5 mV past)
    assert slicer.next_probe([(-0.162, -0.03)], -7.5) == pytest.approx(-0.1665)
    # below the flip (positive differential) the step goes up
    assert slicer.next_probe([(-0.166, 0.03)], -15.0) == pytest.approx(-0.1635)
    # a saturated probe steps 20 mV; a tiny differential still steps 2 mV; zero counts as above the flip
    assert slicer.next_probe([(0.0, 0.5)], -15.0) == pytest.approx(0.02)
    assert slicer.next_probe([(0.0, -0.001)], -15.0) == pytest.approx(-0.002)
    assert slicer.next_probe([(0.0, 0.0)], -15.0) == pytest.approx(-0.002)


def test_next_probe_secant_of_two_probes_on_one_side():
    # the last two probes above the flip on a line of -10 V/V through -164 mV: the secant overrides the gain given
    probes = [(-0.158, -0.06), (-0.161, -0.03)]
    assert slicer.next_probe(probes, -40.0) == pytest.approx(-0.1645)
    assert slicer.next_probe(list(reversed(probes)), -40.0) == pytest.approx(-0.1645)
    # a secant of the wrong sign (decision memory) falls back to the gain, from the last probe
    assert slicer.next_probe([(-0.158, -0.03), (-0.161, -0.06)], -15.0) == pytest.approx(-0.1655)
    # a rising differential on one side does not stall the search: each step goes on from the last probe
    probes = [(-0.1618, 0.0287), (-0.1570, 0.0570)]
    assert slicer.next_probe(probes, -15.0) == pytest.approx(-0.1570 + 0.0570 / 15 + 0.0005)


def test_next_probe_bracket_interpolates_then_aims_past():
    # probes at -170 mV (+0.06) and -162 mV (-0.02): the line crosses at -164 mV, nearer the upper probe, so the next
    # probe aims 0.5 mV below it to land on the other side of the flip from that probe
    assert slicer.next_probe([(-0.170, 0.06), (-0.162, -0.02)], -15.0) == pytest.approx(-0.1645)
    # swapped distances: crossing at -168 mV, nearer the lower probe, so 0.5 mV above it
    assert slicer.next_probe([(-0.170, 0.02), (-0.162, -0.06)], -15.0) == pytest.approx(-0.1675)
    # kept inside the inner 80 % of a narrow bracket
    assert slicer.next_probe([(-0.1642, 0.0001), (-0.1640, -0.03)], -15.0) == pytest.approx(-0.16402)
    # crossed probes give their middle
    assert slicer.next_probe([(-0.160, 0.01), (-0.164, -0.01)], -15.0) == pytest.approx(-0.162)


def test_next_probe_rejects_garbage():
    with pytest.raises(ValueError):
        slicer.next_probe([], -15.0)
    with pytest.raises(ValueError):
        slicer.next_probe([(0.0, 0.01)], 15.0)
    with pytest.raises(ValueError):
        slicer.next_probe([(0.0, 0.01)], math.nan)
    with pytest.raises(ValueError):
        slicer.next_probe([(math.nan, 0.01)], -15.0)


def test_crossing_known_answer():
    # 5 mV a code, 160 mV at code 95: 104 mV is reached 11.2 codes down
    assert slicer.crossing(0.104, 95, 0.160, 0.005) == pytest.approx(83.8)
    assert slicer.crossing(0.216, 95, 0.160, 0.010) == pytest.approx(100.6)
    with pytest.raises(ValueError):
        slicer.crossing(0.104, 95, 0.160, 0.0)
    with pytest.raises(ValueError):
        slicer.crossing(math.inf, 95, 0.160, 0.005)


def test_edge_crossing_sides():
    # a lower edge at 84 is the first code at or above the level: the crossing lies in (83, 84]
    assert slicer.edge_crossing("lower", 84) == 83.5
    # an upper edge at 106 is the last code below it: the crossing lies in (106, 107]
    assert slicer.edge_crossing("upper", 106) == 106.5
    with pytest.raises(ValueError):
        slicer.edge_crossing("middle", 84)


def test_walk_start_two_decisions_around_the_crossing():
    # the nearest code, rounding half up, clamped
    assert slicer.walk_start(83.8) == 84
    assert slicer.walk_start(83.2) == 83
    assert slicer.walk_start(83.5) == 84
    assert slicer.walk_start(-3.0) == 0
    assert slicer.walk_start(140.0) == 127
    with pytest.raises(ValueError):
        slicer.walk_start(math.nan)
    # from that start the walk decides two codes whenever the true crossing lies in (start - 1, start + 1], which holds
    # any error under half a code, on either side, for either edge
    for predicted in (83.2, 83.5, 83.8):
        start = slicer.walk_start(predicted)
        for true in (predicted - 0.45, predicted, predicted + 0.45, start - 0.99, start + 1.0):
            lower = math.ceil(true)               # first code at or above the level
            upper = math.ceil(true) - 1           # last code below it
            state, edge, codes = walk("lower", start, lambda code: code >= lower)
            assert (state, edge, len(codes)) == ("edge", lower, 2), (predicted, true, codes)
            state, edge, codes = walk("upper", start, lambda code: code <= upper)
            assert (state, edge, len(codes)) == ("edge", upper, 2), (predicted, true, codes)
