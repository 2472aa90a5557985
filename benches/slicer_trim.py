#!/usr/bin/env python3
"""slicer_trim bench: the nominal slicer's own trim, its trip point at the pad at every trim code,
and the trim's least step.

The specification's bench slicer_trim (section "How each row is measured"): the nominal slicer
(no mismatch draw: seed 0 of the slicer bench) with its reference DAC, clock buffers, next stage
and receive equaliser as in the slicer bench, at the corner. The decks are the slicer bench's own
(benches/slicer.py: Bench, its operating points and transients, each slicer on its own
successive-approximation source behind 25 ohm at its own pad, its own copy of rx_ctle and a
replica of it, its own refdac6 and tspc_dff, every code bit its own net behind 1 kohm from its
rail, the bench pair of 8 GHz clocks behind 50 ohm into rx_ckbuf). For each code k of the
slicer's own trim (trimK..trim0, read from the ports of strongarm in the netlist, so any width)
the trip point T(k) at the pad is found by successive approximation, the reference held at its
nominal code (the code whose ideal DAC level, referred to the pad through the equaliser's DC
gain, is nearest the target: VDDQ/8 for the low threshold, 3 VDDQ/8 for the high one). Each code
is measured at both thresholds, on dq_rx's slicer 0 (low) and slicer 2 (high), both on the even
phase, the pair of one code on one clock buffer as dq_rx's even slicers share theirs; decks of
two codes (four slicers), two at once.

Schedule: the DACs start where they stand under their slicers' kickback (slicer.Bench.kickback,
from a short transient of the nominal slicers), the first decision at the first evaluating edge,
which comes at T0 (100 ps: at the slicer bench's 50 ps, the clock buffers not yet settled from
the run's start at rest, that first decision stood about 1 mV off the later ones for some codes,
the step's own size at this trim); from the target, 10 decisions from FIRST_STEP (32 mV) down by the slicer bench's radix (1.8),
which reach 72 mV either side of the target, to a bracket of 0.29 mV on an ideal slicer (the
specification's 0.5 mV or finer). A trip point beyond that range is measured again on the wide
schedule, WIDE_FIRST (48 mV, 108 mV either side) to 0.24 mV; one beyond that too fails the bench
(no figure).

step_min_mv = the least of (T(k+1) - T(k)) x sign(T(last) - T(0)) over k (icdqlink.rx.
trim_step_min_mv), the lesser of the two thresholds' figures: negative where the trim is not
monotonic. A bracket wider than TOL (0.5 mV: decisions that disagree over a span) enters its two
steps at its end nearer each neighbour, a bound from below, said on stderr. Each threshold's
table, T(k) - target in mV, goes to stderr with the least step and where it lies.

    python3 benches/slicer_trim.py [--corner tt|ss|ff] [--cwire C] [--max-step S]   design run

Under the sign-off the largest time step is the slicer bench's (2 ps); --max-step S (design runs
only) a smaller one, for the time-step check.
"""
import argparse
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import rxdeck  # noqa: E402
import slicer  # noqa: E402
from icdqlink import rx, spice  # noqa: E402

FIRST_STEP = 32e-3        # the first step: the steps reach 72 mV either side of the target
LAST_STEP = 0.2e-3        # and the last (10 decisions, a bracket of 0.29 mV on an ideal slicer)
WIDE_FIRST = 48e-3        # a trip point beyond that range: again from 48 mV (108 mV either side)
TOL = 0.5e-3              # the specification's resolution of a trip point
T0 = 100e-12              # the bench clock's first rising edge (the slicer bench's 50 ps, and 50 more)
THRESHOLDS = (("low", 0), ("high", 2))    # (name, dq_rx's slicer): both on the even phase


def units(trim_bits, refs, targets_v):
    """The transient's slicers: for each trim code k (0 .. 2^trim_bits - 1) and each threshold,
    the nominal slicer (seed 0) at code k, its reference held at refs[j], starting at its
    target; the two of one code share a clock buffer (group k + 1)."""
    if trim_bits < 1:
        raise spice.SpiceError("strongarm has no trim ports (trimK..trim0): there is no trim to measure")
    return [slicer.Unit(0, j, k, refs[j], targets_v[j], targets_v[j], k + 1)
            for k in range(2 ** trim_bits) for _, j in THRESHOLDS]


def measure(bench, mine):
    """The trip points (trip, width, inside) of the units: on the schedule, those beyond its reach
    again on the wide one (Bench.measure); a trip point beyond both fails."""
    trips = bench.measure(mine, "trim_sar", FIRST_STEP, LAST_STEP, WIDE_FIRST)
    out = slicer.beyond(mine, trips)
    if out:
        raise spice.SpiceError("trip points beyond the wide schedule's reach too: " +
                               ", ".join(f"slicer {u.j} trim {u.trim}" for u in out))
    return trips


def reach(first, last):
    """How far from its start level the schedule's steps reach either way (V)."""
    return sum(slicer.schedule(first, last))


def tables(mine, trips, trim_bits):
    """{threshold name: (trips in code order, widths in code order)}; a code measured twice or
    not at all raises ValueError."""
    n = 2 ** trim_bits
    out = {}
    for name, j in THRESHOLDS:
        got = {u.trim: t for u, t in zip(mine, trips) if u.j == j}
        if sorted(got) != list(range(n)):
            raise ValueError(f"{name} threshold: codes {sorted(got)} measured, 0..{n - 1} needed")
        out[name] = ([got[k][0] for k in range(n)], [got[k][1] for k in range(n)])
    return out


def run(ctx, log=sys.stderr):
    """The bench: returns step_min_mv (the lesser threshold's)."""
    bench = slicer.Bench(ctx, [0], 0.0)
    bench.t0 = T0
    gain = bench.gain_op()
    refs = slicer.nominal_refs(bench.targets, gain, ctx.vddq)
    bench.operating_point({0: refs})
    bench.kickback(refs, [j for _, j in THRESHOLDS])
    mine = units(bench.trim_bits, refs, bench.targets)
    trips = measure(bench, mine)
    figures = {}
    for name, (t, w) in tables(mine, trips, bench.trim_bits).items():
        j = dict(THRESHOLDS)[name]
        value, k = rx.trim_step_min_mv(t, w, TOL)
        figures[name] = value
        print(f"slicer_trim: {name} threshold (reference code {refs[j]}, target {1e3 * bench.targets[j]:.2f} mV): "
              "T(k) - target (mV) " + " ".join(f"{1e3 * (x - bench.targets[j]):.2f}" for x in t) +
              f"; least step {value:.3f} mV, from code {k} to {k + 1}", file=log)
        for code, width in enumerate(w):
            if width > TOL:
                print(f"slicer_trim: {name} threshold code {code}: the bracket is {1e3 * width:.2f} mV wide, "
                      f"more than {1e3 * TOL:.1f} mV: its steps are taken at its nearer ends", file=log)
    print(f"slicer_trim: {len(mine)} slicers, {bench.cpu / 60:.2f} CPU-minutes of ngspice", file=log)
    return min(figures.values())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cwire", type=float)
    parser.add_argument("--max-step", type=float, help="design runs: the transients' largest time step (s)")
    args, _ = parser.parse_known_args()
    rxdeck.report(lambda: [("step_min_mv", figure(args), ".3f")])


def figure(args):
    """The bench's figure, its design options checked first."""
    if args.max_step is not None:
        if "SIGNOFF_HEADER" in os.environ:
            raise spice.SpiceError("--max-step is for design runs: the sign-off runs the slicer bench's step")
        if not 0.1e-12 <= args.max_step <= slicer.MAX_STEP:
            raise spice.SpiceError(f"--max-step must lie in [0.1, {1e12 * slicer.MAX_STEP:g}] ps")
        slicer.MAX_STEP = args.max_step
    return run(rxdeck.Context("slicer_trim"))


if __name__ == "__main__":
    main()
