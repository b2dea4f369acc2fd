import re
import subprocess
from pathlib import Path

import pytest

from tb.run import ROOT, reset_test
from whipcord.prbs import PERIOD, prbs7_bits

# Icarus Verilog runs every test here: without it they fail, naming it
pytestmark = pytest.mark.usefixtures("icarus")


def bits_value(bits):
    """First bit in time in the top bit, as the RTL orders a word."""
    return int("".join(str(int(bit)) for bit in bits), 2)


@pytest.fixture(scope="module")
def prbs_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("prbs")
    image = folder / "prbs.vvp"
    sources = [ROOT / "tb" / "prbs_tb.sv", ROOT / "rtl" / "prbs_generator.sv", ROOT / "rtl" / "prbs_checker.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], check=True)
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True).stdout


def test_reset_test_finds_no_unknown_output(tmp_path):
    assert reset_test(tmp_path) == 0


def test_generators_give_the_msb_and_lsb_of_the_sent_symbols(prbs_run):
    found = {int(h): (int(m), int(l)) for h, m, l in re.findall(r"^generator (\d+) (\d+) (\d+)$", prbs_run, re.M)}
    assert len(found) == 127
    bits = prbs7_bits(2 * (3 * PERIOD))
    msb, lsb = bits[0::2], bits[1::2]
    for k in range(7, 7 + PERIOD):
        history = sum(int(msb[k - 1 - i]) << i for i in range(7))  # bit 0 the newest symbol
        assert found[history] == (bits_value(msb[k:k + 16]), bits_value(lsb[k:k + 16])), k


def test_checker_ignores_zeros_and_counts_each_bit_error(prbs_run):
    assert "zeros locked 0" in prbs_run
    assert re.search(r"^stream locked 1 errors 2$", prbs_run, re.M)


def test_reset_test_fails_on_a_missing_source(tmp_path, monkeypatch):
    monkeypatch.setattr("tb.run.RTL", [Path(ROOT / "rtl" / "cal.sv")])
    with pytest.raises(SystemExit):
        reset_test(tmp_path)
