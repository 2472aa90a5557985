"""Measurements of a serial NRZ rail: the pattern sent, the phase and spread of its edges, the
bits read at UI centres, and its transitions. (The edges' times are icdqlink.waveform.crossings,
the bits' alignment with the pattern and their errors icdqlink.errors.align, the supply's mean
power icdqlink.energy.mean_power; the PRBS7 recurrence is icdqlink.prbs.prbs7.)

Used by the transmit serializer's bench (benches/txser.py). Every function raises
SpiceError (from icdqlink.spice) on an input that is missing, too short or garbled, so that
a bench built on it fails instead of printing a figure.
"""
import numpy as np

from icdqlink.prbs import prbs7 as _prbs7
from icdqlink.spice import SpiceError
from icdqlink.waveform import crossings


def prbs7(n, state=0x7F):
    """n bits of PRBS7 (x^7 + x^6 + 1, Fibonacci form): the output bit is stage 7, and the new
    stage 1 is stage 7 xor stage 6. state: the seven stages, nonzero."""
    # differs from prbs.prbs7: the seven start stages come out first, the convention txser's stimulus uses
    state &= 0x7F
    if n < 0 or state == 0:
        raise SpiceError("prbs7: needs n >= 0 and a nonzero state")
    head = [(state >> (6 - k)) & 1 for k in range(7)]
    return np.concatenate((head, _prbs7(max(n - 7, 0), state)))[:n].astype(int)


def edge_phase(times, ui):
    """Phase of a set of edges on a grid of period ui, in [0, ui): the circular mean of each edge
    time modulo ui. Raises when there is no edge."""
    times = np.asarray(times, float)
    if times.size == 0:
        raise SpiceError("edge_phase: no edge")
    angle = np.angle(np.mean(np.exp(2j * np.pi * times / ui)))
    return (angle / (2 * np.pi) * ui) % ui


def edge_spread(times, ui, phase):
    """Peak-to-peak spread of the edges about the grid phase + k ui (same unit as ui)."""
    times = np.asarray(times, float)
    if times.size < 2:
        raise SpiceError("edge_spread: fewer than two edges")
    dev = (times - phase + ui / 2) % ui - ui / 2
    return float(dev.max() - dev.min())


def sample_bits(t, v, level, first, ui, count):
    """Bits read at first, first + ui, ... (count of them): 1 where v > level. Raises when a
    sampling instant lies outside the waveform."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    at = first + ui * np.arange(count)
    if count < 1 or at[0] < t[0] or at[-1] > t[-1]:
        raise SpiceError("sample_bits: sampling instants outside the waveform")
    return (np.interp(at, t, v) > level).astype(int)


def transition_times(t, v, lo, hi):
    """Duration of each full transition between the levels lo and hi (for example 20 % and 80 %
    of the swing): rising from its last lo crossing to the next hi crossing, falling from its last
    hi crossing to the next lo crossing. Raises when there is none."""
    if not lo < hi:
        raise SpiceError("transition_times: needs lo < hi")
    mid = 0.5 * (lo + hi)
    edges = sorted([(when, True) for when in crossings(t, v, mid, rising=True)] +
                   [(when, False) for when in crossings(t, v, mid, rising=False)])
    tl, th = crossings(t, v, lo), crossings(t, v, hi)
    out = []
    for when, up in edges:
        start, end = (tl, th) if up else (th, tl)
        before, after = start[start <= when], end[end >= when]
        if before.size and after.size:
            out.append(after[0] - before[-1])
    if not out:
        raise SpiceError("transition_times: no full transition")
    return np.array(out)


def edge_margins(data_edges, clock_edges):
    """Timing room of a sampling element: for each clock edge c that has a data edge on both
    sides, set-up = c - the last data edge before c, hold = the first data edge at or after c - c.
    Returns the smallest set-up and the smallest hold. Raises when no clock edge qualifies."""
    data = np.sort(np.asarray(data_edges, float))
    setup, hold = [], []
    for c in np.asarray(clock_edges, float):
        before, after = data[data < c], data[data >= c]
        if before.size and after.size:
            setup.append(c - before[-1])
            hold.append(after[0] - c)
    if not setup:
        raise SpiceError("edge_margins: no clock edge with data edges on both sides")
    return float(min(setup)), float(min(hold))
