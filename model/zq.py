"""Block simulations of the ZQ replica for the analog view (records zq_vref, zq_r, zq_offset,
zq_trim).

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
The references come from an .op of the zq_ref cell at each select (what the comparator sees): C's
and D's fixed fractions of VDDQ, A's and B's fractions that move with VDD/VDDQ (the cell's text),
at the supplies of the run's header (the model runs at the three corners, where VDD = 1.4 VDDQ).
The comparator (zq_pre, a continuous-time pre-amplifier, ahead of the sampler zq_cmp) decides
high when v(zq) + zq_offset(step) - zq_trim(step, t) > vref(step), t the signed offset-trim code
(-63..63; t > 0 is the trim's tp side, t < 0 its tn side). Both come from DC servo runs of the
nominal pre-amplifier (below): zq_offset at t = 0 at each step, and zq_trim from the same servo at
a few trim codes a side, through the trim's curve (trim_table). The driver bench's mismatch run
uses the same decks on every seed's own copies of the cells, with the nominal trim table
(benches/driver.py).
"""
import numpy as np

from icdqlink import rx
from icdqlink.spice import SpiceError, read_wrdata
from model import decks
from model.view import CODES, LEGS_OF_STEP, STEPS, ZQ_TRIM_MAX, ZQ_TRIMS

SELECT = {"C": (0, 0), "A": (0, 1), "D": (1, 0), "B": (1, 1)}
PULL_UP = ("a", "b")
# the replica's Thevenin resistance at the pin in each step near balance (300 ohm against the
# legs on): C 300 || 100, A 300 || 100 || 25, D 300 || 50, B 300 || 100 || 100 (ohms)
R_PIN = {"C": 75.0, "A": 18.75, "D": 42.9, "B": 42.9}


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


# ---------------------------------------------------------------- the comparator's ports
# zq_pre: inp inn short tp5..tp0 tn5..tn0 en op on vdd vss. short = 1 puts both stage-1 gates on
# inn (the trim search's zero input); tp and tn are the trim's two sides, at most one non-zero:
# the signed trim code t is +tp or -tn (-63..63). zq_cmp: inp inn ck out vdd vss, out = 1 when
# inp > inn.
TRIM_MAX = ZQ_TRIM_MAX                # 63: the view's signed trim codes -63..63
TRIM_BITS = TRIM_MAX.bit_length()      # 6 a side
TRIM_CODES = ZQ_TRIMS
RAIL = {0: "0", 1: "vdd"}


def trim_pins(t):
    """The rails of zq_pre's tp5..tp0 and tn5..tn0 for the signed trim code t (-63..63): t > 0
    on tp, t < 0 on tn, MSB first."""
    if not (isinstance(t, (int, np.integer)) and -TRIM_MAX <= t <= TRIM_MAX):
        raise ValueError(f"trim code {t!r} is not an integer in -{TRIM_MAX}..{TRIM_MAX}")
    tp, tn = max(int(t), 0), max(-int(t), 0)
    return [RAIL[tp >> b & 1] for b in reversed(range(TRIM_BITS))] + [RAIL[tn >> b & 1] for b in reversed(range(TRIM_BITS))]


def pre_line(name, inp, inn, short, trim, en, op, on, sub):
    """A zq_pre instance line: short and en 0 or 1 (static rails), trim the signed code."""
    return " ".join([name, inp, inn, RAIL[short], *trim_pins(trim), RAIL[en], op, on, "vdd", "0", sub])


# ---------------------------------------------------------------- the comparator's offset
# Each copy of zq_cmp decides on its own successive-approximation input: a bench level (the
# voltage of a bench integrator node) behind the replica's Thevenin resistance at the pin
# (R_PIN) on inp, its own zq_ref at the step's select on inn, its pre-amplifier's short low and
# its trim at the unit's code, its clock from the bench source through its own 100 ohm; its
# selects tied to the rails. One
# decision a PERIOD: ck high HIGH (evaluation), then low (reset, out held by the latch). out is
# read READ after each rising edge; the level then ramps (RAMP) down by the step if out is high
# (zq above vref) and up if low, the steps halving (RADIX) a decision from FIRST_STEP to
# LAST_STEP, and one decision more after the last step. The ramp is a behavioural integrator's;
# the levels decided are read back from the run, not assumed, and the bracket is the nearest
# pair decided low and high (between LAST_STEP and twice it).
# The first rising edge (T0) only clears whatever state the operating point left in the latch
# (at ff a first decision was found to keep it); the decisions from the next edge on are read.
# The trip point is the midpoint of the narrowest bracket of levels decided low and high
# (icdqlink.rx.sar_trip_read); the offset is vref less the trip point, so that the comparator
# decides high when v(zq) + offset > vref. Every copy's vref is its own zq_ref's operating point
# at the step's select. This transient is the sampler's check (the DC servo below does not see
# zq_cmp); no figure of the view comes from it.
PERIOD = 140e-12           # a decision every 140 ps (the sequencer's: one a word clock pair or slower)
HIGH = 100e-12             # ck high (evaluation) 100 ps, low (reset) 40 ps
T0 = 50e-12
READ = 120e-12             # after ck's fall at 100 ps: out held
RAMP = (122e-12, 137e-12)
RADIX = 2.0
FIRST_STEP = 16e-3         # reach 16 + 8 + ... + 0.5 = 31.5 mV either side of the start
LAST_STEP = 0.5e-3         # 6 steps, 7 decisions: a bracket of 0.5 mV
MAX_STEP = 2e-12           # the transient's largest step
OUT_STEP = 2.5e-12         # the output grid (linearize)


def sar_steps(first=FIRST_STEP, last=LAST_STEP):
    """The steps (V): `first` down by RADIX to the first at or below `last`, one a decision."""
    steps = [first]
    while steps[-1] > last:
        steps.append(steps[-1] / RADIX)
    return steps


def sar_edges(first=FIRST_STEP, last=LAST_STEP, t0=T0):
    """The rising edges of ck whose decisions are read, one a PERIOD after the first (T0): one
    more than the steps, so that the level after the last step is decided too."""
    return [t0 + (k + 1) * PERIOD for k in range(len(sar_steps(first, last)) + 1)]


def sar_stop(first=FIRST_STEP, last=LAST_STEP):
    """The transient's stop time: the last decision's read, and 10 ps."""
    return sar_edges(first, last)[-1] + READ + 10e-12


class Unit:
    """One comparator of an offset run: tag (its nets' suffix), step (C A D B), the level its
    input starts at (V; the DC servo's inn), its trim code t (-63..63, 0 for the offset), and the
    subcircuits of its pre-amplifier, sampler and reference (a seed's copies, or the cells)."""

    def __init__(self, tag, step, start, trim=0, cmp="zq_cmp", ref="zq_ref", pre="zq_pre"):
        if step not in SELECT:
            raise ValueError(f"comparator unit {tag}: step {step!r} unknown")
        trim_pins(trim)
        self.tag, self.step, self.start, self.trim = tag, step, float(start), int(trim)
        self.cmp, self.ref, self.pre = cmp, ref, pre


def sar_deck(includes, units, vdd, name, first=FIRST_STEP, last=LAST_STEP, max_step=MAX_STEP):
    """One transient of every unit's comparator on its own successive-approximation input (see
    above). includes: the deck's include lines (header, cells, any seeded copies). Writes the
    levels and outputs to NAME.sar.txt. Returns the deck's text."""
    tags = [u.tag for u in units]
    if len(set(tags)) != len(tags) or not units:
        raise ValueError("comparator units: none, or a tag given twice")
    steps = sar_steps(first, last)
    edges = sar_edges(first, last)
    lines = ["* ZQ comparator offsets on successive-approximation inputs (model/zq.py)", *includes,
             "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}",
             f"vck sck 0 pulse(0 {{vdd}} {T0 - 5e-12:.4e} 10p 10p {HIGH - 10e-12:.4e} {PERIOD:.4e})"]
    pts = ["0, 0"]
    for step, e in zip(steps, edges):
        a, b = e + RAMP[0], e + RAMP[1]
        rate = step / (b - a - 2e-12)
        pts += [f"{a:.5e}, 0", f"{a + 2e-12:.5e}, {rate:.6e}", f"{b - 2e-12:.5e}, {rate:.6e}", f"{b:.5e}, 0"]
    lines.append(f"bstp stp 0 v=pwl(time, {', '.join(pts)})")
    for u in units:
        s1, s0 = SELECT[u.step]
        k = u.tag
        # the selects, short, trim and enable tied to the rails: static inputs (a 1 kohm tie-off
        # with its wire load made a node stiff enough to collapse the step at a 20 ps limit)
        lines += [f"xr{k} {RAIL[s1]} {RAIL[s0]} vr{k} vdd vddq 0 {u.ref}", f"cwr{k} vr{k} 0 {{cwire*cscale}}",
                  f"csar{k} l{k} 0 1", f"bsar{k} 0 l{k} i=-v(stp)*tanh((v(o{k})-{vdd / 2:.4f})*40)",
                  f"esrc{k} si{k} 0 l{k} 0 1", f"rin{k} si{k} in{k} {R_PIN[u.step]:g}",
                  f"cwi{k} in{k} 0 {{cwire*cscale}}", f"rck{k} sck ck{k} 100", f"cwck{k} ck{k} 0 {{cwire*cscale}}",
                  pre_line(f"xp{k}", f"in{k}", f"vr{k}", 0, u.trim, 1, f"cp{k}", f"cn{k}", u.pre),
                  f"cwp{k} cp{k} 0 {{cwire*cscale}}", f"cwn{k} cn{k} 0 {{cwire*cscale}}",
                  f"xc{k} cp{k} cn{k} ck{k} o{k} vdd 0 {u.cmp}", f"cwo{k} o{k} 0 {{cwire*cscale}}",
                  f".ic v(l{k})={u.start:.7f}"]
    probes = " ".join(f"v(l{u.tag}) v(o{u.tag})" for u in units)
    lines += [".options gminsteps=0",
              f".tran {OUT_STEP:.3e} {sar_stop(first, last):.5e} 0 {max_step:.3e}", ".control", "run", "linearize",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.sar.txt {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sar_read(path, units, vdd, first=FIRST_STEP, last=LAST_STEP):
    """Each unit's (trip, width, inside) (icdqlink.rx.sar_trip) from the transient's record
    (NAME.sar.txt): {tag: (V, V, bool)}. The level decided is read at each evaluating edge and
    the decision READ after it (out above 80 % of vdd high, below 20 % low). An output between
    the two is a decision not taken within the evaluation: its level lies at the trip point
    within the comparator's resolution, so it counts as a level decided both low and high. A
    missing vector, a garbled record or a read outside the run raises."""
    names = [n for u in units for n in (f"v(l{u.tag})", f"v(o{u.tag})")]
    wave = read_wrdata(path, names)
    t = wave["time"]
    edges = sar_edges(first, last)
    if len(t) < 2 or not (t[0] <= edges[0] and edges[-1] + READ <= t[-1]):
        raise SpiceError(f"{path}: the record does not cover the decisions")
    out = {}
    for u in units:
        levels, bits = [], []
        for e in edges:
            level = float(np.interp(e, t, wave[f"v(l{u.tag})"]))
            q = float(np.interp(e + READ, t, wave[f"v(o{u.tag})"]))
            if not (np.isfinite(level) and np.isfinite(q)):
                raise SpiceError(f"{path}: {u.tag}: a sample that is not a number")
            if q > 0.8 * vdd:
                levels.append(level), bits.append(1)
            elif q < 0.2 * vdd:
                levels.append(level), bits.append(0)
            else:
                levels += [level, level]
                bits += [0, 1]
        out[u.tag] = rx.sar_trip(levels, bits)
    return out


def offsets_from_trips(trips, vref):
    """{tag: vref[tag] - trip}: the offset, with which the comparator decides high when
    v(zq) + offset > vref. A trip point beyond the levels tried (inside False) raises: the
    offset lies outside the input's reach."""
    out = {}
    for tag, (trip, width, inside) in trips.items():
        if not inside:
            raise SpiceError(f"zq comparator {tag}: its trip point lies beyond the levels tried "
                             f"({1e3 * (trip - vref[tag]):+.1f} mV from vref at the edge)")
        out[tag] = vref[tag] - trip
    return out


# ---------------------------------------------------------------- the offset by a DC servo
# The comparator's offset is static (zq_pre: a continuous-time pre-amplifier of four resistor-
# loaded stages ahead of the clocked sampler zq_cmp, its text), so a DC run measures it: each
# copy of zq_pre has its pin driven by a behavioural servo that closes the loop from its outputs
# op - on, the last continuous-time node ahead of the sampler, back to its input,
#     v(si) = v(vr) + SERVO_GAIN * (v(on) - v(op))
# (op - on follows inp - inn) behind the replica's Thevenin resistance at the pin (R_PIN), inn on
# an ideal source at the step's reference (below), short low, en high, the trim at the unit's
# code (static rails); its outputs carry their wire (the sampler's gates draw no DC current).
# With the chain's gain A (about 600 at tt, from the pin to op - on) the loop gain is
# SERVO_GAIN x A and the offset read, v(vr) - v(pin), is the chain's own (its trim's shift
# included) times GA / (1 + GA): 1.6e-4 of it left.
# The reader refuses a copy whose servo did not close: op - on beyond SERVO_RESIDUAL (the
# stages' linear range), or a pin further than SERVO_REACH from vref.
# The sampler's own offset is not seen by a DC run: referred to the pin it is divided by A.
# The operating point is reached in two points of a DC sweep of a blend source (0, then 1): at
# blend 0 the servo closes from the second stage's outputs a2p - a2n instead (times STAGE2_GAIN),
# whose linear range covers every seed's offset, so that Newton converges from the nominal's
# operating point; at blend 1, from that solution, the servo closes from op - on as above, which
# is what is read (docs/failures/zq-comparator-dc-servo-newton.md).
# inn sits on an ideal source at the unit's reference (its start: the seed's zq_ref at the step,
# from the references' run), not on a zq_ref copy (the same note). What inn draws (the pair's
# gate current through the switches) would move a zq_ref by at most that current times the
# string's whole resistance (REF_R_MAX); the reader refuses a unit where that exceeds
# REF_ERROR_MAX.
SERVO_GAIN = 10.0
STAGE2_GAIN = 25.0         # about the first two stages' gain: the first point's loop gain, as the second's
REF_R_MAX = 28e3           # ohm: bounds the output resistance of every zq_ref tap (3.5 to 7.0 kohm; the C-D string is 28 kohm whole)
REF_ERROR_MAX = 10e-6      # V
SERVO_RESIDUAL = 0.02      # V at op - on: a closed loop leaves |offset| / SERVO_GAIN, under 2 mV here
SERVO_REACH = 0.05         # V: an offset beyond it is not the servo's balance
DC_NODES = ("pb", "nb", "t1", "t2", "t3", "t4", "a1p", "a1n", "a2p", "a2n", "a3p", "a3n", "gp", "gn")
OUT_NODES = ("cp", "cn")   # the outputs op, on (stage 4's drains) as the deck's nets cp<tag>, cn<tag>


def guess(vref):
    """A starting guess for the nominal cell's units at each step {step: {node: V}} (dc_deck's
    nodeset): the cell's operating point at tt, rounded (stage 1's tail 0.27 V above its gates,
    which sit at the step's reference; the later tails 0.40, 0.43, 0.46 V; every load node
    0.155 V; the bias 0.35 V). From it Newton converged directly in 12 to 14 iterations (tt, the
    model's deck of table_units); from no guess the direct start failed and dynamic gmin stepping
    took 91 (KLU) to 355 iterations."""
    return {st: {"pb": 0.35, "nb": 0.022, "t1": v + 0.27, "t2": 0.40, "t3": 0.43, "t4": 0.46, "a1p": 0.155,
                 "a1n": 0.155, "a2p": 0.155, "a2n": 0.155, "a3p": 0.155, "a3n": 0.155, "gp": v, "gn": v,
                 "cp": 0.153, "cn": 0.153, "pin": v, "vr": v} for st, v in vref.items()}


def dc_deck(includes, units, nodeset=None, nodes=False):
    """One operating point of every unit's comparator on its own servo (see above). nodeset:
    {step: {node: V}} of the pre-amplifier's internal nodes and 'pin', 'vr' (a nominal run's,
    dc_read's second answer), given as .nodeset to every unit of that step, or None (vr, which
    its source holds, is not given: a .nodeset on a node that an ideal source holds left KLU a
    singular matrix, "out of memory").
    Each unit echoes MEAS off<tag> (v(vr) - v(pin), the offset at its trim code), vr<tag> (its
    vref), ir<tag> (what inn draws), res<tag> and ren<tag> (op and on), and with nodes its
    internal nodes (n<tag>_<node>)."""
    tags = [u.tag for u in units]
    if len(set(tags)) != len(tags) or not units:
        raise ValueError("comparator units: none, or a tag given twice")
    lines = ["* ZQ comparator offsets by a DC servo (model/zq.py)", *includes, "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}",
             "vblend blend 0 0"]
    for u in units:
        k = u.tag
        if not 0 < u.start < 1:
            raise ValueError(f"comparator unit {k}: its reference {u.start!r} V is not a level")
        lines += [f"vxr{k} vr{k} 0 {u.start:.9g}",
                  f"bsv{k} si{k} 0 v=v(vr{k})+{SERVO_GAIN:g}*((1-v(blend))*{STAGE2_GAIN:g}*"
                  f"(v(xc{k}.a2n)-v(xc{k}.a2p))+v(blend)*(v(cn{k})-v(cp{k})))",
                  f"rin{k} si{k} in{k} {R_PIN[u.step]:g}",
                  pre_line(f"xc{k}", f"in{k}", f"vr{k}", 0, u.trim, 1, f"cp{k}", f"cn{k}", u.pre),
                  f"cwp{k} cp{k} 0 {{cwire*cscale}}", f"cwn{k} cn{k} 0 {{cwire*cscale}}"]
        if nodeset is not None:
            ns = nodeset[u.step]
            lines.append(".nodeset " + " ".join(f"v(xc{k}.{n})={ns[n]:.6g}" for n in DC_NODES) +
                         f" v(in{k})={ns['pin']:.6g} v(si{k})={ns['pin']:.6g}"
                         f" v(cp{k})={ns['cp']:.6g} v(cn{k})={ns['cn']:.6g}")
    # KLU: the sparse default solver spent 2.5 s an iteration on the model's 28 units, KLU 0.3 s.
    # Only the vectors read are saved: each `let` looks its vector up among every one saved, which
    # with every node of 28 units took seconds.
    saved = []
    for u in units:
        k = u.tag
        saved += [f"v(vr{k})", f"v(in{k})", f"i(vxr{k})", f"v(cp{k})", f"v(cn{k})"]
        if nodes:
            saved += [f"v(xc{k}.{n})" for n in DC_NODES]
    for i in range(0, len(saved), 8):
        lines.append(".save " + " ".join(saved[i:i + 8]))
    lines += [".options klu", ".control", "set num_threads=1", "dc vblend 0 1 1"]
    for u in units:
        k = u.tag
        # each at the sweep's last point (blend 1); the nodes at its first, the start that the
        # seeds' copies begin from
        for key, expr in ((f"off{k}", f"v(vr{k}) - v(in{k})"), (f"vr{k}", f"v(vr{k})"), (f"ir{k}", f"i(vxr{k})"),
                          (f"res{k}", f"v(cp{k})"), (f"ren{k}", f"v(cn{k})")):
            lines += [f"let w_{key} = {expr}", f"let m_{key} = w_{key}[1]", f'echo "MEAS {key} $&m_{key}"']
        if nodes:
            for n in DC_NODES + OUT_NODES:
                net = f"{n}{k}" if n in OUT_NODES else f"xc{k}.{n}"
                lines += [f"let w_n{k}_{n} = v({net})", f"let m_n{k}_{n} = w_n{k}_{n}[0]", f'echo "MEAS n{k}_{n} $&m_n{k}_{n}"']
    lines += ["rusage totiter", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dc_read(m, units, nodes=False):
    """From dc_deck's measures m ({name: V}, model.decks.measures): {tag: offset V} (v(vr) -
    v(pin) at the unit's trim code, with which the comparator decides high when v(zq) + offset >
    vref), and with nodes {tag: {node: V, 'pin': V, 'vr': V}} as well. A missing measure, a servo
    not closed (op - on beyond SERVO_RESIDUAL) or a pin beyond SERVO_REACH raises."""
    out, ns = {}, {}
    for u in units:
        k = u.tag
        keys = [f"off{k}", f"vr{k}", f"res{k}", f"ren{k}", f"ir{k}"] + ([f"n{k}_{n}" for n in DC_NODES + OUT_NODES] if nodes else [])
        decks.need(m, keys, f"zq comparator {k}")
        off, vr, residual = m[f"off{k}"], m[f"vr{k}"], m[f"res{k}"] - m[f"ren{k}"]
        pin = vr - off
        if not abs(residual) <= SERVO_RESIDUAL:
            raise SpiceError(f"zq comparator {k}: the servo did not close (op - on {1e3 * residual:+.1f} mV)")
        if not abs(m[f"ir{k}"]) * REF_R_MAX <= REF_ERROR_MAX:
            raise SpiceError(f"zq comparator {k}: its inn draws {m[f'ir{k}']:.3g} A, which the reference would move "
                             f"by more than {1e6 * REF_ERROR_MAX:g} uV")
        if not (0 < vr and abs(off) <= SERVO_REACH):
            raise SpiceError(f"zq comparator {k}: its pin sits {1e3 * (pin - vr):+.1f} mV from vref, beyond the servo's reach")
        out[k] = off
        if nodes:
            ns[k] = {n: m[f"n{k}_{n}"] for n in DC_NODES + OUT_NODES} | {"pin": pin, "vr": vr}
    return (out, ns) if nodes else out


# ---------------------------------------------------------------- the trim table
# The trim adds conductance from one of stage 1's 10 kohm load nodes to vss: binary-weighted ideal
# resistors, each behind an NMOS switch whose fins follow its conductance (zq_pre's text), so
# that code n adds n times one unit's conductance, x = n g R relative to the load. The side's
# output falls by its half-current times R x / (1 + x), so the input-referred shift at |t| = n is
#     s(n) = n / (c0 + c1 n)            (c0 = 1 / (slope at 0), c1 = 1 / (the shift as n -> inf))
# one (c0, c1) a step and side, fitted to DC servo units of the nominal cell at TABLE_CODES a side
# (least squares on n / s against n, weighted by s^2 / n so that each point counts by its error
# in s). c1 = 0 is a straight line; the ideal resistors' x / (1 + x) makes c1 > 0; c0 > 0 and
# c0 + c1 n > 0 over the range are required (no pole). The measured shift at a code is
#     shift(step, t) = offset(step, 0) - offset(step, t)        (zq_trim, increasing with t)
# so that out = 1 when v(zq) + zq_offset - zq_trim(t) > vref, as the view's records state. The
# table is the nominal cell's; the driver bench's 32-seed run scales it into each seed's own
# (the trim's resistors are ideal and carry no draw, but a seed's stage-1 draws move how much
# input a conductance on its node stands for: benches/driver.py's seed_table; its error against
# every code, the bench's --check-table: docs/driver.md).
TABLE_CODES = (8, 24, 63)


def table_units(vref, pre="zq_pre"):
    """The nominal pre-amplifier's units for the offset and the table: at each step (inn at
    vref[step]) t = 0 (tag STEP0) and t = +n, -n (STEPpN, STEPnN) for n in TABLE_CODES."""
    units = []
    for st in STEPS:
        units.append(Unit(f"{st}0", st, vref[st], 0, pre=pre))
        for n in TABLE_CODES:
            units += [Unit(f"{st}p{n}", st, vref[st], n, pre=pre), Unit(f"{st}n{n}", st, vref[st], -n, pre=pre)]
    return units


def trim_fit(shifts):
    """(c0, c1) of s(n) = n / (c0 + c1 n) from one side's measured shifts {n: s (V), n > 0}:
    see above. Raises when a shift is not positive, does not grow with n, or the fit has a pole
    in 1..63 (the trim runs the wrong way, or not in the form)."""
    ns = sorted(shifts)
    if len(ns) < 2 or ns[0] < 1 or ns[-1] > TRIM_MAX:
        raise SpiceError(f"zq trim: codes {ns} do not fit two parameters within 1..{TRIM_MAX}")
    s = np.array([shifts[n] for n in ns], dtype=float)
    n = np.array(ns, dtype=float)
    if not (np.all(np.isfinite(s)) and np.all(s > 0) and np.all(np.diff(s) > 0)):
        raise SpiceError(f"zq trim: shifts {list(1e3 * s)} mV at codes {ns} are not positive and growing with the code")
    w = s * s / n
    a = np.stack([np.ones_like(n), n], axis=1) * w[:, None]
    c0, c1 = np.linalg.lstsq(a, (n / s) * w, rcond=None)[0]
    if not (c0 > 0 and c0 + c1 * TRIM_MAX > 0):
        raise SpiceError(f"zq trim: the fit n / ({c0:.4g} + {c1:.4g} n) has a pole within the trim's range")
    return float(c0), float(c1)


def trim_curve(fit, t):
    """The trim's input-referred shift (V) at signed code t from {'p': (c0, c1), 'n': (c0, c1)}."""
    if t == 0:
        return 0.0
    c0, c1 = fit["p" if t > 0 else "n"]
    n = abs(t)
    return float(np.sign(t) * n / (c0 + c1 * n))


def trim_table(measured, codes=TABLE_CODES):
    """From the nominal's measured offsets {(step, t): V} (t = 0 and +-codes; table_units):
    (the table {(step, t): V} for every t in -63..63, zero at 0, the fits {step: {'p': (c0, c1),
    'n': (c0, c1)}}). Raises on a code missing or a side that fit refuses."""
    need = {(st, t) for st in STEPS for t in (0, *codes, *(-n for n in codes))}
    missing = need - set(measured)
    if missing:
        raise SpiceError(f"zq trim: offsets missing at {sorted(missing)[:4]}")
    table, fits = {}, {}
    for st in STEPS:
        o0 = measured[(st, 0)]
        fits[st] = {"p": trim_fit({n: o0 - measured[(st, n)] for n in codes}),
                    "n": trim_fit({n: measured[(st, -n)] - o0 for n in codes})}
        for t in TRIM_CODES:
            table[(st, t)] = trim_curve(fits[st], t)
    return table, fits


def comparator(ctx, vref, nodes=False, pre="zq_pre"):
    """The nominal comparator's offset at each step and its trim table: {"offset": {step: V},
    "trim": {(step, t): V}, "fits": trim_table's fits, "measured": {(step, t): V}}, from one DC
    run of table_units on their servos (inn at each step's reference vref {step: V}, the
    references' run). With nodes, also the t = 0 units' operating points {step: {node: V}},
    which the driver bench gives its seeds' copies as a starting guess. pre: the pre-amplifier's
    subcircuit."""
    units = table_units(vref, pre)
    m = decks.measures(ctx.run(dc_deck(ctx.includes(), units, guess(vref), nodes=nodes), "zq_offset"))
    got = dc_read(m, units, nodes=nodes)
    off, ns = got if nodes else (got, None)
    measured = {(u.step, u.trim): off[u.tag] for u in units}
    table, fits = trim_table(measured)
    res = {"offset": {st: measured[(st, 0)] for st in STEPS}, "trim": table, "fits": fits, "measured": measured}
    return (res, {st: ns[f"{st}0"] for st in STEPS}) if nodes else res


# ---------------------------------------------------------------- the sequencer's trim search
def trim_search(decide):
    """The ZQ sequencer's offset-trim search (rtl/zq_seq.sv, as the interface states it): with the
    input shorted, decide(t) is the comparator's decision (True for out = 1) at signed trim code
    t. The first decision at t = 0 picks the side (out = 1: tp, t > 0; else tn, t < 0); then six
    bits of the magnitude, MSB first, each kept while the decision still has the first one's
    sign. Returns (t, at_end): the signed code, and whether the magnitude ended at 63 (the
    sequencer's failure: the offset beyond the trim's reach)."""
    first = decide(0)
    if first not in (True, False):
        raise SpiceError(f"trim decision at code 0 is not a yes or a no: {first!r}")
    side = 1 if first else -1
    mag = 0
    for bit in reversed(range(TRIM_BITS)):
        trial = mag | (1 << bit)
        verdict = decide(side * trial)
        if verdict not in (True, False):
            raise SpiceError(f"trim decision at code {side * trial} is not a yes or a no: {verdict!r}")
        if verdict == first:
            mag = trial
    return side * mag, mag == TRIM_MAX


def trim_code(offset, table, step):
    """The code that trim_search reaches on a view's behavioural comparator (out = 1 when
    offset - zq_trim(step, t) > 0 with the input shorted) for the step's offset and table."""
    return trim_search(lambda t: offset - table[(step, t)] > 0)


def records(vref, comparator, legs):
    """The zq view's records from the three runs (references(), then comparator() and
    leg_resistances() at those references, model.stage.zq_jobs): zq_vref {step: V}, zq_r
    {(step, leg, code): ohm}, zq_offset {step: V} (the comparator's offset at each step, trim
    at 0) and zq_trim {(step, t): V} for t in -63..63 (comparator's "offset" and "trim")."""
    offsets, table = comparator["offset"], comparator["trim"]
    if set(offsets) != set(STEPS):
        raise SpiceError(f"zq offsets: {sorted(offsets)} given, every step needed")
    if set(table) != {(st, t) for st in STEPS for t in TRIM_CODES}:
        raise SpiceError("zq trim: the table needs every code -63..63 at every step")
    return {"zq_vref": dict(vref), "zq_r": dict(legs), "zq_offset": {k: float(v) for k, v in offsets.items()},
            "zq_trim": {k: float(v) for k, v in table.items()}}
