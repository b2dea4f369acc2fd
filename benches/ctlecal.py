"""The CTLE zero after calibration at one corner. Bias and replica on transistors run with the calibration RTL
(rtl/cal.sv, wrapped in benches/cal_cosim.sv) in Icarus through ngspice's d_cosim until cal_done; then the
CTLE's ac response at the code the logic set, at the code that balances at tt, and at the replica's own balance
code is fitted for its zero (whipcord/fit.py).

Under signoff it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST (cells term, bias, ctle, replica); by hand,
`python3 benches/ctlecal.py --corner ss --temp -40` builds both from the kit and build/netlist.
Exits non-zero when a simulation fails or neither cal_done nor cal_fail rises. cal_fail is printed as a figure with
a row of its own; after a failed calibration the zero is measured at the ccode that the logic holds.

With --startup (bench `startup`, design review DR-6) the bias block is held powered down through the operating
point and released 10 ns into the run, so that the logic leaves reset (22 ns) while the bias block is still
starting and its currents are near zero. The run prints when bias ok rose, when the first charge period began,
and how many decisions began before ok, then the zero at the code the logic set.

With --rst-skew NS (design review R6-5) the calibration runs a second time with the rst line reaching its bridge
NS later than the other logic outputs (NS > 0), or every other output NS later than rst (NS < 0, rst early), and the
run prints that run's ccode, balance and zero beside the first, with the change of Vc at the search's first code.
Every run prints its CPU time (cpu_s: this process and its finished children, ngspice with Icarus inside it).
--step-max NS sets the calibration run's largest time step (default STEP_MAX), to compare a run against another step.
"""

import argparse
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from whipcord.fit import fit, read  # noqa: E402
from whipcord.ngspice import Bench  # noqa: E402

CELLS = ["term", "bias", "ctle", "replica"]
# the six DAC currents into diodes like the DACs' own inputs
DAC_LOADS = "\n".join(f"xl{k} ibd{k} ibd{k} 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1" for k in range(6))
# Lower code of the replica's dither pair at tt, 27 C (bench lane at tt on the extracted CTLE: ccode 15): the untrimmed part's code
UNTRIMMED_CODE = 15
CLOCK = 8e-9  # clk125 period
FRAME = 16 * CLOCK  # one decision of rtl/cal.sv
# The calibration run's largest time step. Each rising clock edge ends a step (EDGE_BREAK), so that no step is cut
# back across an edge at which Icarus has run (a time reversal in the shim; failure notes on the time reversal and
# on the edge breakpoints); the step is then bound by the truncation error around the logic's edges and by 2 ns in
# the idle clocks. 2 ns gave the same decisions, codes and printed figures as 0.2 ns (and 1 ns) at tt -40 C.
STEP_MAX = 2e-9
EDGE_BREAK = 20e-12  # the calibration run's breakpoints, this long after the clock's edges
STOP = 70e-6  # past the RTL's time-out of 512 decisions, so that cal_done or cal_fail ends every run
SOURCE_OHMS = 50  # logic outputs and bench sources
EDGE = 50e-12
PD_RELEASE = 10e-9  # --startup: the bias block's pd falls here, before rst_n rises at 22 ns
# dout[14:0] of benches/cal_cosim.sv, most significant bit first, as d_cosim takes a vector
OUTPUTS = ["fail", "done", "c4", "c3", "c2", "c1", "c0", "r4", "r3", "r2", "r1", "r0", "cmpclk", "chg", "rst"]
RECORD = ["vc", "vr", "cmp", "chg", "cmpclk", "r4", "r3", "r2", "r1", "r0", "ok"]
PROBES = {"vc": "v(xrep.vc)", "vr": "v(xrep.vr)"}


class Run(Bench):
    """One corner's run folder, model header and cell netlist."""

    def __init__(self, args):
        super().__init__("ctlecal", CELLS, args.corner, args.temp, args.vdd, args.passives, args.dir)

    def simulate(self, name, body):
        return super().simulate(name, body, title=f"* whipcord-rx ctlecal: {name}")


def compile_logic(folder):
    sources = [ROOT / "benches/cal_cosim.sv", ROOT / "rtl/cal.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "cal.vvp"), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode:
        raise SystemExit(f"iverilog failed on the calibration RTL: {done.stderr.strip()[-500:]}")


def pd_source(vdd, startup):
    """The bias block's power-down input: low throughout, or (startup) high through the operating point and
    released at PD_RELEASE with a real edge, so that the bias block starts while the logic leaves reset."""
    if not startup:
        return "vpds pds 0 0"
    return f"vpds pds 0 pwl(0 {vdd} {PD_RELEASE} {vdd} {PD_RELEASE + EDGE} 0)"


def first_rise(time, values, level):
    """The first upward crossing of level, or None where the trace never rises through it."""
    rises = crossings(time, values, level, True)
    return float(rises[0]) if len(rises) else None


def start_figures(path, vdd):
    """(ok rise, first chg rise, chg periods begun before ok) from the record of a --startup run."""
    time, column = read_record(path)
    ok, chg = column["ok"], column["chg"]
    ok_rise = first_rise(time, ok, vdd / 2)
    if ok_rise is None:
        raise SystemExit("bias ok never rose in the start-up run")
    chg_rises = crossings(time, chg, vdd / 2, True)
    if not len(chg_rises):
        raise SystemExit("the start-up run holds no charge period")
    return ok_rise, float(chg_rises[0]), int(np.sum(chg_rises < ok_rise))


def probe(name):
    return PROBES.get(name, f"v({name})")


def skew_lines(skew_ns):
    """The delay lines of a skewed run (design review R6-5: the outputs of one clock edge reach the replica at
    different times): rst behind a buffer of skew_ns on both edges (skew_ns > 0), or every other output behind a
    buffer of -skew_ns (skew_ns < 0), or none. Returns (deck lines, {output: the net its bridge takes})."""
    if not skew_ns:
        return "", {name: f"d{name}" for name in OUTPUTS}
    late = ["rst"] if skew_ns > 0 else [name for name in OUTPUTS if name != "rst"]
    delay = abs(skew_ns)
    side = "rst reaches its bridge" if skew_ns > 0 else "every other output reaches its bridge"
    lines = [f"* {side} {delay:g} ns after {'the other logic outputs' if skew_ns > 0 else 'rst'}"]
    lines += [f"a{name}delay d{name} d{name}late skew_delay" for name in late]
    lines.append(f".model skew_delay d_buffer rise_delay={delay:g}n fall_delay={delay:g}n input_load=0")
    return "\n".join(lines), {name: f"d{name}late" if name in late else f"d{name}" for name in OUTPUTS}


def calibration_deck(vdd, startup=False, rst_skew_ns=0.0, record="record", step_max=None):
    step_max = STEP_MAX if step_max is None else step_max
    outputs = " ".join(f"d{name}" for name in OUTPUTS)
    delays, nets = skew_lines(rst_skew_ns)
    bridged = " ".join(nets[name] for name in OUTPUTS)
    analog = " ".join(f"{name}s" for name in OUTPUTS)
    # every logic output reaches its load through the gate's source impedance
    series = "\n".join(f"r{name} {name}s {name} {SOURCE_OHMS}" for name in OUTPUTS)
    probes = " ".join(probe(name) for name in RECORD)
    return f"""* BIAS AND REPLICA
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
{pd_source(vdd, startup)}
rpd pds pd 1k
xbias pd ok ibctle ibd0 ibd1 ibd2 ibd3 ibd4 ibd5 ibcal vdd 0 bias
* the other bias outputs into their consumers' diodes
xlctle ibctle ibctle 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=2
{DAC_LOADS}
* bias line to the replica, about 200 um
cwibcal ibcal 0 20f
xrep r4 r3 r2 r1 r0 rst chg cmpclk cmp ibcal vddr 0 replica
* cmp and ok each drive one flip-flop input and 20 um of wire
ccmp cmp 0 5f
cok ok 0 5f

* CLOCK AND RESET FROM THE BENCH: 125 MHz rising at 8k ns, rst_n low from 1 to 22 ns
* The logic's clock stays a digital source: it reaches no analog node, and analog edges would cost a third of the run.
aclk clock_control dclk clock
vclock clock_control 0 1
.model clock d_osc cntl_array=[0 2] freq_array=[{1 / CLOCK:.6g} {1 / CLOCK:.6g}] duty_cycle=0.5 init_phase=180
+ rise_delay=1p fall_delay=1p
* BREAKPOINTS AFTER THE CLOCK'S RISING EDGES: every analog step that holds a rising clk125 edge ends 20 ps after
* it, within d_cosim's 100 ps delay, so that the logic's outputs of that edge go out at once; a longer step is cut
* back to the edge by d_cosim and, when that shorter step is rejected in turn, asks Icarus for an earlier time
* (a time reversal in the shim). A sawtooth repeated from its first corner has its corners 20 ps after every edge
* (a pulse source sets its breakpoints in its first period only); its node reaches nothing.
vedges edges 0 pwl(0 0 {EDGE_BREAK:.6g} 0 {CLOCK + EDGE_BREAK:.6g} 1) r={EDGE_BREAK:.6g}
redges edges 0 1meg
vrstns rstns 0 pwl(0 {vdd} 1n {vdd} {1e-9 + EDGE} 0 22n 0 {22e-9 + EDGE} {vdd})
rrstn rstns rstn {SOURCE_OHMS}
crstn rstn 0 5f

* CALIBRATION RTL: din[3:0] = {{cmp, bias_ok, rst_n, clk}}, dout[14:0] as benches/cal_cosim.sv packs it
aadc [cmp ok rstn] [dcmp dok drstn] bridge_in
.model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
acal [dcmp dok drstn dclk] [{outputs}] logic
* clock to output of the logic's flip-flops
.model logic d_cosim simulation="ivlng" sim_args=["cal.vvp"] delay=100p
{delays}
adac [{bridged}] [{analog}] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise={EDGE} t_fall={EDGE}
{series}
* the ccode and status lines: one flip-flop input each
cc4 c4 0 5f
cc3 c3 0 5f
cc2 c2 0 5f
cc1 c1 0 5f
cc0 c0 0 5f
cdone done 0 5f
cfail fail 0 5f

* gear: trapezoidal integration rings on the replica's switched current nodes; KLU: a third less time than sparse
.option method=gear klu
.control
set wr_singlescale
set wr_vecnames
stop when v(done) > {0.95 * vdd}
stop when v(fail) > {0.95 * vdd}
* steps of STEP_MAX at most, each rising clock edge ending one (see the bench's source)
tran {step_max * 1e9:g}n {STOP}
rusage all
let tend = time[length(time) - 1]
let tfrom = tend - 4 * {FRAME}
meas tran replica_i avg i(vddr) from=$&tfrom to=$&tend
let replica_current_ua = -replica_i * 1e6
echo replica_current_ua = $&replica_current_ua
echo end_us = $&tend
let last = length(time) - 1
let done_v = v(done)[last]
let fail_v = v(fail)[last]
let c4_v = v(c4)[last]
let c3_v = v(c3)[last]
let c2_v = v(c2)[last]
let c1_v = v(c1)[last]
let c0_v = v(c0)[last]
echo done_v = $&done_v
echo fail_v = $&fail_v
echo ccode_bits_v = $&c4_v $&c3_v $&c2_v $&c1_v $&c0_v
wrdata {record} {probes}
.endc"""


def cpu_seconds():
    """CPU time of this process and of its finished children (ngspice with Icarus inside it, iverilog), user and
    system."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def printed(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return [float(word) for word in words[2:]]
    raise SystemExit(f"the simulation printed no {name}")


def bits(volts, vdd):
    """Logic levels of bridge outputs, most significant first; a level between the rails is refused."""
    levels = []
    for value in volts:
        if value > 0.8 * vdd:
            levels.append(1)
        elif value < 0.2 * vdd:
            levels.append(0)
        else:
            raise SystemExit(f"a logic output sits at {value:.3f} V, neither 0 nor 1")
    return levels


def code(levels):
    return int("".join(map(str, levels)), 2)


def crossings(time, values, level, rising):
    """Times where values cross level upwards (rising) or downwards, interpolated between points."""
    above = values > level
    index = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def read_record(path):
    """(time, {name: column}) of a run's record as wrdata wrote it, with RECORD's columns in order; a missing,
    short or garbled file fails."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"cannot read {path}: {error}") from None
    if names != ["time"] + [probe(name) for name in RECORD]:
        raise SystemExit(f"{path}: columns {names}, not time and {RECORD}")
    if data.ndim != 2 or data.shape[1] != 1 + len(RECORD) or len(data) < 100 or not np.isfinite(data).all():
        raise SystemExit(f"{path}: {data.shape} is not {1 + len(RECORD)} columns of a run")
    # ngspice writes a breakpoint's time twice; keep the later point of each pair
    data = data[np.append(np.diff(data[:, 0]) > 0, True)]
    return data[:, 0], {name: data[:, 1 + index] for index, name in enumerate(RECORD)}


def decisions(path, vdd):
    """Each comparator decision of the run: (rcode, chg periods, Vc, Vr, cmp). Vc, Vr and rcode are read
    0.5 ns before cmpclk rises, cmp 0.5 ns before it falls; chg periods count chg's high time in the frame."""
    time, column = read_record(path)
    level = vdd / 2
    rises = crossings(time, column["cmpclk"], level, True)
    falls = crossings(time, column["cmpclk"], level, False)
    chg_up = crossings(time, column["chg"], level, True)
    chg_down = crossings(time, column["chg"], level, False)
    result = []
    for rise in rises:
        fall = falls[falls > rise]
        if not len(fall):
            break
        before = rise - 0.5e-9
        high = sum(max(0.0, min(down, rise) - max(up, rise - FRAME)) for up, down in zip(chg_up, chg_down))
        rcode = code(bits([np.interp(before, time, column[f"r{k}"]) for k in range(4, -1, -1)], vdd))
        cmp = bits([np.interp(fall[0] - 0.5e-9, time, column["cmp"])], vdd)[0]
        result.append((rcode, round(high / CLOCK), float(np.interp(before, time, column["vc"])),
                       float(np.interp(before, time, column["vr"])), cmp))
    return result


def balance(normal):
    """The replica's own balance from its decisions at adjacent codes: the fractional code where Vc = Vr,
    with 1/Vc linear in C1 and so in the code. Returns (fraction, lower code, Vc at it, Vr)."""
    codes = sorted({rcode for rcode, *_ in normal})
    pairs = [(low, low + 1) for low in codes if low + 1 in codes]
    if not pairs:
        raise SystemExit(f"the replica decided at codes {codes} only: no adjacent pair brackets its balance")
    low, high = pairs[-1]
    inverse = {c: np.mean([1 / vc for rcode, vc, vr, _ in normal if rcode == c]) for c in (low, high)}
    vr = float(np.mean([vr for rcode, vc, vr, _ in normal if rcode in (low, high)]))
    fraction = low + (1 / vr - inverse[low]) / (inverse[high] - inverse[low])
    return fraction, low, 1 / inverse[low], vr


def recent_balance(normal, last=8):
    """The balance from the last decisions: the last 8, or as many more (16, 32, ...) as it takes for two adjacent
    codes to appear, since a tracking window that holds its code can leave the last 8 at one code."""
    count = last
    while count < len(normal):
        codes = {rcode for rcode, *_ in normal[-count:]}
        if any(code + 1 in codes for code in codes):
            break
        count *= 2
    return balance(normal[-count:])


def ac_deck(vdd, codes):
    lines = []
    for index, value in enumerate(codes):
        sets = "\n".join(f"alter vc{bit} dc = {vdd * ((value >> bit) & 1)}" for bit in range(5))
        lines.append(f"{sets}\nac dec 40 1e6 2e10\nlet h = (v(outp)-v(outn))/(v(inp)-v(inn))\nwrdata ac_{index} h\n"
                     f"let hdb = db(h)\nlet g0 = hdb[0]\nmeas ac g1 find hdb at=1e9\necho peak_{index} = $&g1 $&g0\ndestroy")
    return f"""* TERM, BIAS AND CTLE: ideal differential source of 50 Ohm a side, common mode following vcm
vdd vdd 0 {vdd}
ecm cm 0 vcm 0 1
vd d 0 dc 0 ac 1
ep ap cm d 0 0.5
en an cm d 0 -0.5
rp ap inp 50
rn an inn 50
xterm inp inn vcm vdd 0 term
vpd pd 0 0
xbias pd ok ibctle ibd0 ibd1 ibd2 ibd3 ibd4 ibd5 ibcal vdd 0 bias
{DAC_LOADS}
xlcal ibcal ibcal 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=13 m=13
cwibctle ibctle 0 20f
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
xctle inp inn outp outn c4 c3 c2 c1 c0 ibctle vdd 0 ctle
* six slicer inputs at 15 fF a side
clp outp 0 90f
cln outn 0 90f
* the CTLE's outputs to the six slicers' inputs, about 150 um of met2: 30 fF a side (estimate), as in whipcord_rx
cwctlep outp 0 30f
cwctlen outn 0 30f
.control
op
{chr(10).join(lines)}
.endc"""


def zero(folder, index):
    try:
        return fit(*read(folder / f"ac_{index}"))["zero_hz"] / 1e6
    except (OSError, ValueError) as error:
        raise SystemExit(f"no zero from ac_{index}: {error}") from None


def calibrate(run, startup, rst_skew_ns=0.0, name="calibration", record="record", step_max=None):
    """One calibration run until cal_done or cal_fail: its flags, codes, decisions and figures."""
    text = run.simulate(name, calibration_deck(run.vdd, startup, rst_skew_ns, record, step_max))
    done, fail = bits(printed(text, "done_v") + printed(text, "fail_v"), run.vdd)
    end_us = printed(text, "end_us")[0] * 1e6
    if not done and not fail:
        raise SystemExit(f"{name}: neither cal_done nor cal_fail rose (run ended at {end_us:.2f} us)")
    rows = decisions(run.folder / record, run.vdd)
    normal = [(rcode, vc, vr, cmp) for rcode, periods, vc, vr, cmp in rows if periods == 1]
    checks = [(periods, cmp) for rcode, periods, vc, vr, cmp in rows if periods != 1]
    if not normal:
        raise SystemExit(f"{name}: no decision after one charge period")
    return {"done": done, "cal_fail": fail, "cal_time_us": round(end_us, 3), "decisions": len(normal),
            "known_answers": len(checks), "known_answers_wrong": sum(cmp != (periods == 2) for periods, cmp in checks),
            "rcode": normal[-1][0], "ccode": code(bits(printed(text, "ccode_bits_v"), run.vdd)), "normal": normal,
            "replica_current_ua": printed(text, "replica_current_ua")[0]}


def first_code_shift(normal, other):
    """Vc of the second run against the first's at the first code both decided at (the search starts at the same
    code), in per cent: the charge lost or gained, which moves the calibrated zero by as much."""
    codes = [rcode for rcode, *_ in normal]
    common = [rcode for rcode in codes if rcode in {c for c, *_ in other}]
    if not common:
        raise SystemExit("the two calibrations share no code")
    first = common[0]
    vc = np.mean([vc for rcode, vc, _, _ in normal if rcode == first])
    vc_other = np.mean([vc for rcode, vc, _, _ in other if rcode == first])
    return 100 * (vc_other / vc - 1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--passives", choices=("high", "low"), help="cross the corner's transistors with these passives")
    parser.add_argument("--dir", help="run folder (default build/run/ctlecal-CORNER)")
    parser.add_argument("--startup", action="store_true",
                        help="release rst_n while the bias block starts (design review DR-6)")
    parser.add_argument("--rst-skew", type=float, default=0.0, metavar="NS",
                        help="calibrate again with rst NS late against the other logic outputs (NS < 0: "
                             "the others -NS late against rst), and compare the zeros (design review R6-5)")
    parser.add_argument("--step-max", type=float, metavar="NS",
                        help="the calibration run's largest time step (default STEP_MAX), to compare against")
    args = parser.parse_args()
    step_max = None if args.step_max is None else args.step_max * 1e-9
    run = Run(args)
    compile_logic(run.folder)

    # CALIBRATION: the loop runs until cal_done or cal_fail rises
    result = calibrate(run, args.startup, step_max=step_max)
    print(f"calibration_cpu_s = {cpu_seconds():.1f}")
    for name in ("cal_fail", "cal_time_us", "decisions", "known_answers", "known_answers_wrong", "rcode", "ccode"):
        print(f"{name} = {result[name]}")
    done, ccode, normal = result["done"], result["ccode"], result["normal"]
    # a failed calibration holds ccode: the zero is then measured at that code, and cal_fail fails its own row
    codes = [ccode, UNTRIMMED_CODE]
    if done:
        fraction, replica_code, vc, vr = recent_balance(normal)
        print(f"replica_code = {replica_code}")
        print(f"replica_balance = {fraction:.3f}")
        print(f"vc_mv = {vc * 1e3:.1f}")
        print(f"vr_mv = {vr * 1e3:.1f}")
        codes.append(replica_code)
    else:
        print(f"cal_fail rose at {result['cal_time_us']:.2f} us with rcode {result['rcode']}: no balance; "
              f"the zero is measured at the ccode that the logic holds", file=sys.stderr)
    print(f"replica_current_ua = {result['replica_current_ua']:.1f}")
    if args.startup:
        ok_rise, first_chg, early = start_figures(run.folder / "record", run.vdd)
        print(f"ok_rise_ns = {ok_rise * 1e9:.1f}")
        print(f"first_chg_ns = {first_chg * 1e9:.1f}")
        print(f"early_decisions = {early}")
    late = None
    if args.rst_skew:
        # the same calibration with rst reaching the replica later (skew > 0) or earlier (skew < 0) than the
        # other outputs (design review R6-5)
        side = "rst_late" if args.rst_skew > 0 else "rst_early"
        late = calibrate(run, args.startup, args.rst_skew, f"calibration_{side}", f"record_{side}", step_max)
        if not late["done"]:
            raise SystemExit(f"the calibration with rst skewed {args.rst_skew} ns did not finish "
                             f"(cal_fail {late['cal_fail']})")
        print(f"ccode_{side} = {late['ccode']}")
        print(f"replica_balance_{side} = {recent_balance(late['normal'])[0]:.3f}")
        print(f"vc_first_code_shift_pct = {first_code_shift(normal, late['normal']):.2f}")
        codes.append(late["ccode"])

    # CTLE ZERO at the logic's code, the untrimmed code and the replica's own code, each code simulated once
    distinct = list(dict.fromkeys(codes))
    text = run.simulate("ctle_ac", ac_deck(run.vdd, distinct))
    zeros = [zero(run.folder, distinct.index(value)) for value in codes]
    peak, gain = printed(text, "peak_0")
    print(f"zero_mhz = {zeros[0]:.2f}")
    print(f"zero_untrimmed_mhz = {zeros[1]:.2f}")
    if done:
        print(f"zero_replica_code_mhz = {zeros[2]:.2f}")
    if late is not None:
        print(f"zero_{side}_mhz = {zeros[-1]:.2f}")
        print(f"zero_{side}_shift_pct = {100 * (zeros[-1] / zeros[0] - 1):.2f}")
    print(f"peaking_db = {peak - gain:.2f}")
    print(f"dc_gain_db = {gain:.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
