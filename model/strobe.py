"""Block simulation of the strobe path: the slicers' sampling phase at every delay code, the duty
(the odd slicers sample at the other edge), and the settling after idle exit.

Two transients, from idle: the operating point with the strobe stopped (the bench source held,
ck low, ck_b high), then the strobe restarts. The path is the lane's: bench source (50 ohm, the
lane's 15 ps edges) -> strobe_tx -> pads (pad_esd) -> strobe_pair -> pads -> dqs_rx (strobe_rx,
delay_line, ck8buf, dividers) -> rx_ckbuf, the receive half's clock buffer, with its four
slicers (two on cke_b, the even phase, two on cko_b, the odd), slicers 0 and 1 on their own
reference DACs (the DACs' kickback), 2 and 3 with inn on a static reference; the dividers'
and the deserialisers' clock inputs are lumped capacitors (5 fF on ck4, ck2, ckd, ckr, ck2i; ckt,
which clocks one flip-flop, carries its wire only).
The delay code is 0 until T_SWITCH and 63 after it.
Only the receiver has memory (its AC-coupled, self-biased inputs); the line, the buffers and
the dividers are static CMOS that take their state from their first edges. So the receiver run
(restart_deck over the whole span: the source, strobe_tx, the pair and strobe_rx with the
line's first stage as its load, that stage's select switched with the code) gives the
receiver's output rx from idle to T_END, and the path after the receiver (deck(): dqs_rx less
its receiver, rx_ckbuf, the slicers and DACs) runs only over the last PATH_PERIODS before the
switch and the code-63 window after it, its input rx a copy of the receiver run's. The whole
path in one transient from idle (the version before) cost 1.5 to 1.8 times as much; against it, on
the same cells at tt and ss (design runs of both, docs/model.md, "CPU of the model stage"), the
phases and the duty moved by 0.006 ps or less, the delay at any code by 0.018 ps or less, the
receiver's settling not at all, the DACs' kickback shift by 0.1 mV or less (3 % of an LSB).
The path's run starts with the receiver's output at its idle rail (path_start): started at the
other rail, the code-63 stages' delays moved by up to 0.13 ps (their switched loads' floating
nodes start from their operating point, which that rail sets).

Figures:
 - Sampling phase: each slicer samples at its clock's 50 % fall plus the slicer's own sampling
   instant (model.slicer); the phase is taken modulo the unit interval against the bench
   source's crossings (both edges of the 8 GHz source, like the transmitter's clock, mark
   symbol boundaries), over the last periods of the code-0 window.
 - Delay at every code: the delay line's 18 stages are nearly independent (each restores its
   edge with a third inverter, see delay_line), so each stage's delay is measured between its
   input and output nodes at both codes (sel 0 at code 0, sel 1 at code 63) and
       D(code) = D(0) + sum over stages i of [d_i(sel_i(code)) - d_i(0)]                  (1)
   with sel_i(code) the code bit that stage i carries.
 - Duty: the odd slicers' clock fall minus the even slicers' minus half a period.
 - Settling after idle exit: the receiver's phase of each edge (the AC-coupled strobe_rx is the
   part of the path with memory; the line and buffers are static CMOS), period by period from
   the restart, settled from the first period after which it stays within half a delay step of
   its final value (extrapolated along a geometric decay where the run ends first, see
   settling()), and no sooner than the receiver's input coupling, a pole from its .ac
   (rx_coupling()), takes the first period's error to within that tolerance; the reference
   DACs at their slicers' evaluating instants, fitted with the DAC's own output pole (from its
   .ac, model.refdac), settled within half an LSB (pole_settling(); where the pole is slower
   than twice the run's span of evaluations, the run shows no settling and the DAC's bound,
   model.refdac, stands for it). Where the phase still moves without a decay at the run's end,
   the strobe's settling is taken from its coupling pole and the largest error a phase can have
   (half a period): t = t_last + tau ln((period / 2) / tol). The DACs' settling in the path's
   run is counted from that run's start, where its slicers' clocks start.
 - A path that has not restarted by the code-0 window (the receiver's output not toggling in
   the last PATH_PERIODS before the switch, restarted(): the path's run is then not made; or no
   slicer clock edge, or phases still moving, there): its phases, duty and delays cannot be
   measured. A second, long run (restart_deck: the bench source,
   strobe_tx, the pair and strobe_rx with the delay line's first stage, from idle for 66 word
   clocks) gives the receiver's settling (restart_settling: each edge kind's phase within half
   the specification's 2 ps step of its final value, judged on its means over the last three
   sixths of the run, a decay still going at the end carried on past it), raised as NoRestart:
   the model bench prints it as idle_exit_word_clocks, a figure beyond the strobe run, and no
   other row. (The small-signal coupling pole at the idle point understates a slow restart: with
   the receiver's bias resistors at 10 Mohm it is 9.5 ns at tt, while its edges' phase still
   moved 80 ns after the restart; docs/model.md.) The DAC's settled value at
   the evaluating instant against its DC level (the kickback's ripple there) is an offset of the
   threshold, which the view's slicer offsets carry.
"""
import numpy as np

from icdqlink.spice import SpiceError
from model import decks

PERIOD = 125e-12
UI = 62.5e-12
T_RESTART = 100e-12
EDGE = 15e-12
# The code-0 window runs until the path has settled: at ss (docs/model.md) the odd slicers' clock
# against the even ones' was 8.3 ps at 1.27 ns and 1.9 to 5.6 ps from 1.77 to 2.02 ns; held at
# code 0 for 5 ns it settled by about 2.5 ns to 2.80 and 3.02 ps, period by period (the first
# divider's load alternates between two periods) and the phases to within 0.25 ps. The duty and
# the phases are read from the last two periods before the switch (one of each of the divider's
# two), and held settled when their means over the two periods before them differ by no more
# than SETTLED (judged()).
T_SWITCH = 2.9e-9
T_END = T_SWITCH + 0.65e-9
MEASURE_PERIODS = 2
SETTLED = 0.5e-12
CODE_EDGE = 20e-12
MAX_STEP = 1e-12              # the transient's largest step (halved: the settling moved by 0.2 ps, docs/model.md)
# The path after the receiver (path_deck) is run only for PATH_PERIODS periods before the code's
# switch and the code-63 window after it, driven by the receiver run's output: what it reads
# lies in its last five periods before the switch (the duty and phases, judged()), 400 to 275 ps
# before it (the code-0 delays) and after it (the code-63 delays); the static stages and the
# dividers take their state from their first edges, and the reference DACs' kickback is fitted
# with their own pole over the evaluations of these periods after the first (the fit needs the
# pole under twice their span: 1.0 ns at tt, 1.45 ns at ss; with eight periods the odd DAC had
# six evaluations at ss, 0.625 ns, and its shift fell back to the unsettled one). Twelve
# periods, 1.5 ns of the 2.8 ns from the restart to the switch, which the whole path ran before
# (docs/model.md)
PATH_PERIODS = 12
# The receiver run (restart_deck over the strobe run's span) must show the receiver's output
# toggling in those periods, at least two edges a period, or the path has not restarted
# (NoRestart, without running the path)
# stage i of delay_line (spice/delay_line.sp), from its input: the code bit it carries
STAGE_BITS = (4, 5, 3, 5, 4, 5, 2, 5, 4, 5, 3, 5, 4, 5, 1, 5, 0, 1)
NODES = ["xdqs.rx"] + [f"xdqs.xdl.n{k}" for k in range(1, 18)] + ["xdqs.dl"]
# the specification's delay step ("about 2 ps"): half of it is the phase tolerance of the long
# restart run (restart_deck), which gives no delay step of its own
NOMINAL_STEP = 2e-12
# the long restart run: 66 word clocks (1 ns) from the restart, past the specification's 64
RESTART_SPAN = 66e-9
# its largest step (and minbreak): 2 ps, twice the strobe run's. The long run is made only where
# the path has not restarted within the strobe run (the receiver fault's copies), and there the
# figure it gives moves by less than its margin over the specification's 64 word clocks when the
# step is halved: at 1 ps, on the fault's copies, 104, 67 and 91 word clocks at tt, ss and ff
# (settle 103.5, 66.1 and 90.7 ns), at 2 ps 105, 67 and 93 (104.9, 66.1 and 92.4 ns; ss not
# settled within the run at either step), for about 0.65 of the CPU of the fault's rerun
# (docs/model.md, "The circuit fault that moves a model row").
RESTART_STEP = 2e-12


class NoRestart(SpiceError):
    """The strobe path has not restarted within the strobe run (no slicer clock edge in the
    code-0 window). `settle` is the receiver's settling from the restart in the long restart run
    (restart_settling), or that run's span (RESTART_SPAN) plus a period where it has not
    settled by its end (s); `settled` says which."""

    def __init__(self, message, settle=None, settled=False):
        super().__init__(message)
        self.settle, self.settled = settle, settled


def restart_deck(ctx, span=RESTART_SPAN, name="strobe_restart", probes=("v(sck)", "v(sckb)", "v(rx)"), switch=None,
                 step=MAX_STEP):
    """The strobe path's part with memory from idle, for `span` after the restart: the strobe
    run's bench source, strobe_tx, pads, strobe_pair and pads into strobe_rx, whose output rx
    drives the delay line's first stage (a delay_cell4, its load off: code 0) as in dqs_rx. The
    first stage's input is its first inverter's gates, whose load on rx its output's load does
    not change (its second and third inverters restore the edge); its select, which moves its
    first inverter's output and so that load a little, is its code bit (STAGE_BITS[0]): 0, or
    where `switch` is given, 1 from then on as the delay code's switch sets it in the strobe run.
    `step` is the largest time step and minbreak (MAX_STEP, the strobe run's; the long run
    RESTART_STEP). Written to NAME.waves.txt: the probes given."""
    vdd = ctx.vdd
    half = PERIOD / 2 - EDGE
    lines = ["* the strobe receiver's restart from idle, long run (model/strobe.py)",
             *ctx.includes("strobe_pair", "pad_esd"), "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}",
             f"vsck sck 0 pulse(0 {{vdd}} {T_RESTART:.4e} {EDGE:.3e} {EDGE:.3e} {half:.4e} {PERIOD:.4e})",
             f"vsckb sckb 0 pulse({{vdd}} 0 {T_RESTART:.4e} {EDGE:.3e} {EDGE:.3e} {half:.4e} {PERIOD:.4e})",
             "rsck sck ck 50", "rsckb sckb ck_b 50",
             "xtx ck ck_b ptp ptn vdd vddq 0 strobe_tx", "xe1 ptp 0 pad_esd", "xe2 ptn 0 pad_esd",
             "xl ptp ptn prp prn 0 strobe_pair", "xe3 prp 0 pad_esd", "xe4 prn 0 pad_esd",
             "xrx prp prn rx rx_b vdd 0 strobe_rx"]
    if switch is None:
        lines.append("xd1 rx n1 0 vdd 0 delay_cell4")
    else:
        lines += ["xd1 rx n1 sel vdd 0 delay_cell4", "cw_sel sel 0 {cwire*cscale}", "rsel ssel sel 1k",
                  f"vsel ssel 0 pwl(0 0 {switch:.5e} 0 {switch + CODE_EDGE:.5e} {{vdd}})"]
    for net in ("ck", "ck_b", "ptp", "ptn", "prp", "prn", "rx", "rx_b", "n1"):
        lines.append(f"cw_{net} {net} 0 {{cwire*cscale}}")
    lines += [".ic v(xrx.cp)=0 v(xrx.cn)={vdd}", f".options gminsteps=0 minbreak={step:.3g}",
              f".tran {step / 2:.3g} {T_RESTART + span:.5e} 0 {step:.3g}", ".control", "run",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.waves.txt " + " ".join(probes),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def restart_settling(t, sck, sckb, rx, vdd, tol=NOMINAL_STEP / 2, span=RESTART_SPAN):
    """From the long restart run: (settle, settled), settle in s from the restart. Each edge of
    the receiver's output, rising and falling apart, has its phase against the bench source's
    crossings, period by period, and its means m1, m2, m3 over the last three sixths of the span
    (a slow drift that moves an edge far less than tol a period shows there, where the last few
    edges alone would not show it):
     - steps d1 = m2 - m1, d2 = m3 - m2 both under tol / 4: still; the final value is m3 and the
       kind is settled from the first edge after which every edge stays within tol of it;
     - steps one way and shrinking: a geometric decay of ratio r = d2 / d1 a window (time constant
       tau = -window / ln r), final value m3 + d2 r / (1 - r); where m3 lies within tol of it,
       settled as above, else the decay is carried on past the run, t3 + tau ln(|m3 - final| /
       tol) from the last window's centre t3, and not settled;
     - otherwise, or with fewer than four edges in a window: not settled, span + PERIOD.
    settle is the later of the two kinds; settled only where both are. Never less than span +
    PERIOD when not settled."""
    src, _ = crossings(t, np.asarray(sck) - np.asarray(sckb), 0.0)
    src = src[src > T_RESTART]
    if len(src) < 4:
        raise SpiceError("strobe restart: the bench source does not run")
    edges, rising = crossings(t, np.asarray(rx), vdd / 2)
    keep = edges > src[0]
    edges, rising = edges[keep], rising[keep]
    window = span / 6
    worst, all_settled = 0.0, True
    for sel in (rising, ~rising):
        e = edges[sel]
        if len(e) < 4:
            return span + PERIOD, False
        ph = phase(e, src, PERIOD)
        ph = np.unwrap(ph * 2 * np.pi / PERIOD) * PERIOD / (2 * np.pi)
        te = e - T_RESTART
        means = []
        for w in range(3):
            inside = (te >= span - (3 - w) * window) & (te < span - (2 - w) * window)
            if np.count_nonzero(inside) < 4:
                return span + PERIOD, False
            means.append(float(np.mean(ph[inside])))
        d1, d2 = means[1] - means[0], means[2] - means[1]
        if max(abs(d1), abs(d2)) < tol / 4:
            final = means[2]
        elif d1 * d2 > 0 and abs(d2) < abs(d1):
            r = d2 / d1
            final = means[2] + d2 * r / (1 - r)
            if abs(means[2] - final) > tol:
                tau = -window / np.log(r)
                beyond = span - window / 2 + tau * np.log(abs(means[2] - final) / tol)
                worst, all_settled = max(worst, beyond, span + PERIOD), False
                continue
        else:
            return span + PERIOD, False
        outside = np.nonzero(np.abs(ph - final) > tol)[0]
        if len(outside) and outside[-1] == len(ph) - 1:
            worst, all_settled = max(worst, span + PERIOD), False
            continue
        worst = max(worst, float(te[outside[-1] + 1]) if len(outside) else float(te[0]))
    return worst, all_settled


def line_level(path=None):
    """dqs_rx (spice/dqs_rx.sp) less its receiver, as the subcircuit dqs_rx_line whose first port
    is the receiver's output rx instead of the two pads: the delay line, ck8buf and both
    dividers with their wires, the element on the receiver's unused output (rx_b: its wire)
    left out. Refuses a dqs_rx that does not start with the two pads or has not one strobe_rx."""
    path = decks.ROOT / "spice" / "dqs_rx.sp" if path is None else path
    if not path.is_file():
        raise SpiceError(f"{path}: missing")
    ports, body, receivers, inside = None, [], [], False
    for raw in path.read_text().splitlines():
        line = raw.strip()
        words = line.split()
        if not inside:
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == "dqs_rx":
                ports, inside = words[2:], True
            continue
        if words and words[0].lower().startswith(".ends"):
            break
        if not words or line.startswith("*"):
            continue
        if words[-1].lower() == "strobe_rx":
            receivers.append(words)
            continue
        body.append(words)
    if ports is None or [p.lower() for p in ports[:2]] != ["pad_p", "pad_n"] or len(receivers) != 1 or len(receivers[0]) != 8:
        raise SpiceError("strobe: dqs_rx is not pad_p, pad_n, ... with one strobe_rx (pad_p pad_n out out_b vdd vss)")
    rx, rx_b = receivers[0][3], receivers[0][4]
    kept = [w for w in body if rx_b.lower() not in [x.lower() for x in w[1:-1]]]
    return "\n".join([f".subckt dqs_rx_line {rx} {' '.join(ports[2:])}"] + [" ".join(w) for w in kept] + [".ends dqs_rx_line"])


def _pwl(t, v, start, stop):
    """A PWL source's points from a waveform over [start, stop], its time moved by -start."""
    keep = (t > start) & (t < stop)
    tt = np.concatenate([[start], t[keep], [stop]])
    vv = np.interp(tt, t, v)
    pts = [f"{a - start:.6e} {b:.6f}" for a, b in zip(tt, vv)]
    return "pwl(" + "\n+ ".join(" ".join(pts[k:k + 8]) for k in range(0, len(pts), 8)) + ")"


def path_start(t, rx, vdd):
    """Where the path's run starts: PATH_PERIODS periods before the code's switch, moved back to
    the middle of the latest half period before it in which the receiver's output rests at the
    rail it held at idle (the operating point then has rx, and the whole line, as at idle: the
    switched loads' floating nodes, which the select bits leave to their operating point until
    the code's switch, start from the same side as in a run from idle). Fails where rx does not
    toggle there."""
    t, rx = np.asarray(t), np.asarray(rx)
    nominal = T_SWITCH - PATH_PERIODS * PERIOD
    x, _ = crossings(t, rx, vdd / 2)
    idle_high = rx[0] > vdd / 2
    before = x[x <= nominal]
    for a, b in zip(before[::-1][1:], before[::-1]):
        if b - a > PERIOD:
            break
        mid = 0.5 * (a + b)
        if (np.interp(mid, t, rx) > vdd / 2) == idle_high:
            return mid
    raise SpiceError("strobe: the receiver's output does not toggle where the path's run starts")


def deck(ctx, dac_codes, rx_t, rx_v, start):
    """The strobe path after its receiver, from `start` (the strobe run's time) to T_END, in the
    deck's own time t - start: the receiver run's output rx (restart_deck) from an ideal source
    (a copy of the waveform that the receiver gave there, into the first stage's input as in
    dqs_rx) -> delay_line, ck8buf, dividers (line_level) -> rx_ckbuf, the receive half's clock
    buffer, with its four slicers (two on cke_b, the even phase, two on cko_b, the odd), slicers
    0 and 1 on their own reference DACs (their kickback), 2 and 3 with inn on a static reference;
    the dividers' and the deserialisers' clock inputs are lumped capacitors. The delay code is
    0 until T_SWITCH and 63 after it."""
    vdd = ctx.vdd
    sw = T_SWITCH - start
    lines = ["* strobe path after its receiver: phase, delay per stage, duty (model/strobe.py)",
             *ctx.includes("delay_line"), line_level(), "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}",
             f"vrx rx 0 {_pwl(np.asarray(rx_t), np.asarray(rx_v), start, T_END)}",
             "xdqs rx code5 code4 code3 code2 code1 code0 ck8 ck8_b ck4 ck2 vdd 0 dqs_rx_line",
             "cld4 ck4 0 {5f*cscale}", "cld2 ck2 0 {5f*cscale}",
             "xck ck8 ck8_b ck2 cke_b cko_b ckd ckr ckt ck2i vdd 0 rx_ckbuf",
             "cldd ckd 0 {5f*cscale}", "cldr ckr 0 {5f*cscale}", "cldi ck2i 0 {5f*cscale}"]
    for net in ("ck2", "cke_b", "cko_b", "ckd", "ckr", "ckt", "ck2i") + tuple(f"code{b}" for b in range(6)):
        lines.append(f"cw_{net} {net} 0 {{cwire*cscale}}")
    for b in range(6):
        lines += [f"vcode{b} scode{b} 0 pwl(0 0 {sw:.5e} 0 {sw + CODE_EDGE:.5e} {{vdd}})",
                  f"rcode{b} scode{b} code{b} 1k"]
    # the four slicers: 0 (cke_b) and 1 (cko_b) on their own DACs; 2 (cke_b) and 3 (cko_b) on a
    # static reference; every input at the pad's middle level behind 25 ohm
    lines += [f"vpad spad 0 {ctx.vddq / 4:.6g}", "rpad spad pad 25", "cwpad pad 0 {cwire*cscale}",
              f"vref sref 0 {3 * ctx.vddq / 8:.6g}", "rref sref vr23 1k", "cwvr23 vr23 0 {cwire*cscale}"]
    for s, code in enumerate(dac_codes[:2]):
        pins = []
        for b, bit in zip(range(5, -1, -1), decks.code_bits(code, 6)):
            lines.append(decks.static(f"d{s}_{b}", bit))
            pins.append(f"d{s}_{b}")
        lines += [f"xdac{s} {' '.join(pins)} vr{s} vdd vddq 0 refdac6", f"cwvr{s} vr{s} 0 {{cwire*cscale}}"]
    for s, (ref, clock) in enumerate((("vr0", "cke_b"), ("vr1", "cko_b"), ("vr23", "cke_b"), ("vr23", "cko_b"))):
        lines += [f"xs{s} pad {ref} {clock} vdd 0 0 0 q{s} qb{s} vdd 0 strongarm",
                  f"cwq{s} q{s} 0 {{cwire*cscale}}", f"cwqb{s} qb{s} 0 {{cwire*cscale}}"]
    probes = ["v(rx)", "v(cke_b)", "v(cko_b)", "v(vr0)", "v(vr1)"] + [f"v({n})" for n in NODES[1:]]
    # the operating point (rx at a rail: path_start): source stepping, as the whole path's run
    # before (gmin stepping failed on it and cost 7.5 s before true gmin stepping found the same
    # point: every node within 57 uV at tt); breakpoints closer than the largest step are merged
    # (minbreak): against the run without, at tt, the delay at every code within 0.12 ps, the
    # settling within 1 ps, the duty within 0.005 ps, 8 % fewer time points and some 18 % less CPU
    # (docs/model.md)
    lines += [".ic v(xdqs.xd4.s3)=0 v(xdqs.xd2.s3)=0",
              f".options gminsteps=0 minbreak={MAX_STEP:.3g}",
              f".tran {MAX_STEP / 2:.3g} {T_END - start:.5e} 0 {MAX_STEP:.3g}", ".control", "run", "set wr_singlescale",
              "set wr_vecnames", "wrdata strobe.waves.txt " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


RECEIVER_PROBES = ("v(sck)", "v(sckb)", "v(rx)", "v(prp)", "v(prn)")


def crossings(t, y, level):
    """(time, rising) of every crossing of level, linearly interpolated."""
    a, b = y[:-1] - level, y[1:] - level
    idx = np.nonzero(((a < 0) & (b >= 0)) | ((a > 0) & (b <= 0)))[0]
    times = t[idx] + (t[idx + 1] - t[idx]) * a[idx] / (a[idx] - b[idx])
    return times, b[idx] >= 0


def phase(t_edges, t_src, ui=UI):
    """Each edge's time modulo the unit interval against the source's crossings (the latest one
    before it), in [0, ui)."""
    out = []
    for e in t_edges:
        before = t_src[t_src <= e]
        if not len(before):
            raise SpiceError("strobe: an edge before any source edge")
        out.append((e - before[-1]) % ui)
    return np.array(out)


def circular_mean(x, period):
    """Mean of values known modulo period, in [0, period)."""
    ang = 2 * np.pi * np.asarray(x) / period
    return float((np.angle(np.mean(np.exp(1j * ang))) / (2 * np.pi) * period) % period)


def stage_delays(t, waves, start, stop, vdd):
    """Each stage's delay (mean over the edges entering the line in [start, stop)): for each
    crossing at a stage's input, the next crossing at its output."""
    ins, _ = crossings(t, waves[f"v({NODES[0]})"], vdd / 2)
    ins = ins[(ins >= start) & (ins < stop)]
    if len(ins) < 2:
        raise SpiceError(f"strobe: fewer than two edges enter the delay line in {start:.3g}..{stop:.3g} s")
    out = []
    for a, b in zip(NODES[:-1], NODES[1:]):
        tb, _ = crossings(t, waves[f"v({b})"], vdd / 2)
        d = []
        nxt = []
        for e in ins:
            later = tb[tb > e]
            if not len(later) or later[0] - e > 40e-12:
                raise SpiceError(f"strobe: an edge is lost between {a} and {b}")
            d.append(later[0] - e)
            nxt.append(later[0])
        out.append(float(np.mean(d)))
        ins = np.array(nxt)
    return np.array(out)


def settling(times, values, tol):
    """Settling time of a per-period series (times from the restart) and its final value. The
    final value: where the last three values still move one way by shrinking steps d1, d2, it
    is extrapolated from their geometric decay (Aitken's delta-squared, ratio r = d2 / d1,
    v_inf = v_last + d2 r / (1 - r)); where they move by less than tol / 4 or not one way, it is
    the mean of the last three. The settling time is the first time after which every value
    lies within tol of the final value; where the last value is still outside, it is carried on
    along the decay (|v_n - v_inf| = |v_last - v_inf| r^n). A series that moves one way by
    growing steps fails. Returns (settle time, final value)."""
    t, v = np.asarray(times, float), np.asarray(values, float)
    if len(v) < 4 or not np.all(np.isfinite(v)):
        raise SpiceError("strobe settling: fewer than four periods, or a value not finite")
    d1, d2 = v[-2] - v[-3], v[-1] - v[-2]
    r = None
    if max(abs(d1), abs(d2)) < tol / 4 or d1 * d2 <= 0:
        final = float(np.mean(v[-3:]))
    else:
        r = d2 / d1
        if r >= 1:
            raise SpiceError(f"strobe settling: the last periods do not decay (steps {d1:.3g}, {d2:.3g})")
        final = float(v[-1] + d2 * r / (1 - r))
    outside = np.nonzero(np.abs(v - final) > tol)[0]
    if not len(outside):
        return float(t[0]), final
    if outside[-1] < len(v) - 1:
        return float(t[outside[-1] + 1]), final
    if r is None:
        raise SpiceError("strobe settling: still outside the tolerance at the end, and not decaying")
    n = int(np.ceil(np.log(tol / abs(v[-1] - final)) / np.log(r)))
    return float(t[-1] + n * (t[-1] - t[-2])), final


def decay_fit(t, v, tau):
    """v(t) = v_inf + B exp(-(t - t[0]) / tau) fitted by least squares with tau known: (v_inf, B)."""
    e = np.exp(-(np.asarray(t) - t[0]) / tau)
    a = np.stack([np.ones_like(e), e], axis=1)
    (v_inf, b), *_ = np.linalg.lstsq(a, np.asarray(v, float), rcond=None)
    return float(v_inf), float(b)


def pole_settling(t, v, tau, tol):
    """Settling of a series that decays with a known time constant tau (a single pole from the
    block's .ac): the final value from decay_fit, and the time t[0] + tau ln(|v[0] - v_inf| / tol)
    at which the decay falls within tol (t[0] where it starts inside). Returns (time, v_inf)."""
    if not tau > 0 or len(v) < 3:
        raise SpiceError("pole settling: needs a positive time constant and three values")
    v_inf, _ = decay_fit(t, v, tau)
    rest = abs(v[0] - v_inf)
    return (float(t[0] + tau * np.log(rest / tol)) if rest > tol else float(t[0])), v_inf


def rx_deck(ctx):
    """The strobe receiver's input coupling at its idle operating point: each pad from a 50 ohm
    source (ac 1 on the p side), the coupled node's response."""
    lines = ["* strobe receiver's input coupling (model/strobe.py)", *ctx.includes(), "vvdd vdd 0 {vdd}",
             "vp sp 0 dc 0 ac 1", "rp sp inp 50", "vn sn 0 dc 0", "rn sn inn 50",
             "cwp inp 0 {cwire*cscale}", "cwn inn 0 {cwire*cscale}",
             "xrx inp inn o ob vdd 0 strobe_rx", "cwo o 0 {cwire*cscale}", "cwob ob 0 {cwire*cscale}",
             ".ic v(xrx.cp)=0 v(xrx.cn)={vdd}",
             ".control", "ac dec 20 1e5 1e11", "let hm = mag(v(xrx.ap) / v(inp))", "set wr_singlescale",
             "set wr_vecnames", "wrdata strobe_rx.waves.txt hm", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rx_coupling(ctx):
    """The time constant of the receiver's input coupling: 1 / (2 pi f_c), f_c the frequency at
    which the pad-to-coupled-node transfer is 1 / sqrt(2) of its greatest value (a high-pass
    of one pole: the coupling capacitor against the self-biased inverter's input resistance)."""
    ctx.run(rx_deck(ctx), "strobe_rx")
    w = ctx.waves("strobe_rx", ["hm"])
    f, h = w["time"], w["hm"]
    top = float(np.max(h))
    below = np.nonzero(h >= top / np.sqrt(2))[0]
    if not top > 0 or not len(below) or below[0] == 0:
        raise SpiceError("strobe_rx: no high-pass corner in the sweep")
    k = below[0]
    fc = float(np.exp(np.interp(np.log(top / np.sqrt(2)), np.log(h[[k - 1, k]]), np.log(f[[k - 1, k]]))))
    return 1.0 / (2 * np.pi * fc)


def per_period(even_falls, odd_falls, src, slicer_instant, start, stop):
    """For each even slicers' clock fall in [start, stop) and the odd ones' next fall: (even
    phase, odd phase, duty) of that period, the phases modulo the UI against the source's
    crossings, the duty the odd fall less the even less half a period. None where no period
    lies in the window."""
    rows = []
    for e in even_falls[(even_falls >= start) & (even_falls < stop)]:
        o = odd_falls[odd_falls > e]
        if not len(o) or o[0] - e > PERIOD or o[0] >= stop:
            continue
        rows.append((phase([e + slicer_instant], src)[0], phase([o[0] + slicer_instant], src)[0],
                     (o[0] - e) % PERIOD - PERIOD / 2))
    return np.array(rows) if rows else None


def judged(per, n=MEASURE_PERIODS, tol=SETTLED):
    """The settled (even phase, odd phase, duty) from the per-period rows of per_period(): their
    means over the last n periods, held settled when the means over the n periods before differ
    from them by no more than tol each (phases compared modulo the UI); returns (the three means,
    the largest difference). Fewer than 2 n periods, or a larger difference, fails: the path has
    not settled in the window."""
    per = np.asarray(per, float)
    if per.ndim != 2 or per.shape[1] != 3 or len(per) < 2 * n or not np.all(np.isfinite(per)):
        raise SpiceError(f"strobe: fewer than {2 * n} periods in the window, or a garbled one")
    last, before = per[-n:], per[-2 * n:-n]      # the window may hold one period more: the last ones count
    now = [circular_mean(last[:, 0], UI), circular_mean(last[:, 1], UI), float(np.mean(last[:, 2]))]
    then = [circular_mean(before[:, 0], UI), circular_mean(before[:, 1], UI), float(np.mean(before[:, 2]))]
    wrap = lambda d: (d + UI / 2) % UI - UI / 2
    drift = max(abs(wrap(now[0] - then[0])), abs(wrap(now[1] - then[1])), abs(now[2] - then[2]))
    if drift > tol:
        raise SpiceError(f"strobe: the duty and phases still move by {1e12 * drift:.2f} ps from one pair of periods to "
                         f"the next at the end of the code-0 window ({1e9 * T_SWITCH:.1f} ns): not settled")
    return tuple(now), drift


def measure(ctx, waves, slicer_instant, dac_lsb, dac_tau, rx_tau):
    """The strobe path's figures from waves() (see the module's text): the receiver run's
    waveforms (waves["receiver"]) give the bench source's crossings, the receiver's settling and
    the received strobe's slope; the path's run (the rest of waves, in the strobe run's time)
    the phases, the duty, the delays and the DACs. A path whose receiver has not restarted (no
    path run: waves["start"] None) or whose slicer clocks are not settled raises NoRestart."""
    vdd = ctx.vdd
    rec = waves["receiver"]
    ta = rec["time"]
    src, _ = crossings(ta, rec["v(sck)"] - rec["v(sckb)"], 0.0)
    src = src[src > T_RESTART]
    late0 = (T_SWITCH - MEASURE_PERIODS * PERIOD, T_SWITCH)
    start = waves.get("start")
    if start is None:
        # not restarted: figures() measures the restart in the long run (NoRestart)
        raise NoRestart(f"strobe: the receiver's output does not toggle in the code-0 window: the strobe path has not "
                        f"restarted {1e9 * (T_SWITCH - T_RESTART):.1f} ns after idle exit")
    t = waves["time"]
    falls = {}
    for name in ("cke_b", "cko_b"):
        f, rising = crossings(t, waves[f"v({name})"], vdd / 2)
        falls[name] = f[~rising]
    per = per_period(falls["cke_b"], falls["cko_b"], src, slicer_instant, T_SWITCH - (2 * MEASURE_PERIODS + 1) * PERIOD,
                     T_SWITCH)
    if per is None or len(per) < 2 * MEASURE_PERIODS:
        # not restarted: figures() measures the restart in the long run (NoRestart)
        raise NoRestart(f"strobe: the slicers' clocks do not fall in the code-0 window: the strobe path has not "
                        f"restarted {1e9 * (T_SWITCH - T_RESTART):.1f} ns after idle exit")
    try:
        (even, odd, duty), drift = judged(per, MEASURE_PERIODS)
    except SpiceError as moving:
        # still moving at the end of the code-0 window: not restarted within the run either, so
        # figures() measures the restart in the long run (NoRestart) rather than stopping here
        raise NoRestart(f"{moving} ({1e9 * (T_SWITCH - T_RESTART):.1f} ns after idle exit)")
    # edges that cross the whole line under one code: entering 400 to 275 ps before the switch
    # (code 0), or 30 to 155 ps after it (code 63, the run going on 495 ps beyond: the line at
    # code 63 takes about 380 ps at ss)
    d0 = stage_delays(t, waves, T_SWITCH - 400e-12, T_SWITCH - 275e-12, vdd)
    d1 = stage_delays(t, waves, T_SWITCH + 30e-12, T_SWITCH + 155e-12, vdd)
    codes = np.arange(64)
    delay = np.array([sum(d1[i] - d0[i] for i, bit in enumerate(STAGE_BITS) if (c >> bit) & 1) for c in codes])
    steps = np.diff(delay)
    # settling after the restart: the receiver's output phase of each edge, and the DACs
    rx_t, rx_rising = crossings(ta, rec["v(rx)"], vdd / 2)
    keep = rx_t > T_RESTART
    rx_t, rx_rising = rx_t[keep], rx_rising[keep]
    tol_t = 0.5 * float(np.mean(steps))
    settle = {}
    for kind, sel in (("rise", rx_rising), ("fall", ~rx_rising)):
        e = rx_t[sel & (rx_t < T_SWITCH)]      # the code's switch moves the line's input load
        ph = phase(e, src, PERIOD)
        ph = np.unwrap(ph * 2 * np.pi / PERIOD) * PERIOD / (2 * np.pi)
        try:
            run_settle, final = settling(e - T_RESTART, ph, tol_t)
        except SpiceError:
            # the phase still moves without a decay at the run's end (a slow restart): no final
            # value from the run; the coupling's pole is taken from the largest error a phase
            # can have, half a period, at the first edge
            run_settle, final = None, None
        if final is None:
            settle[f"strobe_{kind}"] = e[-1] - T_RESTART + rx_tau * np.log((PERIOD / 2) / tol_t)
            continue
        # the coupling's own pole carries the first period's error on (a slow tail that the
        # run's length alone would not show)
        pole_settle = e[1] - T_RESTART + (rx_tau * np.log(abs(ph[1] - final) / tol_t) if abs(ph[1] - final) > tol_t else 0.0)
        settle[f"strobe_{kind}"] = max(run_settle, pole_settle)
    # the DACs: each one's value at its slicer's evaluating instants, fitted with its own pole
    shifts = []
    for s, clock in ((0, "cke_b"), (1, "cko_b")):
        falls, rising = crossings(t, waves[f"v({clock})"], vdd / 2)
        at = falls[~rising]
        # the first period of the path's run is left out: its first evaluation comes from the
        # run's operating point, not from one evaluation after another
        at = at[(at < T_SWITCH) & (at >= start + PERIOD)] + slicer_instant
        if len(at) < 4:
            raise SpiceError(f"strobe: slicer {s}'s clock falls fewer than four times before the code switch")
        v_eval = np.interp(at, t, waves[f"v(vr{s})"])
        v_idle = float(waves[f"v(vr{s})"][0])
        if dac_tau < 2 * (at[-1] - at[0]):
            when, v_inf = pole_settling(at, v_eval, dac_tau, 0.5 * dac_lsb)
        else:
            # the pole is slower than twice the run: the fit cannot tell the settled level from the
            # decay, so the run shows no settling (the DAC's bound from its pole, model.refdac,
            # covers it) and the shift is the one that the run reaches
            when, v_inf = at[-1], float(v_eval[-1])
        settle[f"dac{s}"] = when - start           # from the start of the path's run, where its clocks start
        shifts.append(v_inf - v_idle)
    # the received strobe's differential slope at its crossings (code-0 window): the random
    # jitter that the receiver's input noise makes is that noise over this slope
    diff = rec["v(prp)"] - rec["v(prn)"]
    xs, _ = crossings(ta, diff, 0.0)
    xs = xs[(xs > late0[0]) & (xs < late0[1])]
    if not len(xs):
        raise SpiceError("strobe: the received strobe does not cross in the code-0 window")
    slope = float(np.mean([abs(np.interp(x + 1e-12, ta, diff) - np.interp(x - 1e-12, ta, diff)) / 2e-12 for x in xs]))
    return {"even_phase": even, "odd_phase": odd, "duty": duty, "drift": drift, "delay": delay, "steps": steps, "slope": slope,
            "stage0": d0, "stage1": d1, "settle": settle, "tol_t": tol_t, "dac_shift": shifts}


def restarted(t, rx, vdd, start=T_SWITCH - PATH_PERIODS * PERIOD, stop=T_SWITCH):
    """Whether the receiver's output toggles through [start, stop): no gap between its
    crossings there (nor from start to the first, nor from the last to stop) as long as three
    quarters of a period, where a toggling output crosses every half period (a path that has
    not restarted is told here, before the path's run)."""
    x, _ = crossings(np.asarray(t), np.asarray(rx), vdd / 2)
    x = x[(x >= start) & (x < stop)]
    if not len(x):
        return False
    gaps = np.diff(np.concatenate([[start], x, [stop]]))
    return bool(np.max(gaps) < 0.75 * PERIOD)


# A receiver whose edges still move by more than this between the two pairs of periods before
# the switch has not restarted: the slicers' clocks follow its edges through static stages, so
# judged() (SETTLED, half of it) would refuse them; the path's run is then not made
RECEIVER_DRIFT = 2 * SETTLED


def receiver_drift(t, sck, sckb, rx, vdd, n=MEASURE_PERIODS, stop=T_SWITCH):
    """How far the receiver's output edges move at the end of the code-0 window: for its rising
    and its falling edges apart, the mean phase (against the bench source's crossings, modulo a
    period) over the last n periods before stop less that over the n periods before them; the
    larger magnitude (s). Fewer than 2 n edges of a kind there: infinite (not restarted)."""
    src, _ = crossings(np.asarray(t), np.asarray(sck) - np.asarray(sckb), 0.0)
    src = src[src > T_RESTART]
    x, rising = crossings(np.asarray(t), np.asarray(rx), vdd / 2)
    worst = 0.0
    for sel in (rising, ~rising):
        e = x[sel & (x >= stop - 2 * n * PERIOD) & (x < stop)]
        if len(e) < 2 * n or not len(src) or e[0] < src[0]:
            return float("inf")
        ph = phase(e[-2 * n:], src, PERIOD)
        wrap = lambda d: (d + PERIOD / 2) % PERIOD - PERIOD / 2
        worst = max(worst, abs(wrap(circular_mean(ph[n:], PERIOD) - circular_mean(ph[:n], PERIOD))))
    return worst


def waves(ctx, dac_codes):
    """The strobe run (it needs only the DACs' codes), for figures() with the slicer's instant,
    the DAC's LSB and pole and rx_coupling()'s pole (model.stage runs the three beside each
    other). Two transients: the receiver run from idle to T_END (restart_deck: the bench source,
    strobe_tx, the pair and strobe_rx with the line's first stage, strobe_receiver.waves.txt),
    then, where its output toggles in the last PATH_PERIODS before the switch (restarted()), the
    path after the receiver driven by that output from path_start() (deck()). Returns the path
    run's waveforms in the strobe run's time with the receiver's output as v(xdqs.rx) and the
    pads' and the bench source's waveforms on its time points, "receiver": the receiver run's
    waveforms, "start": the path run's start. A receiver that does not toggle there, or whose
    edges still move by more than RECEIVER_DRIFT (receiver_drift()), raises NoRestart (its
    settle None) without the path's run."""
    ctx.run(restart_deck(ctx, T_END - T_RESTART, "strobe_receiver", RECEIVER_PROBES, T_SWITCH), "strobe_receiver")
    rec = ctx.waves("strobe_receiver", list(RECEIVER_PROBES))
    # a path that has not restarted is told from the receiver alone: NoRestart (its settle None)
    # here, and the caller (model.stage) stops the other block runs and measures the restart in
    # the long run (long_restart)
    if not restarted(rec["time"], rec["v(rx)"], ctx.vdd):
        raise NoRestart(f"strobe: the receiver's output does not toggle in the code-0 window: the strobe path has not "
                        f"restarted {1e9 * (T_SWITCH - T_RESTART):.1f} ns after idle exit")
    drift = receiver_drift(rec["time"], rec["v(sck)"], rec["v(sckb)"], rec["v(rx)"], ctx.vdd)
    if drift > RECEIVER_DRIFT:
        raise NoRestart(f"strobe: the receiver's edges still move by {1e12 * drift:.2f} ps from one pair of periods to "
                        f"the next at the end of the code-0 window: the strobe path has not restarted "
                        f"{1e9 * (T_SWITCH - T_RESTART):.1f} ns after idle exit")
    start = path_start(rec["time"], rec["v(rx)"], ctx.vdd)
    text, probes = deck(ctx, dac_codes, rec["time"], rec["v(rx)"], start)
    ctx.run(text, "strobe")
    w = ctx.waves("strobe", probes)
    w["time"] = w["time"] + start
    w[f"v({NODES[0]})"] = w.pop("v(rx)")
    for name in ("v(sck)", "v(sckb)", "v(prp)", "v(prn)"):
        w[name] = np.interp(w["time"], rec["time"], rec[name])
    w["receiver"], w["start"] = rec, start
    return w


def long_restart(ctx, stopped):
    """The long restart run (restart_deck over RESTART_SPAN) for a path that has not restarted
    within the strobe run (`stopped`, a NoRestart): raises NoRestart with the receiver's
    settling there (restart_settling)."""
    ctx.run(restart_deck(ctx, step=RESTART_STEP), "strobe_restart")
    w = ctx.waves("strobe_restart", ["v(sck)", "v(sckb)", "v(rx)"])
    settle, settled = restart_settling(w["time"], w["v(sck)"], w["v(sckb)"], w["v(rx)"], ctx.vdd)
    raise NoRestart(f"{stopped}; in the long restart run the receiver "
                    + (f"settled {1e9 * settle:.3f} ns after the restart" if settled else
                       f"had not settled {1e9 * RESTART_SPAN:.0f} ns after the restart"), settle, settled)


def figures(ctx, run_waves, slicer_instant, dac_lsb, dac_tau, rx_tau):
    """measure() on the strobe run's waveforms, with the receiver's coupling pole rx_tau
    (rx_coupling()) in the result."""
    try:
        out = measure(ctx, run_waves, slicer_instant, dac_lsb, dac_tau, rx_tau)
    except NoRestart as stopped:
        # the path has not restarted within the strobe run: its restart from the long run
        long_restart(ctx, stopped)
    out["rx_tau"] = rx_tau
    return out
