"""The project's one crossing finder (icdqlink.waveform.crossings): known times and senses on
a known waveform, both senses apart and together, and garbled inputs, which must fail."""
import numpy as np
import pytest

from icdqlink.spice import SpiceError
from icdqlink.waveform import crossings


def test_known_ramp_rising_falling_and_both():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert crossings(t, v, 0.25, rising=True) == pytest.approx([0.25])
    assert crossings(t, v, 0.25, rising=False) == pytest.approx([2.75])
    assert crossings(t, v, 0.25) == pytest.approx([0.25, 2.75])
    # a level nearer the top moves the rising crossing later and the falling one earlier
    assert crossings(t, v, 0.75) == pytest.approx([0.75, 2.25])


def test_clock_edges_in_time_order():
    # a clock of period 125 ps, 10 ps edges, rising crossing of 0.35 V at 30 + k 125 ps
    t = np.linspace(0, 1e-9, 4001)
    phase = (t - 25e-12) % 125e-12
    v = 0.7 * np.clip(np.minimum(phase / 10e-12, (72.5e-12 - phase) / 10e-12 + 1), 0, 1)
    rise, fall = crossings(t, v, 0.35, True), crossings(t, v, 0.35, False)
    assert rise[:3] == pytest.approx([30e-12, 155e-12, 280e-12], abs=0.05e-12)
    assert fall[:3] == pytest.approx([102.5e-12, 227.5e-12, 352.5e-12], abs=0.05e-12)
    both = crossings(t, v, 0.35)
    assert both.size == rise.size + fall.size
    assert np.all(np.diff(both) > 0)
    assert both[0] == pytest.approx(rise[0]) and both[1] == pytest.approx(fall[0])


def test_no_crossing_and_a_sample_on_the_level():
    t = np.linspace(0, 1, 11)
    assert crossings(t, np.zeros(11), 0.5).size == 0
    v = np.array([0, 0, 0.5, 1, 1, 1, 1, 1, 1, 1, 1], float)   # touches the level at t = 0.2
    assert crossings(t, v, 0.5, True) == pytest.approx([0.2])
    assert crossings(t, v, 0.5, False).size == 0


def test_two_samples_at_one_time_accepted():
    t = np.array([0.0, 1.0, 1.0, 2.0])
    v = np.array([0.0, 0.4, 0.6, 1.0])
    assert crossings(t, v, 0.5) == pytest.approx([1.0])


@pytest.mark.parametrize("t, v", [
    (np.linspace(0, 1, 11), np.zeros(5)),                       # unequal lengths
    (np.linspace(0, 1, 1), np.zeros(1)),                        # one sample
    (np.linspace(1, 0, 11), np.linspace(0, 1, 11)),             # time backwards
    (np.linspace(0, 1, 11), np.array([0, 1, np.nan] + [0] * 8)),  # not finite
    (np.zeros((2, 3)), np.zeros((2, 3))),                       # not 1-D
])
def test_garbled_input_fails(t, v):
    with pytest.raises(SpiceError):
        crossings(t, v, 0.5)


def test_a_sense_that_is_not_a_yes_or_no_fails():
    with pytest.raises(SpiceError):
        crossings([0, 1], [0, 1], 0.5, rising="up")
