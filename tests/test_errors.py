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
