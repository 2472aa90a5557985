"""Tests of the strobe's settled duty and phases (model/strobe.py per_period, judged): known
per-period falls, the divider's two-period pattern averaged, a drifting path refused, the
phases compared modulo the UI, and a window that holds too few periods."""
import numpy as np
import pytest

from icdqlink.spice import SpiceError
from model import strobe

P, UI = strobe.PERIOD, strobe.UI


def falls(duties, even_phase=10e-12, start=1e-9):
    src = np.arange(0.0, 5e-9, UI)
    even = start + even_phase + P * np.arange(len(duties))
    odd = even + P / 2 + np.asarray(duties)
    return even, odd, src


def test_per_period_gives_each_period_and_judged_the_last_pair():
    duties = [8e-12, 5e-12, 3.4e-12, 2.8e-12, 3.0e-12, 2.8e-12, 3.0e-12]
    even, odd, src = falls(duties)
    per = strobe.per_period(even, odd, src, 1e-12, 0.0, 3e-9)
    assert per[:, 2] == pytest.approx(duties)
    assert per[:, 0] == pytest.approx(11e-12) and per[:, 1] == pytest.approx(11e-12 + np.array(duties))
    (e, o, d), drift = strobe.judged(per)
    assert d == pytest.approx(2.9e-12) and drift == pytest.approx(0.0, abs=1e-18)
    assert e == pytest.approx(11e-12) and o == pytest.approx(13.9e-12)


def test_an_odd_fall_after_the_window_is_left_out():
    even, odd, src = falls([3e-12] * 6)
    per = strobe.per_period(even, odd, src, 0.0, 0.0, odd[4] - 1e-12)
    assert len(per) == 4


@pytest.mark.parametrize("last", [4.0e-12, 1.8e-12])
def test_a_path_still_moving_is_refused_either_way(last):
    duties = [3e-12, 3e-12, last, last]
    even, odd, src = falls(duties)
    with pytest.raises(SpiceError):
        strobe.judged(strobe.per_period(even, odd, src, 0.0, 0.0, 3e-9))


def test_phases_near_the_ui_compare_modulo_the_ui():
    even, odd, src = falls([3e-12] * 4, even_phase=UI - 0.1e-12)
    per = strobe.per_period(even, odd, src, 0.05e-12, 0.0, 3e-9)
    per[2:, 0] = 0.05e-12                      # the last pair just past the UI's end
    (e, _, _), drift = strobe.judged(per)
    assert drift < 0.2e-12 and (e < 0.2e-12 or e > UI - 0.2e-12)


def test_too_few_periods_fail():
    even, odd, src = falls([3e-12] * 3)
    with pytest.raises(SpiceError):
        strobe.judged(strobe.per_period(even, odd, src, 0.0, 0.0, 3e-9))
    assert strobe.per_period(even, odd, src, 0.0, 5e-9, 6e-9) is None
