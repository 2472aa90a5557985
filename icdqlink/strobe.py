"""Measurements of the strobe bench: delay of the slicers' clock at each delay code, its steps,
and the duty-cycle error of that clock.

The bench holds each code for a window of several strobe periods and measures only the last
edges of each window, after the delay line has settled. The delay at one code is the mean, over
the edges measured, of (slicer-clock rising crossing) - (the source's rising crossing just before
it). That is a latency modulo the 125 ps strobe period; from one code to the next it moves by a
step of a few ps, so the delays of successive codes are unwrapped by continuity (each step is
taken in (-period/2, +period/2]), and the range, the least and the greatest step follow from
the unwrapped delays. The crossings are icdqlink.waveform.crossings (which raises SpiceError on
a garbled waveform); every function here raises MeasureError rather than return a figure it
could not measure.
"""
import numpy as np

from icdqlink.waveform import crossings


class MeasureError(RuntimeError):
    """A waveform that is missing, too short, garbled or without the edges a figure needs."""


def window_delay(src_rise, clk_rise, start, stop, period):
    """Mean delay, in [0, period), from each source rising crossing to each slicer-clock rising
    crossing in [start, stop): every clock edge is paired with the latest source edge before it."""
    clk = clk_rise[(clk_rise >= start) & (clk_rise < stop)]
    if len(clk) < 1:
        raise MeasureError(f"no slicer-clock edge between {start:.4g} s and {stop:.4g} s")
    out = []
    for edge in clk:
        before = src_rise[src_rise <= edge]
        if len(before) == 0:
            raise MeasureError(f"no source edge before the slicer-clock edge at {edge:.4g} s")
        d = edge - before[-1]
        if not 0 <= d < period * 1.02:
            raise MeasureError(f"source edges are missing near {edge:.4g} s")
        out.append(d % period)
    out = np.array(out)
    # edges of one window must agree: a spread over a tenth of a period means the line has not
    # settled, an edge was lost or the clock is not periodic
    if np.ptp(out) > 0.1 * period and np.ptp((out + period / 2) % period) > 0.1 * period:
        raise MeasureError(f"edges between {start:.4g} s and {stop:.4g} s disagree by {np.ptp(out):.3g} s")
    if np.ptp(out) > 0.1 * period:  # all near the wrap point: measure them around period/2
        out = (out + period / 2) % period - period / 2
    return float(np.mean(out))


def unwrap(delays, period):
    """Delays of successive codes made continuous: each step is taken in (-period/2, period/2]."""
    d = np.asarray(delays, float)
    if d.ndim != 1 or len(d) < 2 or not np.all(np.isfinite(d)):
        raise MeasureError("need two or more finite delays")
    steps = np.diff(d)
    steps = steps - period * np.round(steps / period)
    return np.concatenate([[d[0]], d[0] + np.cumsum(steps)])


def step_figures(delays):
    """delay_range, least step and greatest step of unwrapped delays of codes 0, 1, 2, ..."""
    d = np.asarray(delays, float)
    if d.ndim != 1 or len(d) < 2:
        raise MeasureError("need two or more delays")
    steps = np.diff(d)
    return float(d.max() - d.min()), float(steps.min()), float(steps.max())


def high_times(t, v, level, start, stop):
    """High times (rising crossing to the next falling crossing) of v within [start, stop)."""
    rise = crossings(t, v, level, True)
    fall = crossings(t, v, level, False)
    out = []
    for r in rise[(rise >= start) & (rise < stop)]:
        nxt = fall[fall > r]
        if len(nxt) and nxt[0] < stop:
            out.append(nxt[0] - r)
    if not out:
        raise MeasureError(f"no whole high phase between {start:.4g} s and {stop:.4g} s")
    return np.array(out)


def duty_error(high, half_period):
    """The worst |high time - half period| over the high times given."""
    h = np.asarray(high, float)
    if h.size == 0 or not np.all(np.isfinite(h)):
        raise MeasureError("no high times")
    return float(np.max(np.abs(h - half_period)))
