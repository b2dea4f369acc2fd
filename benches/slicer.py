"""Slicer and threshold DAC under mismatch, with the logic's threshold search emulated against noiseless PAM4 clouds.

By hand `python3 benches/slicer.py --corner tt --seed 3` (mismatch on); under signoff it reads $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, one mismatch sample a run.
"""

import argparse
import atexit
import itertools
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from whipcord import slicer as measure  # noqa: E402

CELLS = ["term", "bias", "ctle", "clkbuf", "slicer", "thdac", "gray"]
LEVEL = ROOT / "spice/slicer_phase.spice"
ROLES = ("t0", "t1", "t2")
OUTER = {"nominal": 0.240, "high": 0.264, "low": 0.216}   # outer levels at the slicer inputs, V
REF_GAIN = 1.25          # reference pair against signal pair, by design
STEP = 0.004             # DAC step, V
SIGMA_BUDGET = 0.010     # raw offset sigma of the plan, V
REACH_SHARE = 0.9        # the DAC voltage a far edge may need, as a share of the reach
OTHER_PHASE_LOAD = 3 * 7.9e-15   # the other phase's slicers, reset input capacitance at tt (estimate)
FIRST_EDGE = 0.6e-9      # clock source's first rising edge; one period of 1 ns
SETTLE = 0.35e-9         # after an edge: the decision is read and the next input set
FALL = 0.4               # common-mode fall of the latch at which its differential is read, V
LINEAR = 0.35            # |differential| below which it is taken as linear in the input, V
NOMINAL_GAIN = -5.0      # differential per input volt before a slicer's own is measured
MAX_PROBES = 8           # per slicer and code
MAX_SETS = 8             # code sets per run


# NGSPICE SESSION

class Session:
    """One interactive ngspice (pipe mode) on the bench deck; every command is checked for errors."""

    def __init__(self, deck, folder):
        self.folder = folder
        (folder / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
                                           f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
        (folder / "slicer.sp").write_text(deck)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
        self.log = open(folder / "slicer.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", "slicer.sp"], cwd=folder, env=environment, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        atexit.register(self.close)
        self.marks = itertools.count()
        self.command("echo ready")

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
                    or (word.startswith("doanalyses") and not stopped)):
                raise SystemExit(f"ngspice failed: {line.strip()}; see {self.folder}/slicer.log")
        return output

    def value(self, expression):
        for line in self.command(f"print {expression}").splitlines():
            words = line.split("=")
            if len(words) == 2 and not line.startswith("ngspice"):
                number = float(words[1].split()[0])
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

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(10)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()


# DECK

def bit_sources(role):
    lines = [f"vc{role} c{role} 0 dc 0"]
    for bit in range(7):
        lines.append(f"b{role}b{bit} {role}b{bit} 0 v = {{vdd}} * (floor((v(c{role}) + 0.5) / {2 ** bit})"
                     f" - 2 * floor((v(c{role}) + 0.5) / {2 ** (bit + 1)}))")
    return lines


def deck(includes):
    bits = lambda role: " ".join(f"{role}b{bit}" for bit in range(6, -1, -1))
    lines = ["* whipcord-rx slicer bench", *includes, f".include {LEVEL}", ".option klu",
             "vdd vdd 0 {vdd}", "vpd pd 0 0",
             "xbias pd ok ibctle ibd0 ibd1 ibd2 ibd3 ibd4 ibd5 ibcal vdd 0 bias",
             "* the replica's and the other phase's bias inputs",
             "xlcal ibcal ibcal 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1",
             "xl3 ibd3 ibd3 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 m=27",
             "xl4 ibd4 ibd4 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 m=27",
             "xl5 ibd5 ibd5 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 m=27",
             "* CTLE at rest at its middle code; the signal enters as a current at its outputs, so the slicers",
             "* see the CTLE's own output impedance and common mode, and a level settles in tens of ps",
             "xterm padp padn vcm vdd 0 term",
             "vc4 c4 0 0", "vc3 c3 0 {vdd}", "vc2 c2 0 {vdd}", "vc1 c1 0 {vdd}", "vc0 c0 0 {vdd}",
             "xctle padp padn outp outn c4 c3 c2 c1 c0 ibctle vdd 0 ctle",
             "iinj outn outp dc 0",
             "* the other phase's slicers in reset",
             "* CTLE outputs to the six slicers' inputs in two groups, about 150 um of met2: 30 fF a side (estimate)",
             "Cwctlep outp 0 30f", "Cwctlen outn 0 30f",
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
    folder = Path(args.dir or ROOT / f"build/run/slicer/{args.corner}-seed{args.seed}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    missing = [cell for cell in CELLS if not (ROOT / f"build/netlist/{cell}.spice").exists()]
    if missing:
        raise SystemExit(f"no netlist for {', '.join(missing)}: run make netlist")
    (folder / "header.spice").write_text(header(args.corner, args.temp, args.vdd, seed=args.seed,
                                                mismatch=not args.no_mismatch, passives=args.passives))
    (folder / "cells.spice").write_text("\n".join((ROOT / f"build/netlist/{cell}.spice").read_text() for cell in CELLS))
    vdd = args.vdd or CORNERS[args.corner]["vdd"]
    return [f".include {folder / 'header.spice'}", f".include {folder / 'cells.spice'}"], folder, vdd, args.corner


# PROBING

class Bench:
    """The phase's three slicers at a set of codes; probes of their thresholds one clock period apart.

    A threshold is the input at the clock's crossing for which the latch's differential, read once the latch's
    common mode has fallen FALL after the edge, is zero: that differential is linear in the input over some tens
    of millivolts, so two probes or one at a known gain find it. The input is changed between periods inside one
    transient (stop, alter, resume): an operating point for every probe would cost 1.5 s each."""

    def __init__(self, session, vdd):
        self.session, self.vdd = session, vdd
        self.gain = {role: None for role in ROLES}
        self.impedance = 300.0   # differential, until a slicer has been probed
        self.impedances = []
        self.last = {}           # role -> (injected current, input at its clock edge) of its latest probe
        self.common = None

    def run(self, codes, predictions):
        """Set the codes, then probe each slicer until its flip point is known. predictions: role -> V.
        Returns ({role: threshold V}, {role: DAC output V}, {role: DAC common mode V})."""
        session = self.session
        for role in ROLES:
            session.command(f"alter vc{role} dc={codes[role]}")
        probes = {role: [] for role in ROLES}
        done = {}
        queue = list(ROLES)
        outputs = commons = None
        for edge_index in range(1, MAX_PROBES * len(ROLES) + 1):
            if not queue:
                break
            role = queue.pop(0)
            target = self.next_input(probes[role], predictions[role], role)
            current = self.current_for(target, role)
            session.command(f"alter iinj dc={current:.6g}")
            session.command("delete all")
            session.command(f"stop when time > {FIRST_EDGE + edge_index * 1e-9 + SETTLE:.6g}")
            if outputs is None:
                # the first edge is a warm-up from the operating point, which also gives the DAC outputs
                session.command(f"tran 20p {FIRST_EDGE + 1e-9 * (MAX_PROBES * len(ROLES) + 2):.6g}", paused=True)
                outputs = {role: session.value(f"v(xph.ref{index}p)[0]-v(xph.ref{index}n)[0]") for index, role in enumerate(ROLES)}
                commons = {role: session.value(f"(v(xph.ref{index}p)[0]+v(xph.ref{index}n)[0])/2") for index, role in enumerate(ROLES)}
                self.common = session.value("(v(outp)[0]+v(outn)[0])/2")
            else:
                session.command("resume", paused=True)
            vin, differential = self.read(edge_index, role)
            self.last[role] = (current, vin)
            if abs(current) > 1e-6:
                self.impedances.append(vin / current)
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

    def current_for(self, target, role):
        """Injected current for an input at the slicer's clock edge: scaled from this slicer's latest probe,
        whose input differs little from the next (the CTLE's output is not linear over the full range)."""
        if role in self.last and abs(self.last[role][1]) > 1e-3:
            current, vin = self.last[role]
            return current * target / vin
        return target / self.impedance

    def next_input(self, probes, prediction, role):
        if not probes:
            return prediction
        usable = [(v, d) for v, d in probes if abs(d) < LINEAR]
        if len(usable) >= 2 and usable[-1][0] != usable[-2][0]:
            return measure.flip_point(usable[-2:])[0]
        if usable:
            return measure.flip_point(usable[-1:], gain=self.gain[role] or NOMINAL_GAIN)[0]
        # saturated: step 20 mV toward the flip (the differential falls as the input rises)
        v, d = probes[-1]
        return v + (0.02 if d > 0 else -0.02)

    def flip(self, probes, role):
        """The flip point once two linear probes fit it with one of them within 3 mV, or once a single probe
        lies within 1 mV of it at this slicer's measured gain."""
        usable = [(v, d) for v, d in probes if abs(d) < LINEAR]
        if len(usable) >= 2 and usable[-1][0] != usable[-2][0]:
            flip, gain = measure.flip_point(usable[-2:])
            if gain < 0 and min(abs(v - flip) for v, _ in usable[-2:]) < 0.003:
                self.gain[role] = gain
                return flip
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
        after = FIRST_EDGE + (edge_index - 0.5) * 1e-9
        edge = session.measure(f"edge when v(ckb)={self.vdd / 2:.6g} rise=1 td={after:.6g}")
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


# SEARCH

def predict(points, code, slope):
    """Threshold at a code from measured (code, V): the least-squares line through them, or a line of the given
    slope through one point. A line, not the segments between points: the binary DAC's steps differ by up to a
    third of a step, and the window's edges lie ten codes or more beyond the measured codes."""
    if len({c for c, _ in points}) >= 2:
        gain, intercept = measure.line_through(points)
        return intercept + gain * code
    (known, value), = points[:1]
    return value + (code - known) * slope


def midways(points, role, slope):
    """The code the logic would set for each outer level, from the thresholds measured so far."""
    result = {}
    for name, outer in OUTER.items():
        window = measure.error_window(role, lambda code: predict(points, code, slope), outer)
        result[name] = (window, measure.midway(window))
    return result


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
    session = Session(deck(lines), folder)
    bench = Bench(session, vdd)

    # first codes: each slicer at its nominal place, then the codes the search would set
    slope = REF_GAIN * STEP
    codes = {"t0": 31, "t1": 64, "t2": 96}
    points = {role: [] for role in ROLES}
    dac = {role: {} for role in ROLES}
    dac_common = []
    measured = set()
    for _ in range(MAX_SETS):
        predictions = {role: (predict(points[role], codes[role], slope) if points[role]
                              else REF_GAIN * STEP * (codes[role] - 63.5)) for role in ROLES}
        flips, outputs, commons = bench.run(codes, predictions)
        print(f"codes {codes}: thresholds " + ", ".join(f"{role} {1e3 * flips[role]:.2f} mV" for role in ROLES)
              + f", predicted " + ", ".join(f"{1e3 * predictions[role]:.2f}" for role in ROLES), file=sys.stderr)
        dac_common += list(commons.values())
        for role in ROLES:
            if (role, codes[role]) not in measured:
                points[role].append((codes[role], flips[role]))
                dac[role][codes[role]] = outputs[role]
                measured.add((role, codes[role]))
        wanted = {role: [] for role in ROLES}
        for role in ROLES:
            for name, (window, code) in midways(points[role], role, slope).items():
                if code is not None and (role, code) not in measured and code not in wanted[role]:
                    wanted[role].append(code)
            if role != "t1" and len(points[role]) < 2 and not wanted[role]:
                # the gain ratio needs a second code
                wanted[role].append(codes[role] + (4 if role == "t0" else -4))
        if not any(wanted.values()):
            break
        codes = {role: (wanted[role][0] if wanted[role] else codes[role]) for role in ROLES}
    else:
        raise SystemExit(f"the midway codes still moved after {MAX_SETS} code sets")

    # RESULTS
    worst, failures = 0.0, 0
    gains = {}
    for role in ROLES:
        values = sorted(points[role])
        if role != "t1":
            codes_seen = sorted(dac[role])
            pairs = [(dac[role][code], value) for code, value in values]
            gains[role] = measure.line_through(pairs)[0] if len({p for p, _ in pairs}) > 1 else float("nan")
        for name, outer in OUTER.items():
            window, code = midways(points[role], role, slope)[name]
            if code is None:
                failures += 1
                error = abs(predict(points[role], 64, slope) - measure.ideal_threshold(role, outer))
            else:
                error = abs(dict(values)[code] - measure.ideal_threshold(role, outer))
                print(f"code_{role}_{name} = {code}")
            worst = max(worst, error)
    offset = dict(points["t1"]).get(64)
    if offset is None:
        raise SystemExit("the middle slicer was not measured at code 64")
    offset -= REF_GAIN * STEP * 0.5
    finite = [gain for gain in gains.values() if math.isfinite(gain)]
    if not finite:
        raise SystemExit("no outer slicer was measured at two codes: no gain ratio")
    ratio_min = min(finite)

    # DAC reach: the outer slicers' DACs at their end codes
    for role, code in (("t0", 0), ("t1", 64), ("t2", 127)):
        session.command(f"alter vc{role} dc={code}")
    session.command("alter iinj dc=0")
    # a short transient for its operating point: an op straight after a paused transient fails in ngspice
    session.command("delete all")
    session.command("tran 20p 0.1n")
    reach = min(-session.value("v(xph.ref0p)[0]-v(xph.ref0n)[0]"), session.value("v(xph.ref2p)[0]-v(xph.ref2n)[0]"))
    session.close()
    far = (1 - measure.SPREAD) * OUTER["high"]
    needed = (far + 3 * SIGMA_BUDGET) / ratio_min
    own = []
    for role, sign in (("t0", -1), ("t2", 1)):
        slope_v, intercept = measure.line_through([(dac[role][c], v) for c, v in points[role]])
        own.append(abs((sign * far - intercept) / slope_v))

    print(f"threshold_error_mv = {1e3 * worst:.2f}")
    print(f"train_failures = {failures}")
    print(f"raw_offset_mv = {1e3 * abs(offset):.2f}")
    print(f"offset_mv = {1e3 * offset:.2f}")
    for role, gain in gains.items():
        print(f"ref_gain_{role} = {gain:.4f}")
    print(f"ref_gain = {sum(finite) / len(finite):.4f}")
    print(f"dac_reach_mv = {1e3 * reach:.1f}")
    print(f"dac_needed_mv = {1e3 * needed:.1f}")
    print(f"reach_margin_mv = {1e3 * (REACH_SHARE * reach - needed):.1f}")
    print(f"dac_needed_sample_mv = {1e3 * max(own):.1f}")
    print(f"ctle_common_mode_v = {bench.common:.4f}")
    print(f"ctle_impedance_diff_ohm = {sorted(bench.impedances)[len(bench.impedances) // 2]:.1f}")
    print(f"dac_common_mode_error_mv = {1e3 * max(abs(c - bench.common) for c in dac_common):.2f}")


if __name__ == "__main__":
    main()
