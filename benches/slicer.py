#!/usr/bin/env python3
"""slicer bench: the four slicers of a receive half over the mismatch run, trimmed by the logic's
search, and their residual offset at the pad.

Each transient's slicers are split into decks of at most DECK_SLICERS (4: one seed's four
slicers, or two of the nominal trim table's clock buffers), two decks run at once (deck_parts):
run side by side, a deck of 64 slicers cost 1.4 times as much a slicer as decks of 8 (more
iterations and a larger matrix), and a deck's figures do not depend on which slicers share it
(each trim and reference bit is its own net behind its own 1 kohm from an ideal rail, hi or lo,
as the lane's code bits are, so no slicer's kickback reaches another's bits; through the one
1 kohm tie-off to each rail that every slicer of a deck shared before, up to 1.3 mV on an
untrimmed trip point). For each seed (1 to 32 under the sign-off) and each of the four slicers
(0 low even, 1 low odd, 2 high even, 3 high odd) the deck has its own copy of strongarm, of refdac6 (its reference, on inn) and of tspc_dff (its next stage on q, on the shift
clock ckd for the even slicers and the retiming clock ckr for the odd ones, as in dq_rx), and each
seed its own copy of rx_ckbuf (the receive clock buffers, from one bench 8 GHz pair behind 50 ohm
with 10 ps edges; each rx_ckbuf clocks four slicers, two on each phase, as in dq_rx, in the first
and second transients; the nominal trim table's copies two even-phase slicers, a third or wide
transient's only the slicers it measures). Every
FinFET line of every copy carries its own delvtrand, drawn from a normal distribution of sigma
SIGNOFF_VT_SIGMA (the specification's vt_sigma, 15 mV) by numpy's default_rng(seed), copy by
copy in a fixed order (SeedCells). Seed 0 is the nominal slicer (no draws).

Input path: each slicer has its own successive-approximation source: a bench level (the
voltage of a bench integrator node) behind 25 ohm (the terminated pad's Thevenin resistance) on
its own pad node with the pad's wire load, and from it its own copy of rx_ctle (the receive
equaliser) to the slicer's inp, so that the trip point and the targets (VDDQ/8 and 3 VDDQ/8) are
at the pad. A second copy of rx_ctle on the same pad, with no slicer, gives the pad level that
the equaliser's output stands for: its output at the sampling instant (SAMPLE after the
evaluating ck8 edge) over the equaliser's DC gain (an operating point) is the settled pad level
that would give the slicer the same input. Read that way, a decision taken while the equaliser
still settles from the last step (its slow time constant, (RS || RP)(CS + CL), about 0.14 ns at
tt and 0.21 ns at ss) is still a true statement about the trip point, so the source may step
every cycle. After each evaluation the level ramps (20 ps) down by the step if the slicer
decided 1 and up if it decided 0 (a behavioural integrator reading q; a q between its rails moves
it by part of the step). The steps' rates are a behavioural source's pwl of time, which sets
no breakpoint (a pwl source's corners, 16 a cycle, each restarted the integration at a small
step); the bench pair's pulses keep theirs, which carry the clock buffers through their edges.
Each schedule shrinks its steps by RADIX (1.8) a decision: a radix below 2 lets later steps
recover from a decision taken on a level that had not settled. The trip point is the midpoint
of the narrowest bracket of levels decided 0 and 1 (icdqlink.rx.sar_trip), which must be 0.5 mV
wide or less after trim (the specification's 0.5 mV or finer; a wider one is judged at its far
end, said on stderr). One transient measures every slicer it holds; each ends once its last
decision is read (the odd phase's where it holds an odd-phase slicer). The largest step is MAX_STEP (2 ps: at 2.5 ps the third transient
collapsed its step at ff in the CI run of main at 344745e, and the sign-off takes no figure from
a run that reports a collapse); a transient whose step collapses ("Timestep too small") is run
once more at half of it, and a second collapse fails the bench. Every step is that largest step
but at the pulses' corners: ngspice's truncation-error control does not shorten it here (its
charge floor chgtol, 1e-14 C, is far above a FinFET's charges), and where chgtol is lowered so
that it does, it takes more time points than the 2 ps grid (1,731 against 738 on a deck of 8
slicers at chgtol 1e-17, at 2.5 times the CPU); fixed steps of 6 ps or more collapsed, and 4 ps
moved trip points by up to 2.3 mV from 2 ps (docs/failures/ci-slicer-bench-cost.md).

Before the transients, a short one of the nominal slicers gives each slicer position's DAC
output in its steady state under its slicer's kickback (Bench.kickback), and every transient
starts its DACs there: from their operating points they drifted by up to 3.6 mV at the pad over
a run (ff), so that a run's early and late decisions disagreed; so the first decision comes at
the first evaluating edge (SETTLE_CYCLES 1).

Trim, for each seed, as the specification's section "How each row is measured" (row slicer)
says:
1. The first transient measures every slicer at its nominal reference code (the code whose
   ideal DAC level, referred to the pad through the equaliser's DC gain, is nearest the target)
   and the middle trim code, and the nominal slicers at trim codes 0, 2, ..., 14 and 15 (the trim
   table): 6 decisions from FIRST_STEP_FIRST (16 mV), which reach 35 mV either side of the
   target, to a bracket of 1.5 mV (the search needs no finer); a trip point beyond them is
   measured again on 8 decisions from WIDE_STEP_FIRST (48 mV, 106 mV either side, 1.4 mV).
2. From these, the DAC levels and the equaliser's DC gain, the logic's own search (rtl/ in
   Verilator: its slicer calibration command, the trims first, then the references, at the reset
   delay; icdqlink.logicsim.run_slicer) finds every slicer's trim and reference codes on a view
   (View) of each slicer's first trip point, the nominal DAC's steps and the nominal trim table.
3. The second transient measures every slicer at those codes, starting at the trip point that
   the search's view gives there (View.trip: within 1.7 mV of the one measured for all but a
   few of the 128 slicers at tt and ss, up to 10.7 mV for a big draw), so 6 decisions from
   FIRST_STEP (3 mV), which reach 6.5 mV either side, to a bracket of 0.29 mV on an ideal slicer;
   a trip point beyond them is measured again at the same codes on 10 decisions from WIDE_STEP
   (32 mV, 72 mV either side, 0.29 mV), which gives its figure (beyond that too, the range's
   edge: a figure above the specification's 12 mV, said on stderr).
4. The search closes on each slicer's own trip point (close): where the view gives a trip point
   at a slicer's codes more than CLOSE_TOL (0.5 mV) from the one measured there (the error that
   the nominal trim table, the first measurement and the nominal DAC's steps make at those
   codes, printed with its spread), the view is made to meet it (the table's scale for that
   slicer, or its anchor at the middle code: View.meet), its seed is searched again by the
   logic, and the slicers whose codes change are measured again as in 3 (their seed's clock
   buffer then carries only them); CLOSE_ROUNDS (2) rounds at the most, what is left unclosed
   said on stderr.
residual_offset_mv = |trip - target| of the worst of the four slicers, at each bracket's end
farther from the target, printed once per seed for any offset.
The cost (about 0.27 CPU-s a slicer and cycle of 125 ps at the 2 ps step in decks of four, on
this machine with other work on it, against 0.34 in the two decks of about 70 of before, the same
day: each slicer with its DAC, next stage and share of a clock buffer is about 85 FinFETs) and
what cut it are in docs/failures/ci-slicer-bench-cost.md.

    python3 benches/slicer.py [--corner tt|ss|ff] [--seeds N] [--cwire C] [--max-step S]   design run

Under the sign-off the seeds are always 1..32 at a largest time step of 2 ps; --seeds N (design
runs only) takes seeds 1..N, and --seeds 0 the nominal slicer alone (one figure), --max-step S a
smaller time step (for the time-step check; minbreak half of it). Without --seeds a design run
takes 1..32.
"""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import rxdeck  # noqa: E402
from icdqlink import logicsim, rx, spice  # noqa: E402

SEEDS = 32                     # the specification's mismatch run: seeds 1..32
PERIOD = 125e-12
T0 = 50e-12                    # first rising edge of the bench ck8 (its source starts 5 ps before)
PHASE = (0, 1, 0, 1)           # 0 even (ck8 rising), 1 odd (ck8 falling)
RADIX = 1.8
FIRST_STEP_FIRST = 16e-3       # the first transient's first step: its steps reach 35 mV either side of the target
LAST_STEP_FIRST = 0.9e-3       # and its last (6 decisions, a bracket of 1.5 mV: the search needs no finer)
WIDE_STEP_FIRST = 48e-3        # beyond that, again from 48 mV: 8 decisions reach 106 mV either side (1.4 mV)
FIRST_STEP = 3e-3              # the first step after trim: the steps reach 6.5 mV either side of the view's trip point
LAST_STEP = 0.2e-3             # and the last (6 decisions, a bracket of 0.29 mV on an ideal slicer)
WIDE_STEP = 32e-3              # beyond that, again from 32 mV: 10 decisions reach 72 mV either side (0.29 mV)
SETTLE_CYCLES = 1              # cycles at the start level before the first decision (the DACs start where they stand: kickback)
SAMPLE = 15e-12                # the equaliser's output is read this long after the evaluating ck8 edge
READ = 80e-12                  # q is read this long after the evaluating edge
RAMP = (82e-12, 92e-12)        # the target level's ramp, after the evaluating edge
SERVO = 4e-12                  # the pad source's servo time constant
TOL = 0.5e-3                   # a bracket after trim wider than this is said on stderr (its far end is judged)
OUT_STEP = 2.5e-12             # output grid (linearize)
BIT_R = 1e3                    # each code bit's source resistance (the lane's code bits have the same)
MAX_STEP = 2e-12               # the transients' largest step, minbreak half of it (2.5 ps collapsed once at ff)
WORKERS = 2                    # ngspice processes at once
DECK_SLICERS = 4               # the most slicers in one deck (one seed's four)
TABLE_SLICERS = (0, 2)         # the nominal trim table's slicers: 0 for the low threshold, 2 for the high


def schedule(first=FIRST_STEP, last=LAST_STEP):
    """The steps (V): `first` down by RADIX to the first at or below `last`, one a cycle."""
    steps = [first]
    while steps[-1] > last:
        steps.append(steps[-1] / RADIX)
    return steps


def decision_cycles(first=FIRST_STEP, last=LAST_STEP):
    """The cycle index (0 = the first evaluating edge) of each step's decision."""
    return [SETTLE_CYCLES - 1 + k for k in range(len(schedule(first, last)))]


def last_read(first=FIRST_STEP, last=LAST_STEP, odd=True, t0=T0):
    """The time at which the last decision is read: the odd phase's, half a cycle after the even
    phase's, where the transient holds an odd-phase slicer (odd), else the even phase's; t0 is the
    bench clock's first rising edge."""
    return t0 + decision_cycles(first, last)[-1] * PERIOD + (PERIOD / 2 if odd else 0.0) + READ


def run_length(first=FIRST_STEP, last=LAST_STEP, odd=True, t0=T0):
    """The transient's stop time: the last decision's read (last_read), and 10 ps."""
    return last_read(first, last, odd, t0) + 10e-12


class SeedCells:
    """The netlist of every seed's copies: {seed: cells text}. Copies of seed s are named
    NAME_s{s}_{j} (strongarm, refdac6, tspc_dff for slicer j) and rx_ckbuf_s{s}; with a sigma,
    every FinFET line of the copies gets its own delvtrand, drawn by numpy's default_rng(seed),
    in the order: rx_ckbuf, then for j = 0..3 strongarm, refdac6, tspc_dff, each copy's lines in
    netlist order. seed 0 is the nominal deck (no draws)."""
    ORDER = ("strongarm", "refdac6", "tspc_dff")

    def __init__(self, netlist_text, seeds, sigma):
        self.seeds, self.sigma = list(seeds), sigma
        self.bodies = {}
        for cell in ("rx_ckbuf",) + self.ORDER:
            m = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", netlist_text, re.M | re.S | re.I)
            if not m:
                raise spice.SpiceError(f"no .subckt {cell} to copy")
            self.bodies[cell] = m.group(0)
        self.draws = {}

    @staticmethod
    def name(cell, seed, j=None):
        return f"{cell}_s{seed}" if j is None else f"{cell}_s{seed}_{j}"

    def copies(self, seed):
        return [("rx_ckbuf", None)] + [(cell, j) for j in range(4) for cell in self.ORDER]

    def text(self, seed):
        rng = np.random.default_rng(seed) if seed else None
        out, draws = [], []
        for cell, j in self.copies(seed):
            body = re.sub(rf"^\.subckt\s+{cell}\b", f".subckt {self.name(cell, seed, j)}", self.bodies[cell],
                          flags=re.I | re.M)
            for line in body.splitlines():
                if rng is not None and re.match(r"^N\S+\s", line) and re.search(r"\b[np]mos_\w+", line):
                    value = rng.normal(0.0, self.sigma)
                    draws.append(value)
                    line = f"{line} delvtrand={value:.6f}"
                out.append(line)
        self.draws[seed] = draws
        return "\n".join(out) + "\n"


def dac_switch_nodes(netlist_text):
    """The bits k of refdac6 whose switch nodes cbK (the input inverter's output) and sK (the
    leg's driver output) are nets of its body; an operating point's starting guess
    (dac_nodeset) names only these."""
    m = re.search(r"^\.subckt\s+refdac6\s.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not m:
        raise spice.SpiceError("the netlist has no .subckt refdac6")
    body = m.group(0)
    return [k for k in range(6) if re.search(rf"\scb{k}\s", body) and re.search(rf"\ss{k}\s", body)]


def dac_nodeset(inst, code, vdd, vddq, nodes):
    """A .nodeset line for DAC instance `inst` at `code`: each bit k of `nodes` (code bit k set:
    cbK at 0 and sK at vddq; clear: cbK at vdd, sK at 0). A starting guess for the operating
    point alone (its solution is the same from any start that converges): with none, the direct
    Newton start met a singular matrix and ngspice fell back to gmin stepping."""
    bits = rx.code_bits(code, 6)[::-1]          # bits[k] is code bit k (code0 = the LSB)
    parts = []
    for k in nodes:
        on = bits[k]
        parts += [f"v({inst}.cb{k})={0.0 if on else vdd:g}", f"v({inst}.s{k})={vddq if on else 0.0:g}"]
    return [".nodeset " + " ".join(parts)] if parts else []


trim_width = rxdeck.trim_width     # the number of trim bits of strongarm (its ports trimK..trim0)


class Unit:
    """One slicer instance of a transient: seed, slicer j, trim and reference codes, the level it
    starts at (V at the pad), and its target."""

    def __init__(self, seed, j, trim, ref, start, target, group=0):
        self.seed, self.j, self.trim, self.ref, self.start, self.target = seed, j, trim, ref, start, target
        self.group = group          # instances of one seed in one group share a clock buffer


class Bench:
    def __init__(self, ctx, seeds, sigma):
        self.ctx, self.seeds, self.sigma = ctx, list(seeds), sigma
        self.cells = SeedCells(ctx.netlist_text, self.seeds, sigma)
        self.seed_text = {s: self.cells.text(s) for s in sorted(set(self.seeds) | {0})}
        self.trim_bits = trim_width(ctx.netlist_text)
        self.dac_nodes = dac_switch_nodes(ctx.netlist_text)
        self.targets = targets(ctx.vddq)
        self.kick = {}              # {slicer j: V}: its DAC's drop under its kickback (kickback)
        self.t0 = T0                # the bench clock's first rising edge
        self.cpu = 0.0

    # ---------------------------------------------------------------- decks
    def _head(self, title):
        self._ties = []
        return [f"* slicer bench: {title}", self.ctx.header, self.ctx.netlist_text,
                f"vdd vdd 0 {self.ctx.vdd}", f"vddq vddq 0 {self.ctx.vddq}", f"vhi hi 0 {self.ctx.vdd}", "vlo lo 0 0"]

    def _bits(self, code, width, owner):
        """The nets of one instance's code bits (owner names the instance): each bit its own net,
        behind its own BIT_R from the rail of its value (hi or lo), as the lane's code bits are,
        so that a slicer's kickback reaches only its own bits and no other slicer's. The
        resistors go into the deck with ties()."""
        nets = []
        for i, b in enumerate(rx.code_bits(code, width) if width else []):
            net = f"cb_{owner}_{i}"
            self._ties.append(f"rcb_{owner}_{i} {net} {'hi' if b else 'lo'} {BIT_R:g}")
            nets.append(net)
        return nets

    def ties(self):
        """The code bits' resistors of the deck being written (see _bits), once each."""
        out, self._ties = self._ties, []
        return out

    def _slicer(self, name, inp, inn, ck, trim, q, qb, cell):
        return " ".join([name, inp, inn, ck] + self._bits(trim, self.trim_bits, name) + [q, qb, "vdd", "0", cell])

    def op_deck(self, refs):
        """Every seed's four DACs at refs[seed][j]. The slicers are left out: a slicer loads its
        DAC with a gate only (with and without them the nominal DAC's 64 levels differ by less
        than 0.1 uV at tt), and 132 slicers with their floating reset nodes made the operating
        point slow to find."""
        lines = self._head("operating point of the DACs")
        for s in sorted(refs):
            lines.append(self.seed_text[s])
            for j in range(4):
                dac = SeedCells.name("refdac6", s, j)
                lines += [f"xd{s}_{j} {' '.join(self._bits(refs[s][j], 6, f'xd{s}_{j}'))} vr{s}_{j} vdd vddq 0 {dac}",
                          f"cwvr{s}_{j} vr{s}_{j} 0 {{cwire*cscale}}"]
                lines += dac_nodeset(f"xd{s}_{j}", refs[s][j], self.ctx.vdd, self.ctx.vddq, self.dac_nodes)
        lines += self.ties() + [".control", "op"]
        lines += [f"print v(vr{s}_{j})" for s in sorted(refs) for j in range(4)]
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n"

    def tran_deck(self, units, name, first, last, max_step=None, tstop=None):
        """One transient: every unit's slicer on its own successive-approximation source. The
        steps' rates are behavioural functions of time, which set no breakpoints (each source
        corner restarts the integration at a small step: a pwl source of the rates set 16 a
        cycle); the bench pair's pulses keep theirs, which carry the clock buffers through
        their edges (without them a buffer lightly loaded collapsed the step at 3 ps)."""
        vdd = self.ctx.vdd
        sched = schedule(first, last)
        cycles = decision_cycles(first, last)
        tstop = run_length(first, last, any(PHASE[u.j] for u in units), self.t0) if tstop is None else tstop
        lines = self._head("trip points on successive-approximation sources")
        for s in sorted({u.seed for u in units}):
            lines.append(self.seed_text[s])
        lines += [f"vck8 s8 0 pulse(0 {vdd} {self.t0 - 5e-12:.4e} 10p 10p 52.5p 125p)",
                  f"vck8b s8b 0 pulse({vdd} 0 {self.t0 - 5e-12:.4e} 10p 10p 52.5p 125p)", "vck2 ck2 0 0"]
        # the step of each phase as a rate (V/s) during its ramps; the source integrates it
        for ph in (0, 1):
            pts = ["0 0"]
            for step, n in zip(sched, cycles):
                edge = self.t0 + n * PERIOD + ph * PERIOD / 2
                a, b = edge + RAMP[0], edge + RAMP[1]
                rate = step / (b - a - 2e-12)
                pts += [f"{a:.5e} 0", f"{a + 2e-12:.5e} {rate:.6e}", f"{b - 2e-12:.5e} {rate:.6e}", f"{b:.5e} 0"]
            lines.append(f"bstep{ph} stp{ph} 0 v=pwl(time, {', '.join(p.replace(' ', ', ') for p in pts)})")
        groups = {}
        for k, u in enumerate(units):
            groups.setdefault((u.seed, u.group), []).append((k, u))
        for g, ((s, tg), members) in enumerate(sorted(groups.items())):
            ck = SeedCells.name("rx_ckbuf", s)
            lines += [f"rck8_{g} s8 ck8_{g} 50", f"rck8b_{g} s8b ck8b_{g} 50",
                      f"xck{g} ck8_{g} ck8b_{g} ck2 cke{g} cko{g} ckd{g} ckr{g} ckt{g} ck2i{g} vdd 0 {ck}"]
            for net in ("ck8_", "ck8b_", "cke", "cko", "ckd", "ckr", "ckt", "ck2i"):
                lines.append(f"cw_{net}{g} {net}{g} 0 {{cwire*cscale}}")
            for k, u in members:
                ph = PHASE[u.j]
                clock, shift = (f"cko{g}", f"ckr{g}") if ph else (f"cke{g}", f"ckd{g}")
                sa = SeedCells.name("strongarm", s, u.j)
                dac = SeedCells.name("refdac6", s, u.j)
                ff = SeedCells.name("tspc_dff", s, u.j)
                lines += [f"xd{k} {' '.join(self._bits(u.ref, 6, f'xd{k}'))} vr{k} vdd vddq 0 {dac}",
                          f"cwvr{k} vr{k} 0 {{cwire*cscale}}",
                          f"csar{k} l{k} 0 1",
                          f"bsar{k} 0 l{k} i=-v(stp{ph})*tanh((v(q{k})-{vdd / 2:.4f})*40)",
                          f"csrv{k} ps{k} 0 1",
                          f"bsrv{k} 0 ps{k} i=(v(l{k})-v(e{k})/{self.gain:.6f})/{SERVO:.3e}",
                          f"rsrc{k} ps{k} pad{k} 25", f"cwpad{k} pad{k} 0 {{cwire*cscale}}",
                          f"xe{k} pad{k} in{k} 0 rx_ctle", f"cwin{k} in{k} 0 {{cwire*cscale}}",
                          f"xr{k} pad{k} e{k} 0 rx_ctle", f"cwe{k} e{k} 0 {{cwire*cscale}}",
                          self._slicer(f"xs{k}", f"in{k}", f"vr{k}", clock, u.trim, f"q{k}", f"qb{k}", sa),
                          f"cwq{k} q{k} 0 {{cwire*cscale}}", f"cwqb{k} qb{k} 0 {{cwire*cscale}}",
                          f"xf{k} q{k} {shift} f{k} vdd 0 {ff}", f"cwf{k} f{k} 0 {{cwire*cscale}}",
                          f".ic v(l{k})={u.start:.7f} v(ps{k})={u.start:.7f} v(pad{k})={u.start:.7f} v(in{k})={u.start * self.gain:.7f} "
                          f"v(e{k})={u.start * self.gain:.7f} "
                          f"v(vr{k})={self.dac_at(u) - self.kick.get(u.j, 0.0):.7f}"]
        probes = " ".join(f"v(e{k}) v(q{k}) v(vr{k})" for k in range(len(units)))
        step = MAX_STEP if max_step is None else max_step
        lines += self.ties()
        lines += [f".options minbreak={step / 2:.3e}", f".tran {OUT_STEP:.3e} {tstop:.5e} 0 {step:.3e} uic", ".control", "run",
                  "linearize", "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.sar.txt {probes}", ".endc", ".end"]
        return "\n".join(lines) + "\n", tstop

    # ---------------------------------------------------------------- runs
    def gain_op(self):
        """The equaliser's DC gain, sin / pad, from an operating point with a slicer on sin."""
        lines = self._head("the equaliser's DC gain")
        lines += [f"vg sg 0 {self.targets[0]:.6f}", "rg sg gpad 25", "xg gpad gsin 0 rx_ctle",
                  self._slicer("xgs", "gsin", "gsin", "hi", 0, "gq", "gqb", "strongarm")]
        lines += self.ties() + [".control", "op", "print v(gpad) v(gsin)", ".endc", ".end"]
        log = self._run("\n".join(lines) + "\n", "slicer_gain")
        found = dict(re.findall(r"^v\((\w+)\)\s*=\s*(\S+)\s*$", log, re.M))
        try:
            self.gain = float(found["gsin"]) / float(found["gpad"])
        except (KeyError, ValueError, ZeroDivisionError):
            raise spice.SpiceError("the equaliser's operating point is missing from its log")
        if not 0.1 < self.gain <= 1.0:
            raise spice.SpiceError(f"the equaliser's DC gain {self.gain:.4f} is not between 0.1 and 1")
        return self.gain

    def nominal_dac(self):
        """The nominal refdac6's 64 settled levels (no mismatch; no slicer, see op_deck)."""
        lines = self._head("the nominal DAC at every code")
        for c in range(64):
            lines.append(f"xn{c} {' '.join(self._bits(c, 6, f'xn{c}'))} n{c} vdd vddq 0 refdac6")
            lines += dac_nodeset(f"xn{c}", c, self.ctx.vdd, self.ctx.vddq, self.dac_nodes)
        lines += self.ties() + [".control", "op"] + [f"print v(n{c})" for c in range(64)] + [".endc", ".end"]
        log = self._run("\n".join(lines) + "\n", "slicer_dac")
        found = {int(c): float(v) for c, v in re.findall(r"^v\(n(\d+)\)\s*=\s*(\S+)\s*$", log, re.M)}
        if sorted(found) != list(range(64)):
            raise spice.SpiceError("the nominal DAC's levels are missing from its log")
        return [found[c] for c in range(64)]

    def _run(self, deck, name):
        text, cpu = spice.run_counted(deck, self.ctx.folder, name)
        self.cpu += cpu
        print(f"slicer bench: {name}: {cpu:.1f} CPU-s of ngspice", file=sys.stderr)
        return text

    def transients(self, units, name, first, last):
        """The units' trip points, the units split over decks of at most DECK_SLICERS slicers
        (deck_parts), WORKERS of them run at once."""
        parts = deck_parts(units, DECK_SLICERS, WORKERS)
        jobs = [(self.transient, (mine, f"{name}_{i}", first, last)) for i, mine in enumerate(parts)]
        got = parallel(jobs)
        by_unit = {}
        for (_, (mine, *_)), trips in zip(jobs, got):
            for u, t in zip(mine, trips):
                by_unit[id(u)] = t
        return [by_unit[id(u)] for u in units]

    def measure(self, units, name, first, last, wide):
        """The units' trip points on the schedule (first, last); those beyond its reach measured
        again on the wide one (wide, last), in a transient of their own (name + "w"), which
        gives their figures. A trip point beyond both stays a bound (sar_trip's inside False)."""
        trips = self.transients(units, name, first, last)
        out = beyond(units, trips)
        if out:
            print(f"slicer bench: {name}: {len(out)} trip points beyond {1e3 * sum(schedule(first, last)):.0f} mV "
                  "of their start; measured again on the wide schedule", file=sys.stderr)
            again = dict(zip(map(id, out), self.transients(out, name + "w", wide, last)))
            trips = [again.get(id(u), t) for u, t in zip(units, trips)]
        return trips

    def search(self, first, refs0, dac_nom, gain, shift, seeds=None, scale=None, tag="logic"):
        """{(seed, j): (trim, ref)}: the logic's own search (tb/train_tb.sv in mode slicer: the
        slicer calibration command of the rtl/ of the project, in Verilator: icdqlink.logicsim), on views of eight seeds
        each (one seed a DQ), at most WORKERS runs at once. Each seed's DAC levels are the nominal
        DAC's, shifted by the seed's own level at its first code (from the first operating
        point), referred to the pad through the equaliser's DC gain; its trim table is the nominal slicers' (the first transient),
        times scale[(seed, j)] where given (the closing: View)."""
        template = (ROOT / "tests" / "cases" / "analog_view_tt.txt").read_text()
        seeds = self.seeds if seeds is None else seeds
        scale = scale or {}
        groups = [seeds[i:i + 8] for i in range(0, len(seeds), 8)]
        jobs = []
        for g, group in enumerate(groups):
            rows = []
            for seed in group:
                dq = []
                for j in range(4):
                    lv = np.array(dac_nom) + (self.levels0[seed][j] - dac_nom[refs0[j]])
                    a = scale.get((seed, j), 1.0)
                    dq.append({"dac": list(lv / gain), "code": refs0[j], "trip": first[(seed, j)],
                               "trim": [a * v for v in shift[j]]})
                rows.append(dq)
            folder = self.ctx.folder / f"{tag}_{g}"
            folder.mkdir(parents=True, exist_ok=True)
            view = folder / "slicer_view.txt"
            view.write_text(rx.slicer_view(template, self.ctx.corner, self.ctx.vddq, rows, 2 ** self.trim_bits))
            jobs.append((logicsim.run_slicer, (view, folder, refs0[0], refs0[2])))
        if groups:
            first_image = self.ctx.folder / "logic_0" / logicsim.IMAGE
            logicsim.compile_tb(first_image.parent)
            for g in range(len(groups)):
                image = self.ctx.folder / f"{tag}_{g}" / logicsim.IMAGE
                if not image.exists():
                    image.symlink_to(first_image)
        got = parallel(jobs)
        out = {}
        for g, (group, codes) in enumerate(zip(groups, got)):
            if codes["fail"]:
                print(f"slicer bench: the logic's slicer calibration on view {g} (seeds {group[0]}..{group[-1]}) "
                      "ended with its failure flag; its codes are measured as they stand", file=sys.stderr)
            for k, seed in enumerate(group):
                for j in range(4):
                    out[(seed, j)] = (codes["trim"][(k, j)], codes["ref"][(k, j)])
        return out

    def operating_point(self, refs):
        log = self._run(self.op_deck(refs), "slicer_op")
        found = {m.group(1): float(m.group(2)) for m in re.finditer(r"^v\((\w+)\)\s*=\s*(\S+)\s*$", log, re.M)}
        try:
            self.levels = {s: [found[f"vr{s}_{j}"] for j in range(4)] for s in refs}
        except KeyError as e:
            raise spice.SpiceError(f"the operating point's log has no {e.args[0]}")
        self.refs_op = refs

    def kickback(self, refs, positions=(0, 1, 2, 3), name="slicer_kick"):
        """The drop of each slicer position's DAC output below its operating point under its
        slicer's kickback, in the steady state, just before the slicer's evaluating edge:
        self.kick = {j: V}, which every later transient takes off its DACs' starting levels (.ic),
        so that a DAC (its 20 kohm and 50 fF settle in about 1 ns) starts where it stands while
        its slicer runs, not at its operating point, from which it drifted through a whole run
        (by 3.1 mV at the slicer, 3.6 mV at the pad, over ten cycles at ff in the nominal deck)
        and the decisions of a run's start and end disagreed about its trip point. From one short
        transient of the nominal slicers (seed 0) at refs[j], one on each position j, on one
        clock buffer, their inputs held at their targets: at the second evaluating edge of each
        one's phase, 1 ps before it, the DAC output's steady level (icdqlink.rx.steady_level:
        its level less its mean over the period centred there less its operating point)."""
        mid = 2 ** self.trim_bits // 2
        units = [Unit(0, j, mid, refs[j], self.targets[j], self.targets[j], 1) for j in positions]
        self.kick = {}
        tstop = self.t0 + 2 * PERIOD + 10e-12
        deck, _ = self.tran_deck(units, name, FIRST_STEP, FIRST_STEP, tstop=tstop)
        self._run(deck, name)
        data = spice.read_wrdata(self.ctx.folder / f"{name}.sar.txt", [f"v(vr{k})" for k in range(len(units))])
        kick = {}
        for k, u in enumerate(units):
            at = self.t0 + PERIOD + PHASE[u.j] * PERIOD / 2 - 1e-12
            v_op = self.dac_at(u)
            kick[u.j] = v_op - rx.steady_level(data["time"], data[f"v(vr{k})"], at, PERIOD, v_op)
        self.kick = kick
        print("slicer bench: each DAC's drop under its slicer's kickback (mV): " +
              " ".join(f"slicer {j}: {1e3 * v:.2f}" for j, v in sorted(kick.items())), file=sys.stderr)
        return kick

    def dac_at(self, unit):
        """The settled DAC level of a unit: from the operating point where it was taken at that
        code, else the nominal R-2R level shifted by the seed's measured level at its first code."""
        base = self.refs_op[unit.seed][unit.j]
        v0 = self.levels[unit.seed][unit.j]
        return v0 + (unit.ref - base) * self.ctx.vddq / 128

    def transient(self, units, name, first, last):
        deck, tstop = self.tran_deck(units, name, first, last)
        try:
            self._run(deck, name)
        except spice.SpiceError as e:
            # a step collapse ("Timestep too small") is run again once at half the largest step,
            # which the bench's time-step check holds to (docs/receive.md); any other failure,
            # or a second collapse, stands
            if "Timestep too small" not in str(e):
                raise
            print(f"slicer bench: {name}: the step collapsed at {1e12 * MAX_STEP:g} ps ({str(e)[-120:]}); "
                  f"run again at {0.5e12 * MAX_STEP:g} ps", file=sys.stderr)
            deck, tstop = self.tran_deck(units, name, first, last, MAX_STEP / 2)
            self._run(deck, name)
        names = [f"v(e{k})" for k in range(len(units))] + [f"v(q{k})" for k in range(len(units))]
        data = spice.read_wrdata(self.ctx.folder / f"{name}.sar.txt", names)
        t = data["time"]
        trips = []
        cycles = decision_cycles(first, last)
        if t[-1] < last_read(first, last, any(PHASE[u.j] for u in units), self.t0):
            raise spice.SpiceError(f"{name}: the run ends before the last decision")
        for k, u in enumerate(units):
            edge0 = self.t0 + PHASE[u.j] * PERIOD / 2
            # the pad level that, settled, gives the equaliser's output at the sampling instant (the
            # level at the sampling instant over the equaliser's gain), the decision read at READ:
            # the same reading as the model's trip points (icdqlink.rx.sar_trip_read)
            trips.append(rx.sar_trip_read(t, data[f"v(e{k})"], data[f"v(q{k})"], [edge0 + n * PERIOD for n in cycles],
                                          SAMPLE, READ, self.ctx.vdd, self.gain))
        return trips


def deck_parts(units, most, workers):
    """The units in decks: the units that share a clock buffer (one seed's group) stay in one
    deck; as many decks as `most` slicers a deck and `workers` need (at least `workers`, unless
    there are fewer groups), the largest groups first, each to the deck with the fewest units so
    far; each deck's units in their given order. A deck costs more a slicer the larger it is
    (docs/failures/ci-slicer-bench-cost.md), so small decks run WORKERS at a time."""
    if most < 1 or workers < 1:
        raise ValueError("deck_parts: most and workers must be at least 1")
    groups = {}
    for k, u in enumerate(units):
        groups.setdefault((u.seed, u.group), []).append(k)
    if any(len(g) > most for g in groups.values()):
        raise ValueError(f"deck_parts: a clock buffer's group holds more than {most} slicers")
    n = min(len(groups), max(workers, -(-len(units) // most)))
    parts = [[] for _ in range(n)]
    for key in sorted(groups, key=lambda g: (-len(groups[g]), g)):
        mine = min((p for p in parts if len(p) + len(groups[key]) <= most), key=len, default=None)
        if mine is None:
            parts.append([])
            mine = parts[-1]
        mine.extend(groups[key])
    return [[units[k] for k in sorted(p)] for p in parts if p]


def split(items, parts):
    """items in `parts` runs of nearly equal length, in order."""
    k, r = divmod(len(items), parts)
    out, a = [], 0
    for i in range(parts):
        b = a + k + (1 if i < r else 0)
        if b > a:
            out.append(items[a:b])
        a = b
    return out


def parallel(jobs):
    """Run [(function, args)] at most WORKERS at once; their results in order."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(f, *a) for f, a in jobs]
        return [f.result() for f in futures]


def run(ctx, seeds, sigma, log=sys.stderr):
    """The bench on these seeds (0: the nominal deck): returns the figure of each seed, in order."""
    bench = Bench(ctx, seeds, sigma)
    if bench.trim_bits != logicsim.TRIM_W:
        raise spice.SpiceError(f"strongarm's trim has {bench.trim_bits} bits, the logic's TRIM_W {logicsim.TRIM_W}: "
                               "the logic cannot search it")
    gain = bench.gain_op()
    refs0 = nominal_refs(bench.targets, gain, ctx.vddq)
    dac_nom = bench.nominal_dac()
    n_trim = 2 ** bench.trim_bits
    mid = n_trim // 2
    # first transient: every slicer at its nominal reference and the middle trim code, and the
    # nominal slicers (no mismatch) at each code of TRIM_TABLE, for the trim's step
    table = trim_table_codes(bench.trim_bits)
    bench.operating_point({s: refs0 for s in sorted(set(seeds) | {0})})
    bench.kickback(refs0)
    units = [Unit(s, j, mid, refs0[j], bench.targets[j], bench.targets[j]) for s in seeds for j in range(4)]
    # the nominal table: slicers 0 and 2 (the odd-phase slicers 1 and 3 are the same circuits)
    units += [Unit(0, j, t, refs0[j], bench.targets[j], bench.targets[j], g + 1)
              for g, t in enumerate(table) for j in TABLE_SLICERS]
    trips = bench.measure(units, "slicer_sar1", FIRST_STEP_FIRST, LAST_STEP_FIRST, WIDE_STEP_FIRST)
    first, nominal = {}, {}
    for u, (trip, width, inside) in zip(units, trips):
        if not inside:
            print(f"seed {u.seed} slicer {u.j} trim {u.trim}: trip point beyond the source's range "
                  f"({1e3 * trip:.1f} mV at its edge)", file=log)
        if u.seed == 0 and u.group > 0:
            nominal[(u.j, u.trim)] = trip
        if u.seed in seeds and u.trim == mid and u.group == 0:
            first[(u.seed, u.j)] = trip
    shift = {j: trim_shift({c: nominal[(TABLE_SLICERS[j // 2], c)] for c in table}, n_trim, mid) for j in range(4)}
    print("nominal trim table (trip - trip at the middle code, mV): " +
          "; ".join(f"slicer {j}: " + " ".join(f"{1e3 * shift[j][t]:.1f}" for t in range(n_trim)) for j in range(4)),
          file=log)
    # the search: the logic's, on each seed's measured levels and the nominal trim table
    bench.levels0 = {s: list(v) for s, v in bench.levels.items()}
    view = View(first, shift, dac_nom, refs0, gain)
    codes = bench.search(view.first, refs0, dac_nom, gain, shift, scale=view.scale)
    # second transient: every slicer at its codes
    bench.operating_point({s: [codes[(s, j)][1] for j in range(4)] for s in seeds})
    units = [Unit(s, j, *codes[(s, j)], view.trip((s, j), *codes[(s, j)]), bench.targets[j])
             for s in seeds for j in range(4)]
    trips = bench.measure(units, "slicer_sar2", FIRST_STEP, LAST_STEP, WIDE_STEP)
    # the search closed on each slicer's own trip point at the codes it chose
    units, trips = close(bench, units, trips, codes, view, refs0, dac_nom, gain, shift, log)
    results = []
    for s in seeds:
        mine = [(u, t) for u, t in zip(units, trips) if u.seed == s]
        # each slicer's residual at its bracket's end farther from the target: a bound from above
        edges = [rx.far_edge(t, width, u.target) for u, (t, width, _) in mine]
        value, worst = rx.residual_offset_mv(edges, [u.target for u, _ in mine])
        for u, (t, width, inside) in mine:
            if not inside:
                print(f"seed {s} slicer {u.j}: trip point after trim beyond the source's range: the "
                      f"residual is at least the figure", file=log)
            elif width > TOL:
                print(f"seed {s} slicer {u.j}: the trip point's bracket is {1e3 * width:.2f} mV wide (its "
                      f"decisions disagree over that span), more than {1e3 * TOL:.1f} mV: the residual is "
                      "taken at its far end", file=log)
        print(f"seed {s}: trim {[codes[(s, j)][0] for j in range(4)]} ref {[codes[(s, j)][1] for j in range(4)]} "
              f"untrimmed_mv {[round(1e3 * (first[(s, j)] - bench.targets[j]), 1) for j in range(4)]} "
              f"after_mv {[round(1e3 * (t - u.target), 2) for u, (t, _, _) in mine]} "
              f"width_mv {[round(1e3 * w, 2) for _, (_, w, _) in mine]} worst slicer {worst}", file=log)
        results.append(value)
    print(f"slicer bench: {len(seeds)} seeds, {bench.cpu / 60:.1f} CPU-minutes of ngspice", file=log)
    return results


CLOSE_TOL = 0.5e-3             # a view this far from a slicer's measured trip point at its codes is closed on it
CLOSE_ROUNDS = 2               # searches again at the most (each one measures only the slicers it moved)


class View:
    """What the logic's search sees of each slicer (seed, j) (Bench.search, icdqlink.rx.
    slicer_view): its trip point `first[(seed, j)]` at the middle trim code and its reference code
    refs0[j], the nominal DAC's steps (dac_nom, referred to the pad through the gain) and the
    nominal trim table shift[j] times `scale[(seed, j)]` (1 unless set). trip(...) is the trip
    point that the view gives at a pair of codes."""

    def __init__(self, first, shift, dac_nom, refs0, gain):
        self.first, self.scale = dict(first), {}
        self.shift, self.dac_nom, self.refs0, self.gain = shift, list(dac_nom), list(refs0), gain

    def trip(self, key, trim, ref):
        j = key[1]
        return (self.first[key] + (self.dac_nom[ref] - self.dac_nom[self.refs0[j]]) / self.gain +
                self.scale.get(key, 1.0) * self.shift[j][trim])

    def errors(self, units, trips):
        """{(seed, j): measured trip point - the view's at the unit's codes} for every unit
        measured inside its source's range."""
        return {(u.seed, u.j): t - self.trip((u.seed, u.j), u.trim, u.ref)
                for u, (t, _, inside) in zip(units, trips) if inside}

    def meet(self, unit, measured):
        """The view made to give `measured` at the unit's codes: the table's scale where the unit's
        trim moves the table by 1 mV or more (within 0.25 to 4, the anchor taking the rest), else
        its anchor (the trip point at the middle code)."""
        key, j = (unit.seed, unit.j), unit.j
        base = self.first[key] + (self.dac_nom[unit.ref] - self.dac_nom[self.refs0[j]]) / self.gain
        step = self.shift[j][unit.trim]
        if abs(step) >= 1e-3:
            self.scale[key] = float(min(4.0, max(0.25, (measured - base) / step)))
        self.first[key] += measured - self.trip(key, unit.trim, unit.ref)


def error_summary(errors):
    """'n slicers: mean, sd, least, greatest (mV)' of {(seed, j): V}."""
    e = 1e3 * np.array(list(errors.values()) or [np.nan])
    return (f"{len(errors)} slicers, mean {np.mean(e):+.2f} sd {np.std(e):.2f} least {np.min(e):+.2f} "
            f"greatest {np.max(e):+.2f} mV")


def close(bench, units, trips, codes, view, refs0, dac_nom, gain, shift, log=sys.stderr):
    """The search closed on each slicer's own trip point at the codes it chose. The second
    transient gives each slicer's trip point at its codes; where the view that the search ran on
    gives one more than CLOSE_TOL from it (the error that the nominal table, the first
    measurement and the nominal DAC's steps make there), the view is made to meet it
    (View.meet), that slicer's seed is searched again, and the slicers whose codes change are
    measured at their new codes (and their views checked again, CLOSE_ROUNDS rounds at the
    most). Returns the units and trip points as they then stand; what is left unclosed is said
    on stderr."""
    for r in range(1, CLOSE_ROUNDS + 1):
        errors = view.errors(units, trips)
        print(f"slicer bench: the view's error at the codes searched{' (the nominal table)' if r == 1 else ''}, "
              f"round {r}: {error_summary(errors)}", file=log)
        off = {k: e for k, e in errors.items() if abs(e) > CLOSE_TOL}
        if not off:
            return units, trips
        for u, (t, _, inside) in zip(units, trips):
            if (u.seed, u.j) in off:
                view.meet(u, t)
        seeds = sorted({s for s, _ in off})
        new = bench.search(view.first, refs0, dac_nom, gain, shift, seeds=seeds, scale=view.scale, tag=f"close{r}")
        moved = changed(codes, new)
        print(f"slicer bench: closing round {r}: {len(off)} slicers' views met their trip points, {len(seeds)} seeds "
              f"searched again, {len(moved)} slicers at other codes: " +
              ", ".join(f"seed {s} slicer {j}" for s, j in moved), file=log)
        units, trips = remeasure(bench, units, trips, codes, new, f"slicer_sar{r + 2}", view.trip)
        if not moved:
            return units, trips
    errors = view.errors(units, trips)
    left = {k: e for k, e in errors.items() if abs(e) > CLOSE_TOL}
    print(f"slicer bench: after {CLOSE_ROUNDS} rounds, the view's error at the codes: {error_summary(errors)}; "
          f"left above {1e3 * CLOSE_TOL:.1f} mV: " +
          (", ".join(f"seed {s} slicer {j} {1e3 * e:+.2f} mV" for (s, j), e in sorted(left.items())) or "none"),
          file=log)
    return units, trips


def changed(codes, new):
    """The slicers (seed, j) whose codes a search again changed, in order."""
    return sorted(k for k, c in new.items() if codes.get(k) != c)


def remeasure(bench, units, trips, codes, new, name="slicer_sar3", start=None):
    """After a search again: codes takes the new codes, and the slicers whose codes changed are
    measured again (their seeds' DAC levels from an operating point at the new codes), as the
    second transient measures, each from start((seed, j), trim, ref) (the view's trip point
    there; its target where not given); returns the units and trips with theirs replaced (the
    others as measured)."""
    moved = changed(codes, new)
    codes.update(new)
    if not moved:
        return units, trips
    seeds = sorted({s for s, _ in moved})
    bench.operating_point({s: [codes[(s, j)][1] for j in range(4)] for s in seeds})
    again = [Unit(s, j, *codes[(s, j)], start((s, j), *codes[(s, j)]) if start else bench.targets[j], bench.targets[j])
             for s, j in moved]
    got = dict(zip(moved, bench.measure(again, name, FIRST_STEP, LAST_STEP, WIDE_STEP)))
    units, trips = list(units), list(trips)
    for k, u in enumerate(units):
        if (u.seed, u.j) in got:
            units[k] = next(v for v in again if (v.seed, v.j) == (u.seed, u.j))
            trips[k] = got[(u.seed, u.j)]
    return units, trips


def beyond(units, trips):
    """The units whose trip point lies beyond the levels tried (sar_trip's inside False), in order."""
    return [u for u, (_, _, inside) in zip(units, trips) if not inside]


def trim_shift(trips, n, mid):
    """The trim table (trip point at each code less the trip point at `mid`) from the trip points
    measured at the codes of trim_table_codes: an odd code takes the even code below it plus the
    lowest bit's step, trips[n - 1] - trips[n - 2]. A missing code raises ValueError."""
    if n == 1:
        return [0.0]
    need = trim_table_codes(int(round(np.log2(n))))
    if sorted(trips) != need:
        raise ValueError(f"trim table: codes {sorted(trips)} measured, {need} needed")
    bit0 = trips[n - 1] - trips[n - 2]
    full = [trips[c] if c in trips else trips[c - 1] + bit0 for c in range(n)]
    return [v - full[mid] for v in full]


def trim_table_codes(bits):
    """The trim codes at which the nominal slicers are measured: the even codes and the last; an odd
    code's trip point is the even code's below it plus the lowest bit's step, code 15's less
    code 14's (trim_shift)."""
    n = 2 ** bits
    return sorted(set(range(0, n, 2)) | {n - 1}) if bits else [0]


def targets(vddq):
    """The four slicers' targets at the pad: VDDQ/8 (0, 1) and 3 VDDQ/8 (2, 3)."""
    return [vddq / 8, vddq / 8, 3 * vddq / 8, 3 * vddq / 8]


def nominal_refs(targets_v, gain, vddq):
    """The reference code whose ideal DAC level (code x VDDQ/128), referred to the pad through the
    equaliser's DC gain, is nearest each target."""
    return [int(min(63, max(0, round(t * gain / (vddq / 128))))) for t in targets_v]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, default=None, help="design runs: seeds 1..N (0: the nominal deck)")
    parser.add_argument("--cwire", type=float)
    parser.add_argument("--max-step", type=float, help="design runs: the transients' largest time step (s)")
    args, _ = parser.parse_known_args()
    signoff = "SIGNOFF_HEADER" in os.environ
    global MAX_STEP
    try:
        if signoff and (args.seeds is not None or args.max_step is not None):
            raise spice.SpiceError("--seeds and --max-step are for design runs: the sign-off always runs seeds 1..32")
        if args.max_step is not None:
            if not 0.1e-12 <= args.max_step <= MAX_STEP:
                raise spice.SpiceError(f"--max-step must lie in [0.1, {1e12 * MAX_STEP:g}] ps")
            MAX_STEP = args.max_step
        n = SEEDS if signoff or args.seeds is None else args.seeds
        sigma = float(os.environ["SIGNOFF_VT_SIGMA"]) if signoff else 0.015
        ctx = rxdeck.Context("slicer")
        seeds = list(range(1, n + 1)) if n else [0]
        results = run(ctx, seeds, sigma)
    except (spice.SpiceError, ValueError, OSError) as e:
        rxdeck.fail(str(e))
    for value in results:
        print(f"residual_offset_mv = {value:.3f}")


if __name__ == "__main__":
    main()
