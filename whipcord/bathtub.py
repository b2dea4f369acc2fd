"""Bit-error rate against sampling phase on the link model, with assumed noise and jitter.

Slicer s deciding symbol n at the trained phase plus an offset tau errs with probability

    P_s(n)  = Q(m_s(n) / sigma_s(n))
    m_s(n)  = +-(v_s(n) - threshold_s)        (+ when the sent level lies above the threshold)
    sigma^2 = noise^2 + (dv_s(n)/dt * jitter)^2

where v_s(n) is the model's noiseless slicer input at phase + aperture_s + tau: the pulse sum through the CTLE's
static transfer, plus the other phase's kickback for the previous symbol's right decisions. A wrong t1 flips the
msb and a wrong t0 or t2 the lsb, so

    BER(tau) = sum over n and s of P_s(n) / (2 bits x symbols)

over two PRBS7 periods, which puts every symbol on both phases. Rates are estimates: they hold only as far as the
noise and jitter are Gaussian and as assumed.
"""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from whipcord.model import JITTER_S, NAMES, NOISE_V, UI, Link, LinkParams
from whipcord.prbs import PERIOD

SLOPE_STEP = 1e-12  # central difference for dv/dt
PLOT_FLOOR = -40  # log10 BER drawn no lower
LN10 = math.log(10)


# GAUSSIAN TAIL

def log10_q(x):
    """log10 Q(x) for any finite x. erfc underflows beyond x = 37, so above 30 the asymptotic series is used."""
    x = np.asarray(x, dtype=float)
    if not np.isfinite(x).all():
        raise ValueError("Q needs finite arguments")
    flat = x.ravel()
    result = np.empty_like(flat)
    near = flat < 30
    result[near] = [math.log10(0.5 * math.erfc(value / math.sqrt(2))) for value in flat[near]]
    far = flat[~near]
    series = np.log1p(-1 / far ** 2 + 3 / far ** 4 - 15 / far ** 6)
    result[~near] = (-far ** 2 / 2 - np.log(far * math.sqrt(2 * math.pi)) + series) / LN10
    return result.reshape(x.shape)


def log10_error(margin, slope, noise_v, jitter_s):
    """log10 of each decision's error probability from its signed margin (V) and input slope (V/s)."""
    if not noise_v > 0 or not jitter_s >= 0:
        raise ValueError("the rate needs noise above zero and jitter not below zero")
    sigma = np.sqrt(noise_v ** 2 + (np.asarray(slope, dtype=float) * jitter_s) ** 2)
    return log10_q(np.asarray(margin, dtype=float) / sigma)


def log10_sum(logs):
    """log10 of the sum of 10**logs, without underflow."""
    logs = np.asarray(logs, dtype=float)
    if not len(logs):
        raise ValueError("nothing to add up")
    top = logs.max()
    return float(top + np.log10(np.sum(10.0 ** (logs - top))))


# THE BATHTUB

@dataclass
class Bathtub:
    offsets: np.ndarray  # s, from the trained phase
    log10_ber: np.ndarray
    phase: float  # the trained phase, slicer clock crossing after launch
    noise_v: float
    jitter_s: float
    ccode: int

    def at(self, offset):
        return float(np.interp(offset, self.offsets, self.log10_ber))

    def floor(self):
        """(offset, log10 BER) of the lowest point."""
        index = int(np.argmin(self.log10_ber))
        return float(self.offsets[index]), float(self.log10_ber[index])

    def edges(self, log10_target=-12.0):
        """Offsets (s) of the left and right edges of the span around the lowest point whose rate stays at or
        below the target, interpolated on log10 BER; None when no offset reaches the target."""
        rate, offsets = self.log10_ber, self.offsets
        best = int(np.argmin(rate))
        if rate[best] > log10_target:
            return None
        edges = []
        for direction in (-1, 1):
            index = best
            while 0 <= index + direction < len(rate) and rate[index + direction] <= log10_target:
                index += direction
            outside = index + direction
            if not 0 <= outside < len(rate):
                edges.append(float(offsets[index]))
                continue
            fraction = (log10_target - rate[index]) / (rate[outside] - rate[index])
            edges.append(float(offsets[index] + fraction * (offsets[outside] - offsets[index])))
        return edges[0], edges[1]

    def width(self, log10_target=-12.0):
        edges = self.edges(log10_target)
        return 0.0 if edges is None else edges[1] - edges[0]


def _codes(codes):
    if not isinstance(codes, dict) or set(codes) != set(NAMES):
        raise ValueError(f"codes must name exactly {', '.join(NAMES)}")
    result = {}
    for name in NAMES:
        code = codes[name]
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 127:
            raise ValueError(f"code {name} = {code!r} is not a whole number 0..127")
        result[name] = code
    return result


def bathtub(params, codes, ccode, noise_v=NOISE_V, jitter_s=JITTER_S, step=5e-12):
    """The rate at offsets from -UI/2 to +UI/2 around the trained phase, at the given threshold codes and ccode."""
    link = Link(params)
    codes = _codes(codes)
    if not isinstance(ccode, int) or isinstance(ccode, bool):
        raise ValueError(f"ccode {ccode!r} is not a whole number")
    link.pulse(ccode)
    if not 0 < step <= UI / 4:
        raise ValueError("the phase step must lie between 0 and a quarter UI")
    count = 2 * PERIOD
    n = np.arange(count)
    level = link.symbols[n % PERIOD]
    sent = np.stack([level > -2, level > 0, level > 2], axis=1)  # t0, t1, t2 read 1
    before = sent[(n - 1) % count]  # the other phase's right decisions on the previous symbol
    offsets = np.arange(-UI / 2, UI / 2 + step / 2, step)

    def slicer_input(delay):
        return link.compress(link.linear_values(ccode, delay, 0, count))

    rates = []
    for offset in offsets:
        logs = []
        for index, name in enumerate(NAMES):
            own_phase, kind = divmod(index, 3)
            slicer = params.slicers[name]
            delay = params.phase + offset + slicer.aperture_s
            other = NAMES[3 * (1 - own_phase):3 * (2 - own_phase)]
            kick = sum(np.where(before[:, k], params.slicers[o].kick_v[1], params.slicers[o].kick_v[0])
                       for k, o in enumerate(other))
            value = slicer_input(delay) + kick
            slope = (slicer_input(delay + SLOPE_STEP) - slicer_input(delay - SLOPE_STEP)) / (2 * SLOPE_STEP)
            margin = np.where(sent[:, kind], 1.0, -1.0) * (value - slicer.threshold(codes[name]))
            own = n % 2 == own_phase
            logs.append(log10_error(margin[own], slope[own], noise_v, jitter_s))
        rates.append(log10_sum(np.concatenate(logs)) - math.log10(2 * count))
    return Bathtub(offsets=offsets, log10_ber=np.array(rates), phase=params.phase, noise_v=noise_v,
                   jitter_s=jitter_s, ccode=ccode)


# FILES

def load_training(path):
    """(codes, ccode) from a train.json written by the model bench."""
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"cannot read the trained codes from {path}: {error}") from None
    if not isinstance(table, dict) or "codes" not in table or "ccode" not in table:
        raise ValueError(f"{path} holds no codes and ccode")
    return _codes(table["codes"]), table["ccode"]


def plot(result, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    shown = 10.0 ** np.maximum(result.log10_ber, PLOT_FLOOR)
    axes.semilogy(result.offsets * 1e12, shown, color="tab:blue")
    axes.axhline(1e-12, color="grey", linestyle=":", linewidth=1)
    edges = result.edges(-12)
    if edges:
        left, right = (edge * 1e12 for edge in edges)
        axes.text((left + right) / 2, 3e-12, f"{right - left:.0f} ps at 1e-12 ({left:+.0f} to {right:+.0f} ps)",
                  ha="center", va="bottom", fontsize=8)
    axes.set_ylim(10.0 ** PLOT_FLOOR, 1)
    axes.set_xlim(-UI / 2 * 1e12, UI / 2 * 1e12)
    axes.set_xlabel(f"sampling offset from the trained phase ({result.phase * 1e12:.0f} ps after launch), ps")
    axes.set_ylabel(f"bit-error rate (estimate; below 1e{PLOT_FLOOR} drawn at 1e{PLOT_FLOOR})")
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="major", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m whipcord.bathtub", description=__doc__.splitlines()[0])
    parser.add_argument("model", help="model.json written by the model bench")
    parser.add_argument("--train", help="its train.json (default: beside model.json)")
    parser.add_argument("--noise-mv", type=float, default=NOISE_V * 1e3, help="rms at the slicer inputs")
    parser.add_argument("--jitter-ps", type=float, default=JITTER_S * 1e12, help="rms of the sampling instant")
    parser.add_argument("--run", help="the run that made model.json, for the plot's title")
    parser.add_argument("--plot", help="PNG to write")
    args = parser.parse_args(argv)
    model = Path(args.model)
    try:
        params = LinkParams.load(model)
        codes, ccode = load_training(args.train or model.with_name("train.json"))
        result = bathtub(params, codes, ccode, args.noise_mv * 1e-3, args.jitter_ps * 1e-12)
    except ValueError as error:
        print(f"bathtub: {error}", file=sys.stderr)
        return 1
    offset, lowest = result.floor()
    print(f"noise_mv = {args.noise_mv:g}")
    print(f"jitter_ps = {args.jitter_ps:g}")
    print(f"trained_phase_ps = {result.phase * 1e12:.1f}")
    print(f"log10_ber_trained_phase = {result.at(0.0):.2f}")
    print(f"log10_ber_floor = {lowest:.2f}")
    print(f"floor_offset_ps = {offset * 1e12:.1f}")
    print(f"width_ps_at_1e-12 = {result.width(-12) * 1e12:.1f}")
    if result.edges(-12):
        left, right = result.edges(-12)
        print(f"left_edge_ps_at_1e-12 = {left * 1e12:.1f}")
        print(f"right_edge_ps_at_1e-12 = {right * 1e12:.1f}")
    print(f"width_ps_at_1e-6 = {result.width(-6) * 1e12:.1f}")
    if args.plot:
        run = args.run or str(model)
        title = (f"Link model, {run}: ccode {ccode}, trained codes\n"
                 f"{args.noise_mv:g} mV rms noise and {args.jitter_ps:g} ps rms jitter assumed, PRBS7")
        plot(result, args.plot, title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
