"""Tests of the peak-distortion analysis (model/pda.py) on synthetic responses whose expected
figures are derived from the responses' steps (the derivations in the comments), and
of its worst-of picks with unequal values in both orders."""
import numpy as np
import pytest

from icdqlink.spice import SpiceError
from model import pda

UI = 62.5e-12
DT = 0.25e-12
T = np.arange(-1e-9, 6e-9, DT)
D = 500e-12                                   # the channel's delay in these cases
DELTA = 0.25                                  # level step (open-circuit volts)
V_PLAIN = np.array([[0.0] * 3, [DELTA] * 3, [2 * DELTA] * 3])    # v[a, p], no FFE


def steps(*parts):
    """A sum of ideal steps: parts = (height, delay)."""
    return sum(h * (T >= d) for h, d in parts).astype(float)


def responses(er, ef, v=V_PLAIN, xtalk=(0.0, 0.0)):
    return pda.Responses(T, er, ef, v, UI, xtalk)


def test_a_clean_channel_leaves_the_levels_apart():
    e = steps((1.0, D))
    r = responses(e, e)
    times = D + np.arange(-0.5, 1.5, 0.02) * UI
    lo, hi = pda.extremes(r, times)
    mid = np.argmin(abs(times - (D + UI / 2)))
    assert lo[mid] == pytest.approx([0, DELTA, 2 * DELTA])
    assert hi[mid] == pytest.approx([0, DELTA, 2 * DELTA])
    low, up = pda.eyes(times, lo, hi)
    assert low.height == pytest.approx(DELTA) and up.height == pytest.approx(DELTA)
    assert low.width == pytest.approx(UI, abs=0.05 * UI)


def test_one_post_cursor_closes_both_eyes_as_derived():
    # pulse cursors 0.8 (main) and 0.2 (first post-cursor): each eye is
    # (V2 - V1) 0.8 - (V2 - V0) 0.2 = 0.8 D - 0.4 D = 0.4 D
    e = steps((0.8, D), (0.2, D + UI))
    r = responses(e, e)
    t = np.array([D + UI / 2])
    lo, hi = pda.extremes(r, t)
    assert lo[0] == pytest.approx([0.0, 0.8 * DELTA, 1.6 * DELTA])
    assert hi[0] == pytest.approx([0.4 * DELTA, 1.2 * DELTA, 2.0 * DELTA])


def test_unequal_edges_close_the_upper_eye_more():
    # rising edges carry a 0.2 tail one UI late, falling ones none. Derived at mid-symbol:
    # level 0: from 2 or 1 the fall is complete: 0; level 1: from 0 (rising) 0.8 D, from 2 D;
    # level 2: from 0 1.6 D, from 1 1.8 D. Lower eye 0.8 D - 0 = 0.8 D, upper 1.6 D - D = 0.6 D.
    er = steps((0.8, D), (0.2, D + UI))
    ef = steps((1.0, D))
    r = responses(er, ef)
    times = D + np.arange(-0.5, 1.5, 0.02) * UI
    lo, hi = pda.extremes(r, times)
    mid = np.argmin(abs(times - (D + UI / 2)))
    assert lo[mid] == pytest.approx([0.0, 0.8 * DELTA, 1.6 * DELTA])
    assert hi[mid] == pytest.approx([0.0, DELTA, 2 * DELTA])
    low, up = pda.eyes(times, lo, hi)
    assert low.height == pytest.approx(0.8 * DELTA)
    assert up.height == pytest.approx(0.6 * DELTA)
    assert pda.worst(low, up).name == "upper"
    # swapped: the tail on the falling edges closes the lower eye instead
    lo2, hi2 = pda.extremes(responses(ef, er), times)
    low2, up2 = pda.eyes(times, lo2, hi2)
    assert low2.height == pytest.approx(0.6 * DELTA) and up2.height == pytest.approx(0.8 * DELTA)
    assert pda.worst(low2, up2).name == "lower"


def test_ffe_tap_cancels_the_post_cursor():
    # v[a, p] = D (a - 0.25 p): a tap of a quarter of the step on the previous symbol against a
    # 0.2 / 0.8 post-cursor. Derived: y = 0.8 V(a0, a-1) + 0.2 V(a-1, a-2)
    # = D (0.8 a0 - 0.2 a-1 + 0.2 a-1 - 0.05 a-2) = D (0.8 a0 - 0.05 a-2): the first post-cursor
    # is cancelled and the tap's own echo two symbols back closes each eye by 2 x 0.05 D:
    # 0.8 D - 0.1 D = 0.7 D (against 0.4 D without the tap)
    e = steps((0.8, D), (0.2, D + UI))
    v = np.array([[DELTA * (a - 0.25 * p) for p in range(3)] for a in range(3)])
    r = responses(e, e, v)
    lo, hi = pda.extremes(r, np.array([D + UI / 2]))
    assert (lo[0, 1] - hi[0, 0]) == pytest.approx(0.7 * DELTA, abs=1e-9)
    assert (lo[0, 2] - hi[0, 1]) == pytest.approx(0.7 * DELTA, abs=1e-9)


def test_crosstalk_widens_every_level_by_its_extremes():
    e = steps((1.0, D))
    r = responses(e, e, xtalk=(-0.01, 0.02))
    lo, hi = pda.extremes(r, np.array([D + UI / 2]))
    assert lo[0] == pytest.approx([-0.01, DELTA - 0.01, 2 * DELTA - 0.01])
    assert hi[0] == pytest.approx([0.02, DELTA + 0.02, 2 * DELTA + 0.02])


@pytest.mark.parametrize("first, second", [(0.03, -0.01), (-0.01, 0.03)])
def test_crosstalk_takes_its_worst_alignment(first, second):
    # two narrow cursors half a UI apart: only an alignment on one of them, not between, counts;
    # the extremes are 2 x amplitude x each cursor's positive and negative parts
    t = np.arange(0, 3e-9, DT)
    x = first * (abs(t - 1e-9) < 2e-12) + second * (abs(t - 1e-9 - 3 * UI - UI / 2) < 2e-12)
    lo, hi, phi = pda.crosstalk_extremes(t, x, UI, 0.25)
    assert hi - lo == pytest.approx(2 * 0.25 * 0.03, rel=1e-6)
    assert (hi, lo) == pytest.approx((0.015, 0.0))       # the 0.03 cursor, whichever comes first


@pytest.mark.parametrize("a, b, expect", [(0.02, 0.03, "x"), (0.03, 0.02, "y")])
def test_worst_eye_in_either_order(a, b, expect):
    x = pda.Eye("x", a, 0.0, 0.0, 30e-12)
    y = pda.Eye("y", b, 0.0, 0.0, 20e-12)
    assert pda.worst(x, y).name == expect
    assert pda.worst(y, x).name == expect
    assert pda.worst(x, y, by="width").name == "y"


def test_garbled_or_short_responses_fail():
    e = steps((1.0, D))
    bad = e.copy()
    bad[100] = np.nan
    with pytest.raises(SpiceError):
        pda.extremes(responses(bad, e), np.array([D]))
    with pytest.raises(SpiceError):
        pda.extremes(pda.Responses(T[:1000], e[:1000], e[:1000], V_PLAIN, UI), np.array([D]))
    with pytest.raises(SpiceError):
        pda.extremes(responses(e, e, v=np.zeros((2, 3))), np.array([D]))


def test_aperture_filter_averages_a_step_into_a_ramp():
    t = np.arange(0, 200e-12, DT)
    y = (t >= 100e-12).astype(float)
    f = pda.aperture_filter(t, y, 10e-12)
    assert np.interp(100e-12, t, f) == pytest.approx(0.5, abs=0.03)
    assert np.interp(96e-12, t, f) < 0.15 and np.interp(104e-12, t, f) > 0.85


def test_pattern_eye_of_a_clean_channel_and_of_a_post_cursor():
    from model import pattern
    t = np.arange(-1e-9, 6e-9, 0.25e-12)
    ramp = lambda d: np.clip((t - d) / 10e-12 + 0.5, 0, 1)
    e = 0.5 * ramp(D)                                   # a gain of 0.5, 10 ps edges
    xs = [np.zeros_like(t), np.zeros_like(t)]
    v = np.array([[0.0] * 3, [0.2] * 3, [0.4] * 3])
    h, w, _ = pattern.eye(t, e, e, v, xs, 0.5, 0.0, centre=D + UI / 2)
    assert h == pytest.approx(0.1, abs=1e-3)            # 0.5 x the 0.2 V step
    # the 0 <-> 2 edges cross a threshold at a quarter (or three quarters) of their 10 ps swing,
    # 2.5 ps off their 50 % point, each side: UI - 5 ps
    assert w == pytest.approx(UI - 5e-12, abs=0.5e-12)
    # a 20 % post-cursor, derived from the steps: each eye 0.8 x 0.2 x 0.5 - 0.2 x 0.4 x 0.5 = 0.04 V at most
    # (the lane's pattern need not meet the worst case, so at most that, and above 0)
    e2 = 0.4 * ramp(D) + 0.1 * ramp(D + UI)
    h2, _, _ = pattern.eye(t, e2, e2, v, xs, 0.5, 0.0, centre=D + UI / 2)
    assert 0.0 < h2 <= 0.04 + 1e-3


# ---------------------------------------------------------------- the FFE code the model chooses

from types import SimpleNamespace as _Eye

from model.stage import choose_ffe


def test_ffe_choice_takes_the_largest_opening_area_in_either_order():
    # code 3 is taller but narrower: 15.4 mV x 11.8 ps (182) against 13.4 mV x 14.9 ps (199)
    tall = _Eye(height=15.4e-3, width=11.8e-12)
    wide = _Eye(height=13.4e-3, width=14.9e-12)
    assert choose_ffe({1: wide, 3: tall}) == 1
    assert choose_ffe({3: tall, 1: wide}) == 1
    assert choose_ffe({1: tall, 3: wide}) == 3


def test_ffe_choice_counts_a_closed_eye_as_no_opening_and_breaks_ties():
    closed = _Eye(height=-5e-3, width=0.0)
    thin = _Eye(height=1e-3, width=1e-12)
    assert choose_ffe({0: closed, 7: thin}) == 7
    assert choose_ffe({7: thin, 0: closed}) == 7
    same = _Eye(height=2.0, width=3.0)                   # exact areas (units do not matter here)
    assert choose_ffe({4: same, 2: same}) == 2           # equal openings: the smaller code
    taller = _Eye(height=3.0, width=2.0)                 # equal area, greater height wins
    assert choose_ffe({5: same, 6: taller}) == 6
    assert choose_ffe({6: taller, 5: same}) == 6


def test_ffe_choice_refuses_an_empty_table():
    with pytest.raises(ValueError):
        choose_ffe({})
