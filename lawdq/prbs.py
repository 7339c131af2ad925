"""Fibonacci LFSR pseudo-random bit sequences."""

import numpy as np

# order: second tap of x^order + x^tap + 1
TAPS = {7: 6, 9: 5, 11: 9, 15: 14, 23: 18}


def prbs(order, count, state=None):
    """Return `count` bits of the PRBS of `order` as an int8 array of 0 and 1.

    `state` holds the last `order` output bits, the oldest in the top bit, so the
    register shifts left and feeds back bit[order-1] xor bit[tap-1]. It must be
    non-zero and defaults to all ones. From all ones PRBS7 starts 0000001000001.
    """
    if isinstance(order, bool) or not isinstance(order, (int, np.integer)) or order not in TAPS:
        raise ValueError(f"PRBS order must be one of {sorted(TAPS)}, got {order!r}")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)):
        raise ValueError(f"bit count must be an integer, got {count!r}")
    if count < 1:
        raise ValueError(f"bit count must be at least 1, got {count}")
    mask = (1 << order) - 1
    if state is None:
        state = mask
    if isinstance(state, bool) or not isinstance(state, (int, np.integer)):
        raise ValueError(f"seed must be an integer, got {state!r}")
    if state <= 0 or state > mask:
        raise ValueError(f"seed must be a non-zero {order}-bit value, got {state:#x}")
    tap = TAPS[order]

    # history first, oldest bit leading
    bits = np.empty(order + count, dtype=np.int8)
    for position in range(order):
        bits[position] = (int(state) >> (order - 1 - position)) & 1

    # The sequence also obeys the squared polynomial, out[k] = out[k-order*s] ^ out[k-tap*s]
    # for s = 2, 4, 8 ..., so we fill blocks of tap*s bits with s doubled as the record grows.
    total = order + count
    filled = order
    while filled < total:
        spread = 1
        while 2 * spread * order <= filled:
            spread *= 2
        end = min(filled + tap * spread, total)
        bits[filled:end] = (bits[filled - order * spread:end - order * spread]
                            ^ bits[filled - tap * spread:end - tap * spread])
        filled = end
    return bits[order:].copy()


def prbs7(count, state=0x7F):
    """PRBS7 (x^7 + x^6 + 1), all ones by default."""
    return prbs(7, count, state)
