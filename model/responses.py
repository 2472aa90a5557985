"""The lane's responses at the slicer input, assembled from the block simulations: the victim's
unit rising and falling edges launched by the driver, and each neighbour's unit pulse, at the
receiving pad and then through the receive equaliser (model.ctle) to the slicers' input.

Terminations of the channel's ports (model.channel, equation (1)):
  tx    the driver, a Thevenin source of output resistance R_drv, in parallel with the pad's
        capacitance C_tx + 200 fF: Z_tx = 1 / (1 / R_drv + j w C); the Thevenin voltage behind
        Z_tx is Vs Z_tx / R_drv (the same source seen through the shunt capacitance);
  rx    the termination R_term in parallel with C_rx + 200 fF;
  both ends also carry the receive equaliser's input admittance Y_eq(f) (model.ctle: the
        equaliser with the slicers behind it; model.pads measures each pad without them);
  a1tx, a2tx  the neighbours' 50 ohm bench sources (their far ends are closed inside the
        channel's own run).
Each level's own source resistance (model.driver: Z(a, p, f) at each level's operating point; the
responses carry one, R_drv, the middle level's): the driver's pad level into the lane's DC load
R_L is V(a, p, f) R_L / (R_L + Z(a, p, f)), where the responses give V R_L / (R_L + R_drv); so
the levels that the responses are driven with are V_eff = V (R_L + R_drv) / (R_L + Z) (equation
(2), source_levels), R_L the channel's DC input resistance with its far end terminated, in
parallel with the equaliser's DC input conductance. Where the termination is far from 50 ohm and
the high level's source resistance from the middle one's (ff: about 40 ohm of termination, 56
ohm at the high level against 52 at the middle), V alone put the high level about 3 mV too
high at the slicers' input.
The victim's transfer is H_v = H_eq V_rx / Vs and each neighbour's H_x = H_eq V_rx / Vs_x, with
H_eq(f) = V_sin / V_pad the equaliser's transfer from the pad to the slicers' input. Their step
responses (scikit-rf) superposed over the driver's normalised edges (model.driver: rising and
falling apart, each at its own delay) give e_r and e_f; a neighbour's unit pulse is one UI wide
with the bench sources' 15 ps linear edges. Every response then passes the slicer's aperture
(model.pda.aperture_filter).
"""
import numpy as np

from icdqlink.spice import SpiceError
from model import channel, pda

C_PAD = 200e-15
UI = 62.5e-12
NEIGHBOUR_EDGE = 15e-12


def terminations(f, loads, y_eq=0.0):
    """The four ports' terminations, and the Thevenin factor of the driver's source; y_eq is the
    equaliser's input admittance on the grid f (0: none), added at both of the victim's pads."""
    w = 2 * np.pi * np.asarray(f)
    z_tx = 1.0 / (1.0 / loads["r_drv"] + 1j * w * (C_PAD + loads["c_tx"]) + y_eq)
    z_rx = 1.0 / (1.0 / loads["r_term"] + 1j * w * (C_PAD + loads["c_rx"]) + y_eq)
    return [z_tx, z_rx, 50.0, 50.0], z_tx / loads["r_drv"]


def equaliser(f, eq):
    """(H_eq, Y_eq) on the grid f from the equaliser's record (model.ctle: "f", "h", "y"); with no
    record (None), a plain wire: (1, 0). The record must be on the same grid."""
    if eq is None:
        return 1.0, 0.0
    if np.shape(eq["f"]) != np.shape(f) or np.max(np.abs(np.asarray(eq["f"]) - f)) > 1e-6 * f[-1]:
        raise SpiceError("responses: the equaliser's frequencies are not the channel's")
    return np.asarray(eq["h"], complex), np.asarray(eq["y"], complex)


def dc_load(ntwk, loads, eq=None):
    """R_L (ohm): the DC resistance that the driver's pad drives, the channel's input at its first
    frequency (its far end closed as the lane closes it, the neighbours' ports by 50 ohm), with
    the equaliser's input conductance there in parallel. From equation (1) with a plain r_drv
    source: H00 = V_tx / Vs = Z_in / (Z_in + r_drv)."""
    f = ntwk.f
    _, y_eq = equaliser(f, eq)
    z, _ = terminations(f, loads, y_eq)
    r = loads["r_drv"]
    h00 = channel.transfer(ntwk, [r] + z[1:], source=0, port=0)[0]
    if not 0.0 < abs(h00) < 1.0:
        raise SpiceError(f"responses: the channel's input at its first frequency gives H00 = {h00}")
    z_in = (r * h00 / (1.0 - h00)).real
    g_eq = float(np.real(np.broadcast_to(y_eq, f.shape)[0]))
    r_l = 1.0 / (1.0 / z_in + g_eq)
    if not r_l > 0:
        raise SpiceError(f"responses: the driver's DC load is {r_l} ohm")
    return r_l


def source_levels(v, z, r_drv, r_load):
    """Equation (2): the open-circuit levels v (3x3 over level and previous level) with their own
    source resistances z, as the levels that drive responses built on one source resistance
    r_drv into the DC load r_load: v (r_load + r_drv) / (r_load + z)."""
    v, z = np.asarray(v, float), np.asarray(z, float)
    if v.shape != z.shape or not np.all(z > 0) or not (r_drv > 0 and r_load > 0):
        raise SpiceError("responses: the levels' source resistances are missing or not positive")
    return v * (r_load + r_drv) / (r_load + z)


def build(ntwk, loads, edges, aperture, eq=None, span=(-1e-9, 6e-9)):
    """(t, e_r, e_f, [x1, x2]) on one uniform grid from span[0] to span[1], at the slicers' input
    (through the equaliser's record eq, model.ctle; None: at the pad)."""
    f = ntwk.f
    h_eq, y_eq = equaliser(f, eq)
    z, thevenin = terminations(f, loads, y_eq)
    h_v = channel.transfer(ntwk, z, source=0, port=1) * thevenin * h_eq
    t, s = channel.step_response(f, h_v)
    dt = t[1] - t[0]
    grid = np.arange(span[0], span[1], dt)
    out = []
    for name in ("rise", "fall"):
        te, y = channel.edge_response(t, s, edges["grid"], edges[name])
        out.append(pda.aperture_filter(grid, np.interp(grid, te, y), aperture))
    xs = []
    for port in (2, 3):
        h_x = channel.transfer(ntwk, z, source=port, port=1) * h_eq
        tx, sx = channel.step_response(f, h_x)
        pulse = lambda u: np.clip(u / NEIGHBOUR_EDGE, 0, 1) - np.clip((u - UI) / NEIGHBOUR_EDGE, 0, 1)
        x = channel.sampled(-NEIGHBOUR_EDGE / 2, dt, lambda u: pulse(u + NEIGHBOUR_EDGE / 2), UI + 2 * NEIGHBOUR_EDGE)
        tp, yp = channel.response(tx, sx, -NEIGHBOUR_EDGE / 2, x)
        xs.append(pda.aperture_filter(grid, np.interp(grid, tp, yp), aperture))
    return grid, out[0], out[1], xs
