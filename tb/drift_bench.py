import json
import math
import os
import random
import time
from pathlib import Path

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, Lock, RisingEdge, Timer, ValueChange

from tb.logic_bench import BITS_HIGH, BITS_LOW, CONTROL, ERRORS, STATUS, train_session
from whipcord.drift import BLOCK_WORDS, WORD_SYMBOLS, Ramp, conditions, hex_text, prbs31_extend, weights
from whipcord.model import Link, LinkParams, periodic_baseline
from whipcord.prbs import PERIOD

LOCK_LIMIT_NS = 20_000
WORD_NS = 4.0  # clk250 period
# The counters see a d word after the demultiplexer, the aligner, the checker and the counter's own registers:
# the words counted between the clear's edge and the read's sampling edge are those launched from START_LAG
# words before the clear to END_LAG words before the read (planted errors and the bit count at rotation 0, the
# same in Verilator and Icarus). The aligner's rotation and the clk125 phase move these edges by up to
# EDGE_WORDS, so the model's count is taken over the window with and without them.
START_LAG, END_LAG = 8, 10
EDGE_WORDS = 4
TRACE_STRETCHES = 16  # rows of the margin trace a block


def sim_ns():
    return get_sim_time("ns")


class Replay:
    """The drift's d words in the bench memory's two banks, computed a block ahead, and recomputed from the word
    after a ccode change."""

    def __init__(self, dut, ramp, bits, blocks, words_file, source=None, bank_words=BLOCK_WORDS):
        self.dut, self.ramp, self.bits = dut, ramp, bits
        self.blocks, self.bank_words = blocks, bank_words
        self.words_file = Path(words_file)
        self.source = source  # words(first, count) -> d words in place of the model (tests)
        self.segments = {}  # block -> [(state, result)], later segments valid from their first word
        self.ends = {}      # block -> state after it
        self.ccode = None
        self.loads = 0
        self.reruns = 0
        self.model_seconds = 0.0
        self.folded = {}    # block -> the model's errors in each word (once played)

    # COMPUTING
    def run(self, state, first, count, ccode):
        started = time.process_time()
        if self.source is not None:
            words = np.asarray(self.source(first, count), dtype=np.uint16)
            result = type("Bench", (), {"first": first, "words": words, "errors": np.zeros(count, np.int32),
                                        "margin": np.full(count, np.inf), "log_q": np.full(count, -np.inf)})()
            after = state
        else:
            bits = self.bits[16 * first:16 * (first + count) + 4]
            result, after = self.ramp.run(state, count, ccode, bits, seed_key=self.reruns)
        self.model_seconds += time.process_time() - started
        return result, after

    async def compute(self, block, state, ccode):
        first = block * self.bank_words
        result, after = self.run(state, first, self.bank_words, ccode)
        self.segments[block] = [(state, result)]
        self.ends[block] = after
        await self.load(first, result.words)

    async def load(self, first, words):
        """Write words into the memory from replay word first on (its bank's address). The memory reads the file
        on the load toggle; a picosecond apart, two loads cannot meet in one time step."""
        self.words_file.write_text(hex_text(np.asarray(words, dtype=np.uint16)))
        self.dut.load_first.value = first % (2 * self.bank_words)
        self.loads += 1
        self.dut.load.value = self.loads % 2
        await Timer(1, "ps")

    async def rerun(self, word, ccode):
        """A ccode change takes effect from replay word on: recompute the rest of its block and the block
        computed after it."""
        block = word // self.bank_words
        if block not in self.segments:
            return
        self.reruns += 1
        segments = self.segments[block]
        state, result = [(state, result) for state, result in segments if result.first <= word][-1]
        keep = [(state, result) for state, result in segments if result.first < word]
        start = self.ramp.state_at(state, result, word) if self.source is None else state
        count = (block + 1) * self.bank_words - word
        if count > 0:
            new, after = self.run(start, word, count, ccode)
            self.segments[block] = keep + [(start, new)]
            self.ends[block] = after
            await self.load(word, new.words)
        if block + 1 in self.segments:
            await self.compute(block + 1, self.ends[block], ccode)

    # PER-WORD FIGURES OF A PLAYED BLOCK
    def fold(self, block):
        first = block * self.bank_words
        errors = np.zeros(self.bank_words, np.int32)
        margin = np.full(self.bank_words, np.inf)
        log_q = np.full(self.bank_words, -np.inf)
        wander = np.zeros(self.bank_words)
        for _, result in self.segments[block]:
            start = result.first - first
            errors[start:] = result.errors[:self.bank_words - start]
            margin[start:] = result.margin[:self.bank_words - start]
            log_q[start:] = result.log_q[:self.bank_words - start]
            if getattr(result, "wander", None) is not None:
                wander[start:] = result.wander[:self.bank_words - start]
        self.folded[block] = errors
        del self.segments[block]
        return errors, margin, log_q, wander


async def read_register(dut, address, launched):
    """The register port's read; returns the value and the replay word launched at the edge that samples it."""
    await RisingEdge(dut.clk125)
    dut.reg_addr.value = address
    await RisingEdge(dut.clk125)
    sampled = launched()
    await RisingEdge(dut.clk125)
    await FallingEdge(dut.clk125)
    return int(dut.reg_rdata.value), sampled


async def write_register(dut, address, value, launched):
    """The register port's write; returns the replay word launched at the edge that takes it."""
    await RisingEdge(dut.clk125)
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_we.value = 1
    await RisingEdge(dut.clk125)
    taken = launched()
    dut.reg_we.value = 0
    return taken


@cocotb.test()
async def drift(dut):
    config = json.loads(Path(os.environ["WHIPCORD_DRIFT"]).read_text())
    out = Path(config["out"])
    cpu_started = time.process_time()
    points = [LinkParams.load(path) for path in config["points"]]
    seed = int(config.get("seed", 1))
    ramp_blocks = int(config["blocks"])
    bank_words = int(config.get("bank_words", BLOCK_WORDS))
    ramp_words = ramp_blocks * bank_words
    plant = [int(word) for word in config.get("plant_errors", [])]
    known_answer = bool(config.get("known_answer")) or bool(plant)
    # the link model's decisions carry the board coupling's wander: points without it are refused (the known
    # answer replays the PRBS31 words themselves and uses no model)
    if not known_answer and any(point.coupling_tau_s == 0 for point in points):
        out.write_text(json.dumps({"finished": False, "reason": "a ramp point has no board coupling "
                                   "(coupling_tau_s 0): the drift needs the coupling's wander"}) + "\n")
        return

    # TRAINING AT THE RAMP'S START, AS tb/run.py train
    release = random.Random(seed).randrange(0, 4000)
    link = Link(points[0], seed=seed)
    session, trained = await train_session(dut, link, release_ps=release)
    table = {"codes": trained["codes"], "rcode": trained["rcode"], "ccode": trained["ccode"],
             "cal_done": trained["cal_done"], "cal_fail": trained["cal_fail"], "align_done": trained["align_done"],
             "train_done": trained["train_done"], "rotation": trained["rotation"],
             "train_fail": trained["train_fail"], "training_trace": trained["trace"]}
    if not trained["train_done"] or not trained["align_done"]:
        session.stop()
        out.write_text(json.dumps({**table, "finished": False, "reason": "training did not finish"}) + "\n")
        return

    # THE RAMP
    # the bench clock keeps the training's delay; the replay starts at the playback's next block boundary, whose
    # first word's oldest symbol is the model's next (the playback's feed computes its own block at that
    # boundary, which is never played)
    source_delay = points[0].phase - points[0].clock_to_sample
    ccode = int(dut.ccode.value)
    first_symbol = link.position
    ramp = Ramp(points, trained["codes"], source_delay, ramp_words, first_symbol, seed=seed,
                noise_v=float(config.get("noise_v", 1e-3)), jitter_s=float(config.get("jitter_s", 2e-12)),
                step_disturbance=bool(config.get("step_disturbance", True)))
    history = link.symbols[(first_symbol - Ramp.HISTORY + np.arange(Ramp.HISTORY)) % PERIOD].astype(np.int8)
    # the coupling's baseline over the first replay symbol's slot: the training's PRBS7 steady state
    state = ramp.start(first_symbol, history, ccode, baseline=float(
        periodic_baseline(link.symbols, points[0].coupling_tau_s)[first_symbol % PERIOD]))
    if link.last is not None:
        state.last = np.asarray(link.last, dtype=np.int8)
    total_words = (ramp_blocks + 1) * bank_words
    bits = prbs31_extend(np.ones(31, np.uint8), 16 * total_words + 4)
    source = None
    if known_answer:
        # the replay's known answer: the PRBS31 words themselves with single bit errors planted
        places = (1 << np.arange(15, -1, -1)).astype(np.uint32)
        clean = (bits[:16 * total_words].reshape(-1, 16).astype(np.uint32) @ places).astype(np.uint16)
        if config.get("swap_bits"):
            clean = np.array([int(f"{value:016b}"[::-1], 2) for value in clean], dtype=np.uint16)
        for planted in plant:
            clean[planted] ^= 1 << 7
        source = lambda first, count: clean[first:first + count]  # noqa: E731
    replay = Replay(dut, ramp, bits, ramp_blocks + 1, config["words_file"], source, bank_words)
    lock = Lock()
    await replay.compute(0, state, ccode)
    await replay.compute(1, replay.ends[0], ccode)
    await ValueChange(dut.request)
    dut.playing.value = 0
    dut.replay.value = 1
    replay_started = sim_ns() + WORD_NS  # the next clk250 edge launches replay word 0
    ramp_ns = ramp_words * WORD_NS
    replay.ccode = ccode

    def launched():
        """The replay word launched at the clk250 edge of this instant (or the last one before it)."""
        return int(math.floor((sim_ns() - replay_started) / WORD_NS + 1e-6))

    def fraction_now():
        return min(1.0, max(0.0, (sim_ns() - replay_started) / ramp_ns))

    # the calibration's comparator from here on: the playback's own coroutines stop, and one lean coroutine
    # answers each decision on the interpolated replica
    session.stop()
    decisions = {"count": 0, "rcode_min": 31, "rcode_max": 0, "trace": []}

    async def decide():
        edge = RisingEdge(dut.cal_cmpclk)
        rcode_handle, periods_handle, ccode_handle, cmp_handle = dut.rcode, dut.chg_periods, dut.ccode, dut.cmp
        while True:
            await edge
            rcode = int(rcode_handle.value)
            cmp_handle.value = ramp.comparator(fraction_now(), rcode, int(periods_handle.value))
            decisions["rcode_min"] = min(decisions["rcode_min"], rcode)
            decisions["rcode_max"] = max(decisions["rcode_max"], rcode)
            if decisions["count"] % 64 == 0:
                decisions["trace"].append([round(sim_ns() - replay_started, 1), rcode, int(ccode_handle.value)])
            decisions["count"] += 1

    decider = cocotb.start_soon(decide())

    # a ccode change takes effect from the word after the one launched next
    changes = []

    async def follow(new):
        word = max(launched() + 1, 0)
        step_v = ramp.step_amplitude(replay.ccode, new, weights(word / ramp_words)) if not known_answer else 0.0
        changes.append({"time_ns": sim_ns() - replay_started, "word": word, "fraction": word / ramp_words,
                        "from": replay.ccode, "to": new, "rcode": int(dut.rcode.value), "step_v": step_v})
        replay.ccode = new
        async with lock:
            await replay.rerun(word, new)

    async def follow_ccode():
        while True:
            await ValueChange(dut.ccode)
            new = int(dut.ccode.value)
            if new != replay.ccode:
                await follow(new)

    follower = cocotb.start_soon(follow_ccode())
    # a change between the training's end and the replay's start
    if int(dut.ccode.value) != replay.ccode:
        await follow(int(dut.ccode.value))

    # PRBS31 ON, LOCK, CLEAR
    await write_register(dut, CONTROL, 0b01, launched)
    if int(dut.prbs_lock.value) != 1:
        await First(RisingEdge(dut.prbs_lock), Timer(LOCK_LIMIT_NS, "ns"))
    locked = int(dut.prbs_lock.value) == 1
    cleared_at = await write_register(dut, CONTROL, 0b11, launched)

    # one aligned word as the RTL gives it, for the replay's known-answer test
    await RisingEdge(dut.clk125)
    await FallingEdge(dut.clk125)
    probe = {"word": int(dut.word.value), "launched": launched()}

    # BLOCKS
    trace = []
    totals = {"margin": math.inf, "log_q": -math.inf, "decisions": 0, "wander": 0.0}
    played = 0
    while played < ramp_blocks:
        await ValueChange(dut.bank_done)
        async with lock:
            errors, margin, log_q, wander = replay.fold(played)
        peak = float(log_q.max())
        block_log_q = peak + math.log(float(np.exp(log_q - peak).sum())) if np.isfinite(peak) else -math.inf
        totals["margin"] = min(totals["margin"], float(margin.min()))
        totals["wander"] = max(totals["wander"], float(wander.max()))
        totals["log_q"] = np.logaddexp(totals["log_q"], block_log_q)
        totals["decisions"] += 3 * WORD_SYMBOLS * bank_words
        # the trace in sixteenths of a block, each row at its stretch's end
        stretch = bank_words // TRACE_STRETCHES
        for index in range(TRACE_STRETCHES):
            end = played * bank_words + (index + 1) * stretch
            temperature, supply = conditions(end / ramp_words)
            part = slice(index * stretch, (index + 1) * stretch)
            trace.append({"block": played, "time_ns": end * WORD_NS, "temperature_c": temperature, "vdd": supply,
                          "margin_mv": 1e3 * float(margin[part].min()), "model_errors": int(errors[part].sum()),
                          "wander_mv": 1e3 * float(wander[part].max())})
        played += 1
        if played + 1 <= ramp_blocks:
            async with lock:
                await replay.compute(played + 1, replay.ends[played], replay.ccode)

    # COUNTERS, WHILE THE LAST BLOCK STILL PLAYS
    errors_read, errors_at = await read_register(dut, ERRORS, launched)
    low, bits_at = await read_register(dut, BITS_LOW, launched)
    high, _ = await read_register(dut, BITS_HIGH, launched)
    status, _ = await read_register(dut, STATUS, launched)
    follower.cancel()
    decider.cancel()
    dut.replay.value = 0
    replay.fold(ramp_blocks)

    window = (cleared_at - START_LAG, errors_at - END_LAG)

    def model_count(first, last):
        return sum(int(errors[max(0, first - block * bank_words):max(0, last - block * bank_words)].sum())
                   for block, errors in replay.folded.items())

    model_errors = model_count(*window)
    model_inner = model_count(window[0] + EDGE_WORDS, window[1] - EDGE_WORDS)
    model_outer = model_count(window[0] - EDGE_WORDS, window[1] + EDGE_WORDS)
    result = {
        **table, "finished": True, "locked": locked,
        "prbs31_errors": errors_read, "prbs31_bits": low + (high << 32), "status": status,
        "cal_fail_after": int(dut.cal_fail.value), "cal_done_after": int(dut.cal_done.value),
        "word_probe": probe, "model_errors": model_errors, "model_errors_inner": model_inner, "model_errors_outer": model_outer,
        "window": window, "bits_end": bits_at - END_LAG, "bits_window_words": (low + (high << 32)) // 16,
        "ccode_changes": changes, "ccode_first": ccode, "ccode_last": int(dut.ccode.value),
        "rcode_min": decisions["rcode_min"], "rcode_max": decisions["rcode_max"],
        "calibration_decisions": decisions["count"],
        "margin_min_v": totals["margin"], "peak_wander_v": totals["wander"], "log_q": float(totals["log_q"]), "slicer_decisions": totals["decisions"],
        "blocks": trace, "decisions_trace": decisions["trace"], "ramp_words": ramp_words,
        "source_delay_s": source_delay, "reruns": replay.reruns,
        "model_cpu_s": replay.model_seconds, "cpu_s": time.process_time() - cpu_started,
        "sim_ns": sim_ns() - session.started,
    }
    out.write_text(json.dumps(result) + "\n")
