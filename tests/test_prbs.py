import numpy as np
import pytest

from whipcord.prbs import PERIOD, compare, pam4_symbols, prbs7_bits, symbol_bits


def test_prbs7_period_and_balance():
    bits = prbs7_bits(2 * PERIOD)
    assert np.array_equal(bits[:PERIOD], bits[PERIOD:])
    assert bits[:PERIOD].sum() == 64
    for shift in range(1, PERIOD):
        assert not np.array_equal(bits[:PERIOD], np.roll(bits[:PERIOD], shift))


def test_prbs7_known_start():
    # all-ones seed: the first 7 bits are the seed, then x^7 + x^6 feedback gives 0 0 0 0 0 0 1
    assert list(prbs7_bits(14)) == [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1]


def test_pam4_gray_map_and_period():
    symbols = pam4_symbols(2 * PERIOD)
    assert np.array_equal(symbols[:PERIOD], symbols[PERIOD:])
    bits = prbs7_bits(8)
    assert list(symbols[:4]) == [{(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3}[(bits[2 * k], bits[2 * k + 1])] for k in range(4)]
    assert list(symbol_bits([-3, -1, 1, 3]).ravel()) == [0, 0, 0, 1, 1, 1, 1, 0]


def test_compare_finds_shift_and_counts_errors():
    period = pam4_symbols(PERIOD)
    received = symbol_bits(pam4_symbols(3 * PERIOD)[37:37 + 2 * PERIOD + 10])
    errors, bits, shift = compare(received, period)
    assert (errors, bits, shift) == (0, 2 * (2 * PERIOD + 10), 37)
    received[5, 0] ^= 1
    received[200, 1] ^= 1
    assert compare(received, period)[0] == 2


def test_compare_swapped_bits_fail():
    received = symbol_bits(pam4_symbols(PERIOD))[:, ::-1].copy()
    assert compare(received, pam4_symbols(PERIOD))[0] > 40


def test_compare_rejects_short_or_garbled():
    with pytest.raises(ValueError):
        compare(symbol_bits(pam4_symbols(100)), pam4_symbols(PERIOD))
    with pytest.raises(ValueError):
        compare(np.full((PERIOD, 2), 2), pam4_symbols(PERIOD))
    with pytest.raises(ValueError):
        compare(np.zeros(PERIOD), pam4_symbols(PERIOD))
