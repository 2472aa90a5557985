"""The PAM-3 coder: the typed table, every 3-bit word, a long PRBS, rails, invalid and bad inputs."""
from itertools import product

import numpy as np
import pytest

from icdqlink import pam3
from icdqlink.prbs import prbs7

# The mapping as documented in icdqlink/pam3.py, typed again here: b2 b1 b0 -> (s0, s1).
TABLE = {"000": (0, 0), "001": (0, 1), "011": (0, 2), "010": (1, 2),
         "110": (2, 2), "111": (2, 1), "101": (2, 0), "100": (1, 0)}


@pytest.mark.parametrize("word", sorted(TABLE))
def test_every_word_codes_as_typed_and_decodes_back(word):
    bits = [int(c) for c in word]
    assert pam3.encode(bits).tolist() == list(TABLE[word])
    assert pam3.decode(TABLE[word]).tolist() == bits


def test_first_in_time_order():
    # b2 first: 1,0,0 is (1,0) while 0,0,1 is (0,1); s0 first: the pair (0,2) is 0 then 2
    assert pam3.encode([1, 0, 0, 0, 0, 1]).tolist() == [1, 0, 0, 1]
    assert pam3.decode([0, 2, 2, 0]).tolist() == [0, 1, 1, 1, 0, 1]


def test_long_prbs_round_trip():
    bits = prbs7(3 * 127 * 2)
    symbols = pam3.encode(bits)
    assert symbols.size == 2 * bits.size // 3
    decoded, invalid = pam3.decode(symbols, count_invalid=True)
    assert np.array_equal(decoded, bits) and invalid == 0


def test_one_level_error_flips_one_bit():
    # the reason for leaving out (1,1): every neighbour pair of a sent pair is one bit away
    for word, (s0, s1) in TABLE.items():
        for pos, delta in product((0, 1), (-1, 1)):
            pair = [s0, s1]
            pair[pos] += delta
            if not 0 <= pair[pos] <= 2 or tuple(pair) == pam3.UNUSED_PAIR:
                continue
            flipped = np.sum(pam3.decode(pair) != np.array([int(c) for c in word]))
            assert flipped == 1, (word, pair)


def test_unused_pair_decodes_as_stated_and_is_counted():
    bits, invalid = pam3.decode([1, 1, 0, 0, 1, 1], count_invalid=True)
    assert bits.tolist() == [0, 0, 0, 0, 0, 0, 0, 0, 0] and invalid == 2
    assert all(tuple(p) != (1, 1) for p in pam3.encode(prbs7(381)).reshape(-1, 2))


def test_rails():
    h, l = pam3.to_rails([0, 1, 2, 1])
    assert h.tolist() == [0, 1, 1, 1] and l.tolist() == [0, 0, 1, 0]
    assert pam3.from_rails(h, l).tolist() == [0, 1, 2, 1]
    symbols, invalid = pam3.from_rails([0, 1, 0], [1, 1, 0], count_invalid=True)
    assert symbols.tolist() == [1, 2, 0] and invalid == 1


@pytest.mark.parametrize("call", [
    lambda: pam3.encode([1, 0]),                  # not a multiple of 3
    lambda: pam3.encode([1, 0, 2]),               # not a bit
    lambda: pam3.decode([0, 1, 2]),               # odd number of symbols
    lambda: pam3.decode([0, 3]),                  # not a symbol
    lambda: pam3.decode([0.5, 1]),                # not a symbol
    lambda: pam3.to_rails([0, -1]),
    lambda: pam3.from_rails([0, 1], [1]),         # rails of unequal length
    lambda: pam3.from_rails([0, 2], [0, 0]),      # not a rail level
])
def test_garbled_input_refused(call):
    with pytest.raises(ValueError):
        call()
