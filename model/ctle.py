"""Block simulation of the receive equaliser (cells/rx_ctle.sch) for the model: its transfer from
the pad to the slicers' input and the admittance that it adds at the pad, on the channel's own
frequency grid (model.channel_ac), and its DC gain.

Deck: rx_ctle as dq_rx has it, its output sin loaded by the four slicers' inputs (strongarm,
their clocks held high, in reset, their references at a static VDDQ/4 behind 1 kohm) and by
sin's wire; the pad driven by an ideal source (the equaliser's own figures, the pad's
source impedance apart), at DC at the middle level VDDQ/4 and 1 V AC. Then
    a    = v(sin) / v(pad) at the operating point (the DC gain: the slicers' gates draw nothing),
    H(f) = v(sin) / v(pad) over df, 2 df, ..., N df (the channel's grid, so the responses take it
           point by point),
    Y(f) = the current into the pad / v(pad), what the equaliser and the slicers behind it add
           to the pad's termination (model.responses adds it at both of the channel's ends: the
           receiving slice's and the sending slice's idle receive half).
The same equaliser sits on the sending pad, whose slicers are held in reset with their
references at vss in the lane: behind the series capacitor their gates' state moves Y by far
less than the wire's share, so one run serves both pads.
"""
import numpy as np

from icdqlink.spice import SpiceError
from model import channel_ac, decks

# the point at which the equaliser's share of the pad's capacitance is read (as model.pads
# reads the pad's own)
F_CAP = 1e9


def deck(ctx):
    lines = ["* the receive equaliser with the slicers behind it (model/ctle.py)", *ctx.includes(),
             "vvdd vdd 0 {vdd}", decks.static("ckb", 1), f"vref sref 0 {ctx.vddq / 4:.6g}", "rref sref vref 1k",
             f"vpad pad 0 dc {ctx.vddq / 4:.6g} ac 1", "xeq pad sin 0 rx_ctle", "cwsin sin 0 {cwire*cscale}"]
    for s in range(4):
        # each slicer's own trim at the middle code, 8 (trim3..trim0 = 1 0 0 0)
        lines.append(f"xs{s} sin vref ckb vdd 0 0 0 q{s} qb{s} vdd 0 strongarm")
        lines += [f"cwq{s} q{s} 0 {{cwire*cscale}}", f"cwqb{s} qb{s} 0 {{cwire*cscale}}"]
    n, df = channel_ac.POINTS, channel_ac.DF
    lines += [".control", "op", 'echo "MEAS vpad $&v(pad)"', 'echo "MEAS vsin $&v(sin)"',
              f"ac lin {n} {df:.6g} {df * n:.6g}",
              "let hre = real(v(sin))", "let him = imag(v(sin))",
              "let yre = real(-i(vpad))", "let yim = imag(-i(vpad))",
              "set wr_singlescale", "set wr_vecnames", "wrdata ctle.waves.txt hre him yre yim", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def response(ctx):
    """{"gain": a, "f": the grid, "h": H(f), "y": Y(f) (S)}."""
    m = decks.need(decks.measures(ctx.run(deck(ctx), "ctle")), ["vpad", "vsin"], "ctle")
    w = ctx.waves("ctle", ["hre", "him", "yre", "yim"])
    f = np.asarray(w["time"], float)
    if f.size != channel_ac.POINTS or abs(f[0] - channel_ac.DF) > 1e-3 * channel_ac.DF:
        raise SpiceError("ctle: the frequency grid is not the channel's")
    return figures(m["vpad"], m["vsin"], f, w["hre"] + 1j * w["him"], w["yre"] + 1j * w["yim"])


def figures(vpad, vsin, f, h, y):
    """The run's record from its values, each checked: a DC gain in (0, 1], a transfer and an
    admittance that are finite, a passive input (Re Y >= 0)."""
    if not vpad > 0:
        raise SpiceError(f"ctle: the pad's operating point is {vpad} V")
    gain = vsin / vpad
    if not 0 < gain <= 1.0 + 1e-9:
        raise SpiceError(f"ctle: DC gain {gain} is not that of a passive divider")
    h, y = np.asarray(h, complex), np.asarray(y, complex)
    if h.shape != f.shape or y.shape != f.shape or not (np.all(np.isfinite(h)) and np.all(np.isfinite(y))):
        raise SpiceError("ctle: transfer or admittance garbled")
    if np.min(y.real) < -1e-9:
        raise SpiceError("ctle: the equaliser's input is not passive (Re Y < 0)")
    return {"gain": float(gain), "f": f, "h": h, "y": y}


def pad_capacitance(rec, f=F_CAP):
    """Im(Y) / (2 pi f) at f (interpolated on the grid): the equaliser's share of the pad's
    capacitance."""
    im = np.interp(f, rec["f"], rec["y"].imag)
    return float(im / (2 * np.pi * f))


def gain_db(rec, f):
    """|H| at f, in dB."""
    mag = np.interp(f, rec["f"], np.abs(rec["h"]))
    return float(20 * np.log10(mag))
