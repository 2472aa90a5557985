"""Level crossings of a sampled waveform: the project's one crossing finder.

A crossing of `level` lies between samples k and k + 1 where v[k] and v[k + 1] fall on
different sides of it, a sample counting as above only when v > level. Its time is found by
linear interpolation,
    t = t[k] + (level - v[k]) (t[k + 1] - t[k]) / (v[k + 1] - v[k]),
and it is rising when v[k + 1] is above. Every bench and measurement that needs the time of an
edge takes it from here.
"""
import numpy as np

from icdqlink.spice import SpiceError


def crossings(t, v, level, rising=None):
    """Times, in order, at which v crosses level: upward only (rising=True), downward only
    (rising=False) or both (rising=None).

    Raises SpiceError on a time and a signal of unequal length or shape, fewer than two samples,
    a sample that is not finite, or a time that goes backwards (two samples at one time, as
    ngspice can write at a breakpoint, are accepted)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise SpiceError("crossings: time and signal must be equal 1-D arrays of two samples or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.isfinite(level)):
        raise SpiceError("crossings: a sample or level that is not finite")
    if np.any(np.diff(t) < 0):
        raise SpiceError("crossings: time goes backwards")
    if rising not in (None, True, False):
        raise SpiceError(f"crossings: rising must be True, False or None, not {rising!r}")
    above = v > level
    k = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        k = k[above[k + 1] == rising]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
