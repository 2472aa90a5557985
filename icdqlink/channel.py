"""Measurements of the channel (the specification's Part 2, "How each row is measured", channel).
The pulse through the inverse FFT of S21, which pulse_error_pct compares with the transient, is
the model's own transform (model.channel), so that the bench checks the code the model uses.

Port convention: every port of the channel is a 50 ohm port. A source of open-circuit voltage Vs
behind 50 ohm sends an incident wave Vs / 2, so a port's voltage V gives
    S_k1 = 2 V_k / Vs          (transmission to port k, k other than the driven port)
    S_11 = 2 V_1 / Vs - 1      (reflection at the driven port).
Phasors are e^{+j 2 pi f t}, as ngspice's .ac writes them.
"""
import numpy as np

from icdqlink.spice import SpiceError


def _finite(name, *arrays):
    for a in arrays:
        a = np.asarray(a)
        if a.size == 0:
            raise SpiceError(f"{name}: empty input")
        if not np.all(np.isfinite(a)):
            raise SpiceError(f"{name}: an input value that is not finite")


def transmission(v_port, v_source=1.0):
    """S_k1 = 2 V_k / Vs."""
    _finite("transmission", v_port)
    return 2.0 * np.asarray(v_port) / v_source


def reflection(v_port, v_source=1.0):
    """S_11 = 2 V_1 / Vs - 1."""
    _finite("reflection", v_port)
    return 2.0 * np.asarray(v_port) / v_source - 1.0


def value_at(f, s, f0, rel=1e-6):
    """s at the grid point f0 (which must be on the grid: no interpolation)."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s)
    _finite("value_at", f, s)
    if f.shape != s.shape:
        raise SpiceError(f"value_at: {f.size} frequencies against {s.size} values")
    k = int(np.argmin(np.abs(f - f0)))
    if abs(f[k] - f0) > rel * f0:
        raise SpiceError(f"value_at: {f0:g} Hz is not on the frequency grid")
    return s[k]


def loss_db(f, s21, f0=8e9):
    """Insertion loss -20 log10 |S21(f0)|, in dB (positive for a lossy channel)."""
    return -20.0 * np.log10(abs(value_at(f, s21, f0)))


def fext_db(f, s_a1, s_a2, f0=8e9):
    """Far-end crosstalk of both neighbours together: 20 log10(|S_a1(f0)| + |S_a2(f0)|), in dB."""
    return 20.0 * np.log10(abs(value_at(f, s_a1, f0)) + abs(value_at(f, s_a2, f0)))


def return_loss_db(s11):
    """-20 log10 |S11| at each point, in dB (positive where the port matches)."""
    _finite("return_loss_db", s11)
    return -20.0 * np.log10(np.abs(s11))


def pulse_wave(t, amplitude, width, edge, start):
    """A trapezoidal pulse: rises linearly from 0 at `start` to `amplitude` over `edge`, falls
    over `edge`, and is `width` wide between its 50% points (the flat top is width - edge)."""
    if not (width > edge > 0):
        raise SpiceError("pulse_wave: needs width > edge > 0")
    t = np.asarray(t, dtype=float)
    rise = np.clip((t - start) / edge, 0.0, 1.0)
    fall = np.clip((t - start - width) / edge, 0.0, 1.0)
    return amplitude * (rise - fall)


def pulse_spectrum(f, amplitude, width, edge, start):
    """Fourier transform of pulse_wave: the trapezoid is a rectangle `width` wide convolved with
    a unit-area rectangle `edge` wide, centred at tc = start + (width + edge) / 2, so
        P(f) = amplitude width sinc(f width) sinc(f edge) exp(-j 2 pi f tc)."""
    if not (width > edge > 0):
        raise SpiceError("pulse_spectrum: needs width > edge > 0")
    f = np.asarray(f, dtype=float)
    tc = start + (width + edge) / 2.0
    return amplitude * width * np.sinc(f * width) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * tc)


def pulse_error_pct(t_tran, y_tran, t_ref, y_ref, ui=62.5e-12, floor=0.01, guard_ui=2.0):
    """RMS difference of a transient pulse response and its reference (the same pulse through the
    inverse FFT of S21), as a share of the reference's peak, in percent:
        100 sqrt(mean((y_tran - y_ref)^2)) / max |y_ref|
    over the window where |y_ref| is at least `floor` of its peak, widened by `guard_ui` UI each
    side (but not before the reference's first time point), on the transient's own time points
    (the reference is interpolated onto them).
    Raises SpiceError when the transient does not cover that window."""
    t_tran, y_tran, t_ref, y_ref = (np.asarray(a, dtype=float) for a in (t_tran, y_tran, t_ref, y_ref))
    _finite("pulse_error_pct", t_tran, y_tran, t_ref, y_ref)
    if t_tran.shape != y_tran.shape or t_ref.shape != y_ref.shape:
        raise SpiceError("pulse_error_pct: time and value lengths differ")
    if np.any(np.diff(t_tran) <= 0) or np.any(np.diff(t_ref) <= 0):
        raise SpiceError("pulse_error_pct: time does not increase")
    peak = np.max(np.abs(y_ref))
    if peak <= 0:
        raise SpiceError("pulse_error_pct: the reference pulse is zero")
    above = np.nonzero(np.abs(y_ref) >= floor * peak)[0]
    lo = max(t_ref[above[0]] - guard_ui * ui, t_ref[0])
    hi = t_ref[above[-1]] + guard_ui * ui
    if t_tran[0] > lo or t_tran[-1] < hi:
        raise SpiceError(f"pulse_error_pct: the transient ({t_tran[0]:.3g} to {t_tran[-1]:.3g} s) "
                         f"does not cover the pulse ({lo:.3g} to {hi:.3g} s)")
    inside = (t_tran >= lo) & (t_tran <= hi)
    diff = y_tran[inside] - np.interp(t_tran[inside], t_ref, y_ref)
    return 100.0 * np.sqrt(np.mean(diff ** 2)) / peak


def cursors(t, y, ui=62.5e-12, pre=2, post=12):
    """Cursors of a pulse response per UI, for peak-distortion analysis: y at t_main + k UI for
    k = -pre ... post, where t_main is the time of the largest |y| (linear interpolation between
    the samples). Returns (k, values, t_main); the main cursor is at k = 0."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    _finite("cursors", t, y)
    if t.shape != y.shape or t.size < 2 or np.any(np.diff(t) <= 0):
        raise SpiceError("cursors: needs increasing times and as many values")
    t_main = t[int(np.argmax(np.abs(y)))]
    k = np.arange(-pre, post + 1)
    at = t_main + k * ui
    if at[0] < t[0] or at[-1] > t[-1]:
        raise SpiceError("cursors: the response does not span the cursors asked for")
    return k, np.interp(at, t, y), t_main
