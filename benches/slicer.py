#!/usr/bin/env python3
"""slicer bench: the four slicers with their reference DACs, trimmed, and their residual offset.

Deck: the receive clock buffers (rx_ckbuf) driven by an 8 GHz pair from bench sources behind
50 ohm with 10 ps edges (ck2 at 2 GHz the same way); four strongarm slicers, 0 and 1 on the
low threshold (VDDQ/8), 2 and 3 on the high one (3 VDDQ/8), 0 and 2 on the even phase (cke_b),
1 and 3 on the odd (cko_b), each with its own refdac6 on inn and, as in dq_rx, its next stage
on q (a tspc_dff on the shift clock for the even ones, on the retiming clock for the odd).
Each slicer's inp is its own input, from a source behind 25 ohm (the Thevenin resistance of the
50 ohm line into the 50 ohm termination) with the pad's wire load, so that the four trip points
are bisected at once. The shift clock carries the two flip-flops here, not the sixteen of
dq_rx (its timing does not bear on the trip point). Every net that joins blocks carries its wire.
The run starts from rest (uic) with each DAC output set to its settled level from an operating
point of the same DACs (slicers held in reset); the decision is the slicer's latch output in the
last of four cycles, read 105 ps after its evaluating edge (each cycle's output must be a clean
0 or 1).

Trim, as the specification's section "How each row is measured" (row slicer) says: each slicer's
trip point is bisected (input brackets +-64 mV, then +-10 mV, to 0.5 mV or finer: the result
is the bracket's midpoint, within 0.25 mV of the decision edge; a bracket that misses the trip
point widens to +-64 mV, then +-128 mV) at the nominal codes 16 and 48;
its offset predicts the nearest code (icdqlink.rx.trim_code); icdqlink.rx.trim_search then
measures codes one LSB apart until two bracket the target and keeps the nearer. Prints
residual_offset_mv, |trip - target| of the worst slicer.

    python3 benches/slicer.py [--corner tt|ss|ff] [--seeds N]   design run
    (a command bench of the sign-off once it is listed in signoff/icdqlink.toml; it is not yet)

Under the sign-off, and with --seeds N (or SLICER_SEEDS=N) in a design run, seeds 1..N (32 under
the sign-off) of the mismatch run: every FinFET of the deck gets its own delvtrand, drawn with
sigma vt_sigma (15 mV) by numpy's generator seeded with the seed number; the trim is redone in
each seed, and the figure is printed once per seed. A design run without --seeds is the nominal
run (no mismatch) and prints it once. The nominal run takes about 1.8 minutes at tt (26
transients); a mismatch seed took about 6 minutes (58 transients: its offsets widened brackets).
"""
import argparse
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import rxdeck  # noqa: E402
from icdqlink import rx, spice  # noqa: E402

T0 = 50e-12      # first rising edge of ck8 (its source starts 5 ps before)
CYCLES = 4
READ = 105e-12   # read the latch this long after the evaluating edge
PHASE = (0, 1, 0, 1)          # 0 even (ck8 rising), 1 odd (ck8 falling)
TOL = 0.5e-3


class Bench:
    def __init__(self, ctx, seed):
        self.ctx, self.seed, self.runs = ctx, seed, 0
        copies = {}
        for j in range(4):
            copies[f"sa_{j}"] = "strongarm"
            copies[f"dac_{j}"] = "refdac6"
            copies[f"ff_{j}"] = "tspc_dff"
        sigma = float(os.environ.get("SIGNOFF_VT_SIGMA", "0.015"))
        self.cells = ctx.cells_for(copies, seed, sigma) if seed is not None else ctx.cells_for(copies, None, None)
        self.targets = [ctx.vddq / 8, ctx.vddq / 8, 3 * ctx.vddq / 8, 3 * ctx.vddq / 8]

    def _common(self, codes):
        vdd = self.ctx.vdd
        lines = [self.ctx.header, self.cells, f"vdd vdd 0 {vdd}", f"vddq vddq 0 {self.ctx.vddq}"]
        for j, code in enumerate(codes):
            code_lines, pins = rxdeck.code_inputs(f"c{j}", code)
            lines += code_lines
            lines.append(f"xd{j} {' '.join(pins)} vr{j} vdd vddq 0 dac_{j}")
            lines.append(f"cwvr{j} vr{j} 0 {{cwire*cscale}}")
        return lines

    def dac_levels(self, codes):
        """Settled DAC outputs with the slicers in reset (ck_b held high)."""
        lines = ["* slicer bench: DAC operating point"] + self._common(codes)
        lines += [f"vck ckh 0 {self.ctx.vdd}", "rck ckh ckb 1k", f"vin in 0 {self.ctx.vddq / 4}"]
        for j in range(4):
            lines.append(f"xs{j} in vr{j} ckb q{j} qb{j} vdd 0 sa_{j}")
        lines += [".control", "op"] + [f"print v(vr{j})" for j in range(4)] + [".endc", ".end"]
        log = self.ctx.run("\n".join(lines) + "\n", f"slicer_op_{self.seed or 0}")
        found = {int(j): float(v) for j, v in re.findall(r"^v\(vr(\d)\)\s*=\s*(\S+)\s*$", log, re.M)}
        if sorted(found) != [0, 1, 2, 3]:
            raise spice.SpiceError("DAC levels missing from the operating point's log")
        return [found[j] for j in range(4)]

    def decide(self, codes, levels, inputs):
        vdd = self.ctx.vdd
        tstop = T0 + (CYCLES - 1) * 125e-12 + 62.5e-12 + READ + 10e-12
        lines = ["* slicer bench: one decision of each slicer"] + self._common(codes)
        lines += [f"vck8 s8 0 pulse(0 {vdd} {T0 - 5e-12} 10p 10p 52.5p 125p)", "rck8 s8 ck8 50",
                  f"vck8b s8b 0 pulse({vdd} 0 {T0 - 5e-12} 10p 10p 52.5p 125p)", "rck8b s8b ck8_b 50",
                  f"vck2 s2 0 pulse(0 {vdd} {T0 + 35e-12} 10p 10p 240p 500p)", "rck2 s2 ck2 50",
                  "xck ck8 ck8_b ck2 cke_b cko_b ckd ckr ckt ck2i vdd 0 rx_ckbuf"]
        for net in ("ck8", "ck8_b", "ck2", "cke_b", "cko_b", "ckd", "ckr", "ckt", "ck2i"):
            lines.append(f"cw_{net} {net} 0 {{cwire*cscale}}")
        for j, v in enumerate(inputs):
            clock = "cko_b" if PHASE[j] else "cke_b"
            lines += [f"vin{j} si{j} 0 {v:.6f}", f"rin{j} si{j} in{j} 25", f"cwin{j} in{j} 0 {{cwire*cscale}}",
                      f"xs{j} in{j} vr{j} {clock} q{j} qb{j} vdd 0 sa_{j}",
                      f"cwq{j} q{j} 0 {{cwire*cscale}}", f"cwqb{j} qb{j} 0 {{cwire*cscale}}",
                      f"xf{j} q{j} {'ckr' if PHASE[j] else 'ckd'} f{j} vdd 0 ff_{j}",
                      f"cwf{j} f{j} 0 {{cwire*cscale}}",
                      f".ic v(vr{j})={levels[j]:.7f}"]
        lines += [f".tran 0.5p {tstop:.4e} 0 1p uic", ".control", "set wr_singlescale", "set wr_vecnames",
                  "run", "wrdata slicer_tran.txt " + " ".join(f"v(q{j})" for j in range(4)), ".endc", ".end"]
        self.runs += 1
        self.ctx.run("\n".join(lines) + "\n", f"slicer_tran_{self.seed or 0}")
        data = spice.read_wrdata(self.ctx.folder / "slicer_tran.txt", [f"v(q{j})" for j in range(4)])
        out = []
        for j in range(4):
            edge0 = T0 + 62.5e-12 * PHASE[j]
            times = [edge0 + n * 125e-12 + READ for n in range(CYCLES)]
            bits = rx.decisions(data["time"], data[f"v(q{j})"], times, vdd)
            out.append(bits[-1])
        return out

    def trips(self, codes, centres, half_width):
        """Trip points at these codes, bisected in brackets of +-half_width around the centres;
        where a trip point lies outside, the brackets widen to +-64 mV, then +-128 mV."""
        levels = self.dac_levels(codes)
        widths = [w for w in (half_width, 64e-3, 128e-3) if w >= half_width]
        for k, width in enumerate(widths):
            lows = [c - width for c in centres]
            highs = [c + width for c in centres]
            try:
                return rx.bisect_trips(lambda v: self.decide(codes, levels, v), lows, highs, TOL), levels
            except ValueError as e:
                if "outside its bracket" not in str(e) or k == len(widths) - 1:
                    raise

    def trim(self):
        step = self.ctx.vddq / 128
        start = [int(round(t / step)) for t in self.targets]
        first, levels = self.trips(start, [start[j] * step for j in range(4)], 64e-3)
        predicted = []
        for j in range(4):
            offset = first[j] - levels[j]
            ideal = [k * step for k in range(64)]
            predicted.append(rx.trim_code(offset + ideal[start[j]], start[j], ideal, self.targets[j])[0])
        cache = {}

        def trip_at(codes):
            key = tuple(codes)
            if key not in cache:
                centres = [self.targets[j] + (codes[j] - predicted[j]) * step for j in range(4)]
                cache[key] = self.trips(list(codes), centres, 10e-3)[0]
            return cache[key]

        codes, trips = rx.trim_search(trip_at, predicted, self.targets, max_rounds=12)
        return codes, trips


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    # the sign-off judges the row over the mismatch run (32 seeds); a design run is nominal unless asked
    default = "32" if "SIGNOFF_HEADER" in os.environ else "0"
    parser.add_argument("--seeds", type=int, default=int(os.environ.get("SLICER_SEEDS", default)))
    args, _ = parser.parse_known_args()
    try:
        ctx = rxdeck.Context("slicer")
        seeds = list(range(1, args.seeds + 1)) if args.seeds else [None]
        results = []
        for seed in seeds:
            bench = Bench(ctx, seed)
            codes, trips = bench.trim()
            value, worst = rx.residual_offset_mv(trips, bench.targets)
            print(f"seed {seed or 0}: codes {codes}, trips_mv {[round(1e3 * float(t), 2) for t in trips]}, "
                  f"worst slicer {worst}, {bench.runs} transients", file=sys.stderr)
            results.append(value)
    except (spice.SpiceError, ValueError, OSError) as e:
        rxdeck.fail(str(e))
    for value in results:
        print(f"residual_offset_mv = {value:.3f}")


if __name__ == "__main__":
    main()
