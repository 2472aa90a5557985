"""Peak-distortion analysis of the PAM-3 lane: the least and greatest slicer-input voltage of each
level at a sampling instant, over every symbol pattern, and the two eyes they leave.

Source (B. K. Casper, M. Haycock, R. Mooney, "An accurate and efficient analysis method for
multi-Gb/s chip-to-chip signaling schemes", 2002 Symposium on VLSI Circuits, the sections on the method and on
edge asymmetry):
the received voltage is a superposition of the channel's responses to the transmitter's edges,
and the worst case is found from the responses rather than by simulating patterns; rising and
falling edges are kept apart because their shapes differ. Here:

    y(t) = G V_(k0-1) + sum_(k=k0..k1) (V_k - V_(k-1)) e_(d_k)(t - k T)                   (1)

with T the unit interval, V_k = V(a_k, a_(k-1)) the driver's open-circuit level in symbol k
(its main level a_k and its FFE tap on the previous symbol a_(k-1)), e_r and e_f the responses
to a unit rising and falling edge launched at t = 0, d_k the direction of V_k - V_(k-1), and G the
DC gain (e_r and e_f at late times). Each term depends on three successive symbols, so the
extremes of (1) over every pattern are found exactly by dynamic programming over the trellis
of states (a_(k-1), a_k) (A. J. Viterbi, "Error bounds for convolutional codes and an
asymptotically optimum decoding algorithm", IEEE Trans. Information Theory, 1967, the section on the decoding algorithm: the
best path through a trellis of a finite-state source), with the sampled symbol a_0 fixed.

Crosstalk (Casper et al., the section on the method): a neighbour's PAM-3 symbols s_k in {0, 1, 2} add
sum_k s_k A x(t + phi - k T), whose least and greatest values are the sums of min(0, 2 A x_k) and
max(0, 2 A x_k); its worst alignment phi is the one that spreads them most, and each neighbour
takes its own.

Eyes: at each sampling instant the upper eye is min(level 2) - max(level 1) and the lower eye
min(level 1) - max(level 0); an eye's height is its opening at its best instant, its width the
span of instants around it over which the opening stays above its own threshold (the midpoint
at the best instant) by a given margin on each side (zero for peak distortion, Q sigma for the
budget's noise).
"""
from dataclasses import dataclass

import numpy as np

from icdqlink.spice import SpiceError

LEVELS = 3


@dataclass
class Responses:
    """What the analysis needs: a uniform time grid t, the unit rising and falling edge responses
    at the slicer input (er, ef), the driver's open-circuit levels v[a, p] (main level a, previous
    symbol p), the unit interval, and the crosstalk's added extremes (lo, hi) in volts."""
    t: np.ndarray
    er: np.ndarray
    ef: np.ndarray
    v: np.ndarray
    ui: float
    xtalk: tuple = (0.0, 0.0)
    pre: int = 4          # symbols after the sampled one whose edges can reach it
    post: int = 64        # symbols before it that are taken one by one (older ones have settled)

    def check(self):
        for name in ("t", "er", "ef", "v"):
            a = np.asarray(getattr(self, name), float)
            if a.size == 0 or not np.all(np.isfinite(a)):
                raise SpiceError(f"pda: {name} is empty or not finite")
        if np.shape(self.v) != (LEVELS, LEVELS):
            raise SpiceError("pda: the levels must be a 3 x 3 table v[a, p]")
        if np.shape(self.er) != np.shape(self.t) or np.shape(self.ef) != np.shape(self.t):
            raise SpiceError("pda: edge responses and time grid differ in length")
        if np.any(np.diff(self.t) <= 0):
            raise SpiceError("pda: time does not increase")
        if self.t[-1] - self.t[0] < (self.post + self.pre + 2) * self.ui:
            raise SpiceError("pda: the responses are shorter than the patterns they must carry")

    @property
    def gain(self):
        """G of equation (1): the edge responses' late value (mean of both)."""
        tail = self.t > self.t[-1] - self.ui
        return 0.5 * (np.mean(self.er[tail]) + np.mean(self.ef[tail]))


def _at(r, which, times):
    return np.interp(times, r.t, r.er if which == "r" else r.ef, left=0.0)


def extremes(r, times):
    """lo[n, L], hi[n, L]: the least and greatest y at each sampling time times[n] (relative to
    the start of the sampled symbol's launch) with the sampled symbol at level L, over every
    pattern of equation (1), crosstalk added."""
    r.check()
    times = np.atleast_1d(np.asarray(times, float))
    v = np.asarray(r.v, float)
    ks = np.arange(-r.post, r.pre + 1)
    # dv[a2, a1, a0] = V(a0, a1) - V(a1, a2): the step at the start of symbol k
    dv = v.T[None, :, :] - v.T[:, :, None]
    g = r.gain
    out = []
    for sign in (+1.0, -1.0):                       # +1: greatest, -1: least (as -max(-y))
        res = np.empty((times.size, LEVELS))
        for level in range(LEVELS):
            # best[n, a_(k-2), a_(k-1)] before symbol k = k0: the settled start G V(a_(k0-1), a_(k0-2))
            best = np.broadcast_to(sign * g * v.T, (times.size, LEVELS, LEVELS)).copy()
            for k in ks:
                yr = _at(r, "r", times - k * r.ui)[:, None, None, None]
                yf = _at(r, "f", times - k * r.ui)[:, None, None, None]
                term = np.where(dv > 0, dv * yr, dv * yf)          # [n, a2, a1, a0]
                total = best[:, :, :, None] + sign * term
                if k == 0:
                    mask = np.full(LEVELS, -np.inf)
                    mask[level] = 0.0
                    total = total + mask[None, None, None, :]
                best = total.max(axis=1)                             # over a_(k-2): [n, a1, a0]
            res[:, level] = sign * best.max(axis=(1, 2))
        out.append(res)
    hi, lo = out
    x_lo, x_hi = r.xtalk
    return lo + x_lo, hi + x_hi


def crosstalk_extremes(t, x, ui, amplitude):
    """The added (least, greatest) voltage of one neighbour whose symbols s_k in {0, 1, 2} each
    send amplitude s_k through the pulse response x (per unit, on the uniform grid t), at its
    worst alignment: the phase over one UI that spreads them most. Returns (lo, hi, phase)."""
    t, x = np.asarray(t, float), np.asarray(x, float)
    if t.shape != x.shape or t.size < 2 or not np.all(np.isfinite(x)):
        raise SpiceError("crosstalk_extremes: garbled pulse response")
    dt = t[1] - t[0]
    phases = np.arange(0.0, ui, dt)
    best = None
    for phi in phases:
        at = np.arange(t[0] + phi, t[-1], ui)
        c = amplitude * np.interp(at, t, x)
        lo, hi = np.sum(np.minimum(0.0, 2 * c)), np.sum(np.maximum(0.0, 2 * c))
        if best is None or hi - lo > best[1] - best[0]:
            best = (lo, hi, phi)
    return best


@dataclass
class Eye:
    name: str             # "lower" or "upper"
    height: float         # volts, at the best instant
    time: float           # the best instant (s, relative to the sampled symbol's launch)
    threshold: float      # the midpoint at the best instant
    width: float          # seconds, at that threshold, with the margin asked


def eyes(times, lo, hi, margin=0.0, shift=0.0):
    """Both eyes from the extremes at each instant (times uniform): (lower, upper). The width is
    taken at each eye's threshold (its midpoint at the best instant) moved by `shift` volts."""
    times = np.asarray(times, float)
    found = []
    for name, below, above in (("lower", 0, 1), ("upper", 1, 2)):
        opening = lo[:, above] - hi[:, below]
        n = int(np.argmax(opening))
        thr = 0.5 * (lo[n, above] + hi[n, below]) + shift
        inside = (lo[:, above] - margin > thr) & (hi[:, below] + margin < thr)
        if not inside[n]:
            found.append(Eye(name, opening[n], times[n], thr, 0.0))
            continue
        a = n
        while a > 0 and inside[a - 1]:
            a -= 1
        b = n
        while b < len(times) - 1 and inside[b + 1]:
            b += 1
        if a == 0 or b == len(times) - 1:
            raise SpiceError(f"pda: the {name} eye is open at the end of the instants searched")
        # edges interpolated between the last inside and first outside instants
        def crossing(i, j):
            f = lambda m: min(lo[m, above] - margin - thr, thr - hi[m, below] - margin)
            fi, fj = f(i), f(j)
            return times[i] + (times[j] - times[i]) * fi / (fi - fj)
        found.append(Eye(name, opening[n], times[n], thr, crossing(b, b + 1) - crossing(a, a - 1)))
    return found[0], found[1]


def worst(eye_a, eye_b, by="height"):
    """The worse of two eyes: the smaller height (or width); a tie keeps the first."""
    return eye_b if getattr(eye_b, by) < getattr(eye_a, by) else eye_a


def symbol_centre(r):
    """The instant of the sampled symbol's greatest single-symbol response: the peak of the
    average pulse (e_r(t) - e_r(t - T) + e_f(t) - e_f(t - T)) / 2, launched at 0."""
    r.check()
    p = 0.5 * (r.er - np.interp(r.t - r.ui, r.t, r.er, left=0.0) + r.ef - np.interp(r.t - r.ui, r.t, r.ef, left=0.0))
    return r.t[int(np.argmax(p))]


def aperture_filter(t, y, width):
    """y averaged over a window of the given width centred at each instant (the slicer's sampling
    aperture taken as a uniform window; width <= the grid step leaves y as it is)."""
    dt = t[1] - t[0]
    n = int(round(width / dt))
    if n <= 1:
        return np.asarray(y, float)
    kernel = np.ones(n) / n
    pad = np.concatenate([np.full(n, y[0]), y, np.full(n, y[-1])])
    out = np.convolve(pad, kernel, mode="same")[n:-n]
    return out
