"""The PAM-3 eye on synthetic waveforms of known opening.

The waveform: levels L0 < L1 < L2 with a post-cursor offset d (a symbol after a high symbol
sits d higher, after a low one d lower, after a middle one on its level):
    y_k = L[s_k] + d (s_(k-1) - 1)
and a raised-cosine transition of width Tr centred on each symbol boundary. The symbols are
every 4-symbol pattern of 0/1/2 in turn, so each worst case below occurs.

Known answers (d = 10 mV, Tr = 40 ps, UI = 62.5 ps). Height of an eye = its gap less 2 d.
A raised-cosine step from a to b crosses a threshold v at x = Tr/pi arccos(1 - 2 f) after the
transition starts, f = (v - a)/(b - a). With levels 0/100/210 mV the lower eye (threshold
50 mV) opens after the latest arriving crossing, the fall 220 -> 10 mV (f = 170/210), and
closes at the earliest leaving crossing, the rise 10 -> 200 mV (f = 40/190):
    open from x(170/210) - Tr/2 = 8.50 ps to UI - Tr/2 + x(40/190) = 54.64 ps, width 46.14 ps.
Its upper eye (threshold 155 mV): arriving -10 -> 200 (f = 165/210), leaving 200 -> 10
(f = 45/190): width 47.70 ps. Levels 0/110/210 mV are the mirror image (upper eye 80 mV,
same width 46.14 ps, lower eye 90 mV).
"""
from itertools import product

import numpy as np
import pytest

from icdqlink import eye
from icdqlink.eye import _widest_open_run

UI, TR, D = 62.5e-12, 40e-12, 0.010
PATTERN = [s for combo in product(range(3), repeat=4) for s in combo]      # 324 symbols


def x_cross(f):
    return 1e12 * TR / np.pi * np.arccos(1 - 2 * f)                          # ps


def synthetic(levels_mv, d=D, uniform=False, seed=7):
    """(t, v, t_start, checked symbols): a middle symbol before and after the checked ones."""
    sent = [1] + PATTERN + [1]
    levels = np.array(levels_mv) / 1e3
    y = [levels[s] + d * (prev - 1) for prev, s in zip([1] + sent[:-1], sent)]
    t_end = len(sent) * UI
    if uniform:
        t = np.arange(0, t_end + 0.1e-12, 0.2e-12)
    else:
        t = np.cumsum(np.random.default_rng(seed).uniform(0.05e-12, 0.3e-12, int(t_end / 0.1e-12)))
        t = np.concatenate(([0.0], t[t < t_end], [t_end]))
    k = np.rint(t / UI).astype(int)                          # the nearest boundary: y[k-1] -> y[k]
    y = np.concatenate(([y[0]], y, [y[-1]]))                  # y[k] is now at k + 1
    x = np.clip((t - (k * UI - TR / 2)) / TR, 0, 1)
    v = y[k] + (y[k + 1] - y[k]) * (1 - np.cos(np.pi * x)) / 2
    return t, v, UI, np.array(PATTERN)


def measure(levels_mv, **kw):
    t, v, t_start, symbols = synthetic(levels_mv, **kw)
    return eye.measure(t, v, UI, t_start, symbols)


def test_lower_eye_worst_known_height_and_width():
    e = measure((0, 100, 210))
    assert e.lower.height_mv == pytest.approx(80.0, abs=0.1)
    assert e.upper.height_mv == pytest.approx(90.0, abs=0.1)
    assert e.worst is e.lower and e.eye_height_mv == pytest.approx(80.0, abs=0.1)
    assert e.lower.threshold_mv == pytest.approx(50.0, abs=0.1)
    assert e.lower.open_from_ps == pytest.approx(x_cross(170 / 210) - 20, abs=0.2)   # 8.50
    assert e.lower.open_to_ps == pytest.approx(62.5 - 20 + x_cross(40 / 190), abs=0.2)  # 54.64
    assert e.eye_width_ps == pytest.approx(62.5 + x_cross(40 / 190) - x_cross(170 / 210), abs=0.2)
    assert e.upper.width_ps == pytest.approx(62.5 + x_cross(45 / 190) - x_cross(165 / 210), abs=0.2)
    assert 20 - 0.3 <= e.best_phase_ps <= 42.5 + 0.3          # on the flat part of the UI


def test_upper_eye_worst_in_the_other_order():
    e = measure((0, 110, 210))
    assert e.lower.height_mv == pytest.approx(90.0, abs=0.1)
    assert e.upper.height_mv == pytest.approx(80.0, abs=0.1)
    assert e.worst is e.upper and e.eye_height_mv == pytest.approx(80.0, abs=0.1)
    assert e.upper.threshold_mv == pytest.approx(160.0, abs=0.1)
    assert e.eye_width_ps == pytest.approx(62.5 + x_cross(40 / 190) - x_cross(170 / 210), abs=0.2)
    assert e.upper.open_from_ps == pytest.approx(x_cross(170 / 210) - 20, abs=0.2)


def test_levels_at_best_phase():
    e = measure((0, 100, 210))
    prev = np.array([1] + PATTERN[:-1])
    sym = np.array(PATTERN)
    expected = [1e3 * (lvl + D * (prev[sym == s] - 1).mean()) for s, lvl in enumerate((0, 0.1, 0.21))]
    assert e.levels_mv == pytest.approx(expected, abs=0.05)


def test_uniform_grid_gives_the_same_eye():
    a, b = measure((0, 100, 210)), measure((0, 100, 210), uniform=True)
    assert b.eye_height_mv == pytest.approx(a.eye_height_mv, abs=0.1)
    assert b.eye_width_ps == pytest.approx(a.eye_width_ps, abs=0.2)


def test_closed_eye_has_negative_height_and_no_width():
    e = measure((0, 100, 200), d=0.060)                          # 100 mV gap, 120 mV of ISI
    assert e.lower.height_mv == pytest.approx(-20.0, abs=0.1)
    assert e.upper.height_mv == pytest.approx(-20.0, abs=0.1)
    assert e.eye_width_ps == 0.0


def test_widest_run_wraps_round_the_ui():
    n = 300
    start, length = _widest_open_run(np.cos(2 * np.pi * np.arange(n) / n) - 0.5)   # open |phase| < 1/6
    assert length == pytest.approx(n / 3, abs=0.1) and start == pytest.approx(5 * n / 6, abs=0.1)
    assert _widest_open_run(np.ones(n)) == (0.0, float(n))


@pytest.mark.parametrize("first,second", [(10, 20), (20, 10)])
def test_widest_run_picked_in_both_orders(first, second):
    margin = -np.ones(100)
    margin[5:5 + first] = 1
    margin[50:50 + second] = 1
    start, length = _widest_open_run(margin)
    assert length == pytest.approx(20.0)                   # 20 open phases: 19 steps + half a step each end
    assert start == pytest.approx((5 if first == 20 else 50) - 0.5)


def bad(kind):
    t, v, t_start, symbols = synthetic((0, 100, 210))
    if kind == "nan":
        v = v.copy(); v[1000] = np.nan
    elif kind == "backwards":
        t = t.copy(); t[1000], t[1001] = t[1001], t[1000]
    elif kind == "short":
        keep = t < t[-1] - 1.5 * UI                              # the last checked symbol cut short
        t, v = t[keep], v[keep]
    elif kind == "symbol":
        symbols = symbols.copy(); symbols[3] = 3
    elif kind == "no high":
        symbols = np.minimum(symbols, 1)
    elif kind == "length":
        v = v[:-1]
    elif kind == "start":
        t_start = float("nan")
    return t, v, t_start, symbols


@pytest.mark.parametrize("kind", ["nan", "backwards", "short", "symbol", "no high", "length", "start"])
def test_garbled_waveform_or_symbols_refused(kind):
    t, v, t_start, symbols = bad(kind)
    with pytest.raises(ValueError):
        eye.measure(t, v, UI, t_start, symbols)


@pytest.mark.parametrize("offset_ui", [-0.4, 0.4])             # guessed early, guessed late
def test_align_start_from_a_rough_guess(offset_ui):
    t, v, t_start, symbols = synthetic((0, 100, 210))
    guess = t_start + offset_ui * UI
    assert eye.measure(t, v, UI, guess, symbols).eye_width_ps < 40.0     # the fold cuts the eye
    start = eye.align_start(t, v, UI, guess, symbols)
    e = eye.measure(t, v, UI, start, symbols)
    assert e.eye_height_mv == pytest.approx(80.0, abs=0.1)
    assert e.eye_width_ps == pytest.approx(62.5 + x_cross(40 / 190) - x_cross(170 / 210), abs=0.2)
