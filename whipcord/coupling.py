"""The board coupling's high-pass, from an ac run of TX, coupling, channel, term and CTLE at the corner.

The coupling capacitor C on each side closes the differential loop 2 x (50 ohm TX + channel + 49.3 ohm term)
through C / 2, a first-order high-pass far below the CTLE's zero. Per level unit sent, at the slicer inputs,

    H(f) = G s tau / (1 + s tau),   s = j 2 pi f

G (the low-frequency gain, V per level unit, small-signal at the operating point) and tau come from a
least-squares fit of the ac run over FIT_BAND, which spans the corner 1 / (2 pi tau) by more than a decade each
side. The link model carries them as its coupling term (LinkParams.coupling_tau_s, coupling_gain_v); one long
transient of a +3 run checks them (benches/wander.py).
"""

import math
from dataclasses import dataclass

import numpy as np

from whipcord.lane import COUPLING_F, TX_OUTER

SWEEP = (10.0, 100e6, 20)  # Hz from, to, points a decade
FIT_BAND = (10.0, 1e6)  # Hz: the corner (about 16 kHz at 100 nF) with more than a decade either side
FIT_LIMIT = 0.02  # largest |H - fit| / G over the band for a first-order high-pass


def transmitter(source=None):
    """The bench TX of the lane: 50 ohm and 200 fF a side, the board coupling, the channel to the pads. source:
    the P side's open-circuit source on node txsp (the N side is its negative); by default a small-signal source
    of TX_OUTER / 3, one level unit, so that the differential output of an ac run is in V per level unit."""
    source = source or f"vtxp txsp 0 dc 0 ac {TX_OUTER / 3:.6g}"
    return f"""{source}
etxn txsn 0 txsp 0 -1
rtxp txsp txp 50
rtxn txsn txn 50
ctxp txp 0 200f
ctxn txn 0 200f
ccp txp chp {COUPLING_F:.6g}
ccn txn chn {COUPLING_F:.6g}
xchannel chp chn padp padn channel"""


def small_signal(node, inner):
    """A zero-volt source from inner up to the TX's source node, with the ac run's level unit: in series with a
    transient source on inner it leaves the transient as it was and gives the ac run its input."""
    return f"vtxac {node} {inner} dc 0 ac {TX_OUTER / 3:.6g}"


def analysis(sweep=SWEEP):
    """The control lines of the ac run: the CTLE's bias line printed at the operating point, then H written to
    coupling.txt. noopac: the ac run takes that operating point rather than solving its own again (at tt, 27 C,
    the ac data came out equal to the last written digit, one operating point less)."""
    start, stop, points = sweep
    return f"""op
print v(ibctle)
option noopac
ac dec {points} {start:.6g} {stop:.6g}
let h = v(outp) - v(outn)
wrdata coupling.txt real(h) imag(h)"""


def deck(front, nodeset, vdd, sweep=SWEEP):
    """The ac deck's body: the TX above into front (the lane's term, bias, CTLE and slicer loads at the corner,
    clocks held low, as the pulse run has them), the bias nodes set from a started operating point (a .nodeset
    line), the CTLE's bias line printed at the operating point, and H written to coupling.txt. The block runs
    make the ac run at the end of the pulse run's session instead (whipcord/blocks.py), on the same circuit."""
    return f"""vdd vdd 0 {vdd:.6g}
* BENCH TRANSMITTER, small-signal: 50 ohm per side, 200 fF pads, board coupling, channel
{transmitter()}
{front}
{nodeset}
.option klu itl1=100
.control
{analysis(sweep)}
.endc"""


@dataclass
class Fit:
    tau_s: float  # time constant
    gain_v: float  # low-frequency gain, V at the slicer inputs per level unit
    residual: float  # largest |H - fit| / gain over the band

    @property
    def corner_hz(self):
        return 1 / (2 * math.pi * self.tau_s)


def high_pass(freq, tau, gain):
    s = 2j * math.pi * np.asarray(freq, float)
    return gain * s * tau / (1 + s * tau)


def fit(freq, h, band=FIT_BAND, limit=FIT_LIMIT):
    """tau and G of H(f) = G s tau / (1 + s tau) over band, by Levy's linear least squares
    (H = s G tau - s tau H, linear in tau and G tau) and Gauss-Newton steps on the relative error. Raises
    ValueError for data that are not numbers, do not rise in frequency, do not span the corner by a decade each
    side, or that a first-order high-pass does not fit within limit."""
    try:
        freq = np.asarray(freq, dtype=float)
        h = np.asarray(h, dtype=complex)
    except (TypeError, ValueError):
        raise ValueError("the ac data are not numbers") from None
    if freq.ndim != 1 or freq.shape != h.shape or len(freq) < 8:
        raise ValueError("the ac data need at least eight frequencies, each with one response")
    if not np.isfinite(freq).all() or not np.isfinite(h).all():
        raise ValueError("the ac data hold a value that is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("the ac frequencies must be positive and rise")
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if inside.sum() < 8:
        raise ValueError(f"fewer than eight ac points lie in the fit band {band[0]:g} to {band[1]:g} Hz")
    f, data = freq[inside], h[inside]
    s = 2j * math.pi * f
    # Levy: each equation weighted by 1 / |s H| so that every frequency counts alike
    weight = 1 / np.maximum(np.abs(s * data), 1e-300)
    matrix = np.stack([-s * data * weight, s * weight], axis=1)
    rows = np.concatenate([matrix.real, matrix.imag])
    right = np.concatenate([(data * weight).real, (data * weight).imag])
    (tau, gain_tau), *_ = np.linalg.lstsq(rows, right, rcond=None)
    if not tau > 0 or not gain_tau > 0:
        raise ValueError("the ac data are no high-pass of positive gain")
    gain = gain_tau / tau
    for _ in range(20):
        model = high_pass(f, tau, gain)
        error = (data - model) / np.abs(model)
        d_tau = gain * s / (1 + s * tau) ** 2 / np.abs(model)
        d_gain = model / gain / np.abs(model)
        jacobian = np.concatenate([np.stack([d_tau.real, d_gain.real], 1), np.stack([d_tau.imag, d_gain.imag], 1)])
        step, *_ = np.linalg.lstsq(jacobian, np.concatenate([error.real, error.imag]), rcond=None)
        tau, gain = tau + step[0], gain + step[1]
        if not tau > 0 or not gain > 0:
            raise ValueError("the high-pass fit left positive tau and gain")
        if abs(step[0]) < 1e-9 * tau and abs(step[1]) < 1e-9 * gain:
            break
    corner = 1 / (2 * math.pi * tau)
    if not (f[0] <= corner / 10 and f[-1] >= corner * 10):
        raise ValueError(f"the corner {corner:.4g} Hz lies within a decade of the band's ends {f[0]:g}, {f[-1]:g} Hz")
    residual = float(np.max(np.abs(data - high_pass(f, tau, gain))) / gain)
    if residual > limit:
        raise ValueError(f"a first-order high-pass misses the ac data by {100 * residual:.2f} % of its gain "
                         f"(limit {100 * limit:.0f} %)")
    return Fit(tau_s=float(tau), gain_v=float(gain), residual=residual)


def read(path):
    """(freq, H) from the run's coupling.txt (wrdata of real(h) and imag(h))."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 4 or len(data) < 8:
        raise ValueError(f"{path}: {data.shape[1]} columns of {len(data)} rows, expected 4")
    if not np.allclose(data[:, 0], data[:, 2]):
        raise ValueError(f"{path}: the two vectors disagree in frequency")
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


def measure(run, front, nodeset, ibctle):
    """The coupling's time constant and low-frequency gain at run's corner. run: a bench with the lane's cells
    and levels (simulate(name, body) and folder, as benches/lane.py's Run); front, nodeset: as deck; ibctle: the
    CTLE's bias line in the DC run's started operating point, which the ac run's must match within 20 %.
    Returns the Fit; a failed run, an unstarted bias or a bad fit stops the bench."""
    return result(run, run.simulate("coupling", deck(front, nodeset, run.vdd)), ibctle)


def result(run, text, ibctle):
    """The Fit from a run's printed text and its coupling.txt (the lines of analysis()); ibctle as measure."""
    line = [words for words in (line.split() for line in text.splitlines()) if words[:2] == ["v(ibctle)", "="]]
    if len(line) != 1:
        raise SystemExit("the coupling run printed no v(ibctle) at its operating point")
    bias = float(line[0][2])
    if abs(bias - ibctle) > 0.2 * ibctle:
        raise SystemExit(f"the CTLE's bias line reads {bias:.3f} V in the coupling run's operating point against "
                         f"{ibctle:.3f} V in the DC run: the bias block has not started")
    try:
        return fit(*read(run.folder / "coupling.txt"))
    except ValueError as error:
        raise SystemExit(f"the coupling run: {error}") from None


def figures(result):
    """The figures that a bench prints for the coupling: {name: value} in the units of their names."""
    return {"coupling_tau_us": 1e6 * result.tau_s, "coupling_lf_gain_mv": 1e3 * result.gain_v,
            "coupling_corner_khz": 1e-3 * result.corner_hz, "coupling_fit_residual_pct": 100 * result.residual}
