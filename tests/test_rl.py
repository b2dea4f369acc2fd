"""The return-loss deck's port and arithmetic on known loads: the PORT lines and the DC and SDD11 parts of
benches/rl.sp's control block, taken from the deck as they stand and run in ngspice (one thread) on ideal
loads whose SDD11 is known in closed form."""

import math
import re

import pytest

from whipcord.ngspice import ROOT, run_deck

DECK = ROOT / "benches/rl.sp"
F_LOW, F_HIGH = 10e6, 1e9


def part(name):
    """The deck's lines from '* ---- NAME' to '* ---- end NAME', both included."""
    lines = DECK.read_text().splitlines()
    starts = [i for i, line in enumerate(lines) if line.startswith(f"* ---- {name}")]
    ends = [i for i, line in enumerate(lines) if line.strip() == f"* ---- end {name}"]
    assert len(starts) == 1 and len(ends) == 1 and starts[0] < ends[0], f"benches/rl.sp has no single {name} part"
    return "\n".join(lines[starts[0]:ends[0] + 1])


def run(folder, load, name="load"):
    """The deck's port, DC and SDD11 parts around LOAD (lines between inp, inn and vcm); its printed figures."""
    text = "\n".join([f"rl arithmetic on a known load: {name}", load, part("PORT"), ".control", part("DC"),
                      part("SDD11"), ".endc", ".end"])
    output = run_deck(folder, name, text)
    figures = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def sdd11_db(z_side):
    """|SDD11| in dB of a symmetric load of z_side per side to a common node: Zd = 2 z_side against 100 Ohm."""
    return 20 * math.log10(abs((2 * z_side - 100) / (2 * z_side + 100)))


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def test_matched_load_is_below_minus_40_db(tmp_path):
    figures = run(tmp_path, "Vcm vcm 0 1.2\nRlp inp vcm 50\nRln inn vcm 50")
    assert figures["return_loss_db"] < -40
    assert figures["rl_1ghz_db"] < -40
    assert figures["rdiff_ohm"] == pytest.approx(100, abs=0.01)
    assert figures["vcm_v"] == pytest.approx(1.2, abs=1e-6)


@pytest.mark.parametrize("r_side", [100, 25])
def test_mismatch_by_two_either_way_is_one_third(tmp_path, r_side):
    # 200 and 50 Ohm differential both reflect 1/3: -9.54 dB. Dropping the factor 2 on vd would read
    # |vd - 1| = 1/3 at 200 Ohm but 2/3 (-3.5 dB) at 50 Ohm, and 1/2 (-6 dB) on the matched load above.
    figures = run(tmp_path, f"Vcm vcm 0 1.2\nRlp inp vcm {r_side}\nRln inn vcm {r_side}")
    assert figures["return_loss_db"] == pytest.approx(20 * math.log10(1 / 3), abs=0.01)
    assert figures["rl_1ghz_db"] == pytest.approx(20 * math.log10(1 / 3), abs=0.01)
    assert figures["rdiff_ohm"] == pytest.approx(2 * r_side, rel=1e-4)


def test_worst_at_the_top_end(tmp_path):
    # 50 Ohm and 1 pF per side: |SDD11| grows with frequency, the worst is the 1 GHz point
    figures = run(tmp_path, "Vcm vcm 0 1.2\nRlp inp vcm 50\nRln inn vcm 50\nClp inp 0 1p\nCln inn 0 1p")
    expected = sdd11_db(parallel(50, 1 / (2j * math.pi * F_HIGH * 1e-12)))
    assert expected == pytest.approx(-16.18, abs=0.01)
    assert figures["rl_1ghz_db"] == pytest.approx(expected, abs=0.01)
    assert figures["return_loss_db"] == pytest.approx(expected, abs=0.01)


def test_worst_at_the_bottom_end(tmp_path):
    # 100 Ohm per side beside 100 Ohm in series with 100 pF: matched at high frequency, the worst is 10 MHz
    load = "Vcm vcm 0 1.2\nRlp inp vcm 100\nRln inn vcm 100\nRsp inp xp 100\nRsn inn xn 100\nCsp xp vcm 100p\nCsn xn vcm 100p"
    figures = run(tmp_path, load)

    def side(f):
        return parallel(100, 100 + 1 / (2j * math.pi * f * 100e-12))

    assert sdd11_db(side(F_LOW)) == pytest.approx(-11.85, abs=0.01)
    assert figures["return_loss_db"] == pytest.approx(sdd11_db(side(F_LOW)), abs=0.01)
    assert figures["rl_1ghz_db"] == pytest.approx(sdd11_db(side(F_HIGH)), abs=0.01)
    assert figures["rl_1ghz_db"] < figures["return_loss_db"] - 20


def test_missing_node_fails_the_run(tmp_path):
    # no vcm: the DC part's v(vcm) is an ngspice error, which voids the run
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run(tmp_path, "Rlp inp 0 50\nRln inn 0 50")


def test_deck_prints_each_figure_once():
    text = DECK.read_text()
    for name in ("return_loss_db", "rl_1ghz_db", "rdiff_ohm", "vcm_v"):
        assert len(re.findall(rf"(?m)^echo {name} = \$&{name}$", text)) == 1, name
