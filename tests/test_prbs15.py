"""PRBS15 (the lane's longer design pattern): its recurrence against an independent list-based
construction, its period and balance, its longest runs, and bad seeds."""
import numpy as np
import pytest

from icdqlink.prbs import PATTERNS, prbs7, prbs15


def by_recurrence(n, seed):
    """a(n) = a(n-14) xor a(n-15) on a list whose first fifteen entries are the seed's bits,
    oldest first (register bit k holds a(-1-k))."""
    a = [(seed >> k) & 1 for k in range(14, -1, -1)]
    for _ in range(n):
        a.append(a[-14] ^ a[-15])
    return a[15:]


@pytest.mark.parametrize("seed", [0x0001, 0x7FFF, 0x2B5D])
def test_the_register_follows_the_recurrence(seed):
    assert prbs15(200, seed).tolist() == by_recurrence(200, seed)


def test_first_bits_from_seed_one():
    # a lone one at a(-1) reappears at a(13) (n - 14 = -1) and at a(14) (n - 15 = -1)
    assert prbs15(16, 0x0001).tolist() == [0] * 13 + [1, 1, 0]
    assert prbs15(16, 0x4000).tolist() == [1] + [0] * 13 + [1, 1]


def test_period_balance_and_longest_runs():
    bits = prbs15(32767 + 100, 0x2B5D)
    period = bits[:32767]
    assert np.array_equal(bits[32767:], period[:100])
    assert int(period.sum()) == 16384
    changes = np.flatnonzero(np.diff(np.concatenate([period, period[:40]])))
    runs = np.diff(changes)
    assert runs.max() == 15                      # fifteen ones, once a period
    assert not np.array_equal(prbs15(254, 0x2B5D)[:127], prbs7(127, 0x2B5D & 0x7F))


@pytest.mark.parametrize("seed", [0, 0x8000, -1, 2.5])
def test_bad_seed_refused(seed):
    with pytest.raises(ValueError):
        prbs15(10, seed)


def test_the_patterns_by_name():
    assert PATTERNS["prbs7"] is prbs7 and PATTERNS["prbs15"] is prbs15
