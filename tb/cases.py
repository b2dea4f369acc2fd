import math
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

from tb.harness import (changes, code_errors, expected_codes, ideal_windows, kick_spread, prbs_bits,
                        symbol_words)
from whipcord.model import NAMES, NOISE_V, LinkParams

ROOT = Path(__file__).resolve().parent.parent
CORNER_EYES_MV = {"tt": 110, "ss": 130, "ff": 90}  # stand-ins near the corners until the model bench exports them
TOLERANCE = 2  # codes from the middle of the ideal window
TRAIN_LIMIT_NS = 3_000_000
FRAMES_BEFORE_SEARCH = 2  # known-answer frames at the start


@dataclass
class Case:
    name: str
    params: Callable
    run: Callable
    check: Callable
    seed: int = 1
    noise_v: float = 0.0


# PARAMETERS

def corner_params(corner):
    """The model bench's export for a corner where it exists, else a synthetic link near that corner."""
    path = ROOT / "tests" / "cases" / f"model_{corner}.json"
    if path.exists():
        return LinkParams.load(path)
    return LinkParams.synthetic(outer_mv=240, eye_mv=CORNER_EYES_MV[corner])


def synthetic(**arguments):
    return lambda: LinkParams.synthetic(**arguments)


def with_offsets(params, offsets_mv):
    """The parameters with input-referred offsets added to the slicers named."""
    for name, offset in offsets_mv.items():
        params.slicers[name].offset_v += offset * 1e-3
    return params.check()


def pinned_params():
    """A replica whose C1 is too small at every code: rcode runs to 31 and stays there."""
    params = LinkParams.synthetic(outer_mv=240, eye_mv=110)
    params.replica.vc_per_period = [1.2 * params.replica.vr] * 32
    return params.check()


# RUNS

def training(**start):
    async def run(dut, link):
        from tb.logic_bench import train_session
        return await train_session(dut, link, limit_ns=TRAIN_LIMIT_NS, **start)
    return run


def training_with_comparator(answer_factory):
    """Training with the bench answering the comparator in place of the model."""
    async def run(dut, link):
        from tb.logic_bench import STATUS, Session
        session = Session(dut, link, answer=answer_factory())
        await session.start()
        await session.until("train_done", TRAIN_LIMIT_NS)
        session.record()
        result = session.outcome()
        result["rotation"] = (await session.read(STATUS)) >> 16 & 0xF
        result["decisions"] = session.decisions
        return session, result
    return run


def alternating():
    """A replica whose decisions carry no information below the top code: every known answer right, C1 too
    large at code 31, and answers that alternate elsewhere, so that every decision window ties and the loop
    never reverses."""
    state = {"last": 0}

    def answer(rcode, periods):
        if periods != 1:
            return int(periods == 2)
        if rcode == 31:
            return 0
        state["last"] ^= 1
        return state["last"]
    return answer


def model_comparator_training():
    async def run(dut, link):
        session, result = await training()(dut, link)
        result["decisions"] = session.decisions
        return session, result
    return run


def calibration(decisions, ramp=None):
    """The calibration loop alone (no d words) for a number of decisions after cal_done. ramp: (first, last)
    balance, moved linearly over those decisions by the replica's offset."""
    async def run(dut, link):
        from tb.logic_bench import Session
        replica = link.params.replica
        offsets = None
        if ramp is not None:
            offsets = [offset_for_balance(replica, balance) for balance in np.linspace(*ramp, 101)]

        after = {"count": 0}

        def answer(rcode, periods):
            if offsets is not None and session.events.get("cal_done") is not None:
                replica.offset_v = offsets[min(100, after["count"] * 100 // decisions)]
                after["count"] += 1
            return link.comparator(rcode, periods)

        session = Session(dut, link, answer=answer)
        await session.start(play=False)
        await session.until("cal_done", 200_000)
        start = len(session.decisions)
        await session.until_decisions(start + decisions + decisions // 256 * 2 + 4, 200 * (decisions + 600))
        result = session.outcome()
        result["decisions"] = session.decisions
        return session, result
    return run


def offset_for_balance(replica, balance):
    """Replica offset (V) that puts its balance at a fractional code, by bisection."""
    saved = replica.offset_v
    low, high = -0.5, 0.5
    try:
        for _ in range(50):
            replica.offset_v = (low + high) / 2
            found = replica.balance()
            if found is None:
                # beyond the range: the sign of the margin at code 0 tells the side
                if replica.vc_per_period[0] + replica.offset_v > replica.vr:
                    high = replica.offset_v
                else:
                    low = replica.offset_v
            elif found < balance:
                low = replica.offset_v
            else:
                high = replica.offset_v
        return (low + high) / 2
    finally:
        replica.offset_v = saved


def traffic(words=3000, errors_at=(8000, 30001, 52002)):
    """Training, then PRBS7 from the model counted in the registers, then PRBS31 from the bench with bit errors
    put in at known places, and the codes read back through the register port."""
    async def run(dut, link):
        from cocotb.triggers import Timer
        from tb.logic_bench import BITS_HIGH, BITS_LOW, BLOCK, CODE_ADDRESS, CONTROL, ERRORS, STATUS, train_session
        session, result = await train_session(dut, link, limit_ns=TRAIN_LIMIT_NS)
        result["register_codes"] = {name: await session.read(CODE_ADDRESS[name]) for name in NAMES}
        await session.write(CONTROL, 0b10)
        await Timer(words * 8, "ns")
        result["prbs7_lock"] = int(dut.prbs_lock.value)
        result["prbs7_errors"] = await session.read(ERRORS)
        low = await session.read(BITS_LOW)
        result["prbs7_bits"] = low + ((await session.read(BITS_HIGH)) << 32)

        # PRBS31 from the bench, bit errors at known places
        stream = prbs_bits(31, 28, 16 * (words + 2000))
        for place in errors_at:
            stream[place] ^= 1
        bench_words = symbol_words(stream)
        position = {"next": 0}

        def source(count):
            chunk = bench_words[position["next"]:position["next"] + count]
            position["next"] += count
            return chunk
        await session.write(CONTROL, 0b01)
        session.source = source
        await Timer(400, "ns")  # lock on clean words first
        await session.write(CONTROL, 0b11)
        sent_before = position["next"]
        await Timer((words + 1000) * 4, "ns")
        result["prbs31_lock"] = int(dut.prbs_lock.value)
        result["prbs31_errors"] = await session.read(ERRORS)
        low = await session.read(BITS_LOW)
        result["prbs31_bits"] = low + ((await session.read(BITS_HIGH)) << 32)
        # errors surely played after the clear and before the reading (blocks are handed over a block ahead)
        first_bit, last_bit = 16 * sent_before, 16 * (position["next"] - 2 * BLOCK)
        result["prbs31_errors_sent"] = sum(1 for place in errors_at if first_bit <= place < last_bit)
        result["prbs31_errors_put_in"] = len(errors_at)
        override = 37
        await session.write(CODE_ADDRESS["p1t2"], override)
        await Timer(40, "ns")
        result["override"] = (override, int(dut.p1t2.value), await session.read(CODE_ADDRESS["p1t2"]))
        result["status_after"] = await session.read(STATUS)
        return session, result
    return run


def zero_words(count):
    return np.zeros(count, dtype=np.uint16)


def training_on_zeros():
    """Training with d held at zero: the bench plays zero words in place of the model's."""
    async def run(dut, link):
        from tb.logic_bench import train_session
        return await train_session(dut, link, limit_ns=TRAIN_LIMIT_NS, source=zero_words)
    return run


def reset_during_training(at_code=40, hold_ns=100):
    """Training, rst_n pulled low while the middle sweep holds p0t1 at a code, read during the reset, then the
    whole training again from the release."""
    async def run(dut, link):
        from cocotb.triggers import Timer
        from tb.logic_bench import STATUS, Session, code_reaches
        session = Session(dut, link)
        await session.start()
        aligned = await session.until("align_done", TRAIN_LIMIT_NS)
        reached = aligned and await code_reaches(dut, "p0t1", at_code)
        dut.rst_n.value = 0
        await Timer(hold_ns, "ns")
        during = session.outcome()
        dut.rst_n.value = 1
        await session.until("train_done", TRAIN_LIMIT_NS)
        session.record()
        result = session.outcome()
        result.update(rotation=(await session.read(STATUS)) >> 16 & 0xF, reached=reached,
                      during_reset={key: during[key] for key in ("codes", "rcode", "ccode", *FLAGS)})
        return session, result
    return run


def write_during_sweep(name="p0t2", at_code=40, value=77, limit_ns=1000):
    """Training, and a code written through the register port while the t2 sweep holds p0t2 at a code (t0 held at
    code 0); the codes read back through the port afterwards."""
    async def run(dut, link):
        from tb.logic_bench import CODE_ADDRESS, STATUS, Session, code_reaches, sim_ns
        session = Session(dut, link)
        await session.start()
        aligned = await session.until("align_done", TRAIN_LIMIT_NS)
        reached = aligned and await code_reaches(dut, "p0t2", at_code, lambda: int(dut.p0t0.value) == 0)
        await session.write(CODE_ADDRESS[name], value)
        written = sim_ns() - session.started
        await session.until("train_done", limit_ns)
        session.record()
        result = session.outcome()
        result.update(rotation=(await session.read(STATUS)) >> 16 & 0xF, reached=reached, written=(name, value),
                      done_after_write_ns=result["events"].get("train_done", float("inf")) - written)
        result["register_codes"] = {code: await session.read(CODE_ADDRESS[code]) for code in NAMES}
        return session, result
    return run


# CHECKS

FLAGS = ("cal_done", "cal_fail", "align_done", "align_fail", "train_done", "train_fail")
RESET_STATE = {"codes": dict.fromkeys(NAMES, 64), "rcode": 16, "ccode": 16, "cal_done": 0, "cal_fail": 0,
               "align_done": 0, "align_fail": 0, "train_done": 0, "train_fail": [0] * 6}


def flag_notes(result, expected):
    """Notes for every field of result that differs from expected."""
    return [f"{key} {result[key]}, expected {value}" for key, value in expected.items() if result[key] != value]


def zeros_check(params, link, result):
    """d held at zero: calibration done, no alignment, training ended with every slicer failed at its reset code."""
    expected = {"cal_done": 1, "cal_fail": 0, "align_done": 0, "align_fail": 1, "train_done": 1,
                "train_fail": [1] * 6, "codes": dict.fromkeys(NAMES, 64)}
    notes = flag_notes(result, expected)
    events = result["events"]
    # the training ends on align_fail itself, not on its own wait
    after = events.get("train_done", float("inf")) - events.get("align_fail", float("nan"))
    if not after <= 100:
        notes.append(f"train_done {after} ns after align_fail")
    figures = {"train_failures": sum(result["train_fail"]), "align_fail": result["align_fail"],
               "done_after_align_fail_ns": after, "train_us": round(events.get("train_done", float("nan")) / 1000, 1)}
    return not notes, figures, notes


def reset_check(params, link, result):
    """Every code and flag at its reset value during the reset, then a whole training from the release."""
    passed, figures, notes = training_checks(params, link, result)
    if not result["reached"]:
        notes.append("the middle sweep never reached its code before the reset")
    notes += [f"during reset: {note}" for note in flag_notes(result["during_reset"], RESET_STATE)]
    return not notes, figures, notes


def write_check(params, link, result):
    """Training ended by the write: t1 trained, t0 and t2 failed at their codes before the sweep, the written code
    standing, the port reading the same codes."""
    notes = []
    name, value = result["written"]
    windows = ideal_windows(link, result["ccode"])
    codes = dict(result["codes"])
    expected = {"cal_done": 1, "align_done": 1, "train_done": 1, "train_fail": [1, 0, 1, 1, 0, 1]}
    notes += flag_notes(result, expected)
    held = {"p0t0": 64, "p0t2": 64, "p1t0": 64, "p1t2": 64, name: value}
    notes += [f"{code} {codes[code]}, expected {want}" for code, want in held.items() if codes[code] != want]
    middles = {code: code_errors(codes, windows, code_tolerance(params)).get(code)
               for code in ("p0t1", "p1t1")}
    notes += [f"{code} code {wrong[0]}, ideal window middle {wrong[1]}" for code, wrong in middles.items() if wrong]
    if not result["reached"]:
        notes.append("the t2 sweep never reached its code")
    if not result["done_after_write_ns"] <= 100:
        notes.append(f"train_done {result['done_after_write_ns']} ns after the write")
    if result["register_codes"] != codes:
        notes.append(f"codes read {result['register_codes']}")
    figures = {"train_failures": sum(result["train_fail"]), "done_after_write_ns": result["done_after_write_ns"],
               **codes}
    return not notes, figures, notes


def code_tolerance(params, tolerance=TOLERANCE):
    """Codes allowed from the expected code: the tolerance, and the kickback's spread, by which one wrong decision
    of the other phase moves an edge."""
    slicer = params.slicers["p0t1"]
    step = slicer.ref_gain * (slicer.dac_v[64] - slicer.dac_v[63])
    return tolerance + kick_spread(params) / step


def training_checks(params, link, result, expect_cal="done", tolerance=TOLERANCE):
    """Flags, train failures and every code against the code expected from its ideal window (the middle of a full
    window; for a window at an end of the DAC, train_fail and the code of tb.harness.expected_codes); returns
    (passed, figures, notes)."""
    notes = []
    windows = ideal_windows(link, result["ccode"])
    expected = expected_codes(windows)
    wrong = code_errors(result["codes"], windows, code_tolerance(params, tolerance))
    distance = max((abs(result["codes"][name] - target) for name, (target, _) in expected.items()
                    if target is not None), default=float("nan"))
    fail_expected = [expected[name][1] for name in NAMES]
    figures = {
        "train_failures": sum(result["train_fail"]),
        "train_failures_expected": sum(fail_expected),
        "worst_code_distance": round(distance, 1),
        "ccode": result["ccode"],
        "rotation": result.get("rotation", -1),
        "train_us": round(result["events"].get("train_done", float("nan")) / 1000, 1),
        **{name: result["codes"][name] for name in NAMES},
    }
    if not result["train_done"]:
        notes.append("training did not finish")
    if not result["align_done"]:
        notes.append("no alignment")
    if result["train_fail"] != fail_expected:
        notes.append(f"train_fail {result['train_fail']}, expected {fail_expected}")
    for name, (code, target) in wrong.items():
        window = windows[name]
        if window is None:
            notes.append(f"{name} code {code}, no error-free code on the model")
        elif target is None:
            notes.append(f"{name} code {code}, the model's error-free codes span the whole DAC")
        elif window[0] == 0 or window[1] == 127:
            notes.append(f"{name} code {code}, expected {target} from the model's error-free codes {window[0]} to "
                         f"{window[1]}, which reach the end of the DAC")
        else:
            notes.append(f"{name} code {code}, ideal window middle {target}")
    if expect_cal == "done":
        balance = params.replica.balance()
        if not result["cal_done"] or result["cal_fail"]:
            notes.append("calibration not done")
        elif balance is not None and result["ccode"] != math.floor(balance):
            notes.append(f"ccode {result['ccode']} against the balance {balance:.2f}")
    elif not result["cal_fail"] or result["cal_done"]:
        notes.append("no cal_fail")
    return not notes, figures, notes


def train_check(expect_cal="done"):
    def check(params, link, result):
        return training_checks(params, link, result, expect_cal)
    return check


def cal_fail_check(within_decisions, reset_code_held=True):
    """cal_fail within a number of comparator frames, ccode held from then on (at its reset code where no
    reversal came before), training on the held code."""
    def check(params, link, result):
        passed, figures, notes = training_checks(params, link, result, expect_cal="fail")
        decisions = result["decisions"]
        failed_at = result["events"].get("cal_fail")
        frames = sum(1 for row in decisions if failed_at is not None and row[0] <= failed_at)
        figures["frames_to_cal_fail"] = frames if failed_at is not None else -1
        if failed_at is None or frames > within_decisions:
            notes.append(f"cal_fail after {frames} frames, limit {within_decisions}")
        codes = [row[4] for row in decisions]
        if reset_code_held and set(codes) != {16}:
            notes.append(f"ccode moved: {sorted(set(codes))}")
        if codes and result["ccode"] != codes[-1]:
            notes.append(f"ccode {result['ccode']} after cal_fail, {codes[-1]} at the failing frame")
        return not notes, figures, notes
    return check


def dither_check(max_changes, expect_span=None):
    """ccode changes over the decisions after cal_done."""
    def check(params, link, result):
        notes = []
        after = [row for row in result["decisions"] if row[5]]
        normal = [row for row in after if row[2] == 1]
        ccodes = [row[4] for row in after]
        figures = {"decisions": len(normal), "ccode_changes": changes(ccodes),
                   "rcode_changes": changes(row[1] for row in after),
                   "ccode_first": ccodes[0] if ccodes else -1, "ccode_last": ccodes[-1] if ccodes else -1}
        if not result["cal_done"] or result["cal_fail"]:
            notes.append("calibration not done")
        if figures["ccode_changes"] > max_changes:
            notes.append(f"{figures['ccode_changes']} ccode changes, at most {max_changes}")
        if expect_span is not None and ccodes:
            first, last = expect_span
            if (ccodes[0], ccodes[-1]) != (first, last):
                notes.append(f"ccode {ccodes[0]} to {ccodes[-1]}, expected {first} to {last}")
            steps = np.diff(ccodes)
            if np.any(steps < 0) and np.any(steps > 0):
                notes.append("ccode moved both ways on a one-way ramp")
        return not notes, figures, notes
    return check


def traffic_check(params, link, result):
    passed, figures, notes = training_checks(params, link, result)
    figures.update({key: result[key] for key in ("prbs7_errors", "prbs7_bits", "prbs31_errors",
                                                   "prbs31_errors_sent", "prbs31_bits")})
    if not result["prbs7_lock"] or result["prbs7_errors"] or result["prbs7_bits"] < 64000:
        notes.append(f"PRBS7: lock {result['prbs7_lock']}, {result['prbs7_errors']} errors in "
                     f"{result['prbs7_bits']} bits")
    if result["prbs31_errors_sent"] != result["prbs31_errors_put_in"]:
        notes.append(f"only {result['prbs31_errors_sent']} of {result['prbs31_errors_put_in']} errors inside "
                     "the counted stretch")
    if not result["prbs31_lock"] or result["prbs31_errors"] != result["prbs31_errors_sent"] \
            or result["prbs31_bits"] < 64000:
        notes.append(f"PRBS31: lock {result['prbs31_lock']}, {result['prbs31_errors']} errors counted of "
                     f"{result['prbs31_errors_sent']} sent, {result['prbs31_bits']} bits")
    if result["register_codes"] != result["codes"]:
        notes.append(f"codes read {result['register_codes']}")
    wrote, port, read = result["override"]
    if not wrote == port == read:
        notes.append(f"override {wrote}: port {port}, register {read}")
    return not notes, figures, notes


def odd_rotation_check(params, link, result):
    """Training at an odd rotation, where the phases' symbols sit at the other word positions."""
    passed, figures, notes = training_checks(params, link, result)
    if result.get("rotation", 0) % 2 != 1:
        notes.append(f"rotation {result.get('rotation')} is not odd")
    return not notes, figures, notes


def start_check(params, link, result):
    passed, figures, notes = training_checks(params, link, result)
    figures.update(start_state=params.start_state, release_ps=RELEASE_PS)
    return passed, figures, notes


def random_start():
    """Divider start state, and the reset release within two clk250 periods, which sets clk125's phase."""
    rng = np.random.default_rng(4)
    return int(rng.integers(0, 4)), int(rng.integers(0, 8000))


START_STATE, RELEASE_PS = random_start()


# THE CASES

def all_cases():
    offsets_outer = {"p0t0": 30, "p0t2": -30, "p1t0": -30, "p1t2": 30}
    offsets_odd = {"p0t0": 30, "p0t1": 22, "p1t1": -22, "p1t2": -30}
    return [
        Case("train_tt", lambda: corner_params("tt"), training(), train_check()),
        Case("train_ss", lambda: corner_params("ss"), training(), train_check()),
        Case("train_ff", lambda: corner_params("ff"), training(), train_check()),
        Case("cal_stuck0", synthetic(eye_mv=110, comparator="stuck0"), model_comparator_training(),
             cal_fail_check(FRAMES_BEFORE_SEARCH)),
        Case("cal_stuck1", synthetic(eye_mv=110, comparator="stuck1"), model_comparator_training(),
             cal_fail_check(FRAMES_BEFORE_SEARCH)),
        Case("cal_inverted", synthetic(eye_mv=110, comparator="inverted"), model_comparator_training(),
             cal_fail_check(FRAMES_BEFORE_SEARCH)),
        # seed 1 answers the first known-answer check right, so the periodic check must catch it
        Case("cal_random", synthetic(eye_mv=110, comparator="random", seed=1), model_comparator_training(),
             cal_fail_check(4 * 258, reset_code_held=False)),
        Case("cal_pinned", pinned_params, model_comparator_training(), cal_fail_check(FRAMES_BEFORE_SEARCH + 20 + 64)),
        Case("cal_timeout", synthetic(eye_mv=110), training_with_comparator(alternating),
             cal_fail_check(FRAMES_BEFORE_SEARCH + 512 + 2 * 2)),
        Case("outer_250mv_eye_40mv", synthetic(outer_mv=250, eye_mv=40), training(), train_check()),
        Case("outer_350mv_eye_40mv", synthetic(outer_mv=350, eye_mv=40), training(), train_check()),
        Case("middle_offsets_22mv_ss", lambda: with_offsets(corner_params("ss"), {"p0t1": 22, "p1t1": -22}),
             training(), train_check()),
        Case("middle_offsets_22mv_eye_40mv", synthetic(eye_mv=40, offsets_mv={"p0t1": -22, "p1t1": 22}),
             training(), train_check()),
        Case("outer_offsets_30mv_eye_40mv", synthetic(eye_mv=40, offsets_mv=offsets_outer), training(),
             train_check()),
        Case("levels_high_offsets_30mv", synthetic(outer_mv=264, eye_mv=110, offsets_mv=offsets_outer), training(),
             train_check()),
        Case("levels_low_offsets_30mv", synthetic(outer_mv=216, eye_mv=110, offsets_mv=offsets_outer), training(),
             train_check()),
        Case("balance_15_4", synthetic(eye_mv=110, balance=15.4), calibration(10_000), dither_check(0, (15, 15)),
             noise_v=NOISE_V),
        Case("balance_ramp_14_6_to_18_4", synthetic(eye_mv=110, balance=14.6), calibration(10_000, ramp=(14.6, 18.4)),
             dither_check(6, (14, 18)), noise_v=NOISE_V),
        Case("odd_rotation_offsets", synthetic(eye_mv=110, offsets_mv=offsets_odd), training(blank_rotation=True),
             odd_rotation_check),
        Case("start_state_random", synthetic(eye_mv=110, start_state=START_STATE), training(release_ps=RELEASE_PS),
             start_check),
        Case("traffic_after_training", lambda: corner_params("tt"), traffic(), traffic_check),
        # design review R6-6: cases whose flags must come up as expected
        Case("end_windows_outer_420mv_eye_110mv", synthetic(outer_mv=420, eye_mv=110), training(), train_check()),
        Case("traffic_after_end_windows", synthetic(outer_mv=420, eye_mv=110), traffic(), traffic_check),
        Case("d_held_at_zero", synthetic(eye_mv=110), training_on_zeros(), zeros_check),
        Case("reset_during_training", synthetic(eye_mv=110), reset_during_training(), reset_check),
        Case("code_written_during_sweep", synthetic(eye_mv=110), write_during_sweep(), write_check),
    ]


def by_name():
    return {case.name: case for case in all_cases()}
