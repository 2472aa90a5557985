"""The PAM-3 eye at the slicer input, as the specification's Part 2 measures it for the lane.

Fold. Checked symbol k (k = 0 .. N-1) occupies [t_start + k UI, t_start + (k+1) UI) at this
node: t_start is when the first checked symbol's start reaches it, so that the crossings lie
at the UI's edges. The waveform (any time grid) is resampled by linear interpolation at
t_start + (k + p/P) UI, phases p = 0 .. P-1, giving each symbol's trace v_k(phi). A sample
belongs to the symbol in whose UI it lies: with a t_start that is off, part of the UI is
folded onto the wrong symbols and the eye is cut there.

Each eye (lower: levels 0 and 1; upper: levels 1 and 2), with lo and hi its two levels' symbols:
    opening(phi) = min_{k in hi} v_k(phi) - max_{k in lo} v_k(phi)
    height       = max_phi opening(phi), at phi_best (the eye's own best sampling time)
    threshold    = (min_hi + max_lo) / 2 at phi_best (the middle of the opening there)
    margin(phi)  = min(min_hi(phi) - threshold, threshold - max_lo(phi))
    width        = the longest contiguous run of phases, circular in the UI, with margin > 0;
                   its ends are placed by linear interpolation of the margin between phases.
A closed eye has height <= 0 and width 0. The worst eye is the one of smaller height (the
lower on a tie): eye_height_mv is its height and eye_width_ps its width.
Where the arrival time is known only roughly, align_start tries t_start over one UI around the
guess (the symbols stay the same ones) and keeps the first with the widest worst eye: a fold
that cuts the eye at the UI's edge is narrower.
Units: t, ui and t_start in s, v in V; results in mV and ps (phases from the symbol's start).
"""
from dataclasses import dataclass

import numpy as np

from icdqlink.worst import worst_eye


@dataclass(frozen=True)
class Eye:
    height_mv: float
    width_ps: float
    best_phase_ps: float
    threshold_mv: float
    open_from_ps: float      # phase where the widest open run starts ...
    open_to_ps: float        # ... and where it ends (below open_from_ps when it wraps)
    level_lo_mv: float       # mean of the lower level's traces at the best phase
    level_hi_mv: float       # mean of the upper level's traces at the best phase


@dataclass(frozen=True)
class PamEye:
    lower: Eye
    upper: Eye
    worst: Eye
    eye_height_mv: float
    eye_width_ps: float
    best_phase_ps: float     # the worst eye's best phase
    levels_mv: tuple         # mean of symbols 0, 1, 2 at that phase


def fold(t, v, ui, t_start, n_symbols, n_phase=256):
    """Traces v_k(phi) in V, shape (n_symbols, n_phase), on phases p UI / n_phase."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("waveform: time and value must be 1-D arrays of equal length >= 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform: a time or value that is not finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("waveform: time goes backwards")
    if not (np.isfinite(ui) and ui > 0 and np.isfinite(t_start) and n_symbols > 0 and n_phase >= 8):
        raise ValueError("fold: needs a finite ui > 0 and t_start, a symbol and at least 8 phases")
    k = np.arange(n_symbols)[:, None]
    p = np.arange(n_phase)[None, :]
    when = t_start + (k + p / n_phase) * ui
    if when.min() < t[0] or when.max() > t[-1]:
        raise ValueError(f"waveform covers {t[0]:.4g}..{t[-1]:.4g} s, the eye needs "
                         f"{when.min():.4g}..{when.max():.4g} s")
    return np.interp(when, t, v)


def _widest_open_run(margin):
    """(start, length) in phase steps of the longest circular run of margin > 0."""
    n = margin.size
    if np.all(margin > 0):
        return 0.0, float(n)
    shift = int(np.argmin(margin > 0))           # a closed phase: no run wraps past it
    m = np.roll(margin, -shift)
    best, k = (0.0, 0.0), 0
    while k < n:
        if m[k] <= 0:
            k += 1
            continue
        a = k
        while k < n and m[k] > 0:
            k += 1
        b = k - 1                                # m[a-1] <= 0 < m[a] .. m[b] > 0 >= m[b+1]
        left = m[a] / (m[a] - m[a - 1])
        right = m[b] / (m[b] - m[(b + 1) % n])
        if (b - a) + left + right > best[1]:
            best = ((a - left + shift) % n, (b - a) + left + right)
    return best


def _eye(traces, symbols, lo, hi, step_ps):
    lower, upper = traces[symbols == lo], traces[symbols == hi]
    if len(lower) == 0 or len(upper) == 0:
        raise ValueError(f"eye {lo}-{hi}: no symbol {lo if len(lower) == 0 else hi} among those checked")
    max_lo, min_hi = lower.max(axis=0), upper.min(axis=0)
    opening = min_hi - max_lo
    best = int(np.argmax(opening))
    threshold = (min_hi[best] + max_lo[best]) / 2
    margin = np.minimum(min_hi - threshold, threshold - max_lo)
    start, length = _widest_open_run(margin)
    ui_ps = step_ps * traces.shape[1]
    return Eye(height_mv=1e3 * opening[best], width_ps=length * step_ps, best_phase_ps=best * step_ps,
               threshold_mv=1e3 * threshold, open_from_ps=start * step_ps,
               open_to_ps=(start + length) * step_ps % ui_ps if length < traces.shape[1] else ui_ps,
               level_lo_mv=1e3 * lower[:, best].mean(), level_hi_mv=1e3 * upper[:, best].mean())


def measure(t, v, ui, t_start, symbols, n_phase=256):
    """Both PAM-3 eyes of v(t) over the sent `symbols` (0/1/2), and the worst of the two."""
    s = np.asarray(symbols)
    if s.ndim != 1 or s.size == 0 or not np.all(np.isin(s, [0, 1, 2])):
        raise ValueError("symbols must be a non-empty 1-D sequence of 0, 1 and 2")
    traces = fold(t, v, ui, t_start, s.size, n_phase)
    step_ps = 1e12 * ui / n_phase
    lower = _eye(traces, s, 0, 1, step_ps)
    upper = _eye(traces, s, 1, 2, step_ps)
    worst = worst_eye(lower, upper)
    best = int(round(worst.best_phase_ps / step_ps))
    levels = tuple(1e3 * traces[s == level, best].mean() for level in (0, 1, 2))
    return PamEye(lower=lower, upper=upper, worst=worst, eye_height_mv=worst.height_mv,
                  eye_width_ps=worst.width_ps, best_phase_ps=worst.best_phase_ps, levels_mv=levels)


def align_start(t, v, ui, t_guess, symbols, n_try=50, n_phase=256):
    """The t_start in [t_guess - UI/2, t_guess + UI/2) whose fold gives the widest worst eye."""
    tries = t_guess + (np.arange(n_try) / n_try - 0.5) * ui
    widths = [measure(t, v, ui, start, symbols, n_phase).eye_width_ps for start in tries]
    return float(tries[int(np.argmax(widths))])
