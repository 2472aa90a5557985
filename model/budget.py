"""The voltage and timing budget of the worst eye: how far each effect closes it.

The eye is built up one effect at a time, each stage the peak-distortion analysis (model.pda)
of the one before with one more effect in; a row's closure is the opening lost to it, so the
rows add up exactly to the eye that is left (the order matters where effects overlap, and is
the order below):
  ideal          equally spaced levels (the mean step of the driver's main levels) through
                 ideal edges (the DC gain G as a step at the edges' 50 % arrival): G x step, 1 UI
  levels         the driver's own levels, FFE tap included (level mismatch and de-emphasis)
  ISI            the edge responses up to the first echo (gated halfway between the first
                 arrival and the first round trip, 3 x the arrival time): dispersion, the
                 edges, the near-end ripple of the via
  reflection     the whole edge responses (the echoes between the pads, driver and termination)
  crosstalk      both neighbours at their worst alignment: the peak-distortion eye
  slicer offset  the threshold's distance, after the logic's trim, from the eye's centre
  noise          Q sigma_n each side, Q(1e-12) = 7.03
  random jitter  2 Q sigma_rj (horizontal)
  duty           the odd slicers' clock against the even ones' (horizontal)
  quantisation   the largest delay step: the trained instant lies within half a step of the
                 one aimed at, each side (horizontal)
(B. K. Casper et al., "An accurate and efficient analysis method for multi-Gb/s chip-to-chip
signaling schemes", 2002 Symposium on VLSI Circuits, the section on its voltage and timing margins:
the deterministic terms from peak distortion and the random ones at the BER's Q.)
"""
from dataclasses import dataclass

import numpy as np

from model import pda

Q = 7.03


@dataclass
class Row:
    name: str
    vertical: float       # volts of closure (the first row: the opening)
    horizontal: float     # seconds of closure (the first row: the opening)


def gated(r, t_gate):
    """The edge responses held at their value at t_gate from there on (no echoes)."""
    er = np.where(r.t > t_gate, np.interp(t_gate, r.t, r.er), r.er)
    ef = np.where(r.t > t_gate, np.interp(t_gate, r.t, r.ef), r.ef)
    return pda.Responses(r.t, er, ef, r.v, r.ui, r.xtalk, r.pre, r.post)


def ideal_edges(r):
    g = r.gain
    mean = 0.5 * (r.er + r.ef)
    t50 = r.t[int(np.argmax(mean >= 0.5 * g))]
    step = g * (r.t >= t50).astype(float)
    return step, t50


def table(r, times, which, offset_residual, sigma_n, sigma_rj, duty, step_max):
    """Rows for the eye `which` ("lower" or "upper") of the responses r over the instants
    `times`, and the eye left (vertical V, horizontal s)."""
    idx = 0 if which == "lower" else 1
    step_e, t50 = ideal_edges(r)
    v = np.asarray(r.v, float)
    main = v[:, 1]
    mean_step = 0.5 * (main[2] - main[0])
    v_ideal = np.outer(main[0] + mean_step * np.arange(3), np.ones(3))
    stages = [
        ("ideal", pda.Responses(r.t, step_e, step_e, v_ideal, r.ui, (0.0, 0.0), r.pre, r.post)),
        ("levels and FFE tap", pda.Responses(r.t, step_e, step_e, v, r.ui, (0.0, 0.0), r.pre, r.post)),
        ("ISI", gated(pda.Responses(r.t, r.er, r.ef, v, r.ui, (0.0, 0.0), r.pre, r.post), 3.0 * t50 - 0.5 * t50)),
        ("reflection", pda.Responses(r.t, r.er, r.ef, v, r.ui, (0.0, 0.0), r.pre, r.post)),
        ("crosstalk", r),
    ]
    opened = []
    for name, resp in stages:
        lo, hi = pda.extremes(resp, times)
        eye = pda.eyes(times, lo, hi)[idx]
        opened.append((name, eye.height, eye.width))
    lo, hi = pda.extremes(r, times)
    e_off = pda.eyes(times, lo, hi, shift=offset_residual)[idx]
    e_noise = pda.eyes(times, lo, hi, margin=Q * sigma_n, shift=offset_residual)[idx]
    rows = [Row("ideal (opening)", opened[0][1], opened[0][2])]
    for (name, h, w), (_, h0, w0) in zip(opened[1:], opened[:-1]):
        rows.append(Row(name, h0 - h, w0 - w))
    h_pda, w_pda = opened[-1][1], opened[-1][2]
    rows.append(Row("slicer offset after trim", 2 * abs(offset_residual), w_pda - e_off.width))
    rows.append(Row(f"noise at Q = {Q}", 2 * Q * sigma_n, e_off.width - e_noise.width))
    rows.append(Row("random jitter", 0.0, 2 * Q * sigma_rj))
    rows.append(Row("duty (odd against even)", 0.0, abs(duty)))
    rows.append(Row("delay-step quantisation", 0.0, step_max))
    left_v = h_pda - 2 * abs(offset_residual) - 2 * Q * sigma_n
    left_h = e_noise.width - 2 * Q * sigma_rj - abs(duty) - step_max
    rows.append(Row("left (at BER 1e-12)", left_v, left_h))
    return rows, left_v, left_h


def markdown(rows, title):
    lines = [f"### {title}", "", "| closure | vertical (mV) | horizontal (ps) |", "|---|---|---|"]
    for r in rows:
        lines.append(f"| {r.name} | {1e3 * r.vertical:.2f} | {1e12 * r.horizontal:.2f} |")
    return "\n".join(lines) + "\n"


def narrower(tables):
    """The eye whose horizontal opening left at BER 1e-12 is the smaller: tables {eye: (rows,
    left_v, left_h)}; on a tie the lower eye. An empty table raises ValueError."""
    if not tables:
        raise ValueError("no eye to choose from")
    return min(sorted(tables), key=lambda name: tables[name][2])
