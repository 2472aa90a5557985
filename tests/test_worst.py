"""Worst-of picks, with unequal values in both orders."""
from types import SimpleNamespace

import pytest

from icdqlink import worst


@pytest.mark.parametrize("values,low,high", [([3.0, 1.0], (1.0, 1), (3.0, 0)),
                                             ([1.0, 3.0], (1.0, 0), (3.0, 1))])
def test_lowest_and_highest_both_orders(values, low, high):
    assert worst.lowest(values) == low
    assert worst.highest(values) == high


def test_per_seed_mapping():
    per_seed = {1: 96.0, 2: 94.5, 3: 97.2}
    assert worst.lowest(per_seed) == (94.5, 2)
    assert worst.highest({1: 4.0, 2: 11.0, 3: 7.5}) == (11.0, 2)


def test_steps_both_orders():
    assert worst.largest_step([0, 1, 3, 4]) == (2.0, 1)
    assert worst.smallest_step([0, 1, 3, 4]) == (1.0, 0)
    assert worst.largest_step([4, 3, 1, 0]) == (-1.0, 0)
    assert worst.smallest_step([4, 3, 1, 0]) == (-2.0, 1)


@pytest.mark.parametrize("heights,pick", [((40.0, 55.0), 0), ((55.0, 40.0), 1)])
def test_worst_eye_both_orders(heights, pick):
    eyes = [SimpleNamespace(height_mv=h) for h in heights]
    assert worst.worst_eye(*eyes) is eyes[pick]


@pytest.mark.parametrize("values", [[], {}, [1.0, float("nan")], [1.0, None], ["3", 1.0], [1.0, float("inf")]])
def test_missing_or_garbled_refused(values):
    with pytest.raises(ValueError):
        worst.lowest(values)
    with pytest.raises(ValueError):
        worst.highest(values)


def test_step_needs_two_values():
    with pytest.raises(ValueError):
        worst.largest_step([1.0])
    with pytest.raises(ValueError):
        worst.worst_eye()
