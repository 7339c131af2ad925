import numpy as np
import pytest

from lawdq.prbs import prbs, prbs7

# order: second tap of x^order + x^tap + 1
POLYNOMIALS = {7: 6, 9: 5, 11: 9, 15: 14, 23: 18}

# PRBS7 (x^7 + x^6 + 1) from all ones
PRBS7_START = "0000001000001100001010001111001000101100111010100111110100001110"


def test_prbs7_known_start():
    bits = prbs7(len(PRBS7_START))
    assert "".join(str(bit) for bit in bits) == PRBS7_START


def test_prbs7_period_and_ones():
    bits = prbs7(2 * 127)
    assert bits.dtype == np.int8
    assert set(np.unique(bits)) == {0, 1}
    assert int(bits[:127].sum()) == 64
    assert np.array_equal(bits[:127], bits[127:])


def test_default_seed_is_all_ones():
    assert np.array_equal(prbs(7, 300), prbs7(300))
    assert np.array_equal(prbs(9, 300), prbs(9, 300, 0x1FF))


@pytest.mark.parametrize("order", sorted(POLYNOMIALS))
def test_recurrence(order):
    bits = prbs(order, 5000, state=0x5)
    k = np.arange(order, bits.size)
    assert np.array_equal(bits[k], bits[k - order] ^ bits[k - POLYNOMIALS[order]])


@pytest.mark.parametrize("order", [7, 9, 11, 15])
def test_maximal_length(order):
    period = 2 ** order - 1
    bits = prbs(order, period + order - 1).astype(np.int64)

    # every non-zero state appears exactly once in a period
    windows = np.zeros(period, dtype=np.int64)
    for position in range(order):
        windows = (windows << 1) | bits[position:position + period]
    assert np.unique(windows).size == period
    assert 0 not in windows
    assert int(bits[:period].sum()) == 2 ** (order - 1)


def test_prbs23_period():
    period = 2 ** 23 - 1
    bits = prbs(23, period + 200)
    assert int(bits[:period].sum()) == 2 ** 22
    assert np.array_equal(bits[:200], bits[period:])
    assert not np.array_equal(bits[:200], bits[period - 1:period + 199])


def test_seed_continues_the_sequence():
    # the register holds the last seven bits, the oldest at the top
    bits = prbs7(60)
    state = int("".join(str(bit) for bit in bits[33:40]), 2)
    assert np.array_equal(prbs7(20, state), bits[40:])


def test_other_seed_same_cycle():
    bits = prbs7(127, state=0x15)
    reference = prbs7(254)
    text = "".join(map(str, reference))
    assert "".join(map(str, bits)) in text
    assert not np.array_equal(bits, reference[:127])


@pytest.mark.parametrize("order, count, state", [
    (8, 10, None), (31, 10, None), ("7", 10, None), (7.0, 10, None),
    (7, 0, None), (7, -5, None), (7, 10.0, None), (7, None, None),
    (7, 10, 0), (7, 10, 0x80), (7, 10, -1), (7, 10, 1.5),
])
def test_bad_arguments(order, count, state):
    with pytest.raises(ValueError):
        prbs(order, count, state)


def test_prbs7_bad_seed():
    with pytest.raises(ValueError):
        prbs7(10, state=0)
