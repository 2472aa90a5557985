"""PRBS7, polynomial x^7 + x^6 + 1, as a Fibonacci LFSR (and PRBS15, x^15 + x^14 + 1, the same way).

The sequence obeys a(n) = a(n-6) xor a(n-7). The 7-bit register holds the last seven bits,
bit k holding a(n-1-k) (bit 0 the newest, bit 6 the oldest); the seed is that register before
the first output bit, so the seed itself is not output. Each step outputs the new bit
a(n) = bit 6 xor bit 5 and shifts it in at bit 0. A non-zero seed gives the maximal length:
period 2^7 - 1 = 127, with 64 ones and 63 zeros in each period. Seed 0x7F starts
0000001 0000011 (derived step by step from the recurrence in tests/cases/prbs7_first_bits.txt,
which the tests hold this function to).
"""
import numpy as np


def prbs7(n, seed=0x7F):
    """The first n bits of PRBS7 from `seed` (1..127), as an array of 0/1 (uint8)."""
    if not 0 < int(seed) <= 0x7F or int(seed) != seed:
        raise ValueError(f"PRBS7 seed must be 1..127, got {seed!r}")
    if int(n) != n or n < 0:
        raise ValueError(f"PRBS7 length must be a whole number >= 0, got {n!r}")
    state = int(seed)
    bits = np.empty(int(n), dtype=np.uint8)
    for k in range(int(n)):
        new = ((state >> 6) ^ (state >> 5)) & 1          # a(n) = a(n-7) xor a(n-6)
        state = ((state << 1) | new) & 0x7F
        bits[k] = new
    return bits


def prbs15(n, seed=0x7FFF):
    """The first n bits of PRBS15, x^15 + x^14 + 1, from `seed` (1..32767), as prbs7 does it:
    a(n) = a(n-14) xor a(n-15); the 15-bit register holds the last fifteen bits, bit k holding
    a(n-1-k), the seed is that register before the first output bit; period 2^15 - 1 = 32767,
    with 16384 ones. Its longest run is 15 equal bits, against PRBS7's 7."""
    if not 0 < int(seed) <= 0x7FFF or int(seed) != seed:
        raise ValueError(f"PRBS15 seed must be 1..32767, got {seed!r}")
    if int(n) != n or n < 0:
        raise ValueError(f"PRBS15 length must be a whole number >= 0, got {n!r}")
    state = int(seed)
    bits = np.empty(int(n), dtype=np.uint8)
    for k in range(int(n)):
        new = ((state >> 14) ^ (state >> 13)) & 1        # a(n) = a(n-15) xor a(n-14)
        state = ((state << 1) | new) & 0x7FFF
        bits[k] = new
    return bits


PATTERNS = {"prbs7": prbs7, "prbs15": prbs15}
