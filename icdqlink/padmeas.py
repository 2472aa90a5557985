"""Measurements of the pad bench (benches/pad.py): the reflection, admittance, return loss and
capacitance at a DQ pad from an .ac run through a port, the pick of the worst over frequency and
over the bench's states, and the records that the bench reads from ngspice (the .ac and its
operating point as wrdata writes them, and the last point of an ASCII raw file). Each raises ValueError on an input that is
missing, not finite, garbled or out of range (a check that can't run fails).

The port: a source of open-circuit voltage v_src (complex, the .ac's 1 V) behind r_port ohm
drives the pad; v_pad is the pad's response. The pad's impedance is Z = r_port v_pad /
(v_src - v_pad), its admittance Y = (v_src - v_pad) / (r_port v_pad), and its reflection
against z0 Gamma = (Z - z0) / (Z + z0); with z0 = r_port, Gamma = 2 v_pad / v_src - 1.
Return loss = -20 log10 |Gamma| (dB, positive for a passive pad); capacitance = Im(Y) / (2 pi f).
"""
import math
import re
from pathlib import Path

import numpy as np

from icdqlink import spice


def _complex_array(values, what):
    try:
        a = np.atleast_1d(np.asarray(values, dtype=complex))
    except (TypeError, ValueError):
        raise ValueError(f"{what}: not numbers: {values!r}")
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise ValueError(f"{what}: empty or not finite")
    return a


def _freqs(freqs):
    f = np.atleast_1d(np.asarray(freqs, dtype=float))
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError(f"frequencies empty, not finite or not positive: {freqs!r}")
    return f


def impedance(v_pad, v_src=1.0, r_port=50.0):
    """Z of the pad from the port's response (see the module's text); arrays or numbers."""
    v = _complex_array(v_pad, "pad response")
    s = _complex_array(v_src, "port source")
    if not (math.isfinite(r_port) and r_port > 0):
        raise ValueError(f"port resistance {r_port!r} is not positive")
    if np.any(v == 0) or np.any(s - v == 0):
        raise ValueError("the pad response is 0 or equals the source: no impedance")
    return r_port * v / (s - v)


def admittance(v_pad, v_src=1.0, r_port=50.0):
    """Y = 1 / Z of the pad (S)."""
    return 1.0 / impedance(v_pad, v_src, r_port)


def reflection(v_pad, v_src=1.0, r_port=50.0, z0=50.0):
    """Gamma = (Z - z0) / (Z + z0) of the pad against z0."""
    if not (math.isfinite(z0) and z0 > 0):
        raise ValueError(f"reference impedance {z0!r} is not positive")
    z = impedance(v_pad, v_src, r_port)
    return (z - z0) / (z + z0)


def return_loss_db(gamma):
    """-20 log10 |Gamma| (dB); a |Gamma| of 0 or above 1 (an active pad) is refused."""
    g = np.abs(_complex_array(gamma, "reflection"))
    if np.any(g == 0) or np.any(g > 1):
        raise ValueError(f"|Gamma| outside (0, 1]: {g.min()} .. {g.max()}")
    return -20.0 * np.log10(g)


def capacitance(freqs, y):
    """Im(Y) / (2 pi f) at each frequency (F): negative where the pad is inductive."""
    f = _freqs(freqs)
    y = _complex_array(y, "admittance")
    if y.shape != f.shape:
        raise ValueError(f"{y.size} admittances for {f.size} frequencies")
    return y.imag / (2 * math.pi * f)


def at_frequency(freqs, values, freq, rel=1e-6):
    """The value at the grid point `freq` (within rel of it): the grid must hold that point,
    nothing is interpolated."""
    f = _freqs(freqs)
    values = np.atleast_1d(np.asarray(values))
    if values.shape != f.shape:
        raise ValueError(f"{values.size} values for {f.size} frequencies")
    hit = np.flatnonzero(np.abs(f - freq) <= rel * freq)
    if hit.size != 1:
        raise ValueError(f"the grid has {hit.size} points at {freq:g} Hz (one is needed)")
    return values[hit[0]]


def least_in_band(freqs, values, f_lo, f_hi, rel=1e-6):
    """(least value, its frequency) over the grid points from f_lo to f_hi; the grid must reach
    both ends of the band (within rel) and have no point twice."""
    f = _freqs(freqs)
    v = np.atleast_1d(np.asarray(values, dtype=float))
    if v.shape != f.shape:
        raise ValueError(f"{v.size} values for {f.size} frequencies")
    if not np.all(np.isfinite(v)):
        raise ValueError("a value that is not finite")
    if len(np.unique(f)) != f.size:
        raise ValueError("a frequency twice in the grid")
    if not (f.min() <= f_lo * (1 + rel) and f.max() >= f_hi * (1 - rel)):
        raise ValueError(f"the grid {f.min():g} .. {f.max():g} Hz does not cover {f_lo:g} .. {f_hi:g} Hz")
    inside = (f >= f_lo * (1 - rel)) & (f <= f_hi * (1 + rel))
    k = np.flatnonzero(inside)[np.argmin(v[inside])]
    return float(v[k]), float(f[k])


def worst(figures, larger=False):
    """The worst of {state: figure}: the least (or with larger=True the greatest), as (state,
    figure); a tie goes to the state listed first. An empty or non-finite table is refused."""
    if not figures:
        raise ValueError("no state to pick a worst from")
    for k, v in figures.items():
        if v is None or not math.isfinite(v):
            raise ValueError(f"state {k}: figure {v!r} is not finite")
    pick = max if larger else min
    best = pick(figures.values())
    return next((k, v) for k, v in figures.items() if v == best)


# ---------------------------------------------------------------- what the bench reads

def read_ac(path):
    """An .ac record that ngspice's wrdata wrote (`set wr_singlescale`, `set wr_vecnames`,
    `wrdata FILE re im` with re and im the real and imaginary part of the pad's response):
    (frequencies, complex response). A missing file or column, a garbled line, fewer than two
    points, a value that is not finite or frequencies out of order fail."""
    try:
        data = spice.read_wrdata(path, ["re", "im"])
    except spice.SpiceError as error:
        raise ValueError(str(error))
    freqs = data["time"]          # the first column, the .ac's scale
    if not np.all(np.diff(freqs) > 0):
        raise ValueError(f"{path}: frequencies not rising")
    return freqs, data["re"] + 1j * data["im"]


def read_op(path, names):
    """An operating point that wrdata wrote from the .ac's operating-point plot (`wrdata FILE
    v(a) v(b) ...`): one line of values under a line of names, the scale first. Returns {name:
    volts} of `names` (v(net)); a missing file, name or value, a second line of values, or a
    value that is not a finite number fails."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: {error}")
    if len(lines) != 2:
        raise ValueError(f"{path}: {len(lines)} lines, not a line of names and one of values")
    header, row = [w.lower() for w in lines[0]], lines[1]
    if len(row) != len(header):
        raise ValueError(f"{path}: {len(row)} values under {len(header)} names")
    try:
        values = [float(w) for w in row]
    except ValueError:
        raise ValueError(f"{path}: a value that is not a number")
    if not all(math.isfinite(v) for v in values):
        raise ValueError(f"{path}: a value that is not finite")
    table = dict(zip(header[1:], values[1:]))       # the first column is the plot's scale
    missing = [n for n in names if n.lower() not in table]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing[:4])}")
    return {n: table[n.lower()] for n in names}


def raw_last_point(text):
    """The last point of an ngspice ASCII raw file (`set filetype=ascii`, `write FILE`):
    {variable name: value} of every voltage variable (names as the file writes them, v(net)).
    A header without its counts, a variable list or value table of another size, or a value
    that is not a finite number fails."""
    head, sep, values = text.partition("\nValues:")
    if not sep:
        raise ValueError("raw file: no Values: section")
    counts = {}
    for key in ("Variables", "Points"):
        m = re.search(rf"^No\. {key}:\s*(\d+)\s*$", head, re.M)
        if not m:
            raise ValueError(f"raw file: no 'No. {key}' line")
        counts[key] = int(m.group(1))
    if "Flags: real" not in head:
        raise ValueError("raw file: not a real (transient) record")
    _, sep, table = head.partition("\nVariables:")
    if not sep:
        raise ValueError("raw file: no Variables: section")
    names = []
    for line in table.strip().splitlines():
        words = line.split()
        if len(words) != 3 or not words[0].isdigit() or int(words[0]) != len(names):
            raise ValueError(f"raw file: garbled variable line: {line.strip()}")
        names.append((words[1], words[2]))
    n, points = counts["Variables"], counts["Points"]
    if len(names) != n or points < 1:
        raise ValueError(f"raw file: {len(names)} variables listed for {n}, {points} points")
    words = values.split()
    if len(words) != points * (n + 1):
        raise ValueError(f"raw file: {len(words)} numbers for {points} points of {n} variables")
    last = words[(points - 1) * (n + 1):]
    if last[0] != str(points - 1):
        raise ValueError(f"raw file: the last point is numbered {last[0]}, not {points - 1}")
    try:
        numbers = [float(w) for w in last[1:]]
    except ValueError:
        raise ValueError("raw file: a value that is not a number")
    if not all(math.isfinite(x) for x in numbers):
        raise ValueError("raw file: a value that is not finite")
    return {name: x for (name, kind), x in zip(names, numbers) if kind == "voltage"}
