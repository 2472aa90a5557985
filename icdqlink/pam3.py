"""The PAM-3 coder: three bits to two ternary symbols, and the two driver rails per symbol.

This is the project's one definition of the code; the logic codes it the same way.
Symbols: 0 low (0 V at the pad), 1 middle (VDDQ/4), 2 high (VDDQ/2). Bits b2 b1 b0, b2 first
in time, become the pair (s0, s1), s0 first in time.

Mapping. Of the nine pairs, the middle-middle pair (1, 1) is left out. The other eight form a
ring around it in which each pair differs from the next by one level in one symbol, and a
3-bit Gray cycle is laid around that ring. So every slicer error of one level in one symbol
(the likely error: a neighbour level) flips exactly one of the three bits, and no sent pair
has both symbols at the middle level, where both eyes are smallest:

    b2 b1 b0 : 000    001    011    010    110    111    101    100
    (s0, s1) : (0,0)  (0,1)  (0,2)  (1,2)  (2,2)  (2,1)  (2,0)  (1,0)

The unused pair (1, 1) decodes to 000; decode(..., count_invalid=True) also returns how many
pairs were (1, 1).

Rails, thermometer coded: (h, l) = (0, 0) low, (1, 0) middle, (1, 1) high, i.e. h = s >= 1 and
l = s == 2. The rail pair (0, 1) is never sent; at the driver it turns on pull-up group B and
pull-down group D, three legs each way like (1, 0), so it drives the middle level, and
from_rails reads it as the middle symbol (1), counting it with count_invalid=True.
"""
import numpy as np

CODE = {(0, 0, 0): (0, 0), (0, 0, 1): (0, 1), (0, 1, 1): (0, 2), (0, 1, 0): (1, 2),
        (1, 1, 0): (2, 2), (1, 1, 1): (2, 1), (1, 0, 1): (2, 0), (1, 0, 0): (1, 0)}
UNUSED_PAIR = (1, 1)
UNUSED_DECODES_TO = (0, 0, 0)
_DECODE = {pair: bits for bits, pair in CODE.items()}
_DECODE[UNUSED_PAIR] = UNUSED_DECODES_TO


def _digits(values, allowed, what):
    a = np.asarray(values)
    if a.ndim != 1:
        raise ValueError(f"{what} must be a 1-D sequence")
    if a.size and not np.all(np.isin(a, allowed)):
        raise ValueError(f"{what} must hold only {allowed}")
    return a.astype(int)


def encode(bits):
    """Bits (0/1, a multiple of 3 long) -> symbols (0/1/2, two per three bits)."""
    b = _digits(bits, [0, 1], "bits")
    if b.size % 3:
        raise ValueError(f"{b.size} bits is not a multiple of 3")
    return np.array([s for word in b.reshape(-1, 3) for s in CODE[tuple(word)]], dtype=int)


def decode(symbols, count_invalid=False):
    """Symbols (0/1/2, an even number) -> bits; with count_invalid, (bits, number of (1, 1) pairs)."""
    s = _digits(symbols, [0, 1, 2], "symbols")
    if s.size % 2:
        raise ValueError(f"{s.size} symbols is not a whole number of pairs")
    pairs = [tuple(p) for p in s.reshape(-1, 2)]
    bits = np.array([b for p in pairs for b in _DECODE[p]], dtype=int)
    invalid = sum(p == UNUSED_PAIR for p in pairs)
    return (bits, invalid) if count_invalid else bits


def to_rails(symbols):
    """Symbols -> rails (h, l): h = 1 for the middle and high levels, l = 1 for the high level."""
    s = _digits(symbols, [0, 1, 2], "symbols")
    return (s >= 1).astype(int), (s == 2).astype(int)


def from_rails(h, l, count_invalid=False):
    """Rails (h, l) -> symbols; (0, 1) reads as the middle symbol, counted with count_invalid."""
    h = _digits(h, [0, 1], "rail h")
    l = _digits(l, [0, 1], "rail l")
    if h.size != l.size:
        raise ValueError(f"rails differ in length: h {h.size}, l {l.size}")
    symbols = h + l                                # (0,0)->0, (1,0)->1, (1,1)->2, (0,1)->1
    invalid = int(np.sum((h == 0) & (l == 1)))
    return (symbols, invalid) if count_invalid else symbols
