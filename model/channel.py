"""The channel as a scikit-rf Network, its terminations, and the time responses through it.

Waves (D. M. Pozar, "Microwave Engineering", 4th edition, section 4.3, "The Scattering Matrix"): at each port
k of an N-port referenced to Z0 = 50 ohm, the voltage is V_k = a_k + b_k (incident plus
reflected voltage wave) and b = S a. A port closed by an impedance Z_k, in series with an
open-circuit source Vs_k, gives
    a_k = Gamma_k b_k + c_k,   Gamma_k = (Z_k - Z0) / (Z_k + Z0),   c_k = Vs_k (1 - Gamma_k) / 2,
so that with Gamma = diag(Gamma_k):
    a = (I - Gamma S)^-1 c,    V = (I + S) a.                                       (1)
The voltage transfer from the source at port j to port k is H_kj = V_k / Vs_j with c = e_j
(1 - Gamma_j) / 2.

Time responses (B. K. Casper, M. Haycock, R. Mooney, "An accurate and efficient analysis method
for multi-Gb/s chip-to-chip signaling schemes", 2002 Symposium on VLSI Circuits, the section on the method: the
channel is linear and time-invariant, so every waveform it carries is a superposition of its
responses to the input's edges): scikit-rf extrapolates H to DC and gives the unit-step response
s(t) by its inverse FFT (Network.extrapolate_to_dc, Network.step_response, no window, so that
nothing but the grid's own band limit shapes the edges). The response to an input x(t) that is
0 before t0 is the superposition of steps
    y(t) = sum_m s(t - t0 - m dt) (x_m - x_(m-1)),   x_m = x(t0 + m dt), x_(-1) = 0.     (2)
"""
import numpy as np
import skrf

from icdqlink.channel import _finite  # the project's one check of a finite, non-empty input
from icdqlink.spice import SpiceError

Z0 = 50.0


def uniform_grid_step(f):
    """The step df of a grid f = df, 2 df, ..., N df (what `.ac lin N df N*df` writes)."""
    f = np.asarray(f, dtype=float)
    _finite("uniform_grid_step", f)
    if f.size < 16:
        raise SpiceError("uniform_grid_step: fewer than 16 frequencies")
    df = f[0]
    if df <= 0 or np.max(np.abs(f - df * np.arange(1, f.size + 1))) > 1e-6 * f[-1]:
        raise SpiceError("uniform_grid_step: the frequencies are not df, 2 df, ..., N df")
    return df


def network(f, s, name="channel"):
    """A scikit-rf Network from S-parameters s (shape (F,), (F, n, n)) on the grid f = df..N df."""
    uniform_grid_step(f)
    s = np.asarray(s, dtype=complex)
    _finite("network", s)
    if s.ndim == 1:
        s = s.reshape(-1, 1, 1)
    if s.ndim != 3 or s.shape[0] != np.size(f) or s.shape[1] != s.shape[2]:
        raise SpiceError(f"network: S of shape {s.shape} does not fit {np.size(f)} frequencies")
    return skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(f, float), unit="hz"), s=s, z0=Z0, name=name)


def s_from_port_voltages(v, v_source=1.0):
    """S of an N-port from N AC runs: run j drives port j from v_source behind Z0, every other
    port closed by Z0; v[:, k, j] is the voltage at port k in run j. S_kj = 2 V_kj / Vs - delta_kj
    (equation (1) with Gamma = 0, c = Vs / 2 e_j)."""
    v = np.asarray(v, dtype=complex)
    _finite("s_from_port_voltages", v)
    if v.ndim != 3 or v.shape[1] != v.shape[2]:
        raise SpiceError("s_from_port_voltages: needs shape (F, N, N)")
    return 2.0 * v / v_source - np.eye(v.shape[1])[None, :, :]


def reflection(z):
    """Gamma = (Z - Z0) / (Z + Z0) of a termination."""
    z = np.asarray(z, dtype=complex)
    return (z - Z0) / (z + Z0)


def transfer(ntwk, z_ports, source, port):
    """H = V_port / Vs_source of equation (1): every port k closed by z_ports[k] (a number or an
    array over frequency), the source in series with the termination of port `source`."""
    s = ntwk.s
    nf, n, _ = s.shape
    if len(z_ports) != n:
        raise SpiceError(f"transfer: {len(z_ports)} terminations for a {n}-port")
    gamma = np.stack([np.broadcast_to(reflection(z), (nf,)) for z in z_ports], axis=1)
    _finite("transfer", gamma)
    c = np.zeros((nf, n), dtype=complex)
    c[:, source] = (1.0 - gamma[:, source]) / 2.0
    a = np.linalg.solve(np.eye(n)[None] - gamma[:, :, None] * s, c[:, :, None])[:, :, 0]
    v = a + np.einsum("fkj,fj->fk", s, a)
    return v[:, port]


def step_response(f, h, dt=0.25e-12):
    """Unit-step response of the transfer h on the grid f = df..N df, through scikit-rf
    (extrapolation to DC, inverse FFT without a window). Returns (t, s) on a uniform grid of
    step 1 / (n df) <= dt (n odd, so that scikit-rf's time axis is exact), t from -1/(2 df)
    to 1/(2 df)."""
    df = uniform_grid_step(f)
    one = network(f, h, name="transfer").extrapolate_to_dc()
    n = int(np.ceil(1.0 / (dt * df)))
    n += 1 - n % 2
    t, y = one.step_response(window=None, n=n)
    y = np.real(np.asarray(y)).ravel()
    _finite("step_response", y)
    return np.asarray(t, float), y


def sampled(t_from, dt, x_of_t, duration):
    """x(t) sampled at t_from + m dt, m = 0 .. duration / dt."""
    return x_of_t(t_from + dt * np.arange(int(np.ceil(duration / dt)) + 1))


def response(t, s, t0, x):
    """Equation (2): the response to the input samples x (x[m] at t0 + m dt, dt the step of t,
    the input 0 before t0 and x[-1] after the last sample), on the grid t + t0."""
    t, s, x = (np.asarray(a, float) for a in (t, s, x))
    _finite("response", t, s, x)
    if t.shape != s.shape or t.size < 2:
        raise SpiceError("response: the step response's time and values differ in length")
    dx = np.diff(x, prepend=0.0)
    y = np.convolve(s, dx)[: s.size]
    # samples before the first full overlap see the input's later edges wrap in from the
    # step's start, where s is its early (zero) part: nothing is lost
    return t + t0, y


def edge_response(t, s, shape_t, shape):
    """Response to one edge of unit height whose normalised shape (0 before, 1 after) is given
    at times shape_t (uniform at the step of t, 50 % crossing at t = 0): equation (2)."""
    shape_t, shape = np.asarray(shape_t, float), np.asarray(shape, float)
    dt = t[1] - t[0]
    if shape_t.size < 2 or abs((shape_t[1] - shape_t[0]) - dt) > 1e-3 * dt:
        raise SpiceError("edge_response: the edge's samples are not on the step response's grid")
    return response(t, s, shape_t[0], shape)
