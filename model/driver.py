"""Block simulations of the driver at the calibrated codes: its levels and FFE tap at every FFE
code, its output resistance, its edges (rising and falling apart) and its latency from the 8 GHz
clock, and how long an edge takes to settle (the driver's part of the idle exit).

Levels (one .ac and its operating point): the driver's legs (spice/driver.sp: groups A, B pull
up, C, D pull down, each two full legs, driver_leg, and three third-legs, driver_leg3, one in
each FFE slice k = 0, 1, 2) with their segment gates held where the predrivers hold them in DC (a CMOS stage
that carries no DC current sits at its rail: a segment is on, gate at vdd, when its data and
its code bit are both 1). A full leg's data is its group's rail of the current symbol (A h,
B l, C not l, D not h); FFE code bit k (the code's bit of weight 2^k) sets slice k's data:
at 0 the slice's third-legs follow the current symbol like the full legs, at 1 the complement
of the previous symbol's rail (A not h1, D h1, B not l1, C l1). So the tap weight is the number
of bits set over nine, whatever the bits' order. One copy for each main level a and previous
symbol p at each FFE code 0..7, each pad into 50 ohm: V_load(a, p, f). A 1 A .ac current into
each pad gives the driver's small-signal output resistance Z (icdqlink.drvmeas), and the
open-circuit level is V(a, p, f) = V_load (50 + Z) / 50 (the driver as a Thevenin source at its
operating point).

Edges and latency (two transients):
 - clkbuf on ck8 and ck8_b from bench sources (50 ohm, the lane's 15 ps edges) into a mux2_hr
   with d0 = 1 and d1 = 0, loaded by the driver's input buffer: its output is the selected bit,
   so it follows the clock; clock-to-q of both edges, and the output's edge time. Each clkbuf
   carries what it carries in the slice (clock_load_lines: both rails' muxes and retime2s): with
   this mux alone on it the clock-to-q was 29.2 ps at ss, with the slice's load 33.1 ps; the
   mux's output in the transmit half itself (dq_tx into 50 ohm on the lane's clocks and words,
   ss) crosses 34.4 ps after the bench clock (docs/training.md, "Training centred on the
   transistor eye").
 - the whole driver (spice/driver.sp, with its predrivers and input buffers) at the calibrated
   codes, FFE off, its rails h and l from sources with the mux's edge, the pad into 50 ohm (the
   200 fF belongs to the channel's model); the symbols 0 1 2 0 2 1 0, each held two UI, give
   each of the six transitions: its delay from the input's 50 % to the pad's, its shape
   normalised to 0 before and 1 after, and the time until the pad stays within SETTLE_V of its
   new level. Rising and falling shapes are each the mean of their three transitions.
"""
import numpy as np

from icdqlink import drvmeas
from icdqlink.spice import SpiceError
from model import decks

UI = 62.5e-12
R_LOAD = 50.0
FFE_CODES = range(8)
EDGE = 15e-12                  # bench clock edges, as the lane's
HOLD_UI = 2
SEQUENCE = (0, 1, 2, 0, 2, 1, 0)
T_START = 100e-12
SETTLE_V = 2e-3                # a pad level is settled within 2 mV (half a reference DAC step)
SHAPE_BEFORE, SHAPE_AFTER = 40e-12, 100e-12
DT = 0.25e-12
RAILS = {0: (0, 0), 1: (1, 0), 2: (1, 1)}      # level -> (h, l), the thermometer rails
# The clock-to-q run (ckq_deck): its figures are read from the first clock edges 200 ps after
# the clocks start (CKQ_LATE): the rising differential crossing 57.5 ps later and the falling one
# 120 ps later, the mux's output some 26 (tt) to 34 ps (ss) after each, so the run ends
# CKQ_SPAN after the start, 46 ps past the last output edge at ss (it ran 500 ps, 100 ps more).
# Its largest step, CKQ_STEP: 0.5 ps against 0.25 ps moved the clock-to-q by 0.013 ps and the
# output's edge by 0.5 % at tt, at 46 % of the CPU (docs/model.md, "CPU of the model stage")
# The edge run (edge_deck) starts from the operating point of its first symbol, which it holds
# for EDGES_START before that symbol's own two UI (its level is read in their last 20 ps): 40 ps
# instead of T_START's 100 ps, the time the run spent on a held level (docs/model.md)
EDGES_START = 40e-12
CKQ_LATE = 200e-12
CKQ_SPAN = 400e-12
CKQ_STEP = 0.5e-12


def _on(group, a, p, tap=False):
    """Whether a group's leg is on for main level a and previous symbol p: a full leg, or a
    third-leg that follows the current symbol, by its group's rail; a third-leg on the tap
    (its FFE bit set) by the complement of the previous symbol's rail."""
    h, l = RAILS[a]
    h1, l1 = RAILS[p]
    if tap:
        return {"A": 1 - h1, "B": 1 - l1, "C": l1, "D": h1}[group]
    return {"A": h, "B": l, "C": 1 - l, "D": 1 - h}[group]


def tap_slices(f):
    """The FFE slices on the tap at FFE code f (bit k of the code is slice k)."""
    if not 0 <= f < 8:
        raise SpiceError(f"driver: FFE code {f} is outside 0..7")
    return [k for k in range(3) if (f >> k) & 1]


def tap_weight(f):
    """The FFE's tap weight a at code f: the tap's share of the driver, bits set / 9."""
    return len(tap_slices(f)) / 9.0


def level_deck(ctx, codes):
    lines = ["* driver levels, FFE taps and output resistance (model/driver.py)", *ctx.includes(),
             "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}", decks.static("hi", 1), decks.static("lo", 0)]
    copies = []
    for f in FFE_CODES:
        pairs = [(a, p) for a in range(3) for p in range(3)] if f else [(a, 1) for a in range(3)]
        for a, p in pairs:
            tag = f"{a}{p}{f}"
            pad = f"pad{tag}"
            taps = tap_slices(f)
            for group in ("A", "B", "C", "D"):
                bits = decks.code_bits(codes[f"zq_{group.lower()}"], 5)
                legs = [("driver_leg", f"{k}", _on(group, a, p)) for k in range(2)]
                legs += [("driver_leg3", f"t{k}", _on(group, a, p, tap=k in taps)) for k in range(3)]
                for cell, name, on in legs:
                    gates = " ".join("hi" if (b and on) else "lo" for b in bits)
                    if group in ("A", "B"):
                        lines.append(f"x{group}{name}_{tag} vddq {pad} {gates} 0 {cell}")
                    else:
                        lines.append(f"x{group}{name}_{tag} {pad} 0 {gates} 0 {cell}")
            lines += [f"rl{tag} {pad} 0 {R_LOAD:g}", f"cw{tag} {pad} 0 {{cwire*cscale}}", f"iac{tag} 0 {pad} dc 0 ac 1"]
            copies.append(tag)
    # one operating point for both the levels and the .ac: the .ac's own, kept (keepopinfo) as
    # the plot op1, instead of an .op before it that the .ac would solve again; KLU for its
    # 6,600 devices (the same 198 values to the digits printed as the sparse solver's .op and
    # .ac at tt, ss and ff, 27.8 s to 3.0 s at tt: docs/model.md)
    lines += [".options klu", ".control", "set keepopinfo", "ac lin 1 1e6 1e6"]
    for t in copies:
        lines += [f"let re{t} = real(v(pad{t}))", f"let im{t} = imag(v(pad{t}))",
                  f'echo "MEAS re{t} $&re{t}"', f'echo "MEAS im{t} $&im{t}"']
    lines += ["setplot op1"] + [f'echo "MEAS v{t} $&v(pad{t})"' for t in copies]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", copies


def levels(ctx, codes):
    """{"v": {f: 3x3 open-circuit levels v[a, p]}, "load": {f: 3x3 loaded levels}, "z": {f: 3x3
    ohms}}, and the FFE tap at each code (the loaded middle level after a high against after a
    middle, volts)."""
    deck, copies = level_deck(ctx, codes)
    m = decks.need(decks.measures(ctx.run(deck, "driver_levels")),
                   [f"{k}{t}" for t in copies for k in ("v", "re", "im")], "driver_levels")
    out = {"v": {}, "load": {}, "z": {}, "tap": {}}
    for f in FFE_CODES:
        v, load, z = np.zeros((3, 3)), np.zeros((3, 3)), np.zeros((3, 3))
        for a in range(3):
            for p in range(3):
                t = f"{a}{p}{f}" if f else f"{a}1{f}"
                try:
                    z[a, p] = drvmeas.output_resistance(complex(m[f"re{t}"], m[f"im{t}"]), 1.0, R_LOAD, 0.0, 1e6)
                except ValueError as e:
                    raise SpiceError(f"driver level {t}: {e}")
                load[a, p] = m[f"v{t}"]
                v[a, p] = load[a, p] * (R_LOAD + z[a, p]) / R_LOAD
        if not (load[0, 1] < load[1, 1] < load[2, 1]):
            raise SpiceError(f"driver levels out of order at FFE code {f}: {load[:, 1]}")
        out["v"][f], out["load"][f], out["z"][f] = v, load, z
        out["tap"][f] = load[1, 1] - load[1, 2]
    return out


def clock_load_lines():
    """The other cells on the transmit half's buffered ck8 and ck8_b (spice/dq_tx.sp, tx_rail):
    the second mux2_hr of this rail and the two of the other rail, each driving a drv_inbuf, and
    each rail's retime2, with held data inputs."""
    lines = []
    for k in range(3):
        lines += [f"xml{k} zero one c8 c8b ql{k} vdd 0 mux2_hr", f"cwql{k} ql{k} 0 {{cwire*cscale}}",
                  f"xinl{k} ql{k} tl{k} cl{k} vdd 0 drv_inbuf", f"cwtl{k} tl{k} 0 {{cwire*cscale}}",
                  f"cwcl{k} cl{k} 0 {{cwire*cscale}}"]
    for k in range(2):
        lines += [f"xrt{k} one zero c8 c8b ra{k} rb{k} rc{k} rd{k} vdd 0 retime2"] + \
            [f"cw{n}{k} {n}{k} 0 {{cwire*cscale}}" for n in ("ra", "rb", "rc", "rd")]
    return lines


def ckq_deck(ctx):
    lines = ["* clock to mux2_hr output, loaded by the driver's input buffer (model/driver.py)", *ctx.includes(),
             "vvdd vdd 0 {vdd}",
             f"vck8 s8 0 pulse(0 {{vdd}} {T_START:.3e} {EDGE:.3e} {EDGE:.3e} {62.5e-12 - EDGE:.4e} 125p)",
             f"vck8b s8b 0 pulse({{vdd}} 0 {T_START:.3e} {EDGE:.3e} {EDGE:.3e} {62.5e-12 - EDGE:.4e} 125p)",
             "rck8 s8 ck8 50", "rck8b s8b ck8_b 50", "xb8 ck8 c8 vdd 0 clkbuf", "xb8b ck8_b c8b vdd 0 clkbuf",
             "cw1 c8 0 {cwire*cscale}", "cw2 c8b 0 {cwire*cscale}", decks.static("one", 1), decks.static("zero", 0),
             "xm one zero c8 c8b q vdd 0 mux2_hr", "cwq q 0 {cwire*cscale}", "xin q t c vdd 0 drv_inbuf",
             "cwt t 0 {cwire*cscale}", "cwc c 0 {cwire*cscale}",
             # the rest of the buffered 8 GHz clock's load in dq_tx: in each of the two rails
             # (tx_rail) a retime2 and two mux2_hr (q and q1, each into the driver's input
             # buffer); this mux is one of them. Held data: their clock inputs load c8 and c8b as
             # in the slice, and the clock's edge at the mux is the slice's
             *clock_load_lines(),
             # from rest (uic): with the slice's clock load, the retime2 flip-flops left the
             # operating point unsolved at tt (source stepping failed, "timestep too small");
             # the clocks start at T_START and the figures are read CKQ_LATE after it. At ss the
             # clock-to-q from rest and from the operating point agree within 0.001 ps
             f".tran {CKQ_STEP:.3g} {T_START + CKQ_SPAN:.4e} uic", ".control", "run", "set wr_singlescale", "set wr_vecnames",
             "wrdata driver_ckq.waves.txt v(s8) v(s8b) v(q)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossings(t, y, level, rising):
    """Times at which y crosses level in the given direction (linear interpolation)."""
    a, b = y[:-1] - level, y[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * a[idx] / (a[idx] - b[idx])


def clock_to_q(ctx):
    """(mean clock-to-q of the mux's rising and falling output, its 20-80 % edge time)."""
    ctx.run(ckq_deck(ctx), "driver_ckq")
    w = ctx.waves("driver_ckq", ["v(s8)", "v(s8b)", "v(q)"])
    t, diff, q = w["time"], w["v(s8)"] - w["v(s8b)"], w["v(q)"]
    delays = []
    late = T_START + CKQ_LATE           # after the first cycles
    for rising in (True, False):
        src = crossings(t, diff, 0.0, rising)
        out = crossings(t, q, ctx.vdd / 2, rising)
        src = src[src > late]
        if not len(src):
            raise SpiceError("driver_ckq: no clock edge after the start")
        after = out[out > src[0]]
        if not len(after):
            raise SpiceError("driver_ckq: the mux output never follows the clock")
        delays.append(after[0] - src[0])
    r20 = crossings(t, q, 0.2 * ctx.vdd, True)
    r80 = crossings(t, q, 0.8 * ctx.vdd, True)
    r20, r80 = r20[r20 > late], r80[r80 > late]
    if not len(r20) or not len(r80[r80 > r20[0]]):
        raise SpiceError("driver_ckq: no full output edge")
    rise = r80[r80 > r20[0]][0] - r20[0]
    return float(np.mean(delays)), float(rise / 0.6)


def edge_deck(ctx, codes, edge):
    times = EDGES_START + HOLD_UI * UI * np.arange(len(SEQUENCE))
    lines = ["* driver edges and delays at the calibrated codes, FFE off (model/driver.py)",
             *ctx.includes("leg_drv", "driver"), "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}"]
    for rail, index in (("h", 0), ("l", 1)):
        pts = [f"0 {RAILS[SEQUENCE[0]][index] * ctx.vdd:.4f}"]
        for k in range(1, len(SEQUENCE)):
            before, after = RAILS[SEQUENCE[k - 1]][index], RAILS[SEQUENCE[k]][index]
            if before != after:
                pts += [f"{times[k] - edge / 2:.5e} {before * ctx.vdd:.4f}", f"{times[k] + edge / 2:.5e} {after * ctx.vdd:.4f}"]
        lines.append(f"v{rail} {rail} 0 pwl({' '.join(pts)})")
    lines += [decks.static("h1", 0), decks.static("l1", 0)]
    bits = []
    for leg in "abcd":
        for b, bit in zip(range(4, -1, -1), decks.code_bits(codes[f"zq_{leg}"], 5)):
            lines.append(decks.static(f"zq_{leg}{b}", bit))
            bits.append(f"zq_{leg}{b}")
    lines += [decks.static(f"ffe{b}", 0) for b in range(3)]
    lines += ["xdrv h l h1 l1 " + " ".join(bits) + " ffe2 ffe1 ffe0 pad vdd vddq 0 driver",
              f"rl pad 0 {R_LOAD:g}", "cwp pad 0 {cwire*cscale}", "cwh h 0 {cwire*cscale}", "cwl l 0 {cwire*cscale}",
              f".tran 0.5p {times[-1] + HOLD_UI * UI:.5e} 0 1p", ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata driver_edges.waves.txt v(pad)", ".endc", ".end"]
    return "\n".join(lines) + "\n", times


def measure_edges(t, pad, times, hold=HOLD_UI * UI):
    """From the pad's waveform over SEQUENCE (each level from times[k] for `hold`): for each
    transition, (kind, delay, shape on the common grid, settling time). kind is 'r' or 'f'."""
    grid = np.arange(-SHAPE_BEFORE, SHAPE_AFTER + DT / 2, DT)
    out = []
    settled = [float(np.mean(pad[(t > tk + hold - 20e-12) & (t < tk + hold - 2e-12)])) for tk in times]
    for k in range(1, len(SEQUENCE)):
        v0, v1 = settled[k - 1], settled[k]
        if abs(v1 - v0) < 10 * SETTLE_V:
            raise SpiceError(f"driver edge {SEQUENCE[k - 1]}->{SEQUENCE[k]}: the pad moved only {v1 - v0:.4f} V")
        window = (t >= times[k]) & (t < times[k] + hold)
        tw, yw = t[window], (pad[window] - v0) / (v1 - v0)
        half = crossings(tw, yw, 0.5, True)
        if not len(half):
            raise SpiceError(f"driver edge {SEQUENCE[k - 1]}->{SEQUENCE[k]}: no 50 % crossing")
        t50 = half[0]
        shape = np.interp(t50 + grid, t, (pad - v0) / (v1 - v0))
        outside = np.nonzero(np.abs(pad[window] - v1) > SETTLE_V)[0]
        settle = (tw[outside[-1]] - times[k]) if len(outside) else 0.0
        if len(outside) and outside[-1] == len(tw) - 1:
            raise SpiceError(f"driver edge {SEQUENCE[k - 1]}->{SEQUENCE[k]}: not settled within {hold * 1e12:.0f} ps")
        out.append(("r" if v1 > v0 else "f", t50 - times[k], shape, settle))
    return grid, out


def edges(ctx, codes, ckq=None):
    """{"grid": shape times, "rise"/"fall": mean normalised shapes with the 50 % at each kind's
    mean delay less the overall mean, "delay": mean input-to-pad delay, "ckq": mux clock-to-q,
    "settle": the slowest edge's settling (s), "delays": per transition}. ckq: clock_to_q(ctx)'s
    result where it has been run already (it needs no code), else it is run first."""
    ckq, edge = clock_to_q(ctx) if ckq is None else ckq
    deck, times = edge_deck(ctx, codes, edge)
    ctx.run(deck, "driver_edges")
    w = ctx.waves("driver_edges", ["v(pad)"])
    grid, found = measure_edges(w["time"], w["v(pad)"], times)
    delay = float(np.mean([d for _, d, _, _ in found]))
    res = {"grid": grid, "delay": delay, "ckq": ckq, "input_edge": edge,
           "settle": max(s for *_, s in found), "delays": [(k, d) for k, d, _, _ in found]}
    for kind, name in (("r", "rise"), ("f", "fall")):
        mine = [(d, s) for k, d, s, _ in found if k == kind]
        if len(mine) != 3:
            raise SpiceError(f"driver edges: {len(mine)} {name} transitions, expected 3")
        shift = np.mean([d for d, _ in mine]) - delay
        shape = np.mean([s for _, s in mine], axis=0)
        # the kind's own delay against the mean moves its shape on the grid
        res[name] = np.interp(grid - shift, grid, shape, left=0.0, right=1.0)
        res[name + "_delay"] = float(np.mean([d for d, _ in mine]))
    return res
