"""Development stand-in for the lane: TX, channel and pads into an ideal termination and a linear CTLE
(one zero at 300 MHz, 7.5 dB of peaking), decided by ideal comparators in Python. It settles levels,
sampling phase and the bit comparison; it is never part of the signed-off lane."""

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from whipcord.lane import COUPLING_F, UI, pulse_cursor, pwl_text, tx_pwl  # noqa: E402
from whipcord.prbs import PERIOD, compare, pam4_symbols, symbol_bits  # noqa: E402
from whipcord.eye import eye  # noqa: E402

START = 2e-9
FZ, FP1, FP2, GAIN = 300e6, 300e6 * 10 ** (7.5 / 20), 4e9, 10 ** (-3.5 / 20)


def deck(levels, stop):
    wz, wp1, wp2 = (2 * np.pi * f for f in (FZ, FP1, FP2))
    points = pwl_text(tx_pwl(levels, START))
    return f"""* behavioural lane
.include spice/channel.spice
vsp sp 0 pwl({points})
esn sn 0 sp 0 -1
rsp sp txp 50
rsn sn txn 50
ctxp txp 0 200f
ctxn txn 0 200f
ccp txp chp {COUPLING_F:.6g}
ccn txn chn {COUPLING_F:.6g}
xch chp chn rxp rxn channel
rtp rxp cm 50
rtn rxn cm 50
vcm cm 0 1.0
bdiff d 0 v=v(rxp)-v(rxn)
actle d out ctle
.model ctle s_xfer(gain={GAIN} num_coeff=[{1 / wz:.6e} 1] den_coeff=[{1 / (wp1 * wp2):.6e} {1 / wp1 + 1 / wp2:.6e} 1])
.control
tran 2p {stop:.6g}
wrdata out.txt v(out)
.endc
.end
"""


def run(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run([sys.executable, str(ROOT / "benches/run.py"), str(folder / "deck.sp"), "--cells", "", "--dir", str(folder)],
                          capture_output=True, text=True)
    if done.returncode:
        raise SystemExit(f"simulation failed: {done.stderr.strip()}")
    data = np.loadtxt(folder / "out.txt")
    return data[:, 0], data[:, 1]


def main():
    folder = ROOT / "build/run/lane_behavioural"
    time, response = run(deck([0] * 4 + [3] + [0] * 12, START + 20 * UI), folder / "pulse")
    cursor3, delay, pre, post = pulse_cursor(time, response, START + 4 * UI)
    h0 = cursor3 / 3
    print(f"cursor_mv = {1e3 * h0:.2f}   (per level, from the pulse of a +3 symbol)")
    print(f"pre_cursor_mv = {1e3 * pre / 3:.2f}\npost_cursor_mv = {1e3 * post / 3:.2f}\nsample_delay_ps = {1e12 * delay:.1f}")

    count = PERIOD + 40
    levels = pam4_symbols(count)
    time, out = run(deck(levels, START + (count + 8) * UI), folder / "prbs")
    instants = START + np.arange(count) * UI + delay
    keep = np.arange(count) >= 20
    thresholds = np.array([-2 * h0, 0.0, 2 * h0])
    samples = np.interp(instants[keep], time, out)
    decided = np.sum(samples[:, None] > thresholds[None, :], axis=1) * 2 - 3
    errors, bits, shift = compare(symbol_bits(decided), pam4_symbols(PERIOD))
    index = {-3: 0, -1: 1, 1: 2, 3: 3}
    height, width, _, _ = eye(time, out, instants[keep], np.array([index[int(v)] for v in levels[keep]]))
    print(f"prbs7_errors = {errors}\nprbs7_bits = {bits}\nprbs7_shift = {shift}")
    print(f"eye_height_mv = {1e3 * height:.1f}\neye_width_ps = {1e12 * width:.1f}")
    print(f"outer_level_mv = {1e3 * np.mean(samples[decided == 3]):.1f}")


if __name__ == "__main__":
    main()
