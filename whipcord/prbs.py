"""PRBS7 (x^7 + x^6 + 1), its PAM4 symbols, and the comparison of received bits against it."""

import numpy as np

GRAY_LEVEL = {(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3}
LEVEL_BITS = {level: bits for bits, level in GRAY_LEVEL.items()}
PERIOD = 127


def prbs7_bits(count, seed=0x7F):
    """Bits of the Fibonacci LFSR x^7 + x^6 + 1 from a non-zero seed."""
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be 1 to 127")
    state, bits = seed, []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state >> 6 & 1)
        state = ((state << 1) | new) & 0x7F
    return np.array(bits, dtype=np.int8)


def pam4_symbols(count, seed=0x7F):
    """PAM4 levels (-3, -1, 1, 3) from PRBS7 bit pairs, the first bit of a pair the MSB. The period is 127 symbols."""
    bits = prbs7_bits(2 * count, seed)
    return np.array([GRAY_LEVEL[(int(bits[2 * k]), int(bits[2 * k + 1]))] for k in range(count)], dtype=np.int8)


def symbol_bits(levels):
    """(msb, lsb) pairs of a level sequence, as an array of shape (n, 2)."""
    try:
        return np.array([LEVEL_BITS[int(level)] for level in levels], dtype=np.int8)
    except KeyError as error:
        raise ValueError(f"not a PAM4 level: {error}") from None


def compare(received, reference_period):
    """Best cyclic shift of the reference period against the received (msb, lsb) pairs.

    received: array (n, 2) of 0/1, n >= the period. reference_period: one period of levels.
    Returns (errors, bits compared, shift): received symbol k is compared with reference symbol (k + shift) mod period.
    """
    received = np.asarray(received)
    if received.ndim != 2 or received.shape[1] != 2 or not np.isin(received, (0, 1)).all():
        raise ValueError("received must be (n, 2) bits")
    period = len(reference_period)
    if len(received) < period:
        raise ValueError(f"{len(received)} symbols received, fewer than one period of {period}")
    reference = symbol_bits(reference_period)
    index = np.arange(len(received))
    errors = [int(np.sum(received != reference[(index + shift) % period])) for shift in range(period)]
    shift = int(np.argmin(errors))
    return errors[shift], received.size, shift
