"""Tests of the slicer trim's measurements in icdqlink.rx: trim_step_min_mv (the least step of a
trim in the direction that it moves) and steady_level (a slowly settling node's level in its
periodic steady state): known answers, a factor of 2, a swapped sign, a table that is not
monotonic, worst picks in both orders, and inputs that must fail."""
import math

import numpy as np
import pytest

from icdqlink import rx

MV = 1e-3


# ---------------------------------------------------------------- trim_step_min_mv
def test_least_step_of_a_rising_table():
    t = [0.0, 2.0, 5.0, 6.0, 10.0]                      # steps 2, 3, 1, 4 mV
    assert rx.trim_step_min_mv([MV * v for v in t]) == pytest.approx((1.0, 2))
    # twice the table, twice the figure
    assert rx.trim_step_min_mv([2 * MV * v for v in t])[0] == pytest.approx(2.0)


def test_a_falling_trim_gives_the_same_least_step():
    # a trim that lowers the trip point as its code rises moves the other way: its steps count
    # in that direction, so the figure is the same as the mirrored table's, not negative
    t = [10.0, 6.0, 5.0, 2.0, 0.0]                      # steps -4, -1, -3, -2 mV
    assert rx.trim_step_min_mv([MV * v for v in t]) == pytest.approx((1.0, 1))
    assert rx.trim_step_min_mv([-MV * v for v in t]) == pytest.approx((1.0, 1))


def test_a_table_that_is_not_monotonic_is_negative():
    # a step against the direction that the trim moves (code 15 against code 0)
    t = [0.0, 2.0, 1.5, 4.0]
    assert rx.trim_step_min_mv([MV * v for v in t]) == pytest.approx((-0.5, 1))
    # the top bit's step falling back (as a trim's top unit on the wrong node): negative
    fault = [40.3, 41.6, 44.5, 45.8, 53.0, 54.2, 56.8, 58.0, 0.7, 2.2, 5.3, 6.8, 14.4, 15.6, 18.5, 19.6]
    value, k = rx.trim_step_min_mv([MV * v for v in fault])
    assert value < 0 and k == 11
    good = [-42.5, -40.2, -36.5, -34.7, -24.7, -22.9, -19.5, -17.9, 0.7, 2.2, 5.3, 6.8, 14.4, 15.6, 18.5, 19.6]
    assert rx.trim_step_min_mv([MV * v for v in good]) == pytest.approx((1.1, 14))


@pytest.mark.parametrize("table, expected", [([0.0, 0.3, 5.0, 9.0], (0.3, 0)), ([0.0, 4.0, 8.0, 8.3], (0.3, 2)),
                                             ([0.0, 3.0, 3.2, 7.0, 7.1], (0.1, 3))])
def test_the_least_step_wherever_it_lies(table, expected):
    assert rx.trim_step_min_mv([MV * v for v in table]) == pytest.approx(expected)


def test_a_trim_that_does_not_move_reads_zero():
    assert rx.trim_step_min_mv([0.01] * 4) == pytest.approx((0.0, 0))


def test_a_wide_bracket_enters_its_steps_at_its_nearer_ends():
    t = [MV * v for v in (0.0, 2.0, 4.0, 6.0)]
    # brackets of 0.5 mV or less are the trip points as found
    assert rx.trim_step_min_mv(t, [0.3e-3, 0.5e-3, 0.2e-3, 0.4e-3]) == pytest.approx((2.0, 0))
    # a 1.2 mV bracket at code 2 takes 0.6 mV off each of its two steps
    value, k = rx.trim_step_min_mv(t, [0.0, 0.0, 1.2e-3, 0.0])
    assert value == pytest.approx(1.4) and k == 1
    # two wide neighbours: both halves off their shared step
    assert rx.trim_step_min_mv(t, [0.0, 1.0e-3, 2.0e-3, 0.0]) == pytest.approx((0.5, 1))


@pytest.mark.parametrize("trips, widths", [
    ([0.01], None),                                     # one code: no step
    ([], None),
    ([0.0, float("nan"), 0.01], None),
    ([0.0, 0.005, 0.01], [0.0, math.inf, 0.0]),         # a trip point beyond the levels tried
    ([0.0, 0.005, 0.01], [0.0, -1e-4, 0.0]),
    ([0.0, 0.005, 0.01], [0.0, 0.0]),
    ([[0.0, 0.005], [0.01, 0.02]], None),
    (["a", 0.005], None),
])
def test_garbled_or_missing_tables_fail(trips, widths):
    with pytest.raises(ValueError):
        rx.trim_step_min_mv(trips, widths)


def test_a_bad_tolerance_fails():
    with pytest.raises(ValueError):
        rx.trim_step_min_mv([0.0, 0.001], [0.0, 0.0], tol=float("nan"))


# ---------------------------------------------------------------- steady_level
P = 125e-12


def _node(departure, tau=1e-9):
    """A node whose periodic ripple (of zero mean, clocked at 50 ps + n P) rides on 0.05 V, with
    a slow departure from that state decaying from `departure`: (time, node, ripple)."""
    t = np.arange(0.0, 1.5e-9, 0.25e-12)
    phase = ((t - 50e-12) % P) / P
    ripple = 2e-3 * np.sin(2 * np.pi * phase) + 1.5e-3 * np.cos(2 * np.pi * phase) - 0.4e-3 * np.cos(4 * np.pi * phase)
    return t, 0.05 + ripple + departure * np.exp(-t / tau), ripple


def test_steady_level_takes_the_slow_departure_off():
    t, v, ripple = _node(4e-3)
    for n in (2, 5, 9):
        at = 50e-12 + n * P - 1e-12
        want = 0.05 + float(np.interp(at, t, ripple))
        assert rx.steady_level(t, v, at, P, 0.05) == pytest.approx(want, abs=20e-6)
        # the departure left in the node at that instant is what it takes off (millivolts)
        assert float(np.interp(at, t, v)) - want > 1e-3


def test_steady_level_follows_the_departure_and_the_mean():
    t, v4, _ = _node(4e-3)
    _, v8, _ = _node(8e-3)
    at = 50e-12 + 3 * P - 1e-12
    a, b = rx.steady_level(t, v4, at, P, 0.05), rx.steady_level(t, v8, at, P, 0.05)
    assert a == pytest.approx(b, abs=40e-6)            # twice the departure: the same steady level
    # a node already in its steady state is left as it is; a mean 2 mV higher lifts the level by 2 mV
    _, v0, ripple = _node(0.0)
    assert rx.steady_level(t, v0, at, P, 0.05) == pytest.approx(float(np.interp(at, t, v0)), abs=2e-6)
    assert rx.steady_level(t, v0, at, P, 0.052) - rx.steady_level(t, v0, at, P, 0.05) == pytest.approx(2e-3)


def test_steady_level_refuses_a_period_outside_the_waveform_or_garbled_input():
    t, v, _ = _node(4e-3)
    with pytest.raises(ValueError):
        rx.steady_level(t, v, 30e-12, P, 0.05)           # the period around it starts before the waveform
    with pytest.raises(ValueError):
        rx.steady_level(t, v, t[-1] - 10e-12, P, 0.05)   # and ends after it
    with pytest.raises(ValueError):
        rx.steady_level(t, v[:-1], 0.5e-9, P, 0.05)
    with pytest.raises(ValueError):
        rx.steady_level(t[::-1], v, 0.5e-9, P, 0.05)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        rx.steady_level(t, bad, 0.5e-9, P, 0.05)
    for period, mean in ((0.0, 0.05), (-P, 0.05), (P, float("nan"))):
        with pytest.raises(ValueError):
            rx.steady_level(t, v, 0.5e-9, period, mean)


# ---------------------------------------------------------------- slicer_view at any trim width
def test_the_slicer_view_takes_the_trims_width():
    from pathlib import Path
    template = (Path(__file__).resolve().parent / "cases" / "analog_view_tt.txt").read_text()
    dac = [k * 0.5 / 128 / 0.85 for k in range(64)]
    row = [{"dac": dac, "code": 14, "trip": 0.0625, "trim": [0.001 * (c - 4) for c in range(8)]} for _ in range(4)]
    text = rx.slicer_view(template, "tt", 0.5, [row], trim_codes=8)
    recs = [l.split() for l in text.splitlines() if l.startswith("dq_trim 0 2 ")]
    assert [int(r[3]) for r in recs] == list(range(8)) and float(recs[0][4]) == pytest.approx(-0.004)
    with pytest.raises(ValueError):
        rx.slicer_view(template, "tt", 0.5, [row])                 # 8 values where 16 are asked
    for bad in (0, 1, 12, 16.0):
        with pytest.raises(ValueError):
            rx.slicer_view(template, "tt", 0.5, [row], trim_codes=bad)
