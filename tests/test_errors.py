"""Bit errors after aligning the latency once: known latency and injected errors, short inputs."""
import numpy as np
import pytest

from icdqlink.errors import align_and_count
from icdqlink.prbs import prbs7


def received(sent, latency, flips, seed=3):
    """`latency` garbage bits, then the sent bits with the bits at `flips` (sent indices) inverted."""
    got = np.array(sent).copy()
    got[list(flips)] ^= 1
    return np.concatenate((np.random.default_rng(seed).integers(0, 2, latency), got))


@pytest.mark.parametrize("latency", [0, 13, 40])           # the search's first, a middle, its last
def test_known_latency_and_errors(latency):
    sent = prbs7(400)
    got = received(sent, latency, flips=[5, 100, 333])     # 5 falls in the warm-up
    errors, checked, found = align_and_count(sent, got, max_latency=40, warmup=20)
    assert found == latency
    assert errors == 2
    assert checked == min(400 - 20, len(got) - 20 - 40)


def test_asked_number_of_bits():
    sent = prbs7(400)
    got = received(sent, 7, flips=[50, 300])               # 300 lies beyond the 254 checked
    assert align_and_count(sent, got, 20, warmup=10, bits=254) == (1, 254, 7)


def test_clean_stream_has_no_errors():
    sent = prbs7(300)
    assert align_and_count(sent, received(sent, 9, []), 30)[0:3:2] == (0, 9)


def test_room_is_exact():
    # 300 sent, 309 received, latencies up to 30: room for min(300, 309 - 30) = 279 bits
    sent = prbs7(300)
    assert align_and_count(sent, received(sent, 9, []), 30, bits=279) == (0, 279, 9)


@pytest.mark.parametrize("kwargs", [dict(bits=280), dict(warmup=290), dict(bits=0)])
def test_too_short_refused(kwargs):
    sent = prbs7(300)
    with pytest.raises(ValueError):
        align_and_count(sent, received(sent, 9, []), 30, **kwargs)


@pytest.mark.parametrize("got", [[0, 1, 2, 1] * 50, [0.5] * 200, [[0, 1]] * 100])
def test_garbled_bits_refused(got):
    with pytest.raises(ValueError):
        align_and_count(prbs7(200), got, 5)


def test_bad_latency_refused():
    with pytest.raises(ValueError):
        align_and_count(prbs7(200), prbs7(200), -1)


# ---------------------------------------------------------------- align, the project's one alignment

from icdqlink.errors import align  # noqa: E402
from icdqlink.spice import SpiceError  # noqa: E402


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
