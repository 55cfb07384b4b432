"""PRBS7 (x^7 + x^6 + 1), the pattern that the lane and the logic's checker use."""

import numpy as np

PERIOD = 127


def prbs7(count, seed=0x7F):
    """count bits of PRBS7 from a 7-bit seed (not zero). Bit n is the register's top bit before step n."""
    state = int(seed) & 0x7F
    if state == 0:
        raise ValueError("a PRBS7 seed of zero gives only zeros")
    bits = np.empty(int(count), dtype=np.int8)
    for n in range(int(count)):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits[n] = (state >> 6) & 1
        state = ((state << 1) | new) & 0x7F
    return bits


def nibbles(bits):
    """Group a bit stream four at a time, first bit in D0: shape (N, 4)."""
    bits = np.asarray(bits)
    if len(bits) % 4:
        raise ValueError("a nibble stream needs a multiple of four bits")
    return bits.reshape(-1, 4)
