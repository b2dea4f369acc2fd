"""whipcord/blocks.py and the ngspice runner: figures and CPU accounting. The block runs' measurements (replica
fit, static transfer, pulses, threshold bracket, kickback, aperture, bias checks) are tested in test_model.py and
test_lane.py."""

import math

import pytest

from whipcord import blocks, ngspice
from whipcord.model import ReplicaParams


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def replica():
    return ReplicaParams(vc_per_period=[0.9 * 30 / (30 + code) for code in range(32)], vr=0.9 * 30 / 45.4, offset_v=0.0)


def test_replica_figures_print_the_offset_bracket(capsys):
    blocks.replica_figures(replica(), 0.001, (-0.0437, 0.0351))
    found = figures(capsys.readouterr().out)
    assert found["replica_offset_mv"] == 0.0
    # the ends in mV, each on its own side: a swapped or unscaled end would show
    assert found["replica_offset_low_mv"] == -43.70 and found["replica_offset_high_mv"] == 35.10
    assert found["replica_offset_open_ends"] == 0


@pytest.mark.parametrize("bounds, shown, open_ends", [((-math.inf, 0.012), "replica_offset_high_mv", 1),
                                                       ((0.004, math.inf), "replica_offset_low_mv", 1),
                                                       ((-math.inf, math.inf), None, 2)])
def test_an_open_end_is_counted_not_printed(capsys, bounds, shown, open_ends):
    blocks.replica_figures(replica(), 0.001, bounds)
    found = figures(capsys.readouterr().out)
    ends = {name for name in found if name in ("replica_offset_low_mv", "replica_offset_high_mv")}
    assert ends == ({shown} if shown else set()) and found["replica_offset_open_ends"] == open_ends


def test_an_empty_bracket_fails():
    with pytest.raises(ValueError):
        blocks.replica_figures(replica(), 0.001, (0.01, -0.01))


DECK = "* cpu\nv1 a 0 sin(0 1 1meg)\nr1 a b 1k\nc1 b 0 1n\n.control\ntran 2n 200u\nprint v(b)[10]\n.endc\n.end\n"


def test_run_deck_records_each_runs_cpu(tmp_path):
    before = len(ngspice.CPU)
    ngspice.run_deck(tmp_path, "first", DECK)
    ngspice.run_deck(tmp_path, "second", DECK.replace("200u", "20u"))
    (folder, name, long), (_, second, short) = ngspice.CPU[before:before + 2]
    assert folder == str(tmp_path) and (name, second) == ("first", "second")
    # ten times the simulated span costs more CPU: the two are not swapped or shared
    assert 0 < short < long < 60
    assert (tmp_path / "first.log").read_text().rstrip().endswith(f"(wait4): {long:.2f}")
    assert not list(tmp_path.glob("*.stdout")) and not list(tmp_path.glob("*.stderr"))


def test_run_deck_still_fails_a_broken_deck(tmp_path):
    before = len(ngspice.CPU)
    with pytest.raises(RuntimeError):
        ngspice.run_deck(tmp_path, "broken", "* broken\nq1 a 0 1k\n.control\nop\n.endc\n.end\n")
    assert len(ngspice.CPU) == before + 1  # its time is still counted
