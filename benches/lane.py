"""The lane at one corner. Block runs on transistors (whipcord/blocks.py) give the link model's parameters; the
logic trains on the model; the corner's whole transistor deck then carries PRBS7 on the trained codes, with the
bits compared and the eyes measured at the slicer inputs against the model's.

`--model-only` stops after the training (bench model). Under signoff it reads $SIGNOFF_HEADER and
$SIGNOFF_NETLIST; by hand, `python3 benches/lane.py --corner tt` builds both from the kit and build/netlist.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from whipcord import ccode_step, cpu, lane  # noqa: E402
from whipcord.blocks import (CELLS, LANE_CELLS, LANE_SETTLE, LANE_SYMBOLS, LEVEL_INDEX, PIN_RISING, START,  # noqa: E402
                             Corner, bias_started, figure, lane_deck, link_params, nodeset, rotator_lock, rotator_place, train)
from whipcord.eye import eye, opening  # noqa: E402
from whipcord.model import NAMES, Link  # noqa: E402
from whipcord.prbs import PERIOD, compare, pam4_symbols  # noqa: E402


class Run(Corner):
    """One corner's run folder, model header and cell netlist, and the command line that repeats the run."""
    title = "* whipcord-rx lane"

    def __init__(self, args, model_only=False):
        name = "model" if model_only else "lane"
        super().__init__(name, CELLS if model_only else LANE_CELLS, args.corner, args.temp, args.vdd, args.passives,
                         args.dir)
        self.made = self.made.replace(f"benches/{name} by hand", "benches/lane.py by hand")
        options = [f"--corner {self.corner}"] + [f"--{key} {value}" for key, value in
                                                  (("temp", args.temp), ("vdd", args.vdd), ("passives", args.passives))
                                                  if value is not None]
        if model_only:
            options.insert(0, "--model-only")
        if args.export:
            options.append(f"--export {args.export}")
        self.command = "python3 benches/lane.py " + " ".join(options)


def pulse_figures(params, ccode):
    link = Link(params)
    response = link.pulse(ccode)
    time = np.array(params.pulse_time)
    peak = int(np.argmax(response))
    ks, cursors = link.cursors(ccode, params.phase)
    cursor = dict(zip(ks.tolist(), cursors))
    figure("pulse_peak_mv", 1e3 * response[peak])
    figure("pulse_peak_delay_ps", 1e12 * time[peak], 1)
    figure("pulse_cursor_mv", 1e3 * cursor[0])
    figure("pulse_pre_cursor_mv", 1e3 * cursor.get(-1, 0.0))
    figure("pulse_post_cursor_mv", 1e3 * cursor[1])
    figure("phase_after_peak_ps", 1e12 * (params.phase - time[peak]), 1)


def plot_trace(table, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    trace = np.array(table["trace"], float)
    if trace.ndim != 2 or trace.shape[1] != 9:
        raise SystemExit("the training trace must hold time, six codes, rcode and ccode")
    figure_, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for index, name in enumerate(NAMES):
        top.step(trace[:, 0] / 1e3, trace[:, 1 + index], where="post", label=name, lw=0.8)
    bottom.step(trace[:, 0] / 1e3, trace[:, 7], where="post", label="rcode", lw=0.8)
    bottom.step(trace[:, 0] / 1e3, trace[:, 8], where="post", label="ccode", lw=0.8)
    top.set(ylabel="threshold code", title=f"training on the link model, {corner}")
    bottom.set(xlabel="time (us)", ylabel="code")
    top.legend(fontsize=6, ncol=3)
    bottom.legend(fontsize=6)
    figure_.tight_layout()
    figure_.savefig(path, dpi=80)


# LANE RUN

def lane_run(run, params, codes, ccode, rcode, bias, rotator):
    """PRBS7 through the whole transistor lane on the trained codes, the rotator's code at the model's phase."""
    # the words after LANE_SETTLE hold 136 or 144 symbols, one PRBS7 period and more
    count = LANE_SYMBOLS
    levels = pam4_symbols(count)
    stop = START + count * lane.UI
    delay = params.phase
    ordered = {name: codes[name] for name in NAMES}
    deck = lane_deck(run, levels, stop, ccode, rcode, ordered, rotator, "prbs7.txt")
    run.simulate("prbs7", deck.replace(".option klu", f"{nodeset(bias, 'xrx.')}\n.option klu", 1))
    time, columns = run.table("prbs7.txt", 23)
    bias_started(time, columns[:, 22], bias["ibctle"], "prbs7")
    diff, ck0b, ck180b, current, clk250 = columns[:, 0], columns[:, 1], columns[:, 2], columns[:, 4], columns[:, 5]
    data = columns[:, 6:22].T

    settle = START + delay + LANE_SETTLE
    word_bits, instants = lane.words(time, data, clk250, run.vdd / 2, after=settle)
    received = lane.symbols_from_words(word_bits)
    errors, bits, shift = compare(received, pam4_symbols(PERIOD))
    print(f"prbs7_errors = {errors}")
    print(f"prbs7_bits = {bits}")
    print(f"prbs7_rotation = {shift % 16}")

    # eyes at the slicers' own clock instants after settling
    sample_times = np.sort(np.concatenate([lane.crossings(time, ck0b, run.vdd / 2), lane.crossings(time, ck180b, run.vdd / 2)]))
    symbol = np.rint((sample_times - START - delay) / lane.UI).astype(int)
    keep = (sample_times > START + delay + 4e-9) & (symbol >= 0) & (symbol < count) & (sample_times < time[-1] - 300e-12)
    sample_times, symbol = sample_times[keep], symbol[keep]
    sent = np.array([LEVEL_INDEX[int(level)] for level in levels[symbol]])
    # the slicers decide one aperture after their clock crossing: the eye is read at those decision instants, as
    # the model's (ck0 takes the even symbols)
    decisions = sample_times + np.where(symbol % 2 == 0, params.aperture(0), params.aperture(1))
    height, width, heights, widths = eye(time, diff, decisions, sent)
    samples = np.interp(decisions, time, diff)
    window = time > settle
    power = -np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]) * run.vdd
    return {"height": height, "width": width, "heights": heights, "widths": widths, "time": time, "diff": diff,
            "instants": sample_times, "decisions": decisions, "sent": sent, "symbol": symbol, "delay_error": float(np.median(sample_times - START - delay - symbol * lane.UI)),
            "outer_p": float(samples[sent == 3].mean()), "outer_n": float(samples[sent == 0].mean()), "power": power}


def eye_centre_offset(time, diff, instants, sent):
    """Offset of the smallest eye's centre from the sampling instants, on the waveform."""
    widths = eye(time, diff, instants, sent)[3]
    left, right = opening(time, diff, instants, sent, int(np.argmin(widths)))
    return 0.5 * (left + right)


def netlist_source(path):
    """What the lane's cells are: Magic's extraction of the CTLE (its first line says so) or schematics only."""
    return "CTLE extracted, other blocks schematic" if "extracted by magic" in Path(path).read_text().lower() else "schematic"


def plot_eye(time, diff, sample_times, sent, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure_, axis = plt.subplots(figsize=(5, 3.6))
    offsets = np.linspace(-lane.UI, lane.UI, 201)
    colours = ["tab:blue", "tab:orange", "tab:green", "tab:red"]
    for instant, level in zip(sample_times, sent):
        axis.plot(1e12 * offsets, 1e3 * np.interp(instant + offsets, time, diff), color=colours[level], lw=0.4, alpha=0.6)
    axis.axvline(0, color="k", lw=0.6)
    axis.set(xlabel="time from the slicer clock (ps)", ylabel="slicer input (mV, differential)", title=title)
    figure_.tight_layout()
    figure_.savefig(path, dpi=80)


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, help="by hand: a crossing's temperature")
    parser.add_argument("--vdd", type=float, help="by hand: a crossing's supply")
    parser.add_argument("--passives", choices=("high", "low"), help="by hand: a crossing's resistors and capacitors")
    parser.add_argument("--dir")
    parser.add_argument("--model-only", action="store_true", help="stop after the training on the model")
    parser.add_argument("--export", help="write the corner's link parameters to this JSON file")
    parser.add_argument("--plot", help="write the eye to this PNG: the model's with --model-only, else the transistors' "
                                       "(default: eye_model.png or eye.png in the run folder)")
    parser.add_argument("--trace", help="write the training's codes against time to this PNG (default: training.png "
                                        "in the run folder)")
    args = parser.parse_args()
    cpu.report_at_exit()  # cpu_s: the bench's own CPU and its children's (ngspice, the training)
    run = Run(args, model_only=args.model_only)

    # BLOCK RUNS -> MODEL; beside them the rotator's lock in the lane's clock path, which needs none of them
    locking = None
    if not args.model_only:
        rotator_pool = ThreadPoolExecutor(max_workers=1)
        locking = rotator_pool.submit(rotator_lock, run)
    params, ccodes, bias = link_params(run)
    figure("sample_phase_ps", 1e12 * params.phase, 1)
    pulse_figures(params, int(params.replica.balance()))
    if args.export:
        params.save(args.export)

    # TRAINING ON THE MODEL
    table, codes = train(run, params)
    ccode, rcode = int(table["ccode"]), int(table["rcode"])
    if ccode not in params.pulses:
        raise SystemExit(f"the logic chose ccode {ccode}, which has no pulse: the block runs made {sorted(params.pulses)}")
    for name in NAMES:
        print(f"code_{name} = {codes[name]}")
    print(f"ccode = {ccode}")
    print(f"rcode = {rcode}")
    print(f"train_failures = {int(table['train_failures'])}")
    print(f"cal_done = {int(table['cal_done'])}")
    print(f"cal_fail = {int(table['cal_fail'])}")
    plot_trace(table, args.trace or run.folder / "training.png", run.corner)
    link = Link(params)
    model_height, model_width, heights, widths = link.eye(ccode, codes=codes)
    for name in NAMES:
        slicer = params.slicers[name]
        reach = slicer.ref_gain * min(abs(slicer.dac_v[0]), abs(slicer.dac_v[127]))
        figure(f"reach_margin_{name}_mv", 1e3 * (reach - abs(slicer.threshold(codes[name]))))
    name = "eye" if args.model_only else "model_eye"
    decision, centre = link.timing(ccode, codes)
    figure("decision_instant_ps" if args.model_only else "model_decision_instant_ps", 1e12 * decision, 1)
    figure("eye_centre_ps" if args.model_only else "model_eye_centre_ps", 1e12 * centre, 1)
    figure(f"{name}_height_mv", 1e3 * model_height)
    figure(f"{name}_width_ps", 1e12 * model_width, 1)
    for index in range(3):
        figure(f"{name}{index}_height_mv", 1e3 * heights[index])
    if args.model_only:
        time, volts, instants, levels = link.waveform(ccode, codes=codes)
        plot_eye(time, volts, instants, levels, args.plot or run.folder / "eye_model.png",
                 f"eye at the slicer inputs, model, {run.corner}")
        return

    # THE ROTATOR'S CODE: its sampling clock ck0b at the model's phase after the even launches
    rotator = rotator_place(run, locking.result(), (START + params.phase - PIN_RISING) % 1e-9)
    rotator_pool.shutdown()

    # TRANSISTOR LANE; at tt, beside it on a second core, the same lane with ccode stepped 15 to 16 in mid-run
    # (design review DR-5, R2-3): the step run shares this bench's block runs, training and rotator code
    step = None
    if run.corner == "tt":
        pool = ThreadPoolExecutor(max_workers=1)
        step = pool.submit(ccode_step.step_run, run, params, codes, rcode, bias, rotator)
    result = lane_run(run, params, codes, ccode, rcode, bias, rotator)
    if step is not None:
        ccode_step.report(step.result(), "ccode_step_")
        pool.shutdown()
    figure("eye_height_mv", 1e3 * result["height"])
    figure("eye_width_ps", 1e12 * result["width"], 1)
    for index in range(3):
        figure(f"eye{index}_height_mv", 1e3 * result["heights"][index])
        figure(f"eye{index}_width_ps", 1e12 * result["widths"][index], 1)
    figure("eye_agreement_pct", 100 * abs(model_height - result["height"]) / abs(result["height"]))
    offset = eye_centre_offset(result["time"], result["diff"], result["decisions"], result["sent"])
    decision = params.phase + result["delay_error"] + 0.5 * (params.aperture(0) + params.aperture(1))
    figure("eye_centre_offset_ps", 1e12 * offset, 1)
    figure("decision_instant_ps", 1e12 * decision, 1)
    figure("eye_centre_ps", 1e12 * (decision + offset), 1)
    figure("sample_instant_error_ps", 1e12 * result["delay_error"], 1)
    figure("outer_level_p_mv", 1e3 * result["outer_p"], 1)
    figure("outer_level_n_mv", 1e3 * result["outer_n"], 1)
    print(f"eye_samples = {len(result['instants'])}")
    figure("lane_power_mw", 1e3 * result["power"])
    figure("energy_pj_per_bit", 1e12 * result["power"] / 4e9, 3)
    np.savez_compressed(run.folder / "lane_eye.npz", instants=result["instants"], sent=result["sent"],
                        symbol=result["symbol"], samples=np.interp(result["instants"], result["time"], result["diff"]))
    plot_eye(result["time"], result["diff"], result["instants"], result["sent"], args.plot or run.folder / "eye.png",
             f"eye at the slicer inputs, {run.corner}\ntransistors: {netlist_source(run.netlist)}")


if __name__ == "__main__":
    main()
