import json
from pathlib import Path

import numpy as np

from whipcord.model import NAMES
from whipcord.prbs import PERIOD, pam4_symbols

# the two levels each slicer separates, and the levels whose errors its sweep counts
SEPARATES = {"t0": ((-3,), (-1,)), "t1": ((-3, -1), (1, 3)), "t2": ((1,), (3,))}
TRACE_FIELDS = ("time_ns", *NAMES, "rcode", "ccode")
OUT_FIELDS = ("codes", "rcode", "ccode", "cal_done", "cal_fail", "align_done", "rotation", "train_fail",
              "train_failures", "trace")


def thermometer(level):
    """Decisions (t0, t1, t2) of ideal slicers for a level of -3, -1, +1, +3."""
    return np.array([level > -2, level > 0, level > 2], dtype=np.int8)


def slicer_inputs(link, ccode):
    """Noiseless input of each slicer over one PRBS7 period at its own decision instant, with the kickback that
    the other phase's slicers add when they decide the symbol before correctly. Returns {name: (127,)}."""
    params = link.params
    levels = pam4_symbols(PERIOD)
    before = np.array([thermometer(level) for level in np.roll(levels, 1)])  # decisions of symbol n - 1
    result = {}
    for index, name in enumerate(NAMES):
        slicer = params.slicers[name]
        values = link.compress(link.linear_values(ccode, params.phase + slicer.aperture_s, 0, PERIOD))
        others = NAMES[3:] if index < 3 else NAMES[:3]
        kick = sum(np.asarray(params.slicers[other].kick_v)[before[:, k]] for k, other in enumerate(others))
        result[name] = values + kick
    return result


def kick_spread(params):
    """Largest change of kickback at any slicer from one wrong decision of the other phase (V)."""
    return max(abs(s.kick_v[1] - s.kick_v[0]) for s in params.slicers.values())


def error_free_codes(values, slicer, kind):
    """Codes at which a slicer decides every symbol of its two levels right: the highest value of the lower level
    must not lie above the threshold, and the lowest of the upper level must lie above it."""
    levels = pam4_symbols(PERIOD)
    lower, upper = SEPARATES[kind]
    below = values[np.isin(levels, lower)].max()
    above = values[np.isin(levels, upper)].min()
    thresholds = slicer.offset_v + slicer.ref_gain * np.asarray(slicer.dac_v)
    return np.nonzero((thresholds >= below) & (thresholds < above))[0]


def longest_run(codes):
    """(first, last) of the longest run of consecutive codes, the lower one on a tie; None if there are none."""
    codes = np.asarray(codes, dtype=int)
    if not len(codes):
        return None
    breaks = np.nonzero(np.diff(codes) != 1)[0]
    starts = np.concatenate([[0], breaks + 1])
    ends = np.concatenate([breaks, [len(codes) - 1]])
    best = int(np.argmax(ends - starts))
    return int(codes[starts[best]]), int(codes[ends[best]])


def ideal_windows(link, ccode):
    """{name: (first, last) error-free code, or None} from the model's noiseless slicer inputs."""
    inputs = slicer_inputs(link, ccode)
    return {name: longest_run(error_free_codes(inputs[name], link.params.slicers[name], name[2:])) for name in NAMES}


TOP_CODE = 127
SWEEP_ORDER = ("t1", "t2", "t0")  # the order of the logic's threshold sweeps


def expected_codes(windows):
    """{name: (code, train_fail)} that the training must leave for the ideal windows {name: (first, last) or None}.

    A full window gives its middle and no failure. A window that reaches code 0 or 127 fails, and gives its inner
    edge moved towards that end by half the widest full window of the sweeps so far (t1, then t2, then t0, both
    phases), or the end code where that lies beyond it or no full window was seen. No window, or one across every
    code, fails with no code expected (None)."""
    width = {name: w[1] - w[0] + 1 for name, w in windows.items() if w is not None and w[0] > 0 and w[1] < TOP_CODE}
    expected = {}
    for name in NAMES:
        window = windows[name]
        if window is None or (window[0] == 0 and window[1] == TOP_CODE):
            expected[name] = (None, 1)
            continue
        first, last = window
        if first > 0 and last < TOP_CODE:
            expected[name] = ((first + last) / 2, 0)
            continue
        before = SWEEP_ORDER[:SWEEP_ORDER.index(name[2:]) + 1]
        half = max((value for other, value in width.items() if other[2:] in before), default=0) // 2
        if last == TOP_CODE:
            expected[name] = (TOP_CODE if half == 0 else min(TOP_CODE, first + half), 1)
        else:
            expected[name] = (0 if half == 0 else max(0, last - half), 1)
    return expected


def code_errors(codes, windows, tolerance):
    """Slicers whose code lies more than tolerance codes from the code that expected_codes gives for its ideal
    window, or that have none: {name: (code, expected or None)}."""
    wrong = {}
    for name, (target, _) in expected_codes(windows).items():
        if target is None or abs(codes[name] - target) > tolerance:
            wrong[name] = (codes[name], target)
    return wrong


def changes(values):
    """Number of times a sequence changes value."""
    values = list(values)
    return sum(1 for a, b in zip(values, values[1:]) if a != b)


def block_bits(words, block):
    """Binary text of a block of d words for the bench's block register, word 0 first; short blocks are
    padded with zero words."""
    words = np.asarray(words, dtype=np.uint16)
    if words.ndim != 1 or len(words) > block:
        raise ValueError(f"a block holds at most {block} words")
    padded = np.zeros(block, dtype=">u2")
    padded[:len(words)] = words
    return (np.unpackbits(padded.view(np.uint8)) + ord("0")).tobytes().decode()


def symbol_words(bits):
    """d words from a bit stream taken in pairs (msb first): eight symbols a word, the oldest in d15/d14."""
    bits = np.asarray(bits, dtype=np.uint32)
    if bits.ndim != 1 or len(bits) % 16 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a flat 0/1 stream of whole 16-bit words")
    weights = (1 << np.arange(15, -1, -1)).astype(np.uint32)
    return (bits.reshape(-1, 16) @ weights).astype(np.uint16)


def prbs_bits(order, tap, count, seed=None):
    """Bits of x^order + x^tap + 1, s(n) = s(n - tap) xor s(n - order), from an all-ones start."""
    history = list(seed) if seed is not None else [1] * order
    if len(history) != order or not any(history):
        raise ValueError(f"the seed must be {order} bits, not all zero")
    stream = history[:]
    for _ in range(count):
        stream.append(stream[-tap] ^ stream[-order])
    return np.array(stream[order:], dtype=np.int8)


def check_output(table):
    """Validate a training output table; raises ValueError naming a missing or garbled field."""
    if not isinstance(table, dict):
        raise ValueError("the training output must be a table")
    missing = [name for name in OUT_FIELDS if name not in table]
    if missing:
        raise ValueError(f"training output lacks {', '.join(missing)}")
    codes = table["codes"]
    if not isinstance(codes, dict) or set(codes) != set(NAMES) or \
            not all(isinstance(codes[name], int) and 0 <= codes[name] <= 127 for name in NAMES):
        raise ValueError("codes must give 0..127 for each of p0t0 .. p1t2")
    for name in ("rcode", "ccode"):
        if not isinstance(table[name], int) or not 0 <= table[name] <= 31:
            raise ValueError(f"{name} must be 0..31")
    fail = table["train_fail"]
    if not isinstance(fail, list) or len(fail) != 6 or any(bit not in (0, 1) for bit in fail):
        raise ValueError("train_fail must be six bits")
    if table["train_failures"] != sum(fail):
        raise ValueError("train_failures does not count train_fail")
    trace = table["trace"]
    if not isinstance(trace, list) or not trace or any(
            not isinstance(row, list) or len(row) != len(TRACE_FIELDS) for row in trace):
        raise ValueError(f"trace rows must hold {', '.join(TRACE_FIELDS)}")
    return table


def write_output(path, table):
    Path(path).write_text(json.dumps(check_output(table)) + "\n")
