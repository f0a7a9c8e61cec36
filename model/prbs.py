# ==============================================================================
# prbs.py : PRBS generators of the lane and the model
# ==============================================================================

import numpy as np

PRBS7_SEED = 0b1111111


def prbs7(count, seed=PRBS7_SEED):
    """b[n] = b[n-6] xor b[n-7] (x^7 + x^6 + 1); the seed's bits come first, MSB first."""
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed {seed} is not a non-zero 7-bit value")
    bits = [(seed >> (6 - k)) & 1 for k in range(7)]
    for n in range(7, count):
        bits.append(bits[n - 6] ^ bits[n - 7])
    return np.array(bits[:count], dtype=np.uint8)


def prbs31(count, seed=0x7FFFFFFF):
    """b[n] = b[n-28] xor b[n-31] (x^31 + x^28 + 1), filled 28 bits at a time."""
    if not 0 < seed < 2**31:
        raise ValueError(f"PRBS31 seed {seed} is not a non-zero 31-bit value")
    bits = np.zeros(count + 31, dtype=np.uint8)
    bits[:31] = [(seed >> (30 - k)) & 1 for k in range(31)]
    n = 31
    while n < count:
        step = min(28, count - n)
        bits[n:n + step] = bits[n - 28:n - 28 + step] ^ bits[n - 31:n - 31 + step]
        n += step
    return bits[:count]


def prbs_order(count, order, taps, seed=None):
    """A maximal-length sequence b[n] = b[n-taps[0]] xor b[n-order], for pattern sets."""
    seed = (1 << order) - 1 if seed is None else seed
    bits = np.zeros(max(count, order), dtype=np.uint8)
    bits[:order] = [(seed >> (order - 1 - k)) & 1 for k in range(order)]
    for n in range(order, count):
        bits[n] = bits[n - taps] ^ bits[n - order]
    return bits[:count]
