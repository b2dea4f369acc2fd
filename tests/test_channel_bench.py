"""The channel netlist in ngspice: loss at 1 GHz, DC loss, and its pulse against the inverse FFT of its SDD21."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_channel_in_ngspice(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/channel.py"), "--dir", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    assert abs(figures["sdd21_1ghz_db"] + 8.0) <= 0.3
    assert figures["sdd21_10mhz_db"] >= -1.0
    assert figures["pulse_vs_fft_error_pct"] < 2.0
