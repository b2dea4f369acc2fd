"""Run demux_states.sp at one corner: per start state, the rotation that puts the words in symbol order and the
errors left after it; from state 0's waveforms, the least clock-to-data slack over every flop of the demux.
A rotation is the move of the word boundary against state 0, in symbols (0..7); errors are bit errors after it.
A slack is the time from a D crossing to the capturing clk edge (setup) or back (hold); the flop's own setup and
hold (tspc_tb.sp) come off it to give the margin."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from whipcord.ngspice import Bench  # noqa: E402
HALF = [2, 3, 0, 3, 2, 3, 0, 3, 0, 1, 1, 0, 1, 3, 2, 2]
PATTERN = HALF + [symbol ^ 3 for symbol in HALF]  # as in the deck, symbol k = msb * 2 + lsb
WORDS = 5


def symbols(words):
    """d15/d14 is the oldest symbol of a word, d1/d0 the newest."""
    return [(word >> (14 - 2 * i)) & 3 for word in words for i in range(8)]


def best_lag(stream):
    errors = {lag: sum(bin(a ^ PATTERN[(j + lag) % 32]).count("1") for j, a in enumerate(stream)) for lag in range(32)}
    lag = min(errors, key=errors.get)
    return lag, errors[lag]


def crossings(t, v, level, rising=None):
    above = v > level
    k = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        k = k[above[k + 1] == rising]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def slacks(waves, netlist, start):
    """Per flop: clk edge minus the last D crossing (setup), next D crossing minus the clk edge (hold)."""
    names = open(waves).readline().split()
    data = np.loadtxt(waves, skiprows=1)
    t, vs = data[:, 0], 0.5 * data[:, 1:].max()
    node = {name: data[:, i] for i, name in enumerate(names)}

    def wave(net):
        return node.get(f"v(xdut.{net})", node.get(f"v({net})"))

    worst = {"setup": (np.inf, ""), "hold": (np.inf, "")}
    for line in open(netlist):
        words = line.split()
        if len(words) == 7 and words[6] == "tspc_dff" and wave(words[1]) is not None and wave(words[2]) is not None:
            edges = crossings(t, wave(words[2]), vs, rising=True)
            edges = edges[(edges > start) & (edges < t[-1] - 2e-9)]
            change = crossings(t, wave(words[1]), vs)
            for edge in edges:
                before, after = change[change <= edge], change[change > edge]
                if before.size:
                    worst["setup"] = min(worst["setup"], (edge - before[-1], words[0]))
                if after.size:
                    worst["hold"] = min(worst["hold"], (after[0] - edge, words[0]))
    return worst


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args()
    bench = Bench("demux_states", ["tspc_dff", "tspc_div2"], args.corner, folder=args.dir)
    deck = [line for line in (ROOT / "benches/demux_states.sp").read_text().split("\n") if line.strip() != ".end"]
    stdout = bench.simulate("demux_states", "\n".join(deck[1:]), [ROOT / "spice/demux.spice"], title=deck[0])
    folder, corner = bench.folder, bench.corner
    samples = re.findall(r"^sample state (\d) fall \d+ t_ns (\S+) word (\d+)", stdout, re.M)
    total, lag0 = 0, 0
    for state in range(4):
        rows = [(float(t), int(w)) for s, t, w in samples if int(s) == state]
        spacing = np.diff([t for t, _ in rows])
        if len(rows) != WORDS or np.any(np.abs(spacing - 4e-9) > 0.1e-9):
            raise SystemExit(f"demux_states: state {state}: {len(rows)} samples, not {WORDS} at 4 ns")
        lag, errors = best_lag(symbols([w for _, w in rows]))
        lag0 = lag if state == 0 else lag0
        print(f"state_{state}_rotation = {(lag - lag0) % 8}")
        print(f"state_{state}_errors = {errors}")
        total += errors
    print(f"start_state_errors = {total}")
    print(f"bits_compared = {4 * WORDS * 16}")
    power = re.search(r"^power_uw\s*=\s*(\S+)", stdout, re.M)
    if not power:
        raise SystemExit("demux_states: the run printed no power_uw")
    print(f"power_uw = {float(power[1]):.0f}")
    worst = slacks(folder / "waves_state0.txt", ROOT / "spice/demux.spice", start=8e-9)
    for kind in ("setup", "hold"):
        if not np.isfinite(worst[kind][0]):
            raise SystemExit(f"demux_states: no {kind} slack was measured")
        print(f"slack_{kind}_ps = {worst[kind][0] * 1e12:.0f}")
        print(f"# least {kind} slack at {worst[kind][1]} ({corner})")


if __name__ == "__main__":
    main()
