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
