"""Block runs on transistors that give the link model its parameters, at one corner: the replica (Vc, Vr and
the comparator's offset bracket), the DC run (every DAC code, the CTLE's static transfer, the bias block's
operating point), the pulse responses at the CTLE codes that the calibration visits, and the six slicers'
thresholds, kickback, aperture and clock delay; link_params turns them into LinkParams. Also the deck pieces that
the benches share (transmitter, clocks, receiver front end, the whole lane deck) and the logic's training on the
model. The lane, model and drift benches call these; each run is a Corner (whipcord.ngspice.Bench) whose
simulate() takes the SPICE levels above the leaf cells.
"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from whipcord import coupling, lane, ngspice
from whipcord import rotator as rotation
from whipcord.model import NAMES, Link, LinkParams, ReplicaParams, SlicerParams
from whipcord.ngspice import ROOT, Bench, printed

CELLS = ["term", "bias", "ctle", "replica", "clkbuf", "slicer", "thdac", "gray", "tspc_dff", "tspc_div2"]
LANE_CELLS = CELLS + ["rotator"]  # the whole lane: the forwarded clock passes the phase rotator
LEVELS = ["spice/slicer_phase.spice", "spice/demux.spice", "spice/whipcord_rx.spice", "spice/channel.spice"]
START = 1e-9  # first TX edge
LEVEL_INDEX = {-3: 0, -1: 1, 1: 2, 3: 3}
STEP = 5e-12  # transient step and the pulse's grid
# The lane deck's largest time step. Every transient here is bound by its largest step, never by the truncation
# error: at 5 ps the lane took 15,408 points of 5.000 ps for 77 ns. At 7.5 ps (10,277 points, a third less CPU)
# its figures at tt moved by at most 0.17 mV in the eye heights, 1 ps in the widths and 0.2 mV in the outer
# levels, within what half a 5 ps step of the sampling instants moves them (0.20 to 0.31 mV, 0.4 mV): the
# design note, section "The CI's cost". At 10 ps the outer levels moved 0.5 mV, beyond that.
LANE_MAX_STEP = 7.5e-12
# The lane's PRBS7 runs: 168 symbols from START; words are compared from LANE_SETTLE after START plus the phase to
# the end: 17 or 18 words (272 or 288 bits), as the divider chain's start state places the word clock. With 160
# symbols, 16 or 17: the release run of 01ab3ac compared 256 bits at tt, below the ccode step run's 272
# (doc/failures/lane-word-count.md). A word's symbols were decided about 6.5 ns before its clock edge, so the first
# compared symbol was decided about 5.5 ns after START plus the phase, after the rotator's first output edges: from
# its operating point the rotator's first ck0b edges came 236 and -35 ps off their place at ss, and with words from
# 8 ns on the lane at ss read two bit errors in the first compared symbol (doc/failures/lane-rotator-first-edges.md)
LANE_SYMBOLS = 168
LANE_SETTLE = 12e-9
PULSE_LENGTH = 5e-9  # pulse window after the launch
PULSE_LAUNCH = 0.5e-9  # the pulse's TX edge: its level is read over the half nanosecond before (at START before)
FRAME = 48e-9  # replica cycle: rst 8 ns, chg 8 ns, 16 ns to cmpclk, cmpclk 16 ns
REPLICA_CODES = (0, 6, 12, 18, 24, 31)
SERVO_CODES = (32, 64, 96)  # t0, t1, t2 during the threshold runs
NOMINAL_REF_GAIN = 1.2  # the slicer servo's guess: 1.16 to 1.23 measured at every corner and drift point (1.25 before)
OVERLAP_V = 15e-3  # 0s above 1s allowed in a threshold's bracket (the slicers' memory), printed
DAC_HOLD = 500e-9  # each code of the DAC transient: about 9 time constants of the reference nodes at tt
# The DAC transient's largest step. At 10 ns it took 1,353 time points; at 50 ns the DAC table at tt moved by at
# most 19 uV (code 64 of one DAC, the largest code step, 0.005 of an LSB; every other entry within 5 uV) and the
# DAC step not in its fourth digit (3.9736 mV): the design note, section "The CI's cost". A 200 ps step of the
# static ramp (in place of 100 ps) moved the compression at 400 mV from 3.238 to 3.248 %, so that stays.
DAC_MAX_STEP = 50e-9
# Operating points. The replica and DC runs' operating points fail plain Newton at every corner and take dynamic
# gmin stepping, so they go straight to it (ngspice's noopiter, OP_OPTIONS), which saves the failed iterations
# (itl1 of them: 1000 in the DC run, 18 CPU-s an operating point in the coupling deck at tt, 42.5 C, 1.80 V).
# The pulse (with the coupling's ac run) and slicer runs converge by plain Newton at 27 C (37 iterations at tt)
# and fail it away from 27 C and at ff: their itl1 is FRONT_ITL1, so that a failure costs 100 iterations before
# the gmin stepping. With noopiter there too, gmin stepping took about 200 iterations at tt, 27 C, and the pulse
# run's transient 16 % more iterations from its solution (2,624 against 2,272 for the same 1,111 points).
OP_OPTIONS = "noopiter"
# With 100, the operating points of the pulse and slicer decks of the release run at tt, ss and ff at -40 C, ss at
# 42.5 C, tt and ff at 125 C and ff at 27 C, and its coupling deck at tt, 42.5 C, each started the bias block (the
# CTLE's bias line equal to the DC run's to six digits), in 201 to 796 iterations.
FRONT_ITL1 = 100



class Corner(Bench):
    """A bench's run at one corner whose simulate() includes the SPICE levels above the leaf cells when asked."""

    title = None  # the decks' title line before ": NAME"; default "* whipcord-rx BENCH"

    def simulate(self, name, body, levels=True):
        """Run the deck NAME and print its ngspice CPU seconds as deck_NAME_cpu_s."""
        text = super().simulate(name, body, [ROOT / path for path in LEVELS] if levels else (),
                                title=f"{self.title or '* whipcord-rx ' + self.name}: {name}")
        seconds = [cpu for folder, deck, cpu in ngspice.CPU if folder == str(self.folder) and deck == name]
        figure(f"deck_{name}_cpu_s", seconds[-1], 1)
        return text


def figure(name, value, digits=2):
    print(f"{name} = {value:.{digits}f}")


def code_sources(vdd, name, code):
    return [f"v{name}b{k} {name}b{k} 0 {vdd * bit}" for k, bit in zip(range(6, -1, -1), lane.code_bits(code))]


def clock_start(rising):
    """The middle of the first low half period of a clock that rises mid-edge at rising (modulo 1 ns)."""
    first = rising % 1e-9
    return first - 0.25e-9 if first >= 0.25e-9 else first + 0.75e-9


def clock_source(node, swing, rising):
    """A square wave with tanh edges: tanh(7 sin(wt)) rises 10-90 % in 50 ps at 1 GHz. Unlike a PULSE or
    PWL source it sets no breakpoints, which cut the lane's time step at every edge. The clock is held low
    until the middle of its first low half period: a slicer evaluating at the operating point is a latch at
    balance, and its operating point fails (gmin stepping fails, the bias block is left unstarted)."""
    start = clock_start(rising)
    return (f"b{node} {node} 0 v = {swing} / 2 * (1 + tanh(7 * sin(2 * pi * 1e9 * (time - {rising:.6g}))))"
            f" * (time > {start:.6g})")


def pwl_source(name, node, points):
    """A PWL as a function of a B source, which sets no breakpoints. pwl() extends its last segment's slope, so
    a flat point one second later holds the last value."""
    points = list(points) + [(points[-1][0] + 1.0, points[-1][1])]
    text = ", ".join(f"{time:.6g}, {volts:.6g}" for time, volts in points)
    return f"b{name} {node} 0 v = pwl(time, {text})"


# FRONT END AS IN THE LANE

def receiver_front(vdd, ccode, codes, clocks):
    """Term, bias, CTLE, clock buffers and both slicer phases (DACs, gray) with the lane's wire loads, as
    whipcord_rx connects them, without the replica and the demultiplexer. ccode: a number or a .param name.
    clocks: (swing, ck0 rising) or None for clocks held low. codes: {name: code}."""
    if isinstance(ccode, str):
        ccode_lines = [f"vc{bit} c{bit} 0 {{{vdd} * (floor({ccode} / {2 ** bit}) - 2 * floor({ccode} / {2 ** (bit + 1)}))}}"
                       for bit in range(5)]
    else:
        ccode_lines = [f"vc{bit} c{bit} 0 {vdd * ((ccode >> bit) & 1)}" for bit in range(5)]
    code_lines = sum((code_sources(vdd, name, codes[name]) for name in NAMES), [])
    bits = {name: " ".join(f"{name}b{k}" for k in range(6, -1, -1)) for name in NAMES}
    if clocks is None:
        clock_lines = ["vck0s ck0s 0 0", "vck180s ck180s 0 0"]
    else:
        swing, rising = clocks
        clock_lines = [clock_source("ck0s", swing, rising), clock_source("ck180s", swing, rising + lane.UI)]
    return f"""* TERMINATION, BIAS, CTLE
xterm padp padn vcm vdd 0 term
vpd pd 0 0
xbias pd ok ibctle ibd0 ibd1 ibd2 ibd3 ibd4 ibd5 ibcal vdd 0 bias
* replica's bias input: a diode of its mirror's size
xlcal ibcal ibcal 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 mult=13 m=13
{chr(10).join(ccode_lines)}
xctle padp padn outp outn c4 c3 c2 c1 c0 ibctle vdd 0 ctle
* CTLE outputs to the six slicers' inputs in two groups, about 150 um of met2: 30 fF a side (estimate)
Cwctlep outp 0 30f
Cwctlen outn 0 30f
cwibctle ibctle 0 20f
cwibcal ibcal 0 20f
* CLOCKS: 1 GHz through 50 ohm, 50 ps edges
{chr(10).join(clock_lines)}
rck0 ck0s ck0 50
rck180 ck180s ck180 50
xck0 ck0 ck0b vdd 0 clkbuf
xck180 ck180 ck180b vdd 0 clkbuf
* SLICERS AND DACS
{chr(10).join(code_lines)}
xph0 outp outn ck0b {bits['p0t0']} {bits['p0t1']} {bits['p0t2']} ibd0 ibd1 ibd2 m0 l0 vdd 0 slicer_phase
xph1 outp outn ck180b {bits['p1t0']} {bits['p1t1']} {bits['p1t2']} ibd3 ibd4 ibd5 m1 l1 vdd 0 slicer_phase
* demultiplexer inputs: one tspc_dff each and wire
cm0 m0 0 5f
cl0 l0 0 5f
cm1 m1 0 5f
cl1 l1 0 5f"""


def direct_drive():
    """The pads driven from a differential source v(drive) at the term's common mode, 50 ohm per side."""
    return """bsp srcp 0 v = v(vcm) + v(drive) / 2
bsn srcn 0 v = v(vcm) - v(drive) / 2
rsp srcp padp 50
rsn srcn padn 50"""


def transmitter(levels, start):
    """Bench TX: 50 ohm per side, 200 fF pads, board coupling, then the channel to the pads."""
    return f"""{pwl_source("txp", "txsp", lane.tx_pwl(levels, start))}
etxn txsn 0 txsp 0 -1
rtxp txsp txp 50
rtxn txsn txn 50
ctxp txp 0 200f
ctxn txn 0 200f
ccp txp chp {lane.COUPLING_F:.6g}
ccn txn chn {lane.COUPLING_F:.6g}
xchannel chp chn padp padn channel"""


# REPLICA

def replica_run(run):
    """Vc after one chg period and Vr at a few codes, bias and replica on transistors; the comparator's
    decisions bound its offset. Vc = Ic T / C1 with C1 linear in the code, so 1/Vc is fitted as a line."""
    vdd, frame, tr = run.vdd, FRAME, 50e-12
    rows = []
    for bit in range(5):
        points, level = [(0.0, vdd * ((REPLICA_CODES[0] >> bit) & 1))], None
        for index, code in enumerate(REPLICA_CODES):
            value = vdd * ((code >> bit) & 1)
            if index:
                points += [(index * frame + 0.5e-9, level), (index * frame + 0.5e-9 + tr, value)]
            level = value
        rows.append(pwl_source(f"r{bit}", f"r{bit}", points))
    rst, chg, clk = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    for index in range(len(REPLICA_CODES)):
        t = index * frame
        rst += [(t + 1e-9, 0), (t + 1e-9 + tr, vdd), (t + 8e-9, vdd), (t + 8e-9 + tr, 0)]
        chg += [(t + 8e-9, 0), (t + 8e-9 + tr, vdd), (t + 16e-9, vdd), (t + 16e-9 + tr, 0)]
        clk += [(t + 32e-9, 0), (t + 32e-9 + tr, vdd), (t + 47e-9, vdd), (t + 47e-9 + tr, 0)]
    stop = len(REPLICA_CODES) * frame
    body = f"""vdd vdd 0 {vdd}
vpd pd 0 0
xbias pd ok ibctle ibd0 ibd1 ibd2 ibd3 ibd4 ibd5 ibcal vdd 0 bias
* consumers of the other bias outputs
xlc ibctle ibctle 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
{chr(10).join(f"xl{k} ibd{k} ibd{k} 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1" for k in range(6))}
* LOGIC: code bits and rst, chg, cmpclk from flip-flops, 50 ps edges behind 50 ohm
{chr(10).join(rows)}
{pwl_source("rsts", "rsts", rst)}
{pwl_source("chgs", "chgs", chg)}
{pwl_source("clks", "clks", clk)}
rrst rsts rst 50
rchg chgs chg 50
rclk clks cmpclk 50
ccmp cmp 0 5f
xrep r4 r3 r2 r1 r0 rst chg cmpclk cmp ibcal vdd 0 replica
* gear: trapezoidal integration rings on the replica's switched current nodes
.option method=gear {OP_OPTIONS}
.control
tran 50p {stop:.6g}
{chr(10).join(f"meas tran vc{i} find v(xrep.vc) at={i * frame + 31.9e-9:.6g}" for i in range(len(REPLICA_CODES)))}
{chr(10).join(f"meas tran vr{i} find v(xrep.vr) at={i * frame + 31.9e-9:.6g}" for i in range(len(REPLICA_CODES)))}
{chr(10).join(f"meas tran cmp{i} find v(cmp) at={i * frame + 46.5e-9:.6g}" for i in range(len(REPLICA_CODES)))}
.endc"""
    text = run.simulate("replica", body, levels=False)
    vc = np.array([printed(text, f"vc{i}") for i in range(len(REPLICA_CODES))])
    vr = np.array([printed(text, f"vr{i}") for i in range(len(REPLICA_CODES))])
    decisions = [int(printed(text, f"cmp{i}") > vdd / 2) for i in range(len(REPLICA_CODES))]
    return replica_params(REPLICA_CODES, vc, vr, decisions)


def replica_params(codes, vc, vr, decisions):
    """ReplicaParams from Vc, Vr and cmp at the scanned codes: 1/Vc fitted as a line in the code, Vr their mean,
    and the offset nearest zero that every decision allows (cmp = 1 needs Vc + offset > Vr)."""
    codes, vc, vr = np.asarray(codes, float), np.asarray(vc, float), np.asarray(vr, float)
    if len(codes) < 3 or vc.shape != codes.shape or vr.shape != codes.shape or len(decisions) != len(codes):
        raise ValueError("the replica fit needs Vc, Vr and cmp at three codes or more")
    if np.any(vc <= 0) or np.any(vr <= 0):
        raise ValueError("the replica's Vc and Vr must be positive")
    if np.any(np.diff(codes) <= 0) or codes[0] != 0 or codes[-1] != 31:
        raise ValueError("the replica codes must rise from 0 to 31")
    if np.any(np.diff(vc) >= 0):
        raise ValueError("Vc does not fall as C1 grows with the code")
    # C1 grows about linearly with the code: 1/Vc is interpolated between the scanned codes
    fitted = 1 / np.interp(np.arange(32), codes, 1 / vc)
    slope, intercept = np.polyfit(codes, 1 / vc, 1)
    error = float(np.max(np.abs(1 / (intercept + slope * codes) / vc - 1)))
    spread = float(np.ptp(vr) / np.mean(vr))
    if spread > 0.01:
        raise ValueError(f"Vr moves {100 * spread:.1f} % between cycles")
    vr_mean = float(np.mean(vr))
    low, high = -np.inf, np.inf
    for volts, decision in zip(vc, decisions):
        if decision:
            low = max(low, vr_mean - volts)
        else:
            high = min(high, vr_mean - volts)
    if low >= high:
        raise ValueError("the comparator's decisions contradict each other")
    offset = float(np.clip(0.0, low, high))
    return ReplicaParams(vc_per_period=list(fitted), vr=vr_mean, offset_v=offset), error, (low, high)


# DC: DACS AND STATIC TRANSFER

def dc_run(run, ccode):
    """Every DAC's output at every code, fed by the bias block, then the CTLE's static transfer from the pads.

    The six DACs, identical cells on identical bias outputs, share the codes: DAC k takes codes 22 k to 22 k + 21.
    The bias block needs gmin stepping at every point of a DC sweep (its Newton iteration does not converge from
    the previous point), which cost 90 s at tt, so the codes are stepped in one transient instead, each held
    DAC_HOLD for the 20 pF reference nodes to settle (the DC sweep's values within 0.5 uV at tt and 4.1 uV at
    ss). The code steps are breakpoints of a PWL source and the settling between them is plain exponential, so the
    DAC transient's largest step is DAC_MAX_STEP, where the truncation error sets the rest. The static transfer
    comes from a slow transient ramp up and down, averaged at each input so that the CTLE's lag cancels. The
    slicers draw no current at DC, so their gates are left out."""
    vdd = run.vdd
    share = 22
    bit_lines = []
    for k in range(6):
        code = f"min(v(code) + {share * k}, 127) + 0.5"
        bit_lines += [f"bd{k}b{b} d{k}b{b} 0 v = {vdd} * (floor(({code}) / {2 ** b}) - 2 * floor(({code}) / {2 ** (b + 1)}))"
                      for b in range(6, -1, -1)]
    dacs = [f"xdac{k} {' '.join(f'd{k}b{b}' for b in range(6, -1, -1))} refp{k} refn{k} ibd{k} vdd 0 thdac" for k in range(6)]
    ramp = [(0.0, -1.2), (2e-9, -1.2), (22e-9, 1.2), (24e-9, 1.2), (44e-9, -1.2)]
    steps = [(0.0, 0.0)] + sum(([(k * DAC_HOLD, k - 1.0), (k * DAC_HOLD + 1e-9, float(k))] for k in range(1, share)), [])
    samples = [(k + 1) * DAC_HOLD - 2e-9 for k in range(share)]
    body = f"""vdd vdd 0 {vdd}
* a PWL voltage source: its breakpoints keep time points at the sampled instants
vcode code 0 pwl({" ".join(f"{time:.6g} {code:g}" for time, code in steps)})
{chr(10).join(bit_lines)}
{pwl_source("drive", "drive", ramp)}
{direct_drive()}
xterm padp padn vcm vdd 0 term
vpd pd 0 0
xbias pd ok ibctle ibd0 ibd1 ibd2 ibd3 ibd4 ibd5 ibcal vdd 0 bias
xlcal ibcal ibcal 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 mult=13 m=13
{chr(10).join(f"vc{bit} c{bit} 0 {vdd * ((ccode >> bit) & 1)}" for bit in range(5))}
xctle padp padn outp outn c4 c3 c2 c1 c0 ibctle vdd 0 ctle
* CTLE outputs to the six slicers' inputs in two groups, about 150 um of met2: 30 fF a side (estimate)
Cwctlep outp 0 30f
Cwctlen outn 0 30f
cwibctle ibctle 0 20f
* each CTLE output carries six slicer inputs, about 15 fF each
cslp outp 0 90f
csln outn 0 90f
{chr(10).join(dacs)}
.option klu itl1=1000 {OP_OPTIONS}
.control
op
print all > bias_op.txt
tran 1n {share * DAC_HOLD:.6g} 0 {DAC_MAX_STEP:.6g}
{chr(10).join(f"let dac{k} = v(refp{k}) - v(refn{k})" for k in range(6))}
{chr(10).join(f"meas tran dac{k}_{code} find dac{k} at={at:.6g}" for code, at in enumerate(samples) for k in range(6))}
tran 100p 44n
wrdata static.txt v(drive) v(padp)-v(padn) v(outp)-v(outn)
.endc"""
    text = run.simulate("dc", body, levels=False)
    dac = np.array([[printed(text, f"dac{k}_{code}") for k in range(6)] for code in range(share)])
    table = np.concatenate([dac[:, k] for k in range(6)])[:128]
    time, columns = run.table("static.txt", 3)
    drive, pad, out = ramp_average(time, columns[:, 0], columns[:, 1], columns[:, 2], (2e-9, 22e-9), (24e-9, 44e-9))
    return np.tile(table, (6, 1)), drive, pad, out, bias_nodes(run.folder / "bias_op.txt")


def bias_nodes(path):
    """The bias block's node voltages from an operating point in which it started ({node: volts}); the later
    decks set them as .nodeset, because the block's operating point can also land on its unstarted state."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SystemExit(f"cannot read the bias operating point: {error}") from None
    nodes = {name: float(value) for name, value in re.findall(r"(?m)^(xbias\.[a-z0-9_]+|ok|ibctle) = (\S+)$", text)}
    if nodes.get("ok", 0.0) < 0.5 or nodes.get("ibctle", 0.0) <= 0 or len(nodes) < 5:
        raise SystemExit(f"{path}: the bias block did not start in the DC run's operating point")
    return nodes


def nodeset(nodes, prefix=""):
    """.nodeset of the bias nodes; prefix names the instance that holds the bias block."""
    names = {"ibctle": f"{prefix}ibctle" if prefix else "ibctle", "ok": "ok"}
    return ".nodeset " + " ".join(f"v({names.get(name, prefix + name)})={volts:.6g}" for name, volts in nodes.items())


def ramp_average(time, drive, pad, out, up, down, points=61):
    """Pad and output against the drive, the rising and the falling ramp averaged at each drive value."""
    grid = np.linspace(max(drive[(time >= up[0]) & (time <= up[1])].min(), drive[(time >= down[0]) & (time <= down[1])].min()),
                       min(drive[(time >= up[0]) & (time <= up[1])].max(), drive[(time >= down[0]) & (time <= down[1])].max()), points)
    result = []
    for span in (up, down):
        inside = (time >= span[0]) & (time <= span[1])
        order = np.argsort(drive[inside])
        x = drive[inside][order]
        if np.any(np.diff(x) <= 0):
            keep = np.append(np.diff(x) > 0, True)
            order, x = order[keep], x[keep]
        result.append((np.interp(grid, x, pad[inside][order]), np.interp(grid, x, out[inside][order])))
    return grid, 0.5 * (result[0][0] + result[1][0]), 0.5 * (result[0][1] + result[1][1])


def static_transfer(pad, out):
    """The compression table: linear output G0 x against the output, G0 the slope at zero input."""
    pad, out = np.asarray(pad, float), np.asarray(out, float)
    order = np.argsort(pad)
    pad, out = pad[order], out[order]
    if len(pad) < 5 or np.any(np.diff(pad) <= 0) or np.any(np.diff(out) <= 0):
        raise ValueError("the static transfer must rise with its input")
    if not pad[0] < 0 < pad[-1]:
        raise ValueError("the static transfer must span zero input")
    middle = int(np.searchsorted(pad, 0.0))
    gain = (out[middle] - out[middle - 1]) / (pad[middle] - pad[middle - 1])
    return {"linear_v": list(gain * pad), "output_v": list(out)}, float(gain)


# PULSE

def pulse_run(run, ccodes, bias, ac_code=None):
    """The response at the slicer inputs to one level unit held for one UI, TX to CTLE with the slicers as
    load (clocks held low, as in the lane's quiet state), at each CTLE code; with ac_code, the same session
    ends with the board coupling's ac run at that code (whipcord/coupling.py), on the same circuit: a zero-volt
    source in series with the TX's transient source gives it its input. The first code is the deck's own, each
    further one an alterparam and a reset (2.3 s of parsing at tt); the ac code is taken last, so that it needs
    none when it is the last pulse's. Returns (grid, {code: pulse}, the coupling's Fit or None)."""
    vdd, launch = run.vdd, PULSE_LAUNCH
    stop = launch + PULSE_LENGTH
    ccodes = sorted(ccodes, key=lambda code: code == ac_code)
    steps = []
    for index, code in enumerate(ccodes):
        if index:
            steps += [f"alterparam ccode = {code}", "reset"]
        steps += [f"tran {STEP:.6g} {stop:.6g}", f"wrdata pulse{code}.txt v(outp)-v(outn) v(ibctle)"]
    if ac_code is not None:
        if ac_code != ccodes[-1]:
            steps += [f"alterparam ccode = {ac_code}", "reset"]
        steps.append(coupling.analysis())
    middle = {name: 64 for name in NAMES}
    body = f"""vdd vdd 0 {vdd}
.param ccode = {ccodes[0]}
{coupling.transmitter(pwl_source("txp", "txsq", lane.tx_pwl([1] + [0] * 12, launch)) + chr(10) + coupling.small_signal("txsp", "txsq"))}
{receiver_front(vdd, "ccode", middle, None)}
{nodeset(bias)}
* KLU: faster on this deck, same time points; device bypass stays off, because with it the bias block's
* pnp operating point fails at ff, -40 C
* itl1: plain Newton converges at 27 C; elsewhere it fails and gmin stepping from the bias nodeset finds the
* started block
.option klu itl1={FRONT_ITL1}
.control
{chr(10).join(steps)}
.endc"""
    text = run.simulate("pulse", body)
    grid = np.arange(0.0, PULSE_LENGTH + STEP / 2, STEP)
    pulses = {}
    for code in ccodes:
        time, columns = run.table(f"pulse{code}.txt", 2)
        bias_started(time, columns[:, 1], bias["ibctle"], f"pulse{code}")
        pulses[code] = pulse_response(time, columns[:, 0], launch, grid)
    return grid, pulses, None if ac_code is None else coupling.result(run, text, bias["ibctle"])


def interpolated_pulses(pulses, codes):
    """The pulse at each of codes: simulated where it was, else linear in the code between the nearest simulated
    codes on either side (the bank's capacitance is linear in the code). A code outside the simulated span fails."""
    known = sorted(pulses)
    result = {}
    for code in codes:
        if code in pulses:
            result[code] = np.asarray(pulses[code])
            continue
        below = [c for c in known if c < code]
        above = [c for c in known if c > code]
        if not below or not above:
            raise SystemExit(f"no simulated pulse on both sides of code {code} (simulated: {known})")
        low, high = below[-1], above[0]
        weight = (code - low) / (high - low)
        result[code] = (1 - weight) * np.asarray(pulses[low]) + weight * np.asarray(pulses[high])
    return result


def bias_started(time, ibctle, started, name):
    """The CTLE's bias line within 20 % of its value in the DC run's operating point throughout: the bias
    block's operating point can also land on its unstarted state. (Its ok output is no guide: the lane deck
    reads it low with the bias running.)"""
    worst = int(np.argmax(np.abs(ibctle - started)))
    if abs(ibctle[worst] - started) > 0.2 * started:
        raise SystemExit(f"the CTLE's bias line reads {ibctle[worst]:.3f} V at {1e9 * time[worst]:.2f} ns in the {name} "
                         f"run against {started:.3f} V in the DC run: the bias block has not started")


def pulse_response(time, volts, launch, grid):
    """The response after the launch on the grid, less its level over the half nanosecond before it."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    before = (time > launch - 0.5e-9) & (time < launch)
    if not before.any() or time[-1] < launch + grid[-1] - 1e-15:
        raise ValueError("the pulse run does not cover the window")
    response = np.interp(launch + grid, time, volts) - np.mean(volts[before])
    if response.max() <= 0:
        raise ValueError("the pulse response has no positive peak")
    return response


# SLICERS: THRESHOLDS, KICKBACK, APERTURE, CLOCK DELAY

class Servo:
    """Timing of the slicer run. Per threshold: a settling cycle, a successive-approximation servo on the pad
    drive (its step shrinking by RATIO each cycle) that both phases' deciding slicers steer, then two holds of
    the drive HOLD_V below and above the threshold, whose difference at the other phase's instants is that
    slicer's kickback. After the middle slicers' holds, fast steps across their threshold at known offsets
    from the clock find the aperture."""
    RATIO = 0.65
    ORDER = (1, 2, 0)  # middle first, then high and low
    # The first step at the node is half the guess and 10 mV, at most FIRST_STEP; the servo travels 2.9 times it
    # either way, 29 mV. The middle's guess is near zero and its eighth step 0.49 mV; the outer positions' guesses
    # (about 150 mV) are within 6 mV of their thresholds at the reference gains measured (1.16 to 1.23 in the
    # release run, at every corner and drift point), and they find a threshold within 29 mV of the guess
    # (reference gains 0.97 to 1.43 at codes 32 and 96), their fifth step 1.8 mV. Before, their first step was
    # half the guess (87 mV at tt, reference gains up to 2.6) and took ten cycles to the same 1.8 mV step.
    FIRST_STEP = 0.010
    CYCLES = {1: 8, 2: 5, 0: 5}
    HOLD = 2e-9
    HOLD_V = 0.020  # at the node, beyond the slicers' memory of their last decisions (up to 10 mV at ss)
    # The steps' offsets from the clock, falling, rising, ...: the crossings land at these less the clock
    # buffer's error against CLOCK_GUESS (clock_to_sample 69 to 102 ps in the release run, so -12 to +21 ps), and
    # bracket apertures from 6 to 83 ps (27 to 71 ps measured there). Before, three more steps at -75, -45 and
    # 135 ps, which no corner's bracket used.
    APERTURE = tuple(offset * 1e-12 for offset in (-15, 15, 45, 75, 105))
    APERTURE_V = 0.03  # at the node, beyond the slicers' memory
    RISING = 0.3e-9  # first ck0 source edge
    CLOCK_GUESS = 90e-12  # source to slicer clock, for placing the steps
    NODE_GUESS = 25e-12  # drive to node

    def __init__(self):
        t, self.segments, self.servo, self.holds = 0.0, {}, {}, {}
        for position in self.ORDER:
            begin = t
            t += 1e-9
            self.servo[position] = (t, t + self.CYCLES[position] * 1e-9)
            t = self.servo[position][1]
            self.holds[position] = ((t, t + self.HOLD), (t + self.HOLD, t + 2 * self.HOLD))
            t += 2 * self.HOLD
            if position == 1:
                self.aperture = (t, t + len(self.APERTURE) * 1e-9)
                t = self.aperture[1]
            self.segments[position] = (begin, t)
        self.stop = t + 0.9e-9
        self.segments[self.ORDER[-1]] = (self.segments[self.ORDER[-1]][0], self.stop)

    def edge_times(self):
        first = self.RISING + np.ceil((self.aperture[0] - self.RISING) / 1e-9) * 1e-9
        return [first + k * 1e-9 + self.CLOCK_GUESS + offset - self.NODE_GUESS for k, offset in enumerate(self.APERTURE)]


def slicer_run(run, dac, drive_table, out_table, ccode, bias):
    """The six slicers on the CTLE's output with clocks running: the node voltage at which each position
    turns (codes SERVO_CODES), the kickback at the other phase's instant against each decision, the aperture
    and the clock buffer's delay."""
    vdd, servo = run.vdd, Servo()
    codes = {f"p{p}t{s}": SERVO_CODES[s] for p in (0, 1) for s in range(3)}
    dac_mean = {s: 0.5 * (dac[s][SERVO_CODES[s]] + dac[3 + s][SERVO_CODES[s]]) for s in range(3)}
    gain = float(np.interp(0.0, drive_table[1:], np.diff(out_table) / np.diff(drive_table)))

    # starting guesses at the nominal reference gain; the first step as Servo says
    integrators, offsets = [], [(0.0, 0.0)]
    for s in servo.ORDER:
        guess = NOMINAL_REF_GAIN * dac_mean[s]
        base = float(np.interp(guess, out_table, drive_table))
        rate = min(0.5 * (abs(guess) + 0.02), Servo.FIRST_STEP) / gain / 1e-9
        start, end = servo.servo[s]
        begin, hold = servo.segments[s]
        q = f"(v(xph0.q{s}) + v(xph1.q{s}) - {vdd}) / {vdd}"
        integrators += [f"cx{s} x{s} 0 1p", f"rx{s} x{s} 0 1e12",
                        f"bx{s} x{s} 0 i = 1e-12 * {rate:.6g} * pow({Servo.RATIO}, (time - {start:.6g}) / 1e-9) * {q}"
                        f" * (time >= {start:.6g}) * (time < {end:.6g})",
                        f"bw{s} w{s} 0 v = (time >= {begin:.6g}) * (time < {hold:.6g}) * ({base:.6g} + v(x{s}))"]
        (low_start, low_end), (high_start, high_end) = servo.holds[s]
        step = Servo.HOLD_V / gain
        offsets += [(low_start, 0.0), (low_start + 20e-12, -step), (high_start, -step), (high_start + 20e-12, step),
                    (high_end, step)]
        if s == 1:
            level, swing = step, Servo.APERTURE_V / gain
            for k, at in enumerate(servo.edge_times()):
                new = -swing if k % 2 == 0 else swing
                offsets += [(at - 10e-12, level), (at + 10e-12, new)]
                level = new
            offsets += [(servo.aperture[1], level)]
        offsets += [(offsets[-1][0] + 20e-12, 0.0)]
    body = f"""vdd vdd 0 {vdd}
* SERVO: both phases' deciding slicers steer the pad drive toward their threshold
{chr(10).join(integrators)}
{pwl_source("offset", "offset", offsets)}
bdrive drive 0 v = {' + '.join(f"v(w{s})" for s in servo.ORDER)} + v(offset)
{direct_drive()}
{receiver_front(vdd, ccode, codes, (vdd, servo.RISING))}
{nodeset(bias)}
* rshunt: 1 Tohm from every node to ground (1.8 pA at vdd, against 0.37 uA DAC units). Without it KLU's operating
* point failed every gmin and source step at ss, 42.5 C, 1.80 V (the drift's middle point); the sparse solver and
* KLU with the shunt both converge by dynamic gmin stepping
.option klu itl1={FRONT_ITL1} rshunt=1e12
.control
* a 10 ps largest step: half the time points of the lane's 5 ps, 0.5 mV at the node
tran {STEP:.6g} {servo.stop:.6g} 0 10p
wrdata slicers.txt v(outp)-v(outn) v(ck0b) v(ck180b) v(drive) {' '.join(f"v(xph{p}.q{s})" for p in (0, 1) for s in range(3))} v(ibctle)
.endc"""
    run.simulate("slicers", body)
    time, columns = run.table("slicers.txt", 11)
    bias_started(time, columns[:, 10], bias["ibctle"], "slicers")
    return analyse_slicers(time, columns, vdd, servo, dac_mean, drive_table, out_table)


def clock_instants(time, clock, vdd, rising_first, span):
    """Rising crossings of a slicer clock, each with the bench source's edge that made it."""
    crossings = lane.crossings(time, clock, vdd / 2)
    crossings = crossings[(crossings > span[0]) & (crossings < span[1])]
    sources = rising_first + np.floor((crossings - rising_first) / 1e-9) * 1e-9
    return crossings, sources


def analyse_slicers(time, columns, vdd, servo, dac_mean, drive_table, out_table):
    node, ck0b, ck180b, drive = columns[:, 0], columns[:, 1], columns[:, 2], columns[:, 3]
    q = {(p, s): columns[:, 4 + 3 * p + s] for p in (0, 1) for s in range(3)}
    results, instants = {}, {}
    for p, clock in ((0, ck0b), (1, ck180b)):
        crossings, sources = clock_instants(time, clock, vdd, servo.RISING + p * lane.UI, (0.2e-9, servo.stop - 0.8e-9))
        instants[p] = crossings
        results[f"clock_to_sample_{p}"] = float(np.median(crossings - sources))
    results["clock_to_sample"] = 0.5 * (results["clock_to_sample_0"] + results["clock_to_sample_1"])

    def decided(p, s, at):
        return (np.interp(np.asarray(at) + 0.75e-9, time, q[(p, s)]) > vdd / 2).astype(int)

    def within(p, span):
        return instants[p][(instants[p] > span[0]) & (instants[p] < span[1])]

    # thresholds: the node between the highest 0 and the lowest 1 of the servo's cycles
    thresholds = {}
    for s in range(3):
        start, end = servo.servo[s]
        turned = []
        for p in (0, 1):
            at = within(p, (start, end))
            try:
                value, gap = bracket(np.interp(at, time, node), decided(p, s, at))
            except ValueError as error:
                raise SystemExit(f"the slicer servo missed the threshold of p{p}t{s}: {error}") from None
            turned.append(value)
            results[f"threshold_t{s}_p{p}_v"] = value
            results["threshold_overlap_v"] = max(results.get("threshold_overlap_v", 0.0), -gap)
        thresholds[s] = float(np.mean(turned))
    dac_volts = np.array([dac_mean[s] for s in range(3)])
    node_volts = np.array([thresholds[s] for s in range(3)])
    ref_gain, offset = np.polyfit(dac_volts, node_volts, 1)
    results.update(ref_gain=float(ref_gain), offset_v=float(offset),
                   threshold_fit_residual_v=float(np.max(np.abs(node_volts - (offset + ref_gain * dac_volts)))))

    # kickback: the node less the static transfer of the drive, at the last instant of each phase in either
    # hold; the held slicers decide 0 below and 1 above, and the other phase's instant sees the difference
    static = np.interp(np.interp(time - Servo.NODE_GUESS, time, drive), drive_table, out_table)
    residual = node - static
    lows, highs, levels = {}, {}, {}
    for s in range(3):
        for name, span, want in (("low", servo.holds[s][0], 0), ("high", servo.holds[s][1], 1)):
            values = []
            for p in (0, 1):
                at = within(p, (span[1] - 1e-9, span[1]))
                if len(at) != 1:
                    raise SystemExit(f"the {name} hold of t{s} holds {len(at)} phase-{p} instants")
                for other in (0, 1):
                    if decided(other, s, at - (lane.UI if other != p else 0.0))[0] != want:
                        raise SystemExit(f"p{other}t{s} did not decide {want} in its {name} hold: the servo missed "
                                         f"its threshold or the kickback exceeds {1e3 * Servo.HOLD_V:.0f} mV")
                values.append(float(np.interp(at[0], time, residual)))
            (lows if want == 0 else highs)[s] = float(np.mean(values))
            levels[s] = thresholds[s]
    kick, common, slope = kick_solution(lows, highs, levels)
    results.update(kick=kick, kick_common_v=common, kick_level_slope=slope)

    # aperture: which side of the middle threshold each step had reached at the decision
    level = thresholds[1]
    at = within(0, servo.aperture)
    if len(at) != len(Servo.APERTURE):
        raise SystemExit(f"the aperture steps span {len(at)} phase-0 instants, not {len(Servo.APERTURE)}")
    offsets, before = [], []
    for k, instant in enumerate(at):
        window = (time > instant - 250e-12) & (time < instant + 250e-12)
        rising = k % 2 == 1
        crossing = lane.crossings(time[window], node[window], level, rising=rising)
        if len(crossing) != 1:
            raise SystemExit(f"aperture step {k} crosses the threshold {len(crossing)} times")
        decision = decided(0, 1, [instant])[0]
        offsets.append(float(crossing[0] - instant))
        before.append(bool(decision) if rising else not decision)
    try:
        results["aperture_s"], results["aperture_bracket_s"] = aperture(offsets, before)
    except ValueError as error:
        raise SystemExit(f"the aperture steps failed: {error}") from None
    return results


def bracket(values, decisions):
    """The node between the highest value decided 0 and the lowest decided 1, and the gap between them. The node
    is read at the clock crossing, the slicer decides an aperture later and remembers a little of its last
    decision, so the two may overlap (a negative gap) by up to OVERLAP_V."""
    values, decisions = np.asarray(values, float), np.asarray(decisions)
    if values.shape != decisions.shape or not np.isin(decisions, (0, 1)).all():
        raise ValueError("one 0/1 decision per value")
    if decisions.min() == decisions.max():
        raise ValueError(f"all decisions were {decisions[0]} from {1e3 * values.min():.1f} to {1e3 * values.max():.1f} mV")
    ones, zeros = values[decisions == 1], values[decisions == 0]
    if ones.min() < zeros.max() - OVERLAP_V:
        raise ValueError(f"a 1 at {1e3 * ones.min():.2f} mV lies below a 0 at {1e3 * zeros.max():.2f} mV")
    return float(0.5 * (ones.min() + zeros.max())), float(ones.min() - zeros.max())


def kick_solution(lows, highs, levels):
    """Each position's kickback [decision 0, decision 1] from the holds' residuals (node less static transfer) at
    the other phase's instants. The step is high less low. The low holds differ in the other positions'
    decisions (t0's low hold sees none set, t1's sees t0, t2's sees t0 and t1), and what remains is a common
    kick, shared equally, and a slope with the node's level. Returns (kick, common, slope)."""
    deltas = {s: highs[s] - lows[s] for s in range(3)}
    rows = np.array([[1.0, levels[0]], [1.0, levels[1]], [1.0, levels[2]]])
    values = np.array([lows[0], lows[1] - deltas[0], lows[2] - deltas[0] - deltas[1]])
    (common, slope), *_ = np.linalg.lstsq(rows, values, rcond=None)
    return {s: [float(common / 3), float(common / 3 + deltas[s])] for s in range(3)}, float(common), float(slope)


def aperture(offsets, before):
    """The decision instant from steps crossing the threshold at offsets from the clock: the midpoint between
    the latest that the slicer saw and the earliest that it missed. Returns (aperture, bracket width)."""
    offsets, before = np.asarray(offsets, float), np.asarray(before, bool)
    if before.all() or not before.any():
        raise ValueError(f"the steps at {np.round(offsets * 1e12)} ps do not bracket the decision instant")
    early, late = offsets[before].max(), offsets[~before].min()
    if early >= late:
        raise ValueError("the steps disagree on the decision instant")
    return float(0.5 * (early + late)), float(late - early)


# MODEL

def replica_figures(replica, fit_error, bounds):
    """The replica run's figures. Its offset is known only within the bracket that the comparator's decisions
    leave, and replica_offset_mv is the value nearest zero inside it, often 0 (design review R6-11): the
    bracket's ends are printed too, an end that no decision bounds counted as open and left out."""
    figure("replica_vr_mv", 1e3 * replica.vr, 1)
    figure("replica_vc_line_error_pct", 100 * fit_error)
    figure("replica_offset_mv", 1e3 * replica.offset_v)
    low, high = bounds
    if not low < high:
        raise ValueError(f"the replica's offset bracket {low} to {high} is empty")
    for end, volts in (("low", low), ("high", high)):
        if np.isfinite(volts):
            figure(f"replica_offset_{end}_mv", 1e3 * volts)
    print(f"replica_offset_open_ends = {int(not np.isfinite(low)) + int(not np.isfinite(high))}")


def link_params(run, replica=None, pulse_codes=None):
    """Block runs at the corner -> LinkParams, with the phase at the centre of the model's eye. replica: the
    replica run's (ReplicaParams, fit error, bounds) when it was made already; pulse_codes: the CTLE codes that
    need a pulse (by default the balance's dither pair). Of a span of codes given, the pulse runs at its two ends
    only and the codes between take the pulse interpolated linearly in the code: over codes 12 to 16 at tt, 42.5 C,
    1.80 V (bench drift, point 1, all five simulated) the interpolation missed the simulated pulses of codes 13 to
    15 by at most 0.064 mV, against 1.06 mV between adjacent codes and an 83 mV peak."""
    replica, fit_error, bounds = replica or replica_run(run)
    balance = replica.balance()
    replica_figures(replica, fit_error, bounds)
    if balance is None or not 0 <= balance < 31:
        raise SystemExit(f"the replica balances at no code 0..31 (Vc from {1e3 * replica.vc_per_period[0]:.0f} to "
                         f"{1e3 * replica.vc_per_period[31]:.0f} mV against Vr {1e3 * replica.vr:.0f} mV)")
    figure("replica_balance_code", balance)
    # the logic settles on the lower code of the dither pair; near a whole code both neighbours get a pulse
    ccodes = [int(balance)]
    if balance - int(balance) < 0.1 and int(balance) > 0:
        ccodes = [int(balance) - 1, int(balance)]
    elif balance - int(balance) > 0.9:
        ccodes = [int(balance), int(balance) + 1]
    if pulse_codes is not None:
        ccodes = sorted(set(int(code) for code in pulse_codes))
        if int(balance) not in ccodes or not all(0 <= code <= 31 for code in ccodes):
            raise SystemExit(f"the pulse codes {ccodes} must lie within 0..31 and hold the balance's code {int(balance)}")

    dac, drive, pad, out, bias = dc_run(run, int(balance))
    compression, gain = static_transfer(pad, out)
    steps = (dac[:, 127] - dac[:, 0]) / 127
    figure("dac_step_mv", 1e3 * float(np.mean(steps)), 3)
    figure("ctle_dc_gain_db", 20 * np.log10(gain))
    outer = np.interp([-0.4, 0.4], pad, out)
    figure("ctle_static_out_at_400mv_mv", 1e3 * outer[1], 1)
    figure("ctle_compression_at_400mv_pct", 100 * (1 - outer[1] / (gain * 0.4)))

    simulated = [ccodes[0], ccodes[-1]] if pulse_codes is not None and len(ccodes) > 2 else ccodes
    # the board coupling's high-pass: ac run of TX, coupling, channel, term and CTLE with the pulse run's loads,
    # at the end of the pulse run's session
    time, pulses, held = pulse_run(run, simulated, bias, ac_code=int(balance))
    pulses = interpolated_pulses(pulses, ccodes)
    slicers = slicer_run(run, dac, drive, out, int(balance), bias)
    for name, value in coupling.figures(held).items():
        figure(name, value, 3)
    if not 0.2 < slicers["ref_gain"] < 5:
        raise SystemExit(f"the slicers' thresholds at codes {SERVO_CODES} measure "
                         f"{', '.join(f'{1e3 * slicers[name]:.1f}' for name in ('threshold_t0_p0_v', 'threshold_t1_p0_v', 'threshold_t2_p0_v'))} mV: "
                         f"a reference gain of {slicers['ref_gain']:.3f}, so the DACs do not set the thresholds")
    figure("ref_gain", slicers["ref_gain"], 4)
    figure("slicer_offset_mv", 1e3 * slicers["offset_v"])
    figure("threshold_fit_residual_mv", 1e3 * slicers["threshold_fit_residual_v"])
    figure("threshold_overlap_mv", 1e3 * slicers["threshold_overlap_v"])
    for s in range(3):
        for p in (0, 1):
            figure(f"threshold_t{s}_p{p}_mv", 1e3 * slicers[f"threshold_t{s}_p{p}_v"])
        figure(f"kick_t{s}_mv", 1e3 * (slicers["kick"][s][1] - slicers["kick"][s][0]), 3)
    figure("kick_common_mv", 1e3 * slicers["kick_common_v"], 3)
    figure("kick_level_slope_pct", 100 * slicers["kick_level_slope"], 3)
    figure("aperture_ps", 1e12 * slicers["aperture_s"], 1)
    figure("aperture_bracket_ps", 1e12 * slicers["aperture_bracket_s"], 1)
    figure("clock_to_sample_ps", 1e12 * slicers["clock_to_sample"], 1)

    params = LinkParams(
        pulse_time=list(time), pulses={code: list(response) for code, response in pulses.items()},
        compression=compression, clock_to_sample=slicers["clock_to_sample"],
        slicers={f"p{p}t{s}": SlicerParams(offset_v=slicers["offset_v"], ref_gain=slicers["ref_gain"],
                                           dac_v=list(dac[3 * p + s]), aperture_s=slicers["aperture_s"],
                                           kick_v=slicers["kick"][s]) for p in (0, 1) for s in range(3)},
        replica=replica, phase=1e-9, coupling_tau_s=held.tau_s, coupling_gain_v=held.gain_v,
        source=f"Generated by {run.command} ({run.made}, run folder {os.path.relpath(run.folder, ROOT)}): block runs "
               f"of bias, replica, term, CTLE, clock buffers, slicers and DACs on transistors (schematic netlists)")
    params.check()
    phase, height, width = Link(params).eye_centre(int(balance))
    params.phase = phase
    return params.check(), ccodes, bias



# TRAINING BY THE LOGIC ON THE MODEL

def train(run, params):
    """tb/run.py train on the model: the RTL's calibration, alignment and threshold search."""
    harness = ROOT / "tb/run.py"
    if not harness.exists():
        raise SystemExit("the logic harness tb/run.py is not there: the training on the model cannot run")
    source, result = run.folder / "model.json", run.folder / "train.json"
    params.save(source)
    result.unlink(missing_ok=True)
    done = subprocess.run([sys.executable, str(harness), "train", str(source), str(result), "--seed", "1"],
                          cwd=ROOT, capture_output=True, text=True)
    (run.folder / "train.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise SystemExit(f"the training run failed (exit {done.returncode}); see {run.folder}/train.log")
    return training_result(result)


def training_result(path):
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SystemExit(f"cannot read the training result {path}: {error}") from None
    missing = [key for key in ("codes", "rcode", "ccode", "cal_done", "cal_fail", "train_fail", "train_failures", "trace")
               if key not in table]
    if missing or not isinstance(table["codes"], dict) or set(table["codes"]) != set(NAMES):
        raise SystemExit(f"the training result {path} lacks {missing or 'the six codes'}")
    codes = {name: int(table["codes"][name]) for name in NAMES}
    if any(not 0 <= code <= 127 for code in codes.values()) or not 0 <= int(table["ccode"]) <= 31:
        raise SystemExit(f"the training result {path} holds a code out of range")
    if len(table["train_fail"]) != 6:
        raise SystemExit(f"the training result {path} has {len(table['train_fail'])} train_fail bits, not 6")
    return table, codes



# THE PHASE ROTATOR IN THE LANE'S CLOCK PATH

# The forwarded clock at the pins: ck0 rises mid-edge at whole nanoseconds, with the TX's even launches (START =
# 1 ns), ck180 is its complement. The rotator's code, not the pins, places the sampling clocks.
PIN_RISING = 0.0
ROTATOR_PD_RELEASE = 20e-9  # the lock run's pd falls here, the forwarded clock running from the start
ROTATOR_LOAD = "110f"  # behind each clkbuf in the rotator's runs: three slicers and the demux's flops (bench rotator)
ROTATOR_CHECK = 10e-9  # the lock run pauses every ten periods
ROTATOR_CHECKS = 60  # and gives up after 60 pauses (600 ns) without three quiet ones running
# vctrl moved less than this between pauses: quiet. About 0.6 ps of sampling instant a mV (the lane at ss). With 8 mV,
# bench rotator's test, the lock run at ss stopped at 50 ns while vctrl still slewed 6 mV every 10 ns, and the lane's
# sampling instant then moved 18 ps over its run (doc/failures/lane-rotator-lock-test.md)
ROTATOR_QUIET_V = 0.002
ROTATOR_QUIET = 3  # pauses running
ROTATOR_TAIL = 20e-9  # after them the run goes on 20 periods; vctrl is the mean of the last ten
ROTATOR_HELD = 8e-9  # a held run at one code from the locked vctrl; its delay is the mean over edges after 4.5 ns
BITS = ["p6", "p5", "p4", "p3", "p2", "p1", "p0"]


def pin_clocks(swing, rising=PIN_RISING):
    """The forwarded clock's two pins through 50 ohm, tanh edges as clock_source. Both start at the middle of ck0's
    first low half period, ck180 held high before it: with both pins low at the operating point the rotator's line
    has no solution at ff (dynamic gmin, true gmin and source stepping fail; doc/failures/lane-rotator-ff-operating-point.md)."""
    start = clock_start(rising)
    return "\n".join([
        clock_source("ck0s", swing, rising),
        clock_source("ck180s", swing, rising + lane.UI) + f" + {swing} * (time <= {start:.6g})",
        "rck0 ck0s ck0 50", "rck180 ck180s ck180 50"])


# pcode at the operating point is 0, the logic's reset value, and moves to the code placed at PCODE_AT, before the
# pins' first edge; the rotator registers it on its first output edge. Started at code 92 from the operating point
# (ss), the rotator's outputs never toggled (doc/failures/lane-rotator-start-code.md).
PCODE_AT = 0.2e-9


def pcode_sources(vdd, code):
    """p6..p0: code 0 at the operating point, the code from PCODE_AT on (a 50 ps edge)."""
    lines = []
    for bit, value in zip(BITS, lane.code_bits(code)):
        lines.append(f"v{bit} {bit} 0 pwl(0 0 {PCODE_AT:.4g} 0 {PCODE_AT + 50e-12:.4g} {vdd * value})" if value
                     else f"v{bit} {bit} 0 0")
    return lines


def rotator_deck(vdd, code, vctrl=None):
    """The rotator between the pins and two clkbufs with their slicer loads, the code held. With vctrl it starts
    locked there (.ic); without, pd is high from the operating point and falls at ROTATOR_PD_RELEASE."""
    if vctrl is None:
        pd = f"vpd pd 0 pwl(0 {vdd} {ROTATOR_PD_RELEASE:.4g} {vdd} {ROTATOR_PD_RELEASE + 50e-12:.4g} 0)"
        start = ""
    else:
        pd, start = "vpd pd 0 0", rotation.locked_ic("xrot", f"{vctrl:.6g}", vdd)
    return f"""vdd vdd 0 {vdd}
* FORWARDED CLOCK PINS
{pin_clocks(vdd)}
* THE CODE, one flip-flop input and 50 um of wire each
{chr(10).join(pcode_sources(vdd, code))}
{chr(10).join(f"c{bit} {bit} 0 5f" for bit in BITS)}
{pd}
xrot ck0 ck180 ck0r ck180r {' '.join(BITS)} pd vdd 0 rotator
xck0 ck0r ck0b vdd 0 clkbuf
xck180 ck180r ck180b vdd 0 clkbuf
cl0 ck0b 0 {ROTATOR_LOAD}
cl1 ck180b 0 {ROTATOR_LOAD}
{start}
.option klu"""


def sampling_delay(time, ck0b, vdd, after):
    """Mean delay (s) of ck0b's rising crossings after the given time from the pins' ck0 mid-edges, modulo 1 ns."""
    edges = lane.crossings(time, ck0b, vdd / 2)
    edges = edges[edges > after]
    if len(edges) < 2:
        raise SystemExit(f"the rotator gave {len(edges)} ck0b edges after {after * 1e9:.1f} ns")
    delays = (edges - PIN_RISING) % 1e-9
    # the mean taken around the first, so that delays on either side of a whole nanosecond are not split
    return float(delays[0] + np.mean([rotation.wrapped(d - delays[0], 1e-9) for d in delays])) % 1e-9


def rotator_lock(run):
    """The rotator in the lane's clock path at the corner, its loop locked from pd's release at code 0: (locked
    vctrl, delay of ck0b after the pins' ck0 at code 0). It prints that delay and ck0r's (the rotator's own
    output, before its clkbuf). It needs nothing of the other block runs, so the lane bench runs it beside them."""
    vdd = run.vdd
    body = f"""{rotator_deck(vdd, 0)}
.control
{rotation.pause_loop('xrot.vctrl', ROTATOR_CHECK, ROTATOR_CHECKS, ROTATOR_QUIET_V, ROTATOR_QUIET, ROTATOR_TAIL, '25p',
                     start=ROTATOR_PD_RELEASE)}
echo "rotator_quiet = $&quiet"
wrdata rotator_lock.txt v(xrot.vctrl) v(ck0b) v(ck180b) v(ck0r)
.endc"""
    text = run.simulate("rotator_lock", body, levels=False)
    if printed(text, "rotator_quiet") < ROTATOR_QUIET:
        raise SystemExit(f"the rotator's loop did not settle within {ROTATOR_CHECKS * ROTATOR_CHECK * 1e9:.0f} ns")
    time, columns = run.table("rotator_lock.txt", 4)
    tail = time > time[-1] - ROTATOR_TAIL / 2
    vctrl = float(np.mean(columns[tail, 0]))
    delay0 = sampling_delay(time, columns[:, 1], vdd, time[-1] - ROTATOR_TAIL / 2)
    figure("rotator_vctrl_v", vctrl, 4)
    figure("rotator_delay_code0_ps", 1e12 * delay0, 1)
    figure("rotator_ck0r_code0_ps", 1e12 * sampling_delay(time, columns[:, 3], vdd, time[-1] - ROTATOR_TAIL / 2), 1)
    return vctrl, delay0


def rotator_place(run, lock, target):
    """Held runs from the locked vctrl (lock: rotator_lock's result) that find the code whose ck0b crossing lies
    nearest target (seconds after a pin's ck0 mid-edge, modulo 1 ns): the first code from the delay at code 0 and
    the nominal step, a second where the first missed by more than half a step, the nearer kept. Returns {vctrl,
    pcode, delay, residual, delay_code0, held}."""
    vdd, (vctrl, delay0) = run.vdd, lock
    step = 1e-9 / rotation.CODES
    held = {}

    def held_run(code):
        run.simulate(f"rotator_code{code}", f"""{rotator_deck(vdd, code, vctrl)}
.control
tran {STEP:.6g} {ROTATOR_HELD:.6g} 0 {LANE_MAX_STEP:.6g}
wrdata rotator_code{code}.txt v(ck0b) v(ck180b)
.endc""", levels=False)
        t, wave = run.table(f"rotator_code{code}.txt", 2)
        held[code] = sampling_delay(t, wave[:, 0], vdd, 4.5e-9)
        return held[code]

    first = rotation.code_for(target, delay0, step, 1e-9)
    second = rotation.nearer_code(target, first, held_run(first), step, 1e-9)
    if second != first:
        held_run(second)
    pcode = min(held, key=lambda code: abs(rotation.wrapped(target - held[code], 1e-9)))
    result = {"vctrl": vctrl, "pcode": pcode, "delay": held[pcode], "delay_code0": delay0,
              "residual": rotation.wrapped(held[pcode] - target, 1e-9), "held": held}
    figure("pcode", pcode, 0)
    figure("rotator_held_residual_ps", 1e12 * result["residual"], 1)
    return result


# LANE DECK

def lane_deck(run, levels, stop, ccode, rcode, codes, rotator, record, clocks=True, ccode_drive=None, probes=()):
    """The corner's whole transistor deck: TX, coupling, channel, pads, the lane, clocks and codes.

    rotator: {"pcode", "vctrl"} from rotator_run: the code held, the loop filter started by .ic at its lock.
    With clocks off both clock pins stay at their start (ck0 low, ck180 high) and the dividers hold.
    ccode_drive: lines that drive c4..c0 in place of the constant ccode (a code step); probes: more vectors
    written after the usual ones.
    """
    vdd = run.vdd
    code_lines = sum((code_sources(vdd, name, code) for name, code in codes.items()), [])
    ccode_lines = [f"vc{bit} c{bit} 0 {vdd * ((ccode >> bit) & 1)}" for bit in range(5)]
    if ccode_drive is not None:
        ccode_lines = list(ccode_drive)
    rcode_lines = [f"vr{bit} r{bit} 0 {vdd * ((rcode >> bit) & 1)}" for bit in range(5)]
    thresholds = " ".join(f"{name}b{k}" for name in codes for k in range(6, -1, -1))
    data = " ".join(f"d{k}" for k in range(15, -1, -1))
    pcode_lines = pcode_sources(vdd, rotator["pcode"])
    swing = vdd if clocks else 0
    return f"""vdd vdd 0 {vdd}
* BENCH TRANSMITTER: 50 ohm per side, 200 fF pads, board coupling
{transmitter(levels, START)}
* FORWARDED CLOCK PINS: 1 GHz through 50 ohm, 50 ps edges (10-90 %), ck0 rising mid-edge at whole nanoseconds;
* the rotator's code places the sampling clocks
{pin_clocks(swing)}
* CONTROLS AND CODES
vpd pd 0 0
vrst rst 0 {vdd}
vchg chg 0 0
vcmpclk cmpclk 0 0
{chr(10).join(ccode_lines + rcode_lines + pcode_lines + code_lines)}
xrx padp padn ck0 ck180 pd rst chg cmpclk c4 c3 c2 c1 c0 r4 r3 r2 r1 r0 {' '.join(BITS)}
+ {thresholds}
+ cmp ok {data} clk250 vdd 0 whipcord_rx
* KLU: faster on this deck, same time points; device bypass stays off, because with it the bias block's
* pnp operating point fails at ff, -40 C
* itl1: the bias block's operating point needs more than 100 Newton steps; with fewer, gmin stepping fails
* and leaves the block unstarted
* rshunt: 1 Tohm from every node to ground (1.9 pA at vdd). With the rotator in, the operating point at ff failed
* dynamic gmin, true gmin and source stepping without it and converged by true gmin stepping with it
* (doc/failures/lane-rotator-ff-operating-point.md)
.option klu itl1=1000 rshunt=1e12
* the rotator starts locked (rotator_run): its loop filter at its lock, its loss-of-clock detector satisfied
{rotation.locked_ic("xrx.xrot", f'{rotator["vctrl"]:.6g}', vdd)}
.control
tran {STEP:.6g} {stop:.6g} 0 {LANE_MAX_STEP:.6g}
wrdata {record} v(xrx.outp)-v(xrx.outn) v(xrx.ck0b) v(xrx.ck180b) v(ck0) i(vdd) v(clk250) {' '.join(f'v(d{k})' for k in range(15, -1, -1))} v(xrx.ibctle){''.join(f' {probe}' for probe in probes)}
.endc"""
