"""Block simulation of the reference DAC for the analog view (record dac): refdac6 at every code
0..63, settled (an operating point), each copy loaded by its wire. The slicer that loads it in
the receive half is a gate (the strongarm's inn device), which draws no DC current, so it
leaves the settled level as it is and is not in this deck (it is in the slicer's runs, where
the DAC meets the slicer's kickback). The levels must rise with the code.

The operating point starts Newton from each node's intended DC value (.nodeset, not .ic: the
solution is the circuit's own): the output at VDDQ code / 128, each switch node s_k at VDDQ or
0 and each gate node cb_k at 0 or VDD with its code bit. From zero, the 64 copies took dynamic
gmin stepping (29.7 s at ff, on a loaded machine); from these values 1.2 s, with every level
the same to the ten digits printed.

Settling after idle exit (settling()): the output is one pole, R_out in parallel with its
capacitance (output_pole()), so a departure V from the settled level decays as V e^(-t / tau)
and lies within tol after
    t = tau ln(V / tol)                                                                  (1)
(the step response of a single-time-constant circuit: A. S. Sedra, K. C. Smith,
"Microelectronic Circuits", the appendix on single-time-constant circuits). The model takes V
as the DAC's full scale, V(63) - V(0): the idle state holds the code, but what disturbs the
output at the exit (the slicers' kickback starting again, a supply's step) is not all in the
model's strobe run, and the output cannot depart by more than its range, so (1) with the full
scale bounds the DAC's settling whatever the disturbance. It is pessimistic against the
kickback's own shift in the strobe run (model.strobe), which settles in less than one tau.
"""
import math

import numpy as np

from icdqlink.spice import SpiceError
from model import decks

CODES = 64


def deck(ctx):
    lines = ["* reference DAC at every code, settled (model/refdac.py)", *ctx.includes(),
             "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}"]
    for k in range(CODES):
        pins = []
        for b, bit in zip(range(5, -1, -1), decks.code_bits(k, 6)):
            lines.append(decks.static(f"c{k}_{b}", bit))
            pins.append(f"c{k}_{b}")
        lines += [f"xd{k} {' '.join(pins)} o{k} vdd vddq 0 refdac6", f"cw{k} o{k} 0 {{cwire*cscale}}"]
        lines += nodeset(f"xd{k}", f"o{k}", k, ctx.vdd, ctx.vddq)
    lines += [".control", "op"] + [f'echo "MEAS o{k} $&v(o{k})"' for k in range(CODES)] + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def nodeset(inst, out, code, vdd, vddq):
    """.nodeset lines for one refdac6 instance at a code: its intended DC values (Newton's start
    only)."""
    bits = [(code >> b) & 1 for b in range(6)]
    values = [f"v({out})={vddq * code / 128:.6g}"]
    values += [f"v({inst}.s{b})={vddq * bit:.6g}" for b, bit in enumerate(bits)]
    values += [f"v({inst}.cb{b})={vdd * (1 - bit):.6g}" for b, bit in enumerate(bits)]
    return [".nodeset " + " ".join(values)]


def settling(tau, full_scale, tol):
    """Equation (1): the time for a single pole of time constant tau to bring a departure of
    full_scale within tol (0 where full_scale is within tol already)."""
    if not (tau > 0 and full_scale > 0 and tol > 0) or not all(map(math.isfinite, (tau, full_scale, tol))):
        raise SpiceError(f"refdac settling: needs a positive time constant, full scale and tolerance "
                         f"(got {tau}, {full_scale}, {tol})")
    return tau * math.log(full_scale / tol) if full_scale > tol else 0.0


def levels(ctx):
    """The DAC's settled output at each code (volts)."""
    m = decks.need(decks.measures(ctx.run(deck(ctx), "refdac")), [f"o{k}" for k in range(CODES)], "refdac")
    v = np.array([m[f"o{k}"] for k in range(CODES)])
    if np.any(np.diff(v) <= 0):
        raise SpiceError("refdac: the output does not rise with the code")
    return v


def output_deck(ctx, code):
    lines = ["* reference DAC's output impedance at one code, loaded by its slicer (model/refdac.py)",
             *ctx.includes(), "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}", decks.static("ckb", 1),
             f"vin sin 0 {ctx.vddq / 8:.6g}", "rin sin inp 25", "cwin inp 0 {cwire*cscale}"]
    pins = []
    for b, bit in zip(range(5, -1, -1), decks.code_bits(code, 6)):
        lines.append(decks.static(f"c_{b}", bit))
        pins.append(f"c_{b}")
    lines += [f"xd {' '.join(pins)} o vdd vddq 0 refdac6", "cwo o 0 {cwire*cscale}",
              "xs inp o ckb vdd 0 0 0 q qb vdd 0 strongarm", "iac 0 o dc 0 ac 1",
              ".control", "ac dec 20 1 1e12", "let zm = mag(v(o))", "set wr_singlescale", "set wr_vecnames",
              "wrdata refdac_z.waves.txt zm", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def output_pole(ctx, code):
    """(R_out, tau) of the DAC's output at a code, with its slicer (in reset) on it: R_out = |Z|
    at the lowest frequency (1 Hz: a pole a million times slower than the design's is still
    inside the sweep), tau = 1 / (2 pi f3) with f3 where |Z| falls to R_out / sqrt(2) (a
    single pole: the output as R_out in parallel with its capacitance)."""
    ctx.run(output_deck(ctx, code), "refdac_z")
    w = ctx.waves("refdac_z", ["zm"])
    f, z = w["time"], w["zm"]
    r_out = float(z[0])
    below = np.nonzero(z <= r_out / np.sqrt(2))[0]
    if not r_out > 0 or not len(below) or below[0] == 0:
        raise SpiceError("refdac: no pole in the output impedance's sweep")
    k = below[0]
    f3 = float(np.exp(np.interp(np.log(r_out / np.sqrt(2)), np.log(z[[k, k - 1]]), np.log(f[[k, k - 1]]))))
    return r_out, 1.0 / (2 * np.pi * f3)
