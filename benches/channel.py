"""Channel bench: SDD21 at 1 GHz, DC loss, and the transient pulse against the inverse FFT of SDD21."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from whipcord.lane import COUPLING_F  # noqa: E402
from whipcord.s21 import pulse_error  # noqa: E402

WIDTH, EDGE, START = 500e-12, 60e-12, 1e-9


def read_columns(path, columns):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 * columns or not len(data):
        raise SystemExit(f"{path}: unexpected columns")
    return data


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=str(ROOT / "build/run/channel"))
    parser.add_argument("--plot", help="write the channel-loss PNG here")
    args = parser.parse_args()
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    # the deck with its board coupling set from the one value that every deck with the coupling takes
    lines = (ROOT / "benches/channel.sp").read_text().split("\n")
    deck = folder / "channel.sp"
    deck.write_text("\n".join([lines[0], f".param coupling={COUPLING_F:.6g}", *lines[1:]]))
    done = subprocess.run([sys.executable, str(ROOT / "benches/run.py"), str(deck), "--cells", "", "--dir", str(folder)],
                          capture_output=True, text=True, cwd=ROOT)
    if done.returncode:
        raise SystemExit(f"channel simulation failed: {done.stderr.strip()}")
    for line in done.stdout.splitlines():
        if line.startswith("sdd21_"):
            name, value = line.split("=")
            print(f"{name.strip()} = {float(value.split()[0]):.3f}")

    lin = read_columns(folder / "sdd21_lin.txt", 2)
    freqs, s21 = lin[:, 0], lin[:, 1] + 1j * lin[:, 3]
    tran = read_columns(folder / "pulse.txt", 1)
    time, pulse = tran[:, 0] - START, tran[:, 1]
    keep = (time >= 0) & (time < 20e-9)
    error = pulse_error(freqs, s21, WIDTH, EDGE, time[keep], pulse[keep])
    print(f"pulse_peak_mv = {1e3 * pulse.max():.2f}")
    print(f"pulse_vs_fft_error_pct = {100 * error:.3f}")

    if args.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        from whipcord.s21 import pulse_from_s21
        log = read_columns(folder / "sdd21_log.txt", 2)
        figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
        left.semilogx(log[:, 0] / 1e9, 20 * np.log10(np.abs(log[:, 1] + 1j * log[:, 3])))
        left.axvline(1, color="grey", lw=0.6)
        left.axhline(-8, color="grey", lw=0.6)
        left.set(xlabel="frequency (GHz)", ylabel="SDD21 (dB)", title="channel with pads, ngspice ac", xlim=(1e-3, 20), ylim=(-40, 2))
        window = keep & (time < 4e-9)
        right.plot(1e9 * time[window], 1e3 * pulse[window], label="ngspice transient")
        right.plot(1e9 * time[window], 1e3 * pulse_from_s21(freqs, s21, WIDTH, EDGE, time[window]), "--", label="IFFT of SDD21")
        right.set(xlabel="time (ns)", ylabel="mV (1 V, 500 ps pulse)", title="pulse response")
        right.legend(fontsize=8)
        figure.tight_layout()
        figure.savefig(args.plot, dpi=80)


if __name__ == "__main__":
    main()
