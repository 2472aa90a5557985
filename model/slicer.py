"""Block simulations of the slicers: offset, sampling aperture and input-referred noise.

Clocks: rx_ckbuf (the receive half's own clock buffer) from an 8 GHz pair behind 50 ohm with
10 ps edges; as in dq_rx, cke_b clocks the even slicers (0, 2) and cko_b the odd ones (1, 3),
two slicers on each output of each rx_ckbuf. The slicers' outputs carry their wire only: the
decision is read at q, behind the SR latch, whose load does not reach the comparator (the
flip-flop that follows in dq_rx is left out to keep the run short).

Offset (one transient of the offset copies alone, the model's view record slicer_offset): for each slicer s, copies with
inn on its own refdac6 at the code nearest its threshold (VDDQ/8 for 0 and 1, 3 VDDQ/8 for 2 and
3; the DAC's settled level from model.refdac) and inp at that level plus an overdrive, from a
source behind 25 ohm (the terminated pad's Thevenin resistance); the run starts from rest with
each DAC output at its settled level (the flip-flops have no operating point) and the second
decision is read from q. The offset is where the decisions change: it decides 1 when
vin + offset > vref. A slicer whose decisions do not change within the overdrives (an offset
beyond +-2 mV, as a mismatch draw gives) is measured again in a transient of its own on a
successive-approximation input (offset_sar: steps from 96 mV shrinking by 1.8 a cycle to
0.15 mV, a range of +-216 mV), so that any offset is taken. The slicers' own trims are at the
middle code, 8, throughout.

Trim table (trim_table, the model's view record slicer_trim): the trip point of the nominal
slicer at every code of its own trim, each slicer at its own threshold, referred to its input as
the offsets are, and the table the rise of each code's trip point over the middle code's, both
measured in transients of TRIM_DECK copies each (trip_points: every copy on its own reference DAC
at the code nearest its threshold and its own successive-approximation input behind 25 ohm,
TRIM_SAR_STEPS; two copies on each clock output, as in dq_rx), each run ending SAR_TAIL after its
last decision is read. The trim's width is the slicer's own (trim_width:
its trim ports in the netlist). The even slicers (0 low, 2 high) are measured; each odd slicer
(1, 3), the same circuit at the same threshold on the other clock phase, takes the table of the
even one at its threshold (its own offset at the middle code is its own, from the offset run).

Aperture (M. Jeeradit et al., "Characterizing sampling aperture of clocked comparators", 2008
Symposium on VLSI Circuits, the section on the impulse sensitivity function: the comparator as a linear time-varying system whose
output at the start of regeneration is the input weighted by its impulse sensitivity function
w(t)): for each slicer, copies whose input steps by +delta at tau_j from -delta / 2 to
+delta / 2 about its threshold, and two references at a constant +-delta / 2. While the latch
is still linear, at t_obs (where the references' spread first reaches half its peak),
    d_j = ap - an = g delta (F(tau_j) - 1/2) + d_0,  F(tau) = integral of w after tau / integral of w,
so F(tau_j) = (d_j - d_-) / (d_+ - d_-). The sampling instant is where F = 1/2 and the aperture
the 20 to 80 % span of 1 - F, both against the 50 % fall of the slicer's own ck_b. The aperture
copies run apart from the offset copies, in a transient for each clock phase from a snapshot of
each slicer's low reference taken in a run of those four alone from rest, 15 ps before that
phase's edge (aperture_waves, AP_PHASES; AP_SNAP's text says why every copy takes that state).

Noise (.noise, without KLU): the pad's voltage noise with slicer 0 on it, weighted by the
sampler's window of width T (the aperture taken as an integrate window,
|H(f)|^2 = sinc^2(f T)): the pad's part. The slicer's own devices' noise is model.noise's
(a charge-injection ISF of the clocked slicer); the model adds the two in quadrature.
"""
import re
from pathlib import Path

import numpy as np

from icdqlink import logicsim, rx
from icdqlink.spice import SpiceError
from model import decks

PERIOD = 125e-12
T0 = 50e-12                              # first rising edge of the bench ck8 (even slicers evaluate)
OVERDRIVES_MV = (-2.0, -0.5, 0.5, 2.0)
PHASE = (0, 1, 0, 1)                     # slicer 0 low even, 1 low odd, 2 high even, 3 high odd
# step times against the bench clock's edge (8). Slicer 0's window's 20 to 80 % lies between 0 and
# 12 ps of these at tt, ss and ff (copies at -6 and -3 ps found it flat, within 0.3 %, and were
# dropped); the high slicers' window at ss with the wire load doubled still had 24 % of its weight
# after 15 ps, so the steps go on to 21 ps
TAUS = np.arange(0.0, 22e-12, 3e-12)
DELTA = 1e-3
# the decision is read at q this long after the evaluating edge, before the same phase's next
# edge (125 ps): the SR latch holds it through the reset. At ss with the wire load doubled a
# slicer at 0.5 mV of overdrive had q at 0.02 to 0.24 V 60 ps after its edge, still rising from
# the first decision's low, and at 0.59 to 0.66 V by 80 ps; a read at 60 ps could take a decision
# still on its way for the one before
T_READ = 100e-12
STEP = 1e-12                             # the offset and aperture runs' largest step (deck(), aperture_deck())
# The aperture copies run apart from the offset copies, from a snapshot (aperture_deck): every
# copy of slicer s has its reference am{s}'s input (thr - DELTA / 2) until its step, and so is
# am{s} up to AP_SNAP; ap{s} (at thr + DELTA / 2) takes am{s}'s state too. The first decision
# reaches the measured one (an ap1 deciding 1 first moved its second evaluation's output by
# 0.4 mV and slicer 1's instant by 0.25 ps at tt), and in the run of every copy from rest each
# one of them decided 0 first at tt, ss and ff, ap{s} too; run alone from rest, ap1 decided 1
# at tt, so each slicer's references and step copies all start from am{s}, which decides 0.
# A run of the four am{s} alone from rest (aperture_prefix_deck) gives their node voltages at
# AP_SNAP, 15 ps before the bench clock's second rise (its first fall ended at 117.5 ps: every
# source flat, the even slicers in reset, the odd ones holding their first decision, every
# clock buffer an inverter at a rail); every aperture copy and clock buffer starts there
# (.ic; the devices' inner nodes from the operating point); the odd phase's copies start from a
# snapshot of their own (AP_PHASES). Each aperture run ends AP_AFTER past its own phase's edge:
# aperture_of() reads up to AP_READ past a clock's fall, some 6 to 7 ps after its edge
AP_SNAP = T0 + PERIOD - 15e-12
AP_AFTER = 80e-12
# The aperture copies run in two decks, one for each phase ((its slicers, its snapshot's
# instant, its name)): the even slicers' from AP_SNAP to AP_AFTER past their edge, the odd
# ones' from their own snapshot, half a period later (15 ps before their edge, ck8 high: every
# source flat, the odd slicers in reset, the even ones holding their decision), to AP_AFTER past
# theirs. In one deck the even copies ran on to the odd phase's end and the odd ones from the
# even phase's snapshot: 62.5 ps more for each (docs/model.md, "CPU of the model stage, third
# pass"). Each deck's buffers carry its own phase's copies, two on each output, the other
# output unloaded.
AP_PHASES = (((0, 2), AP_SNAP, "slicer_ap_even"), ((1, 3), AP_SNAP + PERIOD / 2, "slicer_ap_odd"))
AP_READ = 60e-12                         # aperture_of(): the window after the clock's fall


def thresholds(vddq):
    return [vddq / 8, vddq / 8, 3 * vddq / 8, 3 * vddq / 8]


def _clocks(ctx, n_buffers, t0=0.0):
    """The bench clock pair (its first rise at T0 - 5 ps, 10 ps ramps, 52.5 ps plateaus; in a
    deck whose time is t - t0, the same edges moved by t0) and n_buffers rx_ckbuf, each behind
    its own 50 ohm. A deck may start (t0) on either plateau of ck8, not on a ramp."""
    vdd = ctx.vdd
    phase = (t0 - (T0 - 5e-12)) % PERIOD          # where in its period ck8 stands at t0
    if phase < 1e-16 or phase > 72.5e-12 - 1e-16:
        # ck8 low: its next rise `first` after the deck's start
        first = (T0 - 5e-12 - t0) % PERIOD
        lines = [f"vck8 s8 0 pulse(0 {vdd} {first:.4e} 10p 10p 52.5p 125p)",
                 f"vck8b s8b 0 pulse({vdd} 0 {first:.4e} 10p 10p 52.5p 125p)"]
    elif 10e-12 - 1e-16 < phase < 62.5e-12 + 1e-16:
        # ck8 high: its next fall after the deck's start, the same pair from its other plateau
        fall = 62.5e-12 - phase
        lines = [f"vck8 s8 0 pulse({vdd} 0 {fall:.4e} 10p 10p 52.5p 125p)",
                 f"vck8b s8b 0 pulse(0 {vdd} {fall:.4e} 10p 10p 52.5p 125p)"]
    else:
        raise SpiceError(f"slicer deck: a start at {1e12 * t0:.1f} ps lies on a clock ramp")
    lines.append(decks.static("ck2", 0))
    for b in range(n_buffers):
        lines += [f"rck8_{b} s8 ck8_{b} 50", f"rck8b_{b} s8b ck8b_{b} 50",
                  f"xck{b} ck8_{b} ck8b_{b} ck2 cke{b} cko{b} ckd{b} ckr{b} ckt{b} ck2i{b} vdd 0 rx_ckbuf"]
        for net in ("ck8_", "ck8b_", "cke", "cko", "ckd", "ckr", "ckt", "ck2i"):
            lines.append(f"cw_{net}{b} {net}{b} 0 {{cwire*cscale}}")
    return lines


def aperture_edge(s):
    """The evaluating edge of slicer s's phase whose window the aperture copies measure: the
    second of the even phase (rise of the bench ck8), or the odd phase's half a period later."""
    return T0 + PERIOD + (PERIOD / 2 if PHASE[s] else 0.0)


def aperture_tags(s=None):
    """The aperture copies' tags of slicer s (all four slicers' where s is None): a step copy at
    each of TAUS, then the two references."""
    which = range(4) if s is None else (s,)
    return [t for k in which for t in [f"a{k}_{j}" for j in range(len(TAUS))] + [f"ap{k}", f"am{k}"]]


def aperture_copies(ctx, prefix=False, t0=0.0, slicers=range(4)):
    """The aperture copies of the slicers given (every slicer's unless told), each set on its
    own phase's clock and about its own threshold (VDDQ/8 for the low slicers, 3 VDDQ/8 for the
    high ones, inn on a static source there behind 25 ohm): the sampling instant depends on the
    input pair's operating point, which the threshold sets, and on the clock output that drives
    it. prefix: each slicer's reference am{s} alone (aperture_prefix_deck); t0: the deck's time
    is t - t0 (a run from the snapshot at t0). Returns (lines, slots)."""
    lines, slots = [], []
    for s in slicers:
        thr = thresholds(ctx.vddq)[s]
        ref = f"vthr{s}"
        edge = aperture_edge(s)
        for tag, v in ((f"ap{s}", thr + DELTA / 2), (f"am{s}", thr - DELTA / 2))[1 if prefix else 0:]:
            lines += [f"vi{tag} si{tag} 0 {v:.7f}", f"ri{tag} si{tag} i{tag} 25"]
            slots.append((tag, PHASE[s], ref))
        for j, tau in enumerate(() if prefix else TAUS):
            tag = f"a{s}_{j}"
            t1 = edge + tau - t0
            lines += [f"vi{tag} si{tag} 0 pwl(0 {thr - DELTA / 2:.7f} {t1 - 0.5e-12:.5e} {thr - DELTA / 2:.7f} "
                      f"{t1 + 0.5e-12:.5e} {thr + DELTA / 2:.7f})", f"ri{tag} si{tag} i{tag} 25"]
            slots.append((tag, PHASE[s], ref))
        lines += [f"v{ref} s{ref} 0 {thr:.7f}", f"r{ref} s{ref} {ref} 25", f"cw{ref} {ref} 0 {{cwire*cscale}}"]
    return lines, slots


def aperture_source(tag):
    """The prefix copy whose state an aperture copy of slicer s takes at AP_SNAP: am{s}, for its
    step copies a{s}_j and both references (AP_SNAP's text)."""
    for head in ("ap", "am", "a"):
        if tag.startswith(head):
            s = tag[len(head):].partition("_")[0]
            if s in ("0", "1", "2", "3") and (head != "a" or "_" in tag):
                return f"am{s}"
    raise SpiceError(f"slicer aperture: {tag} is not an aperture copy")


def _attach(ctx, lines, slots, t0=0.0, trims=None):
    """The slicers of the slots [(tag, phase, its inn net)] on their clocks: two on each clock
    output, even slots on cke, odd on cko of the same buffer, in the list's order (a buffer
    carries the even slots 2b, 2b + 1 and the odd slots 2b, 2b + 1), and the buffers
    (_clocks); each slicer's own trim at the middle code, or where trims {tag: its trim nets}
    gives one, there. Returns {tag: its buffer}."""
    even = [x for x in slots if x[1] == 0]
    odd = [x for x in slots if x[1] == 1]
    if len(even) % 2 or len(odd) % 2:
        raise SpiceError("slicer deck: every clock output must carry two slicers")
    n_buf = max((len(even) + 1) // 2, (len(odd) + 1) // 2)
    lines += _clocks(ctx, n_buf, t0)
    where = {}
    for group, clock in ((even, "cke"), (odd, "cko")):
        for k, (tag, phase, ref) in enumerate(group):
            b = k // 2
            where[tag] = b
            lines += [f"cwi{tag} i{tag} 0 {{cwire*cscale}}",
                      f"xs{tag} i{tag} {ref} {clock}{b} {(trims or {}).get(tag, MID_TRIM)} q{tag} qb{tag} vdd 0 strongarm",
                      f"cwq{tag} q{tag} 0 {{cwire*cscale}}", f"cwqb{tag} qb{tag} 0 {{cwire*cscale}}"]
    return where


def instants(sl):
    """Each slicer's sampling instant after its own clock's fall (slicers 0..3), from measure()."""
    return list(sl["instants"])


def deck(ctx, dac, codes):
    """The offset copies in one transient (the aperture copies run apart: aperture_deck)."""
    lines = ["* slicer offsets (model/slicer.py)", *ctx.includes(), "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}"]
    slots = []                                    # (tag, phase, inn): two on each clock output of a buffer
    tags = []
    for s in range(4):
        for j, od in enumerate(OVERDRIVES_MV):
            tag = f"o{s}_{j}"
            pins = []
            for b, bit in zip(range(5, -1, -1), decks.code_bits(codes[s], 6)):
                lines.append(decks.static(f"c{tag}_{b}", bit))
                pins.append(f"c{tag}_{b}")
            lines += [f"xd{tag} {' '.join(pins)} r{tag} vdd vddq 0 refdac6", f"cwr{tag} r{tag} 0 {{cwire*cscale}}",
                      f"vi{tag} si{tag} 0 {dac[codes[s]] + od * 1e-3:.7f}", f"ri{tag} si{tag} i{tag} 25"]
            lines.append(f".ic v(r{tag})={dac[codes[s]]:.7f}")
            slots.append((tag, PHASE[s], f"r{tag}"))
            tags.append(tag)
    _attach(ctx, lines, slots)
    stop = T0 + PERIOD + PERIOD / 2 + T_READ + 10e-12
    probes = [f"v(q{t})" for t in tags] + ["v(cke0)", "v(cko0)"]
    # from rest (the TSPC flip-flops have no operating point), the DAC outputs at their settled
    # levels, as the slicer bench starts; the first decision is not used
    # breakpoints closer than the largest step merged (minbreak): at tt the offsets stayed, the
    # sampling instant moved by 0.006 ps and the aperture by 0.03 ps (1 %). The largest step,
    # STEP: 1 ps against 0.5 ps (half of it) left every offset copy's decision the same and
    # moved each slicer's instant by at most 0.06 ps and its aperture by at most 0.034 ps (1.5 %)
    # at tt, ss and ff, for half the CPU (docs/model.md, "CPU of the model stage")
    lines += [f".options minbreak={STEP:.3g}", f".tran {STEP / 2:.3g} {stop:.4e} 0 {STEP:.3g} uic", ".control", "run",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata slicer.waves.txt " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n", tags


def aperture_prefix_deck(ctx, stop=AP_SNAP, name="slicer_ap_pre"):
    """Each slicer's reference am{s} alone, from rest (uic) to `stop` (a snapshot's instant,
    AP_PHASES), on clocks as the aperture run's (two slicers on each output), written whole
    (NAME.raw: aperture_deck's snapshot). Returns (the deck, {tag: its buffer})."""
    lines = ["* slicer aperture: the references from rest to the snapshot (model/slicer.py)", *ctx.includes(),
             "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}"]
    ap_lines, slots = aperture_copies(ctx, prefix=True)
    lines += ap_lines
    where = _attach(ctx, lines, slots)
    lines += [f".options minbreak={STEP:.3g}", f".tran {STEP / 2:.3g} {stop:.4e} 0 {STEP:.3g} uic", ".control", "run",
              "set filetype=ascii", f"write {name}.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n", where


_AP_BUFFER_NETS = ("ck8_", "ck8b_", "cke", "cko", "ckd", "ckr", "ckt", "ck2i")


def snapshot_lines(snap, copies, buffers, slicers=range(4)):
    """The .ic lines that start the aperture run from the prefix run's snapshot {node: volts}:
    copies {tag: the prefix copy whose state it takes} (its instance's nodes xs{tag}.*, its
    input i{tag} and outputs q{tag}, qb{tag}), buffers {b: the prefix buffer whose state it
    takes} (xck{b}.* and its nets), the shared nets (the references vthr{s} of the slicers
    given, ck2) as they were; nodes inside devices (names with '#') are left to the operating
    point. A source copy or buffer missing from the snapshot fails."""
    out = []
    for tag, src in copies.items():
        mine = [(n, n[len(f"xs{src}."):]) for n in snap if n.startswith(f"xs{src}.") and "#" not in n]
        if not mine or any(f"{x}{src}" not in snap for x in ("i", "q", "qb")):
            raise SpiceError(f"slicer aperture: the snapshot holds no copy {src}")
        out += [f".ic v(xs{tag}.{rest})={snap[n]:.7g}" for n, rest in mine]
        out += [f".ic v({x}{tag})={snap[x + src]:.7g}" for x in ("i", "q", "qb")]
    for b, src in buffers.items():
        mine = [(n, n[len(f"xck{src}."):]) for n in snap if n.startswith(f"xck{src}.") and "#" not in n]
        if not mine or any(f"{x}{src}" not in snap for x in _AP_BUFFER_NETS):
            raise SpiceError(f"slicer aperture: the snapshot holds no clock buffer {src}")
        out += [f".ic v(xck{b}.{rest})={snap[n]:.7g}" for n, rest in mine]
        out += [f".ic v({x}{b})={snap[x + str(src)]:.7g}" for x in _AP_BUFFER_NETS]
    for n in [f"vthr{s}" for s in slicers] + ["ck2"]:
        if n not in snap:
            raise SpiceError(f"slicer aperture: the snapshot holds no net {n}")
        out.append(f".ic v({n})={snap[n]:.7g}")
    return out


def aperture_deck(ctx, snap, prefix_where, slicers=range(4), t0=AP_SNAP, name="slicer_ap"):
    """The aperture copies of the slicers given (aperture_copies) and their clock buffers from
    the snapshot at t0 (the deck's time t - t0), each copy and buffer started from its source's
    state there (snapshot_lines; aperture_source), to AP_AFTER past the latest of their edges;
    its waveforms to NAME.waves.txt."""
    lines = ["* slicer aperture from the references' snapshot (model/slicer.py)", *ctx.includes(),
             "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}"]
    ap_lines, slots = aperture_copies(ctx, t0=t0, slicers=slicers)
    lines += ap_lines
    where = _attach(ctx, lines, slots, t0)
    copies = {tag: aperture_source(tag) for tag, _, _ in slots}
    buffers = {}
    for tag, b in where.items():
        src = prefix_where[copies[tag]]
        if buffers.setdefault(b, src) != src:
            raise SpiceError(f"slicer aperture: clock buffer {b} carries copies of two prefix buffers")
    lines += snapshot_lines(snap, copies, buffers, slicers)
    stop = max(aperture_edge(s) for s in slicers) + AP_AFTER
    probes = list(dict.fromkeys(own_clocks(where, slicers).values()))
    probes += [f"v(xs{t}.ap) v(xs{t}.an)" for s in slicers for t in aperture_tags(s)]
    lines += [f".options minbreak={STEP:.3g}", f".tran {STEP / 2:.3g} {stop - t0:.4e} 0 {STEP:.3g}", ".control", "run",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.waves.txt " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def own_clocks(where, slicers=range(4)):
    """Each slicer's own clock in the aperture run: the output of the buffer that carries its
    references (where: {tag: buffer}, _attach), cke for the even slicers, cko for the odd:
    {s: its probe}. The buffers that carry its step copies carry the same slicers."""
    return {s: f"v({'cko' if PHASE[s] else 'cke'}{where[f'am{s}']})" for s in slicers}


def aperture_waves(ctx):
    """The aperture runs, one for each phase (AP_PHASES: aperture_prefix_deck to the phase's
    snapshot, then aperture_deck from it): {s: slicer s's run's waveforms in the slicer run's
    time (t + its snapshot's instant)}, and {s: the probe of slicer s's own clock} (own_clocks)."""
    from model.noise import read_snapshot
    waves, clocks = {}, {}
    for slicers, t0, name in AP_PHASES:
        text, where = aperture_prefix_deck(ctx, t0, f"{name}_pre")
        ctx.run(text, f"{name}_pre")
        snap = read_snapshot(ctx.folder / f"{name}_pre.raw")
        ctx.run(aperture_deck(ctx, snap, where, slicers, t0, name), name)
        _, slots = aperture_copies(ctx, slicers=slicers)
        mine = own_clocks(_attach(ctx, [], slots), slicers)
        names = list(dict.fromkeys(mine.values()))
        names += [f"v(xs{t}.{n})" for s in slicers for t in aperture_tags(s) for n in ("ap", "an")]
        w = ctx.waves(name, names)
        w["time"] = w["time"] + t0
        for s in slicers:
            waves[s], clocks[s] = w, mine[s]
    return waves, clocks


def decision(q, vdd):
    """The decision read at q (icdqlink.rx.decision: 1 above 0.8 vdd, 0 below 0.2 vdd, None
    between), a garbled output raised as the model's SpiceError."""
    try:
        return rx.decision(float(q), vdd)
    except (TypeError, ValueError) as garbled:
        raise SpiceError(f"slicer: output {q}: {garbled}")


def offset_from_decisions(overdrive_mv, bits):
    """Input offset (volts) from the decisions (0, 1 or None for undecided) at increasing
    overdrives vin - vref: they must go 0 then 1, starting with a 0 and ending with a 1; the
    offset is minus the midpoint of the last 0 and the first 1. An undecided output lies between
    them: the latch did not resolve within the read, so its input was at the balance point
    vin + offset = vref to within the regeneration's resolution, and the offset is minus that
    overdrive (minus the mean of them where more than one in a row is undecided). Raises
    SpiceError when the decisions do not change within the overdrives, change back, or an
    undecided output is not between a 0 and a 1."""
    bits = list(bits)
    if len(bits) != len(overdrive_mv) or any(b not in (0, 1, None) for b in bits):
        raise SpiceError(f"slicer: decisions {bits} do not match the overdrives {list(overdrive_mv)}")
    if bits[0] != 0 or bits[-1] != 1:
        raise SpiceError(f"slicer: the offset lies outside the overdrives tried (decisions {bits})")
    open_ = [k for k, b in enumerate(bits) if b is None]
    if open_:
        k0, k1 = open_[0], open_[-1]
        if open_ != list(range(k0, k1 + 1)) or any(b != 0 for b in bits[:k0]) or any(b != 1 for b in bits[k1 + 1:]):
            raise SpiceError(f"slicer: decisions {bits} are not 0, undecided, then 1")
        return -1e-3 * float(np.mean([overdrive_mv[k] for k in open_]))
    if bits != sorted(bits):
        raise SpiceError(f"slicer: decisions {bits} are not 0 then 1")
    k = bits.index(1)
    return -0.5e-3 * (overdrive_mv[k - 1] + overdrive_mv[k])


SAR_FIRST, SAR_RADIX, SAR_LAST = 0.096, 1.8, 0.15e-3
# q is read this long after the evaluating edge, as the offset run's T_READ: the SR latch holds the
# decision until the same phase's next evaluation (125 ps). At 80 ps the double-tail slicer's
# (tried and not kept: docs/attempts/slicer-noise-1.md) high-threshold copies of the trim table at ss had 14 of 288 decisions still between 0.2 and
# 0.8 vdd (brackets up to 7.1 mV wide, and the run failed); at 100 ps every one was resolved, and
# at tt and ff every decision was the same as at 80 ps (docs/model.md, "The trim table").
SAR_READ = 100e-12
# Each step's 10 ps ramp comes after the read (SAR_READ), so that the integrator steps the way of
# the decision that is read. With the ramp at 82 to 92 ps, a decision near balance that came
# later (at ss with 0.3 fF of wire the double-tail took about 90 ps at some 4 mV of overdrive)
# stepped the input the wrong way, the search no longer closed in, and the narrowest bracket of
# the trim table was 5.48 mV wide (the lane's model stage failed there, docs/model.md, "The trim
# table"). The ramp ends 14 ps before the phase's next evaluating edge; the input behind 25 ohm
# settles within a fraction of a picosecond.
SAR_RAMP = (SAR_READ + 1e-12, SAR_READ + 11e-12)

# a trip-point run ends this long after the read of its last decision (sar_stop)
SAR_TAIL = 10e-12


def sar_stop(slicers, n_steps):
    """The end of a successive-approximation run of the slicers given (their numbers, PHASE): SAR_TAIL
    after the read of the last decision of the latest phase among them, SAR_READ after its
    evaluating edge (the n_steps-th after the first)."""
    if not len(slicers):
        raise SpiceError("slicer trip points: no copies")
    late = max(PHASE[s] for s in slicers)
    return T0 + n_steps * PERIOD + late * PERIOD / 2 + SAR_READ + SAR_TAIL


def sar_steps(first=SAR_FIRST, last=SAR_LAST):
    """A successive-approximation input's steps: from `first`, shrinking by SAR_RADIX a decision,
    to the first at or below `last`."""
    steps = [first]
    while steps[-1] > last:
        steps.append(steps[-1] / SAR_RADIX)
    return steps


def sar_sources(steps):
    """The successive-approximation inputs' step sources, one for each clock phase: after each
    evaluating edge a 10 ps ramp (SAR_RAMP) of the step's size, as a rate the integrators take."""
    lines = []
    for ph in (0, 1):
        pts = ["0 0"]
        for n, step in enumerate(steps, 1):
            edge = T0 + n * PERIOD + ph * PERIOD / 2
            a, b = edge + SAR_RAMP[0], edge + SAR_RAMP[1]
            rate = step / (b - a - 2e-12)
            pts += [f"{a:.5e} 0", f"{a + 2e-12:.5e} {rate:.6e}", f"{b - 2e-12:.5e} {rate:.6e}", f"{b:.5e} 0"]
        lines.append(f"vstep{ph} stp{ph} 0 pwl({' '.join(pts)})")
    return lines


def sar_copy(tag, s, ref, dac, vdd):
    """One copy's reference DAC at code `ref` (r{tag}, its wire) and its successive-approximation
    input (l{tag}: an integrator of its phase's step source, down after a 1 at q{tag}, up after a
    0; behind 25 ohm to i{tag}), both started at the DAC's level."""
    pins = []
    lines = []
    for b, bit in zip(range(5, -1, -1), decks.code_bits(ref, 6)):
        lines.append(decks.static(f"c{tag}_{b}", bit))
        pins.append(f"c{tag}_{b}")
    lines += [f"xd{tag} {' '.join(pins)} r{tag} vdd vddq 0 refdac6", f"cwr{tag} r{tag} 0 {{cwire*cscale}}",
              f"csar{tag} l{tag} 0 1", f"bsar{tag} 0 l{tag} i=-v(stp{PHASE[s]})*tanh((v(q{tag})-{vdd / 2:.4f})*40)",
              f"ri{tag} l{tag} i{tag} 25",
              f".ic v(r{tag})={dac[ref]:.7f} v(l{tag})={dac[ref]:.7f} v(i{tag})={dac[ref]:.7f}"]
    return lines


def offset_sar_deck(ctx, dac, codes, slicers):
    """The slicers given, each on its own DAC at its code and its own successive-approximation
    input behind 25 ohm: a bench level (an integrator node) that moves after each evaluation, in
    a 10 ps ramp, down by the step after a 1 and up after a 0 (sar_steps), from the DAC's level."""
    vdd = ctx.vdd
    steps = sar_steps()
    lines = ["* slicer offsets on successive-approximation inputs (model/slicer.py)", *ctx.includes(),
             "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}"]
    lines += sar_sources(steps)
    lines += _clocks(ctx, 1)
    for s in slicers:
        tag = f"f{s}"
        clock = "cko0" if PHASE[s] else "cke0"
        lines += sar_copy(tag, s, codes[s], dac, vdd)
        lines += [f"cwi{tag} i{tag} 0 {{cwire*cscale}}",
                  f"xs{tag} i{tag} r{tag} {clock} {MID_TRIM} q{tag} qb{tag} vdd 0 strongarm",
                  f"cwq{tag} q{tag} 0 {{cwire*cscale}}", f"cwqb{tag} qb{tag} 0 {{cwire*cscale}}"]
    stop = T0 + (len(steps) + 1) * PERIOD + PERIOD / 2 + 10e-12
    probes = " ".join(f"v(lf{s}) v(qf{s})" for s in slicers)
    lines += [".options minbreak=0.5p", f".tran 0.25p {stop:.4e} 0 1p uic", ".control", "run", "set wr_singlescale",
              "set wr_vecnames", f"wrdata slicer_sar.waves.txt {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def offset_sar(ctx, dac, codes, slicers):
    """The offsets (V) of the slicers given, from offset_sar_deck: each slicer's trip point is the
    midpoint of the narrowest bracket of levels decided 0 and 1 (icdqlink.rx.sar_trip, read at
    the evaluating edges), and its offset the DAC's level less it (it decides 1 when
    vin + offset > vref). A trip point beyond the input's range raises SpiceError."""
    from icdqlink import rx
    ctx.run(offset_sar_deck(ctx, dac, codes, slicers), "slicer_sar")
    w = ctx.waves("slicer_sar", [f"v(lf{s})" for s in slicers] + [f"v(qf{s})" for s in slicers])
    t = w["time"]
    out = []
    for s in slicers:
        edges = [T0 + n * PERIOD + PHASE[s] * PERIOD / 2 for n in range(1, len(sar_steps()) + 1)]
        try:
            trip, width, inside = rx.sar_trip_read(t, w[f"v(lf{s})"], w[f"v(qf{s})"], edges, 0.0, SAR_READ, ctx.vdd)
        except ValueError as e:
            raise SpiceError(f"slicer {s}: {e}")
        if not inside or width > 1e-3:
            raise SpiceError(f"slicer {s}: its offset lies beyond the successive-approximation input's range "
                             f"or its bracket is {1e3 * width:.2f} mV wide")
        out.append(dac[codes[s]] - trip)
    return out


# The trim table's successive-approximation input: from 48 mV shrinking by SAR_RADIX (1.8) a
# decision to 0.44 mV (9 decisions), which reach 108 mV either side of the reference (the nominal
# slicer's trim reaches -37 to +16 mV at its input at tt); a trip point beyond that fails the run.
# The radix below 2 lets a later decision recover from one taken against the levels around it (a
# trial with halving steps, 8 decisions from 32 mV, left slicer 0 at code 8 with a bracket of
# 1.25 mV at tt). The largest time step TRIM_STEP (2 ps, as the slicer bench's; its time-step
# check is in docs/model.md, "The trim table").
TRIM_SAR_FIRST, TRIM_SAR_LAST = 0.048, 0.5e-3
TRIM_STEP = 2e-12
# the last levels tried lie about twice the last step apart (0.78 mV): a bracket wider than 1.5 mV
# (a decision taken against the levels around it, not recovered) fails the run; a trip point is
# the bracket's middle, within half its width
TRIM_BRACKET_MAX = 1.5e-3
TRIM_SLICERS = (0, 2)                     # measured; slicers 1 and 3 take the table of 0 and 2
# copies a deck (trim_parts): a deck costs more a copy the more copies it holds (more Newton
# iterations at each time point, the worst copy's, and a larger matrix): at tt the 32 copies in
# one deck took 119.9 CPU-s, in decks of 16, 8 and 4 116.7, 103.6 and 97.6 s, side by side
# (docs/model.md, "CPU of the model stage, third pass"). A trip point is a bracket's middle, so
# a decision near it can go either way with the deck's numerics: the rises moved by up to 0.7 mV
# between these splits (the bracket is 0.78 mV, and a step of 1 ps in place of 2 ps moved them
# by up to 0.92 mV), and the trims that the logic found stayed the same at tt and ss
TRIM_DECK = 4


def trim_sar_steps():
    return sar_steps(TRIM_SAR_FIRST, TRIM_SAR_LAST)


def trim_width(ctx):
    """The slicer's own trim ports in the netlist (trimN, most significant first): (width, their
    names). SpiceError when the slicer is missing or its trim ports are not trim(W-1) .. trim0."""
    from model.noise import SLICER, subckt
    ports, _, _ = subckt(Path(ctx.netlist).read_text(), SLICER)
    trims = [q for q in ports if re.fullmatch(r"trim[0-9]+", q.lower())]
    if not trims or [q.lower() for q in trims] != [f"trim{b}" for b in reversed(range(len(trims)))]:
        raise SpiceError(f"slicer: {SLICER}'s trim ports {trims} are not trimN .. trim0")
    return len(trims), trims


def trim_nets(code, width):
    """The nets that set a slicer's trim to `code`, most significant bit first (vdd or 0)."""
    return " ".join("vdd" if bit else "0" for bit in decks.code_bits(code, width))


# the slicers' own trim at the middle code, the logic's reset value (TRIM_MID of its TRIM_W bits,
# which tests/test_logic_trim_width.py holds equal to the slicer's trim ports): vdd 0 0 0
MID_TRIM = trim_nets(logicsim.TRIM_MID, logicsim.TRIM_W)


def trip_sar_deck(ctx, dac, copies, steps, max_step, width, name="slicer_trim"):
    """Copies [(tag, slicer s, reference code, trim code)], each on its own refdac6 at its code and
    its own successive-approximation input: a bench level (an integrator node) behind 25 ohm
    that moves after each evaluation, in a 10 ps ramp, down by the step after a 1 and up after a
    0 (steps), from the DAC's level; two copies on each clock output (_attach), on their own
    slicer's phase; its waveforms to NAME.waves.txt. Returns the deck."""
    vdd = ctx.vdd
    lines = ["* slicer trip points on successive-approximation inputs (model/slicer.py)", *ctx.includes(),
             "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}"]
    lines += sar_sources(steps)
    slots, trims = [], {}
    for tag, s, ref, trim in copies:
        lines += sar_copy(tag, s, ref, dac, vdd)
        slots.append((tag, PHASE[s], f"r{tag}"))
        trims[tag] = trim_nets(trim, width)
    _attach(ctx, lines, slots, trims=trims)
    stop = sar_stop([s for _, s, *_ in copies], len(steps))
    probes = " ".join(f"v(l{tag}) v(q{tag})" for tag, *_ in copies)
    lines += [f".options minbreak={max_step / 2:.3g}", f".tran {max_step / 4:.3g} {stop:.4e} 0 {max_step:.3g} uic",
              ".control", "run", "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.waves.txt {probes}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def trip_points(ctx, dac, copies, steps, max_step, width, name="slicer_trim"):
    """The trip points (V, at each copy's input) of the copies of trip_sar_deck: each the midpoint
    of the narrowest bracket of levels decided 0 and 1 (icdqlink.rx.sar_trip, read at the
    evaluating edges), {tag: trip}. A trip point beyond the input's range, or a bracket wider
    than TRIM_BRACKET_MAX, raises SpiceError."""
    out = {}
    for deck_name, part in trim_parts(copies, name):
        run_collapsing_once(ctx, lambda step: trip_sar_deck(ctx, dac, part, steps, step, width, deck_name),
                            deck_name, max_step)
        tags = [tag for tag, *_ in part]
        w = ctx.waves(deck_name, [f"v(l{tag})" for tag in tags] + [f"v(q{tag})" for tag in tags])
        out.update(trips_from(w, part, len(steps), ctx.vdd, TRIM_BRACKET_MAX))
    return out


def run_collapsing_once(ctx, deck_at, name, max_step):
    """Run the deck deck_at(max_step) as `name`; where its step collapses ("Timestep too small"),
    run deck_at(max_step / 2) once more, as the slicer bench does, and let a second collapse or
    any other error stand. Returns the largest step of the run that ended. (In a design run at ff
    the trim table's first deck collapsed at 77 ps from rest, on a copy's q, at 2 ps, and ran at
    1 ps: docs/model.md, "The trim table".)"""
    try:
        ctx.run(deck_at(max_step), name)
        return max_step
    except SpiceError as error:
        if "timestep too small" not in str(error).lower():
            raise
    ctx.run(deck_at(max_step / 2), name)
    return max_step / 2


def trim_parts(copies, name, most=None):
    """The copies in decks of at most `most` (TRIM_DECK) copies each, in their order, each deck's
    copies of one phase in pairs (two on a clock output): [(deck name, copies)]; one deck keeps
    the name, more are NAME_0, NAME_1, ..."""
    most = int(TRIM_DECK if most is None else most)
    if most < 2 or most % 2:
        raise SpiceError(f"slicer trip points: {most} copies a deck (an even number, at least 2)")
    parts = [list(copies[k:k + most]) for k in range(0, len(copies), most)]
    for part in parts:
        for ph in (0, 1):
            if sum(1 for _, s, *_ in part if PHASE[s] == ph) % 2:
                raise SpiceError("slicer trip points: a deck whose copies of one phase are not in pairs")
    return [(name, parts[0])] if len(parts) == 1 else [(f"{name}_{k}", p) for k, p in enumerate(parts)]


def trips_from(w, copies, n_steps, vdd, widest):
    """trip_points' reading of the waveforms w (time, v(lTAG), v(qTAG)): {tag: trip (V)}."""
    t = w["time"]
    out = {}
    if not t[-1] >= sar_stop([s for _, s, *_ in copies], n_steps) - SAR_TAIL:
        raise SpiceError(f"slicer trip points: the run ends at {1e12 * t[-1]:.1f} ps, before its last decision is read")
    for tag, s, _, _ in copies:
        edges = [T0 + n * PERIOD + PHASE[s] * PERIOD / 2 for n in range(1, n_steps + 1)]
        try:
            trip, width, inside = rx.sar_trip_read(t, w[f"v(l{tag})"], w[f"v(q{tag})"], edges, 0.0, SAR_READ, vdd)
        except ValueError as e:
            raise SpiceError(f"slicer trip point {tag}: {e}")
        if not inside or width > widest:
            raise SpiceError(f"slicer trip point {tag}: beyond the successive-approximation input's range "
                             f"or its bracket {1e3 * width:.2f} mV wide")
        out[tag] = trip
    return out


def trim_copies(codes, width):
    """The trim table's copies: each slicer of TRIM_SLICERS at its reference code and every trim
    code, [(tag, s, reference code, trim code)]."""
    return [(f"k{s}_{k}", s, codes[s], k) for s in TRIM_SLICERS for k in range(1 << width)]


def table_from(trips, width):
    """The trim table from the trip points {tag: V} of trim_copies: for slicers 0..3, the rise of
    the trip point at each code over the middle code's, [[V] * 2^width] * 4 (slicers 1 and 3 take
    0's and 2's)."""
    mid = 1 << (width - 1)
    rows = {s: [trips[f"k{s}_{k}"] - trips[f"k{s}_{mid}"] for k in range(1 << width)] for s in TRIM_SLICERS}
    return [list(rows[s - s % 2]) for s in range(4)]


def trim_table(ctx, dac, codes):
    """The nominal slicers' trim table at the corner (the module's description): for slicers
    0..3, the rise of the trip point at each trim code over the middle code (V, at the slicer's
    input); codes: each slicer's reference code (the nearest to its threshold)."""
    width, _ = trim_width(ctx)
    copies = trim_copies(codes, width)
    return table_from(trip_points(ctx, dac, copies, trim_sar_steps(), TRIM_STEP, width), width)


def fall_time(t, y, level, after):
    a, b = y[:-1] - level, y[1:] - level
    idx = np.nonzero((a > 0) & (b <= 0) & (t[:-1] >= after))[0]
    if not len(idx):
        raise SpiceError("slicer: the clock does not fall")
    i = idx[0]
    return t[i] + (t[i + 1] - t[i]) * a[i] / (a[i] - b[i])


def aperture_from(taus, d, d_plus, d_minus):
    """(sampling instant, 20-80 % aperture) from the linear outputs d at the step times taus:
    F = (d - d_minus) / (d_plus - d_minus) must fall from about 1 to about 0 as tau grows."""
    taus, d = np.asarray(taus, float), np.asarray(d, float)
    if not d_plus - d_minus > 0:
        raise SpiceError("slicer aperture: the reference outputs are not apart")
    frac = (d - d_minus) / (d_plus - d_minus)
    if not (frac[0] > 0.85 and frac[-1] < 0.15):
        raise SpiceError(f"slicer aperture: the sensitivity window is not inside the steps tried ({frac[0]:.2f} .. {frac[-1]:.2f})")
    cdf = np.maximum.accumulate(1.0 - frac)         # the weight before tau, made monotonic
    at = lambda q: float(np.interp(q, cdf, taus))
    return at(0.5), at(0.8) - at(0.2)


def measure(ctx, dac, codes):
    """The offsets (deck(); beyond the overdrives, offset_sar()) and each slicer's sampling
    instant and aperture (aperture_waves(), aperture_of())."""
    deck_text, tags = deck(ctx, dac, codes)
    ctx.run(deck_text, "slicer")
    names = [f"v(q{t})" for t in tags] + ["v(cke0)", "v(cko0)"]
    w = ctx.waves("slicer", names)
    t = w["time"]
    offsets = []
    for s in range(4):
        edge = T0 + PERIOD + (PERIOD / 2 if PHASE[s] else 0.0)
        bits = []
        for j in range(len(OVERDRIVES_MV)):
            q = float(np.interp(edge + T_READ, t, w[f"v(qo{s}_{j})"]))
            bits.append(decision(q, ctx.vdd))
        # beyond the overdrives (every decision the same): measured again on its own input
        offsets.append(None if bits in ([0] * len(bits), [1] * len(bits)) else offset_from_decisions(OVERDRIVES_MV, bits))
    far = [s for s, o in enumerate(offsets) if o is None]
    if far:
        for s, o in zip(far, offset_sar(ctx, dac, codes, far)):
            offsets[s] = o
    wa, clocks = aperture_waves(ctx)
    found = [aperture_of(wa[s], s, ctx.vdd, clocks[s]) for s in range(4)]
    return {"offset": offsets, "instant": found[0][0], "aperture": found[0][1],
            "instants": [f[0] for f in found], "apertures": [f[1] for f in found]}


def aperture_of(w, s, vdd, clock=None):
    """(sampling instant after the fall of its clock, 20-80 % aperture) of slicer s from its
    aperture copies in the run's waveforms w; its clock the probe given (own_clocks), or
    buffer 0's output of its phase."""
    t = w["time"]
    clock = clock or ("v(cko0)" if PHASE[s] else "v(cke0)")
    t_ck = fall_time(t, w[clock], vdd / 2, aperture_edge(s) - 30e-12)
    diff = lambda tag: w[f"v(xs{tag}.ap)"] - w[f"v(xs{tag}.an)"]
    spread = diff(f"ap{s}") - diff(f"am{s}")
    # The observation: the first instant after the clock's fall at which the spread of the two
    # references reaches half its greatest value (still linear: the outputs regenerate together
    # from there and the spread later shrinks as both saturate). The reset's release kicks both
    # outputs for a few ps, so only the spread in its own sign counts.
    if t[-1] < t_ck + AP_READ:
        raise SpiceError(f"slicer aperture: the run ends {1e12 * (t[-1] - t_ck):.1f} ps after slicer {s}'s clock falls, "
                         f"before the {1e12 * AP_READ:.0f} ps read")
    window = (t > t_ck) & (t < t_ck + AP_READ)
    peak = np.max(np.where(window, spread, -np.inf))
    if not peak > 0:
        raise SpiceError("slicer aperture: the reference copies never separate")
    after = np.nonzero(window & (spread >= 0.5 * peak))[0]
    t_obs = t[after[0]]
    at = lambda tag: float(np.interp(t_obs, t, diff(tag)))
    d = [at(f"a{s}_{j}") for j in range(len(TAUS))]
    return aperture_from(TAUS + aperture_edge(s) - t_ck, d, at(f"ap{s}"), at(f"am{s}"))


def noise_deck(ctx, thr):
    """The terminated pad with slicer 0 on it: the pad at the threshold from a source behind
    25 ohm (the line and the termination), its 200 fF, its wire and the slicer integrating
    (ck_b low) with inn at the same threshold; the output is the pad's voltage."""
    lines = ["* noise at the slicer input (model/slicer.py); no KLU", *ctx.includes("pad_esd"),
             "vvdd vdd 0 {vdd}", f"vcm scm 0 dc {thr:.7f} ac 1", "rcm scm pad 25", "xpad pad 0 pad_esd",
             "cwcm pad 0 {cwire*cscale}", f"vref sref 0 dc {thr:.7f}", "rref sref inn 25", "cwinn inn 0 {cwire*cscale}",
             "vck ckb 0 0", "xs pad inn ckb vdd 0 0 0 q qb vdd 0 strongarm", "cwq q 0 {cwire*cscale}", "cwqb qb 0 {cwire*cscale}",
             ".control", "noise v(pad) vcm dec 40 1e6 4e12", "setplot noise1", "set wr_singlescale",
             "set wr_vecnames", "wrdata slicer_noise.waves.txt onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise(ctx, aperture):
    """The pad's noise sigma (V) at the slicer's input over the sampler's window:
        sigma^2 = integral of S_pad(f) sinc^2(f T) df
    with S_pad the pad's voltage noise density from .noise (the 25 ohm of line and termination,
    shaped by the pad's 200 fF) and T the aperture. Not in it: the slicer's own integrating and
    regenerating devices, whose noise a .noise at a DC operating point does not represent
    (model.noise measures it on the clocked slicer), and the reference DAC's."""
    return noise_sigma(noise_spectrum(ctx), aperture)


def noise_spectrum(ctx):
    """The .noise run of noise(): (frequencies, the pad's noise density in V / sqrt(Hz))."""
    thr = thresholds(ctx.vddq)[0]
    ctx.run(noise_deck(ctx, thr), "slicer_noise")
    w = ctx.waves("slicer_noise", ["onoise_spectrum"])
    return w["time"], w["onoise_spectrum"]


def noise_sigma(spectrum, aperture):
    """sigma (V) of noise() from the spectrum that noise_spectrum() gives and the aperture."""
    f, density = spectrum
    return float(np.sqrt(window_integral(f, density ** 2, aperture)))


def window_integral(f, s, width):
    """integral of s(f) sinc^2(f width) df (trapezoidal on the grid), with the band below the
    first frequency taken at the first value; the grid must reach past 4 / width."""
    f, s = np.asarray(f, float), np.asarray(s, float)
    if f.size < 8 or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(s)) or np.any(s < 0):
        raise SpiceError("slicer noise: garbled spectrum")
    if not width > 0:
        raise SpiceError("slicer noise: the aperture is not positive")
    if f[-1] < 4.0 / width:
        raise SpiceError("slicer noise: the spectrum stops before the window's band ends")
    g = s * np.sinc(f * width) ** 2
    return float(np.sum((g[1:] + g[:-1]) * np.diff(f)) / 2 + g[0] * f[0])
