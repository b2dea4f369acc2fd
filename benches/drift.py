"""The drift run at one corner: PRBS31 through the link model while the junction temperature ramps from -40 to
125 C and the supply from 1.71 to 1.89 V together, both loops of the logic running.

Block runs on transistors (whipcord/blocks.py, as in the lane bench) at the corner's process and passives give the model at the
ramp's start, middle and end (-40 C 1.71 V, 42.5 C 1.80 V, 125 C 1.89 V), the three points side by side in their
own processes (POINT_JOBS): first the replica runs, whose balances give the CTLE codes that the
calibration can visit, then the DC, pulse (at the two ends of those codes, one more each side, the codes between
interpolated) and slicer runs, and the rotator locked at code 0 with its clkbufs. Each point's clock_to_sample
(the slicer run's, its clkbufs driven from the pins) moves by the rotator's delay from the pins' ck0 to ck0r less
that at the first point, so that the clock path is the lane's (whipcord/drift.py, lane_clock_path).
whipcord/drift.py interpolates every parameter piecewise linearly in the ramp fraction. The logic (RTL in Verilator, tb/drift_bench.py) trains on the first point's
model and holds its six codes; the model then computes blocks of 2^16 d words in numpy, which the bench replays
into the RTL from a memory, while the RTL's calibration decides on the interpolated replica and its ccode steps
the model. The RTL's PRBS31 checker counts the errors and bits, and the model's own count of decision errors
over the same words must agree. The ramp takes the 25 ms of the 1e8 bits: the calibration makes about 196,000
decisions over it, some 80,000 for each code that the replica's balance moves.

Prints the RTL's prbs31_errors and prbs31_bits, the rate estimated from the model with 1 mV rms noise and 2 ps rms
jitter, the calibration over the ramp (ccode changes, rcode span, cal_fail), each point's block-run figures and
the CPU seconds; writes drift.png (codes, temperature and margin against time) into the run folder. Exits
non-zero when a simulation fails or the two counts disagree. Under signoff it reads $SIGNOFF_HEADER and
$SIGNOFF_NETLIST; by hand, `python3 benches/drift.py --corner tt` builds both from the kit and build/netlist
(add WHIPCORD_DRAWN=ctle for the extracted CTLE).

CPU time, from the timed 1e6-bit run at tt (`WHIPCORD_DRAWN=ctle python3 benches/drift.py --corner tt
--blocks 1`, by hand, the three points' block runs side by side on the shared machine): block runs 1194
CPU-s (410 s of wall time), of which each point's replica run took about 40 s, DC 45 s, five pulses 110 s and
slicers 190 s of wall time. Its replay then ran in Icarus, 17 CPU-s for one block of 2^16 d words with the
training; the replay of one block on that run's three point models in Verilator takes 29 CPU-s, of which
19 s builds the simulator, about 4 s is the model's numpy and 1 s the training and the simulation. The 1e8-bit
run is 96 blocks, 1.0066e8 bits less the checker's lock: the model takes about 0.75 s a block and the
simulation 0.25 s, about 2 CPU-minutes for the replay (`signoff sim signoff/whipcord.toml drift --corner tt`:
113 CPU-s for the replay, 1137 for the block runs, 8.5 minutes of wall time; at ss 139 and 1448 CPU-s, 10.8
minutes). With each deck's own CPU printed (`signoff sim signoff/whipcord.toml drift --corner tt`, commit b613239,
other runs beside it at a load of 5 to 9 on 8 cores): cpu_s 1283, block runs 1161 CPU-s, of which the slicer runs
took 200, 195 and 207 CPU-s at the three points, DC 80, 60 and 49, the two pulses 81, 69 and 65, the replica 42,
47 and 55; replay 120 CPU-s; 22.3 minutes of wall time. With the points side by side and the board coupling's ac
run at each point (`signoff sim signoff/whipcord.toml drift --corner ss`, other runs beside it): cpu_s 1674,
block runs 539 s of wall time, 0 errors in 100,662,720 bits, peak wander 7.61 mV. After the block runs' cut
(whipcord/blocks.py: operating points, the DAC transient's step, the coupling's ac run in the pulse run's session,
the slicer run's schedule; `signoff sim signoff/whipcord.toml drift --corner ss`, commit 63bd007, other runs beside
it): cpu_s 897, block runs 759 CPU-s and 264 s of wall time (slicers 133 to 136 CPU-s a point, no coupling deck of
its own), 0 errors in 100,662,720 bits, peak wander 7.61 mV.
"""

import argparse
import contextlib
import io
import json
import math
import multiprocessing
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from whipcord import blocks, cpu  # noqa: E402
from whipcord.drift import BANK_C0, BANK_UNIT, RAMP, lane_clock_path  # noqa: E402
from whipcord.model import JITTER_S, NAMES, NOISE_V, Link, LinkParams, ReplicaParams  # noqa: E402

EDGE_WORDS = 4  # as tb/drift_bench.py: the counters' window is known to this many d words at either edge

BLOCKS = 96  # ramp blocks: 96 x 2^16 d words, 1.0066e8 bits, less the checker's lock
SEED = 1
# Block runs of the three points side by side, one process (one ngspice run) each: the bench's CPU is the same,
# and its wall time, the longest of the CI's benches when the points ran one after another (about 20 minutes a
# corner under load), falls to about a third
POINT_JOBS = 3


class Point(blocks.Corner):
    """One point of the ramp: the corner's process and passives at the point's temperature and supply."""

    def __init__(self, corner, index, folder):
        temp, vdd = RAMP[index]
        self.index = index
        name = f"point{index}"
        if "SIGNOFF_HEADER" in os.environ:
            super().__init__("drift", blocks.LANE_CELLS, corner)
            text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            text, temps = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp}", text)
            text, supplies = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd}", text)
            if temps != 1 or supplies != 1:
                raise SystemExit("the corner's header must hold one .temp and one .param vdd line to move the point")
            self.folder = self.folder / name
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = self.folder / "header.spice"
            self.header.write_text(text)
            self.vdd = vdd
            self.made = f"signoff, corner {self.corner} at {temp:g} C, {vdd:g} V"
        else:
            super().__init__("drift", blocks.LANE_CELLS, corner, temp=temp, vdd=vdd, folder=Path(folder) / name)
        self.command = f"python3 benches/drift.py --corner {self.corner}"
        self.title = f"* whipcord-rx drift, point {index}"


# BLOCK RUNS, ONE PROCESS A POINT

def captured(work, *arguments):
    """work(*arguments) with its printed figures kept: (result, text, error)."""
    buffer = io.StringIO()
    try:
        with contextlib.redirect_stdout(buffer):
            return work(*arguments), buffer.getvalue(), None
    except SystemExit as error:
        return None, buffer.getvalue(), str(error)


def replica_point(corner, index, folder):
    point = Point(corner, index, folder)
    replica, error, bounds = blocks.replica_run(point)
    return {"replica": {"vc_per_period": list(replica.vc_per_period), "vr": replica.vr,
                        "offset_v": replica.offset_v}, "fit_error": error, "bounds": list(bounds)}


def model_point(corner, index, folder, replica, codes):
    point = Point(corner, index, folder)
    params = ReplicaParams(**replica["replica"])
    params.check()
    made = (params, replica["fit_error"], tuple(replica["bounds"]))
    params, _, _ = blocks.link_params(point, made, codes)
    # the lane's clock path: the rotator locked at code 0 at this point (prints rotator_ck0r_code0_ps)
    blocks.rotator_lock(point)
    path = point.folder / "model.json"
    params.save(path)
    return str(path)


def in_processes(work, jobs):
    """Each job in a worker process, POINT_JOBS at once; a failed one stops the bench with its message."""
    context = multiprocessing.get_context("fork")
    with context.Pool(POINT_JOBS) as pool:
        results = pool.starmap(captured, [(work, *job) for job in jobs])
    for index, (_, text, error) in enumerate(results):
        if error is not None:
            raise SystemExit(f"point {index}: {error}")
    return [(result, text) for result, text, _ in results]


def figures(text):
    """{name: value} of the lines printed as name = number."""
    table = {}
    for line in text.splitlines():
        found = re.match(r"^(\w+) = (\S+)$", line)
        if found:
            table[found[1]] = float(found[2])
    return table


def ccode_span(balances):
    """The CTLE codes that the calibration can visit: the lower codes of the balances' dither pairs at the
    three points, and one more each side."""
    lows = [int(math.floor(balance)) for balance in balances]
    return list(range(max(0, min(lows) - 1), min(31, max(lows) + 1) + 1))


# FIGURES

def show(name, value, digits=2):
    if isinstance(value, int):
        print(f"{name} = {value}")
    else:
        print(f"{name} = {value:.{digits}f}")


def point_figures(points, texts, codes, source_delay):
    """Each point's block-run figures, and its noiseless eye at the drift's codes and sampling phase."""
    for index, (params, text) in enumerate(zip(points, texts)):
        table = figures(text)
        temp, vdd = RAMP[index]
        prefix = f"point{index}_"
        show(prefix + "temp_c", temp, 1)
        show(prefix + "vdd_v", vdd, 3)
        for name in ("replica_balance_code", "replica_vr_mv", "dac_step_mv", "ctle_dc_gain_db", "ref_gain",
                     "slicer_offset_mv", "aperture_ps", "clock_to_sample_ps", "rotator_ck0r_code0_ps"):
            if name not in table:
                raise SystemExit(f"point {index}'s block runs printed no {name}")
            show(prefix + name, table[name], 4 if name in ("ref_gain", "dac_step_mv") else 2)
        for name in sorted(name for name in table if name.startswith("deck_") and name.endswith("_cpu_s")):
            show(prefix + name, table[name], 1)
        show(prefix + "lane_clock_to_sample_ps", 1e12 * params.clock_to_sample, 1)
        ccode = int(math.floor(params.replica.balance()))
        phase = source_delay + params.clock_to_sample
        height, width, _, _ = Link(params).eye(ccode, phase, codes)
        show(prefix + "eye_ccode", ccode)
        show(prefix + "sample_phase_ps", 1e12 * phase, 1)
        show(prefix + "eye_height_mv", 1e3 * height)
        show(prefix + "eye_width_ps", 1e12 * width, 1)


def reversals(changes):
    """ccode changes against the direction of the one before."""
    return sum(1 for before, after in zip(changes, changes[1:])
               if (after["to"] - after["from"]) * (before["to"] - before["from"]) < 0)


def rate_estimate(result):
    """(rate, log10 rate): the mean over the ramp of the slicers' Q(margin / sigma), per bit."""
    symbols = result["slicer_decisions"] / 3
    log_rate = (result["log_q"] - math.log(2 * symbols)) / math.log(10)
    return (10 ** log_rate if log_rate > -300 else 0.0), log_rate


def check_counts(result):
    """The RTL's error count against the model's over the counters' window: within the window taken with and
    without its edge words. Returns a message, or None when they agree."""
    rtl, inner, outer = result["prbs31_errors"], result["model_errors_inner"], result["model_errors_outer"]
    if not inner <= rtl <= outer:
        return (f"the RTL counted {rtl} PRBS31 errors, the model decided {result['model_errors']} wrong over the same "
                f"words ({inner} to {outer} with the window's edges)")
    counted = result["bits_window_words"]
    spanned = result["bits_end"] - result["window"][0]
    if abs(counted - spanned) > 2 * EDGE_WORDS:
        return f"the RTL counted {counted} words of bits, the replay spanned {spanned} between the clear and the read"
    return None


def plot(result, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    blocks = result["blocks"]
    trace = np.array(result["decisions_trace"], float)
    if not blocks or trace.ndim != 2 or trace.shape[1] != 3:
        raise SystemExit("the drift result holds no trace to plot")
    figure_, (codes, conditions, margins) = plt.subplots(3, 1, figsize=(6.4, 6), sharex=True)
    codes.step(trace[:, 0] / 1e6, trace[:, 1], where="post", lw=0.6, label="rcode")
    codes.step(trace[:, 0] / 1e6, trace[:, 2], where="post", lw=1.2, label="ccode")
    codes.set_ylabel("code")
    codes.set_title(title, fontsize=8)
    codes.legend(fontsize=7)
    time_ms = np.array([row["time_ns"] for row in blocks]) / 1e6
    conditions.plot(time_ms, [row["temperature_c"] for row in blocks], color="tab:red")
    conditions.set_ylabel("temperature (C)", color="tab:red")
    supply = conditions.twinx()
    supply.plot(time_ms, [row["vdd"] for row in blocks], color="tab:blue", ls="--")
    supply.set_ylabel("supply (V)", color="tab:blue")
    margins.plot(time_ms, [row["margin_mv"] for row in blocks], lw=0.8)
    margins.set(xlabel="time (ms)", ylabel="least slicer margin (mV)")
    figure_.tight_layout()
    figure_.savefig(path, dpi=80)


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--blocks", type=int, default=BLOCKS, help="ramp blocks of 2^16 d words (1 for the timed run)")
    parser.add_argument("--plot", help="write the trace to this PNG (default: drift.png in the run folder)")
    args = parser.parse_args()
    cpu.report_at_exit()  # cpu_s: the bench's own CPU and its children's (block runs, replay)
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        folder = Path(args.dir or ROOT / "build/run" / f"drift-{corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # REPLICA AT THE THREE POINTS, THEN THE REST AT THE CODES THAT THEY SPAN
    blocks_started = time.time()
    replicas = in_processes(replica_point, [(corner, index, str(folder)) for index in range(3)])
    balances = []
    for index, (made, _) in enumerate(replicas):
        replica = ReplicaParams(**made["replica"])
        replica.check()
        value = replica.balance()
        if value is None:
            raise SystemExit(f"point {index}: the replica balances at no code 0..31")
        balances.append(value)
    codes = ccode_span(balances)
    show("pulse_codes_first", codes[0])
    show("pulse_codes_last", codes[-1])
    models = in_processes(model_point, [(corner, index, str(folder), replicas[index][0], codes) for index in range(3)])
    paths = [path for path, _ in models]
    texts = [replica_text + text for (_, replica_text), (_, text) in zip(replicas, models)]
    points = [LinkParams.load(path) for path in paths]
    # the clock path as the lane's: each point's clock_to_sample moved by the rotator's delay change from the first
    rotator_delays = []
    for index, text in enumerate(texts):
        table = figures(text)
        if "rotator_ck0r_code0_ps" not in table:
            raise SystemExit(f"point {index}'s rotator run printed no rotator_ck0r_code0_ps")
        rotator_delays.append(1e-12 * table["rotator_ck0r_code0_ps"])
    try:
        points = lane_clock_path(points, rotator_delays)
    except ValueError as error:
        raise SystemExit(str(error))
    for params, path in zip(points, paths):
        params.save(path)
    block_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    show("block_runs_wall_s", time.time() - blocks_started, 1)

    # TRAINING AND THE REPLAY
    from tb.drift_run import run as replay
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = replay({"points": paths, "blocks": args.blocks, "seed": SEED, "noise_v": NOISE_V,
                         "jitter_s": JITTER_S}, folder / "replay")
    except RuntimeError as error:
        raise SystemExit(str(error))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if not result.get("finished"):
        raise SystemExit(f"the drift run did not finish: {result.get('reason')}")

    # FIGURES
    trained = result["codes"]
    for name in NAMES:
        show(f"code_{name}", int(trained[name]))
    show("ccode_trained", int(result["ccode"]))
    show("rcode_trained", int(result["rcode"]))
    show("train_failures", int(sum(result["train_fail"])))
    point_figures(points, texts, trained, result["source_delay_s"])
    show("prbs31_errors", int(result["prbs31_errors"]))
    show("prbs31_bits", int(result["prbs31_bits"]))
    show("model_errors", int(result["model_errors"]))
    rate, log_rate = rate_estimate(result)
    print(f"ber_estimate = {rate:.3g}")
    show("ber_estimate_log10", log_rate, 1)
    show("margin_min_mv", 1e3 * result["margin_min_v"])
    show("peak_wander_mv", 1e3 * result["peak_wander_v"])
    changes = result["ccode_changes"]
    show("ccode_changes", len(changes))
    show("ccode_first", int(result["ccode_first"]))
    show("ccode_last", int(result["ccode_last"]))
    show("rcode_min", int(result["rcode_min"]))
    show("rcode_max", int(result["rcode_max"]))
    show("cal_fail", int(result["cal_fail_after"]))
    show("cal_done", int(result["cal_done_after"]))
    show("prbs31_locked", int(result["locked"]))
    show("calibration_decisions", int(result["calibration_decisions"]))
    if changes:
        largest = max(BANK_UNIT * abs(change["to"] - change["from"]) / (BANK_C0 + BANK_UNIT * max(change["to"], change["from"]))
                      for change in changes)
        show("ccode_step_unit_share_pct", 100 * largest)
        show("ccode_step_disturbance_mv", 1e3 * max(change["step_v"] for change in changes))
        show("ccode_reversals", reversals(changes))
    show("ramp_words", int(result["ramp_words"]))
    show("replay_model_cpu_s", result["model_cpu_s"], 1)
    show("replay_simulator_cpu_s", result["cpu_s"], 1)
    show("replay_cpu_s", (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime), 1)
    show("block_runs_cpu_s", block_cpu.ru_utime + block_cpu.ru_stime, 1)

    made = f"corner {corner}" + (", signoff" if "SIGNOFF_DIR" in os.environ else ", by hand")
    plot(result, args.plot or folder / "drift.png",
         f"drift ramp on the link model, {made}: -40 to 125 C, 1.71 to 1.89 V\n"
         f"{int(result['prbs31_bits']):.3g} PRBS31 bits, {int(result['prbs31_errors'])} errors (RTL checker)")
    (folder / "drift_summary.json").write_text(json.dumps({key: value for key, value in result.items()
                                                          if key not in ("decisions_trace",)}, indent=1) + "\n")
    mismatch = check_counts(result)
    if mismatch:
        raise SystemExit(mismatch)


if __name__ == "__main__":
    main()
