import tomllib
from pathlib import Path

import pytest

from whipcord import header

LOCKED = Path(__file__).resolve().parent.parent / "signoff/whipcord.limits.toml"


def test_hand_run_corners_are_the_locked_ones():
    locked = {corner["name"]: corner for corner in tomllib.loads(LOCKED.read_text())["corner"]}
    assert set(header.CORNERS) == set(locked)
    for name, corner in locked.items():
        setting = header.CORNERS[name]
        assert setting["process"] == corner["process"]
        assert setting["vdd"] == pytest.approx(corner["vdd"])
        assert setting["temp"] == pytest.approx(corner["temp"])
        assert setting["res"] == corner.get("res", "typical") and setting["cap"] == corner.get("cap", "typical")


def test_slow_corner_gets_high_passives_and_a_crossing_swaps_them(monkeypatch):
    text = header.header("ss")
    assert "res_high__cap_high.spice" in text and ".temp 125" in text and ".param vdd=1.71" in text
    crossed = header.header("tt", passives="low", temp=-40)
    assert "res_low__cap_low.spice" in crossed and "parameters_fet_tt" in crossed and ".temp -40" in crossed


def test_garbled_or_empty_limits_fail(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text("[[corner]]\nname = 'tt'\nvdd = \n")
    with pytest.raises(SystemExit):
        header.corners(bad)
    empty = tmp_path / "empty.toml"
    empty.write_text("kind = 'models'\n")
    with pytest.raises(SystemExit):
        header.corners(empty)
    missing = tmp_path / "missing.toml"
    missing.write_text("[[corner]]\nname = 'tt'\nvdd = 1.8\ntemp = 27\n")
    with pytest.raises(SystemExit):
        header.corners(missing)
    with pytest.raises(SystemExit):
        header.header("nokit")
