#!/usr/bin/env python3
"""rx_pattern: the whole dq_rx at 8 GHz with a PAM-3 pattern into its pad (a design check of the
receive half, not a sign-off bench).

Deck: dq_rx (spice/dq_rx.sp over the leaves) with its termination on; the pad is driven by a
PWL source of 12 ps edges behind 50 ohm (open-circuit 0, VDDQ/2 and VDDQ, so the terminated
pad sits at 0, VDDQ/4 and VDDQ/2) and carries the 200 fF of pad and ESD (pad_esd) and its wire.
Symbols: 96 of a fixed-seed random PAM-3 pattern (numpy seed 7), 62.5 ps each, centred on the
sampling instants. Clocks from bench sources behind 50 ohm with 10 ps edges: ck8 and ck8_b at
8 GHz, ck4 and ck2 rising --ck2-delay ps (default 40; in the lanes the strobe path gives 35 to 87) after
ck8's rising edge. DAC codes nearest VDDQ/8 and 3 VDDQ/8 at the slicers' input (16 and 48 times
the receive equaliser's DC gain, read from its netlist: rxdeck.ctle_dc_gain; no trim), each bit
through 1 kohm. The run starts from rest (uic) with the DAC outputs set to their nominal level.
Words are read midway between two rises of dq_rx's word clock (ck2i, a probe inside it: the
outputs change one clock-to-q after each rise). Checks the decoded words against the pattern
at the best latency and prints
symbols_checked, symbol_errors, latency_symbols, power_vdd_uw, power_vddq_uw.

Hand-offs (icdqlink.rx.handoff_margins: vdd/2 crossings of data and clock from the end of the
warm-up on, the least set-up and hold over every sampling edge, before the flip-flop's own
set-up and hold), each the worse of its two slicers' paths:
  even_setup_ps, even_hold_ps      an even slicer's latch output (d0, d2) into its 1:4's first
                                   stage on the shift clock ckd
  odd_setup_ps, odd_hold_ps        an odd slicer's latch output (d1, d3) into its retiming
                                   flip-flop on ckr
  retime_setup_ps, retime_hold_ps  the retimed bit (r1, r3) into its 1:4's first stage on ckd
  word_setup_ps, word_hold_ps      the shift stages s3..s0 of the four 1:4s into the word
                                   flip-flops on ck2i
  ck2_setup_ps, ck2_hold_ps        the 2 GHz clock ck2 (at this run's --ck2-delay) into the
                                   flip-flop that retimes it on ckt
and handoff_min_ps, the least of all ten.

    python3 benches/rx_pattern.py [--corner tt|ss|ff] [--cwire F] [--ck2-delay PS] [--max-step S]
"""
import argparse
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import rxdeck  # noqa: E402
from icdqlink import energy, rx, spice  # noqa: E402
from icdqlink.errors import align  # noqa: E402
from icdqlink.waveform import crossings  # noqa: E402

UI = 62.5e-12
T0 = 100e-12          # first rising edge of ck8
NSYM = 96


# The hand-offs: (figure, [(data net, clock net)]) in the deck's names.
HANDOFFS = (("even", [("xrx.d0", "xrx.ckd"), ("xrx.d2", "xrx.ckd")]),
            ("odd", [("xrx.d1", "xrx.ckr"), ("xrx.d3", "xrx.ckr")]),
            ("retime", [("xrx.r1", "xrx.ckd"), ("xrx.r3", "xrx.ckd")]),
            ("word", [(f"xrx.xds{j}.s{k}", "xrx.ck2i") for j in range(4) for k in range(4)]),
            ("ck2", [("ck2", "xrx.ckt")]))
PROBES = sorted({n for _, pairs in HANDOFFS for pair in pairs for n in pair})


def deck(ctx, symbols, ck2_delay, tstop, max_step=0.5e-12):
    vdd, vq = ctx.vdd, ctx.vddq
    codes = rxdeck.nominal_codes(rxdeck.ctle_dc_gain(ctx.cells()))
    root = rxdeck.ROOT
    lines = ["* rx_pattern: dq_rx with a PAM-3 pattern", ctx.header, ctx.cells(),
             f".include {root}/spice/tspc_deser4.sp", f".include {root}/spice/dq_rx.sp",
             f".include {root}/spice/pad_esd.sp",
             f"vdd vdd 0 {vdd}", f"vddq vddq 0 {vq}",
             f"vck8 s8 0 pulse(0 {vdd} {T0 - 5e-12} 10p 10p 52.5p 125p)", "rck8 s8 ck8 50",
             f"vck8b s8b 0 pulse({vdd} 0 {T0 - 5e-12} 10p 10p 52.5p 125p)", "rck8b s8b ck8_b 50",
             f"vck4 s4 0 pulse(0 {vdd} {T0 - 5e-12 + 20e-12} 10p 10p 115p 250p)", "rck4 s4 ck4 50",
             f"vck2 s2 0 pulse(0 {vdd} {T0 - 5e-12 + ck2_delay} 10p 10p 240p 500p)", "rck2 s2 ck2 50"]
    for net in ("ck8", "ck8_b", "ck4", "ck2", "pad"):
        lines.append(f"cw_{net} {net} 0 {{cwire*cscale}}")
    refs = []
    for j, code in enumerate(codes):
        code_lines, nets = rxdeck.code_inputs(f"ref{j}", code)
        lines += code_lines
        refs += nets
    terms = [f"term{k}" for k in range(5, -1, -1)]
    lines += [f"r{t} {t} vdd 1k" for t in terms]
    # each slicer's own trim at the middle code, 8 (trimS_3 high), each bit behind its own 1 kohm
    trims = [f"trim{j}_{b}" for j in range(4) for b in range(3, -1, -1)]
    lines += [f"r{t} {t} {'vdd' if t.endswith('_3') else '0'} 1k" for t in trims]
    # symbol k occupies [T0 + 10p - UI/2 + k UI, ...): the even phase samples near T0 + 10p
    pwl, t = [f"0 0"], T0 + 10e-12 - UI / 2 - 6e-12
    for k, level in enumerate(symbols):
        v = level * vq / 2
        pwl.append(f"{t + k * UI:.4e} {pwl[-1].split()[1]}")
        pwl.append(f"{t + k * UI + 12e-12:.4e} {v:.5f}")
    lines.append(f"vpad sp 0 pwl({' '.join(pwl)})")
    lines += ["rpad sp pad 50", "xesd pad 0 pad_esd"]
    qs = [f"q{k}" for k in range(15, -1, -1)]
    lines.append("xrx pad ck8 ck8_b ck4 ck2 " + " ".join(refs) + " " + " ".join(terms) + " " + " ".join(trims) + " " +
                 " ".join(qs) + " vdd vddq 0 dq_rx")
    lines += [f"cw_{q} {q} 0 {{cwire*cscale}}" for q in qs]
    for j, code in enumerate(codes):
        lines.append(f".ic v(xrx.vr{j})={code * vq / 128:.5f}")
    lines += [f".tran {max_step:.4e} {tstop:.4e} 0 {max_step:.4e} uic", ".control", "set wr_singlescale",
              "set wr_vecnames", "run",
              "wrdata rx_pattern.txt " + " ".join(f"v({q})" for q in qs) + " v(pad) i(vdd) i(vddq) " +
              " ".join(f"v({n})" for n in PROBES),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cwire", type=float, help="design runs: the wire load (F; default the corner's)")
    parser.add_argument("--ck2-delay", type=float, default=40.0)
    parser.add_argument("--max-step", type=float, default=0.5e-12, help="the largest time step (s; default 0.5e-12)")
    args = parser.parse_args()
    try:
        if not (np.isfinite(args.max_step) and 0 < args.max_step <= 1e-12):
            raise spice.SpiceError("--max-step must lie in (0, 1e-12] s")
        ctx = rxdeck.Context("rx_pattern")
        if not ctx.signoff:        # one folder for each design run's settings, so that runs can go side by side
            if args.ck2_delay != 40.0:
                ctx.folder = ctx.folder.with_name(f"{ctx.folder.name}_ck2_{args.ck2_delay:g}")
            if args.max_step != 0.5e-12:
                ctx.folder = ctx.folder.with_name(f"{ctx.folder.name}_step_{args.max_step:g}")
        print(f"rx_pattern: corner {ctx.corner}, cwire {ctx.cwire:g} F, ck2 delay {args.ck2_delay:g} ps, "
              f"max step {args.max_step:g} s", file=sys.stderr)
        symbols = list(np.random.default_rng(7).integers(0, 3, NSYM))
        tstop = T0 + (NSYM + 10) * UI
        if not ctx.signoff:
            spice.design_spiceinit(ctx.folder)
        ctx.run(deck(ctx, symbols, args.ck2_delay * 1e-12, tstop, args.max_step), "rx_pattern")
        data = spice.read_wrdata(ctx.folder / "rx_pattern.txt", [f"v(q{k})" for k in range(16)] + ["i(vdd)", "i(vddq)"] +
                                 [f"v({n})" for n in PROBES])
        received = []
        # each word read midway between two rises of the word clock ck2i (the outputs change one
        # clock-to-q after a rise): at a fixed phase of the retimed word clock, whatever ck2's delay
        for rise in crossings(data["time"], data["v(xrx.ck2i)"], ctx.vdd / 2, rising=True):
            ts = rise + 250e-12
            if T0 + 1.2e-9 < ts < tstop:   # warm-up: pipeline and dividers
                bits = [rx.decisions(data["time"], data[f"v(q{k})"], [ts], ctx.vdd)[0] for k in range(16)]
                received += rx.word_symbols(bits)
        if len(received) < 64:
            raise spice.SpiceError(f"{len(received)} symbols received: fewer than the 64 compared")
        received = received[:64]          # eight words: latencies up to NSYM - 64 fit
        # received[i] against symbols[lag + i], every received symbol at every lag
        lag, errors = align(received, symbols, range(NSYM - 64 + 1))
        compared = len(received)
        t0, t1 = T0 + 1e-9, data["time"][-1]
        if abs(t1 - tstop) > 1e-12:
            raise spice.SpiceError(f"the transient ended at {t1:.4e} s, not at {tstop:.4e} s")
        p_vdd = energy.mean_power(data["time"], ctx.vdd, data["i(vdd)"], t0, t1)
        p_vddq = energy.mean_power(data["time"], ctx.vddq, data["i(vddq)"], t0, t1)
        margins = {}
        for name, pairs in HANDOFFS:
            found = [rx.handoff_margins(data["time"], data[f"v({dn})"], data[f"v({cn})"], ctx.vdd, T0 + 1e-9)
                     for dn, cn in pairs]
            margins[f"{name}_setup_ps"] = 1e12 * min(f[0] for f in found)
            margins[f"{name}_hold_ps"] = 1e12 * min(f[1] for f in found)
    except (spice.SpiceError, ValueError, OSError) as e:
        rxdeck.fail(str(e))
    print(f"symbols_checked = {compared}")
    print(f"symbol_errors = {errors}")
    print(f"latency_symbols = {lag}")
    print(f"power_vdd_uw = {1e6 * p_vdd:.1f}")
    print(f"power_vddq_uw = {1e6 * p_vddq:.1f}")
    for key, value in margins.items():
        print(f"{key} = {value:.1f}")
    print(f"handoff_min_ps = {min(margins.values()):.1f}")


if __name__ == "__main__":
    main()
