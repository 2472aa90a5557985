"""Tests of each slicer's margin to its sub-eye's edges (icdqlink.margins): a synthetic eye whose
edges are straight lines, so every margin has a known answer; the factor of 2 (the spread
halved), an early and a late sample (the sign of early_ps), a threshold above and below the
middle, the worst slicer in both orders, a sample across an edge, and garbled inputs."""
import numpy as np
import pytest

from icdqlink import margins

UI = 62.5e-12
P = 256
PHASES = np.arange(P) / P * UI
HALF = UI / 2
CENTRE = UI / 2


def traces(spread, levels=(0, 1, 2, 1, 0, 2, 1, 1, 0, 2, 0, 1, 2, 2, 0), step=0.1):
    """Each symbol at level L is L step, moving away from it by spread g(phi) on one side (g = 0
    at the centre, 1 at the UI's edges): the innermost traces close each eye along straight lines.
    Lower eye: max_lo = spread g, min_hi = step - spread g. Both parities of symbol hold every
    trace, so every slicer's sub-eye is the whole eye."""
    g = np.abs(PHASES - CENTRE) / HALF
    rows, lv = [], []
    for k, level in enumerate(levels):
        sign = 1 if (k // 2) % 2 else -1
        rows.append(step * level + sign * spread * g)
        lv.append(level)
    for level in (0, 1, 2):
        for sign in (1, -1):
            for _ in range(2):             # once in each parity
                rows.append(step * level + sign * spread * g)
                lv.append(level)
    return np.array(rows), np.array(lv)


def test_known_margins_at_the_centre_and_off_it():
    tr, lv = traces(0.08)
    # at threshold 0.05 the eye is open where 0.05 - 0.08 g > 0: |phi - c| < 0.625 UI/2
    m = margins.sub_eye_margin(tr, lv, CENTRE, 0.05, "lower", UI)
    assert m.margin_ps == pytest.approx(1e12 * 0.625 * HALF, abs=1e-6)
    assert m.margin_mv == pytest.approx(50.0, abs=1e-9)
    assert m.early_ps == pytest.approx(0.0, abs=1e-9) and m.high_mv == pytest.approx(0.0, abs=1e-9)
    # 5 ps late: 5 ps less to the right edge, early_ps -5, the voltage 0.08 x 5 / 31.25 less
    late = margins.sub_eye_margin(tr, lv, CENTRE + 5e-12, 0.05, "lower", UI)
    assert late.margin_ps == pytest.approx(1e12 * 0.625 * HALF - 5, abs=1e-6)
    assert late.early_ps == pytest.approx(-5.0, abs=1e-6)
    assert late.margin_mv == pytest.approx(50 - 80 * 5 / 31.25, abs=1e-6)
    early = margins.sub_eye_margin(tr, lv, CENTRE - 5e-12, 0.05, "lower", UI)
    assert early.early_ps == pytest.approx(5.0, abs=1e-6)
    assert early.margin_ps == pytest.approx(late.margin_ps, abs=1e-6)


def test_the_spread_halved_doubles_what_is_lost():
    full, lv = traces(0.08)
    half, _ = traces(0.04)
    a = margins.sub_eye_margin(full, lv, CENTRE + 10e-12, 0.05, "lower", UI)
    b = margins.sub_eye_margin(half, lv, CENTRE + 10e-12, 0.05, "lower", UI)
    assert 50 - a.margin_mv == pytest.approx(2 * (50 - b.margin_mv), rel=1e-9)
    # at half the spread the whole UI is open at the threshold: a margin of half a UI
    assert b.margin_ps == pytest.approx(1e12 * HALF, abs=1e-6)


def test_a_threshold_off_the_middle_shrinks_the_nearer_side():
    tr, lv = traces(0.08)
    # 10 mV above: the upper edge at 0.04 - 0.08 g, open where g < 0.5
    up = margins.sub_eye_margin(tr, lv, CENTRE, 0.06, "lower", UI)
    assert up.margin_mv == pytest.approx(40.0, abs=1e-9) and up.high_mv == pytest.approx(10.0, abs=1e-9)
    assert up.margin_ps == pytest.approx(1e12 * 0.5 * HALF, abs=1e-6)
    down = margins.sub_eye_margin(tr, lv, CENTRE, 0.04, "lower", UI)
    assert down.high_mv == pytest.approx(-10.0, abs=1e-9) and down.margin_mv == pytest.approx(40.0, abs=1e-9)


def test_the_upper_eye_uses_levels_one_and_two():
    tr, lv = traces(0.08)
    m = margins.sub_eye_margin(tr, lv, CENTRE, 0.15, "upper", UI)
    assert m.margin_mv == pytest.approx(50.0, abs=1e-9)
    # the lower eye's threshold is far outside the upper eye
    assert margins.sub_eye_margin(tr, lv, CENTRE, 0.05, "upper", UI).margin_mv < 0


def test_a_sample_across_the_edge_gives_a_negative_margin_to_the_nearer_edge():
    tr, lv = traces(0.08)
    at = 2e-12                         # the open run is 11.72 .. 50.78 ps; 9.72 ps before it
    m = margins.sub_eye_margin(tr, lv, at, 0.05, "lower", UI)
    assert m.margin_ps == pytest.approx(-(1e12 * (CENTRE - 0.625 * HALF) - 2), abs=1e-6)
    assert m.margin_mv < 0 and m.early_ps == pytest.approx(1e12 * CENTRE - 2, abs=1e-6)
    # across the UI's end the nearer edge is the one past the wrap
    m2 = margins.sub_eye_margin(tr, lv, UI - 2e-12, 0.05, "lower", UI)
    assert m2.margin_ps == pytest.approx(m.margin_ps, abs=1e-6)
    # a threshold above every trace of level 1: no phase open, -UI/2
    shut = margins.sub_eye_margin(tr, lv, CENTRE, 0.2, "lower", UI)
    assert shut.margin_ps == pytest.approx(-1e12 * HALF)


def _waveform(tr, start):
    """A waveform whose fold from `start` gives the traces tr (symbol k in [start + k UI, ...))."""
    t, v = [], []
    for k, row in enumerate(tr):
        t.append(start + k * UI + PHASES)
        v.append(row)
    return np.concatenate(t), np.concatenate(v)


def test_slicer_margins_on_a_waveform():
    tr, lv = traces(0.08)
    start = 1e-9
    t, v = _waveform(tr, start)
    t, v = np.append(t, t[-1] + UI), np.append(v, v[-1])
    n = len(lv)
    even = start + np.arange(0, n, 2) * UI + CENTRE
    odd = start + np.arange(1, n, 2) * UI + CENTRE
    # slicer 1 samples 4 ps late, slicer 2 sits 10 mV high
    ms = margins.slicer_margins(t, v, start, UI, lv, [even, odd + 4e-12, even, odd], [0.05, 0.05, 0.16, 0.15])
    assert [m.symbols for m in ms] == [len(even), len(odd), len(even), len(odd)]
    full = 1e12 * 0.625 * HALF
    assert ms[0].margin_ps == pytest.approx(full, abs=0.3) and ms[0].margin_mv == pytest.approx(50, abs=0.1)
    assert ms[1].early_ps == pytest.approx(-4.0, abs=0.3) and ms[1].margin_ps == pytest.approx(full - 4, abs=0.3)
    assert ms[2].high_mv == pytest.approx(10.0, abs=0.1) and ms[2].margin_mv == pytest.approx(40.0, abs=0.1)
    assert ms[3].margin_mv == pytest.approx(50.0, abs=0.1)
    (ps, s_ps), (mv, s_mv) = margins.worst(ms)
    # 4 ps late costs 80 mV x 4 / 31.25 = 10.24 mV there: slicer 1 is the worst of both kinds
    assert (s_ps, s_mv) == (1, 1) and mv == pytest.approx(50 - 10.24, abs=0.1)


def _margin(ps, mv):
    return margins.Margin(margin_ps=ps, margin_mv=mv, early_ps=0.0, high_mv=0.0, phase_ps=30.0,
                          threshold_mv=50.0, symbols=10)


def test_the_worst_slicer_in_both_orders():
    a = [_margin(12.0, 9.0), _margin(8.0, 11.0), _margin(10.0, 4.0), _margin(15.0, 6.0)]
    assert margins.worst(a) == ((8.0, 1), (4.0, 2))
    assert margins.worst(a[::-1]) == ((8.0, 2), (4.0, 1))
    fig = margins.figures(a, prefix="model_")
    assert fig["model_slicer_margin_ps"] == 8.0 and fig["model_slicer_margin_mv_slicer"] == 2
    assert set(fig) >= {f"model_slicer{s}_early_ps" for s in range(4)}
    with pytest.raises(ValueError):
        margins.worst([_margin(float("nan"), 1.0)] * 4)          # a figure that is not a number


def test_slicer_phases_picks_the_symbols_and_the_mean_phase():
    k, phase = margins.slicer_phases(1e-9, UI, 10, 1e-9 + np.array([1, 3, 5, 11]) * UI + 20e-12)
    assert list(k) == [1, 3, 5] and phase == pytest.approx(20e-12)
    # instants on both sides of a UI's start: the circular mean stays at its start
    k, phase = margins.slicer_phases(0.0, UI, 10, np.array([1 * UI + 0.5e-12, 3 * UI - 0.5e-12]))
    assert min(phase, UI - phase) == pytest.approx(0.0, abs=1e-15)


def test_garbled_inputs_fail():
    tr, lv = traces(0.08)
    with pytest.raises(ValueError):
        margins.sub_eye_margin(tr, lv[:-1], CENTRE, 0.05, "lower", UI)      # a level missing
    with pytest.raises(ValueError):
        margins.sub_eye_margin(tr, lv, np.nan, 0.05, "lower", UI)
    with pytest.raises(ValueError):
        margins.sub_eye_margin(tr, lv, CENTRE, 0.05, "middle", UI)
    with pytest.raises(ValueError):
        margins.sub_eye_margin(tr[lv != 2], lv[lv != 2], CENTRE, 0.15, "upper", UI)   # no level 2
    with pytest.raises(ValueError):
        margins.slicer_phases(0.0, UI, 10, np.array([20 * UI]))            # outside the symbols
    with pytest.raises(ValueError):
        margins.slicer_phases(0.0, UI, 10, np.array([UI + 1e-12, UI + 2e-12]))   # two in one symbol
    t, v = _waveform(tr, 0.0)
    with pytest.raises(ValueError):
        margins.slicer_margins(t, v, 0.0, UI, lv, [[CENTRE]] * 3, [0.05] * 3)  # three slicers
