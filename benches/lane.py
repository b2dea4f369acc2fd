"""The whole lane at one corner: replica search, DAC step, pulse response, then PRBS7 through TX, channel,
pads and the transistor lane, with the bits compared and the eyes measured at the slicer inputs.

Under signoff it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST; by hand, `python3 benches/lane.py --corner tt`
builds both from the kit and build/netlist.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from whipcord import lane  # noqa: E402
from whipcord.eye import eye  # noqa: E402
from whipcord.prbs import PERIOD, compare, pam4_symbols  # noqa: E402

CELLS = ["term", "bias", "ctle", "replica", "clkbuf", "slicer", "thdac", "gray", "tspc_dff", "tspc_div2"]
LEVELS = ["spice/slicer_phase.spice", "spice/demux.spice", "spice/whipcord_rx.spice", "spice/channel.spice"]
START = 1e-9  # first TX edge
LEVEL_INDEX = {-3: 0, -1: 1, 1: 2, 3: 3}


class Run:
    """One corner's run folder, model header and cell netlist."""

    def __init__(self, args):
        self.corner = os.environ.get("SIGNOFF_CORNER", args.corner)
        self.folder = Path(os.environ.get("SIGNOFF_DIR", args.dir or ROOT / f"build/run/lane-{self.corner}")).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        if "SIGNOFF_HEADER" in os.environ:
            self.header, self.netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        else:
            from whipcord.header import CORNERS, header
            self.header, self.netlist = self.folder / "header.spice", self.folder / "cells.spice"
            self.header.write_text(header(self.corner))
            missing = [cell for cell in CELLS if not (ROOT / f"build/netlist/{cell}.spice").exists()]
            if missing:
                raise SystemExit(f"no netlist for {', '.join(missing)}: run make netlist")
            self.netlist.write_text("\n".join((ROOT / f"build/netlist/{cell}.spice").read_text() for cell in CELLS))
            self.vdd = CORNERS[self.corner]["vdd"]
        (self.folder / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")

    def simulate(self, name, body, levels=True):
        """Run one deck in the run folder; any ngspice error or a non-zero exit stops the bench."""
        includes = [f".include {self.header}", f".include {self.netlist}"] + [f".include {ROOT / path}" for path in LEVELS if levels]
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"* whipcord-rx lane: {name}\n" + "\n".join(includes) + f"\n{body}\n.end\n")
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder), OMP_NUM_THREADS="1")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=environment, capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(done.stdout + done.stderr)
        bad = [line for line in done.stdout.splitlines() if line.lstrip().lower().startswith(("error", "fatal")) or "Timestep too small" in line]
        if done.returncode or bad:
            raise SystemExit(f"ngspice failed in {name}: {(bad or [done.stderr.strip()[-300:]])[0]}; see {self.folder}/{name}.log")
        return done.stdout

    def table(self, name):
        data = np.loadtxt(self.folder / name, ndmin=2)
        if not len(data):
            raise SystemExit(f"{name} is empty")
        return data


def printed(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise SystemExit(f"the simulation printed no {name}")


# REPLICA SEARCH

def replica_decision(run, code):
    """One calibration cycle on the transistor replica fed by the bias block: rst 8 ns, chg 8 ns, then cmpclk."""
    bits = " ".join(f"vr{bit} r{bit} 0 {run.vdd * ((code >> bit) & 1)}" for bit in range(5)).replace(" vr", "\nvr")
    body = f"""vdd vdd 0 {run.vdd}
vpd pd 0 0
xbias pd ok ibctle ibd0 ibd1 ibd2 ibd3 ibd4 ibd5 ibcal vdd 0 bias
* consumers of the other bias outputs
xlc ibctle ibctle 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
{chr(10).join(f"xl{k} ibd{k} ibd{k} 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1" for k in range(6))}
{bits}
vrst rsts 0 pwl(0 0 1n 0 1.05n {run.vdd} 9n {run.vdd} 9.05n 0)
vchg chgs 0 pwl(0 0 9n 0 9.05n {run.vdd} 17n {run.vdd} 17.05n 0)
vclk clks 0 pwl(0 0 19n 0 19.05n {run.vdd} 27n {run.vdd} 27.05n 0)
rrst rsts rst 50
rchg chgs chg 50
rclk clks cmpclk 50
ccmp cmp 0 5f
xrep r4 r3 r2 r1 r0 rst chg cmpclk cmp ibcal vdd 0 replica
* gear: trapezoidal integration rings on the replica's switched current nodes
.option method=gear
.control
tran 50p 34n
meas tran cmp_v find v(cmp) at=33n
meas tran vc_v find v(xrep.vc) at=18.99n
meas tran vr_v find v(xrep.vr) at=18.99n
.endc"""
    text = run.simulate(f"replica_code{code}", body, levels=False)
    print(f"replica_vc_mv_{code} = {1e3 * printed(text, 'vc_v'):.1f}")
    print(f"replica_vr_mv_{code} = {1e3 * printed(text, 'vr_v'):.1f}")
    return int(printed(text, "cmp_v") > run.vdd / 2)


def replica_search(run):
    """Five decisions, MSB first: keep a bit while C1 is still too small (cmp = 1)."""
    code = 0
    for bit in range(4, -1, -1):
        trial = code | (1 << bit)
        decision = replica_decision(run, trial)
        print(f"replica_decision_{trial} = {decision}")
        if decision:
            code = trial
    return code


# DAC STEP

def dac_step(run):
    """refp - refn of one DAC at codes 0 and 127, fed by the bias block: step and reach."""
    lines = []
    for label, code in (("lo", 0), ("hi", 127)):
        bits = lane.code_bits(code)
        lines += [f"v{label}{k} {label}b{k} 0 {run.vdd * bit}" for k, bit in zip(range(6, -1, -1), bits)]
        lines.append(f"xdac{label} {' '.join(f'{label}b{k}' for k in range(6, -1, -1))} {label}p {label}n ibd{0 if label == 'lo' else 1} vdd 0 thdac")
    body = f"""vdd vdd 0 {run.vdd}
vpd pd 0 0
xbias pd ok ibctle ibd0 ibd1 ibd2 ibd3 ibd4 ibd5 ibcal vdd 0 bias
xlc ibctle ibctle 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xlcal ibcal ibcal 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
{chr(10).join(f"xl{k} ibd{k} ibd{k} 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1" for k in range(2, 6))}
{chr(10).join(lines)}
.control
op
print v(lop)-v(lon)
print v(hip)-v(hin)
.endc"""
    text = run.simulate("dac_step", body, levels=False)
    low, high = printed(text, "v(lop)-v(lon)"), printed(text, "v(hip)-v(hin)")
    return (high - low) / 127


# LANE DECK

def clock_source(node, swing, rising):
    """A square wave with tanh edges: tanh(7 sin(wt)) rises 10-90 % in 50 ps at 1 GHz. Unlike a PULSE or
    PWL source it sets no breakpoints, which cut the lane's time step at every edge."""
    return f"b{node} {node} 0 v = {swing / 2:.6g} * (1 + tanh(7 * sin(2 * pi * 1e9 * (time - {rising:.6g}))))"


def lane_deck(run, levels, stop, ccode, rcode, codes, clock_delay, record, clocks=True):
    """The corner's whole transistor deck: TX, coupling, channel, pads, the lane, clocks and codes.

    With clocks off both clock sources stay low, so the slicers rest in precharge and the dividers hold.
    """
    vdd = run.vdd
    points = ", ".join(f"{time:.6g}, {volts:.6g}" for time, volts in lane.tx_pwl(levels, START))
    sources = [f"btxp txsp 0 v = pwl(time, {points})", "etxn txsn 0 txsp 0 -1"]
    code_lines = []
    for name, code in codes.items():
        code_lines += [f"v{name}b{k} {name}b{k} 0 {vdd * bit}" for k, bit in zip(range(6, -1, -1), lane.code_bits(code))]
    ccode_lines = [f"vc{bit} c{bit} 0 {vdd * ((ccode >> bit) & 1)}" for bit in range(5)]
    rcode_lines = [f"vr{bit} r{bit} 0 {vdd * ((rcode >> bit) & 1)}" for bit in range(5)]
    thresholds = " ".join(f"{name}b{k}" for name in codes for k in range(6, -1, -1))
    data = " ".join(f"d{k}" for k in range(15, -1, -1))
    period = 2 * lane.UI
    first0 = clock_delay % period
    first180 = (clock_delay + lane.UI) % period
    swing = vdd if clocks else 0
    return f"""vdd vdd 0 {vdd}
* BENCH TRANSMITTER: 50 ohm per side, 200 fF pads, board coupling
* the PWL is a function of a B source, which sets no breakpoints
{chr(10).join(sources)}
rtxp txsp txp 50
rtxn txsn txn 50
ctxp txp 0 200f
ctxn txn 0 200f
ccp txp chp 10n
ccn txn chn 10n
xchannel chp chn padp padn channel
* CLOCKS: 1 GHz through 50 ohm, 50 ps edges (10-90 %), rising mid-edge at the given phase
{clock_source("ck0s", swing, first0)}
{clock_source("ck180s", swing, first180)}
rck0 ck0s ck0 50
rck180 ck180s ck180 50
* CONTROLS AND CODES
vpd pd 0 0
vrst rst 0 {vdd}
vchg chg 0 0
vcmpclk cmpclk 0 0
{chr(10).join(ccode_lines + rcode_lines + code_lines)}
xrx padp padn ck0 ck180 pd rst chg cmpclk c4 c3 c2 c1 c0 r4 r3 r2 r1 r0
+ {thresholds}
+ cmp ok {data} clk250 vdd 0 whipcord_rx
* KLU and device bypass: about 1.5 times faster on this deck, same time points
.option klu bypass=1
.control
tran 5p {stop:.6g}
wrdata {record} v(xrx.outp)-v(xrx.outn) v(xrx.ck0b) v(xrx.ck180b) v(ck0) i(vdd) v(clk250) {' '.join(f'v(d{k})' for k in range(15, -1, -1))}
.endc"""


def read_lane(run, record):
    data = run.table(record)
    if data.shape[1] != 2 * 22:
        raise SystemExit(f"{record}: {data.shape[1]} columns, expected 44")
    # ngspice writes a breakpoint's time twice; keep the later point of each pair
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    return data[keep, 0], data[keep, 1::2]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--plot", help="write the eye at the slicer inputs to this PNG")
    args = parser.parse_args()
    run = Run(args)
    if run.corner != "tt":
        raise SystemExit(f"the lane at corner {run.corner} runs on the training codes that the logic finds on the link model, "
                         "which are not built yet; this bench closes the lane at tt on codes from the measured pulse response")

    # replica search sets the CTLE code
    rcode = replica_search(run)
    ccode = rcode
    print(f"replica_code = {rcode}")
    print(f"ctle_code = {ccode}")

    step = dac_step(run)
    print(f"dac_step_mv = {1e3 * step:.3f}")

    # pulse response at the slicer inputs: one +3 symbol into the lane with its clocks held low
    quiet, pulse_at = 8, 8
    pulse_levels = [0] * quiet + [3] + [0] * 15
    stop = START + len(pulse_levels) * lane.UI
    middle = {f"p{p}t{s}": 64 for p in (0, 1) for s in range(3)}
    run.simulate("pulse", lane_deck(run, pulse_levels, stop, ccode, rcode, middle, 0.0, "pulse.txt", clocks=False))
    time, columns = read_lane(run, "pulse.txt")
    launch = START + pulse_at * lane.UI
    before = (time > launch - 2e-9) & (time < launch)
    response = columns[:, 0] - np.mean(columns[before, 0])
    peak3, peak_delay, pre, post = lane.pulse_cursor(time, response, launch)
    delay, cursor, worst = lane.sampling_phase(time, response / 3, launch)
    print(f"pulse_peak_mv = {1e3 * peak3 / 3:.2f}")
    print(f"pulse_peak_delay_ps = {1e12 * peak_delay:.1f}")
    print(f"pulse_pre_cursor_mv = {1e3 * pre / 3:.2f}")
    print(f"pulse_post_cursor_mv = {1e3 * post / 3:.2f}")
    print(f"sample_delay_ps = {1e12 * delay:.1f}")
    print(f"pulse_cursor_mv = {1e3 * cursor:.2f}")
    print(f"pulse_worst_eye_mv = {1e3 * worst:.2f}")
    print(f"pulse_offset_mv = {1e3 * np.mean(columns[before, 0]):.2f}")

    # clock buffer delay, from the bench source to the slicers' clock, in a short quiet run
    run.simulate("clocks", lane_deck(run, [0] * 4, 3e-9, ccode, rcode, middle, 0.0, "clocks.txt"))
    time, columns = read_lane(run, "clocks.txt")
    rise_in, rise_out = lane.crossings(time, columns[:, 3], run.vdd / 2), lane.crossings(time, columns[:, 1], run.vdd / 2)
    buffer_delay = float(np.median([out - rise_in[rise_in < out][-1] for out in rise_out if (rise_in < out).any()]))
    print(f"clock_buffer_delay_ps = {1e12 * buffer_delay:.1f}")

    # thresholds midway between the levels, from the pulse; the same codes on both phases
    chosen = lane.threshold_codes(cursor, step)
    codes = {}
    for phase in (0, 1):
        for index, (threshold, code, margin) in enumerate(chosen):
            codes[f"p{phase}t{index}"] = code
    print("# thresholds: midway between the levels +-1 and +-3 times the cursor of the pulse run, "
          "at the sampling delay of the largest worst-case eye; codes with the DAC step measured above")
    for index, (threshold, code, margin) in enumerate(chosen):
        print(f"threshold_t{index}_mv = {1e3 * threshold:.1f}")
        print(f"threshold_t{index}_code = {code}")
        print(f"threshold_t{index}_reach_margin_mv = {1e3 * margin:.1f}")

    # PRBS7 through the lane; ph0 samples even symbols at START + n UI + delay
    # sixteen words after settling hold 128 symbols, one PRBS7 period and one more
    count = int((16 * 4e-9 + 12e-9) / lane.UI)
    levels = pam4_symbols(count)
    stop = START + count * lane.UI
    clock_delay = START + delay - buffer_delay
    run.simulate("prbs7", lane_deck(run, levels, stop, ccode, rcode, codes, clock_delay, "prbs7.txt"))
    time, columns = read_lane(run, "prbs7.txt")
    diff, ck0b, ck180b, current, clk250 = columns[:, 0], columns[:, 1], columns[:, 2], columns[:, 4], columns[:, 5]
    data = columns[:, 6:].T

    settle = START + delay + 8e-9
    word_bits, instants = lane.words(time, data, clk250, run.vdd / 2, after=settle)
    received = lane.symbols_from_words(word_bits)
    errors, bits, shift = compare(received, pam4_symbols(PERIOD))
    print(f"prbs7_errors = {errors}")
    print(f"prbs7_bits = {bits}")
    print(f"prbs7_shift = {shift}")
    print(f"prbs7_rotation = {shift % 16}")

    # eyes at the slicers' own clock instants after settling
    sample_times = np.sort(np.concatenate([lane.crossings(time, ck0b, run.vdd / 2), lane.crossings(time, ck180b, run.vdd / 2)]))
    symbol = np.rint((sample_times - START - delay) / lane.UI).astype(int)
    keep = (sample_times > START + delay + 4e-9) & (symbol >= 0) & (symbol < count) & (sample_times < time[-1] - 300e-12)
    sample_times, symbol = sample_times[keep], symbol[keep]
    sent = np.array([LEVEL_INDEX[int(level)] for level in levels[symbol]])
    height, width, heights, widths = eye(time, diff, sample_times, sent)
    print(f"eye_height_mv = {1e3 * height:.2f}")
    print(f"eye_width_ps = {1e12 * width:.1f}")
    for index in range(3):
        print(f"eye{index}_height_mv = {1e3 * heights[index]:.2f}")
        print(f"eye{index}_width_ps = {1e12 * widths[index]:.1f}")
    samples = np.interp(sample_times, time, diff)
    print(f"outer_level_p_mv = {1e3 * samples[sent == 3].mean():.1f}")
    print(f"outer_level_n_mv = {1e3 * samples[sent == 0].mean():.1f}")
    print(f"eye_samples = {len(sample_times)}")

    # energy per bit from the supply current over the compared window
    window = time > settle
    power = -np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]) * run.vdd
    print(f"lane_power_mw = {1e3 * power:.2f}")
    print(f"energy_pj_per_bit = {1e12 * power / 4e9:.3f}")

    if args.plot:
        plot_eye(time, diff, sample_times, sent, args.plot, run.corner)


def plot_eye(time, diff, sample_times, sent, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(5, 3.6))
    offsets = np.linspace(-lane.UI, lane.UI, 201)
    colours = ["tab:blue", "tab:orange", "tab:green", "tab:red"]
    for instant, level in zip(sample_times, sent):
        axis.plot(1e12 * offsets, 1e3 * np.interp(instant + offsets, time, diff), color=colours[level], lw=0.4, alpha=0.6)
    axis.axvline(0, color="k", lw=0.6)
    axis.set(xlabel="time from the slicer clock (ps)", ylabel="slicer input (mV, differential)",
             title=f"eye at the slicer inputs, transistors (schematic), {corner}")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


if __name__ == "__main__":
    main()
