"""PRBS7: first bits derived from the recurrence, period, balance and maximal length, and bad seeds."""
from pathlib import Path

import numpy as np
import pytest

from icdqlink.prbs import prbs7

CASES = Path(__file__).parent / "cases"


def derived_bits():
    rows = [line.split() for line in (CASES / "prbs7_first_bits.txt").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    return {int(seed, 16): [int(c) for c in bits] for seed, bits in rows}


@pytest.mark.parametrize("seed", [0x7F, 0x01])
def test_first_bits_derived_from_the_recurrence(seed):
    expected = derived_bits()[seed]
    assert len(expected) == 14
    assert prbs7(14, seed).tolist() == expected


def test_period_and_balance():
    bits = prbs7(3 * 127)
    period = bits[:127]
    assert np.array_equal(bits[127:254], period) and np.array_equal(bits[254:], period)
    assert int(period.sum()) == 64 and int((period == 0).sum()) == 63
    # maximal length: every non-zero 7-bit window appears once per period (period 127, not less)
    windows = {tuple(np.roll(period, -k)[:7]) for k in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows


def test_other_seed_is_a_shift_of_the_same_sequence():
    a, b = prbs7(254, 0x7F), prbs7(127, 0x35)
    shifts = [k for k in range(127) if np.array_equal(a[k:k + 127], b)]
    assert len(shifts) == 1


@pytest.mark.parametrize("seed", [0, 0x80, -1, 1.5])
def test_bad_seed_refused(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed)


def test_bad_length_refused():
    with pytest.raises(ValueError):
        prbs7(-1)
