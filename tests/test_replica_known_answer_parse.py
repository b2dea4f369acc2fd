import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "replica_known_answer", Path(__file__).resolve().parent.parent / "benches/replica_known_answer.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# lines of a seed-1 run at tt, as ngspice echoes them
LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
ka                  =  1.800000e+00
two_period_cmp_v = 1.8
zero_period_cmp_v = 4.37709E-07
two_period_after_zero_cmp_v = 1.8
two_period_vc_mv = 805.367
zero_period_vc_mv = 1.28257
zero_period_vr_mv = 413.993
step = 7 chg_ns = 8.10313 dv_mv = 4.6917 cmp_v = 1.8
offset_lo_mv = 4.2292
offset_hi_mv = 4.6917
"""


def test_known_answer_log():
    result = bench.judge(bench.parse(LOG))
    assert result["offset_mv"] == pytest.approx(4.46045)
    assert result["offset_step_mv"] == pytest.approx(0.4625)
    assert (result["zero_period_cmp"], result["two_period_cmp"], result["two_period_after_zero_cmp"]) == (0, 1, 1)
    negative = bench.judge(bench.parse(LOG.replace("= 4.2292", "= -4.1838").replace("= 4.6917\n", "= -3.6928\n")))
    counts = bench.summary({1: result, 2: negative})
    assert (counts["offset_positive_samples"], counts["offset_negative_samples"]) == (1, 1)
    assert counts["known_answer_failures"] == counts["simulation_failures"] == counts["offset_unbracketed"] == 0


def test_wrong_answers_and_unbracketed_flip_count():
    wrong = bench.judge(bench.parse(LOG.replace("zero_period_cmp_v = 4.37709E-07", "zero_period_cmp_v = 1.79")))
    assert wrong["zero_period_cmp"] == 1
    halfway = bench.judge(bench.parse(LOG.replace("two_period_cmp_v = 1.8", "two_period_cmp_v = 0.9")))
    assert halfway["two_period_cmp"] is None
    edge = bench.judge(bench.parse(LOG.replace("offset_hi_mv = 4.6917", "offset_hi_mv = 1000")))
    assert edge["offset_mv"] is None
    counts = bench.summary({1: wrong, 2: halfway, 3: edge, 4: None})
    assert counts["known_answer_failures"] == 2
    assert counts["offset_unbracketed"] == 1 and counts["simulation_failures"] == 1
    assert counts["offset_positive_samples"] == 2 and counts["offset_negative_samples"] == 0


@pytest.mark.parametrize("garbled", [
    LOG.replace("offset_hi_mv = 4.6917\n", ""),
    LOG.replace("zero_period_vr_mv = 413.993", "zero_period_vr_mv = "),
    LOG.replace("two_period_cmp_v = 1.8", "two_period_cmp_v = $&ka"),
    LOG.replace("offset_lo_mv = 4.2292", "offset_lo_mv = nan"),
    LOG + "offset_lo_mv = 3.1\n",
    "",
])
def test_garbled_log_fails(garbled):
    with pytest.raises(ValueError):
        bench.parse(garbled)
