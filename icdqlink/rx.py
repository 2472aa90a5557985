"""Measurements of the receive half: the reference DAC's figures, slicer decisions read from a
waveform, the bisection of a slicer's trip point, and the choice of a DAC trim code.

Definitions are the specification's (section "How each row is measured", rows refdac and
slicer). Every function raises ValueError on an input that is missing, short, not finite or
otherwise garbled: a figure that can't be measured is never returned as a number.
"""
import math
import re

import numpy as np

from icdqlink import worst
from icdqlink.lanefig import HIGH_Q, LOW_Q


def _finite(values, what):
    a = np.asarray(values, dtype=float)
    if a.ndim != 1 or not np.all(np.isfinite(a)):
        raise ValueError(f"{what}: not a finite one-dimensional sequence")
    return a


def dac_figures(levels_v, vddq):
    """From the settled outputs V(0)..V(63) of a 6-bit DAC (volts, in code order) and the
    VDDQ of the run: step_min_mv and step_max_mv, the least and greatest V(k+1) - V(k);
    span_pct = 100 (V(63) - V(0)) / (VDDQ/2); bottom_mv = V(0)."""
    v = _finite(levels_v, "DAC levels")
    if len(v) != 64:
        raise ValueError(f"DAC levels: {len(v)} codes, a 6-bit DAC has 64")
    if not (isinstance(vddq, (int, float)) and math.isfinite(vddq) and vddq > 0):
        raise ValueError(f"vddq {vddq!r} is not a positive number")
    step_min, _ = worst.smallest_step(list(v))
    step_max, _ = worst.largest_step(list(v))
    return {"step_min_mv": 1e3 * step_min, "step_max_mv": 1e3 * step_max,
            "span_pct": 100.0 * (v[63] - v[0]) / (vddq / 2), "bottom_mv": 1e3 * v[0]}


def code_bits(code, width=6):
    """The bits of a code, most significant first: code_bits(5) = [0, 0, 0, 1, 0, 1]."""
    if not isinstance(code, (int, np.integer)) or not 0 <= code < 2 ** width:
        raise ValueError(f"code {code!r} is not a {width}-bit code")
    return [(int(code) >> k) & 1 for k in range(width - 1, -1, -1)]


def decisions(time, q, sample_times, vdd):
    """The slicer's decisions: q read at each sample time, 1 above 0.8 vdd, 0 below 0.2 vdd.
    A sample between (an unresolved or garbled output), a sample time outside the waveform,
    or a waveform that is not increasing in time raises ValueError."""
    t = _finite(time, "time")
    y = _finite(q, "q")
    if len(t) != len(y) or len(t) < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("waveform: time and q differ in length or time does not increase")
    out = []
    for ts in sample_times:
        if not t[0] <= ts <= t[-1]:
            raise ValueError(f"sample time {ts:g} s is outside the waveform")
        v = float(np.interp(ts, t, y))
        if v > 0.8 * vdd:
            out.append(1)
        elif v < 0.2 * vdd:
            out.append(0)
        else:
            raise ValueError(f"q = {v:.3f} V at {ts:g} s is neither 0 nor 1")
    return out


def agreed(bits):
    """The one decision that every sampled cycle gave; cycles that disagree raise ValueError."""
    bits = list(bits)
    if not bits:
        raise ValueError("no decisions")
    if any(b not in (0, 1) for b in bits) or len(set(bits)) != 1:
        raise ValueError(f"decisions disagree from cycle to cycle: {bits}")
    return bits[0]


def bisect_trips(decide, lows, highs, tol):
    """Trip points of several slicers at once, by bisection of each one's input.

    decide(inputs) returns one decision per slicer (1: the slicer saw its input above its
    threshold). lows and highs bracket each trip point: each slicer must decide 0 at its low
    end and 1 at its high end, else ValueError. Halves each bracket until it is at most tol
    wide, and returns the brackets' midpoints (so each is within tol/2 of the decision edge)."""
    lo = _finite(lows, "low ends").copy()
    hi = _finite(highs, "high ends").copy()
    if len(lo) != len(hi) or not len(lo) or np.any(hi <= lo) or not tol > 0:
        raise ValueError("brackets: unequal counts, an empty set, a high end not above its low end, or tol <= 0")
    at_lo, at_hi = decide(list(lo)), decide(list(hi))
    if list(at_lo) != [0] * len(lo) or list(at_hi) != [1] * len(hi):
        raise ValueError(f"a trip point is outside its bracket: decisions {list(at_lo)} at the low ends, "
                         f"{list(at_hi)} at the high ends")
    steps = int(math.ceil(math.log2(float(np.max(hi - lo)) / tol))) if np.max(hi - lo) > tol else 0
    for _ in range(steps):
        mid = (lo + hi) / 2
        got = decide(list(mid))
        if len(got) != len(mid) or any(b not in (0, 1) for b in got):
            raise ValueError(f"decide returned {got!r} for {len(mid)} slicers")
        for k, b in enumerate(got):
            if b:
                hi[k] = mid[k]
            else:
                lo[k] = mid[k]
    return list((lo + hi) / 2)


def trim_code(trip_v, code, dac_levels_v, target_v):
    """The code whose predicted trip point is nearest the target, from one trip point measured at
    `code`: the slicer's offset trip_v - V(code) is taken as fixed, so the trip at code k is
    V(k) + offset. dac_levels_v holds the DAC's 64 settled levels. Returns (code, predicted trip)."""
    v = _finite(dac_levels_v, "DAC levels")
    if len(v) != 64 or not 0 <= code < 64 or not all(math.isfinite(x) for x in (trip_v, target_v)):
        raise ValueError("trim_code: 64 levels, a code in 0..63 and finite voltages are needed")
    predicted = v + (trip_v - v[code])
    k = int(np.argmin(np.abs(predicted - target_v)))
    return k, float(predicted[k])


def residual_offset_mv(trips_v, targets_v):
    """|trip point after trim - target| of the worst slicer, in mV: (value, slicer index)."""
    trips = _finite(trips_v, "trip points")
    targets = _finite(targets_v, "targets")
    if len(trips) != len(targets) or not len(trips):
        raise ValueError("trip points and targets differ in count or are empty")
    value, k = worst.highest(list(1e3 * np.abs(trips - targets)))
    return value, k


def word_symbols(q):
    """The eight PAM-3 levels (0, 1, 2) of one dq_rx word, earliest first, from its outputs
    q = {index: bit} or a sequence where q[i] is output q_i, read with the receiver's one table
    (icdqlink.lanefig's LOW_Q and HIGH_Q: symbol k is (high, low) = (q[HIGH_Q[k]], q[LOW_Q[k]]),
    level = high + low). A bit that is not 0 or 1, a missing output, or a (high, low) = (1, 0)
    pair (no level: a slicer fault) raises ValueError."""
    bits = {}
    for i in range(16):
        try:
            b = q[i]
        except (KeyError, IndexError):
            raise ValueError(f"output q{i} missing")
        if b not in (0, 1):
            raise ValueError(f"q{i} = {b!r} is not a bit")
        bits[i] = b
    out = []
    for lo, hi in zip(LOW_Q, HIGH_Q):
        if bits[hi] and not bits[lo]:
            raise ValueError(f"q{hi} = 1 with q{lo} = 0: the high slicer says high, the low one low")
        out.append(bits[hi] + bits[lo])
    return out


def trim_search(trip_at, start_codes, targets_v, max_rounds=6):
    """Trim each slicer's DAC code so that its trip point is nearest its target.

    trip_at(codes) returns the trip point (V at the pad) of every slicer with its DAC at the code
    given. From the start codes, each slicer steps its code one LSB at a time towards its
    target until two adjacent codes bracket it (the DAC is monotonic, so the nearest code is
    one of the two), then keeps the nearer one; a target beyond the DAC's end code keeps that
    end code (its residual is then as large as it is). Every code used is measured. Returns
    (codes, trips) at the chosen codes. A slicer not bracketed after max_rounds, or a trip that
    does not rise with its code, raises ValueError."""
    targets = list(_finite(targets_v, "targets"))
    codes = [int(c) for c in start_codes]
    if len(codes) != len(targets) or not codes:
        raise ValueError("start codes and targets differ in count or are empty")
    measured = [dict() for _ in codes]
    trips = trip_at(list(codes))
    for j, c in enumerate(codes):
        measured[j][c] = trips[j]
    done = [False] * len(codes)
    for _ in range(max_rounds):
        nxt = list(codes)
        for j, c in enumerate(codes):
            if done[j]:
                continue
            step = 1 if measured[j][c] < targets[j] else -1
            if c + step in measured[j]:
                ks = sorted(measured[j])
                if any(measured[j][a] >= measured[j][b] for a, b in zip(ks, ks[1:])):
                    raise ValueError(f"slicer {j}: its trip point does not rise with its code ({measured[j]})")
                done[j] = True
                continue
            if not 0 <= c + step <= 63:
                done[j] = True       # the target lies beyond the DAC's end: its end code is the nearest
                continue
            nxt[j] = c + step
        if all(done):
            break
        got = trip_at(nxt)
        for j, c in enumerate(nxt):
            if not done[j]:
                measured[j][c] = got[j]
        codes = nxt
    if not all(done):
        raise ValueError(f"slicers {[j for j, d in enumerate(done) if not d]} not bracketed in {max_rounds} rounds")
    best = [min(m, key=lambda k: (abs(m[k] - t), k)) for m, t in zip(measured, targets)]
    return best, [measured[j][k] for j, k in enumerate(best)]


def handoff_margins(time, data, clock, vdd, t_from):
    """Timing room of one hand-off inside the receive half: a data net (a slicer's latch output,
    a retimed bit, a shift stage) sampled by a flip-flop at the rising edges of its clock net.

    Edges are vdd/2 crossings (icdqlink.waveform.crossings, linear interpolation), data in both
    directions and clock rising, each taken from t_from on. For each clock edge c with a data
    edge on both sides, set-up = c - the last data edge before c and hold = the first data edge
    at or after c - c (icdqlink.serial.edge_margins). Returns (set-up, hold) in seconds, the
    least over the clock edges: margins between the nets' mid-swing crossings, before the
    flip-flop's own set-up and hold. A garbled waveform, a vdd that is not a positive number, or
    no clock edge with data edges on both sides raises ValueError."""
    from icdqlink.serial import edge_margins
    from icdqlink.spice import SpiceError
    from icdqlink.waveform import crossings
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd {vdd!r} is not a positive number")
    if not math.isfinite(t_from):
        raise ValueError("t_from is not finite")
    try:
        d = crossings(time, data, vdd / 2)
        c = crossings(time, clock, vdd / 2, rising=True)
        return edge_margins(d[d >= t_from], c[c >= t_from])
    except SpiceError as e:
        raise ValueError(str(e))



def decision(q, vdd):
    """One decision read at a slicer's latch output: 1 above 0.8 vdd, 0 below 0.2 vdd, None (not
    resolved) between. A q or vdd that is not a finite number raises ValueError."""
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd {vdd!r} is not a positive number")
    if not isinstance(q, (int, float, np.floating)) or not math.isfinite(q):
        raise ValueError(f"q {q!r} is not a finite number")
    if q > 0.8 * vdd:
        return 1
    if q < 0.2 * vdd:
        return 0
    return None


def sar_trip(levels_v, decisions):
    """A slicer's trip point from the decisions of a successive-approximation input.

    levels_v: the input level (V) at each decision; decisions: 1 (the slicer decided that its
    input lies above its trip point), 0, or None (not resolved: left out). The trip point lies
    above every level decided 0 and below every level decided 1. With lo the greatest level
    decided 0 and hi the least decided 1, returns (trip, width, inside): trip = (lo + hi) / 2 and
    width = |hi - lo| (where lo > hi the decisions disagree near the trip point, by noise or by
    the slicer's aperture, and width is the span over which they do). Where every resolved
    decision is the same, the trip point lies beyond the levels tried: inside is False, width is
    infinite and trip is the level tried nearest it (the least when every decision is 1, the
    greatest when every one is 0), a bound. An empty, unequal, garbled or not finite input, or no
    decision resolved, raises ValueError."""
    lv = _finite(levels_v, "levels")
    d = list(decisions)
    if not len(d) or len(lv) != len(d):
        raise ValueError(f"sar_trip: {len(lv)} levels and {len(d)} decisions")
    for k, b in enumerate(d):
        if b not in (0, 1, None) or isinstance(b, bool):
            raise ValueError(f"sar_trip: decision {k} is {b!r}, not 0, 1 or None")
    zeros = [float(v) for v, b in zip(lv, d) if b == 0]
    ones = [float(v) for v, b in zip(lv, d) if b == 1]
    if not zeros and not ones:
        raise ValueError("sar_trip: no decision resolved")
    if not zeros:
        return min(ones), math.inf, False
    if not ones:
        return max(zeros), math.inf, False
    lo, hi = max(zeros), min(ones)
    return (lo + hi) / 2, abs(hi - lo), True



def sar_trip_read(time, level, q, edges, sample, read, vdd, scale=1.0):
    """sar_trip() of a successive-approximation run read from its waveforms: at each evaluating
    edge e (s, in order) the input level is level(e + sample) / scale and the decision q read at
    e + read (decision()). time, level and q are one run's samples; scale refers the level to
    the point whose trip is wanted (the pad, through an equaliser's gain; 1 at the slicer's own
    input). Returns sar_trip's (trip, width, inside). No edge, unequal or too short waveforms,
    time not increasing, a read outside the run, a scale that is not a positive number or a
    garbled sample raise ValueError."""
    t = _finite(time, "time")
    lv = _finite(level, "level")
    y = _finite(q, "q")
    if len(t) != len(lv) or len(t) != len(y) or len(t) < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("sar_trip_read: time, level and q differ in length or time does not increase")
    if not (isinstance(scale, (int, float, np.floating)) and math.isfinite(scale) and scale > 0):
        raise ValueError(f"sar_trip_read: scale {scale!r} is not a positive number")
    edges = [float(e) for e in edges]
    if not edges:
        raise ValueError("sar_trip_read: no evaluating edge")
    for e in edges:
        for at in (e + sample, e + read):
            if not t[0] <= at <= t[-1]:
                raise ValueError(f"sar_trip_read: a read at {at:g} s lies outside the run ({t[0]:g} to {t[-1]:g} s)")
    levels = [float(np.interp(e + sample, t, lv)) / scale for e in edges]
    bits = [decision(float(np.interp(e + read, t, y)), vdd) for e in edges]
    return sar_trip(levels, bits)



def far_edge(trip, width, target):
    """The end of a trip point's bracket (trip -+ width/2) farther from the target: the residual
    |far_edge - target| bounds |trip point - target| from above whatever the bracket's width. A
    width that is infinite (a trip point beyond the levels tried, given as the level nearest it)
    keeps the trip; a negative or not-a-number width, or a trip or target that is not finite,
    raises ValueError."""
    if not all(isinstance(x, (int, float, np.floating)) and math.isfinite(x) for x in (trip, target)):
        raise ValueError("far_edge: trip and target must be finite numbers")
    if not isinstance(width, (int, float, np.floating)) or math.isnan(width) or width < 0:
        raise ValueError(f"far_edge: width {width!r} is not a non-negative number")
    if math.isinf(width):
        return float(trip)
    return float(trip + width / 2 if trip >= target else trip - width / 2)



def steady_level(time, v, at, period, v_mean):
    """The level that a slowly settling node would have at instant `at` in its periodic steady
    state: v(at) less the node's slow departure from that state, (its mean over the period
    centred on `at`) - v_mean, where v_mean is its mean in the steady state. For a reference
    DAC's output under its slicer's kickback v_mean is the DAC's operating point (no DC current
    flows into the slicer's gate, so over a period its output averages its operating point); a
    departure that is linear over the period cancels, one that curves leaves an error of about
    (period / its time constant)^2 / 24 of it. A waveform that is garbled, not increasing in
    time, or does not cover the period, or a period or v_mean that is not a positive or finite
    number, raises ValueError."""
    t = _finite(time, "time")
    y = _finite(v, "node voltage")
    if len(t) != len(y) or len(t) < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("waveform: time and voltage differ in length or time does not increase")
    for name, x in (("at", at), ("period", period), ("v_mean", v_mean)):
        if not isinstance(x, (int, float, np.floating)) or not math.isfinite(x):
            raise ValueError(f"{name} {x!r} is not a finite number")
    if not period > 0:
        raise ValueError(f"period {period!r} is not positive")
    a, b = at - period / 2, at + period / 2
    if a < t[0] or b > t[-1]:
        raise ValueError(f"the period around {at:g} s is not inside the waveform ({t[0]:g} to {t[-1]:g} s)")
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    yy = np.interp(tt, t, y)
    mean = float(np.sum((yy[1:] + yy[:-1]) / 2 * np.diff(tt)) / period)
    return float(np.interp(at, t, y)) - (mean - v_mean)


def trim_step_min_mv(trips_v, widths_v=None, tol=0.5e-3):
    """The least step of a slicer's own trim in the direction that it moves (the specification's
    bench slicer_trim, step_min_mv): from the trip points T(0)..T(n-1) at the pad (V, in code
    order), the least of (T(k+1) - T(k)) x sign(T(n-1) - T(0)) over k, in mV, negative where the
    trim is not monotonic (and 0 for a trim that does not move). Returns (value in mV, k), k the
    code below the least step (the first on a tie).

    widths_v, where given, holds each trip point's bracket (sar_trip's width): a bracket of tol
    or less is the trip point as found (at its midpoint); a wider one (decisions that disagree
    over a span) enters each of its steps at its end nearer the neighbouring code, so that the
    figure is the least step the brackets allow, a bound from below. Fewer than two codes, a
    trip point or width that is not finite (an infinite width: a trip point beyond the levels
    tried), a negative width or unequal lengths raise ValueError."""
    t = _finite(trips_v, "trip points")
    if len(t) < 2:
        raise ValueError(f"a trim table needs at least two codes, not {len(t)}")
    if widths_v is None:
        w = np.zeros(len(t))
    else:
        w = _finite(widths_v, "bracket widths")
        if len(w) != len(t) or np.any(w < 0):
            raise ValueError("bracket widths: not one non-negative width a trip point")
    if not (isinstance(tol, (int, float)) and math.isfinite(tol) and tol >= 0):
        raise ValueError(f"tol {tol!r} is not a non-negative number")
    wide = np.where(w > tol, w, 0.0)
    direction = float(np.sign(t[-1] - t[0]))
    steps = [1e3 * (direction * (t[k + 1] - t[k]) - (wide[k] + wide[k + 1]) / 2) for k in range(len(t) - 1)]
    return worst.lowest(steps)


EYE_HALF_V = 16e-3        # the slicer bench view's eyes: half their height at the pad


def slicer_view(template_text, corner, vddq, slicers, trim_codes=16):
    """The analog view (the training hand-off's format) on which the logic searches the slicer
    bench's trims and references: one seed a DQ.

    template_text: a view whose ZQ, ffe and settle_word_clocks records are kept (its corner,
    vddq, dac, slicer_offset, slicer_trim and eye records are replaced). slicers: for each DQ
    (one to eight; the DQs beyond them repeat the last), four dicts with "dac" (the DAC's 64
    levels referred to the pad, V), "trip" (the trip point measured at the pad at code "code"
    and the middle trim code) and "trim" (trim_codes values, one for each code of the slicer's
    own trim, 16 for 4 bits: the trip point's rise at each trim code over the middle code, V). The behavioural slicer decides 1 when vin + offset - trim > dac, so the
    offset is dac[code] - trip. The eyes at every delay code are centred on the targets at the
    pad, VDDQ/8 and 3 VDDQ/8, EYE_HALF_V either side (levels 0 from 0 V to VDDQ/8 - EYE_HALF_V,
    1 from VDDQ/8 + EYE_HALF_V to 3 VDDQ/8 - EYE_HALF_V, 2 from 3 VDDQ/8 + EYE_HALF_V to
    VDDQ/2): an eye of about the lane's height, so that the logic's searches, which centre each
    slicer in its eye, centre it on its target, and the references' run of passing codes stays
    clear of the DAC's ends. A missing or garbled input raises ValueError."""
    if not (isinstance(vddq, (int, float)) and math.isfinite(vddq) and vddq > 0):
        raise ValueError(f"vddq {vddq!r} is not a positive number")
    if not isinstance(corner, str) or not re.fullmatch(r"[a-z0-9_]+", corner):
        raise ValueError(f"corner {corner!r} is not a name")
    if not 1 <= len(slicers) <= 8:
        raise ValueError(f"{len(slicers)} DQs of slicers, one to eight expected")
    if not isinstance(trim_codes, int) or trim_codes < 2 or trim_codes & (trim_codes - 1):
        raise ValueError(f"trim_codes {trim_codes!r} is not a power of two of at least 2")
    keep = []
    for line in template_text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] in ("corner", "vddq", "dac", "slicer_offset", "slicer_trim", "eye", "dq_offset", "dq_trim", "dq_dac"):
            continue
        keep.append(line.strip())
    if not any(line.startswith("zq_r ") for line in keep):
        raise ValueError("the template view has no zq_r records")
    out = ["# the slicer bench's view: one seed a DQ (icdqlink.rx.slicer_view); levels at the pad",
           f"corner {corner}", f"vddq {vddq:.6f}"] + keep
    rows = list(slicers) + [slicers[-1]] * (8 - len(slicers))
    for k, dq in enumerate(rows):
        if len(dq) != 4:
            raise ValueError(f"DQ {k}: {len(dq)} slicers, four expected")
        for s, sl in enumerate(dq):
            try:
                dac = _finite(sl["dac"], f"DQ {k} slicer {s} DAC")
                trim = _finite(sl["trim"], f"DQ {k} slicer {s} trim")
                code, trip = int(sl["code"]), float(sl["trip"])
            except (KeyError, TypeError) as e:
                raise ValueError(f"DQ {k} slicer {s}: {e}")
            if len(dac) != 64 or len(trim) != trim_codes or not 0 <= code <= 63 or not math.isfinite(trip):
                raise ValueError(f"DQ {k} slicer {s}: 64 DAC levels, {trim_codes} trim values, a code 0..63 and a "
                                 "finite trip expected")
            out.append(f"dq_offset {k} {s} {dac[code] - trip:.7f}")
            out += [f"dq_trim {k} {s} {c} {v:.7f}" for c, v in enumerate(trim)]
            out += [f"dq_dac {k} {s} {c} {v:.7f}" for c, v in enumerate(dac)]
    first = rows[0][0]
    out += [f"dac {c} {v:.7f}" for c, v in enumerate(first["dac"])]
    out += [f"slicer_offset {s} 0.0" for s in range(4)]
    h, lo, hi = EYE_HALF_V, vddq / 8, 3 * vddq / 8
    eye = " ".join(f"{v:.7f}" for v in (0.0, lo - h, lo + h, hi - h, hi + h, vddq / 2))
    out += [f"eye {d} {s} {eye}" for d in range(64) for s in range(4)]
    return "\n".join(out) + "\n"
