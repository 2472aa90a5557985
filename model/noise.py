"""Random noise from the circuit's own devices: the slicer's input-referred noise and the strobe
path's random jitter, by a linear periodically time-varying (LPTV) analysis of block
simulations at the corner.

A clocked circuit is linear for small disturbances about its large-signal trajectory, so the
effect of each device's noise on what is decided (the slicer's differential output at its
observation instant, or the time of an edge) is the noise weighted by an impulse sensitivity
function (ISF) that depends on when the noise arrives (J. Kim, B. S. Leibowitz, J. Ren,
C. J. Madden, "Simulation and analysis of random decision errors in clocked comparators", IEEE
Transactions on Circuits and Systems I, 2009, the sections on the linear time-varying model and
on noise; M. Jeeradit et al., "Characterizing sampling aperture of clocked comparators", 2008
Symposium on VLSI Circuits, the section on the impulse sensitivity function). The ISF is
measured by injection: copies of the circuit, each with a small charge Q delivered at one node
as a short current pulse of width dt at one instant tau_j, against a copy with none; the
output's change over Q is h_n(tau_j), the ISF of node n.

Each device's channel noise is a current between its drain and source whose density is the
device's own at its instantaneous bias (the noise of a time-varying operating point is the
stationary noise of each instant, modulated: the quasi-static assumption of the same paper):
S_k(tau) (A^2/Hz, one-sided) from a .noise run of that device alone at the four terminal
voltages that the noiseless copy has at tau (device_noise(); BSIM-CMG's own noise, through the
sign-off's header at the corner). A device between nodes d and s weighs h_d - h_s (a node held
by a supply weighs 0); a resistor carries 4 k T / R. White noise of one-sided density S has the
autocorrelation (S / 2) delta(t), so the output's variance is
    var = sum over devices k, instants j of (h_d(tau_j) - h_s(tau_j))^2 S_k(tau_j) / 2 dt   (1)
and the input-referred sigma is sqrt(var) over the output's gain for a DC input (the slicer),
or sqrt(var) is the edge's time jitter itself (the strobe path).
"""
import ast
import operator
import math
import re

import numpy as np

from icdqlink.spice import SpiceError

K_B = 1.380649e-23
NOISE_HZ = 2e10           # the frequency at which each device's density is read (thermal, above the flicker corner)
_DEVICE = re.compile(r"^\s*(n\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\w+)\s+(.*)$", re.I)
_RES = re.compile(r"^\s*(r\w+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$", re.I)


def subckt(netlist_text, name):
    """The ports and the elements of subcircuit `name` in a netlist: (ports, devices, resistors),
    each device {name, d, g, s, b, model, nfin}, each resistor {name, a, b, value} (the value's
    text). Refuses a netlist without it or a device line it cannot read."""
    lines, ports, inside = [], None, False
    for raw in netlist_text.splitlines():
        line = raw.strip()
        low = line.lower()
        if not inside:
            words = low.split()
            if len(words) >= 2 and words[0] == ".subckt" and words[1] == name.lower():
                ports, inside = line.split()[2:], True
            continue
        if low.startswith(".ends"):
            break
        if line and not line.startswith("*"):
            lines.append(line)
    if ports is None:
        raise SpiceError(f"noise: subcircuit {name} is not in the netlist")
    devices, resistors = [], []
    for line in lines:
        if line[0] in "nN":
            m = _DEVICE.match(line)
            nfin = re.search(r"\bnfin\s*=\s*([0-9.eE+-]+)", line)
            if not m or not nfin:
                raise SpiceError(f"noise: cannot read the device line '{line}' of {name}")
            devices.append({"name": m.group(1), "d": m.group(2), "g": m.group(3), "s": m.group(4), "b": m.group(5),
                            "model": m.group(6), "nfin": float(nfin.group(1))})
        elif line[0] in "rR":
            m = _RES.match(line)
            if not m:
                raise SpiceError(f"noise: cannot read the resistor line '{line}' of {name}")
            resistors.append({"name": m.group(1), "a": m.group(2), "b": m.group(3), "value": m.group(4)})
    return ports, devices, resistors


_OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def header_params(header_text):
    """The .param values and the .temp of the sign-off's header: ({name: value}, temp in C)."""
    params, temp = {}, None
    for line in header_text.splitlines():
        m = re.match(r"^\s*\.param\s+(\w+)\s*=\s*([0-9.eE+-]+)\s*$", line, re.I)
        if m:
            params[m.group(1).lower()] = float(m.group(2))
        m = re.match(r"^\s*\.temp\s+([0-9.eE+-]+)\s*$", line, re.I)
        if m:
            temp = float(m.group(1))
    if temp is None:
        raise SpiceError("noise: the header has no .temp")
    return params, temp


def value(text, params):
    """A SPICE value: a number with its scale suffix, or {expression} of numbers and params."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]

    def num(word):
        m = re.match(r"^([0-9.]+(?:e[+-]?[0-9]+)?)(meg|[fpnumkg])?$", word.lower())
        if not m:
            raise SpiceError(f"noise: cannot read the value '{word}'")
        return float(m.group(1)) * _SUFFIX.get(m.group(2), 1.0)

    def ev(node):
        if isinstance(node, ast.Expression):
            return ev(node.body)
        if isinstance(node, ast.BinOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](ev(node.left), ev(node.right))
        if isinstance(node, ast.Name):
            if node.id.lower() not in params:
                raise SpiceError(f"noise: parameter {node.id} is not in the header")
            return params[node.id.lower()]
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        raise SpiceError(f"noise: cannot evaluate '{text}'")

    # numbers with suffixes (50, 10k, 30f) become plain numbers before parsing
    plain = re.sub(r"(?<![\w.])([0-9.]+(?:e[+-]?[0-9]+)?(?:meg|[fpnumkg])?)(?![\w.])",
                   lambda m: repr(num(m.group(1))), text, flags=re.I)
    try:
        return float(ev(ast.parse(plain, mode="eval")))
    except SyntaxError:
        raise SpiceError(f"noise: cannot evaluate '{text}'")


def pulse(name, plus, minus, centre, width, amp, ramp=0.1e-12):
    """A current pulse of charge about amp x width from node plus to node minus, centred at
    `centre`: a trapezoid of ramps `ramp` (its charge is amp x width exactly)."""
    t0, t1 = centre - width / 2 - ramp / 2, centre + width / 2 - ramp / 2
    return (f"i{name} {plus} {minus} pwl(0 0 {t0:.5e} 0 {t0 + ramp:.5e} {amp:.4e} "
            f"{t1:.5e} {amp:.4e} {t1 + ramp:.5e} 0)")


def device_deck(ctx, points):
    """A .noise of each device alone at its bias at each instant: points[k][j] = (model, nfin, vd,
    vg, vs, vb) of device k at instant j (each device its own number of instants). One device of
    each model and fin count, its drain held through a noiseless 1 ohm, whose voltage noise is
    the drain current's (the device's output resistance is far above 1 ohm); its four sources
    altered to each point's bias in turn. The density is echoed as `SID k j value`."""
    if any(not len(p) for p in points):
        raise SpiceError("noise: a device without an instant")
    kinds = sorted({(model, float(nfin)) for row in points for model, nfin, *_ in row})
    index = {kind: m for m, kind in enumerate(kinds)}
    lines = ["* the devices' noise at their instantaneous bias (model/noise.py); no KLU", *ctx.includes()]
    for m, (model, nfin) in enumerate(kinds):
        lines += [f"vd{m} sd{m} 0 dc 0", f"rd{m} sd{m} d{m} 1 noisy=0", f"vg{m} g{m} 0 dc 0 ac 1",
                  f"vs{m} s{m} 0 dc 0", f"vb{m} b{m} 0 dc 0", f"n{m} d{m} g{m} s{m} b{m} {model} nfin={nfin:g} l=21n"]
    lines += [".control"]
    plot = 0
    for k, row in enumerate(points):
        for j, (model, nfin, vd, vg, vs, vb) in enumerate(row):
            m = index[model, float(nfin)]
            # each noise analysis makes two plots: its spectrum (odd) and its totals
            plot += 1
            lines += [f"alter vd{m} dc = {vd:.6f}", f"alter vg{m} dc = {vg:.6f}", f"alter vs{m} dc = {vs:.6f}",
                      f"alter vb{m} dc = {vb:.6f}",
                      f"noise v(d{m}) vg{m} lin 2 {NOISE_HZ / 2:.4e} {NOISE_HZ:.4e}", f"setplot noise{2 * plot - 1}",
                      "let sid = onoise_spectrum[1]^2", f"echo \"SID {k} {j} $&sid\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_noise(ctx, points, name="devnoise"):
    """The drain noise density (A^2/Hz, one-sided) of each device alone at its bias at each
    instant (points as device_deck() takes them): [k, j] (a list of arrays where the devices have
    different numbers of instants)."""
    if not points:
        return np.zeros((0, 0))
    log = ctx.run(device_deck(ctx, points), name)
    found = {}
    for k, j, v in re.findall(r"^SID (\d+) (\d+) (\S+)\s*$", log, re.M):
        try:
            found[int(k), int(j)] = float(v)
        except ValueError:
            raise SpiceError(f"noise: device {k}'s density is not a number: {v}")
    missing = [(k, j) for k, row in enumerate(points) for j in range(len(row)) if (k, j) not in found]
    if missing:
        raise SpiceError(f"noise: no density for devices and instants {missing[:5]}")
    rows = [np.array([found[k, j] for j in range(len(row))]) for k, row in enumerate(points)]
    if any(not np.all(np.isfinite(r)) or np.any(r < 0) for r in rows):
        raise SpiceError("noise: a density that is negative or not finite")
    # every device with the same instants: one array [k, j]; otherwise a list of arrays
    return np.array(rows) if len({len(r) for r in rows}) == 1 else rows


def variance(h, s, dt):
    """Equation (1): the output's variance from the ISF h[k, j] that device k's noise current sees
    at instant j (output per coulomb), its one-sided density s[k, j] (A^2/Hz) and the width of
    time dt (s; one for all instants, or one for each) that each instant stands for."""
    h, s = np.asarray(h, float), np.asarray(s, float)
    dt = np.broadcast_to(np.asarray(dt, float), h.shape[-1:]) if h.ndim == 2 else None
    if h.shape != s.shape or h.ndim != 2 or not np.all(np.isfinite(h)) or not np.all(np.isfinite(s)):
        raise SpiceError("noise: ISF and densities do not match or are not finite")
    if np.any(s < 0) or not np.all(dt > 0):
        raise SpiceError("noise: a negative density or width")
    return float(np.sum(h ** 2 * s / 2.0 * dt))


def probit_sigma(levels, ones, totals):
    """The input-referred sigma (and the trip point) fitted to decisions at swept inputs: at
    input level x_i, ones[i] of totals[i] decisions were 1, P(1) = Phi((x - mu) / sigma), by
    maximum likelihood (Newton's method on mu and 1 / sigma from a least-squares start on the
    probits). Refuses levels that are not increasing, counts that do not fit, and decisions that
    leave sigma undetermined (no level between all-0 and all-1, or ones that fall as the input
    rises). Returns (sigma, mu)."""
    from math import erf, sqrt, pi
    x, k, n = (np.asarray(a, float) for a in (levels, ones, totals))
    if x.ndim != 1 or x.shape != k.shape or x.shape != n.shape or len(x) < 3:
        raise SpiceError("probit: levels and counts do not match")
    if not np.all(np.isfinite(x)) or np.any(np.diff(x) <= 0):
        raise SpiceError("probit: levels not increasing")
    if np.any(n <= 0) or np.any(k < 0) or np.any(k > n) or np.any(k != np.round(k)) or np.any(n != np.round(n)):
        raise SpiceError("probit: counts out of range")
    p = k / n
    inner = (p > 0) & (p < 1)
    if not np.any(inner) and not (np.any(p == 0) and np.any(p == 1)):
        raise SpiceError("probit: the decisions do not change over the levels")
    if not np.any(inner):
        raise SpiceError("probit: no level between all-0 and all-1: sigma is below the levels' spacing")
    # a start from the levels with 0 < p < 1 (probit linear in x), or the midpoint of the change
    from statistics import NormalDist
    z = np.array([NormalDist().inv_cdf(v) for v in np.clip(p, 0.5 / n, 1 - 0.5 / n)])
    a, b = np.polyfit(x, z, 1, w=np.sqrt(n))
    if not a > 0:
        raise SpiceError("probit: the ones fall as the input rises")
    phi = lambda u: 0.5 * (1 + np.vectorize(erf)(u / sqrt(2)))
    pdf = lambda u: np.exp(-u * u / 2) / sqrt(2 * pi)
    # P = Phi(a x + b); Newton on (a, b) for the binomial likelihood (Fisher scoring)
    for _ in range(100):
        u = a * x + b
        pr = np.clip(phi(u), 1e-12, 1 - 1e-12)
        w = pdf(u)
        g = w * (k - n * pr) / (pr * (1 - pr))
        grad = np.array([np.sum(g * x), np.sum(g)])
        wt = n * w * w / (pr * (1 - pr))
        info = np.array([[np.sum(wt * x * x), np.sum(wt * x)], [np.sum(wt * x), np.sum(wt)]])
        try:
            step = np.linalg.solve(info, grad)
        except np.linalg.LinAlgError:
            raise SpiceError("probit: the fit is singular")
        a, b = a + step[0], b + step[1]
        if not a > 0:
            raise SpiceError("probit: the ones fall as the input rises")
        if abs(step[0]) < 1e-9 * abs(a) and abs(step[1]) < 1e-9 * (1 + abs(b)):
            break
    else:
        raise SpiceError("probit: the fit does not converge")
    return float(1.0 / a), float(-b / a)


# ---------------------------------------------------------------- the slicer

SLICER = "strongarm"
# its own trim (trim3..trim0, MSB first) at the middle code, 8, as the model's codes set it
SL_TRIM = "vdd 0 0 0"
SL_TRIM_NETS = ["vdd", "0", "0", "0"]
# the nodes at which charge is injected: one side of the integrating (x1) and regenerating (an)
# nodes; the input pair, the latch, the tail and the resets all have their drain or source on
# these or on their mirror images (x2, ap), which weigh the opposite (MIRROR: the cell is
# mirror-symmetric and the copies sit at balance; a design run injecting at all five nodes gave
# the mirror within 2 %, docs/model.md); the tail (its node common to both sides) weighs
# nothing at balance (that run: 0.04 mV of 3.7); the output buffers and the SR latch decide
# after these nodes have resolved
SLICER_NODES = ("x1", "an")
MIRROR = {"x2": "x1", "ap": "an"}
SL_EDGE = 45e-12               # the bench clock's first rising edge: cke_b falls a buffer's delay later
SL_EVAL = 1                    # the evaluation measured (0: the first, from the operating point; 1: the next)
SL_UIC = SL_EVAL > 0           # from rest (uic) where an evaluation before the measured one sets the state
SL_DELTA = 1e-3                # the reference copies' input difference (V), as the aperture's
SL_Q = 2e-18                   # each pulse's charge (C): about the charge that 1 mV at the input gives
BIAS_NODES = ("tail", "x1", "x2", "an", "ap")     # the balance copy's nodes recorded for the devices' bias
# the injection instants against the clock's 50 % fall: in the reset before it (the resets' noise
# on an, which the release samples) every 3 ps, through the integration every 2.5 ps, after it
# every 3 ps up to the observation; each pulse spans its instant's share of the time. The
# reset's grid starts at 12 ps before the fall: the instant at 13.5 ps before it (from -15 ps)
# held none of sigma^2 to four digits at tt, 0.03 % at ss (docs/model.md)
SL_GRID = ((-12e-12, -9e-12, 3e-12), (-9e-12, 13.5e-12, 2.5e-12), (13.5e-12, 31.5e-12, 3e-12))
# the injection run holds the instants up to SL_MARGIN past the observation that the timing
# run's references give (at tt, 20.79 ps after the fall against the injection run's 20.70 ps);
# the last instant's span must end past the injection run's own observation (covered()), so
# every instant that counts is in, as with the whole grid
SL_MARGIN = 4e-12
SL_STEP = 0.5e-12              # the transient's largest step (halved: sigma moved by 0.3 % at tt, docs/model.md)
# the timing run's (slicer_timing): it gives the trip point, at which the injection run's balance
# copy stands, and the observation instant that the injection grid must reach; at 1 ps the trip
# point moved and sigma with it, by -0.05 % at tt but -0.62 % at ss (the lower threshold), so it
# stays at SL_STEP (docs/model.md)
SL_TIMING_STEP = SL_STEP
# the prefix run's (slicer_prefix), whose last point (in the reset before the measured
# evaluation, every source flat) starts the injection copies: at 1 ps (0.5 ps before) sigma moved
# by 0.0012 % or less at tt and ss, both thresholds (docs/model.md)
SL_PREFIX_STEP = 1e-12


SL_FIRST = -20e-3              # the input against the threshold through the evaluation before the measured one (a clear 0)


def _slicer_copy(tag, clock, thr, vin, settled=False):
    """One slicer copy (tag) on a clock net; settled: its input already at vin and its output
    latch's state given by the caller (a run from a snapshot, slicer_deck)."""
    if settled:
        return [f"vip{tag} sip{tag} 0 {vin:.7f}", f"rip{tag} sip{tag} ip{tag} 25",
                f"vin{tag} sin{tag} 0 {thr:.7f}", f"rin{tag} sin{tag} in{tag} 25",
                f"cwip{tag} ip{tag} 0 {{cwire*cscale}}", f"cwin{tag} in{tag} 0 {{cwire*cscale}}",
                f"xs{tag} ip{tag} in{tag} {clock} {SL_TRIM} q{tag} qb{tag} vdd 0 {SLICER}",
                f"cwq{tag} q{tag} 0 {{cwire*cscale}}", f"cwqb{tag} qb{tag} 0 {{cwire*cscale}}"]
    if SL_EVAL:
        # a clear 0 first, so that every copy's output latch holds the same state; the input
        # moves to its level in the reset before the measured evaluation
        t_sw = SL_EDGE + (SL_EVAL - 1) * 125e-12 + 75e-12
        src = f"pwl(0 {thr + SL_FIRST:.7f} {t_sw:.5e} {thr + SL_FIRST:.7f} {t_sw + 5e-12:.5e} {vin:.7f})"
    else:
        src = f"{vin:.7f}"
    return [f"vip{tag} sip{tag} 0 {src}", f"rip{tag} sip{tag} ip{tag} 25",
            f"vin{tag} sin{tag} 0 {thr:.7f}", f"rin{tag} sin{tag} in{tag} 25",
            f"cwip{tag} ip{tag} 0 {{cwire*cscale}}", f"cwin{tag} in{tag} 0 {{cwire*cscale}}",
            f"xs{tag} ip{tag} in{tag} {clock} {SL_TRIM} q{tag} qb{tag} vdd 0 {SLICER}",
            f"cwq{tag} q{tag} 0 {{cwire*cscale}}", f"cwqb{tag} qb{tag} 0 {{cwire*cscale}}",
            # the output latch as a decision of 0 left it (at the operating point its NAND pair
            # is otherwise at its metastable point, and each copy falls its own way)
            f".ic v(q{tag})=0 v(qb{tag})={{vdd}}"]


SL_COMB = np.arange(-24e-3, 24.1e-3, 8e-3)   # the timing run's input levels about the threshold (V)
SL_LINEAR = 0.05               # the observation: the first instant at which a reference's |ap - an| reaches this x vdd


# The injection copies are the balance copy until their first pulse, 12 ps before the measured
# evaluation's clock fall: the injection run starts from a snapshot of the balance copy and the
# references at SL_SNAP, in the reset before that evaluation, 20 ps before the bench clock's edge
# (every source is flat there, and the input has settled since its step 20 ps before), taken
# from a run of those three copies alone from rest (slicer_prefix)
SL_SNAP = SL_EDGE - 5e-12 + SL_EVAL * 125e-12 - 20e-12
# nets that a source drives (not given an initial condition): the supplies, the bench clocks,
# the copies' source nodes and the clock copy
_DRIVEN = re.compile(r"^(vdd|vddq|s8|s8b|ckc|sip\w+|sin\w+)$")


def copy_nodes(tag, names):
    """The nodes of slicer copy `tag` among the node names of a run: its instance's inner nodes
    (xsTAG.*) and its own nets (ipTAG, inTAG, qTAG, qbTAG), each as (the name, the name with the
    tag taken out: a copy-free key)."""
    own = {f"ip{tag}": "ip*", f"in{tag}": "in*", f"q{tag}": "q*", f"qb{tag}": "qb*"}
    out = []
    for n in names:
        if n.startswith(f"xs{tag}."):
            out.append((n, "xs*." + n[len(f"xs{tag}."):]))
        elif n in own:
            out.append((n, own[n]))
    return out


def snapshot_ic(snap, copies):
    """The .ic lines that start a run from a snapshot {node: volts} of the prefix run:
    copies {tag: the prefix copy whose state it takes}; the shared nets as they were; nodes
    inside devices (their names hold '#') and nets that a source drives are left to the
    operating point."""
    lines, seen = [], set()
    for tag, src in copies.items():
        mine = dict((key, n) for n, key in copy_nodes(src, snap))
        if not mine:
            raise SpiceError(f"slicer noise: the snapshot holds no node of copy {src}")
        for key, n in mine.items():
            target = key.replace("*", tag, 1)
            lines.append(f".ic v({target})={snap[n]:.7g}")
            seen.add(n)
    for src in set(copies.values()):
        seen |= {n for n, _ in copy_nodes(src, snap)}
    for n, v in snap.items():
        if n in seen or "#" in n or _DRIVEN.match(n) or any(n.startswith(f"xs{t}.") for t in copies):
            continue
        lines.append(f".ic v({n})={v:.7g}")
    return lines


def read_snapshot(path, point=-1):
    """The node voltages at one point of an ngspice ASCII raw file (the last unless told; 0: the
    first, a transient's operating point): {node: volts}."""
    from pathlib import Path
    try:
        text = Path(path).read_text().split("\n")
        n = int(next(l for l in text if l.startswith("No. Variables:")).split(":")[1])
        start = text.index("Variables:") + 1
        names = [text[start + k].split("\t")[2] for k in range(n)]
        values = [float(l.split()[-1]) for l in text[text.index("Values:") + 1:] if l.strip()]
    except (OSError, StopIteration, ValueError, IndexError):
        raise SpiceError(f"slicer noise: the snapshot {path} is missing or garbled")
    if len(values) < n or len(values) % n:
        raise SpiceError(f"slicer noise: the snapshot {path} is cut short")
    count = len(values) // n
    k = point % count if -count <= point < count else None
    if k is None:
        raise SpiceError(f"slicer noise: the snapshot {path} has no point {point}")
    at = values[k * n:(k + 1) * n]
    return {nm[2:-1]: v for nm, v in zip(names, at) if nm.startswith("v(") and nm.endswith(")")}


def slicer_deck(ctx, thr, vin, instants, widths, stop, name, comb=(), snap=None, prefix=False, step=SL_STEP):
    """One evaluation of the slicer from its reset state (the operating point with the clock in
    reset): the balance copy (inp at vin, its trip point, inn at the threshold), two references
    at vin +- SL_DELTA / 2, a copy at vin + c for each c of comb, and, for each node of
    SLICER_NODES and each instant, a copy at balance with SL_Q injected there. The clock:
    rx_ckbuf from a bench pair behind 50 ohm with 10 ps edges, its cke_b carrying the balance
    copy and one reference (two slicers, as in the receive half); every other copy's clock is a
    copy of that cke_b (a bench measurement's device, so that the buffer's load stays the receive
    half's)."""
    vdd = ctx.vdd
    # from a snapshot {node: volts} at SL_SNAP (slicer_prefix): the deck's time is t - SL_SNAP
    t0 = SL_SNAP if snap is not None else 0.0
    edge = ((SL_EDGE - 5e-12) - t0) % 125e-12
    lines = [f"* slicer noise: charge-injection ISF (model/noise.py, {name})", *ctx.includes(),
             "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}",
             f"vck8 s8 0 pulse(0 {vdd} {edge:.4e} 10p 10p 52.5p 125p)",
             f"vck8b s8b 0 pulse({vdd} 0 {edge:.4e} 10p 10p 52.5p 125p)", "r_ck2 ck2 0 1k",
             "rck8 s8 ck8 50", "rck8b s8b ck8b 50",
             "xck ck8 ck8b ck2 cke cko ckd ckr ckt ck2i vdd 0 rx_ckbuf"]
    for net in ("ck8", "ck8b", "cke", "cko", "ckd", "ckr", "ckt", "ck2i"):
        lines.append(f"cw_{net} {net} 0 {{cwire*cscale}}")
    lines += ["ecopy ckc 0 cke 0 1"]
    settled = snap is not None
    lines += _slicer_copy("bal", "cke", thr, vin, settled)
    lines += _slicer_copy("p", "cke", thr, vin + SL_DELTA / 2, settled)
    lines += _slicer_copy("m", "ckc", thr, vin - SL_DELTA / 2, settled)
    tags = []
    for k, c in enumerate(comb):
        lines += _slicer_copy(f"c{k}", "ckc", thr, vin + c, settled)
    for node in SLICER_NODES:
        for j, t in enumerate(instants):
            tag = f"{node}{j}"
            lines += _slicer_copy(tag, "ckc", thr, vin, settled)
            lines.append(pulse(f"q{tag}", "0", f"xs{tag}.{node}", t - t0, widths[j], SL_Q / widths[j]))
            tags.append(tag)
    if settled:
        lines += snapshot_ic(snap, {"bal": "bal", "p": "p", "m": "m", **{t: "bal" for t in tags}})
    probes = ["v(cke)"] + [f"v(xs{t}.ap) v(xs{t}.an)" for t in ["bal", "p", "m"] + [f"c{k}" for k in range(len(comb))] + tags]
    probes += [f"v(xsbal.{n})" for n in BIAS_NODES] + ["v(ipbal)", "v(inbal)"]
    # from rest (uic) where an evaluation before the measured one sets the state; from a
    # snapshot, the operating point with every node held at it (.ic), so that the nodes inside
    # the devices take their values from it
    uic = " uic" if SL_UIC and not settled else ""
    out = (["set filetype=ascii", f"write {name}.raw"] if prefix else
           ["set wr_singlescale", "set wr_vecnames", f"wrdata {name}.waves.txt " + " ".join(probes)])
    lines += [f".options minbreak={step / 4:.3g}", f".tran {step / 2:.3g} {stop - t0:.4e} 0 {step:.3g}" + uic,
              ".control", "run", *out, ".endc", ".end"]
    return "\n".join(lines) + "\n", tags


def slicer_prefix(ctx, thr, vin):
    """The balance copy and the references alone from rest to SL_SNAP (slicer_deck, its run
    written whole as slicer_isf_pre.raw): their node voltages there {node: volts}."""
    text, _ = slicer_deck(ctx, thr, vin, [], [], SL_SNAP, "slicer_isf_pre", prefix=True, step=SL_PREFIX_STEP)
    ctx.run(text, "slicer_isf_pre")
    return read_snapshot(ctx.folder / "slicer_isf_pre.raw")


def trip_point(levels, d_late, d_lin):
    """The input at which the decision changes: between the two neighbouring levels whose late
    outputs d_late differ in sign (there must be one such pair, 0 below and 1 above), linearly
    in their outputs d_lin at an instant where they are still linear."""
    levels, d_late, d_lin = (np.asarray(a, float) for a in (levels, d_late, d_lin))
    ones = d_late > 0
    change = np.nonzero(ones[1:] != ones[:-1])[0]
    if len(change) != 1 or ones[change[0]] or not ones[-1] or ones[0]:
        raise SpiceError(f"slicer noise: the decisions over the comb are not 0 then 1 ({ones.astype(int).tolist()})")
    k = change[0]
    if not d_lin[k + 1] > d_lin[k]:
        raise SpiceError("slicer noise: the outputs about the trip point do not rise with the input")
    return float(levels[k] + (levels[k + 1] - levels[k]) * (-d_lin[k]) / (d_lin[k + 1] - d_lin[k]))


def linear_instant(t, ds, t_ck, vdd):
    """The first instant after the clock's fall at which the largest |d| of the outputs ds
    reaches SL_LINEAR x vdd (within 80 ps)."""
    big = np.max(np.abs(np.array(ds)), axis=0)
    idx = np.nonzero((t > t_ck) & (t < t_ck + 80e-12) & (big >= SL_LINEAR * vdd))[0]
    if not len(idx):
        raise SpiceError("slicer noise: the outputs do not regenerate within 80 ps of the clock's fall")
    return float(t[idx[0]])


def _fall(t, y, level, after):
    a, b = y[:-1] - level, y[1:] - level
    idx = np.nonzero((a > 0) & (b <= 0) & (t[:-1] >= after))[0]
    if not len(idx):
        raise SpiceError("slicer noise: the clock does not fall")
    i = idx[0]
    return float(t[i] + (t[i + 1] - t[i]) * a[i] / (a[i] - b[i]))


def slicer_timing(ctx, thr):
    """A first run without injection: (the clock's fall, the trip point: the input at which its
    decision changes, from the comb; the observation instant of its references about the
    threshold, where the injection run's about the trip point will lie)."""
    comb = thr + SL_COMB
    text, _ = slicer_deck(ctx, thr, thr, [], [], SL_EDGE + SL_EVAL * 125e-12 + 70e-12, "slicer_isf0", comb=SL_COMB,
                          step=SL_TIMING_STEP)
    ctx.run(text, "slicer_isf0")
    names = ["v(cke)"] + [f"v(xs{k}.{n})" for k in [f"c{j}" for j in range(len(comb))] + ["p", "m"] for n in ("ap", "an")]
    w = ctx.waves("slicer_isf0", names)
    t = w["time"]
    t_ck = _fall(t, w["v(cke)"], ctx.vdd / 2, SL_EDGE + (SL_EVAL - 0.25) * 125e-12)
    d = [w[f"v(xsc{k}.ap)"] - w[f"v(xsc{k}.an)"] for k in range(len(comb))]
    late = [float(np.interp(t_ck + 60e-12, t, x)) for x in d]
    ones = np.array(late) > 0
    k = int(np.argmax(ones[1:] != ones[:-1])) if np.any(ones[1:] != ones[:-1]) else 0
    t_lin = linear_instant(t, d[k:k + 2], t_ck, ctx.vdd)
    vin = trip_point(comb, late, [float(np.interp(t_lin, t, x)) for x in d])
    ref = lambda tag: w[f"v(xs{tag}.ap)"] - w[f"v(xs{tag}.an)"]
    t_obs = linear_instant(t, [ref("p"), ref("m")], t_ck, ctx.vdd)
    return t_ck, vin, t_obs


def slicer_instants(t_ck, t_obs):
    """The injection instants (SL_GRID against the clock's fall, up to the observation: noise after
    it does not reach the observed output) and the width of time that each one stands for."""
    edges = []
    for lo, hi, step in SL_GRID:
        edges += list(np.arange(lo, hi - 1e-18, step))
    edges.append(SL_GRID[-1][1])
    edges = t_ck + np.array(edges)
    edges = edges[edges <= t_obs + 1e-15]
    if len(edges) < 6:
        raise SpiceError("slicer noise: the observation comes too soon after the clock's fall")
    widths = np.diff(edges)
    return edges[:-1] + widths / 2, widths


def injection_instants(t_ck, t_obs_estimate):
    """The injection run's instants and widths (slicer_instants) up to SL_MARGIN past the
    observation that the timing run gives, or the grid's end where that comes first, and
    whether the grid was cut short: (instants, widths, cut)."""
    end = t_ck + SL_GRID[-1][1]
    instants, widths = slicer_instants(t_ck, min(t_obs_estimate + SL_MARGIN, end))
    return instants, widths, bool(instants[-1] + widths[-1] / 2 < end - 1e-15)


def covered(instants, widths, t_obs, cut):
    """Refuses a grid cut short (injection_instants) whose last instant's span ends before the
    injection run's own observation: the grid's next instant, which lies past that end, might
    come before the observation, and its noise would be missing. Every instant before the
    observation is then in, as on the whole grid."""
    end = instants[-1] + widths[-1] / 2
    if cut and end < t_obs:
        raise SpiceError(f"slicer noise: the observation at {1e12 * t_obs:.2f} ps lies past the last instant's span "
                         f"({1e12 * end:.2f} ps): instants that count are missing")


def slicer_figures(t, w, tags, instants, vdd):
    """(gain V/V, ISF {node: [V/C at each instant]}, t_ck, t_obs) from the injection run: observed
    where the references first reach SL_LINEAR x vdd, the gain their difference over SL_DELTA.
    Refuses references that are not linear there (each one's departure from the balance copy
    within 25 % of the other's)."""
    t_ck = _fall(t, w["v(cke)"], vdd / 2, SL_EDGE + (SL_EVAL - 0.25) * 125e-12)
    d = lambda tag: w[f"v(xs{tag}.ap)"] - w[f"v(xs{tag}.an)"]
    t_obs = linear_instant(t, [d("p"), d("m")], t_ck, vdd)
    at = lambda tag: float(np.interp(t_obs, t, d(tag)))
    up, down = at("p") - at("bal"), at("bal") - at("m")
    if not (up > 0 and down > 0 and abs(up - down) <= 0.25 * max(up, down)):
        raise SpiceError(f"slicer noise: the references are not linear about the balance copy ({up:.3g}, {down:.3g} V)")
    gain = (at("p") - at("m")) / SL_DELTA
    base = at("bal")
    isf = {n: np.array([(at(f"{n}{j}") - base) / SL_Q for j in range(len(instants))]) for n in SLICER_NODES}
    return gain, isf, t_ck, t_obs


def node_isf(node, isf):
    """The ISF of a node: measured (SLICER_NODES), the opposite of its mirror's (MIRROR), or
    nothing (a supply, an input held by its source, the tail at balance)."""
    zero = np.zeros_like(next(iter(isf.values())))
    node = node.lower()
    if node in isf:
        return isf[node]
    if node in MIRROR:
        return -isf[MIRROR[node]]
    return zero


def noisy_devices(devices):
    """The devices whose drain or source is a node with an ISF (SLICER_NODES or a MIRROR of one):
    those whose noise reaches the decision; the others' ISF is zero (node_isf)."""
    weighed = lambda node: node.lower() in SLICER_NODES or node.lower() in MIRROR
    return [d for d in devices if weighed(d["d"]) or weighed(d["s"])]


def slicer_sigma(netlist_text, parts):
    """The slicer's input-referred sigma (V rms) from parts {device name, lower case: its share of
    sigma^2}: the cell's devices read afresh from the netlist, every noisy one (noisy_devices)
    counted once. A part missing, a part for a device the cell does not hold or whose noise does not
    reach the decision, or a share that is negative or not finite fails."""
    _, devices, _ = subckt(netlist_text, SLICER)
    names = sorted(d["name"].lower() for d in noisy_devices(devices))
    if sorted(parts) != names:
        missing = sorted(set(names) - set(parts))
        extra = sorted(set(parts) - set(names))
        raise SpiceError(f"slicer noise: the sum does not hold every noisy device once (missing {missing}, not the cell's {extra})")
    shares = [float(parts[n]) for n in names]
    if not all(math.isfinite(v) and v >= 0 for v in shares):
        raise SpiceError(f"slicer noise: a device's share is negative or not finite: {shares}")
    return float(np.sqrt(sum(shares)))


def slicer_noise(ctx, netlist_text, thr):
    """The slicer's input-referred noise from its own devices (V rms) and its parts: a timing
    run, then the injection run (slicer_deck) and the devices' densities at the balance copy's
    bias at every instant (device_noise), combined by equation (1) over the gain for a DC input."""
    ports, devices, _ = subckt(netlist_text, SLICER)
    t_ck0, vin, t_obs0 = slicer_timing(ctx, thr)
    # the injection instants run to SL_MARGIN past the timing run's observation (the injection
    # run's own is found in that run, and checked against the last instant below)
    instants, widths, cut = injection_instants(t_ck0, t_obs0)
    last = instants[-1] + widths[-1] / 2
    if instants[0] - widths[0] / 2 <= SL_SNAP:
        raise SpiceError("slicer noise: the first injection comes before the snapshot it starts from")
    snap = slicer_prefix(ctx, thr, vin)
    text, tags = slicer_deck(ctx, thr, vin, instants, widths, last + 5e-12, "slicer_isf", snap=snap)
    ctx.run(text, "slicer_isf")
    names = ["v(cke)"] + [f"v(xs{t}.{n})" for t in ["bal", "p", "m"] + tags for n in ("ap", "an")]
    names += [f"v(xsbal.{n})" for n in BIAS_NODES] + ["v(ipbal)", "v(inbal)"]
    w = ctx.waves("slicer_isf", names)
    w["time"] = w["time"] + SL_SNAP
    t = w["time"]
    gain, isf, t_ck, t_obs = slicer_figures(t, w, tags, instants, ctx.vdd)
    covered(instants, widths, t_obs, cut)
    # noise after the observation does not reach it
    keep = instants < t_obs
    instants, widths = instants[keep], widths[keep]
    isf = {n: h[keep] for n, h in isf.items()}
    # the balance copy's terminal voltages at each instant: ports by the copy's nets
    if len(ports) != 11:
        raise SpiceError(f"slicer noise: {SLICER} has ports {ports}, not inp inn ck_b trim3..trim0 q q_b vdd vss")
    outer = dict(zip([p.lower() for p in ports], ["ipbal", "inbal", "cke", *SL_TRIM_NETS, "qbal", "qbbal", "vdd", "0"]))
    wave = {n: np.interp(instants, t, w[f"v(xsbal.{n})"]) for n in BIAS_NODES}
    wave["ipbal"], wave["inbal"] = np.interp(instants, t, w["v(ipbal)"]), np.interp(instants, t, w["v(inbal)"])
    wave["cke"] = np.interp(instants, t, w["v(cke)"])
    wave["vdd"], wave["0"] = np.full(len(instants), ctx.vdd), np.zeros(len(instants))

    def volts(node):
        key = outer.get(node.lower(), node.lower())
        if key not in wave:
            raise SpiceError(f"slicer noise: node {node} of a noisy device is not recorded")
        return wave[key]

    noisy = noisy_devices(devices)
    points = []
    for dev in noisy:
        vd, vg, vs, vb = (volts(dev[x]) for x in ("d", "g", "s", "b"))
        points.append([(dev["model"], dev["nfin"], vd[j], vg[j], vs[j], vb[j]) for j in range(len(instants))])
    dens = device_noise(ctx, points, "slicer_devnoise")
    h = np.array([node_isf(dev["d"], isf) - node_isf(dev["s"], isf) for dev in noisy])
    parts = {dev["name"].lower(): variance(h[i:i + 1], dens[i:i + 1], widths) / gain ** 2 for i, dev in enumerate(noisy)}
    sigma = slicer_sigma(netlist_text, parts)
    return {"sigma": sigma, "parts": parts, "gain": gain, "t_ck": t_ck, "t_obs": t_obs, "trip": vin - thr, "instants": instants,
            "widths": widths, "isf": isf, "density": dens, "devices": [d["name"] for d in noisy]}


def slicer_noises(ctx, thresholds):
    """slicer_noise() at each threshold (the input pair's bias, and so its noise, depends on the
    input's level): [result at each threshold], each run in its own folder."""
    text = ctx.netlist.read_text()
    out = []
    for k, thr in enumerate(thresholds):
        sub = ctx.sub(f"thr{k}")
        out.append(slicer_noise(sub, text, thr))
        for name, seconds in sub.cpu.items():
            ctx.cpu[f"{name}_{k}"] = seconds
    return out


# ---------------------------------------------------------------- the strobe path

# The path from the strobe's pads to the slicers' clocks: strobe_rx, the delay line's 18 stages
# (delay_cell4 and delay_cell, each at its select bit), ck8buf and rx_ckbuf. Each kind of stage
# is a device under test (DUT) driven at its input by the waveform that the model's strobe run
# gives there (a copy of it: the stage's own input edge), loaded by the stage after it, and its
# ISF is the shift of the next stage's output crossing per coulomb injected at each of the DUT's
# nodes that cross, at instants about that node's own crossing, for the input's rising and its
# falling edge. A time shift passes unchanged through the stages after it, so the path's jitter
# is the sum of the stages' variances (equation (1) each), stage by stage at the delay code.
JT_Q = 10e-18                  # each pulse's charge (C): some 5 mV on a node of 2 fF
JT_STEP = 0.75e-12             # the transient's largest step (and the pulses' lattice)
# the injection runs end this long after the reference copies' last observed crossing (they ran
# to the copies' whole input, 60 ps past its last crossing: 45 ps beyond the line's and clock
# buffers' last observed crossing, 59 ps beyond the receiver's, at tt); an injection moves a
# crossing by femtoseconds, far less than this margin. (Six steps, 4.5 ps, put the run's end
# among the last pulses' corners: a corner within minbreak of it was merged with it, and at ff
# the receiver's run stepped past its end and stopped, "timestep too small", docs/model.md)
JT_TAIL = 15e-12
# the instants about each node's crossing, 3 ps (4 steps) apart: a design run at ss with 1.5 ps
# from -9 to +9 ps (the receiver -15 to +9) left at either end 12 % of a DUT's largest ISF at
# select 0, 62 % at select 1, 77 % in the clock buffers and all of it in the receiver (whose
# coupled, self-biased nodes remember an edge's charge): a longer span costs in proportion, and
# the figure is short by what lies beyond it (docs/model.md)
JT_GRID = tuple(-9e-12 + 3e-12 * k for k in range(7))
RX_GRID = tuple(-15e-12 + 3e-12 * k for k in range(9))
# the stage whose input waveform drives the line's DUT (delay_cell4, 15 of the 18 stages); the
# three unit stages (delay_cell, code bits 0 and 1) are taken as delay_cell4 stages, a little
# pessimistic: in that design run delay_cell gave 79 and 77 fs at select 0 (delay_cell4 80, 78)
# and 104 and 103 fs at select 1 (delay_cell4 159, 167)
LINE_STAGE = {"delay_cell4": 1}


def _windows(t, v, vdd, start, stop, before=20e-12):
    """(t_a, t_b): a copy's window on a waveform from the strobe run: from `before` ahead of its
    first crossing after start to 60 ps after its second one, which must come before stop."""
    xs, _ = _crossings(t, v, vdd / 2)
    xs = xs[xs >= start]
    if len(xs) < 2 or xs[1] + 60e-12 > stop:
        raise SpiceError("strobe jitter: fewer than two crossings in the window of the strobe run")
    return xs[0] - before, xs[1] + 60e-12


def _crossings(t, y, level):
    a, b = y[:-1] - level, y[1:] - level
    idx = np.nonzero(((a < 0) & (b >= 0)) | ((a > 0) & (b <= 0)))[0]
    times = t[idx] + (t[idx + 1] - t[idx]) * a[idx] / (a[idx] - b[idx])
    return times, b[idx] >= 0


def _pwl(t, v, t_a, t_b, start_value=None):
    """A PWL copy of v over [t_a, t_b], shifted to start at 2 ps (its value at 0 start_value, or
    its first), every strobe-run point kept."""
    # resampled every JT_STEP from 2 ps (the run's breakpoints then fall on the steps that the
    # largest step makes anyway, whatever the copy)
    tt = 2e-12 + JT_STEP * np.arange(int((t_b - t_a) / JT_STEP) + 1)
    vv = np.interp(tt - 2e-12 + t_a, t, v)
    first = vv[0] if start_value is None else start_value
    pts = [f"0 {first:.6f}", f"1e-12 {first:.6f}"] + [f"{a:.5e} {b:.6f}" for a, b in zip(tt, vv)]
    return "pwl(" + " ".join(pts) + ")", t_b - t_a + 2e-12


def _load(tag):
    """A DUT's load: the next stage's first two inverters as delay_cell and delay_cell4 have them
    (pmos_slvt and nmos_lvt of 4 fins, with the cell's wire), the crossing observed at the
    second (lo): the next stage's select devices and its third inverter are left out (they load
    its inner nodes, not this stage's output)."""
    return [f"nlp1{tag} la{tag} o{tag} vdd vdd pmos_slvt nfin=4 l=21n", f"nln1{tag} la{tag} o{tag} 0 0 nmos_lvt nfin=4 l=21n",
            f"nlp2{tag} lo{tag} la{tag} vdd vdd pmos_slvt nfin=4 l=21n", f"nln2{tag} lo{tag} la{tag} 0 0 nmos_lvt nfin=4 l=21n",
            f"cwla{tag} la{tag} 0 {{cwire*cscale}}", f"cwlo{tag} lo{tag} 0 {{cwire*cscale}}"]


def _duts(waves, vdd, c_slicer, switch, end, period=125e-12):
    """The DUTs: {name: dict(lines(tag) -> deck lines, inputs, inject [(instance, subckt, node)],
    observe [net], grid, length)}; each copy's nets end with its tag."""
    t = waves["time"]
    duts = {}
    nodes = ["xdqs.rx"] + [f"xdqs.xdl.n{k}" for k in range(1, 18)] + ["xdqs.dl"]
    for cell, stage in LINE_STAGE.items():
        for sel in (0, 1):
            src = waves[f"v({nodes[stage]})"]
            lo, hi = (switch - 2.6 * period, switch) if sel == 0 else (end - 2.6 * period, end)
            t_a, t_b = _windows(t, src, vdd, lo, hi)
            pwl, length = _pwl(t, src, t_a, t_b)

            def lines(tag, pwl=pwl, cell=cell, sel=sel):
                return [f"vi{tag} i{tag} 0 {pwl}", f"xd{tag} i{tag} o{tag} s{tag} vdd 0 {cell}",
                        f"r_s{tag} s{tag} {'vdd' if sel else '0'} 1k", f"cwo{tag} o{tag} 0 {{cwire*cscale}}",
                        *_load(tag)]
            duts[f"{cell}_{sel}"] = {"lines": lines, "inject": [("xd", cell)], "ports": {"xd": ["i", "o", "s"]},
                                     "observe": ["lo"], "grid": JT_GRID, "length": length, "input": "i",
                                     "stiff": {"i", "s"}}
    # the receiver on the pads' waveforms, loaded by the line's first stage at code 0
    p, n = waves["v(prp)"], waves["v(prn)"]
    # a half period more at the start: the receiver's keeper pair takes its state from that edge
    t_a, t_b = _windows(t, waves[f"v({nodes[0]})"], vdd, switch - 2.2 * period, switch, before=80e-12)
    pwl_p, length = _pwl(t, p, t_a, t_b, float(np.mean(p[(t > t_a) & (t < t_a + period)])))
    pwl_n, _ = _pwl(t, n, t_a, t_b, float(np.mean(n[(t > t_a) & (t < t_a + period)])))

    def rx_lines(tag):
        return [f"vip{tag} ip{tag} 0 {pwl_p}", f"vin{tag} in{tag} 0 {pwl_n}",
                f"xd{tag} ip{tag} in{tag} o{tag} ob{tag} vdd 0 strobe_rx", f"cwo{tag} o{tag} 0 {{cwire*cscale}}",
                f"cwob{tag} ob{tag} 0 {{cwire*cscale}}", f".ic v(xd{tag}.cp)=0 v(xd{tag}.cn)={{vdd}}",
                *_load(tag)]
    duts["strobe_rx"] = {"lines": rx_lines, "inject": [("xd", "strobe_rx")], "ports": {"xd": ["ip", "in", "o", "ob"]},
                         "observe": ["lo"], "grid": RX_GRID, "length": length, "input": "o", "skip": {"ob"},
                         "stiff": {"ip", "in"}}
    # the slicers' clock buffers on the line's output, each clock loaded by two slicers' clock input
    src = waves[f"v({nodes[-1]})"]
    t_a, t_b = _windows(t, src, vdd, switch - 2.6 * period, switch)
    pwl, length = _pwl(t, src, t_a, t_b)

    def buf_lines(tag):
        return [f"vi{tag} i{tag} 0 {pwl}", f"xd{tag} i{tag} k{tag} kb{tag} vdd 0 ck8buf",
                f"cwk{tag} k{tag} 0 {{cwire*cscale}}", f"cwkb{tag} kb{tag} 0 {{cwire*cscale}}",
                f"xc{tag} k{tag} kb{tag} 0 ke{tag} ko{tag} kd{tag} kr{tag} kt{tag} ki{tag} vdd 0 rx_ckbuf",
                f"cle{tag} ke{tag} 0 {2 * c_slicer:.4e}", f"clo{tag} ko{tag} 0 {2 * c_slicer:.4e}",
                f"cwke{tag} ke{tag} 0 {{cwire*cscale}}", f"cwko{tag} ko{tag} 0 {{cwire*cscale}}"] + \
            [f"cld{n}{tag} {n}{tag} 0 {{5f*cscale}}" for n in ("kd", "kr", "ki")]
    duts["clock"] = {"lines": buf_lines, "inject": [("xd", "ck8buf"), ("xc", "rx_ckbuf")],
                     "ports": {"xd": ["i", "k", "kb"], "xc": ["k", "kb", "0", "ke", "ko", "kd", "kr", "kt", "ki"]},
                     "observe": ["ke", "ko"], "grid": JT_GRID, "length": length, "input": "i", "stiff": {"i"},
                     "only": {"xc": {"cke_b", "cko_b"}}}
    return duts


def slicer_clock_cap(ctx):
    """The slicer's clock input capacitance (F): Im(Y) / omega at 1 GHz at its ck_b pin, the mean
    of the reset (ck_b high) and evaluating (ck_b low) states, its inputs at the pad's middle
    level. It stands for the slicers on each clock output in the clock buffers' DUT."""
    lines = ["* the slicer's clock input capacitance (model/noise.py)", *ctx.includes(), "vvdd vdd 0 {vdd}",
             f"vi i 0 {ctx.vddq / 4:.5f}", "vck ck 0 dc {vdd} ac 1", f"xs i i ck {SL_TRIM} q qb vdd 0 strongarm",
             ".control", "ac lin 1 1e9 1e9", "let c1 = -imag(i(vck)) / (2 * pi * 1e9)", "echo \"CIN 1 $&c1\"",
             "alter vck dc = 0", "ac lin 1 1e9 1e9", "let c0 = -imag(i(vck)) / (2 * pi * 1e9)", "echo \"CIN 0 $&c0\"",
             ".endc", ".end"]
    log = ctx.run("\n".join(lines) + "\n", "slicer_cin")
    found = dict(re.findall(r"^CIN ([01]) (\S+)\s*$", log, re.M))
    try:
        c = [float(found[k]) for k in ("0", "1")]
    except (KeyError, ValueError):
        raise SpiceError("strobe jitter: the slicer's clock input capacitance is missing or garbled")
    if not all(0 < x < 1e-13 for x in c):
        raise SpiceError(f"strobe jitter: the slicer's clock input capacitance {c} is out of range")
    return float(np.mean(c))


def _inject_nodes(dut, cells):
    """The sites at which charge is injected: ("net", net) for a port's net, (instance, node) for
    an inner node; the drain and source nodes of the DUT's FinFETs, less the supplies, the nets
    driven stiffly by the copy's sources, the nets it skips, and (where given) only those listed."""
    out = []
    for inst, cell in dut["inject"]:
        ports, devices, _ = cells[cell]
        low = [p.lower() for p in ports]
        only = dut.get("only", {}).get(inst)
        for dev in devices:
            for side in ("d", "s"):
                node = dev[side].lower()
                if node in ("vdd", "vss", "0", "gnd") or (only is not None and node not in only):
                    continue
                if node in low:
                    net = dut["ports"][inst][low.index(node)]
                    if net in dut["stiff"] or net in dut.get("skip", ()) or net == "0":
                        continue
                    site = ("net", net)
                else:
                    site = (inst, node)
                if site not in out:
                    out.append(site)
    return out


def _net(dut, inst, cell_ports, node, tag):
    """The copy's name of a DUT instance's node: its port's net, or the instance's inner node."""
    low = [p.lower() for p in cell_ports]
    node = node.lower()
    if node in ("vdd",):
        return "vdd"
    if node in ("vss", "0", "gnd"):
        return "0"
    if node in low:
        net = dut["ports"][inst][low.index(node)]
        return net if net == "0" else f"{net}{tag}"
    return f"{inst}{tag}.{node}"


def _site(site, tag):
    kind, node = site
    return f"{node}{tag}" if kind == "net" else f"{kind}{tag}.{node}"


def on_lattice(at):
    """The centre of the pulse lattice_pulse() gives for an instant: the instant moved to the
    nearest lattice point of JT_STEP."""
    return round(at / JT_STEP) * JT_STEP


def lattice_pulse(name, plus, minus, at, charge):
    """A current pulse of the given charge whose corners lie on the lattice of JT_STEP: a
    triangle of one step each way about on_lattice(at) (its charge is its height x 1 step)."""
    c = on_lattice(at)
    amp = charge / JT_STEP
    pts = [(c - JT_STEP, 0.0), (c, amp), (c + JT_STEP, 0.0)]
    return f"i{name} {plus} {minus} pwl(0 0 " + " ".join(f"{a:.5e} {b:.4e}" for a, b in pts) + ")"


def _retag(node, tag, new):
    """A node of copy `tag` (a net ending with the tag, or a node inside an instance whose name
    ends with it) with the tag replaced, or None where the node is not the copy's."""
    if node.endswith(tag):
        return node[:-len(tag)] + new
    head, dot, rest = node.partition(tag + ".")
    return f"{head}{new}.{rest}" if dot else None


def copy_nodesets(op, plan, duts, held=()):
    """The .nodeset lines that start the injection run's operating point from the reference
    run's (op {node: volts}, its first point): at t = 0 every injection copy is its DUT's
    reference copy (its pulses at zero), so each copy's nodes take the reference copy's values;
    nodes inside devices (names with '#') and the nodes in `held` (given an .ic) are left out.
    A DUT whose reference copy is not in op fails."""
    targets = {d: [f"{d}r"] for d in duts}
    for m, (dname, *_rest) in enumerate(plan):
        targets[dname].append(f"{dname}i{m}")
    lines = []
    for dname, tags in targets.items():
        ref = f"{dname}r"
        mine = [(n, v) for n, v in op.items() if "#" not in n and _retag(n, ref, ref) is not None]
        if not mine:
            raise SpiceError(f"strobe jitter: the reference run's operating point holds no node of {dname}")
        for tag in tags:
            for n, v in mine:
                target = _retag(n, ref, tag)
                if target not in held:
                    lines.append(f".nodeset v({target})={v:.7g}")
    return lines


def jitter_deck(ctx, duts, cells, plan, name, stop=None, op=None):
    """Every DUT's reference copy (tag NAMEr) and, for each entry of plan [(dut, site, k, [instants])],
    a copy with JT_Q injected at that site at each instant (pulses of width 1.5 ps), run to
    `stop` (where not given, 5 ps past the longest copy's input). op: the reference run's
    operating point {node: volts}, which every copy's nodes are set to (copy_nodesets): found
    afresh, the line run's operating point took dynamic gmin stepping and, at ss, true gmin and
    source stepping after it, 13, 67 and 31 s of that run at tt, ss and ff; the reference run's whole
    waveforms are written then (NAME.raw: its first point is its operating point)."""
    lines = [f"* strobe path jitter: charge-injection ISF (model/noise.py, {name})", *ctx.includes(),
             "vvdd vdd 0 {vdd}"]
    probes = []
    for dname, dut in duts.items():
        tag = f"{dname}r"
        lines += dut["lines"](tag)
        probes += [f"v({o}{tag})" for o in dut["observe"]] + [f"v({dut['input']}{tag})"]
        for inst, cell in dut["inject"]:
            ports, devices, _ = cells[cell]
            seen = set()
            for dev in devices:
                for side in ("d", "g", "s", "b"):
                    net = _net(dut, inst, ports, dev[side], tag)
                    if net not in ("vdd", "0") and net not in seen:
                        seen.add(net)
                        probes.append(f"v({net})")
    for m, (dname, site, k, instants) in enumerate(plan):
        dut = duts[dname]
        tag = f"{dname}i{m}"
        lines += dut["lines"](tag)
        probes += [f"v({o}{tag})" for o in dut["observe"]]
        for j, at in enumerate(instants):
            lines.append(lattice_pulse(f"j{tag}_{j}", "0", _site(site, tag), at, JT_Q))
    if stop is None:
        stop = max(d["length"] for d in duts.values()) + 5e-12
    if op is not None:
        held = {x for l in lines if l.startswith(".ic ") for x in re.findall(r"v\(([^)]+)\)", l)}
        lines += copy_nodesets(op, plan, duts, held)
    lines += [f".options minbreak={JT_STEP / 4:.3g}", f".tran {JT_STEP / 2:.3g} {stop:.4e} 0 {JT_STEP:.3g}",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.waves.txt " + " ".join(dict.fromkeys(probes))]
    lines += ["set filetype=ascii", f"write {name}.raw"] if not plan else []
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", list(dict.fromkeys(probes))


def _events(t, y, vdd):
    return _crossings(t, y, vdd / 2)


def _group_isf(ctx, duts, cells, name):
    """The reference run and the injection run of a group of DUTs (one deck each): (the reference
    run's waveforms, {(dut, site, event key): (ISF at each grid instant, the instants)}), an
    event key being its time in fs."""
    vdd = ctx.vdd
    deck0, probes0 = jitter_deck(ctx, duts, cells, [], f"{name}_ref")
    ctx.run(deck0, f"{name}_ref")
    w0 = ctx.waves(f"{name}_ref", probes0)
    t0 = w0["time"]
    plan, assign = [], []
    for dname, dut in duts.items():
        tag = f"{dname}r"
        events = []
        for o in dut["observe"]:
            x, rising = _events(t0, w0[f"v({o}{tag})"], vdd)
            for e, r in zip(x, rising):
                if o in ("ke", "ko") and r:
                    continue                      # the slicers evaluate at their clock's fall
                events.append((o, e))
        if not events:
            raise SpiceError(f"strobe jitter: {dname}'s output does not switch")
        per_site = []
        for site in _inject_nodes(dut, cells):
            x, _ = _events(t0, w0[f"v({_site(site, tag)})"], vdd)
            # each event's own crossing of this node: the latest one before it (within 60 ps)
            mine = []
            for o, e in events:
                before = x[(x < e) & (x > e - 60e-12)]
                if len(before):
                    mine.append((o, e, float(before[-1])))
            per_site.append((site, mine))
        # an event for which any site's first instant would come before the copy's start (the
        # copy settling into its first state) is left out at every site
        early = {e for _, mine in per_site for _, e, c in mine if c + dut["grid"][0] - 2 * JT_STEP < 2e-12}
        for site, mine in per_site:
            mine = [m for m in mine if m[1] not in early]
            if mine:
                for k, tau in enumerate(dut["grid"]):
                    plan.append((dname, site, k, [c + tau for _, _, c in mine]))
                    assign.append(mine)
    # the injection run ends JT_TAIL after the reference copies' last observed crossing: a
    # crossing's shift is read at the crossing, and nothing after it reaches it
    last = max(float(np.max(_events(t0, w0[f"v({o}{dname}r)"], vdd)[0], initial=0.0))
               for dname, dut in duts.items() for o in dut["observe"])
    op = read_snapshot(ctx.folder / f"{name}_ref.raw", 0)
    deck1, probes1 = jitter_deck(ctx, duts, cells, plan, f"{name}_isf",
                                 min(last + JT_TAIL, max(d["length"] for d in duts.values()) + 5e-12), op)
    ctx.run(deck1, f"{name}_isf")
    w = ctx.waves(f"{name}_isf", probes1)
    t = w["time"]
    ref = {(dname, o): _events(t, w[f"v({o}{dname}r)"], vdd) for dname, dut in duts.items() for o in dut["observe"]}
    isf = {}
    for m, ((dname, site, k, _), mine) in enumerate(zip(plan, assign)):
        for o, e, c in mine:
            rx, rr = ref[dname, o]
            x, r = _events(t, w[f"v({o}{dname}i{m})"], vdd)
            if len(x) != len(rx) or np.any(r != rr):
                raise SpiceError(f"strobe jitter: an injection in {dname} at {site} changed its output's edges")
            i = int(np.argmin(np.abs(rx - e)))
            n = len(duts[dname]["grid"])
            h, inst = isf.setdefault((dname, site, round(e * 1e15)), (np.zeros(n), np.zeros(n)))
            h[k] = (x[i] - rx[i]) / JT_Q
            inst[k] = on_lattice(c + duts[dname]["grid"][k])
    return w0, isf


def strobe_jitter(ctx, strobe_waves, switch, end):
    """The variance of each DUT's output edges from its own devices: {dut: [(observed net, event
    time, input rising, variance s^2)]}, each event one crossing of an observed net (for the clock
    buffers, the falls of the even (ke) and odd (ko) slicers' clocks), and "_ends": for each DUT
    the largest ISF left at either end of a site's instants, against the DUT's largest. The
    receiver runs in decks of its own (its copies start a half period earlier)."""
    vdd = ctx.vdd
    if "time" not in strobe_waves:
        raise SpiceError("strobe jitter: the strobe path has not restarted (its receiver's output does not toggle): "
                         "no waveforms of the path")
    text = ctx.netlist.read_text()
    cells = {c: subckt(text, c) for c in ("delay_cell4", "delay_cell", "strobe_rx", "ck8buf", "rx_ckbuf")}
    duts = _duts(strobe_waves, vdd, slicer_clock_cap(ctx), switch, end)
    groups = {"jitter_rx": {"strobe_rx": duts["strobe_rx"]},
              "jitter_line": {k: v for k, v in duts.items() if k != "strobe_rx"}}
    ref, isf = {}, {}
    for name, group in groups.items():
        w0, found = _group_isf(ctx, group, cells, name)
        isf.update(found)
        for dname in group:
            ref[dname] = w0
    ends = {}
    for (dname, site, ek), (h, _) in isf.items():
        top = max(abs(v) for (d, _, _), (hh, _) in isf.items() if d == dname for v in hh) or 1.0
        ends[dname] = max(ends.get(dname, 0.0), abs(h[0]) / top, abs(h[-1]) / top)
    # the devices' densities at their bias at each instant, and each event's variance
    rows, meta = [], []
    for dname, dut in duts.items():
        tag = f"{dname}r"
        w0 = ref[dname]
        t0 = w0["time"]
        sites = {s for (d, s, _) in isf if d == dname}
        event_keys = sorted({ek for (d, _, ek) in isf if d == dname})
        for inst_name, cell in dut["inject"]:
            ports, devices, _ = cells[cell]
            for dev in devices:
                ends_dev = [next((st for st in sites if _site(st, tag) == _net(dut, inst_name, ports, dev[side], tag)), None)
                            for side in ("d", "s")]
                if ends_dev == [None, None]:
                    continue
                for ek in event_keys:
                    grid_site = next((st for st in ends_dev if st is not None and (dname, st, ek) in isf), None)
                    if grid_site is None:
                        continue
                    times = isf[dname, grid_site, ek][1]
                    hh = np.zeros(len(times))
                    for sign, st in zip((1.0, -1.0), ends_dev):
                        if st is not None and (dname, st, ek) in isf:
                            h_s, t_s = isf[dname, st, ek]
                            hh += sign * np.interp(times, t_s, h_s, left=0.0, right=0.0)

                    def volts(side):
                        net = _net(dut, inst_name, ports, dev[side], tag)
                        if net in ("vdd", "0"):
                            return np.full(len(times), vdd if net == "vdd" else 0.0)
                        return np.interp(times, t0, w0[f"v({net})"])
                    v = [volts(x) for x in ("d", "g", "s", "b")]
                    rows.append([(dev["model"], dev["nfin"], *(x[j] for x in v)) for j in range(len(times))])
                    meta.append((dname, ek, hh))
    dens = device_noise(ctx, rows, "jitter_devnoise")
    out = {}
    for (dname, ek, hh), s in zip(meta, dens):
        out.setdefault(dname, {}).setdefault(ek, 0.0)
        grid = duts[dname]["grid"]
        out[dname][ek] += variance(np.asarray(hh)[None, :], np.asarray(s)[None, :], grid[1] - grid[0])
    result = {}
    for dname, dut in duts.items():
        w0 = ref[dname]
        t0 = w0["time"]
        xi, ri = _events(t0, w0[f"v({dut['input']}{dname}r)"], vdd)
        evs = []
        for o in dut["observe"]:
            x, r = _events(t0, w0[f"v({o}{dname}r)"], vdd)
            for e in x:
                ek = round(e * 1e15)
                if ek not in out.get(dname, {}):
                    continue
                before = ri[xi < e]
                if not len(before):
                    raise SpiceError(f"strobe jitter: {dname}'s output edge has no input edge before it")
                evs.append((o, float(e), bool(before[-1]), out[dname][ek]))
        result[dname] = evs
    result["_ends"] = ends
    return result


def path_jitter(events, stage_bits, code, extra_var=0.0):
    """The strobe path's random jitter (s rms) at a delay code, for the even and the odd slicers'
    clock: their clock buffers' event (the fall of ke, of ko), the direction of the line's output
    before it (the line does not invert: the receiver's output and every even stage's input go
    the same way), the receiver's event of that direction, each stage i of the line its own
    DUT's event (delay_cell for code bits 0 and 1 where it was measured, delay_cell4 otherwise, at
    the stage's select bit) of the direction its input has (opposite at odd i), and extra_var (the pads' and
    the coupling's) added. Returns (even, odd)."""
    def var(dut, rising=None, observe=None):
        found = [v for o, _, r, v in events[dut] if (rising is None or r == rising) and (observe is None or o == observe)]
        if not found:
            raise SpiceError(f"strobe jitter: no {'rising' if rising else 'falling'} edge measured in {dut}")
        return float(np.mean(found))

    out = []
    for clock in ("ke", "ko"):
        ev = [(o, r) for o, _, r, _ in events["clock"] if o == clock]
        if not ev:
            raise SpiceError(f"strobe jitter: the clock buffers' {clock} does not fall")
        up = ev[0][1]                                   # the line's output (and input) direction
        total = var("clock", observe=clock) + var("strobe_rx", rising=up) + extra_var
        for i, bit in enumerate(stage_bits):
            sel = (int(code) >> bit) & 1
            cell = "delay_cell" if bit in (0, 1) and f"delay_cell_{sel}" in events else "delay_cell4"
            total += var(f"{cell}_{sel}", rising=(up if i % 2 == 0 else not up))
        out.append(float(np.sqrt(total)))
    return tuple(out)


def coupling_cap(netlist_text, params):
    """The strobe receiver's input coupling capacitance (F): its capacitor from in_p (C1)."""
    inside = False
    for raw in netlist_text.splitlines():
        line = raw.strip()
        low = line.lower()
        if low.startswith(".subckt strobe_rx"):
            inside = True
        elif inside and low.startswith(".ends"):
            break
        elif inside and low.startswith("c"):
            words = line.split()
            if len(words) >= 4 and words[1].lower() == "in_p":
                return value(words[3], params)
    raise SpiceError("strobe jitter: the receiver's coupling capacitor from in_p is not in the netlist")


def strobe_extra_variance(ctx, sigma_pad, slope):
    """The strobe path's jitter that the ISF runs leave out (s^2), each over the received strobe's
    differential slope at its crossing: the pads' noise (each of the two pads as the DQ pad's,
    the same 50 ohm line, 50 ohm termination and 200 fF: sqrt(2) sigma_pad) and the receiver's
    coupled inputs (each the kT/C of its coupling capacitor, the full noise of that node: a bound
    on its own resistor's and the self-bias loop's share)."""
    if not slope > 0:
        raise SpiceError("strobe jitter: the received strobe's slope is not positive")
    params, temp = header_params(ctx.header.read_text())
    c = coupling_cap(ctx.netlist.read_text(), params)
    kt = K_B * (temp + 273.15)
    return (2 * sigma_pad ** 2 + 2 * kt / c) / slope ** 2
