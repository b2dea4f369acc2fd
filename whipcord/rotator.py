"""The phase rotator's measurements: clock edges, the delay of ck0r against ck0 at each code, the steps of the
128-code cycle with its wrap, the narrowest pulse, the spacing of the two outputs, duty cycle and lock time.

Times are in seconds in and picoseconds out. A waveform that is missing, too short, not finite or without the edges
a figure needs stops the bench (ValueError): a figure is never a default."""

import numpy as np

CODES = 128


def _wave(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise ValueError(f"a waveform needs matching time and value vectors of 3 points or more, not {t.shape}, {v.shape}")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("the waveform's time runs backwards")
    return t, v


def edges(t, v, level, rising):
    """Times at which v crosses level upwards (rising=True) or downwards, linearly interpolated."""
    t, v = _wave(t, v)
    above = v > level
    k = np.nonzero(above[1:] != above[:-1])[0]
    k = k[above[k + 1] == bool(rising)]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def pulses(t, v, level, start=None, stop=None):
    """Widths of the high and low pulses wholly inside [start, stop]: (narrowest high, narrowest low) in ps."""
    t, v = _wave(t, v)
    up, down = edges(t, v, level, True), edges(t, v, level, False)
    lo = t[0] if start is None else start
    hi = t[-1] if stop is None else stop
    marks = sorted([(x, 1) for x in up if lo <= x <= hi] + [(x, 0) for x in down if lo <= x <= hi])
    high, low = [], []
    for (x0, kind0), (x1, kind1) in zip(marks, marks[1:]):
        if kind0 == kind1:
            raise ValueError(f"two {'rising' if kind0 else 'falling'} edges in a row at {x0 * 1e9:.4f} ns")
        (high if kind0 == 1 else low).append(x1 - x0)
    if not high or not low:
        raise ValueError("no whole high and low pulse in the window")
    return min(high) * 1e12, min(low) * 1e12


def delay_at(reference, edges_out, at, period):
    """Delay in ps, in [0, period), of the first output edge after time at against the last reference edge
    at or before it."""
    later = edges_out[edges_out > at]
    if later.size == 0:
        raise ValueError(f"no output edge after {at * 1e9:.3f} ns")
    edge = later[0]
    before = reference[reference <= edge]
    if before.size == 0:
        raise ValueError(f"no reference edge before {edge * 1e9:.3f} ns")
    return ((edge - before[-1]) % period) * 1e12


def cycle_steps(delays_ps, period_ps):
    """Steps of one turn of the code: step k is delay(k + 1) - delay(k), the last the wrap 127 -> 0, each taken
    modulo the period into (-period/2, period/2]. The delays are per code 0..127 in ps, each modulo the period."""
    d = np.asarray(delays_ps, dtype=float)
    if d.shape != (CODES,) or not np.isfinite(d).all():
        raise ValueError(f"one finite delay per code is needed, {CODES} of them, not {d.shape}")
    raw = np.roll(d, -1) - d
    steps = (raw + period_ps / 2) % period_ps - period_ps / 2
    steps[steps == -period_ps / 2] = period_ps / 2
    turn = steps.sum()
    if abs(turn - period_ps) > 0.25 * period_ps:
        raise ValueError(f"the 128 steps add up to {turn:.1f} ps, not one period of {period_ps:.1f} ps")
    return steps


def inl(delays_up, delays_down, period_ps):
    """Integral non-linearity in ps: each code's delay is the mean of its up and down sweeps (taken the short way
    round the period), the delays are unwrapped into one rising turn, and the result is the largest distance from
    their least-squares straight line. The delays are per code 0..127 in ps, each modulo the period."""
    up, down = (np.asarray(d, dtype=float) for d in (delays_up, delays_down))
    if up.shape != (CODES,) or down.shape != (CODES,) or not (np.isfinite(up).all() and np.isfinite(down).all()):
        raise ValueError(f"one finite delay per code and sweep is needed, {CODES} of each")
    mean = up + np.array([wrapped(b - a, period_ps) for a, b in zip(up, down)]) / 2
    codes = np.arange(CODES)
    ideal = period_ps * codes / CODES
    turn = mean[0] + ideal + np.array([wrapped(d - mean[0] - i, period_ps) for d, i in zip(mean, ideal)])
    slope, offset = np.polyfit(codes, turn, 1)
    if abs(slope * CODES - period_ps) > 0.25 * period_ps:
        raise ValueError(f"the delays turn by {slope * CODES:.1f} ps over the cycle, not one period of {period_ps:.1f} ps")
    return float(np.max(np.abs(turn - (offset + slope * codes))))


def spacing(edges_a, edges_b, period):
    """Delay in ps of each edge of b after the last edge of a before it, modulo the period."""
    out = []
    for x in edges_b:
        before = edges_a[edges_a <= x]
        if before.size:
            out.append(((x - before[-1]) % period) * 1e12)
    if not out:
        raise ValueError("no edge pair for the spacing")
    return np.array(out)


def duty(t, v, level, start, stop):
    """High time over period of every whole cycle in [start, stop], in %: (lowest, highest)."""
    up, down = edges(t, v, level, True), edges(t, v, level, False)
    up = up[(up >= start) & (up <= stop)]
    values = []
    for a, b in zip(up, up[1:]):
        fall = down[(down > a) & (down < b)]
        if fall.size != 1:
            raise ValueError(f"{fall.size} falling edges between rising edges at {a * 1e9:.3f} and {b * 1e9:.3f} ns")
        values.append(100 * (fall[0] - a) / (b - a))
    if not values:
        raise ValueError("no whole cycle for the duty cycle")
    return min(values), max(values)


def lock_time(edge_times, errors_ps, tolerance_ps, hold):
    """Time of the first edge after which the phase error stays within tolerance to the last edge, which must come
    at least hold seconds later; raises if the loop never settles."""
    times, errors = np.asarray(edge_times, dtype=float), np.asarray(errors_ps, dtype=float)
    if times.size == 0 or times.shape != errors.shape or not np.isfinite(errors).all():
        raise ValueError("no phase error to judge the lock")
    outside = np.nonzero(np.abs(errors) > tolerance_ps)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first >= times.size or times[-1] - times[first] < hold:
        raise ValueError(f"the loop did not stay within {tolerance_ps} ps for {hold * 1e9:.0f} ns before the end")
    return times[first]


def wrapped(value, period):
    """value taken modulo period into (-period/2, period/2]."""
    result = (value + period / 2) % period - period / 2
    return period / 2 if result == -period / 2 else result


def code_for(target, delay_code0, step, period, codes=CODES):
    """The code whose delay, counted from the delay at code 0 in steps of step, lies nearest target modulo the
    period (all in the same unit). The code turns through 0 like the rotator's: a target just before code 0's delay
    gives code 127, not -1."""
    if not step > 0 or not period > 0 or not np.isfinite([target, delay_code0]).all():
        raise ValueError("the code needs a positive step and period and a finite target and delay")
    return int(round(((target - delay_code0) % period) / step)) % codes


def nearer_code(target, first, delay_first, step, period, codes=CODES):
    """After a held run at code first gave delay_first: the code that the miss points to, or first itself when the
    miss is within half a step."""
    miss = wrapped(target - delay_first, period)
    if abs(miss) <= step / 2:
        return first
    return (first + int(round(miss / step))) % codes


def locked_ic(instance, vctrl, vdd):
    """The .ic line of a rotator that starts locked, in the state a hold leaves but with vctrl at its lock: the
    loss-of-clock detector's nodes ok and okl high (with the pins static at the operating point they would read the
    clock as lost and preset vctrl), the acquisition latch crs low (the fine pump only), the detector's sampler at
    "down" (ts3 high), the registers' last stages at code 0 (fs3, gs3 high) and the output latch reset (lq low).
    The registers' and the sampler's last stages are dynamic nodes: with their clocks static at the operating point
    they float, and left to the solver they sat at 0.8 V, half-enabling the interpolator's units so that x0 never
    crossed. vctrl and vdd are numbers or parameter expressions."""
    nodes = ([("vctrl", vctrl), ("ok", vdd), ("okl", vdd), ("crs", 0), ("ts3", vdd), ("lq", 0)]
             + [(f"fs3[{bit}]", vdd) for bit in range(9)] + [(f"gs3[{bit}]", vdd) for bit in range(5)])
    return ".ic " + " ".join(f"v({instance}.{node})={value}" for node, value in nodes)


def pause_loop(node, check, checks, quiet_v, quiet, tail, max_step, start=0.0):
    """ngspice control lines of a power-up run that pauses every check seconds (at most checks pauses) from start
    on and compares v(node) with the last pause; once it has moved less than quiet_v that many pauses running, the
    run goes on tail seconds and stops. Afterwards $&tnow is the run's end and $&quiet the last count of quiet
    pauses."""
    return f"""let vprev = -1
let quiet = 0
let tend = 0
let k = 0
stop when time > {start + check:.4e}
tran 10p {start + checks * check:.4e} 0 {max_step}
while k < {checks}
  let k = k + 1
  let n = length(time)
  let tnow = time[n-1]
  if tend > 0
    break
  end
  let vnow = v({node})[n-1]
  if abs(vnow - vprev) < {quiet_v}
    let quiet = quiet + 1
  else
    let quiet = 0
  end
  let vprev = vnow
  let tn = tnow + {check:.4e}
  if quiet >= {quiet}
    let tend = tnow + {tail:.4e}
    let tn = tend
  end
  delete all
  stop when time > $&tn
  resume
end"""


def settled(t, early, reference, out0, out180, level, start, hold, period, tolerance_ps, spacing_ps):
    """Whether the rotator ends locked, judged over the last hold seconds of a record: out0 rises once a period
    (within a tenth of it), out180 follows out0 by spacing_ps = (least, most) and the detector's error (each rising
    edge of early against the nearest of reference) stays within tolerance_ps. The lock time is the first early
    edge after start from which the error stays within tolerance to the end. A dead or unlocked rotator is a result
    (locked False, figures None where there are no edges), never an error; a waveform that cannot be read is."""
    t = _wave(t, early)[0]
    for wave in (reference, out0, out180):
        _wave(t, wave)
    window = t[-1] - hold
    if window < start:
        raise ValueError(f"the record ends {(t[-1] - start) * 1e9:.1f} ns after the start, less than the judged window")
    edges_due = round(hold / period) - 1
    result = dict(locked=False, lock=None, spacing_min_ps=None, spacing_max_ps=None, error_min_ps=None,
                  error_max_ps=None, edges=0)
    rises = edges(t, out0, level, True)
    rises = rises[rises >= window]
    result["edges"] = int(rises.size)
    periodic = rises.size >= edges_due and np.all(np.abs(np.diff(rises) - period) < period / 10)
    followers = edges(t, out180, level, True)
    followers = followers[followers >= window]
    if rises.size and followers.size:
        gaps = spacing(rises, followers, period)
        result["spacing_min_ps"], result["spacing_max_ps"] = float(gaps.min()), float(gaps.max())
    late, ref = edges(t, early, level, True), edges(t, reference, level, True)
    late = late[late >= start]
    steady = False
    if late.size and ref.size:
        errors = np.array([(x - ref[np.argmin(np.abs(ref - x))]) * 1e12 for x in late])
        tail = late >= window
        if tail.sum() >= edges_due:
            result["error_min_ps"], result["error_max_ps"] = float(errors[tail].min()), float(errors[tail].max())
            steady = bool(np.all(np.abs(errors[tail]) <= tolerance_ps))
        outside = np.nonzero(np.abs(errors) > tolerance_ps)[0]
        first = 0 if outside.size == 0 else outside[-1] + 1
        if steady and first < late.size:
            result["lock"] = float(late[first])
    spaced = result["spacing_min_ps"] is not None and (spacing_ps[0] <= result["spacing_min_ps"]
                                                       and result["spacing_max_ps"] <= spacing_ps[1])
    result["locked"] = bool(periodic and spaced and steady)
    return result
