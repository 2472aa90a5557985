"""The model's eye on the lane's own pattern: the same responses as the peak-distortion analysis
(model.responses), superposed over the symbols that the lane sends instead of over the worst
pattern, and measured with the lane's own eye code (icdqlink.lane.symbol_eye). This is the
model's figure to hold against the transistor eye of the lane (same pattern, same measure);
peak distortion gives the worst case over every pattern, which a run of a few hundred symbols
does not meet.

Waveform (B. K. Casper et al., "An accurate and efficient analysis method for multi-Gb/s
chip-to-chip signaling schemes", 2002 Symposium on VLSI Circuits, the section on the method: superposition of
edge responses):
    y(t) = G V_0 + sum_k (V_k - V_(k-1)) e_(d_k)(t - k T) + sum over neighbours of
           sum_k s_k A x(t - k T - phi)
with the victim's PRBS7 (x^7 + x^6 + 1, seed 0x7F) coded three bits to two symbols as the logic
codes them (icdqlink.pam3), V_k = V(a_k, a_(k-1)) the driver's levels with its FFE tap, and the
neighbours' PAM-3 PRBS7 of seeds 0x35 and 0x5A, each symbol A = VDDQ/2 through its unit pulse,
launched `phi` after the victim's symbols (the lane's bench sources lead or lag the driver by
that much; phi one value for both neighbours, or one for each).
"""
from dataclasses import dataclass

import numpy as np

from icdqlink import lane, pam3, prbs

UI = 62.5e-12
SEEDS = (0x7F, 0x35, 0x5A)


def symbols(count, seed):
    return pam3.encode(prbs.prbs7(count * 3 // 2, seed=seed))


def waveform(t, er, ef, v, xs, amplitude, victim, neighbours, phi, dt=0.5e-12):
    """y on a grid of step dt from 0 to (len(victim) + 24) UI (the channel's delay beyond the
    last symbol), symbol k launched at k UI, neighbour n's symbol k at k UI + phi (or phi[n])."""
    phis = list(phi) if np.ndim(phi) else [phi] * len(neighbours)
    if len(phis) != len(neighbours) or len(xs) != len(neighbours):
        raise ValueError(f"{len(neighbours)} neighbours with {len(xs)} pulse responses and {len(phis)} phases")
    grid = np.arange(0.0, (len(victim) + 24) * UI, dt)
    g = 0.5 * (er[-1] + ef[-1])
    levels = [v[victim[0], victim[0]]] + [v[victim[k], victim[k - 1]] for k in range(1, len(victim))]
    y = np.full(grid.size, g * levels[0])
    for k in range(1, len(victim)):
        dv = levels[k] - levels[k - 1]
        if dv:
            y += dv * np.interp(grid - k * UI, t, er if dv > 0 else ef, left=0.0)
    for x, syms, ph in zip(xs, neighbours, phis):
        for k, s in enumerate(syms):
            if s:
                y += s * amplitude * np.interp(grid - k * UI - ph, t, x, left=0.0, right=0.0)
    return grid, y


# The lane's checked symbols (benches/lane.py: one segment of 22 words, 176 symbols, after
# two words of warm-up): symbols 16 to 191 of the stream. The lane bench refuses to compare
# with the model where its own checked symbols are not these.
LANE_FIRST = 16
LANE_COUNT = 176


@dataclass
class LaneWave:
    """The model's waveform on the lane's pattern: grid (s) and y (V), symbol k launched at
    k UI, `centre` the symbol's centre after its launch (model.pda.symbol_centre); the checked
    symbols are first .. first + count - 1 of `symbols`."""
    grid: np.ndarray
    y: np.ndarray
    symbols: np.ndarray
    centre: float
    first: int = LANE_FIRST
    count: int = LANE_COUNT

    def fold_start(self):
        """The start of the first checked symbol's UI in the fold: half a UI before its centre."""
        return self.first * UI + self.centre - UI / 2

    def checked(self):
        return self.symbols[self.first:self.first + self.count]


def lane_wave(t, er, ef, v, xs, vddq, phi, centre, first=LANE_FIRST, count=LANE_COUNT):
    """The model's waveform over the lane's symbols 0 .. first + count - 1 (a LaneWave)."""
    n = first + count
    victim = symbols(n, SEEDS[0])
    neigh = [symbols(n, s) for s in SEEDS[1:]]
    grid, y = waveform(t, er, ef, v, xs, vddq / 2, victim, neigh, phi)
    return LaneWave(grid, y, victim, centre, first, count)


def eyes(wave):
    """Both eyes of a LaneWave with the lane's own eye code (icdqlink.lane.symbol_eye) over its
    checked symbols: an icdqlink.eye.PamEye."""
    c = wave.centre
    _, pam = lane.symbol_eye(wave.grid, wave.y, wave.symbols, wave.first, wave.count, c - 0.45 * UI, c + 0.45 * UI)
    return pam


def eye(t, er, ef, v, xs, vddq, phi, warm=LANE_FIRST, count=LANE_COUNT, centre=None):
    """The lane's eye measure on the model's waveform over `count` symbols after `warm` (the
    lane's own checked symbols unless given): (height V, width s, which eye)."""
    c = centre if centre is not None else 0.5e-9
    pam = eyes(lane_wave(t, er, ef, v, xs, vddq, phi, c, warm, count))
    name = "upper" if pam.worst is pam.upper else "lower"
    return pam.eye_height_mv * 1e-3, pam.eye_width_ps * 1e-12, name
