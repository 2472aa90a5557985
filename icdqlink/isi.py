"""Where an eye goes: the linear symbol response of a pad waveform, and the eye it predicts
under a constant-impedance 2-tap de-emphasis.

Fit. With the fold of icdqlink.eye (symbol k's trace v_k(phi) over its UI), at each phase
    v_k(phi) = c(phi) + sum_{j = -pre .. post} p_j(phi) x[k - j] + r_k(phi)
by least squares over the checked symbols, x the sent symbols (0, 1, 2). p_0 is the main
cursor, p_{-1} the first pre-cursor, p_1 the first post-cursor, each per symbol step (V);
r is what no linear response of the symbols explains (crosstalk, non-linear settling).

Prediction. The fitted response driven by the symbols that a driver with a de-emphasis of
share bh on rail h and bl on rail l would send (pull-up share
u = (1/2 - bh) h + (1/2 - bl) l + bh (1 - h[n-1]) + bl (1 - l[n-1]), sent as x' = 2u;
bh = bl = a/2 is y = (1 - a) x[n] + a (2 - x[n-1])), with the residual r added back, gives
the eyes that icdqlink.eye measures. It is linear extrapolation: a guide, not a simulation.
Units: as icdqlink.eye (s, V in; cursors in V).
"""
from dataclasses import dataclass

import numpy as np

from icdqlink import eye


@dataclass(frozen=True)
class Fit:
    pre: int
    post: int
    offset: np.ndarray       # c(phi), shape (n_phase,)
    cursors: np.ndarray      # p_j(phi), shape (pre + post + 1, n_phase), row i is cursor i - pre
    residual: np.ndarray     # r_k(phi), shape (count, n_phase)
    symbols: np.ndarray      # all sent symbols
    first: int
    count: int

    def cursor(self, j, phase):
        return float(self.cursors[j + self.pre, phase])


def _design(x, first, count, pre, post):
    k = np.arange(first, first + count)
    return np.stack([x[k - j] for j in range(-pre, post + 1)], axis=1).astype(float)


def fit(t, v, ui, t_start, symbols, first, count, pre=2, post=11, n_phase=64):
    """Fit the symbol response of v(t) over symbols [first, first + count) of `symbols`;
    t_start is when symbol `first`'s UI starts at this node (as eye.fold takes it)."""
    s = np.asarray(symbols)
    if s.ndim != 1 or not np.all(np.isin(s, [0, 1, 2])):
        raise ValueError("symbols must be a 1-D sequence of 0, 1 and 2")
    if first - post < 0 or first + count + pre > s.size:
        raise ValueError("the cursors reach outside the symbols given")
    if count < 2 * (pre + post + 2):
        raise ValueError("too few symbols for the cursors fitted")
    traces = eye.fold(t, v, ui, t_start, count, n_phase)
    a = np.hstack([np.ones((count, 1)), _design(s, first, count, pre, post)])
    if np.linalg.matrix_rank(a) < a.shape[1]:
        raise ValueError("the symbols do not determine every cursor")
    coef, *_ = np.linalg.lstsq(a, traces, rcond=None)
    return Fit(pre, post, coef[0], coef[1:], traces - a @ coef, s, first, count)


def deemphasis_symbols(symbols, bh, bl):
    """x' = 2u of a driver whose share bh of rail h and bl of rail l follows the complement of
    the previous symbol's rail (the first symbol's previous is itself)."""
    s = np.asarray(symbols)
    h, l = (s >= 1).astype(float), (s == 2).astype(float)
    h1, l1 = np.concatenate((h[:1], h[:-1])), np.concatenate((l[:1], l[:-1]))
    return 2 * ((0.5 - bh) * h + (0.5 - bl) * l + bh * (1 - h1) + bl * (1 - l1))


def predict(f, bh, bl, ui, keep_residual=True):
    """(lower, upper) eye.Eye of the fitted response under de-emphasis shares bh, bl."""
    x = deemphasis_symbols(f.symbols, bh, bl)
    a = np.hstack([np.ones((f.count, 1)), _design(x, f.first, f.count, f.pre, f.post)])
    traces = a @ np.vstack([f.offset, f.cursors]) + (f.residual if keep_residual else 0.0)
    s = f.symbols[f.first:f.first + f.count]
    step_ps = 1e12 * ui / traces.shape[1]
    return eye._eye(traces, s, 0, 1, step_ps), eye._eye(traces, s, 1, 2, step_ps)
