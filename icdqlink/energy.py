"""Mean power from a supply over a window, and energy per payload bit.

Sign: ngspice's current of a voltage source, i(vname), flows into its + terminal and through
the source to its - terminal, so a supply that delivers power has i < 0. The power that the
source delivers to the circuit is therefore
    P = -(1 / (t1 - t0)) * integral from t0 to t1 of v(t) i(t) dt
(trapezoidal, on the waveform's own time grid, with v*i interpolated linearly at t0 and t1),
positive for a supply that feeds the circuit. The energy per payload bit is
    E = P_total / bit_rate     (24 Gb/s a pin: 3 bits in 2 symbols at 16 GBd), in pJ.
"""
import numpy as np


def mean_power(t, v, i, t0, t1):
    """Mean power in W delivered by a voltage source of voltage v (a number or an array on t)
    and ngspice current i (an array on t) over [t0, t1]."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    v = np.broadcast_to(np.asarray(v, dtype=float), t.shape) if np.ndim(v) == 0 else np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size < 2 or i.shape != t.shape or v.shape != t.shape:
        raise ValueError("power: time, voltage and current must be 1-D arrays of equal length >= 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise ValueError("power: a time, voltage or current that is not finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("power: time goes backwards")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"power: window {t0:.4g}..{t1:.4g} s is empty or outside {t[0]:.4g}..{t[-1]:.4g} s")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    pw = np.interp(tw, t, v * i)
    return -np.sum((pw[1:] + pw[:-1]) / 2 * np.diff(tw)) / (t1 - t0)


def energy_pj_per_bit(total_power_w, bit_rate=24e9):
    """Energy per payload bit in pJ: total power (W, >= 0) over the payload bit rate (b/s)."""
    p, rate = float(total_power_w), float(bit_rate)
    if not (np.isfinite(p) and p >= 0):
        raise ValueError(f"energy: total power must be finite and >= 0 W, got {total_power_w!r}")
    if not (np.isfinite(rate) and rate > 0):
        raise ValueError(f"energy: bit rate must be > 0, got {bit_rate!r}")
    return 1e12 * p / rate
