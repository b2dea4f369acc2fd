import json
import os
import random
import time
import traceback
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, First, RisingEdge, Timer, ValueChange

from tb import cases as case_table
from tb.harness import TRACE_FIELDS, block_bits, write_output
from whipcord.model import NAMES, Link, LinkParams

BLOCK = 64  # d words a block, as the bench top's parameter
STATUS, CONTROL, CALIBRATION, ERRORS, BITS_LOW, BITS_HIGH = 0x00, 0x01, 0x02, 0x0A, 0x0B, 0x0C
CODE_ADDRESS = {name: 0x04 + index for index, name in enumerate(NAMES)}


class Session:
    """The logic from reset with the link model in its loops: d words played in blocks at the codes of the
    block's start, and the replica's comparator answered from the model at each cmpclk."""

    def __init__(self, dut, link=None, answer=None, source=None):
        self.dut = dut
        self.link = link
        self.answer = answer or (lambda rcode, periods: link.comparator(rcode, periods))
        self.source = source  # words(count) -> d words, in place of the model
        self.trace = []
        self.decisions = []  # (time_ns, rcode, periods, cmp, ccode, cal_done)
        self.idle_blocks = 0
        self.blocks = 0
        self.tasks = []
        self.events = {}
        self.enough = Event()
        self.decision_target = None
        self.last_state = None
        self.started = 0.0
        self.blank = False  # zero words in place of the model's

    # STATE
    def codes(self):
        return {name: int(getattr(self.dut, name).value) for name in NAMES}

    def record(self):
        """Add a trace row if a code changed; returns the codes and ccode."""
        codes = self.codes()
        ccode = int(self.dut.ccode.value)
        state = ([codes[name] for name in NAMES], int(self.dut.rcode.value), ccode)
        if state != self.last_state:
            self.trace.append([round(sim_ns() - self.started, 1), *state[0], state[1], state[2]])
            self.last_state = state
        return codes, ccode

    # BLOCKS
    def next_block(self):
        codes, ccode = self.record()
        self.blocks += 1
        if self.source is not None:
            return block_bits(self.source(BLOCK), BLOCK)
        if self.blank or self.link is None or ccode not in self.link.params.pulses:
            # the model has no pulse at this CTLE code (a corner export holds the codes near the balance only)
            self.idle_blocks += 1
            return "0" * (16 * BLOCK)
        return block_bits(self.link.words(codes, ccode, BLOCK), BLOCK)

    async def feed(self):
        while True:
            await ValueChange(self.dut.request)
            self.dut.block.value = self.next_block()

    async def compare(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.cal_cmpclk)
            rcode, periods = int(dut.rcode.value), int(dut.chg_periods.value)
            cmp = int(self.answer(rcode, periods))
            dut.cmp.value = cmp
            self.decisions.append((sim_ns() - self.started, rcode, periods, cmp, int(dut.ccode.value),
                                   int(dut.cal_done.value)))
            if self.link is None or self.source is not None:
                self.record()
            if self.decision_target is not None and len(self.decisions) >= self.decision_target:
                self.enough.set()

    async def watch(self, name):
        await RisingEdge(getattr(self.dut, name))
        self.events[name] = sim_ns() - self.started

    # START AND STOP
    async def start(self, play=True, bias_delay_ns=200.0, release_ps=0, blank_rotation=False):
        dut = self.dut
        dut.playing.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.bias_ok.value = 0
        dut.cmp.value = 0
        dut.rst_n.value = 1
        await Timer(10, "ns")
        dut.rst_n.value = 0
        await Timer(40000 + int(release_ps), "ps")
        dut.rst_n.value = 1
        self.started = sim_ns()
        for name in ("cal_done", "cal_fail", "align_done", "align_fail", "train_done"):
            self.tasks.append(cocotb.start_soon(self.watch(name)))
        self.tasks.append(cocotb.start_soon(self.compare()))
        if play:
            await RisingEdge(dut.clk250)
            dut.block.value = self.next_block()
            dut.playing.value = 1
            self.tasks.append(cocotb.start_soon(self.feed()))
        self.tasks.append(cocotb.start_soon(self.raise_bias(bias_delay_ns)))
        if blank_rotation:
            self.tasks.append(cocotb.start_soon(self.blank_first_rotation()))

    async def blank_first_rotation(self):
        """Zero words from the aligner's start until it gives up rotation 0, so that training goes on at an odd
        rotation. Blocks are rewritten at once, in mid-play, at both ends of the gap."""
        inner = self.dut.dut
        await RisingEdge(inner.align_start)
        self.blank = True
        self.dut.block.value = self.next_block()
        while int(inner.rotation.value) == 0:
            await ValueChange(inner.rotation)
        self.blank = False
        self.dut.block.value = self.next_block()

    async def raise_bias(self, delay_ns):
        await Timer(int(delay_ns * 1000), "ps")
        self.dut.bias_ok.value = 1

    def stop(self):
        for task in self.tasks:
            if not task.done():
                task.cancel()
        self.tasks = []
        self.dut.playing.value = 0

    async def until(self, name, limit_ns):
        """Wait for a flag to rise, at most limit_ns from now; returns whether it is set."""
        signal = getattr(self.dut, name)
        if int(signal.value) != 1:
            await First(RisingEdge(signal), Timer(int(limit_ns), "ns"))
            # the flag's own edge may come before the codes updated on the same clock edge
            await Timer(1, "ns")
        return int(signal.value) == 1

    async def until_decisions(self, count, limit_ns):
        self.decision_target = count
        self.enough.clear()
        if len(self.decisions) < count:
            await First(self.enough.wait(), Timer(int(limit_ns), "ns"))
        return len(self.decisions) >= count

    # REGISTER PORT
    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.clk125)
        dut.reg_addr.value = address
        await RisingEdge(dut.clk125)
        await RisingEdge(dut.clk125)
        await FallingEdge(dut.clk125)
        return int(dut.reg_rdata.value)

    async def write(self, address, value):
        dut = self.dut
        await RisingEdge(dut.clk125)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_we.value = 1
        await RisingEdge(dut.clk125)
        dut.reg_we.value = 0

    def outcome(self):
        dut = self.dut
        return {
            "codes": self.codes(),
            "rcode": int(dut.rcode.value),
            "ccode": int(dut.ccode.value),
            "cal_done": int(dut.cal_done.value),
            "cal_fail": int(dut.cal_fail.value),
            "align_done": int(dut.align_done.value),
            "align_fail": int(dut.align_fail.value),
            "train_done": int(dut.train_done.value),
            "train_fail": [int(dut.train_fail.value) >> bit & 1 for bit in range(6)],
            "events": dict(self.events),
            "idle_blocks": self.idle_blocks,
            "blocks": self.blocks,
            "time_ns": sim_ns() - self.started,
        }


def sim_ns():
    return get_sim_time("ns")


async def code_reaches(dut, name, value, condition=lambda: True, changes=1024):
    """Wait until the code output NAME reads value while condition() holds, over at most a number of its changes;
    returns whether it did."""
    signal = getattr(dut, name)
    for _ in range(changes):
        if int(signal.value) == value and condition():
            return True
        await ValueChange(signal)
        # the other outputs of the same clock edge
        await Timer(1, "ns")
    return False


# TRAINING RUN

async def train_session(dut, link, limit_ns=3_000_000, source=None, **start):
    """Reset, calibration, alignment and training on the link (or on the words of source); returns the session
    and its outcome."""
    session = Session(dut, link, source=source)
    await session.start(**start)
    await session.until("train_done", limit_ns)
    session.record()
    result = session.outcome()
    status = await session.read(STATUS)
    result["rotation"] = status >> 16 & 0xF
    result["status"] = status
    result["trace"] = session.trace
    return session, result


async def run_case(dut, case):
    params = case.params()
    link = Link(params, seed=case.seed, noise_v=case.noise_v)
    session = None
    try:
        session, result = await case.run(dut, link)
    finally:
        if session is not None:
            session.stop()
    return params, link, result


# COCOTB TESTS

@cocotb.test()
async def cases(dut):
    names = [name for name in os.environ.get("WHIPCORD_CASES", "").split(",") if name]
    results_path = Path(os.environ["WHIPCORD_RESULTS"])
    table = case_table.by_name()
    results = []
    for name in names:
        started = time.process_time()
        try:
            params, link, result = await run_case(dut, table[name])
            passed, figures, notes = table[name].check(params, link, result)
        except Exception as error:  # a case that cannot run fails and the bench goes on
            passed, figures, notes = False, {}, [f"{type(error).__name__}: {error}",
                                                traceback.format_exc(limit=3).splitlines()[-1]]
        figures["cpu_s"] = round(time.process_time() - started, 1)
        results.append({"name": name, "passed": bool(passed), "figures": figures, "notes": notes})
        results_path.write_text(json.dumps(results, indent=1) + "\n")
        await Timer(100, "ns")


@cocotb.test()
async def train_link(dut):
    params = LinkParams.load(os.environ["WHIPCORD_TRAIN_PARAMS"])
    seed = int(os.environ.get("WHIPCORD_SEED", "1"))
    release = random.Random(seed).randrange(0, 4000)
    link = Link(params, seed=seed)
    session, result = await train_session(dut, link, release_ps=release)
    session.stop()
    out = {
        "codes": result["codes"],
        "rcode": result["rcode"],
        "ccode": result["ccode"],
        "cal_done": result["cal_done"],
        "cal_fail": result["cal_fail"],
        "align_done": result["align_done"],
        "align_fail": result["align_fail"],
        "train_done": result["train_done"],
        "rotation": result["rotation"],
        # a training that did not finish found no window for any slicer
        "train_fail": result["train_fail"] if result["train_done"] else [1] * 6,
        "train_failures": sum(result["train_fail"]) if result["train_done"] else 6,
        "trace_fields": list(TRACE_FIELDS),
        "trace": result["trace"],
        "time_ns": result["time_ns"],
    }
    write_output(os.environ["WHIPCORD_TRAIN_OUT"], out)
