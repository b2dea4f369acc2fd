"""Slicer and threshold DAC under mismatch: the logic's threshold search run on the transistor slicers and DACs.

One ngspice session a mismatch sample. First circuit: the CTLE at rest at its middle code, for its output impedance
and common mode, and one threshold DAC alone, for its reference node's time constant (ac). Second circuit: one phase's
three slicers and DACs, the bias block and the clock buffer, driven through that output impedance (R || C a side to
the CTLE's common mode) by a current that sets the PAM4 level at the slicer inputs.

The search is the training logic's step 4 (architecture, "Training and alignment"): t1 swept with t0 and t2 held at
64, then t2 with t0 held at 0 and t1 at its new code, then t0 with t2 held at 127. Each code near a predicted window
edge is decided by simulation: after an operating point at the codes, one clock on the far cloud edge on the other
side (every slicer decides the other way), then one clock on the cloud edge under test; msb (t1) or lsb (t0, t2) is
read from the Gray decoder and compared with the reference symbol's bit, as the logic counts errors. The code is set
midway between the two edges; the threshold at the three chosen codes is then measured (flip points) against the
ideal midpoints of the eyes. The outer levels are the plan's 240 mV; the far edges of t2 and t0 are also found with
them 10 % high, where a window reaching code 127 or 0 is the DAC's reach running out.

Cost: a decision is an operating point and 1.87 ns of transient, a flip point a few clock edges of one
transient; the walk over each edge starts at the code nearest the predicted crossing, so that a prediction within
half a code of the truth costs two decisions, and each probe aims just past the expected flip so that two probes
bracket it.

By hand `python3 benches/slicer.py --corner tt --seed 3` (mismatch on; WHIPCORD_DRAWN=ctle for the extracted CTLE);
under signoff it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, one mismatch sample a run.
"""

import argparse
import atexit
import itertools
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from whipcord import slicer as measure  # noqa: E402

CELLS = ["term", "bias", "ctle", "clkbuf", "slicer", "thdac", "gray"]
LEVEL = ROOT / "spice/slicer_phase.spice"
ROLES = ("t0", "t1", "t2")
ORDER = ("t1", "t2", "t0")  # the logic's sweeps
OUTER = 0.240            # outer level at the slicer inputs, V (the plan's; the lane measures 223 to 246 mV)
HIGH = 1.1               # outer levels 10 % high, for the far edges' reach
REF_GAIN = 1.25          # reference pair against signal pair, by design
STEP = 0.004             # DAC step, V
REACH_SHARE = 0.9        # the DAC voltage a far edge may need, as a share of the reach
OTHER_PHASE_LOAD = 3 * 7.9e-15   # the other phase's slicers, reset input capacitance at tt (estimate)
FIRST_EDGE = 0.1e-9      # clock source's first rising edge; one period of 1 ns
SWITCH = 0.5e-9          # the input moves from the previous symbol to the test symbol this long after an edge
READ = 0.6e-9            # msb and lsb are read this long after the test edge: slicer and Gray take 0.5 ns at ss for
                         # 10 mV (bench demux); the demux captures 0.65 ns or more after the edge
SETTLE = 0.35e-9         # after a probe's edge: the latch differential is read and the next input set
FALL = 0.4               # common-mode fall of the latch at which its differential is read, V
LINEAR = 0.35            # |differential| below which it is taken as linear in the input, V
NOMINAL_GAIN = -8.0      # differential per input volt before any slicer's is measured (-7 to -15 measured at tt)
AIM_PAST = 0.0005        # a probe aims this far past the expected flip, so that the next bracket is narrow
MAX_PROBES = 8           # per slicer and code set, for a flip point
MAX_DECISIONS = 12       # per window edge (a prediction 12 codes off needs 9)
Z_LOW, Z_HIGH = 1e7, 1e9       # frequencies of the CTLE's output resistance and capacitance
TAU_LOW, TAU_HIGH = 1e3, 1e8   # the same for the DAC's reference node
# Every operating point of these decks fails ngspice's direct Newton iteration (100 iterations lost; the bias block
# alone fails it) and is found by gmin stepping, so go straight to that; gmin steps of a factor 3 in place of 10 took
# a third fewer iterations at ff and no more at tt. Both change the route to the operating point, not the point.
OPTIONS = ".option klu noopiter gminfactor=3"


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# NGSPICE SESSION

class Session:
    """One interactive ngspice (pipe mode); every command is checked for errors."""

    def __init__(self, deck, folder, name):
        self.folder = folder
        (folder / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
                                           f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
        (folder / f"{name}.sp").write_text(deck)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
        self.log = open(folder / "slicer.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder, env=environment, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        atexit.register(self.close)
        self.marks = itertools.count()
        self.command("echo ready")

    def load(self, deck, name):
        """A second circuit in the same session; it becomes the current one."""
        (self.folder / f"{name}.sp").write_text(deck)
        self.command(f"source {name}.sp")

    def command(self, text, paused=False, measuring=False):
        """Send commands; return their output. A stop condition's pause is allowed only when paused is set,
        and a measurement that finds nothing only when measuring is set."""
        mark = f"@@{next(self.marks)}@@"
        self.process.stdin.write(text.strip() + f"\necho {mark}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SystemExit(f"ngspice ended; see {self.folder}/slicer.log")
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        output = "".join(lines)
        lower = output.lower()
        stopped = paused and "condition met" in lower and "simulation interrupted" in lower
        for line in lines:
            word = line.strip().lower()
            if measuring and ("measure" in word or "out of interval" in word):
                continue
            if (word.startswith(("error", "fatal")) or "aborted" in word or "timestep too small" in word
                    or "source stepping failed" in word or (word.startswith("doanalyses") and not stopped)):
                raise SystemExit(f"ngspice failed: {line.strip()}; see {self.folder}/slicer.log")
        return output

    def value(self, expression):
        for line in self.command(f"print {expression}").splitlines():
            words = line.split("=")
            if len(words) == 2 and not line.startswith("ngspice"):
                number = float(words[1].split()[0].rstrip(","))
                if not math.isfinite(number):
                    raise SystemExit(f"{expression} is not finite")
                return number
        raise SystemExit(f"ngspice printed no value for {expression}")

    def measure(self, text):
        """One meas statement; its value, or None if the measurement found nothing."""
        name = text.split()[0]
        output = self.command(f"meas tran {text}", measuring=True)
        if "failed" in output.lower() or "out of interval" in output.lower():
            return None
        return self.value(name)

    def cpu(self):
        """CPU seconds of the running ngspice so far (Linux /proc), for the bench's progress lines."""
        fields = (Path("/proc") / str(self.process.pid) / "stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(10)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        if not self.log.closed:
            self.log.close()


# DECKS

BIAS = ["vdd vdd 0 {vdd}", "vpd pd 0 0",
        "xbias pd ok ibctle ibd0 ibd1 ibd2 ibd3 ibd4 ibd5 ibcal vdd 0 bias",
        "* the replica's and the other phase's bias inputs",
        "xlcal ibcal ibcal 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1",
        "xl3 ibd3 ibd3 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 m=27",
        "xl4 ibd4 ibd4 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 m=27",
        "xl5 ibd5 ibd5 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 m=27"]


def impedance_deck(includes):
    """The CTLE at rest at its middle code with its input terminated, and one DAC alone at code 64 (its own bias
    output), each with an ac current source at its output."""
    return "\n".join([
        "* whipcord-rx slicer bench: the CTLE's output impedance and the DAC's reference node", *includes,
        OPTIONS, *BIAS,
        "xl1 ibd1 ibd1 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 m=27",
        "xl2 ibd2 ibd2 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 m=27",
        "xterm padp padn vcm vdd 0 term",
        "vc4 c4 0 0", "vc3 c3 0 {vdd}", "vc2 c2 0 {vdd}", "vc1 c1 0 {vdd}", "vc0 c0 0 {vdd}",
        "xctle padp padn outp outn c4 c3 c2 c1 c0 ibctle vdd 0 ctle",
        "iz outn outp dc 0 ac 1",
        "vhi hi 0 {vdd}", "vlo lo 0 0",
        "xdac hi lo lo lo lo lo lo rzp rzn ibd0 vdd 0 thdac",
        "* the reference line and one slicer's reference gate (estimate, 8 fF)",
        "crzp rzp 0 11f", "crzn rzn 0 11f",
        "* both ac sources run at once: the two circuits share only the bias block's separate outputs and vdd",
        "izr 0 rzp dc 0 ac 1"]) + "\n.end\n"


def bit_sources(role):
    lines = [f"vc{role} c{role} 0 dc 0"]
    for bit in range(7):
        lines.append(f"b{role}b{bit} {role}b{bit} 0 v = {{vdd}} * (floor((v(c{role}) + 0.5) / {2 ** bit})"
                     f" - 2 * floor((v(c{role}) + 0.5) / {2 ** (bit + 1)}))")
    return lines


def phase_deck(includes, side_r, side_c, common):
    bits = lambda role: " ".join(f"{role}b{bit}" for bit in range(6, -1, -1))
    lines = ["* whipcord-rx slicer bench: one phase's slicers and DACs on the CTLE's output impedance", *includes,
             f".include {LEVEL}", OPTIONS, *BIAS,
             "* the CTLE's tail mirror input, as its load on the bias block",
             "xlctle ibctle ibctle 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5",
             "* the CTLE at rest, as its output impedance measured in this run's first circuit: R || C a side",
             f"rop outp vo {side_r:.6g}", f"ron outn vo {side_r:.6g}",
             f"cop outp 0 {side_c:.6g}", f"con outn 0 {side_c:.6g}", f"vvo vo 0 {common:.6g}",
             "* the signal: a differential current into the CTLE outputs; its level is lp before the switch and lt",
             "* after it, in volts at the node (the current is the level over the differential resistance)",
             "vlp lp 0 dc 0", "vlt lt 0 dc 0",
             f"vsw sw 0 pwl(0 0 {FIRST_EDGE + SWITCH:.6g} 0 {FIRST_EDGE + SWITCH + 20e-12:.6g} 1)",
             f"binj outn outp i = (v(lp) + (v(lt) - v(lp)) * v(sw)) / {2 * side_r:.6g}",
             "* CTLE outputs to the six slicers' inputs in two groups, about 150 um of met2: 30 fF a side (estimate)",
             "Cwctlep outp 0 30f", "Cwctlen outn 0 30f",
             "* the other phase's slicers in reset",
             f"cph1p outp 0 {OTHER_PHASE_LOAD:.3g}", f"cph1n outn 0 {OTHER_PHASE_LOAD:.3g}",
             "* clock: 1 GHz, 50 ps edges, 50 Ohm, through the clock buffer",
             f"vck cks 0 pulse(0 {{vdd}} {FIRST_EDGE:.4g} 50p 50p 450p 1n)", "rck cks ck 50",
             "xck ck ckb vdd 0 clkbuf",
             "* demux flop inputs and the divider's clock load",
             "cckb ckb 0 30f"]
    for role in ROLES:
        lines += bit_sources(role)
    lines += [f"xph outp outn ckb {bits('t0')} {bits('t1')} {bits('t2')} ibd0 ibd1 ibd2 msb lsb vdd 0 slicer_phase",
              "cmsb msb 0 10f", "clsb lsb 0 10f"]
    lines += [f".nodeset v(xph.q{index})=0 v(xph.q{index}b)={{vdd}}" for index in range(3)]
    return "\n".join(lines) + "\n.end\n"


def includes(args):
    """Model and cell includes, run folder and vdd: signoff's when it runs the bench, else built here."""
    if "SIGNOFF_HEADER" in os.environ:
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        text = netlist.read_text().lower()
        missing = [cell for cell in CELLS if f".subckt {cell} " not in text]
        if missing:
            raise SystemExit(f"bench slicer needs cells {', '.join(missing)} in its cell list")
        folder = Path(os.environ["SIGNOFF_DIR"])
        return ([f".include {os.environ['SIGNOFF_HEADER']}", f".include {netlist}"], folder,
                float(os.environ["SIGNOFF_VDD"]), os.environ.get("SIGNOFF_CORNER", "?"))
    from whipcord.header import CORNERS, header
    from whipcord.ngspice import cell_netlist
    if args.corner not in CORNERS:
        raise SystemExit(f"no corner {args.corner} in the locked limits file")
    folder = Path(args.dir or ROOT / f"build/run/slicer/{args.corner}-seed{args.seed}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    paths = [cell_netlist(cell) for cell in CELLS]
    missing = [str(path) for path in paths if not path.exists()]
    if missing:
        raise SystemExit(f"no netlist {', '.join(missing)}: run make netlist (and signoff extract for a drawn cell)")
    (folder / "header.spice").write_text(header(args.corner, args.temp, args.vdd, seed=args.seed,
                                                mismatch=not args.no_mismatch, passives=args.passives))
    (folder / "cells.spice").write_text("\n".join(path.read_text() for path in paths))
    vdd = args.vdd or CORNERS[args.corner]["vdd"]
    return [f".include {folder / 'header.spice'}", f".include {folder / 'cells.spice'}"], folder, vdd, args.corner


# THE FIRST CIRCUIT: OUTPUT IMPEDANCES

def impedances(session):
    """(side R, side C, common mode) of the CTLE's outputs and the DAC reference node's time constant (s)."""
    session.command("op")
    common = session.value("(v(outp)+v(outn))/2")
    session.command(f"ac dec 1 {TAU_LOW:g} 1e10")
    frequencies = [TAU_LOW * 10 ** k for k in range(8)]
    index = {f: round(math.log10(f / TAU_LOW)) for f in (Z_LOW, Z_HIGH, TAU_LOW, TAU_HIGH)}
    if round(session.value("length(frequency)")) != len(frequencies):
        raise SystemExit("the ac run did not give one point a decade")
    differential = [complex(session.value(f"real(v(outp)[{index[f]}]-v(outn)[{index[f]}])"),
                            session.value(f"imag(v(outp)[{index[f]}]-v(outn)[{index[f]}])")) for f in (Z_LOW, Z_HIGH)]
    r_diff, c_diff = measure.parallel_rc(differential[0], differential[1], Z_HIGH)
    node = [complex(session.value(f"real(v(rzp)[{index[f]}])"), session.value(f"imag(v(rzp)[{index[f]}])"))
            for f in (TAU_LOW, TAU_HIGH)]
    r_ref, c_ref = measure.parallel_rc(node[0], node[1], TAU_HIGH)
    session.command("destroy all")
    # a differential R || C is two side impedances in series: each side R/2 and 2C
    return r_diff / 2, 2 * c_diff, common, r_ref * c_ref, r_ref, c_ref


# THE SECOND CIRCUIT: PROBES AND DECISIONS

class Bench:
    """The phase's three slicers at a set of codes.

    run(): probes of each slicer's flip point one clock period apart: the input at the clock's crossing for which
    the latch's differential, read once its common mode has fallen FALL after the edge, is zero (that differential is
    linear in the input over some tens of millivolts, so two probes or one at a known gain find it).
    decide(): one decision of the Gray outputs at a cloud edge, after one clock on a symbol of the other side."""

    def __init__(self, session, vdd):
        self.session, self.vdd = session, vdd
        self.gain = {role: None for role in ROLES}
        self.step_gain = NOMINAL_GAIN    # the gain last measured on any slicer, for a first step
        self.kick = {"sample": 0.0, "peak": 0.0, "side": 0.0}   # reference node kick, V
        self.late = 0            # decisions not settled READ after their edge

    def set_codes(self, codes):
        for role in ROLES:
            self.session.command(f"alter vc{role} dc={codes[role]}")

    def dac_outputs(self):
        """Each DAC's output (refp - refn) and common mode at the run's first point (the operating point)."""
        value = self.session.value
        return ({role: value(f"v(xph.ref{index}p)[0]-v(xph.ref{index}n)[0]") for index, role in enumerate(ROLES)},
                {role: value(f"(v(xph.ref{index}p)[0]+v(xph.ref{index}n)[0])/2") for index, role in enumerate(ROLES)})

    def record_kick(self, role, edge):
        """The swept slicer's reference nodes against their operating point: differential at the clock crossing,
        peak differential and peak of either side over the run."""
        index = ROLES.index(role)
        session = self.session
        session.command(f"let kd = (v(xph.ref{index}p)-v(xph.ref{index}n)) - (v(xph.ref{index}p)[0]-v(xph.ref{index}n)[0])"
                        f"\nlet kp = v(xph.ref{index}p) - v(xph.ref{index}p)[0]"
                        f"\nlet kn = v(xph.ref{index}n) - v(xph.ref{index}n)[0]")
        at = session.measure(f"kat find kd at={edge:.6g}")
        if at is None:
            raise SystemExit(f"{role}: no reference node value at {edge:.3g} s")
        peak = max(abs(session.value("maximum(kd)")), abs(session.value("minimum(kd)")))
        side = max(abs(session.value(f"{word}(k{s})")) for word in ("maximum", "minimum") for s in "pn")
        self.kick["sample"] = max(self.kick["sample"], abs(at))
        self.kick["peak"] = max(self.kick["peak"], peak)
        self.kick["side"] = max(self.kick["side"], side)

    def decide(self, codes, role, test):
        """Set the codes, run one clock on test["previous"] and one on test["level"]; True if the Gray bit read
        after the second equals test["wanted"]. Returns (clean, DAC outputs at the codes)."""
        session = self.session
        self.set_codes(codes)
        session.command(f"alter vlp dc={test['previous']:.6g}\nalter vlt dc={test['level']:.6g}")
        session.command("delete all")
        session.command(f"tran 20p {FIRST_EDGE + 1e-9 + READ + 0.17e-9:.6g}")
        half = self.vdd / 2
        first = session.measure(f"ck1 when v(ckb)={half:.6g} rise=1")
        edge = session.measure(f"ck2 when v(ckb)={half:.6g} rise=2")
        if first is None or edge is None or not FIRST_EDGE < first < FIRST_EDGE + SWITCH < edge:
            raise SystemExit(f"{role}: the clock edges {first}, {edge} do not straddle the input's switch")
        bit = session.measure(f"bit find v({test['bit']}) at={edge + READ:.6g}")
        qs = {other: session.measure(f"q{index} find v(xph.q{index}) at={edge + READ:.6g}")
              for index, other in enumerate(ROLES)}
        if bit is None or None in qs.values():
            raise SystemExit(f"{role}: no decision read at {edge + READ:.3g} s")
        if any(abs(v - half) < 0.3 * half for other, v in qs.items() if other != role):
            raise SystemExit(f"{role}: a held slicer is not settled {READ:.2g} s after the edge")
        # a decision still unsettled when the demux would capture it counts as an error, as the logic would see it
        late = abs(bit - half) < 0.3 * half or abs(qs[role] - half) < 0.3 * half
        if late:
            self.late += 1
        outputs, _ = self.dac_outputs()
        self.record_kick(role, edge)
        session.command("destroy all")
        return not late and (bit > half) == bool(test["wanted"]), outputs

    def run(self, codes, predictions):
        """Set the codes, then probe each slicer until its flip point is known. predictions: role -> V.
        Returns ({role: threshold V}, {role: DAC output V}, {role: DAC common mode V})."""
        session = self.session
        self.set_codes(codes)
        probes = {role: [] for role in ROLES}
        done, shift = {}, {}
        queue = list(ROLES)
        outputs = commons = None
        for edge_index in range(1, MAX_PROBES * len(ROLES) + 1):
            if not queue:
                break
            role = queue.pop(0)
            target = self.next_input(probes[role], predictions[role], role)
            # the node at the clock's crossing sits off the level set (the slicers' own kick and the last
            # symbol's tail): the level is set so that the input lands on the target, from this slicer's last probe
            level = target - shift.get(role, 0.0)
            session.command(f"alter vlp dc={level:.6g}\nalter vlt dc={level:.6g}")
            session.command("delete all")
            session.command(f"stop when time > {FIRST_EDGE + (edge_index - 1) * 1e-9 + SETTLE:.6g}")
            if outputs is None:
                session.command(f"tran 20p {FIRST_EDGE + 1e-9 * (MAX_PROBES * len(ROLES) + 2):.6g}", paused=True)
                outputs, commons = self.dac_outputs()
            else:
                session.command("resume", paused=True)
            vin, differential = self.read(edge_index, role)
            shift[role] = vin - level
            probes[role].append((vin, differential))
            flip = self.flip(probes[role], role)
            if flip is None:
                queue.append(role)
            else:
                done[role] = flip
        if queue:
            raise SystemExit(f"no flip point for {', '.join(queue)} after {MAX_PROBES} probes each at codes {codes}")
        session.command("destroy all")
        return done, outputs, commons

    def next_input(self, probes, prediction, role):
        """The next probe: the prediction first, then measure.next_probe at this slicer's gain once measured, else at
        the gain last measured on another slicer, else the nominal one."""
        if not probes:
            return prediction
        return measure.next_probe(probes, self.gain[role] or self.step_gain, past=AIM_PAST, linear=LINEAR)

    def flip(self, probes, role):
        """The flip point once probes on both sides of it lie within 3 mV of each other (linear, interpolated),
        or once a single probe lies within 1 mV of it at this slicer's measured gain."""
        bracket = measure.bracket(probes)
        if bracket is not None:
            (low, d_low), (high, d_high) = bracket
            if abs(high - low) < 0.003 and max(abs(d_low), abs(d_high)) < LINEAR:
                if high <= low:
                    return (low + high) / 2
                flip, gain = measure.flip_point([(low, d_low), (high, d_high)])
                self.gain[role] = self.step_gain = gain
                return flip
        usable = [(v, d) for v, d in probes if abs(d) < LINEAR]
        if usable and self.gain[role] is not None:
            flip, _ = measure.flip_point(usable[-1:], gain=self.gain[role])
            if abs(usable[-1][0] - flip) < 0.001:
                return flip
        return None

    def read(self, edge_index, role):
        """Input at the clock crossing and the latch's differential at its common mode's fall, for one edge."""
        session = self.session
        slicer = f"xph.xs{ROLES.index(role)}"
        session.command(f"let fallen = (v({slicer}.x)+v({slicer}.y))/2\nlet differential = v({slicer}.x)-v({slicer}.y)"
                        f"\nlet node = v(outp)-v(outn)")
        after = FIRST_EDGE + (edge_index - 1.5) * 1e-9
        edge = session.measure(f"edge when v(ckb)={self.vdd / 2:.6g} rise=1 td={max(after, 0):.6g}")
        if edge is None:
            raise SystemExit(f"no clock edge after {after:.3g} s")
        vin = session.measure(f"vin find node at={edge:.6g}")
        moment = session.measure(f"moment when fallen={self.vdd - FALL:.6g} fall=1 td={edge:.6g}")
        if vin is None or moment is None or moment > edge + SETTLE:
            raise SystemExit(f"{role}: the latch's common mode did not fall {FALL} V within {SETTLE:.2g} s of the edge")
        differential = session.measure(f"latch find differential at={moment:.6g}")
        if differential is None:
            raise SystemExit(f"{role}: no latch differential at {moment:.3g} s")
        return vin, differential


# THE SEARCH

def find_edge(bench, role, held, side, test, predicted, crossing, dac, reach):
    """One window edge of a slicer's sweep, each code on the way decided by simulation; the walk starts at the code
    nearest the expected crossing (not rounded). Returns (edge code or None, a line that lists the decisions)."""
    decided = {}
    start = measure.walk_start(crossing)
    for _ in range(MAX_DECISIONS + 1):
        state, code = measure.edge_walk(decided, side, start)
        if state != "decide":
            break
        codes = dict(held, **{role: code})
        decided[code], outputs = bench.decide(codes, role, test)
        dac[role][code] = outputs[role]
        for other, value in held.items():
            reach.setdefault((other, value), outputs[other])
    else:
        raise SystemExit(f"{role} {side} edge: not bracketed after {MAX_DECISIONS} decisions: {decided}")
    return code, (f"{role} {side} edge (level {1e3 * test['level']:.1f} mV, predicted {predicted}, from {start}): "
                  + ", ".join(f"{c} {'clean' if ok else 'errs'}" for c, ok in sorted(decided.items())))


def sweep(bench, role, held, start, slope, dac, reach):
    """The logic's sweep of one slicer, each code near an edge decided by simulation. start: (code, threshold V)
    measured; slope: V a code. Returns the window's (lower, upper) edges (None where none) and the decisions."""
    tests = measure.edge_tests(role, OUTER)
    edges, log = {}, []
    for side in ("lower", "upper"):
        test = tests[side]
        predicted = measure.predict_edge(side, test["level"], start[0], start[1], slope)
        crossing = measure.crossing(test["level"], start[0], start[1], slope)
        edges[side], line = find_edge(bench, role, held, side, test, predicted, crossing, dac, reach)
        log.append(line)
    return edges, log


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--passives", choices=("high", "low"), help="cross the corner's transistors with these passives")
    parser.add_argument("--no-mismatch", action="store_true")
    parser.add_argument("--dir")
    args = parser.parse_args()

    lines, folder, vdd, corner = includes(args)
    session = Session(impedance_deck(lines), folder, "impedance")
    side_r, side_c, common, tau, ref_r, ref_c = impedances(session)
    print(f"impedances: {session.cpu():.1f} CPU-s", file=sys.stderr)
    session.load(phase_deck(lines, side_r, side_c, common), "slicer")
    print(f"second circuit loaded: {session.cpu():.1f} CPU-s", file=sys.stderr)
    bench = Bench(session, vdd)

    # 1. thresholds at the nominal codes: the raw offset, and where each window's edges are expected
    nominal = {"t0": 31, "t1": 64, "t2": 96}
    first = {role: REF_GAIN * STEP * (nominal[role] - 63.5) for role in ROLES}
    flips, outputs, commons = bench.run(nominal, first)
    print("nominal codes " + ", ".join(f"{role} {nominal[role]}: {1e3 * flips[role]:.2f} mV" for role in ROLES),
          file=sys.stderr)
    print(f"nominal codes probed: {session.cpu():.1f} CPU-s", file=sys.stderr)
    dac = {role: {nominal[role]: outputs[role]} for role in ROLES}
    dac_common = list(commons.values())
    dac_step = (outputs["t2"] - outputs["t0"]) / (nominal["t2"] - nominal["t0"])
    # thresholds a code, from the outer slicers 65 codes apart: the reference gain at the corner (1.25 by design
    # moves 12 % at ff) with their two offsets spread over the span
    slope = (flips["t2"] - flips["t0"]) / (nominal["t2"] - nominal["t0"])
    if not 0.5 * REF_GAIN * STEP < slope < 2 * REF_GAIN * STEP:
        raise SystemExit(f"thresholds {flips} at codes {nominal} give {1e3 * slope:.2f} mV a code")

    # 2. the logic's sweeps, in its order, with the other slicers held as it holds them
    trained, edges, holds, failures = {}, {}, {}, 0
    reach = {}
    for role in ORDER:
        held = {other: code for other, code in measure.HELD[role].items()}
        held.update({other: trained[other] for other in trained if other not in held})
        held.update({other: 64 for other in ROLES if other != role and other not in held})
        edges[role], log = sweep(bench, role, held, (nominal[role], flips[role]), slope, dac, reach)
        for line in log:
            print(line, file=sys.stderr)
        code = measure.midway(measure.window_from_edges(edges[role]["lower"], edges[role]["upper"]))
        if code is None:
            failures += 1
            code = 64   # train_fail: the logic keeps the code it held before the sweep
        trained[role] = code
        holds[role] = held

    # the far edges of the outer slicers with the outer levels 10 % high, held as in their sweeps: a window that
    # reaches code 0 or 127 there is the DAC's reach running out (design review DR-3)
    far_edges, reach_failures = {}, 0
    for role, side in (("t2", "upper"), ("t0", "lower")):
        test = measure.edge_tests(role, OUTER * HIGH)[side]
        nominal_level = measure.edge_tests(role, OUTER)[side]["level"]
        predicted = min(max(edges[role][side] + round((test["level"] - nominal_level) / slope), 0), 127)
        crossing = measure.edge_crossing(side, edges[role][side]) + (test["level"] - nominal_level) / slope
        far_edges[role], line = find_edge(bench, role, holds[role], side, test, predicted, crossing, dac, reach)
        print(line + " (outer levels 10 % high)", file=sys.stderr)
        if far_edges[role] is None or far_edges[role] in (0, 127):
            reach_failures += 1

    print(f"sweeps: {session.cpu():.1f} CPU-s", file=sys.stderr)

    # 3. the thresholds at the chosen codes against the ideal midpoints
    predictions = {role: flips[role] + slope * (trained[role] - nominal[role]) for role in ROLES}
    final, outputs, commons = bench.run(trained, predictions)
    dac_common += list(commons.values())
    errors = {role: final[role] - measure.ideal_threshold(role, OUTER) for role in ROLES}
    for role in ROLES:
        dac[role][trained[role]] = outputs[role]

    # DAC reach: the held outer slicers' DACs at their end codes
    if ("t0", 0) not in reach or ("t2", 127) not in reach:
        raise SystemExit("the sweeps did not hold t0 at code 0 and t2 at code 127")
    reach_v = min(-reach[("t0", 0)], reach[("t2", 127)])
    session.close()

    for role in ORDER:
        print(f"edge_{role}_lower = {edges[role]['lower'] if edges[role]['lower'] is not None else -1}")
        print(f"edge_{role}_upper = {edges[role]['upper'] if edges[role]['upper'] is not None else -1}")
        print(f"code_{role} = {trained[role]}")
        print(f"threshold_{role}_mv = {1e3 * final[role]:.2f}")
        print(f"error_{role}_mv = {1e3 * errors[role]:.2f}")
    offset = flips["t1"] - REF_GAIN * STEP * 0.5
    for role in ("t2", "t0"):
        side = "upper" if role == "t2" else "lower"
        print(f"edge_{role}_{side}_high = {far_edges[role] if far_edges[role] is not None else -1}")
    print(f"reach_failures_high = {reach_failures}")
    print(f"threshold_error_mv = {1e3 * max(abs(e) for e in errors.values()):.2f}")
    print(f"train_failures = {failures}")
    print(f"late_decisions = {bench.late}")
    print(f"raw_offset_mv = {1e3 * abs(offset):.2f}")
    print(f"offset_mv = {1e3 * offset:.2f}")
    print(f"dac_step_mv = {1e3 * dac_step:.3f}")
    print(f"dac_reach_mv = {1e3 * reach_v:.1f}")
    # the DAC voltage that each far edge needs with the outer levels 10 % high: the DAC's output at that edge code
    needs = [abs(dac[role][code]) for role, code in far_edges.items() if code is not None]
    if needs:
        print(f"dac_needed_sample_mv = {1e3 * max(needs):.1f}")
        print(f"reach_margin_sample_mv = {1e3 * (REACH_SHARE * reach_v - max(needs)):.1f}")
    print(f"ctle_common_mode_v = {common:.4f}")
    print(f"ctle_impedance_diff_ohm = {2 * side_r:.1f}")
    print(f"ctle_output_c_ff = {1e15 * side_c:.1f}")
    print(f"dac_common_mode_error_mv = {1e3 * max(abs(c - common) for c in dac_common):.2f}")
    # the reference nodes' kick, and its share of the threshold (the reference pair's gain over the signal pair's)
    print(f"ref_kick_mv = {1e3 * bench.kick['peak']:.3f}")
    print(f"ref_kick_side_mv = {1e3 * bench.kick['side']:.3f}")
    print(f"ref_kick_at_sample_mv = {1e3 * bench.kick['sample']:.3f}")
    # its bound on the threshold: the whole differential peak standing at the reference pair while it decides
    print(f"ref_kick_threshold_mv = {1e3 * REF_GAIN * bench.kick['peak']:.3f}")
    print(f"dac_ref_r_kohm = {1e-3 * ref_r:.2f}")
    print(f"dac_ref_c_pf = {1e12 * ref_c:.2f}")
    print(f"dac_tau_ns = {1e9 * tau:.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
