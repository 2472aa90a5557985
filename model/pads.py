"""Block simulations of what each pad carries besides the 200 fF of pad and ESD, for the
channel's terminations (one .ac at two frequencies):

 - the sending pad (the lane's slice A): the driver's legs at the middle level (each group's
   two full legs, driver_leg, and three FFE third-legs, driver_leg3, gates held as the
   predrivers hold them in DC, at the calibrated codes, FFE off: the third-legs follow the
   current symbol), the
   idle receive half's termination (off) and its four slicers' inputs (held in reset), the wire;
 - the receiving pad (slice B): the termination (every segment on), the four slicers' inputs,
   the idle driver's legs (every segment off: seven pull-up and seven pull-down, as benches/lane.sp
   puts them), the wire.

A 1 A .ac current into each pad gives its admittance Y; the driver's output resistance and the
termination's resistance are 1 / Re(Y) at 1 MHz, and each pad's own capacitance Im(Y) / w at
1 GHz (the receive side's slicers and idle legs, the send side's driver and idle receive half;
on the send side the pull-up legs' source-follower admittance, partly inductive, is in it).
"""
import numpy as np

from icdqlink.spice import SpiceError
from model import decks

FREQS = (1e6, 1e9)      # the resistances at the first, the capacitances at the second
FREQ_INDEX = (0, 3)     # their points in `ac dec 1 1e6 1e9`


def deck(ctx, codes):
    lines = ["* the loads on both pads (model/pads.py)", *ctx.includes(), "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}",
             decks.static("hi", 1), decks.static("lo", 0), decks.static("ckb", 1),
             f"vref sref 0 {ctx.vddq / 4:.6g}", "rref sref vref 1k"]
    # sending pad: A and C legs on (the middle level), B and D off, FFE off (the third-legs as
    # the full legs)
    for group, top, bot in (("a", "vddq", "ptx"), ("b", "vddq", "ptx"), ("c", "ptx", "0"), ("d", "ptx", "0")):
        on = group in ("a", "c")
        gates = " ".join("hi" if (b and on) else "lo" for b in decks.code_bits(codes[f"zq_{group}"], 5))
        for k in range(2):
            lines.append(f"x{group}{k} {top} {bot} {gates} 0 driver_leg")
        for k in range(3):
            lines.append(f"x{group}t{k} {top} {bot} {gates} 0 driver_leg3")
    lines += ["xttx ptx lo lo lo lo lo lo 0 termination"]
    for s in range(4):
        lines.append(f"xstx{s} ptx vref ckb vdd 0 0 0 qt{s} qtb{s} vdd 0 strongarm")
    # receiving pad
    lines.append("xtrx prx hi hi hi hi hi hi 0 termination")
    for s in range(4):
        lines.append(f"xsrx{s} prx vref ckb vdd 0 0 0 qr{s} qrb{s} vdd 0 strongarm")
    for k in range(7):
        lines += [f"xbu{k} vddq prx lo lo lo lo lo 0 driver_leg", f"xbd{k} prx 0 lo lo lo lo lo 0 driver_leg"]
    # one .ac for both frequencies, points 0 and 3 of `dec 1` (one operating point; an .op and an
    # .ac at each frequency solved it three times, to the same values)
    lines += ["cwt ptx 0 {cwire*cscale}", "cwr prx 0 {cwire*cscale}", "itx 0 ptx dc 0 ac 1", "irx 0 prx dc 0 ac 1",
              ".control", f"ac dec 1 {FREQS[0]:g} {FREQS[1]:g}"]
    for j, index in enumerate(FREQ_INDEX):
        lines += [f"let f{j} = real(frequency[{index}])", f'echo "MEAS f{j} $&f{j}"']
        for p in ("ptx", "prx"):
            lines += [f"let re{p}{j} = real(1 / v({p})[{index}])", f"let im{p}{j} = imag(1 / v({p})[{index}])",
                      f'echo "MEAS re{p}{j} $&re{p}{j}"', f'echo "MEAS im{p}{j} $&im{p}{j}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def loads(ctx, codes):
    """{"r_drv": ohm, "c_tx": F, "r_term": ohm, "c_rx": F} (capacitances besides the 200 fF)."""
    keys = [f"{k}{p}{j}" for k in ("re", "im") for p in ("ptx", "prx") for j in (0, 1)] + ["f0", "f1"]
    m = decks.need(decks.measures(ctx.run(deck(ctx, codes), "pads")), keys, "pads")
    for j, f in enumerate(FREQS):
        if not abs(m[f"f{j}"] - f) <= 1e-6 * f:
            raise SpiceError(f"pads: .ac point {j} is at {m[f'f{j}']} Hz, not {f:g}")
    out = {}
    for p, r_name, c_name in (("ptx", "r_drv", "c_tx"), ("prx", "r_term", "c_rx")):
        g = m[f"re{p}0"]
        if not g > 0:
            raise SpiceError(f"pads: conductance at {p} is {g}")
        out[r_name] = 1.0 / g
        out[c_name] = m[f"im{p}1"] / (2 * np.pi * 1e9)
        # the driver's pull-up legs are source followers whose gates sit behind the predrivers'
        # resistance: their admittance is partly inductive, so the sending pad's own part may
        # be negative; the pad as a whole (with its 200 fF) must stay capacitive
        if not -200e-15 < out[c_name] < 1e-12:
            raise SpiceError(f"pads: capacitance at {p} is {out[c_name]} F")
    return out
