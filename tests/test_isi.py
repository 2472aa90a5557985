"""Tests of the symbol-response fit and the de-emphasis prediction (icdqlink.isi), on
waveforms built from a known response."""
import numpy as np
import pytest

from icdqlink import isi, pam3, prbs

UI = 62.5e-12
N_PHASE = 32


def synthetic(cursors, n_symbols=240, offset=0.01):
    """A piecewise-constant-in-phase waveform: symbol k's UI carries
    offset + sum_j cursors[j] * x[k - j] at every phase (cursors: {j: volts}), sampled at
    N_PHASE points a UI. Returns (t, v, symbols)."""
    s = pam3.encode(prbs.prbs7(n_symbols * 3 // 2, seed=0x7F))
    x = s.astype(float)
    level = np.full(n_symbols, offset)
    for j, c in cursors.items():
        level += c * np.roll(x, j)
    t = (np.arange(n_symbols * N_PHASE) + 0.5) * UI / N_PHASE
    v = np.repeat(level, N_PHASE)
    return t, v, s


def test_fit_recovers_known_cursors():
    cursors = {-1: 0.009, 0: 0.079, 1: 0.009, 2: 0.004}
    t, v, s = synthetic(cursors)
    f = isi.fit(t, v, UI, 40 * UI, s, 40, 176, pre=2, post=6, n_phase=N_PHASE)
    for j in range(-2, 7):
        assert f.cursor(j, N_PHASE // 2) == pytest.approx(cursors.get(j, 0.0), abs=1e-9)
    assert np.max(np.abs(f.residual)) < 1e-9
    # a post-cursor and a pre-cursor are told apart (a swapped sign of j would swap them)
    t, v, s = synthetic({0: 0.079, 1: 0.02})
    f = isi.fit(t, v, UI, 40 * UI, s, 40, 176, pre=2, post=6, n_phase=N_PHASE)
    assert f.cursor(1, 3) == pytest.approx(0.02, abs=1e-9)
    assert f.cursor(-1, 3) == pytest.approx(0.0, abs=1e-9)


def test_deemphasis_cancels_the_first_post_cursor_and_keeps_a_middle_after_a_middle():
    # main 80 mV, post-cursor 8.9 mV a step: a = 1/9 of de-emphasis (bh = bl = 1/18) sends
    # x' = (8/9) x[n] + (1/9)(2 - x[n-1]); the response to it has no ISI from x[n-1]:
    # 80 (8/9) x[n] + (80/9)(2 - x[n-1]) + (80/9) (8/9) x[n-1] + ... -> the eye opens
    t, v, s = synthetic({0: 0.080, 1: 0.080 / 9})
    f = isi.fit(t, v, UI, 40 * UI, s, 40, 176, pre=1, post=3, n_phase=N_PHASE)
    lo0, hi0 = isi.predict(f, 0.0, 0.0, UI)
    lo1, hi1 = isi.predict(f, 1 / 18, 1 / 18, UI)
    assert lo0.height_mv == pytest.approx(80 - 2 * 80 / 9, abs=1e-6)
    assert lo1.height_mv > lo0.height_mv + 3
    assert hi1.height_mv > hi0.height_mv + 3
    x = isi.deemphasis_symbols(np.array([1, 1, 1, 0, 2, 0, 0, 2, 2]), 1 / 18, 1 / 18)
    assert x[1] == pytest.approx(1.0)                       # middle after middle stays middle
    assert x[4] == pytest.approx(2.0)                       # a high after a low: the full high
    assert x[5] == pytest.approx(0.0)                       # a low after a high: the full low
    assert x[6] == pytest.approx(2 / 9)                     # a steady low sits a inside
    assert x[8] == pytest.approx(2 - 2 / 9)                 # so does a steady high
    # the two rails' shares are told apart: a share on l alone moves only the l transitions
    x = isi.deemphasis_symbols(np.array([0, 1, 1, 2, 2]), 0.0, 0.1)
    assert x[1] == pytest.approx(1.0 - 0.0 + 0.2) and x[4] == pytest.approx(2 - 0.2)


@pytest.mark.parametrize("bad", ["symbols", "range", "short", "nan"])
def test_fit_refuses_garbled_input(bad):
    t, v, s = synthetic({0: 0.08})
    first, count = 40, 176
    if bad == "symbols":
        s = s.copy()
        s[50] = 3
    elif bad == "range":
        first = 2
    elif bad == "short":
        count = 10
    elif bad == "nan":
        v = v.copy()
        v[100] = np.nan
    with pytest.raises(ValueError):
        isi.fit(t, v, UI, first * UI, s, first, count, pre=2, post=6, n_phase=N_PHASE)
