"""The link model over the drift ramp: parameters from block runs at the ramp's ends and middle, interpolated
piecewise linearly in the ramp fraction, and PRBS31 traffic decided in blocks of d words.

At ramp fraction f (0 at -40 C 1.71 V, 1/2 at 42.5 C 1.80 V, 1 at 125 C 1.89 V) every parameter is
x(f) = sum_i w_i(f) x_i over the three points, with hat weights w_i. Symbol n, launched at n UI and sampled
at t_n = source delay + clock_to_sample(f) + aperture(f) + jitter_n after its launch (clock_to_sample through the
lane's clock path, the rotator's delay change included: lane_clock_path), gives

    L(n)  = sum_i w_i sum_k a_(n-k) p_i,c(n-k)(t_n + k UI) - G_lf(f) b(n + floor(t_n / UI))
    b(m + 1) = b(m) + (1 - exp(-UI / tau(f))) (a_m - b(m))            (c(m): the ccode when symbol m arrived)
    v(n)  = sum_i w_i g_i(L(n)) + sum_(s' of the other phase) kick_s'[d_s'(n-1)] + noise_n - step_n
    d_s(n) = v(n) > offset(f) + ref_gain(f) dac_s(f)[code_s]

G_lf b is the board coupling's baseline wander (whipcord.model): b, the coupling's low-pass of every level sent,
runs over the whole PRBS31 stream from the training's PRBS7 steady state, carried from run to run; tau is taken
at each run's first word (it moves by 1e-4 of itself within a block).

The jitter enters to first order, through the pulse's slope on its own grid. A ccode change at a word
boundary switches the pulse of the symbols that arrive from then on; the symbols before it keep their own
code's tails, which is the linear part of the switching transient. step_n is the rest: the bank unit that
switches on or off holds its charge from the last time it switched, and sharing it with the source node
moves that node by (unit / side) of a differential swing. We take the whole outer-to-outer swing at the
slicer inputs, the unit's share of the larger code's side capacitance (17 + 2 code units of Cm, 2 Cm a unit),
and let it decay with the zero's time constant; it is subtracted from every slicer's margin, the worst sign
for each. The error-rate estimate is the mean over the ramp of each slicer's Q(margin / sigma) per bit, with
sigma^2 = noise^2 + (slope jitter)^2 at the noiseless slicer input.
"""

import math
from dataclasses import dataclass, field, replace

import numpy as np

from whipcord.model import JITTER_S, NAMES, NOISE_V, UI, LinkParams, baseline
from whipcord.prbs import GRAY_LEVEL
from whipcord.rotator import wrapped

RAMP = ((-40.0, 1.71), (42.5, 1.80), (125.0, 1.89))  # temperature (C), supply (V) at fractions 0, 1/2, 1
BLOCK_WORDS = 1 << 16  # clk250 cycles a block
WORD_SYMBOLS = 8
BANK_C0, BANK_UNIT = 17, 2  # side capacitance (C0 + UNIT code) Cm
ZERO_HZ = 300e6
STEP_SYMBOLS = 16  # symbols after a code step that carry its disturbance
LEVEL_OF_BITS = np.array([GRAY_LEVEL[(msb, lsb)] for msb in (0, 1) for lsb in (0, 1)], dtype=np.int8)


# RAMP FRACTION

def weights(fraction):
    """Hat weights (..., 3) of the three points at ramp fractions, clipped to 0..1."""
    f = np.clip(np.asarray(fraction, float), 0.0, 1.0)
    low = f < 0.5
    x = np.where(low, f / 0.5, (f - 0.5) / 0.5)
    result = np.zeros(f.shape + (3,))
    result[..., 0] = np.where(low, 1 - x, 0.0)
    result[..., 1] = np.where(low, x, 1 - x)
    result[..., 2] = np.where(low, 0.0, x)
    return result


def conditions(fraction):
    """(temperature C, supply V) on the ramp."""
    w = weights(fraction)
    return float(w @ [t for t, _ in RAMP]), float(w @ [v for _, v in RAMP])


def mix(values, fraction):
    """sum_i w_i(f) values_i for a sequence of three numbers or arrays."""
    w = weights(fraction)
    return sum(float(w[i]) * np.asarray(values[i], float) for i in range(3))


def interpolate(points, fraction):
    """LinkParams at a ramp fraction: every parameter piecewise linear between the points, the compression on
    the union of their tables' inputs. The phase is interpolated too (the drift bench sets its own)."""
    points = checked_points(points)
    w = weights(fraction)
    first = points[0]
    grid = np.unique(np.concatenate([p.compression["linear_v"] for p in points]))
    output = sum(w[i] * compress(points[i], grid) for i in range(3))
    slicers = {}
    for name in NAMES:
        parts = [p.slicers[name] for p in points]
        slicers[name] = dict(offset_v=float(mix([s.offset_v for s in parts], fraction)),
                             ref_gain=float(mix([s.ref_gain for s in parts], fraction)),
                             dac_v=list(mix([s.dac_v for s in parts], fraction)),
                             aperture_s=float(mix([s.aperture_s for s in parts], fraction)),
                             kick_v=list(mix([s.kick_v for s in parts], fraction)))
    replicas = [p.replica for p in points]
    return LinkParams(
        pulse_time=list(first.pulse_time),
        pulses={code: list(mix([p.pulses[code] for p in points], fraction)) for code in first.pulses},
        compression={"linear_v": list(grid), "output_v": list(output)},
        clock_to_sample=float(mix([p.clock_to_sample for p in points], fraction)),
        slicers=slicers,
        replica=dict(vc_per_period=list(mix([r.vc_per_period for r in replicas], fraction)),
                     vr=float(mix([r.vr for r in replicas], fraction)),
                     offset_v=float(mix([r.offset_v for r in replicas], fraction))),
        start_state=first.start_state, phase=float(mix([p.phase for p in points], fraction)),
        coupling_tau_s=float(mix([p.coupling_tau_s for p in points], fraction)),
        coupling_gain_v=float(mix([p.coupling_gain_v for p in points], fraction)),
        source=f"interpolated at ramp fraction {float(fraction):.4f} of: " + " | ".join(p.source for p in points)).check()


def checked_points(points):
    """Three LinkParams on one pulse grid with pulses at the same ccodes; anything else raises ValueError."""
    points = [p if isinstance(p, LinkParams) else LinkParams.from_dict(p) for p in points]
    if len(points) != 3:
        raise ValueError(f"the ramp needs its three points, not {len(points)}")
    points = [p.check() for p in points]
    first = points[0]
    for index, p in enumerate(points[1:], 1):
        if len(p.pulse_time) != len(first.pulse_time) or not np.allclose(p.pulse_time, first.pulse_time, atol=1e-15):
            raise ValueError(f"point {index} has another pulse grid than point 0")
        if set(p.pulses) != set(first.pulses):
            raise ValueError(f"point {index} has pulses at ccodes {sorted(p.pulses)}, point 0 at {sorted(first.pulses)}")
        if p.start_state != first.start_state:
            raise ValueError("the points differ in the divider's start state")
        if (p.coupling_tau_s == 0) != (first.coupling_tau_s == 0):
            raise ValueError(f"point {index} and point 0 differ in whether the link has its board coupling")
    return points


def lane_clock_path(points, rotator_delays, period=1e-9):
    """The lane's clock path at each point: the slicer run's clock_to_sample (the clkbufs driven from the pins)
    plus the rotator's own delay from the pins' ck0 to ck0r at a held code, less that delay at the first point,
    where the training places the phase. rotator_delays: seconds, modulo the period; the change is taken within
    half a period. Returns new LinkParams; a missing or non-finite delay raises ValueError."""
    if len(rotator_delays) != len(points):
        raise ValueError(f"{len(rotator_delays)} rotator delays for {len(points)} points")
    delays = [float(delay) for delay in rotator_delays]
    if not all(math.isfinite(delay) for delay in delays):
        raise ValueError(f"a rotator delay is not a number: {delays}")
    moved = []
    for p, delay in zip(points, delays):
        change = wrapped(delay - delays[0], period)
        moved.append(replace(p, clock_to_sample=p.clock_to_sample + change))
    return moved


def compress(params, linear):
    """g(v) of one point: its static transfer, extended beyond the table by its end slopes (as Link.compress)."""
    return compress_slope(params, linear)[0]


def compress_slope(params, linear):
    """g(v) and dg/dv of one point, the table's end segments extended."""
    x, y = np.asarray(params.compression["linear_v"]), np.asarray(params.compression["output_v"])
    linear = np.asarray(linear, float)
    segment = np.clip(np.searchsorted(x, linear) - 1, 0, len(x) - 2)
    slope = (y[segment + 1] - y[segment]) / (x[segment + 1] - x[segment])
    return y[segment] + slope * (linear - x[segment]), slope


# PRBS31

def prbs31_extend(history, count):
    """The next count bits of x^31 + x^28 + 1 (s(n) = s(n - 28) xor s(n - 31)) after history (at least 31 bits,
    the newest last). Squaring the polynomial gives s(n) = s(n - 28 m) xor s(n - 31 m) for m = 2^j, so a whole
    chunk of 28 m bits comes from one xor of two earlier stretches."""
    history = np.asarray(history, dtype=np.uint8)
    if history.ndim != 1 or len(history) < 31 or not history[-31:].any():
        raise ValueError("PRBS31 needs 31 bits of history, not all zero")
    stream = np.empty(len(history) + count, dtype=np.uint8)
    stream[:len(history)] = history
    filled = len(history)
    end = len(stream)
    while filled < end:
        m = 1
        while 31 * 2 * m <= filled:
            m *= 2
        size = min(28 * m, end - filled)
        stream[filled:filled + size] = stream[filled - 28 * m:filled - 28 * m + size] ^ stream[filled - 31 * m:filled - 31 * m + size]
        filled += size
    return stream[len(history):]


def levels_of_bits(bits):
    """PAM4 levels of bit pairs, the first bit of a pair the msb (Gray map)."""
    bits = np.asarray(bits, dtype=np.uint8)
    if bits.ndim != 1 or len(bits) % 2:
        raise ValueError("bits must come in whole pairs")
    return LEVEL_OF_BITS[2 * bits[0::2] + bits[1::2]]


def q_log(x):
    """ln Q(x), the Gaussian tail, from Borjesson and Sundberg's approximation (a = 0.339, b = 5.510, within
    0.3 % for x >= 0) and Q(x) = 1 - Q(-x) below zero."""
    x = np.asarray(x, float)
    a, b = 0.339, 5.510
    magnitude = np.abs(x)
    square = magnitude * magnitude
    tail = -0.5 * square - 0.5 * math.log(2 * math.pi) - np.log((1 - a) * magnitude + a * np.sqrt(square + b))
    below = x < 0
    if np.any(below):
        tail = np.where(below, np.log1p(-np.exp(np.minimum(tail, 0.0))), tail)
    return tail


# RAMP

@dataclass
class State:
    """Where a run of words starts: the replay word, the absolute symbol index of its oldest symbol (its parity
    is the phase), the levels and code indices of the symbols before it, their own phases' decisions of the last
    one, and the last code step."""
    word: int
    symbol: int
    levels: np.ndarray  # the HISTORY symbols before, oldest first
    codes: np.ndarray   # their code indices
    last: np.ndarray    # decisions (t0, t1, t2) of the symbol before
    step_symbol: int = -10 ** 9  # first symbol after the last code step
    step_v: float = 0.0  # its disturbance's amplitude
    code: int = -1  # ccode in force
    baseline: float = 0.0  # the coupling's baseline b over the first symbol's slot, level units


@dataclass
class Result:
    """A run of words: the d words, the model's own bit errors in each, the code each symbol used, and the
    figures for the rate estimate."""
    first: int
    words: np.ndarray
    errors: np.ndarray
    levels: np.ndarray = field(repr=False)
    codes: np.ndarray = field(repr=False)
    decided: np.ndarray = field(repr=False)
    margin: np.ndarray = field(repr=False)  # least noiseless slicer margin in each word
    log_q: np.ndarray = field(repr=False)   # ln of the sum of its slicers' Q(margin / sigma) in each word
    baseline: np.ndarray = field(default=None, repr=False)  # b over each slot from the run's first, and after
    wander: np.ndarray = field(default=None, repr=False)  # largest |G_lf b| at the slicers' decisions in each word


class Ramp:
    """The link over the ramp, with the trained codes held and the bench's clock at a fixed delay.

    points: LinkParams at fractions 0, 1/2 and 1. source_delay: the slicer clock's source after each launch, so
    that the sampling phase is source_delay + clock_to_sample(f). words: d words over which the ramp runs; the
    fraction of replay word w is w / words. first_symbol: the absolute index of replay word 0's oldest symbol.
    """

    HISTORY = 16  # symbols before a run that its ISI reaches

    def __init__(self, points, codes, source_delay, words, first_symbol, noise_v=NOISE_V, jitter_s=JITTER_S,
                 seed=1, step_disturbance=True):
        self.points = checked_points(points)
        if set(codes) != set(NAMES):
            raise ValueError(f"codes must name exactly {', '.join(NAMES)}")
        self.codes = {name: int(codes[name]) for name in NAMES}
        if any(not 0 <= code <= 127 for code in self.codes.values()):
            raise ValueError("threshold codes must be 0..127")
        self.source_delay = float(source_delay)
        self.words = int(words)
        if self.words <= 0:
            raise ValueError("the ramp must span at least one word")
        self.first_symbol = int(first_symbol)
        self.noise_v, self.jitter_s, self.seed = float(noise_v), float(jitter_s), int(seed)
        self.step_disturbance = bool(step_disturbance)

        first = self.points[0]
        time = np.asarray(first.pulse_time)
        self.step = float(time[1] - time[0])
        self.length = len(time)
        self.ccodes = sorted(first.pulses)
        self.code_index = {code: index for index, code in enumerate(self.ccodes)}
        # pulses (point, code, sample), padded with one zero at the end
        self.pulses = np.zeros((3, len(self.ccodes), self.length + 1))
        for i, p in enumerate(self.points):
            for code, index in self.code_index.items():
                self.pulses[i, index, :self.length] = p.pulses[code]
        self.clock_to_sample = np.array([p.clock_to_sample for p in self.points])
        self.offset = np.array([[p.slicers[name].offset_v for name in NAMES] for p in self.points])
        self.gain = np.array([[p.slicers[name].ref_gain for name in NAMES] for p in self.points])
        self.dac = np.array([[p.slicers[name].dac_v[self.codes[name]] for name in NAMES] for p in self.points])
        self.aperture = np.array([[p.slicers[name].aperture_s for name in NAMES] for p in self.points])
        self.same_aperture = bool(np.all(self.aperture == self.aperture[:, :1]))
        self.kick = np.array([[p.slicers[name].kick_v for name in NAMES] for p in self.points])  # (3, 6, 2)
        self.replica_vc = np.array([p.replica.vc_per_period for p in self.points])
        self.replica_vr = np.array([p.replica.vr for p in self.points])
        self.replica_offset = np.array([p.replica.offset_v for p in self.points])
        self.replica_lists = (self.replica_vc.tolist(), self.replica_vr.tolist(), self.replica_offset.tolist())
        self.coupling_tau = np.array([p.coupling_tau_s for p in self.points])
        self.coupling_gain = np.array([p.coupling_gain_v for p in self.points])
        self.comparator_rng = np.random.default_rng([self.seed, 31])

    # PARAMETERS ALONG THE RAMP

    def fraction(self, word):
        return np.clip(np.asarray(word, float) / self.words, 0.0, 1.0)

    def phase(self, fraction):
        return self.source_delay + weights(fraction) @ self.clock_to_sample

    def thresholds(self, fraction):
        """(..., 6) slicer thresholds at the held codes."""
        w = weights(fraction)
        return w @ self.offset + (w @ self.gain) * (w @ self.dac)

    def comparator(self, fraction, rcode, periods):
        """cmp after chg for periods clk125 periods, as Link.comparator on the replica interpolated at the
        fraction: 1 when periods vc(rcode) + offset + noise > vr. Plain floats: it runs once a decision."""
        if not 0 <= rcode <= 31:
            raise ValueError(f"rcode {rcode} is not 0..31")
        f = min(max(float(fraction), 0.0), 1.0)
        low, x = (0, f / 0.5) if f < 0.5 else (1, (f - 0.5) / 0.5)
        vc, vr, offset = self.replica_lists

        def at(values):
            return (1 - x) * values[low] + x * values[low + 1]
        noise = self.comparator_rng.normal(0.0, self.noise_v) if self.noise_v else 0.0
        return int(periods * at([row[rcode] for row in vc]) + at(offset) + noise > at(vr))

    def balance(self, fraction):
        """Fractional rcode at which the interpolated replica weighs even, or None."""
        w = weights(fraction)
        inverse = 1 / np.maximum(w @ self.replica_vc + float(w @ self.replica_offset), 1e-12)
        target = 1 / float(w @ self.replica_vr)
        for code in range(31):
            if inverse[code] < target <= inverse[code + 1]:
                return code + (target - inverse[code]) / (inverse[code + 1] - inverse[code])
        return None

    # STATES

    def start(self, symbol, levels, ccode, baseline=0.0):
        """The state before replay word 0: symbol is the absolute index of its oldest symbol, levels the
        HISTORY symbols sent before it (the training's PRBS7), all at ccode; baseline: the coupling's b over that
        symbol's slot (the training's periodic steady state)."""
        levels = np.asarray(levels, dtype=np.int8)
        if len(levels) != self.HISTORY or not np.isin(levels, (-3, -1, 1, 3)).all():
            raise ValueError(f"the start needs the {self.HISTORY} levels sent before it")
        index = self.index_of(ccode)
        return State(word=0, symbol=int(symbol), levels=levels, codes=np.full(self.HISTORY, index, dtype=np.int16),
                     last=thermometer(levels[-1:])[0], code=int(ccode), baseline=float(baseline))

    def index_of(self, ccode):
        if ccode not in self.code_index:
            raise ValueError(f"the drift model has no pulse at ccode {ccode}: the block runs made {self.ccodes}")
        return self.code_index[ccode]

    def state_at(self, state, result, word):
        """The state before word of a result that began at state (for a rerun from there)."""
        offset = word - result.first
        if not 0 <= offset <= len(result.words):
            raise ValueError(f"word {word} lies outside the run {result.first}..{result.first + len(result.words)}")
        n = offset * WORD_SYMBOLS
        levels = np.concatenate([state.levels, result.levels[:n]])[-self.HISTORY:]
        codes = np.concatenate([state.codes, result.codes[:n]])[-self.HISTORY:]
        last = state.last if n == 0 else result.decided[n - 1]
        code = state.code if n == 0 else self.ccodes[int(result.codes[n - 1])]
        return State(word=word, symbol=state.symbol + n, levels=levels, codes=codes, last=last.copy(),
                     step_symbol=state.step_symbol, step_v=state.step_v, code=code, baseline=float(result.baseline[n]))

    # A RUN OF WORDS

    def run(self, state, count, ccode, bits, seed_key=0):
        """count d words from state at ccode; bits: their 16 count PRBS31 bits, plus two more symbols' bits
        after them (the pre-cursor). Returns (Result, state after)."""
        count = int(count)
        bits = np.asarray(bits, dtype=np.uint8)
        symbols = WORD_SYMBOLS * count
        if count <= 0 or len(bits) != 2 * symbols + 4:
            raise ValueError(f"a run of {count} words needs {2 * symbols + 4} bits, not {len(bits)}")
        index = self.index_of(ccode)
        rng = np.random.default_rng([self.seed, state.word, seed_key])
        sent = levels_of_bits(bits)  # the run's symbols and two after
        levels = np.concatenate([state.levels, sent]).astype(float)
        codes = np.concatenate([state.codes, np.full(len(sent), index, dtype=np.int16)])
        n = state.symbol + np.arange(symbols)
        parity = (n % 2).astype(int)
        # the ramp's parameters move by 1e-7 of the ramp within a word: they are taken at each word's start
        w_word = weights(self.fraction(state.word + np.arange(count)))  # (count, 3)
        w = np.repeat(w_word, WORD_SYMBOLS, axis=0)  # (N, 3)

        # a code step at the run's first symbol
        step_symbol, step_v = state.step_symbol, state.step_v
        if state.code != ccode:
            step_symbol = int(n[0])
            step_v = self.step_amplitude(state.code, ccode, w[0]) if self.step_disturbance else 0.0

        # per word and phase: sampling delay of each slicer position, thresholds and kickback
        first_phase = int(n[0] % 2)
        phase = self.source_delay + w_word @ self.clock_to_sample  # (count,)
        aperture = w_word @ self.aperture  # (count, 6)
        threshold = w_word @ self.offset + (w_word @ self.gain) * (w_word @ self.dac)  # (count, 6)
        kick = (w_word @ self.kick.reshape(3, 12)).reshape(count, 6, 2)  # slicer k's kick at decision d
        own_threshold = np.empty((count, WORD_SYMBOLS, 3))
        other_kick = np.empty((count, WORD_SYMBOLS, 3, 2))
        delays = np.empty((count, WORD_SYMBOLS, 3))
        for j in range(WORD_SYMBOLS):
            p = (first_phase + j) % 2
            own_threshold[:, j] = threshold[:, 3 * p:3 * p + 3]
            other_kick[:, j] = kick[:, 3 * (1 - p):3 * (1 - p) + 3]
            delays[:, j] = phase[:, None] + aperture[:, 3 * p:3 * p + 3]
        own_threshold = own_threshold.reshape(symbols, 3)
        other_kick = other_kick.reshape(symbols, 3, 2)
        delays = delays.reshape(symbols, 3)

        # the coupling's baseline over each slot from the run's first symbol (its two after included), and its
        # wander at each slicer position's decision instant
        tau = float(w_word[0] @ self.coupling_tau)
        b = baseline(sent, tau, state.baseline)
        slot = np.arange(symbols)[:, None] + np.floor(delays / UI).astype(np.int64)
        if slot.min() < 0 or slot.max() >= len(b):
            raise ValueError("a decision instant lies beyond the run's two symbols after")
        wander = (w @ self.coupling_gain)[:, None] * b[slot]  # (N, 3)

        # slicer inputs: noiseless value and slope per slicer position, from its own aperture
        jitter = rng.normal(0.0, self.jitter_s, symbols) if self.jitter_s else np.zeros(symbols)
        noise = rng.normal(0.0, self.noise_v, symbols) if self.noise_v else np.zeros(symbols)
        noiseless, jittered, gains, slopes = (np.empty((symbols, 3)) for _ in range(4))
        for s in range(3):
            if s and self.same_aperture:
                for array in (noiseless, jittered, gains, slopes):
                    array[:, s] = array[:, 0]
                continue
            linear, slope = self.linear(levels, codes, w, delays[:, s])
            linear = linear - wander[:, s]
            noiseless[:, s], gains[:, s] = self.compressed(linear, w)
            jittered[:, s] = self.compressed(linear + jitter * slope, w)[0]
            slopes[:, s] = slope

        expected = thermometer(sent[:symbols])
        sign = 2.0 * expected - 1.0
        step = np.zeros(symbols)
        if step_v:
            since = n - step_symbol
            near = (since >= 0) & (since < STEP_SYMBOLS)
            step[near] = step_v * np.exp(-since[near] * UI * 2 * math.pi * ZERO_HZ)

        # decisions with noise and jitter
        inputs = jittered + noise[:, None] - step[:, None] * sign
        decided = self.decide(inputs, own_threshold, other_kick, state.last)

        # the model's own errors, and its d words
        msb, lsb = decided[:, 1], decided[:, 0] ^ decided[:, 2]
        sent_bits = bits[:2 * symbols].reshape(symbols, 2)
        wrong = (msb != sent_bits[:, 0]).astype(np.int32) + (lsb != sent_bits[:, 1]).astype(np.int32)
        errors = wrong.reshape(count, WORD_SYMBOLS).sum(axis=1)
        pairs = np.stack([msb, lsb], axis=1).reshape(count, 16).astype(np.uint32)
        words = (pairs @ (1 << np.arange(15, -1, -1)).astype(np.uint32)).astype(np.uint16)

        # noiseless margins with the other phase deciding right, and the rate estimate
        previous = np.vstack([thermometer(levels[self.HISTORY - 1:self.HISTORY])[0:1], expected[:-1]])
        kicked = noiseless + kick_sum(other_kick, previous)[:, None] - step[:, None] * sign
        margin = (kicked - own_threshold) * sign
        sigma = np.sqrt(self.noise_v ** 2 + (gains * slopes * self.jitter_s) ** 2)
        sigma = np.maximum(sigma, 1e-9)
        log_q = q_log(margin / sigma).reshape(count, 3 * WORD_SYMBOLS)
        peak = log_q.max(axis=1)
        word_log_q = peak + np.log(np.exp(log_q - peak[:, None]).sum(axis=1))

        result = Result(first=state.word, words=words, errors=errors, levels=sent[:symbols],
                        codes=codes[self.HISTORY:self.HISTORY + symbols], decided=decided,
                        margin=margin.reshape(count, 3 * WORD_SYMBOLS).min(axis=1), log_q=word_log_q,
                        baseline=b, wander=np.abs(wander).reshape(count, 3 * WORD_SYMBOLS).max(axis=1))
        after = State(word=state.word + count, symbol=state.symbol + symbols,
                      levels=levels[symbols:symbols + self.HISTORY].astype(np.int8),
                      codes=codes[symbols:symbols + self.HISTORY], last=decided[-1].copy(),
                      step_symbol=step_symbol, step_v=step_v, code=int(ccode), baseline=float(b[symbols]))
        return result, after

    def linear(self, levels, codes, w, delay):
        """L(n) and dL/dt at delay_n after each launch, for the run's symbols (levels and codes hold HISTORY
        symbols before them and two after)."""
        symbols = len(delay)
        history = self.HISTORY
        value, slope = np.zeros(symbols), np.zeros(symbols)
        low = math.ceil(-float(delay.max()) / UI) - 1
        high = math.floor((self.step * (self.length - 1) - float(delay.min())) / UI) + 1
        if low < -2 or high > history:
            raise ValueError(f"the pulse reaches cursors {low} to {high}, beyond the run's history")
        per_ui = UI / self.step
        whole = abs(per_ui - round(per_ui)) < 1e-9
        x = delay / self.step
        base0 = np.floor(x).astype(np.int64)
        frac0 = x - base0
        one_code = bool(np.all(codes == codes[0]))
        flat = self.pulses.reshape(3, -1)
        width = self.length + 1
        for k in range(max(low, -2), high + 1):
            if whole:
                base, frac = base0 + k * int(round(per_ui)), frac0
            else:
                xk = (delay + k * UI) / self.step
                base = np.floor(xk).astype(np.int64)
                frac = xk - base
            inside = (base >= 0) & (base < self.length)
            base = np.clip(base, 0, self.length - 1)
            a = levels[history - k:history - k + symbols] * inside
            place = base + (int(codes[0]) * width if one_code else codes[history - k:history - k + symbols] * width)
            for i in range(3):
                if not w[:, i].any():
                    continue
                left, right = flat[i][place], flat[i][place + 1]
                weight = a * w[:, i]
                difference = right - left
                value += weight * (left + frac * difference)
                slope += weight * difference
        return value, slope / self.step

    def compressed(self, linear, w):
        """sum_i w_i g_i(linear) and its slope d/dL."""
        result, gain = np.zeros_like(linear), np.zeros_like(linear)
        for i, p in enumerate(self.points):
            if not w[:, i].any():
                continue
            value, slope = compress_slope(p, linear)
            result += w[:, i] * value
            gain += w[:, i] * slope
        return result, gain

    @staticmethod
    def decide(inputs, thresholds, other_kick, before):
        """Decisions (N, 3) with the other phase's kickback from each symbol before; iterated to the fixed
        point as Link.decisions, then settled symbol by symbol where it still moves."""
        result = (inputs > thresholds).astype(np.int8)
        for _ in range(8):
            previous = np.vstack([before[None, :], result[:-1]])
            new = (inputs + kick_sum(other_kick, previous)[:, None] > thresholds).astype(np.int8)
            if np.array_equal(new, result):
                return result
            result = new
        last = before
        for i in range(len(inputs)):
            added = other_kick[i][np.arange(3), last].sum()
            result[i] = inputs[i] + added > thresholds[i]
            last = result[i]
        return result

    def step_amplitude(self, old, new, w):
        """The code step's disturbance at the slicer inputs: the switched unit's share of the side capacitance
        at the larger code times the outer-to-outer swing there."""
        units = BANK_UNIT * abs(int(new) - int(old))
        side = BANK_C0 + BANK_UNIT * max(int(new), int(old))
        time = np.asarray(self.points[0].pulse_time)
        outer = 0.0
        delay = self.source_delay + float(w @ self.clock_to_sample) + float(w @ self.aperture[:, 1])
        for i, p in enumerate(self.points):
            cursor = float(np.interp(delay, time, p.pulses[new]))
            outer += float(w[i]) * float(compress(p, 3 * cursor))
        return units / side * 2 * abs(outer)


def thermometer(levels):
    levels = np.asarray(levels)
    return np.stack([levels > -2, levels > 0, levels > 2], axis=-1).astype(np.int8)


def kick_sum(other_kick, previous):
    """sum over the other phase's three slicers of kick[s][d_s(n - 1)]: other_kick (N, 3, 2), previous (N, 3)."""
    rows = np.arange(len(previous))
    return sum(other_kick[rows, s, previous[:, s]] for s in range(3))


# REPLAY TEXT

HEX = np.array([f"{value:04x}\n" for value in range(1 << 16)])


def hex_text(words):
    """$readmemh text of d words, one a line."""
    words = np.asarray(words)
    if words.ndim != 1 or words.dtype != np.uint16:
        raise ValueError("d words must be a flat uint16 array")
    return "".join(HEX[words].tolist())
