"""Tests of the budget's table (model/budget.py) on a known pulse: piecewise-constant edge
responses whose pulse response is h0 in the sampled symbol's unit interval, h1 in the next, and
an echo h_e four unit intervals later (after the ISI gate), so that every row has an answer by
hand-free arithmetic of equation (1) of model/pda.py:
  ideal      G x step, one UI (G = h0 + h1 + h_e)
  levels     the lower eye's step against the mean step
  ISI        G step - step (h0 - 2 h1)                      (the gated responses: h0, h1)
  reflection 2 h_e step                                     (the echo on two levels' spread)
  crosstalk  hi - lo of the neighbours' extremes
and the horizontal rows 2 Q sigma_rj, |duty| and the largest delay step."""
import numpy as np
import pytest

from model import budget, pda

UI = 62.5e-12
DT = 0.25e-12
H0, H1, HE = 0.60, 0.05, 0.03
T0 = 2 * UI                          # the edges' arrival (50 %): the ISI gate at 2.5 T0 = 5 UI


def responses(levels=(0.0, 0.1, 0.2), xtalk=(0.0, 0.0)):
    t = np.arange(0.0, 16 * UI, DT)
    e = np.zeros_like(t)
    e[t >= T0] = H0
    e[t >= T0 + UI] = H0 + H1
    e[(t >= T0 + 4 * UI)] = H0 + H1 + HE
    v = np.array([[lv] * 3 for lv in levels])              # no FFE tap: v[a, p] = level a
    return pda.Responses(t, e.copy(), e.copy(), v, UI, xtalk, pre=2, post=8)


def times_of(r):
    return T0 + UI / 2 + np.arange(-UI, UI, DT)


def rows_by_name(rows):
    return {row.name: row for row in rows}


def test_rows_of_a_known_pulse():
    r = responses(xtalk=(-0.004, 0.006))
    step = 0.1
    g = H0 + H1 + HE
    rows, left_v, left_h = budget.table(r, times_of(r), "lower", 0.002, 0.5e-3, 0.2e-12, 3e-12, 2e-12)
    by = rows_by_name(rows)
    assert [row.name for row in rows] == ["ideal (opening)", "levels and FFE tap", "ISI", "reflection", "crosstalk",
                                          "slicer offset after trim", f"noise at Q = {budget.Q}", "random jitter",
                                          "duty (odd against even)", "delay-step quantisation", "left (at BER 1e-12)"]
    assert by["ideal (opening)"].vertical == pytest.approx(g * step, abs=1e-9)
    assert by["ideal (opening)"].horizontal == pytest.approx(UI, abs=2 * DT)
    assert by["levels and FFE tap"].vertical == pytest.approx(0.0, abs=1e-9)
    assert by["ISI"].vertical == pytest.approx(g * step - step * (H0 - 2 * H1), abs=1e-9)
    assert by["reflection"].vertical == pytest.approx(2 * HE * step, abs=1e-9)
    assert by["crosstalk"].vertical == pytest.approx(0.010, abs=1e-9)
    assert by["slicer offset after trim"].vertical == pytest.approx(0.004, abs=1e-12)
    assert by[f"noise at Q = {budget.Q}"].vertical == pytest.approx(2 * 7.03 * 0.5e-3, abs=1e-12)
    assert by["random jitter"].horizontal == pytest.approx(2 * 7.03 * 0.2e-12, abs=1e-18)
    assert by["duty (odd against even)"].horizontal == pytest.approx(3e-12)
    assert by["delay-step quantisation"].horizontal == pytest.approx(2e-12)
    # what is left: the flat eye's opening less every closure, and its width less the horizontal rows
    opening = step * (H0 - 2 * H1 - 2 * HE) - 0.010
    assert left_v == pytest.approx(opening - 0.004 - 2 * 7.03 * 0.5e-3, abs=1e-9)
    assert left_h == pytest.approx(UI - 2 * 7.03 * 0.2e-12 - 3e-12 - 2e-12, abs=2 * DT)
    assert by["left (at BER 1e-12)"].vertical == left_v and by["left (at BER 1e-12)"].horizontal == left_h
    # the rows add up: the opening less every closure is what is left, both ways
    closures = [row for row in rows[1:-1]]
    assert rows[0].vertical - sum(c.vertical for c in closures) == pytest.approx(left_v, abs=1e-9)
    assert rows[0].horizontal - sum(c.horizontal for c in closures) == pytest.approx(left_h, abs=2 * DT)


def test_the_delay_step_and_duty_move_the_margin_one_for_one():
    r = responses()
    args = (r, times_of(r), "lower", 0.0, 0.3e-3, 0.1e-12)
    _, _, full = budget.table(*args, 2e-12, 2.5e-12)
    _, _, halved = budget.table(*args, 2e-12, 1.25e-12)
    _, _, no_duty = budget.table(*args, 0.0, 2.5e-12)
    assert halved - full == pytest.approx(1.25e-12, abs=1e-15)
    assert no_duty - full == pytest.approx(2e-12, abs=1e-15)
    # a negative duty error closes the eye as much as a positive one
    _, _, negative = budget.table(*args, -2e-12, 2.5e-12)
    assert negative == pytest.approx(full, abs=1e-15)


def test_unequal_levels_close_the_smaller_eye():
    r = responses(levels=(0.0, 0.09, 0.2))         # steps 0.09 and 0.11, mean 0.10
    g = H0 + H1 + HE
    low = rows_by_name(budget.table(r, times_of(r), "lower", 0.0, 0.0, 0.0, 0.0, 0.0)[0])
    up = rows_by_name(budget.table(r, times_of(r), "upper", 0.0, 0.0, 0.0, 0.0, 0.0)[0])
    assert low["levels and FFE tap"].vertical == pytest.approx(g * 0.01, abs=1e-9)
    assert up["levels and FFE tap"].vertical == pytest.approx(-g * 0.01, abs=1e-9)


def test_noise_large_enough_closes_the_eye():
    r = responses()
    # 2 Q sigma = 70 mV against the eye's 26 mV: nothing is left, vertically or horizontally, and
    # the horizontal rows then take the margin below zero
    _, left_v, left_h = budget.table(r, times_of(r), "lower", 0.0, 5e-3, 0.0, 0.0, 0.0)
    assert left_v == pytest.approx(0.1 * (H0 - 2 * H1 - 2 * HE) - 2 * 7.03 * 5e-3, abs=1e-9) and left_h == 0.0
    _, _, left_h = budget.table(r, times_of(r), "lower", 0.0, 5e-3, 0.1e-12, 1e-12, 2e-12)
    assert left_h == pytest.approx(-(2 * 7.03 * 0.1e-12 + 3e-12), abs=1e-15)


def test_markdown_holds_every_row_in_millivolts_and_picoseconds():
    r = responses()
    rows, _, _ = budget.table(r, times_of(r), "lower", 0.001, 0.4e-3, 0.2e-12, 1e-12, 2e-12)
    md = budget.markdown(rows, "test")
    for row in rows:
        assert f"| {row.name} | {1e3 * row.vertical:.2f} | {1e12 * row.horizontal:.2f} |" in md


@pytest.mark.parametrize("a, b, expect", [(1e-12, 2e-12, "lower"), (2e-12, 1e-12, "upper"), (1e-12, 1e-12, "lower")])
def test_the_narrower_eye_in_both_orders(a, b, expect):
    assert budget.narrower({"lower": ([], 0.0, a), "upper": ([], 0.0, b)}) == expect
    assert budget.narrower({"upper": ([], 0.0, b), "lower": ([], 0.0, a)}) == expect


def test_no_eye_is_refused():
    with pytest.raises(ValueError):
        budget.narrower({})
