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
import re

import numpy as np

from icdqlink.spice import SpiceError

K_B = 1.380649e-23
NOISE_HZ = 2e10           # the frequency at which each device's density is read (thermal, above the flicker corner)
_DEVICE = re.compile(r"^\s*(n\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\w+)\s+(.*)$", re.I)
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
    vg, vs, vb) of device k at instant j (every device the same number of instants). One copy of
    each device, its drain held through a noiseless 1 ohm, whose voltage noise is the drain
    current's (the device's output resistance is far above 1 ohm); its four sources altered to
    each instant's bias in turn. The density is echoed as `SID k j value`."""
    n_j = len(points[0])
    if any(len(p) != n_j for p in points) or not n_j:
        raise SpiceError("noise: every device needs the same instants")
    lines = ["* the devices' noise at their instantaneous bias (model/noise.py); no KLU", *ctx.includes()]
    for k, row in enumerate(points):
        model, nfin, vd, vg, vs, vb = row[0]
        lines += [f"vd{k} sd{k} 0 dc {vd:.6f}", f"rd{k} sd{k} d{k} 1 noisy=0", f"vg{k} g{k} 0 dc {vg:.6f} ac 1",
                  f"vs{k} s{k} 0 dc {vs:.6f}", f"vb{k} b{k} 0 dc {vb:.6f}",
                  f"n{k} d{k} g{k} s{k} b{k} {model} nfin={nfin:g} l=21n"]
    lines += [".control"]
    plot = 0
    for j in range(n_j):
        for k, row in enumerate(points):
            _, _, vd, vg, vs, vb = row[j]
            lines += [f"alter vd{k} dc = {vd:.6f}", f"alter vg{k} dc = {vg:.6f}", f"alter vs{k} dc = {vs:.6f}",
                      f"alter vb{k} dc = {vb:.6f}"]
        for k in range(len(points)):
            # each noise analysis makes two plots: its spectrum (odd) and its totals
            plot += 1
            lines += [f"noise v(d{k}) vg{k} lin 2 {NOISE_HZ / 2:.4e} {NOISE_HZ:.4e}", f"setplot noise{2 * plot - 1}",
                      "let sid = onoise_spectrum[1]^2", f"echo \"SID {k} {j} $&sid\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_noise(ctx, points, name="devnoise"):
    """The drain noise density (A^2/Hz, one-sided) of each device alone at its bias at each
    instant (points as device_deck() takes them): [k, j]."""
    if not points:
        return np.zeros((0, 0))
    log = ctx.run(device_deck(ctx, points), name)
    found = {}
    for k, j, v in re.findall(r"^SID (\d+) (\d+) (\S+)\s*$", log, re.M):
        try:
            found[int(k), int(j)] = float(v)
        except ValueError:
            raise SpiceError(f"noise: device {k}'s density is not a number: {v}")
    n_k, n_j = len(points), len(points[0])
    missing = [(k, j) for k in range(n_k) for j in range(n_j) if (k, j) not in found]
    if missing:
        raise SpiceError(f"noise: no density for devices and instants {missing[:5]}")
    s = np.array([[found[k, j] for j in range(n_j)] for k in range(n_k)])
    if not np.all(np.isfinite(s)) or np.any(s < 0):
        raise SpiceError("noise: a density that is negative or not finite")
    return s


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
# the injection instants against the clock's 50 % fall: in the reset before it (the resets' noise
# on an, which the release samples) every 3 ps, through the integration every 1.5 ps, after it
# every 3 ps up to the observation; each pulse spans its instant's share of the time
BIAS_NODES = ("tail", "x1", "x2", "an", "ap")     # the balance copy's nodes recorded for the devices' bias
SL_STEP = 0.5e-12             # the transient's largest step (the aperture run's)
SL_GRID = ((-15e-12, -9e-12, 3e-12), (-9e-12, 13.5e-12, 2.5e-12), (13.5e-12, 31.5e-12, 3e-12))
SL_STEP = 0.5e-12             # the transient's largest step (the aperture run's)


SL_FIRST = -20e-3              # the input against the threshold through the evaluation before the measured one (a clear 0)


def _slicer_copy(tag, clock, thr, vin):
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
            f"xs{tag} ip{tag} in{tag} {clock} q{tag} qb{tag} vdd 0 {SLICER}",
            f"cwq{tag} q{tag} 0 {{cwire*cscale}}", f"cwqb{tag} qb{tag} 0 {{cwire*cscale}}",
            # the output latch as a decision of 0 left it (at the operating point its NAND pair
            # is otherwise at its metastable point, and each copy falls its own way)
            f".ic v(q{tag})=0 v(qb{tag})={{vdd}}"]


SL_COMB = np.arange(-24e-3, 24.1e-3, 8e-3)   # the timing run's input levels about the threshold (V)
SL_LINEAR = 0.05               # the observation: the first instant at which a reference's |ap - an| reaches this x vdd


def slicer_deck(ctx, thr, vin, instants, widths, stop, name, comb=()):
    """One evaluation of the slicer from its reset state (the operating point with the clock in
    reset): the balance copy (inp at vin, its trip point, inn at the threshold), two references
    at vin +- SL_DELTA / 2, a copy at vin + c for each c of comb, and, for each node of
    SLICER_NODES and each instant, a copy at balance with SL_Q injected there. The clock:
    rx_ckbuf from a bench pair behind 50 ohm with 10 ps edges, its cke_b carrying the balance
    copy and one reference (two slicers, as in the receive half); every other copy's clock is a
    copy of that cke_b (a bench measurement's device, so that the buffer's load stays the receive
    half's)."""
    vdd = ctx.vdd
    lines = [f"* slicer noise: charge-injection ISF (model/noise.py, {name})", *ctx.includes(),
             "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}",
             f"vck8 s8 0 pulse(0 {vdd} {SL_EDGE - 5e-12:.4e} 10p 10p 52.5p 125p)",
             f"vck8b s8b 0 pulse({vdd} 0 {SL_EDGE - 5e-12:.4e} 10p 10p 52.5p 125p)", "r_ck2 ck2 0 1k",
             "rck8 s8 ck8 50", "rck8b s8b ck8b 50",
             "xck ck8 ck8b ck2 cke cko ckd ckr ckt ck2i vdd 0 rx_ckbuf"]
    for net in ("ck8", "ck8b", "cke", "cko", "ckd", "ckr", "ckt", "ck2i"):
        lines.append(f"cw_{net} {net} 0 {{cwire*cscale}}")
    lines += ["ecopy ckc 0 cke 0 1"]
    lines += _slicer_copy("bal", "cke", thr, vin)
    lines += _slicer_copy("p", "cke", thr, vin + SL_DELTA / 2)
    lines += _slicer_copy("m", "ckc", thr, vin - SL_DELTA / 2)
    tags = []
    for k, c in enumerate(comb):
        lines += _slicer_copy(f"c{k}", "ckc", thr, vin + c)
    for node in SLICER_NODES:
        for j, t in enumerate(instants):
            tag = f"{node}{j}"
            lines += _slicer_copy(tag, "ckc", thr, vin)
            lines.append(pulse(f"q{tag}", "0", f"xs{tag}.{node}", t, widths[j], SL_Q / widths[j]))
            tags.append(tag)
    probes = ["v(cke)"] + [f"v(xs{t}.ap) v(xs{t}.an)" for t in ["bal", "p", "m"] + [f"c{k}" for k in range(len(comb))] + tags]
    probes += [f"v(xsbal.{n})" for n in BIAS_NODES] + ["v(ipbal)", "v(inbal)"]
    lines += [f".options minbreak={SL_STEP / 4:.3g}", f".tran {SL_STEP / 2:.3g} {stop:.4e} 0 {SL_STEP:.3g}" + (" uic" if SL_UIC else ""),
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.waves.txt " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n", tags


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
    """A first run without injection: the clock's fall, the trip point (the input at which its
    decision changes, from the comb) and the observation instant at that input."""
    comb = thr + SL_COMB
    text, _ = slicer_deck(ctx, thr, thr, [], [], SL_EDGE + SL_EVAL * 125e-12 + 70e-12, "slicer_isf0", comb=SL_COMB)
    ctx.run(text, "slicer_isf0")
    names = ["v(cke)"] + [f"v(xsc{k}.{n})" for k in range(len(comb)) for n in ("ap", "an")]
    w = ctx.waves("slicer_isf0", names)
    t = w["time"]
    t_ck = _fall(t, w["v(cke)"], ctx.vdd / 2, SL_EDGE + (SL_EVAL - 0.25) * 125e-12)
    d = [w[f"v(xsc{k}.ap)"] - w[f"v(xsc{k}.an)"] for k in range(len(comb))]
    late = [float(np.interp(t_ck + 60e-12, t, x)) for x in d]
    ones = np.array(late) > 0
    k = int(np.argmax(ones[1:] != ones[:-1])) if np.any(ones[1:] != ones[:-1]) else 0
    t_lin = linear_instant(t, d[k:k + 2], t_ck, ctx.vdd)
    vin = trip_point(comb, late, [float(np.interp(t_lin, t, x)) for x in d])
    return t_ck, vin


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


def slicer_noise(ctx, netlist_text, thr):
    """The slicer's input-referred noise from its own devices (V rms) and its parts: a timing
    run, then the injection run (slicer_deck) and the devices' densities at the balance copy's
    bias at every instant (device_noise), combined by equation (1) over the gain for a DC input."""
    ports, devices, _ = subckt(netlist_text, SLICER)
    t_ck0, vin = slicer_timing(ctx, thr)
    # the injection instants run to the end of the grid (the observation is found in that run)
    instants, widths = slicer_instants(t_ck0, t_ck0 + SL_GRID[-1][1])
    text, tags = slicer_deck(ctx, thr, vin, instants, widths, t_ck0 + SL_GRID[-1][1] + 5e-12, "slicer_isf")
    ctx.run(text, "slicer_isf")
    names = ["v(cke)"] + [f"v(xs{t}.{n})" for t in ["bal", "p", "m"] + tags for n in ("ap", "an")]
    names += [f"v(xsbal.{n})" for n in BIAS_NODES] + ["v(ipbal)", "v(inbal)"]
    w = ctx.waves("slicer_isf", names)
    t = w["time"]
    gain, isf, t_ck, t_obs = slicer_figures(t, w, tags, instants, ctx.vdd)
    # noise after the observation does not reach it
    keep = instants < t_obs
    instants, widths = instants[keep], widths[keep]
    isf = {n: h[keep] for n, h in isf.items()}
    # the balance copy's terminal voltages at each instant: ports by the copy's nets
    if len(ports) != 7:
        raise SpiceError(f"slicer noise: {SLICER} has ports {ports}, not inp inn ck_b q q_b vdd vss")
    outer = dict(zip([p.lower() for p in ports], ["ipbal", "inbal", "cke", "qbal", "qbbal", "vdd", "0"]))
    wave = {n: np.interp(instants, t, w[f"v(xsbal.{n})"]) for n in BIAS_NODES}
    wave["ipbal"], wave["inbal"] = np.interp(instants, t, w["v(ipbal)"]), np.interp(instants, t, w["v(inbal)"])
    wave["cke"] = np.interp(instants, t, w["v(cke)"])
    wave["vdd"], wave["0"] = np.full(len(instants), ctx.vdd), np.zeros(len(instants))

    def volts(node):
        key = outer.get(node.lower(), node.lower())
        if key not in wave:
            raise SpiceError(f"slicer noise: node {node} of a noisy device is not recorded")
        return wave[key]

    weighed = lambda node: node.lower() in SLICER_NODES or node.lower() in MIRROR
    noisy = [d for d in devices if weighed(d["d"]) or weighed(d["s"])]
    points = []
    for dev in noisy:
        vd, vg, vs, vb = (volts(dev[x]) for x in ("d", "g", "s", "b"))
        points.append([(dev["model"], dev["nfin"], vd[j], vg[j], vs[j], vb[j]) for j in range(len(instants))])
    dens = device_noise(ctx, points, "slicer_devnoise")
    h = np.array([node_isf(dev["d"], isf) - node_isf(dev["s"], isf) for dev in noisy])
    parts = {dev["name"].lower(): variance(h[i:i + 1], dens[i:i + 1], widths) / gain ** 2 for i, dev in enumerate(noisy)}
    sigma = float(np.sqrt(sum(parts.values())))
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
