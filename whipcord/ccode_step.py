"""The lane with a CTLE code step in traffic: the corner's whole transistor deck carries PRBS7 on the trained
threshold codes and rcode while ccode steps from 15 to 16 in the middle of the run, and the bits are compared
with those sent. The lane bench runs step_run at tt beside its own PRBS7 run; benches/ccode_step.py runs it alone.

The step: all five ccode bits move together on one linear edge (125 ps, 100 ps from 10 to 90 %) through 50 ohm,
as the outputs of the logic's ccode register, at a word boundary: the slicers' sampling instant of symbol 80,
the first of the sixth 16-symbol (32-bit) word. 15 to 16 is the step on which a binary bank switches every bit;
the unit-decoded bank switches unit 15 on each side, and the run checks that its gate t[15] did switch.
"""

import numpy as np

from whipcord import blocks
from whipcord import lane
from whipcord.eye import eye
from whipcord.model import NAMES
from whipcord.prbs import PERIOD, compare, pam4_symbols

STEP_CODES = (15, 16)
STEP_SYMBOL = 80  # first symbol of the sixth 16-symbol word: about 7 compared words of 8 symbols before it, 10 after
EDGE = 125e-12  # linear: 100 ps from 10 to 90 %
DRIVER_OHMS = 50  # the register's output, as the logic's outputs in the ctlecal bench
MIN_WORDS = 4  # 16-bit words compared on either side of the step, or the run proves nothing


def ccode_drive(vdd, at):
    """c4..c0 from one register edge at time at, each through the register's output resistance."""
    lines = []
    for bit, points in zip(range(4, -1, -1), lane.code_step(*STEP_CODES, at, EDGE, vdd)):
        lines += [blocks.pwl_source(f"c{bit}s", f"c{bit}s", points), f"rc{bit} c{bit}s c{bit} {DRIVER_OHMS}"]
    return lines


def step_run(run, params, codes, rcode, bias, rotator):
    """PRBS7 through the whole transistor lane with the ccode step, the rotator's code and vctrl as the lane bench
    placed them (blocks.rotator_place); returns the figures."""
    count = blocks.LANE_SYMBOLS  # as the lane bench: 272 or 288 bits compared
    levels = pam4_symbols(count)
    stop = blocks.START + count * lane.UI
    delay = params.phase
    at = blocks.START + delay + STEP_SYMBOL * lane.UI
    unit = f'"xrx.xctle.t[{min(STEP_CODES)}]"'
    ordered = {name: codes[name] for name in NAMES}
    deck = blocks.lane_deck(run, levels, stop, STEP_CODES[0], rcode, ordered, rotator, "step.txt",
                           ccode_drive=ccode_drive(run.vdd, at), probes=(unit,))
    run.simulate("step", deck.replace(".option klu", f"{blocks.nodeset(bias, 'xrx.')}\n.option klu", 1))
    time, columns = run.table("step.txt", 24)
    blocks.bias_started(time, columns[:, 22], bias["ibctle"], "step")
    diff, ck0b, ck180b, clk250 = columns[:, 0], columns[:, 1], columns[:, 2], columns[:, 5]
    data, gate = columns[:, 6:22].T, columns[:, 23]

    # the bank's unit switched: its gate low before the edge, high from 2 ns after it
    half = run.vdd / 2
    if np.interp(at, time, gate) > half or np.min(gate[time > at + 2e-9]) < half:
        raise SystemExit(f"the CTLE's unit {min(STEP_CODES)} gate did not switch with the ccode step")
    delay_unit = lane.crossings(time, gate, half, rising=STEP_CODES[1] > STEP_CODES[0])
    delay_unit = delay_unit[delay_unit > at]

    settle = blocks.START + delay + blocks.LANE_SETTLE
    word_bits, instants = lane.words(time, data, clk250, half, after=settle)
    received = lane.symbols_from_words(word_bits)
    errors, bits, shift = compare(received, pam4_symbols(PERIOD))
    per_symbol = lane.symbol_errors(received, pam4_symbols(PERIOD), shift)
    per_word = per_symbol.reshape(-1, 8).sum(axis=1)
    # a word is taken after the step if its clock edge came after the step: its symbols may straddle it
    after_step = instants > at
    before, after = int(np.sum(~after_step)), int(np.sum(after_step))
    if before < MIN_WORDS or after < MIN_WORDS:
        raise SystemExit(f"the step at {1e9 * at:.2f} ns leaves {before} compared words before it and {after} after: "
                         f"{MIN_WORDS} or more are needed on each side")

    sample_times = np.sort(np.concatenate([lane.crossings(time, ck0b, half), lane.crossings(time, ck180b, half)]))
    symbol = np.rint((sample_times - blocks.START - delay) / lane.UI).astype(int)
    keep = ((sample_times > blocks.START + delay + 4e-9) & (symbol >= 0) & (symbol < count)
            & (sample_times < time[-1] - 300e-12))
    sample_times, symbol = sample_times[keep], symbol[keep]
    sent = np.array([blocks.LEVEL_INDEX[int(level)] for level in levels[symbol]])
    eyes = {"": eye(time, diff, sample_times, sent)}
    for name, mask in (("before_", sample_times < at), ("after_", sample_times >= at)):
        eyes[name] = eye(time, diff, sample_times[mask], sent[mask])
    return {"errors": errors, "bits": bits, "at": at, "shift": shift, "words_before": before, "words_after": after,
            "errors_after": int(per_word[after_step].sum()), "eyes": eyes,
            "unit_delay": float(delay_unit[0] - at) if len(delay_unit) else float("nan")}


def report(result, prefix=""):
    """The step run's figures, each name behind prefix (the lane bench prints them as ccode_step_...)."""
    def show(name, text):
        print(f"{prefix}{name} = {text}")
    show("ccode_before", STEP_CODES[0])
    show("ccode_after", STEP_CODES[1])
    show("time_ns", f"{1e9 * result['at']:.3f}")
    show("symbol", STEP_SYMBOL)
    show("unit_gate_delay_ps", f"{1e12 * result['unit_delay']:.1f}")
    show("errors", result["errors"])
    show("bits", result["bits"])
    show("errors_after_step", result["errors_after"])
    show("words_before_step", result["words_before"])
    show("words_after_step", result["words_after"])
    show("rotation", result["shift"] % 16)
    for name, (height, width, heights, _) in result["eyes"].items():
        show(f"eye_{name}height_mv", f"{1e3 * height:.2f}")
        show(f"eye_{name}width_ps", f"{1e12 * width:.1f}")
