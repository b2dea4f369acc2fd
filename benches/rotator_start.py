"""Bench rotator_relock: the phase rotator (xschem/rotator.sch) started in every way that the datasheet allows, on
transistors at one corner (signoff adds the -40 C, 1.71 V crossing). Its outputs are loaded by a clkbuf each with
130 fF behind it (three slicers' clock gates, the demux's flip-flops and their wire); the clock pins are driven
through 50 Ohm with 50 ps edges; pcode is 0 throughout.

Three ngspice runs side by side, four cases:
- ramp: the supply ramped from 0 in 10 ns with the forwarded clock already running;
- op: from the operating point with both pins low, the clock running from 0.2 ns;
- absent: the supply ramped in 10 ns with both clock pins low for 8 us, then the clock running;
- stop: the same run, the clock then stopped for 1 us (ck0 resting high and ck180 low at ss and at the cold
  crossing of tt and ff, the reverse elsewhere) and running again, with no reset.
The ramp and op runs step at up to 25 ps; the absent run at up to 1 ns through its idle microseconds and at
50 ps while the clock runs.

Each case is judged SETTLE after its clock (re)starts, over the last HOLD: it ends locked when ck0r rises every
period, ck180r follows ck0r by 500 +- 10 ps and the phase detector's error (a4 against b0) stays within one code
step. A lock on two periods, or none, puts the two outputs together or stops them.

Figures: start_failures (cases that did not end locked), start_cases, CASE_locked, CASE_lock_ns (from the clock's
(re)start to the first edge after which the error stays within one code step), the error and spacing over the
judged window, hold_release_ns and coarse_end_ns (the loss-of-clock hold's release and the acquisition latch's
end), relock_ns (the stop case to half a code step, the locked row's test, printed when it holds), cpu_s. The
bench exits non-zero only when a simulation fails or its waveforms cannot be read; a case that does not lock is a
figure.
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from whipcord import cpu  # noqa: E402
from whipcord import rotator as measure  # noqa: E402
from whipcord.ngspice import Bench  # noqa: E402

CELLS = ["rotator", "clkbuf"]
PERIOD = 1e-9
EDGE = 50e-12
MAX_STEP = "25p"         # the largest step while the clock runs
COARSE = "1n"            # the absent run's largest step, for its idle microseconds without a clock
FINE_STEP = 50e-12       # and there, while the clock runs, a source's corners every 50 ps hold the steps
RAMP = 10e-9             # the supply's ramp from 0
ABSENT = 8e-6            # case absent: no clock edge before this
SETTLE = 180e-9          # each case is judged this long after its clock (re)starts
STOP_FOR = 1e-6          # the op run's clock stops for this long, with no reset
HOLD = 20e-9             # the window judged, the last 20 periods before SETTLE
LONG = 400e-9            # the clock sources run this long after their last start
CODE_STEP_PS = 1e3 / measure.CODES
SPACING_PS = (490.0, 510.0)
LOAD = "130f"
BITS = ["p6", "p5", "p4", "p3", "p2", "p1", "p0"]
RUNS = ["ramp", "op", "absent"]


def pin_pwl(vdd, spans, rest, inverted):
    """PWL text of one clock pin. spans: [(start, stop)] in which the clock runs, ck0 rising at start + k periods
    with 50 % duty, ck180 (inverted) its complement. rest: the pin's level (0 or 1) before the first span and after
    each span, one level per span plus one. A span ends on a half-period boundary; the pin then steps to its rest
    level if it differs."""
    changes, level = [], rest[0]
    for (start, stop), after in zip(spans, rest[1:]):
        k = 0
        while start + k * PERIOD / 2 < stop - 1e-15:
            running = (k % 2 == 0) != inverted
            if running != level:
                changes.append((start + k * PERIOD / 2, running))
                level = running
            k += 1
        if after != level:
            changes.append((start + k * PERIOD / 2, after))
            level = after
    points = [f"0 {rest[0] * vdd:.4g}"]
    for time, new in changes:
        points.append(f"{time:.6e} {(not new) * vdd:.4g} {time + EDGE:.6e} {new * vdd:.4g}")
    return " ".join(points)


def supply(vdd, ramp):
    return f"vdd vdd 0 pwl(0 0 {RAMP:.4e} {vdd})" if ramp else f"vdd vdd 0 {vdd}"


def fine_source(windows):
    """A source whose corners every FINE_STEP through each window [start, stop] hold the run's steps to that, or
    none. At tt (the ramp, 250 ns) the lock, vctrl and ck180r's spacing then read as at a 25 ps largest step
    (128.3 against 129.3 ns, 1.055 against 1.056 V, 497.8 to 501.6 against 499.6 to 499.9 ps); the COARSE step
    alone read the spacing 17 ps off and, at ss, -40 C, 1.71 V, took the detector's first decisions as up, so the
    coarse pump stopped at once. It drives only its own resistor."""
    if not windows:
        return ""
    points, level = ["0 0"], 0
    for start, stop in windows:
        for k in range(int(round((stop - start) / FINE_STEP)) + 1):
            level = 1 - level
            points.append(f"{start + k * FINE_STEP:.7e} {level}")
    return f"vfine fine 0 pwl({' '.join(points)})\nrfine fine 0 1meg"


def deck(vdd, ramp, spans, rest0, rest180, windows):
    """The rotator with its loads. spans: the clock's running spans; rest0, rest180: each pin's level before the
    first span and after each span; windows: the spans stepped finely."""
    return f"""{supply(vdd, ramp)}
* the loads' own supply, so that i(vdd) is the rotator's
vddl vddl 0 {vdd}
vck0 ck0s 0 pwl({pin_pwl(vdd, spans, rest0, False)})
rck0 ck0s ck0 50
vck180 ck180s 0 pwl({pin_pwl(vdd, spans, rest180, True)})
rck180 ck180s ck180 50
{chr(10).join(f"v{name} {name} 0 0" for name in BITS)}
{chr(10).join(f"c{name} {name} 0 5f" for name in BITS)}
vpd pd 0 0
xdut ck0 ck180 ck0r ck180r {' '.join(BITS)} pd vdd 0 rotator
xb0 ck0r c0s vddl 0 clkbuf
xb1 ck180r c1s vddl 0 clkbuf
cl0 c0s 0 {LOAD}
cl1 c1s 0 {LOAD}
{fine_source(windows)}
* rshunt: 1 Tohm from every node, as in the lane deck, whose operating point at ff needs it
.option klu reltol=3e-3 rshunt=1e12"""


def control(name, stop, max_step=MAX_STEP):
    """One transient to stop, the record of the judged nodes."""
    return f""".control
tran 10p {stop:.6e} 0 {max_step}
wrdata {name}.txt v(xdut.a4) v(xdut.b0) v(xdut.vctrl) v(ck0r) v(ck180r) v(xdut.hold) v(xdut.crs)
.endc"""


def judge(bench, name, start, tolerance_ps):
    """One verdict: the case whose clock (re)started at start, judged over the HOLD before start + SETTLE.
    Returns (locked, {figures})."""
    t, columns = bench.table(f"{name}.txt", 7)
    keep = t <= start + SETTLE + 1e-12
    a4, b0, vctrl, ck0r, ck180r, hold, coarse = columns[keep].T
    t = t[keep]
    if t[-1] < start + SETTLE - 1e-12:
        raise SystemExit(f"{name}: the record ends at {t[-1] * 1e9:.1f} ns, before {(start + SETTLE) * 1e9:.1f} ns")
    result = measure.settled(t, a4, b0, ck0r, ck180r, bench.vdd / 2, start, HOLD, PERIOD, tolerance_ps,
                             SPACING_PS)
    figures = {"locked": int(result["locked"]), "vctrl_v": float(vctrl[-1])}
    if result["lock"] is not None:
        figures["lock_ns"] = (result["lock"] - start) * 1e9
    for key in ("spacing_min_ps", "spacing_max_ps", "error_min_ps", "error_max_ps"):
        if result[key] is not None:
            figures[key] = result[key]
    after = t >= start
    for key, wave in (("hold_release_ns", hold), ("coarse_end_ns", coarse)):
        falls = measure.edges(t[after], wave[after], bench.vdd / 2, False)
        if len(falls):
            figures[key] = (falls[-1] - start) * 1e9
    return result["locked"], figures


def run_plan(name, vdd, rest_high):
    """(deck body, [(case, clock start)]) of one run."""
    if name == "ramp":
        # the clock running from the start of the supply's ramp, ck180 the complement of ck0
        start = 0.5e-9
        body = deck(vdd, True, [(start, start + LONG)], [0, 0], [1, 1], [])
        return body + "\n" + control(name, start + SETTLE), [("ramp", start)]
    if name == "op":
        # from the operating point with both pins low
        start = 0.2e-9
        body = deck(vdd, False, [(start, start + LONG)], [0, 0], [0, 0], [])
        return body + "\n" + control(name, start + SETTLE), [("op", start)]
    if name == "absent":
        # both pins low for ABSENT, the clock, then stopped for STOP_FOR and back with no reset
        start = ABSENT
        stop = start + SETTLE
        back = stop + STOP_FOR
        rest = (1, 0) if rest_high else (0, 1)
        body = deck(vdd, True, [(start, stop), (back, back + LONG)], [0, rest[0], rest[0]], [0, rest[1], rest[1]],
                    [(start - PERIOD, stop), (back - PERIOD, back + SETTLE)])
        return body + "\n" + control(name, back + SETTLE, COARSE), [("absent", start), ("stop", back)]
    raise SystemExit(f"no run {name}: the runs are {', '.join(RUNS)}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--dir", default=None)
    parser.add_argument("--runs", default=",".join(RUNS), help="some of the runs, while designing")
    args = parser.parse_args()
    cpu.report_at_exit()
    bench = Bench("rotator_relock", CELLS, args.corner, args.temp, args.vdd, folder=args.dir)
    temp = float(os.environ.get("SIGNOFF_TEMP", args.temp if args.temp is not None else "nan"))
    # the stop rests ck0 high at the slow corner and at the cold crossing of the others, low elsewhere
    rest_high = (bench.corner == "ss") != (temp < 0)
    plans = {name: run_plan(name, bench.vdd, rest_high) for name in args.runs.split(",")}

    # the runs side by side, one ngspice process each
    with ThreadPoolExecutor(len(plans)) as pool:
        for done in [pool.submit(bench.simulate, name, body) for name, (body, _) in plans.items()]:
            done.result()

    verdicts, figures = {}, {}
    for name, (_, cases) in plans.items():
        for case, start in cases:
            verdicts[case], found = judge(bench, name, start, CODE_STEP_PS)
            figures.update({f"{case}_{key}": value for key, value in found.items()})
            if case == "stop":
                # the locked row's relock: within half a code step
                within_half, half = judge(bench, name, start, CODE_STEP_PS / 2)
                if within_half:
                    figures["relock_ns"] = half["lock_ns"]
    print(f"# {bench.made}: schematic rotator and clkbuf on transistors, pcode 0, the stop resting ck0 "
          f"{'high' if rest_high else 'low'}")
    for case, locked in verdicts.items():
        if not locked:
            print(f"# {case}: did not end locked")
    print(f"start_failures = {sum(not locked for locked in verdicts.values())}")
    print(f"start_cases = {len(verdicts)}")
    for key, value in figures.items():
        print(f"{key} = {value:.2f}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    main()
