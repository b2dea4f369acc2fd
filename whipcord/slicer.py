"""Slicer bench measurement: PAM4 clouds, the logic's error window and midway code, and flip points."""

import math

SLICERS = ("t0", "t1", "t2")
CODES = 128
SPREAD = 0.1  # half width of each level's cloud, as a share of the outer level


def clouds(outer, spread=SPREAD):
    """Noiseless PAM4 clouds at the slicer inputs: {level: (lowest, highest)} in volts for levels -3, -1, +1, +3.

    Level +3 sits at the outer level and +1 at a third of it; each cloud spreads spread * outer either side,
    so the far error edge of an outer eye is (1 - spread) of the level."""
    if not outer > 0 or not 0 <= spread < 1 / 3:
        raise ValueError(f"outer level {outer} V and spread {spread} give no open eye")
    half = spread * outer
    return {level: (level * outer / 3 - half, level * outer / 3 + half) for level in (-3, -1, 1, 3)}


def ideal_threshold(slicer, outer):
    """The midpoint of the inner eye that a slicer is centred in: t0 -2/3, t1 0, t2 +2/3 of the outer level."""
    return {"t0": -2 * outer / 3, "t1": 0.0, "t2": 2 * outer / 3}[slicer]


def eye_edges(slicer, outer, spread=SPREAD):
    """(near, far) error edges of a slicer's eye: the top of the cloud below it and the bottom of the one above."""
    cloud = clouds(outer, spread)
    below, above = {"t0": (-3, -1), "t1": (-1, 1), "t2": (1, 3)}[slicer]
    return cloud[below][1], cloud[above][0]


def errors(slicer, threshold, outer, spread=SPREAD):
    """True if a slicer with this input-referred threshold errs on the symbols that the logic counts for it.

    A slicer decides 1 when its input lies above its threshold. t1 is counted on msb (every symbol), t2 on the
    lsb of +1 and +3 with t0 held at code 0, t0 on the lsb of -3 and -1 with t2 held at code 127: in each case
    the cloud below must decide 0 and the cloud above 1."""
    low, high = eye_edges(slicer, outer, spread)
    return low > threshold or high <= threshold


def error_window(slicer, threshold_of_code, outer, spread=SPREAD, codes=CODES):
    """The logic's sweep over codes 0..codes-1: the longest run of error-free codes.

    Returns (first, last) codes of that run, or None if no code is free of errors. Ties go to the first run,
    as the training RTL keeps a run only when it is longer than the best so far."""
    best, start = None, None
    for code in range(codes):
        clean = not errors(slicer, threshold_of_code(code), outer, spread)
        if clean and start is None:
            start = code
        if start is not None and (not clean or code == codes - 1):
            end = code if clean else code - 1
            if best is None or end - start > best[1] - best[0]:
                best = (start, end)
            start = None
    return best


def midway(window, codes=CODES):
    """The code the logic sets: first + (last - first) // 2, or None for no window or one touching code 0 or the top."""
    if window is None:
        return None
    first, last = window
    if not 0 <= first <= last < codes:
        raise ValueError(f"window {window} lies outside codes 0..{codes - 1}")
    if first == 0 or last == codes - 1:
        return None
    return first + (last - first) // 2


def line_through(points):
    """Least-squares line through (x, y) points: (slope, intercept). Two distinct x at least."""
    points = [(float(x), float(y)) for x, y in points]
    if len(points) < 2 or not all(math.isfinite(x) and math.isfinite(y) for x, y in points):
        raise ValueError(f"a line needs two finite points, not {points}")
    n = len(points)
    mean_x = sum(x for x, _ in points) / n
    mean_y = sum(y for _, y in points) / n
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise ValueError("the points share one x")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return slope, mean_y - slope * mean_x


def flip_point(probes, gain=None):
    """Input at which a slicer's decision variable crosses zero, from probes [(input V, decision variable V)].

    The decision variable (the latch's differential a fixed fall of its common mode after the clock edge) is
    linear in the input over some tens of millivolts. With two probes or more the line through them is used;
    with one probe, gain (dD/dV, from an earlier fit) is required. Returns (flip point, gain)."""
    probes = [(float(v), float(d)) for v, d in probes]
    if not probes or not all(math.isfinite(v) and math.isfinite(d) for v, d in probes):
        raise ValueError(f"no usable probes: {probes}")
    if len(probes) == 1:
        if gain is None or not math.isfinite(gain) or gain == 0:
            raise ValueError("one probe needs a known, non-zero gain")
        v, d = probes[0]
        return v - d / gain, gain
    slope, intercept = line_through(probes)
    if slope == 0:
        raise ValueError(f"the probes {probes} do not move the decision variable")
    return -intercept / slope, slope


# THE LOGIC'S SEARCH ON DECIDED CODES

GRAY = {-3: (0, 0), -1: (0, 1), 1: (1, 1), 3: (1, 0)}  # (msb, lsb) of each PAM4 level, as the Gray decoder gives them
HELD = {"t1": {"t0": 64, "t2": 64}, "t2": {"t0": 0}, "t0": {"t2": CODES - 1}}  # codes the logic holds while one sweeps


def edge_tests(slicer, outer, spread=SPREAD):
    """The two decisions that bound a slicer's error-free window, as the logic counts them.

    "lower": the top of the cloud below the slicer; a code whose threshold lies under it errs, so it bounds the
    window from below. "upper": the bottom of the cloud above; a code whose threshold lies at or over it errs.
    Each test is a dict: level (V at the slicer input), previous (V, the symbol decided one clock before it, the
    far cloud edge on the other side, so that every slicer decided the other way and its memory works against
    the test), bit ("msb" for t1, "lsb" for t0 and t2) and wanted (that bit of the cloud's reference symbol)."""
    cloud = clouds(outer, spread)
    below, above = {"t0": (-3, -1), "t1": (-1, 1), "t2": (1, 3)}[slicer]
    bit = "msb" if slicer == "t1" else "lsb"
    index = 0 if bit == "msb" else 1
    extreme = cloud[3][1]
    return {"lower": {"level": cloud[below][1], "previous": extreme, "bit": bit, "wanted": GRAY[below][index]},
            "upper": {"level": cloud[above][0], "previous": -extreme, "bit": bit, "wanted": GRAY[above][index]}}


def crossing(level, code, threshold, slope):
    """The code, not rounded, at which the threshold reaches level, from one measured threshold (V at code) and the
    threshold's slope (V a code, > 0)."""
    if not (math.isfinite(level) and math.isfinite(threshold) and math.isfinite(slope)) or slope <= 0:
        raise ValueError(f"no edge prediction from threshold {threshold} and slope {slope}")
    return code + (level - threshold) / slope


def predict_edge(side, level, code, threshold, slope, codes=CODES):
    """The edge code expected from one measured threshold (V at code) and the threshold's slope (V a code, > 0).

    lower: the first code whose threshold is at or above level; upper: the last code whose threshold is below it.
    Clamped to 0..codes-1."""
    if side not in ("lower", "upper"):
        raise ValueError(f"side is lower or upper, not {side}")
    first_above = math.ceil(crossing(level, code, threshold, slope) - 1e-9)
    edge = first_above if side == "lower" else first_above - 1
    return min(max(edge, 0), codes - 1)


def edge_crossing(side, edge):
    """Where the crossing lies, as a code not rounded, given the edge it made: a lower edge E is the first code at or
    above the level, so the crossing lies in (E - 1, E]; an upper edge E is the last code below it, so in (E, E + 1].
    Returns the middle of that interval."""
    if side not in ("lower", "upper"):
        raise ValueError(f"side is lower or upper, not {side}")
    return edge - 0.5 if side == "lower" else edge + 0.5


def walk_start(crossing_code, codes=CODES):
    """The code that edge_walk starts from for an edge whose crossing is expected at crossing_code (not rounded).

    From start s the walk decides two codes when the edge is s or s + 1 (lower: s clean and s - 1 erring, or s erring
    and s + 1 clean), or s or s - 1 (upper), that is when the true crossing lies in (s - 1, s + 1]: the nearest code
    centres that interval on the prediction. Clamped to 0..codes-1."""
    if not math.isfinite(crossing_code):
        raise ValueError(f"no walk start from crossing {crossing_code}")
    return min(max(math.floor(crossing_code + 0.5), 0), codes - 1)


def edge_walk(decided, side, start, codes=CODES):
    """One step of the search for a window edge over codes decided by simulation. decided: {code: clean}.

    lower: the edge is a clean code whose neighbour below errs (or code 0, clean); upper: a clean code whose
    neighbour above errs (or the top code, clean). The predicted code start is decided first; from there the
    search steps outward (from the clean side) or inward (from the erring side) by 1, 1, 2, 4 ... codes, then
    halves the gap between the nearest erring and clean codes. Returns ("decide", code) for the next code to
    simulate, ("edge", code) once the edge is bracketed, or ("none", None) when the search reaches the end of
    the range without a clean code."""
    if side not in ("lower", "upper"):
        raise ValueError(f"side is lower or upper, not {side}")
    if any(not 0 <= code < codes for code in decided):
        raise ValueError(f"decided codes {sorted(decided)} lie outside 0..{codes - 1}")
    if not decided:
        return "decide", min(max(start, 0), codes - 1)
    out = -1 if side == "lower" else 1          # from the window toward the erring codes
    end = 0 if side == "lower" else codes - 1
    clean = sorted((code for code, ok in decided.items() if ok), key=lambda code: out * code)
    if clean:
        # the clean code farthest out, and the nearest erring code beyond it
        edge = clean[-1]
        beyond = [code for code, ok in decided.items() if not ok and out * (code - edge) > 0]
        if edge == end:
            return "edge", edge
        if not beyond:
            step = max(1, abs(edge - start))
            return "decide", min(max(edge + out * step, 0), codes - 1)
        nearest = min(beyond, key=lambda code: abs(code - edge))
        if abs(nearest - edge) == 1:
            return "edge", edge
        return "decide", (nearest + edge) // 2 if out < 0 else (nearest + edge + 1) // 2
    # every code so far errs: step inward
    inner = max(decided, key=lambda code: -out * code)
    if inner == codes - 1 - end:
        return "none", None
    step = max(1, abs(inner - start))
    return "decide", min(max(inner - out * step, 0), codes - 1)


def window_from_edges(lower, upper):
    """The logic's window from its two edges (None where an edge was not found or the edges cross)."""
    if lower is None or upper is None or lower > upper:
        return None
    return lower, upper


def parallel_rc(z_low, z_high, frequency):
    """R and C of a one-port taken as R || C: R from its impedance at a low frequency, C from the imaginary part of
    its admittance at frequency (Hz). Complex impedances in ohms; returns (ohms, farads)."""
    values = (complex(z_low), complex(z_high))
    if not all(math.isfinite(z.real) and math.isfinite(z.imag) for z in values) or not frequency > 0:
        raise ValueError(f"impedances {values} at {frequency} Hz are not usable")
    resistance = values[0].real
    capacitance = (1 / values[1]).imag / (2 * math.pi * frequency)
    if not resistance > 0 or not capacitance > 0:
        raise ValueError(f"no R || C from {values}: R {resistance}, C {capacitance}")
    return resistance, capacitance


def bracket(probes):
    """The nearest probes on each side of a slicer's flip point from probes [(input V, latch differential V)]: the
    differential is positive below the flip. Returns ((highest input with a positive differential, its value),
    (lowest input with a negative or zero one, its value)), or None until both sides hold a probe. With decision
    memory the two may cross (the first input above the second)."""
    probes = [(float(v), float(d)) for v, d in probes]
    if not all(math.isfinite(v) and math.isfinite(d) for v, d in probes):
        raise ValueError(f"probes must be finite: {probes}")
    below = [(v, d) for v, d in probes if d > 0]
    above = [(v, d) for v, d in probes if d <= 0]
    if not below or not above:
        return None
    return max(below), min(above)


def next_probe(probes, gain, past=0.0005, linear=0.35, shortest=0.002, longest=0.02):
    """The next input for a flip-point search, from probes [(input V, latch differential V)] (the differential is
    positive below the flip) and a gain estimate (dD/dV, negative) for a first step.

    With probes on both sides: the flip interpolated between the nearest probe on each side, then moved past it by
    past, away from the nearer of the two, so that the next probe closes the bracket from the other side rather than
    creeping up on one side; kept within the inner 80 % of the bracket. With one side only: a step from the last probe
    toward the flip that aims past it by past, at the slope of the last two probes when both are linear (|differential|
    below linear) and the differential falls with the input between them, else at gain; a saturated probe steps longest; every step shortest to longest
    long. Crossed probes (the first input above the second, from decision memory) give their middle."""
    probes = [(float(v), float(d)) for v, d in probes]
    if not probes:
        raise ValueError("no probes to step from")
    if not math.isfinite(gain) or gain >= 0:
        raise ValueError(f"the latch differential falls with the input: gain {gain} must be negative")
    sides = bracket(probes)
    if sides is not None:
        (low, d_low), (high, d_high) = sides
        if high <= low:
            return (low + high) / 2
        guess = low + (high - low) * d_low / (d_low - d_high)
        target = guess + past if guess - low < high - guess else guess - past
        return min(max(target, low + 0.1 * (high - low)), high - 0.1 * (high - low))
    # one side: onward from the last probe (the first of a run may read off, from the state the run starts in)
    v, d = probes[-1]
    toward = 1.0 if d > 0 else -1.0     # a differential of zero counts as above the flip, as bracket takes it
    if abs(d) >= linear:
        return v + toward * longest
    slope = gain
    if len(probes) > 1 and abs(probes[-2][1]) < linear and probes[-2][0] != v:
        secant = (probes[-2][1] - d) / (probes[-2][0] - v)
        if secant < 0:
            slope = secant
    step = abs(d / slope) + past
    return v + toward * min(max(step, shortest), longest)
