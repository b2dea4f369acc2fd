"""Lane bench pieces: the bench transmitter, pulse-response analysis, threshold codes and word sampling."""

import numpy as np

from whipcord.prbs import symbol_bits

UI = 500e-12
TX_OUTER = 0.4  # V differential into 100 ohm, level +3
TX_EDGE = 60e-12
# Board coupling, each side, as the datasheet requires (X7R 0402, as on a PCIe board): the loop of 2 x (50 ohm TX +
# channel + 49.3 ohm term) through C/2 makes about a 10 us high-pass, which moves the baseline at the slicers by
# about 8 mV peak on PRBS31 at ss. 10 nF made it 1 us and 31.5 mV (design review R6-1). Every deck with the
# coupling takes this value.
COUPLING_F = 100e-9


def tx_pwl(levels, start, ui=UI, edge=TX_EDGE, outer=TX_OUTER):
    """PWL points (time, volts) of the P side's open-circuit source; the N side is its negative.

    A 50 ohm source per side into 100 ohm differential halves the open-circuit swing, so level +3 is
    2 * outer / 2 = outer per side open-circuit. Symbol n starts its edge at start + n * ui.
    """
    points, previous = [(0.0, 0.0)], 0.0
    for n, level in enumerate(levels):
        value = outer * level / 3.0
        t = start + n * ui
        points += [(t, previous), (t + edge, value)]
        previous = value
    end = start + len(levels) * ui
    points += [(end, previous), (end + edge, 0.0)]
    return points


def pwl_text(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def pulse_cursor(time, response, launch, ui=UI):
    """Peak of a pulse response and its delay from the symbol's launch: (cursor volts, delay seconds, pre, post)."""
    time, response = np.asarray(time, float), np.asarray(response, float)
    if time.shape != response.shape or len(time) < 2 or not np.isfinite(response).all():
        raise ValueError("the pulse response needs matching, finite time and voltage")
    after = time >= launch
    if not after.any():
        raise ValueError("no response after the launch")
    index = int(np.argmax(np.where(after, response, -np.inf)))
    peak, delay = float(response[index]), float(time[index] - launch)
    if peak <= 0:
        raise ValueError("the pulse response has no positive peak")
    pre = float(np.interp(time[index] - ui, time, response))
    post = float(np.interp(time[index] + ui, time, response))
    return peak, delay, pre, post


def worst_eye(time, response, instant, ui=UI, before=3, after=15):
    """Worst-case inner eye height at one sampling instant from a pulse response per PAM4 level:
    2 h0 - 2 * 3 * sum |h_k|, the cursor against the largest interference that the outer levels can add."""
    time, response = np.asarray(time, float), np.asarray(response, float)
    cursor = float(np.interp(instant, time, response))
    others = [instant + k * ui for k in range(-before, after + 1) if k and time[0] <= instant + k * ui <= time[-1]]
    interference = float(np.sum(np.abs(np.interp(others, time, response))))
    return 2 * cursor - 6 * interference, cursor


def sampling_phase(time, response, launch, ui=UI, guard=50e-12, step=5e-12, span=1.6e-9):
    """The delay after launch whose worst-case eye, taken as the smallest over delay - guard, delay and
    delay + guard, is largest: the eye's centre rather than the pulse's peak. Returns (delay, cursor, eye)."""
    time, response = np.asarray(time, float), np.asarray(response, float)
    if time.shape != response.shape or len(time) < 2 or not np.isfinite(response).all():
        raise ValueError("the pulse response needs matching, finite time and voltage")
    if launch + span + guard > time[-1]:
        raise ValueError("the pulse response ends before the search span")
    delays = np.arange(guard, span, step)
    scores = np.array([min(worst_eye(time, response, launch + delay + shift, ui)[0] for shift in (-guard, 0.0, guard))
                       for delay in delays])
    # the middle of the run of delays that tie with the best, so that a flat optimum is taken at its centre
    best = int(np.argmax(scores))
    tied = np.abs(scores - scores[best]) <= 1e-6 + 1e-3 * abs(scores[best])
    low, high = best, best
    while low > 0 and tied[low - 1]:
        low -= 1
    while high + 1 < len(delays) and tied[high + 1]:
        high += 1
    delay = float(delays[(low + high) // 2])
    cursor = worst_eye(time, response, launch + delay, ui)[1]
    if cursor <= 0:
        raise ValueError("no sampling phase has a positive cursor")
    return delay, cursor, float(scores[(low + high) // 2])


def threshold_codes(cursor_per_level, step, middle=63.5):
    """Thresholds midway between the PAM4 levels (+-1, +-3 times the cursor) and their DAC codes.

    Returns [(threshold volts, code, distance to the DAC's reach in volts)] for t0 (low), t1, t2 (high).
    """
    if step <= 0:
        raise ValueError("the DAC step must be positive")
    reach = middle * step
    result = []
    for threshold in (-2 * cursor_per_level, 0.0, 2 * cursor_per_level):
        code = int(round(middle + threshold / step))
        if not 0 <= code <= 127:
            raise ValueError(f"threshold {threshold * 1e3:.1f} mV lies beyond the DAC's reach")
        result.append((threshold, code, reach - abs(threshold)))
    return result


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(6, -1, -1)]


def crossings(time, voltage, level, rising=True):
    """Times at which the voltage crosses the level in the given direction, by linear interpolation."""
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    above = voltage > level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    return time[edges] + (level - voltage[edges]) * (time[edges + 1] - time[edges]) / (voltage[edges + 1] - voltage[edges])


def words(time, bits, clock, threshold, after=0.0):
    """The 16-bit words on clock's falling edges after the given time: array (words, 16), column 0 = d15."""
    bits = np.asarray(bits, float)
    if bits.ndim != 2 or bits.shape[0] != 16 or bits.shape[1] != len(time):
        raise ValueError("sixteen data waveforms are needed, d15 first")
    instants = [t for t in crossings(time, clock, threshold, rising=False) if t > after]
    if not instants:
        raise ValueError("the word clock never falls")
    samples = np.array([np.interp(instants, time, wave) for wave in bits]).T
    return (samples > threshold).astype(np.int8), np.array(instants)


def symbols_from_words(word_bits):
    """(msb, lsb) pairs in time order from words whose d15/d14 hold the oldest symbol."""
    word_bits = np.asarray(word_bits)
    if word_bits.ndim != 2 or word_bits.shape[1] != 16:
        raise ValueError("words must have 16 bits")
    return word_bits.reshape(-1, 8, 2).reshape(-1, 2)


def code_step(before, after, at, edge, vdd, width=5):
    """PWL points (time, volts) of each bit of a code stepped from before to after, most significant bit first:
    every bit moves on the same linear edge from at to at + edge, as the outputs of one clocked register do, and a
    bit that keeps its value holds it."""
    if not all(isinstance(code, int) and 0 <= code < 2 ** width for code in (before, after)):
        raise ValueError(f"the codes must be whole numbers 0 to {2 ** width - 1}")
    if before == after:
        raise ValueError("a code step needs two different codes")
    if not at > 0 or not edge > 0 or not vdd > 0:
        raise ValueError("the step's time, edge and supply must be positive")
    result = []
    for bit in range(width - 1, -1, -1):
        start, end = vdd * ((before >> bit) & 1), vdd * ((after >> bit) & 1)
        result.append([(0.0, start), (at, start), (at + edge, end)])
    return result


def symbol_errors(received, reference_period, shift):
    """Bit errors of each received (msb, lsb) pair against the reference period at a cyclic shift, as compare()
    counts them: received symbol k against reference symbol (k + shift) mod period."""
    received = np.asarray(received)
    if received.ndim != 2 or received.shape[1] != 2 or not np.isin(received, (0, 1)).all():
        raise ValueError("received must be (n, 2) bits")
    reference = symbol_bits(reference_period)
    if not len(reference):
        raise ValueError("the reference period is empty")
    index = (np.arange(len(received)) + shift) % len(reference)
    return np.sum(received != reference[index], axis=1)
