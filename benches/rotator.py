"""Bench rotator: the phase rotator (xschem/rotator.sch) on transistors at one corner, its outputs loaded by a clkbuf
each with the slicers' 110 fF behind it, the clock pins driven through 50 Ohm with 50 ps edges.

Two ngspice runs, every transient with a largest time step of MAX_STEP:
1. rotator_lock: pd held high from the operating point with the forwarded clock running and pcode 0, released at
   20 ns. The run pauses every 20 periods; once vctrl has moved by less than 8 mV between pauses twice running, it
   goes on for 70 more periods and stops, so it lasts as long as the lock needs (at most 2 us). From it: the lock
   time from pd's release (the phase detector's own error, a4 against b0, within half a code step to the end of
   the run, which must come 50 ns or more later), the detector's peak-to-peak error over the last 50 ns, the
   locked control voltage and the delay at code 0.
2. rotator_sweep, one session: one transient from the locked control voltage by .ic that holds code 0 for 8 ns
   and then steps the code up through all 128 codes to 0 again (127 -> 0 included) and back down to 0 through
   127; then, by alterparam, one 8 ns transient at code 0 from the .ic 10 mV up at vdd + 10 mV. The supply
   sensitivity compares that run with the first 8 ns of the sweep (the same run up to the first code change).
   Both start locked (whipcord.rotator.locked_ic).

The logic registers pcode on a clock divided from ck0r and moves it by one code at most once per clk125 period.
The rotator registers it again at the crossing of its own interpolator node x0 (the rising edge of ck0r less the
output latch's delay), so every code change reaches its interpolator one output edge after the register edge,
whatever the rate. The sweep changes the code on every period, a quarter period after the predicted ck0r edge: each output edge is then a code's first edge, where a glitch of the change would show, and the run
needs 1 ns a code instead of 8 (a code held eight periods repeats its first edge seven times). Each edge's code is
known from the schedule; an edge more than 250 ps from its prediction stops the bench.

Figures: rotator_locked (1 when the detector's error stayed within half a code step for the last 50 ns of the
lock run, else 0), lock_ns (from pd's release, printed only when locked), dither_ps, lock_run_ns (the lock run's
length), vctrl_lock_v, max_step_ps, min_step_ps (all 128 steps of each sweep, the wrap included), inl_ps (each
code's delay the mean of both sweeps, against their best straight line), min_pulse_ps (either output, whole
sweep), spacing_min_ps / spacing_max_ps (ck180r after ck0r), duty_min_pct / duty_max_pct (clkbuf outputs, i.e. at
the slicers), power_mw (the rotator's supply while the code steps one code a period), supply_ps_per_10mv, cpu_s. The bench exits non-zero
only when a simulation fails or a figure cannot be measured; a figure outside its limit is judged by the rows.
"""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from whipcord import rotator as measure  # noqa: E402
from whipcord.ngspice import Bench  # noqa: E402

CELLS = ["rotator", "clkbuf"]
PERIOD = 1e-9
STEP = PERIOD / measure.CODES
MAX_STEP = "25p"         # largest time step of every run (the design note shows what 12.5 ps moves)
CHECK = 20               # the power-up run pauses every 20 periods and compares vctrl with the last pause
QUIET_V = 0.008          # vctrl moved less than this between two pauses, twice running: the loop is dithering
CHECKS = 100             # at most 100 pauses, 2 us: the lock budget
HOLD = 50e-9             # after that the run goes on 70 ns; the lock must hold 50 ns before the end
TOLERANCE_PS = 1e3 / measure.CODES / 2   # half a code step, 3.9 ps
SPACING_PS = (490.0, 510.0)              # ck180r after ck0r at the end of the lock
PD_RELEASE = 20e-9       # the lock run's pd falls here, the clock running from t = 0
SETTLE = 8e-9            # sweep run: code 0 from the .ic before the first change
SHORT = 8e-9             # supply-sensitivity window at code 0 (the sweep's settle, and the run at vdd + 10 mV)
BITS = ["p6", "p5", "p4", "p3", "p2", "p1", "p0"]
SLICER_LOAD = "110f"     # three slicers and the demux flops behind each clkbuf (xschem/clkbuf.sch)

DEVICE = """
vdd vdd 0 {{vdd + dvdd}}
* the loads' own supply, so that i(vdd) is the rotator's
vddl vddl 0 {{vdd}}
vck0 ck0s 0 pulse(0 {{vdd}} 0 50p 50p 450p 1n)
rck0 ck0s ck0 50
* ck180 starts high, the complement of ck0 from t = 0, so that the two rails of the line start apart
vck180 ck180s 0 pulse({{vdd}} 0 0 50p 50p 450p 1n)
rck180 ck180s ck180 50
{pins}
{pd}
xdut ck0 ck180 ck0r ck180r p6 p5 p4 p3 p2 p1 p0 pd vdd 0 rotator
xb0 ck0r c0s vddl 0 clkbuf
xb1 ck180r c1s vddl 0 clkbuf
cl0 c0s 0 {load}
cl1 c1s 0 {load}
* the code pins: one flip-flop input and 50 um of wire each
{pincaps}
{ic}
* KLU and reltol 3e-3: about a third less time than the defaults (an edge moves by well under 1 ps)
.option klu reltol=3e-3
"""


def pin_sources(schedule, vdd):
    """PWL sources for p6..p0: schedule is [(time, code)], the code before the first time being 0."""
    lines, caps = [], []
    for bit, name in enumerate(BITS):
        shift = 6 - bit
        points, level = ["0 0"], 0
        for time, code in schedule:
            new = (code >> shift) & 1
            if new != level:
                points.append(f"{time:.4e} {level * vdd:.3f} {time + 50e-12:.4e} {new * vdd:.3f}")
                level = new
        lines.append(f"v{name} {name} 0 pwl({' '.join(points)})")
        caps.append(f"c{name} {name} 0 5f")
    return "\n".join(lines), "\n".join(caps)


def sweep_codes():
    """The code of each output edge after the settle: up from 1 through 127 to 0, then down through 127 to 0."""
    up = [(k + 1) % measure.CODES for k in range(measure.CODES)]
    down = [(-k - 1) % measure.CODES for k in range(measure.CODES)]
    return up + down, [1] * len(up) + [-1] * len(down)


def lock_run(bench):
    """pd released with the clock running and pcode 0 (vctrl preset at the rail until then). ngspice pauses every
    CHECK periods from the release and compares vctrl with the last pause; once it has moved less than QUIET_V twice running, the run goes on HOLD plus one check and stops
    (at the latest after CHECKS pauses). The lock time itself is judged afterwards from the detector's error."""
    deck = DEVICE.format(pins="\n".join(f"v{name} {name} 0 0" for name in BITS),
                         pincaps="\n".join(f"c{name} {name} 0 5f" for name in BITS), load=SLICER_LOAD,
                         pd=f"vpd pd 0 pwl(0 {{vdd}} {PD_RELEASE:.4e} {{vdd}} {PD_RELEASE + 50e-12:.4e} 0)", ic="")
    check = CHECK * PERIOD
    body = f""".param dvdd=0
{deck}
.control
{measure.pause_loop('xdut.vctrl', check, CHECKS, QUIET_V, 2, HOLD + check, MAX_STEP, start=PD_RELEASE)}
echo "lock_run_end_ns = $&tnow"
wrdata lock.txt v(xdut.a4) v(xdut.b0) v(xdut.vctrl) v(ck0) v(ck0r) v(ck180r)
.endc"""
    bench.simulate("rotator_lock", body)
    return lock_figures(bench)


def lock_figures(bench):
    """The lock run's figures: (lock time from pd's release or None, vctrl, delay at code 0, the detector's largest
    error and its peak-to-peak over the last HOLD, the run's end). The lock needs ck180r 500 +- 10 ps after ck0r at
    the end as well (a lock on two periods puts them together)."""
    t, columns = bench.table("lock.txt", 6)
    a4, b0, vctrl, ck0, ck0r, ck180r = columns.T
    half = bench.vdd / 2
    result = measure.settled(t, a4, b0, ck0r, ck180r, half, PD_RELEASE, HOLD, PERIOD, TOLERANCE_PS, SPACING_PS)
    if result["error_min_ps"] is None:
        raise SystemExit("rotator_lock: the delay line gave no clock at a4 or b0 after pd's release")
    locked = result["lock"] - PD_RELEASE if result["locked"] else None
    if locked is None:
        # no lock time: the bench goes on to the sweep at the run's last control voltage and prints rotator_locked = 0
        print(f"# rotator_lock: not locked at the end; errors over the last {HOLD * 1e9:.0f} ns "
              f"{result['error_min_ps']:.1f} to {result['error_max_ps']:.1f} ps, ck180r "
              f"{result['spacing_min_ps']} to {result['spacing_max_ps']} ps after ck0r")
    tail = t >= t[-1] - HOLD
    vlock = float(np.mean(vctrl[tail]))
    ref0, out0 = measure.edges(t, ck0, half, True), measure.edges(t, ck0r, half, True)
    d0 = np.mean([measure.delay_at(ref0, out0, t[-1] - k * PERIOD - 0.5e-9, PERIOD) for k in range(1, 11)])
    largest = max(abs(result["error_min_ps"]), abs(result["error_max_ps"]))
    return locked, vlock, d0 * 1e-12, largest, result["error_max_ps"] - result["error_min_ps"], t[-1]


def held_delay(t, ck0, ck0r, half):
    """Mean delay (ps) of the three ck0r edges that follow SHORT - 3.5, 2.5 and 1.5 ns against ck0, and the time
    of the last of them."""
    ref, out = measure.edges(t, ck0, half, True), measure.edges(t, ck0r, half, True)
    starts = [SHORT - k * PERIOD - 0.5e-9 for k in range(1, 4)]
    last = out[out > starts[0]]
    if last.size == 0:
        raise SystemExit(f"rotator_sweep: no ck0r edge after {starts[0] * 1e9:.1f} ns")
    return np.mean([measure.delay_at(ref, out, at, PERIOD) for at in starts]), last[0]


def sweep_run(bench, vlock, d0):
    codes, moves = sweep_codes()
    # predicted edge k (k = 0 is the last edge at code 0): the period stretches or shrinks by one step per move
    first = SETTLE + d0
    predicted = first + PERIOD * np.arange(len(codes) + 1) + STEP * np.concatenate([[0], np.cumsum(moves)])
    # the pins take edge k's code a quarter period after edge k - 2; the rotator registers it on x0's crossing for
    # edge k - 1 (less than half a period before that edge), so the pins lead the register by a quarter period at least
    schedule = [(predicted[k - 1] - 0.75 * PERIOD, code) for k, code in enumerate(codes, start=1)]
    pins, pincaps = pin_sources(schedule, bench.vdd)
    stop = predicted[-1] + 3 * PERIOD
    deck = DEVICE.format(pins=pins, pincaps=pincaps, load=SLICER_LOAD, pd="vpd pd 0 0", ic=measure.locked_ic("xdut", "{vic}", "{vdd}"))
    body = f""".param vic={vlock:.6f} dvdd=0
{deck}
.control
tran 10p {stop:.4e} 0 {MAX_STEP}
wrdata sweep.txt v(ck0) v(ck0r) v(ck180r) v(c0s) v(c1s) i(vdd)
alterparam dvdd=0.01
alterparam vic={vlock + 0.01:.6f}
reset
tran 10p {SHORT:.4e} 0 {MAX_STEP}
wrdata supply_high.txt v(ck0) v(ck0r)
.endc"""
    bench.simulate("rotator_sweep", body)
    half = bench.vdd / 2

    t, columns = bench.table("sweep.txt", 6)
    ck0, ck0r, ck180r, c0s, c1s, ivdd = columns.T
    th, high = bench.table("supply_high.txt", 2)
    nominal, last = held_delay(t, ck0, ck0r, half)
    # the sweep's start is the held code-0 run at vdd up to its pins' first move, which must follow the edges used
    if last >= schedule[0][0]:
        raise SystemExit(f"rotator_sweep: the pins move at {schedule[0][0] * 1e9:.3f} ns, before the supply "
                         f"comparison's last edge at {last * 1e9:.3f} ns")
    sensitivity = held_delay(th, *high.T, half)[0] - nominal
    ref, out, other = (measure.edges(t, w, half, True) for w in (ck0, ck0r, ck180r))
    out = out[out > first - PERIOD / 2]
    if out.size < len(codes) + 1:
        raise SystemExit(f"rotator_sweep: {out.size} ck0r edges, expected {len(codes) + 1}")
    out = out[:len(codes) + 1]
    miss = np.abs(out - predicted)
    if miss.max() > 250e-12:
        k = int(np.argmax(miss))
        raise SystemExit(f"rotator_sweep: ck0r edge {k} is {miss[k] * 1e12:.0f} ps from its prediction")
    delays = {+1: np.zeros(measure.CODES), -1: np.zeros(measure.CODES)}
    for k, (code, move) in enumerate(zip(codes, moves), start=1):
        delays[move][code] = measure.delay_at(ref, out, out[k] - 1e-12, PERIOD)
    # both sweeps give the steps in code order (code k to k + 1, the last 127 -> 0)
    steps = np.concatenate([measure.cycle_steps(delays[+1], PERIOD * 1e12),
                            measure.cycle_steps(delays[-1], PERIOD * 1e12)])
    window = (first + PERIOD / 2, predicted[-1] + PERIOD / 2)
    pulses = [p for wave in (ck0r, ck180r) for p in measure.pulses(t, wave, half, *window)]
    spaced = measure.spacing(out, other[(other > window[0]) & (other < window[1])], PERIOD)
    duties = [d for wave in (c0s, c1s) for d in measure.duty(t, wave, half, *window)]
    stepping = (t >= window[0]) & (t <= window[1])
    power = float(-np.trapezoid(ivdd[stepping], t[stepping]) / (t[stepping][-1] - t[stepping][0]) * bench.vdd * 1e3)
    return dict(steps=steps, pulse=min(pulses), spacing=spaced, duty=duties, sensitivity=sensitivity,
                delays=delays, power=power, inl=measure.inl(delays[+1], delays[-1], PERIOD * 1e12))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args()
    bench = Bench("rotator", CELLS, args.corner, folder=args.dir)
    try:
        locked, vlock, d0, residual, dither, run_end = lock_run(bench)
        result = sweep_run(bench, vlock, d0)
    except ValueError as error:
        raise SystemExit(f"rotator: {error}") from None
    steps = result["steps"]
    print(f"# {bench.made}: schematic rotator and clkbuf on transistors")
    # every figure is printed whether or not the loop held its lock: the limits judge the rows
    print(f"rotator_locked = {int(locked is not None)}")
    if locked is not None:
        print(f"lock_ns = {locked * 1e9:.1f}")
    print(f"lock_run_ns = {run_end * 1e9:.0f}")
    print(f"lock_residual_ps = {residual:.2f}")
    print(f"dither_ps = {dither:.2f}")
    print(f"vctrl_lock_v = {vlock:.4f}")
    print(f"delay_code0_ps = {d0 * 1e12:.1f}")
    print(f"max_step_ps = {steps.max():.2f}")
    print(f"min_step_ps = {steps.min():.2f}")
    print(f"wrap_step_up_ps = {steps[measure.CODES - 1]:.2f}")
    print(f"mean_step_ps = {steps.mean():.3f}")
    print(f"inl_ps = {result['inl']:.2f}")
    print(f"min_pulse_ps = {result['pulse']:.1f}")
    print(f"spacing_min_ps = {result['spacing'].min():.1f}")
    print(f"spacing_max_ps = {result['spacing'].max():.1f}")
    print(f"duty_min_pct = {min(result['duty']):.2f}")
    print(f"duty_max_pct = {max(result['duty']):.2f}")
    print(f"power_mw = {result['power']:.3f}")
    print(f"supply_ps_per_10mv = {result['sensitivity']:.2f}")
    np.savetxt(bench.folder / "delays.txt", np.column_stack([np.arange(measure.CODES), result["delays"][+1],
                                                             result["delays"][-1]]), fmt="%.3f",
               header="code delay_up_ps delay_down_ps (ck0r after ck0, modulo 1 ns)")
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in used):.0f}")


if __name__ == "__main__":
    main()
