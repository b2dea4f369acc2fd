import pytest

from whipcord.channel import F_TARGET, Ladder, fit, loss_db


def test_fit_meets_the_loss_target():
    ladder = fit()
    assert loss_db(ladder, F_TARGET) == pytest.approx(-8.0, abs=0.01)
    assert loss_db(ladder, 10e6) > -1.0


def test_loss_grows_with_the_branches():
    assert loss_db(Ladder(skin=2, dielectric=2), F_TARGET) < loss_db(Ladder(skin=1, dielectric=1), F_TARGET)
    assert loss_db(Ladder(), 2e9) < loss_db(Ladder(), 1e9) < loss_db(Ladder(), 0.1e9)


def test_committed_netlist_is_the_fit():
    from pathlib import Path

    from whipcord.channel import spice
    committed = Path(__file__).resolve().parent.parent / "spice/channel.spice"
    assert committed.read_text() == spice(fit())
