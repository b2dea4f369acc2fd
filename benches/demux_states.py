"""Run demux_states.sp at one corner: per start state, the rotation that puts the words in symbol order and the
errors left after it; from state 0's waveforms, the least clock-to-data slack over every flop of the demux.
A rotation is the move of the word boundary against state 0, in symbols (0..7); errors are bit errors after it.
A slack is the time from a D crossing to the capturing clk edge (setup) or back (hold); the flop's own setup and
hold (tspc_tb.sp) come off it to give the margin.

The decisions' timing comes first, from the corner's transistors: demux_drive.sp runs one phase's three slicers and
Gray decoder behind the clock buffer and its load; the latest crossing of msb or lsb after a buffered clock edge
(decisions of about 10 mV) is when the data are valid, the earliest (decisions of up to 344 mV) is when they begin
to change. The demux deck's decision sources take their bits at that valid time and hold them until that change
time after the next edge, against the real clock buffer and its slicer load."""

import argparse
import resource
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
EDGES = 60e-12   # the decision sources' two 30 ps edges
CELLS = ["clkbuf", "slicer", "gray", "tspc_dff", "tspc_div2"]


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


def decision_times(waves, start, period=1e-9):
    """(valid, change) in seconds after the buffered clock's rising crossing at half swing: the latest and the
    earliest half-swing crossing of msb or lsb within one period after any edge from start on, as the columns of
    a wrdata file (time, then v(ckb), v(msb), v(lsb), ...) give them. Per output also {name: (valid, change)}."""
    names = open(waves).readline().split()
    data = np.loadtxt(waves, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 10:
        raise SystemExit(f"{waves}: no waveform table")
    node = {name: data[:, i] for i, name in enumerate(names)}
    t = node["time"] if "time" in node else data[:, 0]
    for name in ("v(ckb)", "v(msb)", "v(lsb)"):
        if name not in node:
            raise SystemExit(f"{waves} has no {name}")
    half = 0.5 * node["v(ckb)"].max()
    edges = crossings(t, node["v(ckb)"], half, rising=True)
    edges = edges[(edges >= start) & (edges + period <= t[-1])]
    if not edges.size:
        raise SystemExit(f"{waves}: no clock edge with a whole period after it from {start:.3g} s")
    each = {}
    for name in ("msb", "lsb"):
        change = crossings(t, node[f"v({name})"], half)
        after = [change[(change > edge) & (change <= edge + period)] - edge for edge in edges]
        after = [times for times in after if times.size]
        if not after:
            raise SystemExit(f"{name} never changed after a clock edge in {waves}")
        each[name] = (max(times[-1] for times in after), min(times[0] for times in after))
    valid = max(v for v, _ in each.values())
    change = min(c for _, c in each.values())
    return valid, change, each


def clock_charge(waves, start, window=250e-12):
    """Mean charge (C) into the slicers' clock pins over each rising clock edge: the ammeter's current (column
    i(vam), ngspice's current from the source's + node, the buffer, through it to its - node, the pins) integrated
    from window before to window after each half-swing crossing."""
    names = open(waves).readline().split()
    data = np.loadtxt(waves, skiprows=1, ndmin=2)
    node = {name: data[:, i] for i, name in enumerate(names)}
    if "i(vam)" not in node or "v(ckb)" not in node:
        raise SystemExit(f"{waves} has no i(vam) or v(ckb)")
    t = data[:, 0]
    edges = crossings(t, node["v(ckb)"], 0.5 * node["v(ckb)"].max(), rising=True)
    edges = edges[(edges - window >= start) & (edges + window <= t[-1])]
    if not edges.size:
        raise SystemExit(f"{waves}: no rising clock edge from {start:.3g} s")
    charges = []
    for edge in edges:
        inside = (t >= edge - window) & (t <= edge + window)
        charges.append(np.trapezoid(node["i(vam)"][inside], t[inside]))
    return float(np.mean(charges))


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
    bench = Bench("demux_states", CELLS, args.corner, folder=args.dir)
    drive = [line for line in (ROOT / "benches/demux_drive.sp").read_text().split("\n") if line.strip() != ".end"]
    bench.simulate("demux_drive", "\n".join(drive[1:]), title=drive[0])
    valid, change, each = decision_times(bench.folder / "drive_waves.txt", start=1e-9)
    for name, (late, early) in each.items():
        print(f"{name}_valid_ps = {late * 1e12:.0f}")
        print(f"{name}_change_ps = {early * 1e12:.0f}")
    print(f"decision_valid_ps = {valid * 1e12:.0f}")
    print(f"decision_change_ps = {change * 1e12:.0f}")
    if not 0 < change <= valid < 0.9e-9:
        raise SystemExit(f"demux_states: decisions valid {valid:.3g} s and changing {change:.3g} s after the clock "
                         "leave no window for the decision sources")
    # the sources' two 30 ps edges must fit between the change and the valid time; where they do not, the valid
    # time moves later (a setup slack the smaller by that much)
    valid = max(valid, change + EDGES)
    print(f"source_valid_ps = {valid * 1e12:.0f}")
    deck = (ROOT / "benches/demux_states.sp").read_text()
    default = "tv=0.35n tc=0.15n cload=80f"
    if deck.count(default) != 1:
        raise SystemExit(f"demux_states.sp has no single '{default}' to set")
    load = clock_charge(bench.folder / "drive_waves.txt", start=1e-9) / bench.vdd
    if not 10e-15 < load < 1e-12:
        raise SystemExit(f"demux_states: the three slicers' clock load reads {load * 1e15:.1f} fF")
    print(f"slicer_clock_load_ff = {load * 1e15:.1f}")
    deck = deck.replace(default, f"tv={valid * 1e12:.0f}p tc={change * 1e12:.0f}p cload={load * 1e15:.1f}f")
    deck = [line for line in deck.split("\n") if line.strip() != ".end"]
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
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    main()
