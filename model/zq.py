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
The comparator's input offset at each step, with its swap pin low (straight) and high
(swapped): eight copies of zq_cmp, each on its own successive-approximation input in one short
transient (sar_deck, below); it decides high when v(zq) + offset > vref. The view holds all
eight (the ZQ sequencer searches each step in both states and keeps the mean code).
The driver bench's mismatch run uses the same decks on every seed's own copies of the cells
(benches/driver.py).
"""
import numpy as np

from icdqlink import rx
from icdqlink.spice import SpiceError, read_wrdata
from model import decks
from model.view import CODES, LEGS_OF_STEP, STEPS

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


# ---------------------------------------------------------------- the comparator's offset
# Each copy of zq_cmp decides on its own successive-approximation input: a bench level (the
# voltage of a bench integrator node) behind the replica's Thevenin resistance at the pin
# (R_PIN) on inp, its own zq_ref at the step's select on inn, its swap pin static, its clock
# from the bench source through its own 100 ohm; its selects and swap tied to the rails. One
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
# decides high when v(zq) + offset > vref, in either state of swap (out means zq above vref in
# both). Every copy's vref is its own zq_ref's operating point at the step's select. The
# settings' checks (a halved time step, a longer reset, the zq_ref against an ideal vref):
# docs/driver.md.
STATES = (0, 1)            # the swap pin: 0 straight, 1 swapped
PERIOD = 140e-12           # a decision every 140 ps (the sequencer's: one a word clock pair or slower)
HIGH = 100e-12             # ck high (evaluation) 100 ps, low (reset) 40 ps: the comparator's
                           # offset is the same within 0.1 mV with a reset of 100 or 500 ps
                           # (its tail is reset too); 60 ps of evaluation did not settle at ss
T0 = 50e-12
READ = 120e-12             # after ck's fall at 100 ps: out held
RAMP = (122e-12, 137e-12)
RADIX = 2.0
FIRST_STEP = 16e-3         # reach 16 + 8 + ... + 0.5 = 31.5 mV either side of the start
LAST_STEP = 0.5e-3         # 6 steps, 7 decisions: a bracket of 0.5 mV
MAX_STEP = 2e-12           # the transient's largest step (its half-step and period checks: docs/driver.md)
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
    """One comparator of an offset transient: tag (its nets' suffix), step (C A D B), swap (0
    or 1), the subcircuits of its comparator and its reference (a seed's copies, or the cells),
    and the level its input starts at (V)."""

    def __init__(self, tag, step, swap, start, cmp="zq_cmp", ref="zq_ref", pre="zq_pre"):
        if step not in SELECT or swap not in STATES:
            raise ValueError(f"comparator unit {tag}: step {step!r} or swap {swap!r} unknown")
        self.tag, self.step, self.swap, self.start, self.cmp, self.ref = tag, step, swap, float(start), cmp, ref
        self.pre = pre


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
        rail = {0: "0", 1: "vdd"}
        # the selects and swap tied to the rails: static inputs (a 1 kohm tie-off with its wire
        # load made a node stiff enough to collapse the step at a 20 ps limit)
        lines += [f"xr{k} {rail[s1]} {rail[s0]} vr{k} vdd vddq 0 {u.ref}", f"cwr{k} vr{k} 0 {{cwire*cscale}}",
                  f"csar{k} l{k} 0 1", f"bsar{k} 0 l{k} i=-v(stp)*tanh((v(o{k})-{vdd / 2:.4f})*40)",
                  f"esrc{k} si{k} 0 l{k} 0 1", f"rin{k} si{k} in{k} {R_PIN[u.step]:g}",
                  f"cwi{k} in{k} 0 {{cwire*cscale}}", f"rck{k} sck ck{k} 100", f"cwck{k} ck{k} 0 {{cwire*cscale}}",
                  f"xp{k} in{k} vr{k} {rail[u.swap]} vdd cp{k} cn{k} vdd 0 {u.pre}",
                  f"cwp{k} cp{k} 0 {{cwire*cscale}}", f"cwn{k} cn{k} 0 {{cwire*cscale}}",
                  f"xc{k} cp{k} cn{k} ck{k} {rail[u.swap]} o{k} vdd 0 {u.cmp}", f"cwo{k} o{k} 0 {{cwire*cscale}}",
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
    within the comparator's resolution, so it counts as a level decided both low and high (at
    ss with doubled wire load one comparator's first decision, at its reference, was so). A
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
# (op - on follows inp - inn in either state of swap) behind the replica's Thevenin resistance at
# the pin (R_PIN), inn on an ideal source at the step's reference (below), swap static, en high; its
# outputs carry their wire (the sampler's gates draw no DC current). With the chain's gain A
# (about 600 at tt, from the pin to op - on) the loop gain is SERVO_GAIN x A and the offset read,
# v(vr) - v(pin), is the chain's own times GA / (1 + GA): 1.6e-4 of it left (0.3 uV at 2 mV).
# The reader refuses a copy whose servo did not close: op - on beyond SERVO_RESIDUAL (the
# stages' linear range), or a pin further than SERVO_REACH from vref.
# The sampler's own offset is not seen by a DC run: referred to the pin it is divided by A
# (the transient check, docs/driver.md).
# The operating point is reached in two points of a DC sweep of a blend source (0, then 1): at
# blend 0 the servo closes from the second stage's outputs a2p - a2n instead (times STAGE2_GAIN,
# the sign of the swap state: the output cross switches follow stage 4), whose linear range
# covers every seed's offset, so that Newton converges from the nominal's operating point; at
# blend 1, from that solution, the servo closes from op - on as above, which is what is read.
# Started from the nominal's point straight at blend 1, a seed whose offset put stages 3 and 4
# out of their linear range did not converge, and gmin stepping cost 8 minutes a deck of 11 seeds.
# inn sits on an ideal source at the unit's reference (its start: the seed's zq_ref at the step,
# from the references' run), not on a zq_ref copy: with the copies (their transmission gates, off
# with no voltage across them) Newton failed and dynamic gmin stepping took 800 to 950 iterations
# of a seed's deck (60 to 210 CPU-s at tt), against 6 with the sources (4 CPU-s). What inn draws
# (the pair's gate current through the switches) would move a zq_ref by at most that current
# times the string's whole resistance (REF_R_MAX); the reader refuses a unit where that exceeds
# REF_ERROR_MAX.
SERVO_GAIN = 10.0
STAGE2_GAIN = 25.0         # about the first two stages' gain: the first point's loop gain, as the second's
REF_R_MAX = 28e3           # ohm: zq_ref's string, vddq / 18 uA, bounds its output resistance
REF_ERROR_MAX = 10e-6      # V
SERVO_RESIDUAL = 0.02      # V at a4p - a4n: a closed loop leaves |offset| / SERVO_GAIN, under 1 mV here
SERVO_REACH = 0.05         # V: an offset beyond it is not the servo's balance
DC_NODES = ("pb", "nb", "t1", "t2", "t3", "t4", "a1p", "a1n", "a2p", "a2n", "a3p", "a3n", "a4p", "a4n",
            "gp", "gn", "swb")


def dc_deck(includes, units, nodeset=None, nodes=False):
    """One operating point of every unit's comparator on its own servo (see above). nodeset:
    {(step, swap): {node: V}} of the comparator's internal nodes and 'pin' (a nominal run's,
    dc_read's second answer), given as .nodeset to every unit of that step and state, or None.
    Each unit echoes MEAS off<tag> (v(vr) - v(pin), the offset), vr<tag> (its vref), res<tag> and ren<tag> (a4p and
    a4n), and with nodes its internal nodes (n<tag>_<node>)."""
    tags = [u.tag for u in units]
    if len(set(tags)) != len(tags) or not units:
        raise ValueError("comparator units: none, or a tag given twice")
    lines = ["* ZQ comparator offsets by a DC servo (model/zq.py)", *includes, "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}",
             "vblend blend 0 0"]
    for u in units:
        k = u.tag
        rail = {0: "0", 1: "vdd"}
        sign = 1 if u.swap == 0 else -1
        if not 0 < u.start < 1:
            raise ValueError(f"comparator unit {k}: its reference {u.start!r} V is not a level")
        lines += [f"vxr{k} vr{k} 0 {u.start:.9g}",
                  f"bsv{k} si{k} 0 v=v(vr{k})+{SERVO_GAIN:g}*((1-v(blend))*{STAGE2_GAIN:g}*({sign})*"
                  f"(v(xc{k}.a2n)-v(xc{k}.a2p))+v(blend)*(v(cn{k})-v(cp{k})))",
                  f"rin{k} si{k} in{k} {R_PIN[u.step]:g}",
                  f"xc{k} in{k} vr{k} {rail[u.swap]} vdd cp{k} cn{k} vdd 0 {u.pre}",
                  f"cwp{k} cp{k} 0 {{cwire*cscale}}", f"cwn{k} cn{k} 0 {{cwire*cscale}}"]
        if nodeset is not None:
            ns = nodeset[(u.step, u.swap)]
            lines.append(".nodeset " + " ".join(f"v(xc{k}.{n})={ns[n]:.6g}" for n in DC_NODES) +
                         f" v(in{k})={ns['pin']:.6g} v(si{k})={ns['pin']:.6g} v(vr{k})={ns['vr']:.6g}"
                         f" v(cp{k})={ns['a4p']:.6g} v(cn{k})={ns['a4n']:.6g}")
    lines += [".control", "set num_threads=1", "dc vblend 0 1 1"]
    for u in units:
        k = u.tag
        # each at the sweep's last point (blend 1); the nodes at its first, the start that the
        # seeds' copies begin from
        for key, expr in ((f"off{k}", f"v(vr{k}) - v(in{k})"), (f"vr{k}", f"v(vr{k})"), (f"ir{k}", f"i(vxr{k})"),
                          (f"res{k}", f"v(cp{k})"), (f"ren{k}", f"v(cn{k})")):
            lines += [f"let w_{key} = {expr}", f"let m_{key} = w_{key}[1]", f'echo "MEAS {key} $&m_{key}"']
        if nodes:
            for n in DC_NODES:
                lines += [f"let w_n{k}_{n} = v(xc{k}.{n})", f"let m_n{k}_{n} = w_n{k}_{n}[0]", f'echo "MEAS n{k}_{n} $&m_n{k}_{n}"']
    lines += ["rusage totiter", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dc_read(m, units, nodes=False):
    """From dc_deck's measures m ({name: V}, model.decks.measures): {tag: offset V} (v(vr) -
    v(pin), with which the comparator decides high when v(zq) + offset > vref), and with nodes
    {tag: {node: V, 'pin': V, 'vr': V}} as well. A missing measure, a servo not closed (a4p -
    a4n beyond SERVO_RESIDUAL) or a pin beyond SERVO_REACH raises."""
    out, ns = {}, {}
    for u in units:
        k = u.tag
        keys = [f"off{k}", f"vr{k}", f"res{k}", f"ren{k}", f"ir{k}"] + ([f"n{k}_{n}" for n in DC_NODES] if nodes else [])
        decks.need(m, keys, f"zq comparator {k}")
        off, vr, residual = m[f"off{k}"], m[f"vr{k}"], m[f"res{k}"] - m[f"ren{k}"]
        pin = vr - off
        if not abs(residual) <= SERVO_RESIDUAL:
            raise SpiceError(f"zq comparator {k}: the servo did not close (a4p - a4n {1e3 * residual:+.1f} mV)")
        if not abs(m[f"ir{k}"]) * REF_R_MAX <= REF_ERROR_MAX:
            raise SpiceError(f"zq comparator {k}: its inn draws {m[f'ir{k}']:.3g} A, which the reference would move "
                             f"by more than {1e6 * REF_ERROR_MAX:g} uV")
        if not (0 < vr and abs(off) <= SERVO_REACH):
            raise SpiceError(f"zq comparator {k}: its pin sits {1e3 * (pin - vr):+.1f} mV from vref, beyond the servo's reach")
        out[k] = off
        if nodes:
            ns[k] = {n: m[f"n{k}_{n}"] for n in DC_NODES} | {"pin": pin, "vr": vr}
    return (out, ns) if nodes else out


def comparator_offset(ctx, vref, nodes=False):
    """The nominal comparator's offset at each step's reference, straight and swapped:
    {(step, swap): volts} (one DC run of eight copies on their servos, inn at each step's
    reference vref {step: V}, the references' run). With nodes, also the copies'
    operating points {(step, swap): {node: V}}, which the driver bench gives its seeds' copies
    as a starting guess."""
    units = [Unit(f"{step}{sw}", step, sw, vref[step]) for step in STEPS for sw in STATES]
    m = decks.measures(ctx.run(dc_deck(ctx.includes(), units, nodes=True), "zq_offset"))
    off, ns = dc_read(m, units, nodes=True)
    res = {(u.step, u.swap): off[u.tag] for u in units}
    return (res, {(u.step, u.swap): ns[u.tag] for u in units}) if nodes else res


def records(vref, offsets, legs):
    """The zq view's records from the three runs (references(), then comparator_offset() and
    leg_resistances() at those references, model.stage.zq_jobs): zq_vref {step: V}, zq_r
    {(step, leg, code): ohm}, zq_offset {(step, swap): V} (the comparator's offset at each step
    in each state of its swap pin)."""
    need = {(s, sw) for s in STEPS for sw in STATES}
    if set(offsets) != need:
        raise SpiceError(f"zq offsets: {sorted(offsets)} given, every step in both states needed")
    return {"zq_vref": dict(vref), "zq_r": dict(legs), "zq_offset": {k: float(v) for k, v in offsets.items()}}
