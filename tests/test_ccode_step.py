import numpy as np
import pytest

from whipcord.lane import code_step, symbol_errors
from whipcord.prbs import PERIOD, compare, pam4_symbols, symbol_bits


def test_code_step_15_to_16_moves_every_bit_on_one_edge():
    points = code_step(15, 16, at=40e-9, edge=125e-12, vdd=1.8)
    assert len(points) == 5
    # most significant first: c4 rises, c3..c0 fall, all on the same edge
    assert points[0] == [(0.0, 0.0), (40e-9, 0.0), (pytest.approx(40.125e-9), 1.8)]
    for bit in points[1:]:
        assert bit == [(0.0, 1.8), (40e-9, 1.8), (pytest.approx(40.125e-9), 0.0)]
    # the other way round the edges swap
    back = code_step(16, 15, at=40e-9, edge=125e-12, vdd=1.8)
    assert [bit[-1][1] for bit in back] == [0.0, 1.8, 1.8, 1.8, 1.8]
    assert [bit[0][1] for bit in back] == [1.8, 0.0, 0.0, 0.0, 0.0]


def test_code_step_holds_the_bits_that_keep_their_value():
    points = code_step(5, 7, at=1e-9, edge=1e-10, vdd=1.71)
    levels = [(bit[0][1], bit[-1][1]) for bit in points]
    assert levels == [(0.0, 0.0), (0.0, 0.0), (1.71, 1.71), (0.0, 1.71), (1.71, 1.71)]
    assert all(bit[1][0] == 1e-9 and bit[2][0] == pytest.approx(1.1e-9) for bit in points)


@pytest.mark.parametrize("before, after, at, edge, vdd", [
    (15, 32, 1e-9, 1e-10, 1.8), (-1, 16, 1e-9, 1e-10, 1.8), (15, 15, 1e-9, 1e-10, 1.8), (15.0, 16, 1e-9, 1e-10, 1.8),
    (15, 16, 0.0, 1e-10, 1.8), (15, 16, 1e-9, 0.0, 1.8), (15, 16, 1e-9, -1e-10, 1.8), (15, 16, 1e-9, 1e-10, 0.0)])
def test_code_step_refuses_bad_input(before, after, at, edge, vdd):
    with pytest.raises(ValueError):
        code_step(before, after, at, edge, vdd)


def test_symbol_errors_places_the_errors_that_compare_counts():
    reference = pam4_symbols(PERIOD)
    shift = 37
    received = symbol_bits(np.roll(reference, -shift).tolist() * 2)[:200].copy()
    received[5, 0] ^= 1                   # one bit of symbol 5
    received[150, :] ^= 1                 # both bits of symbol 150
    errors, bits, found = compare(received, reference)
    assert (errors, bits, found) == (3, 400, shift)
    per_symbol = symbol_errors(received, reference, found)
    assert per_symbol.shape == (200,) and per_symbol.sum() == errors
    assert per_symbol[5] == 1 and per_symbol[150] == 2 and np.count_nonzero(per_symbol) == 2
    # a wrong shift finds errors everywhere, not at the two symbols
    assert np.count_nonzero(symbol_errors(received, reference, shift + 1)) > 50


def test_symbol_errors_refuses_garbled_input():
    reference = pam4_symbols(PERIOD)
    good = symbol_bits(reference)
    with pytest.raises(ValueError):
        symbol_errors(good[:, :1], reference, 0)
    with pytest.raises(ValueError):
        symbol_errors(np.where(good == 1, 2, 0), reference, 0)
    with pytest.raises(ValueError):
        symbol_errors(good, [], 0)
