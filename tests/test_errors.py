"""Latency alignment (icdqlink.errors.align, the project's one alignment): known latency of
either sign, injected errors, ties, and windows that must fail."""
import numpy as np
import pytest

from icdqlink.errors import align
from icdqlink.spice import SpiceError


def test_align_known_latency_either_sign_and_errors():
    rng = np.random.default_rng(1)
    sent = rng.integers(0, 3, 200)
    late = np.concatenate([rng.integers(0, 3, 7), sent])              # 7 symbols late
    assert align(sent, late, range(-20, 21), 20, 100) == (7, 0)
    assert align(sent, sent[5:], range(-20, 21), 20, 100) == (-5, 0)  # 5 symbols early
    bad = late.copy()
    bad[7 + 30] = (bad[7 + 30] + 1) % 3                               # one symbol wrong
    bad[7 + 125] = (bad[7 + 125] + 2) % 3                             # beyond the window: not counted
    assert align(sent, bad, range(-20, 21), 20, 100) == (7, 1)


def test_align_latencies_in_either_order():
    rng = np.random.default_rng(2)
    sent = rng.integers(0, 2, 150)
    got = np.concatenate([rng.integers(0, 2, 11), sent])
    assert align(sent, got, range(0, 30), 0, 100) == (11, 0)
    assert align(sent, got, range(29, -1, -1), 0, 100) == (11, 0)


def test_align_tie_keeps_the_first_latency_given():
    sent = [0, 1] * 20                      # period 2: every even latency fits
    assert align(sent, sent + [0, 1] * 4, range(0, 8), 0, 30) == (0, 0)
    assert align(sent, sent + [0, 1] * 4, range(7, -1, -1), 0, 30) == (6, 0)


def test_align_exchanged_streams_compare_every_received_symbol():
    # received[i] against sent[lag + i] for every i: the streams exchanged, latencies = lags
    rng = np.random.default_rng(3)
    sent = rng.integers(0, 3, 64)
    received = sent[5:45]
    assert align(received, sent, range(21)) == (5, 0)
    bad = received.copy()
    bad[[7, 30]] = (bad[[7, 30]] + 1) % 3
    assert align(bad, sent, range(21)) == (5, 2)
    # a tail that matches at a large lag but would leave received symbols uncompared is not tried
    tail_sent = [0] * 40 + [1, 2] * 4
    tail_received = [1, 2] * 4 + [0] * 4
    assert align(tail_received, tail_sent, range(41)) == (0, 8)


@pytest.mark.parametrize("args", [
    ([0, 1, 0], [0, 1, 0, 1], [2], 0, None),       # the one latency runs past the received end
    ([0, 1, 0], [0, 1, 0, 1], [], 0, None),        # no latency to try
    ([0, 1, 0], [0, 1, 0, 1], [0], 0, 0),          # nothing to compare
    ([0, 1, 0], [0, 1, 0, 1], [0], 2, 2),          # window beyond the sent stream
    ([[0, 1]], [0, 1, 0, 1], [0], 0, None),        # not 1-D
])
def test_align_refuses_what_it_cannot_compare(args):
    with pytest.raises(SpiceError):
        align(*args)
