# ==============================================================================
# prbs.py -- PRBS7 pattern and its self-synchronising check
# ==============================================================================
"""PRBS7 (x^7 + x^6 + 1) bits."""

import numpy as np

PERIOD = 127


def prbs7(count, seed=0x7F):
    """count bits of PRBS7 from a non-zero 7-bit seed, first bit first."""
    if not 0 < seed < 128:
        raise ValueError("the PRBS7 seed must be a non-zero 7-bit value")
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for i in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits[i] = new
        state = ((state << 1) | new) & 0x7F
    return bits


def is_prbs7(bits):
    """True when every bit after the seventh follows x^7 + x^6 + 1."""
    b = np.asarray(bits, dtype=np.int8)
    if b.size < 8:
        return False
    return bool(np.all(b[7:] == (b[:-7] ^ b[1:-6])))
