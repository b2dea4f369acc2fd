"""Link model of the lane, symbol by symbol, from block runs at one corner.

Symbol n (level a_n of -3, -1, +1, +3) is launched at n UI. A slicer of phase n mod 2 is clocked at phase
(its clock crossing) after the launch and decides one aperture later, at t_n = phase + aperture:

    v_lin(n) = sum_k a_(n-k) p(t_n + k UI) - G_lf b(n + floor(t_n / UI))   (pulse p per level unit, at the CTLE's code)
    b(m + 1) = b(m) + (1 - exp(-UI / tau)) (a_m - b(m))                  (the board coupling's baseline)
    v(n)     = g(v_lin(n)) + sum_(s' of the other phase) kick_s'[d_s'(n-1)] + noise
    d_s(n)   = v(n) - offset_s > ref_gain_s dac_v_s[code_s]

with g the CTLE's static compression (linear output -> output). The board coupling is a first-order high-pass
G_lf s tau / (1 + s tau) (coupling_tau_s, coupling_gain_v: its time constant and low-frequency gain per level
unit, from an ac run, whipcord.coupling); the pulse p, cut a few ns after launch, is the link without it, and b(m)
is the coupling's low-pass of the levels launched before slot m (m UI to m + 1 UI after symbol 0's launch), held
over the slot. On the periodic PRBS7 stream b is its periodic steady state, about the period's mean level; a
coupling time constant of 0 is a DC-coupled link (no term). msb = d_t1 and lsb = d_t0 xor d_t2; eight
symbols make a d word, the oldest in d15/d14 and a phase-1 symbol at divider start state 0. The replica
decides cmp = 1 (C1 too small) when periods vc_per_period[rcode] + offset > vr.

Eye figures are noiseless: the waveform g(sum_m a_m p(t - m UI) - G_lf b) plus each instant's kickback, over one
PRBS7 period, the wander included, measured by whipcord.eye at the decision instants (clock crossing plus the
phase's aperture), where the slicers decide; the eye centre is searched for the decision instant, so the clock
crossing lies one aperture before the centre (design review R6-4).
"""

import functools
import json
import math
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

from whipcord.eye import eye as measure_eye
from whipcord.eye import heights as measure_heights
from whipcord.eye import opening
from whipcord.prbs import PERIOD, pam4_symbols

UI = 500e-12
NAMES = ("p0t0", "p0t1", "p0t2", "p1t0", "p1t1", "p1t2")
MODES = ("normal", "stuck0", "stuck1", "inverted", "random")
ROTATION = (0, 6, 4, 2)  # symbols, per divider start state
NOISE_V = 1e-3  # rms, long runs and rate estimates only
JITTER_S = 2e-12  # rms, long runs and rate estimates only
LEVEL_INDEX = {-3: 0, -1: 1, 1: 2, 3: 3}


def _number(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{what} is not finite")
    return number


def _numbers(values, what, length=None):
    if not isinstance(values, (list, tuple, np.ndarray)):
        raise ValueError(f"{what} must be a list of numbers")
    result = np.asarray(values)
    if result.ndim != 1 or (len(result) and result.dtype.kind not in "iuf"):
        raise ValueError(f"{what} must be a flat list of numbers")
    result = result.astype(float)
    if not np.isfinite(result).all():
        raise ValueError(f"{what} holds a value that is not finite")
    if length is not None and len(result) != length:
        raise ValueError(f"{what} has {len(result)} values, not {length}")
    return result


def _rounded(value):
    if isinstance(value, dict):
        return {key: _rounded(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [_rounded(item) for item in value]
    if isinstance(value, (float, np.floating)):
        return float(f"{float(value):.7g}")
    if isinstance(value, np.integer):
        return int(value)
    return value


def _dump(value, depth=0):
    """JSON with one line per list of numbers."""
    if isinstance(value, dict):
        inner = ",\n".join(f"{' ' * (depth + 1)}{json.dumps(key)}: {_dump(item, depth + 1)}" for key, item in value.items())
        return "{\n" + inner + "\n" + " " * depth + "}"
    return json.dumps(value)


# PARAMETERS

@dataclass
class SlicerParams:
    offset_v: float = 0.0  # input-referred threshold at zero DAC output
    ref_gain: float = 1.25
    dac_v: list = field(default_factory=lambda: [(k - 63.5) * 4e-3 for k in range(128)])
    aperture_s: float = 0.0  # decision instant after the slicer clock crossing
    kick_v: list = field(default_factory=lambda: [0.0, 0.0])  # added at the other phase's instant, decision 0 and 1

    def check(self, name):
        self.offset_v = _number(self.offset_v, f"{name}.offset_v")
        self.ref_gain = _number(self.ref_gain, f"{name}.ref_gain")
        if not 0.2 < self.ref_gain < 5:
            raise ValueError(f"{name}.ref_gain {self.ref_gain} is not a gain")
        self.dac_v = list(_numbers(self.dac_v, f"{name}.dac_v", 128))
        self.aperture_s = _number(self.aperture_s, f"{name}.aperture_s")
        if abs(self.aperture_s) > UI / 2:
            raise ValueError(f"{name}.aperture_s {self.aperture_s} lies beyond half a UI")
        self.kick_v = list(_numbers(self.kick_v, f"{name}.kick_v", 2))

    def threshold(self, code):
        """Input at which the slicer turns from 0 to 1 at this code."""
        return self.offset_v + self.ref_gain * self.dac_v[code]


@dataclass
class ReplicaParams:
    vc_per_period: list = field(default_factory=lambda: [0.0] * 32)  # V on C1 after one chg period, per rcode
    vr: float = 0.55
    offset_v: float = 0.0  # added to vc
    mode: str = "normal"
    seed: int = 1  # random mode

    def check(self):
        self.vc_per_period = list(_numbers(self.vc_per_period, "replica.vc_per_period", 32))
        self.vr = _number(self.vr, "replica.vr")
        self.offset_v = _number(self.offset_v, "replica.offset_v")
        if self.mode not in MODES:
            raise ValueError(f"replica.mode {self.mode!r} is none of {', '.join(MODES)}")
        self.seed = int(self.seed)

    def balance(self):
        """Fractional rcode at which one chg period weighs even; C1 grows linearly with the code, so 1/Vc is
        interpolated. None if no two adjacent codes straddle Vr."""
        inverse = 1 / np.maximum(np.array(self.vc_per_period) + self.offset_v, 1e-12)
        target = 1 / self.vr
        for code in range(31):
            if inverse[code] < target <= inverse[code + 1]:
                return code + (target - inverse[code]) / (inverse[code + 1] - inverse[code])
        return None


@dataclass
class LinkParams:
    ui: float = UI
    pulse_time: list = field(default_factory=list)  # s after a symbol's launch, uniform step
    pulses: dict = field(default_factory=dict)  # ccode -> V at the slicer inputs per level unit
    compression: dict = field(default_factory=lambda: {"linear_v": [-1.0, 1.0], "output_v": [-1.0, 1.0]})
    clock_to_sample: float = 0.0  # bench clock source mid-edge -> slicer clock crossing
    slicers: dict = field(default_factory=lambda: {name: SlicerParams() for name in NAMES})
    replica: ReplicaParams = field(default_factory=ReplicaParams)
    start_state: int = 0
    phase: float = 0.0  # slicer clock crossing after launch; the slicers decide one aperture later
    coupling_tau_s: float = 0.0  # board coupling's high-pass time constant; 0: DC-coupled, no coupling term
    coupling_gain_v: float = 0.0  # its low-frequency gain at the slicer inputs, V per level unit (small-signal)
    source: str = ""  # what made these parameters

    # CHECKS

    def check(self):
        """Validate and normalise every field; a garbled set raises ValueError."""
        self.ui = _number(self.ui, "ui")
        if abs(self.ui - UI) > 1e-15:
            raise ValueError(f"ui {self.ui} is not the lane's {UI}")
        self.pulse_time = list(_numbers(self.pulse_time, "pulse_time"))
        time = np.array(self.pulse_time)
        if len(time) < 4:
            raise ValueError("pulse_time holds fewer than four points")
        step = time[1] - time[0]
        if not 0 < step <= 5e-12 + 1e-18 or not np.allclose(np.diff(time), step, rtol=1e-6, atol=1e-18):
            raise ValueError("pulse_time must rise in one uniform step of at most 5 ps")
        if not isinstance(self.pulses, dict) or not self.pulses:
            raise ValueError("pulses must map at least one ccode to a response")
        pulses = {}
        for code, response in self.pulses.items():
            try:
                key = int(code)
            except (TypeError, ValueError):
                raise ValueError(f"pulse key {code!r} is not a ccode") from None
            if not 0 <= key <= 31:
                raise ValueError(f"pulse key {key} is not a ccode 0..31")
            pulses[key] = list(_numbers(response, f"pulses[{key}]", len(time)))
        self.pulses = dict(sorted(pulses.items()))
        if not isinstance(self.compression, dict):
            raise ValueError("compression must hold linear_v and output_v")
        linear = _numbers(self.compression.get("linear_v"), "compression.linear_v")
        output = _numbers(self.compression.get("output_v"), "compression.output_v", len(linear))
        if len(linear) < 2 or np.any(np.diff(linear) <= 0) or np.any(np.diff(output) <= 0):
            raise ValueError("compression must rise in both linear_v and output_v")
        self.compression = {"linear_v": list(linear), "output_v": list(output)}
        self.clock_to_sample = _number(self.clock_to_sample, "clock_to_sample")
        if not isinstance(self.slicers, dict) or set(self.slicers) != set(NAMES):
            raise ValueError(f"slicers must be exactly {', '.join(NAMES)}")
        slicers = {}
        for name in NAMES:
            slicer = self.slicers[name]
            if isinstance(slicer, dict):
                try:
                    slicer = SlicerParams(**slicer)
                except TypeError as error:
                    raise ValueError(f"slicer {name}: {error}") from None
            slicer.check(name)
            slicers[name] = slicer
        self.slicers = slicers
        if isinstance(self.replica, dict):
            try:
                self.replica = ReplicaParams(**self.replica)
            except TypeError as error:
                raise ValueError(f"replica: {error}") from None
        self.replica.check()
        if self.start_state not in (0, 1, 2, 3):
            raise ValueError(f"start_state {self.start_state} is not 0..3")
        self.phase = _number(self.phase, "phase")
        if not 0 <= self.phase < time[-1] - self.ui:
            raise ValueError(f"phase {self.phase} lies outside the pulse")
        self.coupling_tau_s = _number(self.coupling_tau_s, "coupling_tau_s")
        self.coupling_gain_v = _number(self.coupling_gain_v, "coupling_gain_v")
        if self.coupling_tau_s == 0:
            if self.coupling_gain_v != 0:
                raise ValueError("a DC-coupled link (coupling_tau_s 0) has no coupling gain")
        elif not 100 * self.ui <= self.coupling_tau_s <= 1.0:
            raise ValueError(f"coupling_tau_s {self.coupling_tau_s} is no board coupling: the baseline is held over a "
                             f"UI, so tau must lie between 100 UI and 1 s")
        elif not 0 < self.coupling_gain_v < 1.0:
            raise ValueError(f"coupling_gain_v {self.coupling_gain_v} is not a gain of a few tens of mV per level unit")
        if not isinstance(self.source, str):
            raise ValueError("source must be text")
        return self

    def aperture(self, phase):
        """The mean aperture of one phase's three slicers: the decision instant of its symbols is phase + this."""
        return float(np.mean([self.slicers[f"p{phase}t{s}"].aperture_s for s in range(3)]))

    # FILES

    def save(self, path):
        self.check()
        table = _rounded(asdict(self))
        table["pulses"] = {str(code): response for code, response in table["pulses"].items()}
        # what made the file comes first, on its first line
        table = {"source": table.pop("source"), **table}
        Path(path).write_text(_dump(table) + "\n")

    @classmethod
    def load(cls, path):
        try:
            table = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ValueError(f"cannot read link parameters from {path}: {error}") from None
        return cls.from_dict(table)

    @classmethod
    def from_dict(cls, table):
        if not isinstance(table, dict):
            raise ValueError("link parameters must be a table")
        known = {name for name in cls.__dataclass_fields__}
        unknown = set(table) - known
        missing = {"pulse_time", "pulses", "slicers", "replica", "phase"} - set(table)
        if unknown or missing:
            raise ValueError(f"link parameters: unknown {sorted(unknown)}, missing {sorted(missing)}")
        return cls(**table).check()

    # SYNTHETIC SETS

    @classmethod
    def synthetic(cls, outer_mv=240.0, eye_mv=80.0, offsets_mv=None, dac_scale=1.0, ref_gain=1.25, balance=15.4,
                  comparator="normal", start_state=0, seed=1, kick_mv=0.0, aperture_ps=0.0, vr=0.55):
        """A link for the logic bench: the channel's pulse shape with its ISI scaled so that the smallest inner eye
        over one PRBS7 period is eye_mv, the +3 cursor outer_mv, and a replica balanced at a fractional code.

        offsets_mv: {slicer name: input-referred offset}. kick_mv: each slicer adds +kick for decision 1 and
        -kick for 0 at the other phase's instant.
        """
        if not 0 < eye_mv < 2 * outer_mv / 3:
            raise ValueError(f"an inner eye of {eye_mv} mV is not open below a clean eye of {2 * outer_mv / 3:.1f} mV")
        if comparator not in MODES:
            raise ValueError(f"comparator {comparator!r} is none of {', '.join(MODES)}")
        if not 0 <= balance <= 31:
            raise ValueError("the balance must lie within the codes 0..31")
        offsets_mv = offsets_mv or {}
        unknown = set(offsets_mv) - set(NAMES)
        if unknown:
            raise ValueError(f"no slicer {sorted(unknown)}")
        time, cursor, residual, peak = _channel_shape()
        phase = peak - aperture_ps * 1e-12  # the clock crossing, one aperture before the decision at the cursor
        cursor_v = outer_mv * 1e-3 / 3

        def build(scale, codes=(0,)):
            response = list(cursor_v * cursor + scale * cursor_v * residual)
            return replace(base, pulses={code: response for code in codes}).check()

        slicers = {name: SlicerParams(offset_v=offsets_mv.get(name, 0.0) * 1e-3, ref_gain=ref_gain,
                                      dac_v=[(k - 63.5) * 4e-3 * dac_scale for k in range(128)],
                                      aperture_s=aperture_ps * 1e-12, kick_v=[-kick_mv * 1e-3, kick_mv * 1e-3])
                   for name in NAMES}
        # C1 = (25 + code) units against a fixed Vr, as in the replica
        vc = [vr * (25 + balance) / (25 + code) for code in range(32)]
        base = cls(pulse_time=list(time), pulses={0: list(cursor)}, slicers=slicers,
                   replica=ReplicaParams(vc_per_period=vc, vr=vr, mode=comparator, seed=seed),
                   start_state=start_state, phase=phase, clock_to_sample=100e-12,
                   source=f"LinkParams.synthetic(outer_mv={outer_mv}, eye_mv={eye_mv}, balance={balance}, "
                          f"comparator={comparator!r}, start_state={start_state}, seed={seed})")
        # the clean-eye height falls as the ISI grows: bisect its scale
        target = eye_mv * 1e-3
        low, high = 0.0, 1.0
        while Link(build(high)).eye_height(0, phase) > target:
            high *= 2
            if high > 1e3:
                raise ValueError("the channel's ISI cannot close the eye to the requested height")
        for _ in range(40):
            middle = (low + high) / 2
            if Link(build(middle)).eye_height(0, phase) > target:
                low = middle
            else:
                high = middle
        return build((low + high) / 2, range(32))


@functools.lru_cache(maxsize=None)
def _channel_shape(step=5e-12, length=5e-9):
    """The project's channel with an ideal 300 MHz-zero equaliser, split into a clean cursor (a raised-cosine
    pulse, zero at every other UI) and the residual ISI (zero at the cursor). Returns time, cursor, residual
    (both per unit cursor) and the cursor's delay after launch."""
    from whipcord.channel import fit, s21
    from whipcord.s21 import pulse_from_s21
    df = 1 / 40e-9
    freqs = df * np.arange(1, 4000)
    s = 2j * np.pi * freqs
    equaliser = (1 + s / (2 * np.pi * 300e6)) / ((1 + s / (2 * np.pi * 1.2e9)) * (1 + s / (2 * np.pi * 4e9)))
    time = np.arange(0, length, step)
    shape = pulse_from_s21(freqs, s21(fit(), freqs) * equaliser, UI, 60e-12, time)
    peak = time[int(np.argmax(shape))]
    phase = round(peak / step) * step
    h0 = float(np.interp(phase, time, shape))
    x = (time - phase) / UI
    with np.errstate(divide="ignore", invalid="ignore"):
        cursor = np.sinc(x) * np.cos(np.pi * x) / (1 - 4 * x ** 2)
    cursor[np.isclose(np.abs(x), 0.5)] = np.pi / 4 * np.sinc(0.5)
    cursor[np.abs(x) > 4] = 0.0
    residual = shape / h0 - cursor
    return time, cursor, residual, phase


# THE BOARD COUPLING

def baseline(levels, tau, start=0.0, ui=UI):
    """b(m) for m = 0 .. len(levels): the coupling's low-pass of the levels launched before slot m,

        b(m + 1) = b(m) + (1 - exp(-UI / tau)) (a_m - b(m)),   b(0) = start

    in level units; the wander at the slicer inputs is G_lf b. tau 0: DC-coupled, b = 0."""
    levels = np.asarray(levels, float)
    if levels.ndim != 1:
        raise ValueError("the levels must be a flat sequence")
    if tau == 0:
        return np.zeros(len(levels) + 1)
    if not tau > 0:
        raise ValueError(f"the coupling's time constant {tau} is not positive")
    from scipy.signal import lfilter
    keep = math.exp(-ui / tau)
    after, _ = lfilter([1 - keep], [1, -keep], levels, zi=[keep * float(start)])
    return np.concatenate([[float(start)], after])


def periodic_baseline(levels, tau, ui=UI):
    """b(m), m = 0 .. len(levels) - 1, of the levels repeated without end: the periodic steady state, whose b(0)
    returns after one period, b(0) = keep^P b(0) + b_P(from 0)."""
    levels = np.asarray(levels, float)
    if tau == 0:
        return np.zeros(len(levels))
    from_zero = baseline(levels, tau, 0.0, ui)[-1]
    start = from_zero / (1 - math.exp(-len(levels) * ui / tau))
    return baseline(levels, tau, start, ui)[:-1]


# THE LINK

class Link:
    """The lane at one corner: PRBS7 traffic, slicer decisions, d words, the replica's comparator and the eye."""

    def __init__(self, params, seed=1, noise_v=0.0, jitter_s=0.0):
        self.params = params.check()
        self.rng = np.random.default_rng(seed)
        self.comparator_rng = np.random.default_rng(self.params.replica.seed)
        self.noise_v, self.jitter_s = float(noise_v), float(jitter_s)
        self.symbols = pam4_symbols(PERIOD).astype(float)
        self.position = 1 + ROTATION[self.params.start_state]  # oldest symbol of the next word
        self.last = None  # decisions of the symbol before position
        self.time = np.array(self.params.pulse_time)
        self.step = self.time[1] - self.time[0]
        self.compression = (np.array(params.compression["linear_v"]), np.array(params.compression["output_v"]))
        # the coupling's baseline on the periodic stream, slot by slot, and its wander at the slicer inputs
        self.wander = self.params.coupling_gain_v * periodic_baseline(self.symbols, self.params.coupling_tau_s)
        self._tables = {}

    # EQUATIONS

    def pulse(self, ccode):
        if ccode not in self.params.pulses:
            raise ValueError(f"the model has no pulse at ccode {ccode}: block runs made {sorted(self.params.pulses)}")
        return np.array(self.params.pulses[ccode])

    def compress(self, linear):
        """g(v): the static transfer, extended beyond its table by its end slopes."""
        x, y = self.compression
        inside = np.interp(linear, x, y)
        below = y[0] + (linear - x[0]) * (y[1] - y[0]) / (x[1] - x[0])
        above = y[-1] + (linear - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2])
        return np.where(linear < x[0], below, np.where(linear > x[-1], above, inside))

    def cursors(self, ccode, delay):
        """p(delay + k UI) for every k that the pulse reaches; returns (k, values)."""
        response = self.pulse(ccode)
        last = self.time[-1]
        ks = np.arange(math.ceil((self.time[0] - delay) / UI), math.floor((last - delay) / UI) + 1)
        return ks, np.interp(delay + ks * UI, self.time, response)

    def linear_values(self, ccode, delay, first, count, jitter=None):
        """sum_k a_(n-k) p(delay + k UI + jitter_n) - G_lf b(n + floor(delay / UI)) for symbols
        n = first .. first + count - 1."""
        n = np.arange(first, first + count)
        wander = self.wander[(n + math.floor(delay / UI)) % PERIOD]
        if jitter is None:
            ks, values = self.cursors(ccode, delay)
            return sum(value * self.symbols[(n - k) % PERIOD] for k, value in zip(ks, values)) - wander
        response = self.pulse(ccode)
        ks = np.arange(math.ceil((self.time[0] - delay) / UI) - 1, math.floor((self.time[-1] - delay) / UI) + 2)
        instants = delay + jitter[:, None] + ks[None, :] * UI
        values = np.interp(instants, self.time, response, left=0.0, right=0.0)
        return np.sum(values * self.symbols[(n[:, None] - ks[None, :]) % PERIOD], axis=1) - wander

    def _slicer_values(self, ccode, first, count):
        """Compressed input of each slicer (6, count) before kickback and noise."""
        key = (ccode, self.noise_v, self.jitter_s)
        if self.jitter_s == 0:
            if key not in self._tables:
                self._tables[key] = np.array([self.compress(self.linear_values(
                    ccode, self.params.phase + self.params.slicers[name].aperture_s, 0, PERIOD)) for name in NAMES])
            table = self._tables[key]
            return table[:, np.arange(first, first + count) % PERIOD]
        jitter = self.rng.normal(0.0, self.jitter_s, count)
        return np.array([self.compress(self.linear_values(ccode, self.params.phase + self.params.slicers[name].aperture_s,
                                                          first, count, jitter)) for name in NAMES])

    def decisions(self, codes, ccode, first, count, before=None):
        """d (count, 3): t0, t1, t2 of symbol n's own phase, for n = first .. first + count - 1.

        before: decisions (3,) of symbol first - 1, for its kickback; by default the sent symbol's thermometer.
        """
        codes = self._codes(codes)
        thresholds = np.array([self.params.slicers[name].threshold(codes[name]) for name in NAMES])
        kick = np.array([self.params.slicers[name].kick_v for name in NAMES])  # (6, 2)
        values = self._slicer_values(ccode, first, count)
        if self.noise_v:
            values = values + self.rng.normal(0.0, self.noise_v, count)[None, :]
        n = np.arange(first, first + count)
        parity = n % 2
        own = np.where(parity[:, None] == 0, values[0:3].T, values[3:6].T)  # (count, 3)
        own_threshold = np.where(parity[:, None] == 0, thresholds[None, 0:3], thresholds[None, 3:6])
        other_kick = [kick[3:6], kick[0:3]]  # symbols of phase 0 see phase 1's slicers, and so on
        if before is None:
            level = self.symbols[(first - 1) % PERIOD]
            before = np.array([level > -2, level > 0, level > 2], dtype=np.int8)
        result = (own > own_threshold).astype(np.int8)
        # kickback couples each decision to the one before it: iterate towards the fixed point, then settle
        # whatever still moves symbol by symbol
        for _ in range(8):
            previous = np.vstack([before[None, :], result[:-1]])
            new = (own + self._kick_sum(other_kick, parity, previous)[:, None] > own_threshold).astype(np.int8)
            if np.array_equal(new, result):
                return result
            result = new
        last = before
        for i in range(count):
            added = other_kick[parity[i]][np.arange(3), last].sum()
            result[i] = own[i] + added > own_threshold[i]
            last = result[i]
        return result

    @staticmethod
    def _kick_sum(other_kick, parity, previous):
        total = np.zeros(len(parity))
        for p in (0, 1):
            rows = parity == p
            table = other_kick[p]
            total[rows] = sum(table[s, previous[rows, s]] for s in range(3))
        return total

    def _codes(self, codes):
        if set(codes) != set(NAMES):
            raise ValueError(f"codes must name exactly {', '.join(NAMES)}")
        result = {}
        for name in NAMES:
            code = int(codes[name])
            if not 0 <= code <= 127:
                raise ValueError(f"code {name} = {code} is not 0..127")
            result[name] = code
        return result

    # WORDS AND THE REPLICA

    def words(self, codes, ccode, count):
        """count d words (np.uint16, d15 = bit 15), the PRBS7 stream continuing from the last call."""
        count = int(count)
        if count < 0:
            raise ValueError("count must not be negative")
        decided = self.decisions(codes, ccode, self.position, 8 * count, before=self.last)
        if count:
            self.last = decided[-1]
        self.position += 8 * count
        msb = decided[:, 1]
        lsb = decided[:, 0] ^ decided[:, 2]
        bits = np.stack([msb, lsb], axis=1).reshape(count, 16).astype(np.uint32)
        weights = (1 << np.arange(15, -1, -1)).astype(np.uint32)
        return (bits @ weights).astype(np.uint16)

    def comparator(self, rcode, periods):
        """cmp after rst, chg for the given number of clk125 periods and cmpclk: 1 when C1 is too small."""
        replica = self.params.replica
        if not 0 <= rcode <= 31:
            raise ValueError(f"rcode {rcode} is not 0..31")
        if replica.mode == "stuck0":
            return 0
        if replica.mode == "stuck1":
            return 1
        if replica.mode == "random":
            return int(self.comparator_rng.integers(0, 2))
        vc = periods * replica.vc_per_period[rcode]
        noise = self.rng.normal(0.0, self.noise_v) if self.noise_v else 0.0
        decision = int(vc + replica.offset_v + noise > replica.vr)
        return 1 - decision if replica.mode == "inverted" else decision

    # EYE

    def waveform(self, ccode, phase=None, codes=None, periods=3):
        """The noiseless slicer-input waveform over whole PRBS7 periods, the coupling's wander in, its decision
        instants (the clock crossing at phase, plus the phase's aperture) in the middle period and the level index
        sent at each: (time, volts, instants, levels)."""
        phase = self.params.phase if phase is None else phase
        response = self.pulse(ccode)
        per_ui = UI / self.step
        if abs(per_ui - round(per_ui)) > 1e-6:
            raise ValueError("the pulse step must divide the UI")
        per_ui = int(round(per_ui))
        if self.time[0] != 0:
            raise ValueError("pulse_time must start at the launch")
        # one period, symbol slot by slot: slot j holds sum_k a_(j-k) p(t + k UI)
        segments = -(-len(response) // per_ui)
        padded = np.zeros(segments * per_ui)
        padded[:len(response)] = response
        period = sum(np.roll(self.symbols, k)[:, None] * padded[k * per_ui:(k + 1) * per_ui][None, :]
                     for k in range(segments))
        period = period - self.wander[:, None]  # the baseline held over each slot
        linear = np.tile(period.ravel(), periods)
        volts = self.compress(linear)
        time = np.arange(len(linear)) * self.step
        middle = np.arange(PERIOD, 2 * PERIOD)
        instants = middle * UI + phase + np.where(middle % 2 == 0, self.params.aperture(0), self.params.aperture(1))
        if codes is None:
            previous = self.symbols[(middle - 1) % PERIOD]
            before = np.stack([previous > -2, previous > 0, previous > 2], axis=1).astype(np.int8)
        else:
            quiet = Link(replace(self.params, phase=phase))
            decided = quiet.decisions(codes, ccode, PERIOD - 1, PERIOD + 1)
            before = decided[:-1]
        kick = np.array([self.params.slicers[name].kick_v for name in NAMES])
        parity = middle % 2
        added = np.array([kick[3 * (1 - p) + np.arange(3), before[i]].sum() for i, p in enumerate(parity)])
        # each instant's kickback holds for the half UI either side of it
        for instant, value in zip(instants, added):
            window = (time >= instant - UI / 2) & (time < instant + UI / 2)
            volts[window] += value
        levels = np.array([LEVEL_INDEX[int(level)] for level in self.symbols[middle % PERIOD]])
        return time, volts, instants, levels

    def eye(self, ccode, phase=None, codes=None):
        """(height_v, width_s, heights, widths) of the inner eyes at the decision instants, noiseless; phase is the
        clock crossing."""
        time, volts, instants, levels = self.waveform(ccode, phase, codes)
        return measure_eye(time, volts, instants, levels)

    def eye_centre(self, ccode, codes=None, span=(200e-12, 1600e-12), step=5e-12):
        """The clock crossing whose decision instant (crossing plus aperture) lies at the centre of the smallest
        inner eye's opening, searched from the middle of the phases whose smallest eye is highest. Returns
        (phase, height, width): the clock crossing after launch, and the eye at the decision instants."""
        phases = np.arange(span[0], min(span[1], self.time[-1] - 2 * UI), step)
        scores = np.array([self.eye_height(ccode, phase) for phase in phases])
        if scores.max() <= 0:
            raise ValueError(f"the model's eye is closed at every phase at ccode {ccode}")
        best = int(np.argmax(scores))
        low, high = best, best
        tied = scores >= scores[best] - 1e-3 * abs(scores[best])
        while low > 0 and tied[low - 1]:
            low -= 1
        while high + 1 < len(phases) and tied[high + 1]:
            high += 1
        centre = float(phases[(low + high) // 2])
        # the opening is read within half a UI of the instants: centre again until it stands still
        for _ in range(4):
            time, volts, instants, levels = self.waveform(ccode, centre, codes)
            widths = measure_eye(time, volts, instants, levels)[3]
            left, right = opening(time, volts, instants, levels, int(np.argmin(widths)))
            moved = round((left + right) / 2 / 1e-12) * 1e-12
            if abs(moved) < 1e-12:
                break
            centre += moved
        height, width, _, _ = self.eye(ccode, centre, codes)
        return centre, height, width

    def eye_height(self, ccode, phase):
        time, volts, instants, levels = self.waveform(ccode, phase)
        return min(measure_heights(time, volts, instants, levels))

    def timing(self, ccode, codes=None):
        """The decision instant and the eye centre after launch at the parameters' phase (design review R6-4):
        (decision instant, eye centre), the decision instant the clock crossing plus the mean aperture, the eye
        centre the middle of the smallest inner eye's opening around the decision instants."""
        time, volts, instants, levels = self.waveform(ccode, self.params.phase, codes)
        widths = measure_eye(time, volts, instants, levels)[3]
        index = int(np.argmin(widths))
        # the opening is read within half a UI of the instants: centre again until it stands still
        offset = 0.0
        for _ in range(6):
            left, right = opening(time, volts, instants + offset, levels, index)
            offset += 0.5 * (left + right)
            if abs(left + right) < 1e-12:
                break
        decision = self.params.phase + 0.5 * (self.params.aperture(0) + self.params.aperture(1))
        return decision, decision + offset
