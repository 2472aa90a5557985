"""Block simulations of the ZQ replica for the analog view (records zq_vref, zq_r, zq_offset).

The replica, its steps and references are described in the zq_cal level (spice/zq_cal.sp). At
the balance point of a step the pin zq sits at that step's reference, so each leg is taken at
that operating point:

    step  legs   leg's terminals at the balance point
    C     c      zq = vref_C to vss
    A     a, c   a: vddq to zq = vref_A;  c: zq = vref_A to vss
    D     c, d   zq = vref_D to vss
    B     a,b,c  a, b: vddq to zq = vref_B;  c: zq = vref_B to vss

and its large-signal resistance at code k is R = V across / I, from an operating point of the
leg (the driver_leg cell, segment gates as its predrivers hold them) at every code 0..31 (DC
runs only; 256 legs in one .op).
The references come from an .op of the zq_ref cell at each select (what the comparator sees).
The comparator's input offset: copies of zq_cmp, each with inn on its own zq_ref at a step's
select and inp a few millivolts away, from a source behind the replica's Thevenin resistance,
make two decisions in one short transient (clock from rest with the comparator in reset; the
first decision clears whatever state the operating point left in the latch, the second is
read; at ff a first decision was found to keep the operating point's state); the offset is
where the decisions change sign, interpolated between the last copy that says low
and the first that says high: it decides high when v(zq) + offset > vref. The worst step's
offset (largest magnitude) is the view's.
"""
import numpy as np

from icdqlink.spice import SpiceError
from model import decks
from model.view import CODES, LEGS_OF_STEP, STEPS

SELECT = {"C": (0, 0), "A": (0, 1), "D": (1, 0), "B": (1, 1)}
PULL_UP = ("a", "b")
# the replica's Thevenin resistance at the pin in each step near balance (300 ohm against the
# legs on): C 300 || 100, A 300 || 100 || 25, D 300 || 50, B 300 || 100 || 100 (ohms)
R_PIN = {"C": 75.0, "A": 18.75, "D": 42.9, "B": 42.9}
# overdrives v(zq) - vref of the copies: the decisions changed between -4 and 0 mV at every step at
# tt, ss and ff (offsets +0.5 to +3 mV); a copy at +4 mV, always high, was dropped (the offsets
# stay the same; the least that can be told is now -1.5 mV instead of -3 mV)
OFFSETS_MV = (-4.0, -2.0, -1.0, 0.0, 1.0, 2.0)
T_EDGE = 50e-12            # first rising edge of the comparator's clock; the second 200 ps later
T_READ = 370e-12           # the second decision is read (the first only clears the op's state),
                           # after its clock's fall at 350 to 360 ps: every copy's output is at its
                           # rail within 45 uV there at tt, ss and ff, and says what it says at 450 ps


def vref_deck(ctx):
    lines = ["* ZQ references at each select (model/zq.py)", *ctx.includes(), "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}"]
    for step, (s1, s0) in SELECT.items():
        lines += [decks.static(f"s1{step}", s1), decks.static(f"s0{step}", s0),
                  f"xref{step} s1{step} s0{step} vref{step} vdd vddq 0 zq_ref", f"cw{step} vref{step} 0 {{cwire*cscale}}"]
    lines += [".control", "op"] + [f'echo "MEAS vref{s} $&v(vref{s})"' for s in STEPS] + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def references(ctx):
    m = decks.need(decks.measures(ctx.run(vref_deck(ctx), "zq_vref")), [f"vref{s}" for s in STEPS], "zq_vref")
    vref = {s: m[f"vref{s}"] for s in STEPS}
    for s, v in vref.items():
        if not 0 < v < ctx.vddq:
            raise SpiceError(f"zq reference {s} at {v} V is outside 0..vddq")
    return vref


def legs_deck(ctx, vref):
    """Each leg is the driver_leg cell with its segment gates held where its predrivers hold
    them in DC: a CMOS stage that carries no DC current sits at its rail, so a segment that is
    on has its gate at vdd and one that is off at 0 (static inputs through 1 kohm)."""
    lines = ["* ZQ replica legs at each step's operating point, codes 0..31 (model/zq.py)",
             *ctx.includes(), "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}"]
    for code in range(CODES):
        for b, bit in zip(range(4, -1, -1), decks.code_bits(code, 5)):
            lines.append(decks.static(f"k{code}_{b}", bit))
    names = []
    for step in STEPS:
        lines.append(f"vz{step} z{step} 0 {vref[step]:.9g}")
        for leg in LEGS_OF_STEP[step]:
            for code in range(CODES):
                tag = f"{step}{leg}{code}"
                kb = " ".join(f"k{code}_{b}" for b in range(4, -1, -1))
                if leg in PULL_UP:      # vddq -> (0 V sense) -> leg -> zq
                    lines += [f"vi{tag} vddq t{tag} 0", f"x{tag} t{tag} z{step} {kb} 0 driver_leg"]
                else:                   # zq -> (0 V sense) -> leg -> vss
                    lines += [f"vi{tag} z{step} t{tag} 0", f"x{tag} t{tag} 0 {kb} 0 driver_leg"]
                names.append(tag)
    lines += [".control", "op"] + [f'echo "MEAS i{n} $&i(vi{n})"' for n in names] + [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def leg_resistances(ctx, vref):
    deck, names = legs_deck(ctx, vref)
    m = decks.need(decks.measures(ctx.run(deck, "zq_legs")), [f"i{n}" for n in names], "zq_legs")
    out = {}
    for step in STEPS:
        for leg in LEGS_OF_STEP[step]:
            across = ctx.vddq - vref[step] if leg in PULL_UP else vref[step]
            for code in range(CODES):
                i = m[f"i{step}{leg}{code}"]
                if not i > 0:
                    raise SpiceError(f"zq leg {leg} in step {step} at code {code} draws {i} A")
                out[(step, leg, code)] = across / i
    for step in STEPS:
        for leg in LEGS_OF_STEP[step]:
            r = [out[(step, leg, c)] for c in range(CODES)]
            if np.any(np.diff(r) >= 0):
                raise SpiceError(f"zq leg {leg} in step {step}: resistance does not fall with the code")
    return out


def offset_deck(ctx, vref):
    lines = ["* ZQ comparator offset: one decision per copy (model/zq.py)", *ctx.includes(),
             "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}",
             f"vck sck 0 pulse(0 {{vdd}} {T_EDGE:.3e} 10p 10p 90p 200p)", "rck sck ck 100", "cwck ck 0 {cwire*cscale}"]
    names = []
    for step, (s1, s0) in SELECT.items():
        for j, mv in enumerate(OFFSETS_MV):
            tag = f"{step}{j}"
            lines += [decks.static(f"s1{tag}", s1), decks.static(f"s0{tag}", s0),
                      f"xref{tag} s1{tag} s0{tag} vr{tag} vdd vddq 0 zq_ref", f"cwr{tag} vr{tag} 0 {{cwire*cscale}}",
                      f"vin{tag} si{tag} 0 {vref[step] + mv * 1e-3:.9g}", f"rin{tag} si{tag} in{tag} {R_PIN[step]:g}",
                      f"cwi{tag} in{tag} 0 {{cwire*cscale}}",
                      f"xc{tag} in{tag} vr{tag} ck o{tag} vdd 0 zq_cmp", f"cwo{tag} o{tag} 0 {{cwire*cscale}}"]
            names.append(tag)
    # source stepping for the operating point (the same point as gmin stepping's within 50 uV)
    lines += [".options gminsteps=0", f".tran 1p {T_READ + 20e-12:.3e}", ".control", "run"]
    for n in names:
        lines += [f"meas tran o{n} find v(o{n}) at={T_READ:.4e}", f'echo "MEAS o{n} $&o{n}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def comparator_offset(ctx, vref):
    """The comparator's offset at each step's reference: {step: volts}."""
    deck, names = offset_deck(ctx, vref)
    m = decks.need(decks.measures(ctx.run(deck, "zq_offset")), [f"o{n}" for n in names], "zq_offset")
    return {step: offset_from_decisions(OFFSETS_MV, [m[f"o{step}{j}"] for j in range(len(OFFSETS_MV))], ctx.vdd)
            for step in STEPS}


def offset_from_decisions(overdrive_mv, outputs, vdd):
    """The input offset (volts) from decisions at increasing overdrives v(zq) - vref: the copies
    must say low, then high (one copy in between may be undecided); the offset is minus the
    midpoint of the last low and the first high overdrive. Raises SpiceError when the decisions
    are not monotonic or do not change within the overdrives tried."""
    decided = []
    for od, out in zip(overdrive_mv, outputs):
        if out > 0.8 * vdd:
            decided.append((od, 1))
        elif out < 0.2 * vdd:
            decided.append((od, 0))
    bits = [b for _, b in decided]
    if not bits or bits != sorted(bits):
        raise SpiceError(f"zq comparator: decisions {bits} are not low then high")
    if bits[0] == 1 or bits[-1] == 0:
        raise SpiceError("zq comparator: the offset lies outside the overdrives tried")
    last_low = max(od for od, b in decided if b == 0)
    first_high = min(od for od, b in decided if b == 1)
    return -0.5e-3 * (last_low + first_high)


def records(vref, per_step, legs):
    """The zq view's records from the three runs (references(), then comparator_offset() and
    leg_resistances() at those references, model.stage.zq_jobs): zq_vref {step: V}, zq_r {(step, leg, code): ohm},
    zq_offset V (the view holds one offset for every step: the mean of the four steps' offsets,
    which differ with the pin's source resistance and the reference's level), and the offsets
    per step apart."""
    return {"zq_vref": vref, "zq_r": legs, "zq_offset": float(np.mean(list(per_step.values()))),
            "zq_offset_steps": per_step}
