import json

import numpy as np
import pytest

from tb.harness import (block_bits, changes, check_output, code_errors, error_free_codes, expected_codes,
                        ideal_windows,
                        kick_spread, longest_run, prbs_bits, slicer_inputs, symbol_words, thermometer,
                        write_output)
from whipcord.model import NAMES, Link, LinkParams, SlicerParams
from whipcord.prbs import PERIOD, pam4_symbols, prbs7_bits


@pytest.fixture(scope="module")
def link():
    return Link(LinkParams.synthetic(outer_mv=240, eye_mv=110))


def test_thermometer_per_level():
    assert [list(thermometer(level)) for level in (-3, -1, 1, 3)] == [[0, 0, 0], [1, 0, 0], [1, 1, 0], [1, 1, 1]]


def test_prbs7_lsb_is_msb_64_symbols_ahead():
    bits = prbs7_bits(4 * PERIOD)
    msb, lsb = bits[0::2], bits[1::2]
    assert np.array_equal(lsb[:PERIOD], msb[64:64 + PERIOD])
    assert not np.array_equal(lsb[:PERIOD], msb[63:63 + PERIOD])


def test_prbs_bits_match_the_project_generator_and_prbs31_start():
    assert np.array_equal(prbs_bits(7, 6, 200), prbs7_bits(207)[7:])
    # all-ones start: s(n) = s(n-28) ^ s(n-31) gives 28 zeros, then three ones
    assert list(prbs_bits(31, 28, 31)) == [0] * 28 + [1, 1, 1]
    with pytest.raises(ValueError):
        prbs_bits(7, 6, 10, seed=[0] * 7)


def test_block_bits_order_and_padding():
    text = block_bits([0x8001, 0x00FF], 3)
    assert text == "1000000000000001" + "0000000011111111" + "0" * 16
    with pytest.raises(ValueError):
        block_bits([1, 2, 3, 4], 3)


def test_symbol_words_oldest_in_the_top_bits():
    bits = [1, 0] + [0] * 14 + [0] * 14 + [0, 1]
    assert list(symbol_words(bits)) == [0x8000, 0x0001]
    with pytest.raises(ValueError):
        symbol_words([1, 0, 1])
    with pytest.raises(ValueError):
        symbol_words([2] * 16)


def test_longest_run_and_ties_in_both_orders():
    assert longest_run([3, 4, 5, 9, 10]) == (3, 5)
    assert longest_run([9, 10, 20, 21, 22]) == (20, 22)
    assert longest_run([1, 2, 7, 8]) == (1, 2)
    assert longest_run([]) is None


def test_changes_counts_moves():
    assert changes([15, 15, 16, 15, 15]) == 2
    assert changes([]) == 0


def test_error_free_codes_known_threshold():
    levels = pam4_symbols(PERIOD)
    values = levels * 0.08  # -240, -80, +80, +240 mV, no ISI
    slicer = SlicerParams(offset_v=0.0, ref_gain=1.25)
    codes = error_free_codes(values, slicer, "t1")
    # threshold 5 mV a code around 63.5: -80 mV <= t < +80 mV holds for codes 48 to 79
    assert (codes[0], codes[-1]) == (48, 79)
    upper = error_free_codes(values, slicer, "t2")
    assert (upper[0], upper[-1]) == (80, 111)
    lower = error_free_codes(values, slicer, "t0")
    assert (lower[0], lower[-1]) == (16, 47)


def test_error_free_codes_move_with_the_offset_sign():
    values = pam4_symbols(PERIOD) * 0.08
    up = error_free_codes(values, SlicerParams(offset_v=0.022), "t1")
    down = error_free_codes(values, SlicerParams(offset_v=-0.022), "t1")
    # an offset of +22 mV is 4.4 codes that the DAC must take back
    assert np.mean(up) == pytest.approx(63.5 - 4.4, abs=0.6)
    assert np.mean(down) == pytest.approx(63.5 + 4.4, abs=0.6)


def test_ideal_windows_on_a_synthetic_link(link):
    windows = ideal_windows(link, 15)
    middles = {name: (window[0] + window[1]) / 2 for name, window in windows.items()}
    # outer thresholds near 2/3 of the 240 mV level, 5 mV a code
    assert middles["p0t1"] == pytest.approx(63.5, abs=1)
    assert middles["p0t2"] == pytest.approx(63.5 + 160 / 5, abs=2)
    assert middles["p1t0"] == pytest.approx(63.5 - 160 / 5, abs=2)


def test_slicer_inputs_include_kickback():
    params = LinkParams.synthetic(outer_mv=240, eye_mv=110, kick_mv=3)
    kicked = Link(params)
    with_kick = slicer_inputs(kicked, 15)["p0t1"]
    assert kick_spread(params) == pytest.approx(6e-3)
    for slicer in params.slicers.values():
        slicer.kick_v = [0.0, 0.0]
    difference = with_kick - slicer_inputs(Link(params), 15)["p0t1"]
    # three slicers of the other phase, +-3 mV each by their decisions on the symbol before
    assert set(np.round(difference * 1e3, 6)) <= {-9.0, -3.0, 3.0, 9.0}


def test_code_errors_flags_distance_and_missing_window():
    codes = dict.fromkeys(NAMES, 64)
    windows = dict.fromkeys(NAMES, (60, 68))
    assert code_errors(codes, windows, 1) == {}
    codes["p1t2"] = 70
    windows["p0t0"] = None
    wrong = code_errors(codes, windows, 2)
    assert set(wrong) == {"p1t2", "p0t0"} and wrong["p1t2"] == (70, 64.0)


def test_expected_codes_full_windows_give_their_middles():
    windows = {"p0t0": (20, 40), "p0t1": (50, 77), "p0t2": (90, 110), "p1t0": (21, 41), "p1t1": (52, 76),
               "p1t2": (91, 111)}
    expected = expected_codes(windows)
    assert expected["p0t1"] == (63.5, 0) and expected["p1t2"] == (101.0, 0)
    assert all(fail == 0 for _, fail in expected.values())


def test_expected_codes_end_windows_step_in_by_half_the_widest_full_window_seen():
    # t1 windows 28 and 25 codes wide: t2 at the top steps 14 in from its inner edge, t0 at the bottom 14 out
    windows = {"p0t0": (0, 18), "p0t1": (50, 77), "p0t2": (107, 127), "p1t0": (0, 30), "p1t1": (52, 76),
               "p1t2": (120, 127)}
    expected = expected_codes(windows)
    assert expected["p0t2"] == (121, 1)
    assert expected["p1t2"] == (127, 1)   # 120 + 14 lies beyond the end
    assert expected["p0t0"] == (4, 1)
    assert expected["p1t0"] == (16, 1)
    assert expected["p0t1"] == (63.5, 0)


def test_expected_codes_take_the_widest_window_of_earlier_sweeps_only():
    # a wide full t0 window comes after the t2 sweep and must not widen t2's step; it does widen t0's own
    windows = {"p0t0": (2, 61), "p0t1": (50, 59), "p0t2": (100, 127), "p1t0": (0, 20), "p1t1": (50, 59),
               "p1t2": (100, 127)}
    expected = expected_codes(windows)
    assert expected["p0t2"] == (105, 1)
    assert expected["p1t0"] == (0, 1)    # 20 - 30 lies beyond the end
    windows["p0t0"] = (2, 11)
    assert expected_codes(windows)["p1t0"] == (15, 1)


def test_expected_codes_without_a_full_window_give_the_end_code():
    windows = dict.fromkeys(("p0t1", "p1t1"), (0, 70))
    windows.update(p0t0=None, p1t0=(0, 127), p0t2=(110, 127), p1t2=(0, 5))
    expected = expected_codes(windows)
    assert expected["p0t2"] == (127, 1) and expected["p1t2"] == (0, 1) and expected["p0t1"] == (0, 1)
    assert expected["p0t0"] == (None, 1) and expected["p1t0"] == (None, 1)
    assert set(code_errors(dict.fromkeys(NAMES, 64), windows, 2)) >= {"p0t0", "p1t0"}


def output_table():
    return {"codes": dict.fromkeys(NAMES, 64), "rcode": 15, "ccode": 15, "cal_done": 1, "cal_fail": 0,
            "align_done": 1, "rotation": 0, "train_fail": [0] * 6, "train_failures": 0,
            "trace": [[0.0, *([64] * 6), 16, 16]]}


def test_check_output_accepts_a_whole_table(tmp_path):
    path = tmp_path / "out.json"
    write_output(path, output_table())
    assert json.loads(path.read_text())["ccode"] == 15


@pytest.mark.parametrize("garble", ["missing", "code", "fail", "count", "trace"])
def test_check_output_rejects_garbled_tables(garble):
    table = output_table()
    if garble == "missing":
        del table["rotation"]
    elif garble == "code":
        table["codes"]["p0t2"] = 128
    elif garble == "fail":
        table["train_fail"] = [0] * 5
    elif garble == "count":
        table["train_fail"][3] = 1
    else:
        table["trace"] = [[0.0, 1, 2]]
    with pytest.raises(ValueError):
        check_output(table)


def test_print_cases_counts_failures(capsys):
    from tb.run import print_cases
    rows = [{"name": "a", "passed": True, "figures": {"x": 1}, "notes": []},
            {"name": "b", "passed": False, "figures": {}, "notes": ["no result"]}]
    assert print_cases(rows) == 1
    out = capsys.readouterr().out
    assert "PASS a x=1" in out and "FAIL b" in out
    assert "failures = 1" in out and "cases = 2" in out


def test_missing_simulator_fails_cleanly(monkeypatch):
    from tb import run
    monkeypatch.setattr(run.shutil, "which", lambda tool: None)
    with pytest.raises(SystemExit, match="missing tool"):
        run.need_tools()


def test_case_names_are_unique_and_cover_the_review():
    from tb.cases import all_cases
    names = [case.name for case in all_cases()]
    assert len(names) == len(set(names))
    for needed in ("train_tt", "train_ss", "train_ff", "cal_stuck0", "cal_inverted", "cal_random",
                   "outer_250mv_eye_40mv", "outer_350mv_eye_40mv", "middle_offsets_22mv_ss", "balance_15_4",
                   "start_state_random", "traffic_after_training"):
        assert needed in names


def decision_rows(ccodes, done_from=0):
    """Comparator frames as the bench records them: (time_ns, rcode, periods, cmp, ccode, cal_done)."""
    return [(128.0 * k, 15, 1, k % 2, code, int(k >= done_from)) for k, code in enumerate(ccodes)]


def test_dither_check_counts_changes_after_cal_done():
    from tb.cases import dither_check
    result = {"cal_done": 1, "cal_fail": 0, "decisions": decision_rows([16, 15, 15, 16, 16, 17], done_from=1)}
    passed, figures, notes = dither_check(1, (15, 17))(None, None, result)
    assert figures["ccode_changes"] == 2 and not passed
    passed, figures, notes = dither_check(2, (15, 17))(None, None, result)
    assert passed, notes
    result["decisions"] = decision_rows([16, 15, 16, 15, 17], done_from=1)
    passed, figures, notes = dither_check(5, (15, 17))(None, None, result)
    assert not passed and any("both ways" in note for note in notes)


def test_cal_fail_check_counts_frames_to_the_failure(link):
    from tb.cases import cal_fail_check
    result = {"codes": {"p0t0": 31, "p0t1": 63, "p0t2": 95, "p1t0": 31, "p1t1": 63, "p1t2": 95}, "ccode": 16,
              "cal_done": 0, "cal_fail": 1, "align_done": 1, "train_done": 1, "train_fail": [0] * 6,
              "events": {"cal_fail": 128.0 * 5 + 1}, "decisions": decision_rows([16] * 6)}
    passed, figures, notes = cal_fail_check(6)(link.params, link, result)
    assert figures["frames_to_cal_fail"] == 6 and passed, notes
    passed, figures, notes = cal_fail_check(5)(link.params, link, result)
    assert not passed
    result["events"] = {}
    passed, figures, notes = cal_fail_check(6)(link.params, link, result)
    assert not passed and figures["frames_to_cal_fail"] == -1
