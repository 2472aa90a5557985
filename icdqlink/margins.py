"""Each slicer's margin to the edges of its own sub-eye: how far its sampling instant and its
threshold sit from where the eye that it alone sees closes.

The four slicers (0 low threshold even phase, 1 low odd, 2 high even, 3 high odd) each sample
every other symbol, at their own instant and against their own threshold. Slicer s's sub-eye is
the eye folded (icdqlink.eye.fold, the same fold and phases as the eye rows) over the symbols
that it samples alone, and of its own eye: lower (levels 0 and 1) for slicers 0 and 1, upper
(levels 1 and 2) for 2 and 3. With lo and hi those two levels' traces among its symbols,
    max_lo(phi) = greatest trace of level lo,  min_hi(phi) = least trace of level hi,
and with theta its threshold referred to its input and phi_s its sampling phase in the fold:
    open(phi)      = min(min_hi(phi) - theta, theta - max_lo(phi))
    margin_mv      = open(phi_s): the voltage left to the nearer edge at the instant
                     (negative: the sample lies across an edge)
    [a, b]         = the run of phases around phi_s with open > 0 (ends by linear
                     interpolation of open between phases; circular in the UI)
    margin_ps      = min(phi_s - a, b - phi_s): the time left to the nearer edge at the threshold;
                     where open(phi_s) <= 0, minus the distance to the nearest end of an open run;
                     where no phase is open at that threshold, -UI/2 (the farthest a phase can be
                     from any phase in a circular UI); where every phase is open, +UI/2
    early_ps       = (a + b) / 2 - phi_s: how long before the middle of its window the slicer samples
                     (negative: after it; 0 where no run is open or every phase is)
    high_mv        = theta - (min_hi(phi_s) + max_lo(phi_s)) / 2: how far its threshold sits above
                     the middle of the opening at its instant
The worst slicer is the one of least margin, in time and in voltage apart (slicer_margin_ps,
slicer_margin_mv): figures printed, not judged.

Where the instants come from (slicer_phases): each slicer's evaluating clock edges (the 50 %
falls of its ck_b) plus its sampling instant (the slicer block's impulse-sensitivity centre after
that fall), on the time axis of the waveform; each instant samples the symbol in whose UI of the
fold it lies, and the slicer's phase is the circular mean of the instants' phases.
Units: times in s and voltages in V in; results in ps and mV.
"""
from dataclasses import dataclass

import numpy as np

from icdqlink import eye
from icdqlink.worst import lowest

N_PHASE = 256
EYE_OF = ("lower", "lower", "upper", "upper")     # slicers 0..3
LEVELS = {"lower": (0, 1), "upper": (1, 2)}


@dataclass(frozen=True)
class Margin:
    margin_ps: float
    margin_mv: float
    early_ps: float
    high_mv: float
    phase_ps: float          # the slicer's sampling phase in the fold
    threshold_mv: float
    symbols: int             # how many checked symbols it sampled


def _interp_circular(a, x):
    """a (length P, circular) at the fractional index x."""
    n = a.size
    i = int(np.floor(x)) % n
    f = x - np.floor(x)
    return float(a[i] + f * (a[(i + 1) % n] - a[i]))


def window(open_, x):
    """The open run of open_ (circular, length P) around the fractional index x: (left end, right
    end, is_open) in index units on x's own axis, so left <= x <= right where x is open; where x
    is closed, the ends of the nearest open run (its near end the nearer to x). (None, None,
    False) where no index is open. The caller handles an open_ open everywhere."""
    n = open_.size
    if not np.any(open_ > 0):
        return None, None, False
    r = np.concatenate([open_, open_, open_])        # x's own UI in the middle: no wrap in a walk
    xr = x % n + n
    shift = x - xr

    def edge(j):
        # the crossing of zero between index j and j + 1 (one open, the other not)
        return j + (0.0 - r[j]) / (r[j + 1] - r[j])

    def run_left(j):
        # the left end of the open run that holds index j
        while r[j - 1] > 0:
            j -= 1
        return edge(j - 1)

    def run_right(k):
        while r[k + 1] > 0:
            k += 1
        return edge(k)

    j = int(np.floor(xr))
    here = r[j] + (xr - j) * (r[j + 1] - r[j])
    if here > 0:
        left = edge(j) if r[j] <= 0 else run_left(j)
        right = edge(j) if r[j + 1] <= 0 else run_right(j + 1)
        return left + shift, right + shift, True
    # closed at x: the nearest open index on either side
    a = j
    while r[a] <= 0:
        a -= 1                                   # r[a] > 0: its run ends between a and a + 1
    b = j + 1
    while r[b] <= 0:
        b += 1                                   # r[b] > 0: its run starts between b - 1 and b
    near_left, near_right = edge(a), edge(b - 1)
    if xr - near_left <= near_right - xr:
        return run_left(a) + shift, near_left + shift, False
    return near_right + shift, run_right(b) + shift, False


def sub_eye_margin(traces, levels, phase, threshold, which, ui):
    """The Margin of one slicer: traces (symbols, P) of the symbols it samples on phases
    p UI / P, their levels (0, 1, 2), its phase (s) in the fold, its threshold (V), its eye."""
    traces, levels = np.asarray(traces, float), np.asarray(levels)
    if which not in LEVELS:
        raise ValueError(f"unknown eye {which!r}")
    if traces.ndim != 2 or traces.shape[0] != levels.size or traces.shape[1] < 8:
        raise ValueError("traces must be (symbols, phases) with one level per symbol")
    if not (np.all(np.isfinite(traces)) and np.isfinite(phase) and np.isfinite(threshold) and ui > 0):
        raise ValueError("a trace, phase or threshold that is not finite")
    lo, hi = LEVELS[which]
    lower, upper = traces[levels == lo], traces[levels == hi]
    if len(lower) == 0 or len(upper) == 0:
        raise ValueError(f"the {which} sub-eye has no symbol at level {lo if len(lower) == 0 else hi}")
    max_lo, min_hi = lower.max(axis=0), upper.min(axis=0)
    open_ = np.minimum(min_hi - threshold, threshold - max_lo)
    n = traces.shape[1]
    step = ui / n
    x = (phase % ui) / step
    v_margin = min(_interp_circular(min_hi, x) - threshold, threshold - _interp_circular(max_lo, x))
    middle = 0.5 * (_interp_circular(min_hi, x) + _interp_circular(max_lo, x))
    if np.all(open_ > 0):
        left, right, inside = None, None, True
    else:
        left, right, inside = window(open_, x)
    if np.all(open_ > 0):
        t_margin, early = ui / 2, 0.0
    elif left is None:
        t_margin, early = -ui / 2, 0.0
    elif inside:
        t_margin = min(x - left, right - x) * step
        early = (0.5 * (left + right) - x) * step
    else:
        t_margin = -min(abs(x - left), abs(right - x)) * step
        early = (0.5 * (left + right) - x) * step
    return Margin(margin_ps=1e12 * t_margin, margin_mv=1e3 * v_margin, early_ps=1e12 * early,
                  high_mv=1e3 * (threshold - middle), phase_ps=1e12 * (phase % ui), threshold_mv=1e3 * threshold,
                  symbols=int(levels.size))


def slicer_phases(start, ui, count, instants):
    """Which checked symbols an instant samples, and the slicer's phase: instants (s, on the
    waveform's time axis) -> (indices of the checked symbols sampled, circular mean phase in
    [0, ui)). Instants outside the checked symbols' UIs are dropped; none left raises."""
    instants = np.asarray(instants, float)
    if instants.ndim != 1 or not np.all(np.isfinite(instants)):
        raise ValueError("instants must be a 1-D array of finite times")
    rel = (instants - start) / ui
    k = np.floor(rel).astype(int)
    keep = (k >= 0) & (k < count)
    if not np.any(keep):
        raise ValueError("no sampling instant lies among the checked symbols")
    k, frac = k[keep], rel[keep] - k[keep]
    if len(np.unique(k)) != len(k):
        raise ValueError("two sampling instants of one slicer fall in one symbol")
    angle = np.angle(np.mean(np.exp(2j * np.pi * frac)))
    return k, float((angle / (2 * np.pi)) % 1.0) * ui


def slicer_margins(t, v, start, ui, symbols, instants, thresholds, n_phase=N_PHASE):
    """Each slicer's Margin on the waveform v(t): checked symbols [start + k UI, ...) with levels
    `symbols`, instants[s] its sampling instants (s), thresholds[s] its threshold (V) referred to
    this waveform. Returns [Margin of slicer 0..3]."""
    symbols = np.asarray(symbols)
    if len(instants) != 4 or len(thresholds) != 4:
        raise ValueError("four slicers: one list of instants and one threshold each")
    traces = eye.fold(t, v, ui, start, symbols.size, n_phase)
    out = []
    for s in range(4):
        k, phase = slicer_phases(start, ui, symbols.size, instants[s])
        out.append(sub_eye_margin(traces[k], symbols[k], phase, float(thresholds[s]), EYE_OF[s], ui))
    return out


def worst(margins):
    """(least margin_ps, its slicer), (least margin_mv, its slicer) over the slicers' Margins."""
    return lowest([m.margin_ps for m in margins]), lowest([m.margin_mv for m in margins])


def figures(margins, prefix=""):
    """The printed figures: the least time and voltage margin of any slicer, and each slicer's
    early_ps and high_mv (how far off its sub-eye's middle it samples)."""
    (ps, s_ps), (mv, s_mv) = worst(margins)
    out = {f"{prefix}slicer_margin_ps": ps, f"{prefix}slicer_margin_mv": mv,
           f"{prefix}slicer_margin_ps_slicer": s_ps, f"{prefix}slicer_margin_mv_slicer": s_mv}
    for s, m in enumerate(margins):
        out[f"{prefix}slicer{s}_early_ps"] = m.early_ps
        out[f"{prefix}slicer{s}_high_mv"] = m.high_mv
    return out
