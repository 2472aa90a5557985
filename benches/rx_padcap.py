#!/usr/bin/env python3
"""rx_padcap: the receive half's capacitance at the pad (a design check, not a sign-off bench).

Deck: the termination, the four DACs (codes 16, 16, 48, 48) and the four slicers of dq_rx with
their clock buffers, all as in spice/dq_rx.sp, without the 1:4s (they do not touch the pad, and
a deck with TSPC flip-flops has no operating point: docs/failures/rx-tspc-operating-point.md).
The pad is driven by an AC source at a DC level (VDDQ/4 by default) behind 1 ohm; the pad's own
wire load of dq_slice is left out (it is the level above's). The clocks are held static in each
of the two states (ck8 low: the even slicers in reset and the odd ones evaluating; ck8 high:
the reverse); the termination all off or all on. Capacitance = Im(Y) / (2 pi f) at 1 GHz.
Prints pad_cap_off_ff and pad_cap_on_ff (the larger of the two clock states), the slicers'
share, slicers_cap_ff (termination off, minus the termination's own, from a second deck with
the termination alone), and term_res_ohm, 1 / Re(Y) at 1 GHz with the termination on, less the
source's 1 ohm.

    python3 benches/rx_padcap.py [--corner tt|ss|ff]
"""
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import rxdeck  # noqa: E402
from icdqlink import rx, spice  # noqa: E402

F = 1e9
CODES = (16, 16, 48, 48)


def deck(ctx, ck8_high, term_on, slicers=True):
    vdd = ctx.vdd
    lines = ["* rx_padcap", ctx.header, ctx.cells(), f"vdd vdd 0 {vdd}", f"vddq vddq 0 {ctx.vddq}",
             f"vck8 s8 0 {vdd if ck8_high else 0}", "rck8 s8 ck8 50",
             f"vck8b s8b 0 {0 if ck8_high else vdd}", "rck8b s8b ck8_b 50", "vck2 s2 0 0", "rck2 s2 ck2 50",
             f"vpad sp 0 dc {ctx.vddq / 4} ac 1", "rpad sp pad 1"]
    terms = []
    for k in range(5, -1, -1):
        lines.append(f"rterm{k} term{k} {'vdd' if term_on else '0'} 1k")
        terms.append(f"term{k}")
    lines.append(f"xterm pad {' '.join(terms)} 0 termination")
    if slicers:
        lines.append("xck ck8 ck8_b ck2 cke_b cko_b ckd ckr ckt ck2i vdd 0 rx_ckbuf")
        for j, code in enumerate(CODES):
            code_lines, pins = rxdeck.code_inputs(f"c{j}", code)
            lines += code_lines
            lines.append(f"xd{j} {' '.join(pins)} vr{j} vdd vddq 0 refdac6")
            lines.append(f"xs{j} pad vr{j} {'cko_b' if j % 2 else 'cke_b'} vdd 0 0 0 d{j} d{j}_b vdd 0 strongarm")
            for net in (f"vr{j}", f"d{j}", f"d{j}_b"):
                lines.append(f"cw_{net} {net} 0 {{cwire*cscale}}")
        for net in ("cke_b", "cko_b", "ckd", "ckr", "ckt", "ck2i"):
            lines.append(f"cw_{net} {net} 0 {{cwire*cscale}}")
    lines += [".control", f"ac lin 1 {F} {F}", "print imag(i(vpad))", "print real(i(vpad))", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cap_ff(log):
    m = re.search(r"^imag\(i\(vpad\)\)\s*=\s*(\S+)", log, re.M)
    if not m:
        raise spice.SpiceError("no AC current in the log")
    # i(vpad) flows into the source's + node: the pad draws -i; Y = -i / 1 V
    return -1e15 * float(m.group(1)) / (2 * 3.141592653589793 * F)


def res_ohm(log):
    """The pad's resistance to vss, 1 / Re(Y), less the 1 ohm of the source."""
    m = re.search(r"^real\(i\(vpad\)\)\s*=\s*(\S+)", log, re.M)
    if not m or float(m.group(1)) >= 0:
        raise spice.SpiceError("no AC conductance at the pad in the log")
    return -1.0 / float(m.group(1)) - 1.0


def measure():
    ctx = rxdeck.Context("rx_padcap")
    out = {}
    for term_on in (False, True):
        logs = [ctx.run(deck(ctx, hi, term_on), f"padcap_{int(term_on)}{int(hi)}") for hi in (False, True)]
        out[term_on] = max(cap_ff(log) for log in logs)
        if term_on:
            resistance = res_ohm(logs[0])
    term_only = cap_ff(ctx.run(deck(ctx, False, False, slicers=False), "padcap_term"))
    return [("pad_cap_off_ff", out[False], ".3f"), ("pad_cap_on_ff", out[True], ".3f"),
            ("slicers_cap_ff", out[False] - term_only, ".3f"), ("term_res_ohm", resistance, ".2f")]


def main():
    rxdeck.report(measure)


if __name__ == "__main__":
    main()
