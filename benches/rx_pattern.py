#!/usr/bin/env python3
"""rx_pattern: the whole dq_rx at 8 GHz with a PAM-3 pattern into its pad (a design check of the
receive half, not a sign-off bench).

Deck: dq_rx (spice/dq_rx.sp over the leaves) with its termination on; the pad is driven by a
PWL source of 12 ps edges behind 50 ohm (open-circuit 0, VDDQ/2 and VDDQ, so the terminated
pad sits at 0, VDDQ/4 and VDDQ/2) and carries the 200 fF of pad and ESD (pad_esd) and its wire.
Symbols: 96 of a fixed-seed random PAM-3 pattern (numpy seed 7), 62.5 ps each, centred on the
sampling instants. Clocks from bench sources behind 50 ohm with 10 ps edges: ck8 and ck8_b at
8 GHz, ck4 and ck2 rising --ck2-delay ps (default 40; the strobe path gives 20 to 60) after
ck8's rising edge. DAC codes 16 and 48 (VDDQ/8 and 3 VDDQ/8 nominal, no trim), each bit
through 1 kohm. The run starts from rest (uic) with the DAC outputs set to their nominal level.
Checks the decoded words against the pattern at the best latency and prints
symbols_checked, symbol_errors, latency_symbols, power_vdd_uw, power_vddq_uw.

    python3 benches/rx_pattern.py [--corner tt|ss|ff] [--ck2-delay PS]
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

UI = 62.5e-12
T0 = 100e-12          # first rising edge of ck8
NSYM = 96
CODES = (16, 16, 48, 48)


def deck(ctx, symbols, ck2_delay, tstop):
    vdd, vq = ctx.vdd, ctx.vddq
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
    for j, code in enumerate(CODES):
        code_lines, nets = rxdeck.code_inputs(f"ref{j}", code)
        lines += code_lines
        refs += nets
    terms = [f"term{k}" for k in range(5, -1, -1)]
    lines += [f"r{t} {t} vdd 1k" for t in terms]
    # symbol k occupies [T0 + 10p - UI/2 + k UI, ...): the even phase samples near T0 + 10p
    pwl, t = [f"0 0"], T0 + 10e-12 - UI / 2 - 6e-12
    for k, level in enumerate(symbols):
        v = level * vq / 2
        pwl.append(f"{t + k * UI:.4e} {pwl[-1].split()[1]}")
        pwl.append(f"{t + k * UI + 12e-12:.4e} {v:.5f}")
    lines.append(f"vpad sp 0 pwl({' '.join(pwl)})")
    lines += ["rpad sp pad 50", "xesd pad 0 pad_esd"]
    qs = [f"q{k}" for k in range(15, -1, -1)]
    lines.append("xrx pad ck8 ck8_b ck4 ck2 " + " ".join(refs) + " " + " ".join(terms) + " " +
                 " ".join(qs) + " vdd vddq 0 dq_rx")
    lines += [f"cw_{q} {q} 0 {{cwire*cscale}}" for q in qs]
    for j, code in enumerate(CODES):
        lines.append(f".ic v(xrx.vr{j})={code * vq / 128:.5f}")
    lines += [f".tran 0.5p {tstop:.4e} 0 0.5p uic", ".control", "set wr_singlescale", "set wr_vecnames",
              "run", "wrdata rx_pattern.txt " + " ".join(f"v({q})" for q in qs) + " v(pad) i(vdd) i(vddq)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ck2-delay", type=float, default=40.0)
    args = parser.parse_args()
    try:
        ctx = rxdeck.Context("rx_pattern")
        symbols = list(np.random.default_rng(7).integers(0, 3, NSYM))
        tstop = T0 + (NSYM + 10) * UI
        ctx.run(deck(ctx, symbols, args.ck2_delay * 1e-12, tstop), "rx_pattern")
        data = spice.read_wrdata(ctx.folder / "rx_pattern.txt", [f"v(q{k})" for k in range(16)] + ["i(vdd)", "i(vddq)"])
        received = []
        t_edge = T0 - 5e-12 + args.ck2_delay * 1e-12
        while t_edge + 150e-12 < tstop:
            ts = t_edge + 150e-12
            if ts > T0 + 1.2e-9:   # warm-up: pipeline and dividers
                bits = [rx.decisions(data["time"], data[f"v(q{k})"], [ts], ctx.vdd)[0] for k in range(16)]
                received += rx.word_symbols(bits)
            t_edge += 500e-12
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
    except (spice.SpiceError, ValueError, OSError) as e:
        rxdeck.fail(str(e))
    print(f"symbols_checked = {compared}")
    print(f"symbol_errors = {errors}")
    print(f"latency_symbols = {lag}")
    print(f"power_vdd_uw = {1e6 * p_vdd:.1f}")
    print(f"power_vddq_uw = {1e6 * p_vddq:.1f}")


if __name__ == "__main__":
    main()
