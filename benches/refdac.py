#!/usr/bin/env python3
"""refdac bench: every one of the 64 codes of refdac6, settled, each loaded by its slicer.

Deck: 64 copies of refdac6, copy k held at code k (each code bit through 1 kohm to vdd or
vss, as the logic's static outputs would hold it); each output drives the inn input of a
strongarm slicer (its real load: the gate of the 8-fin input device and its wire), the slicer
held in its reset phase (ck_b high through 1 kohm) and its inp at VDDQ/8 from a 25 ohm source,
as on the terminated pad. Every DAC output net carries its wire load. The settled levels come
from the operating point (.op), which is the DAC's state a few ns after a code change.
Prints step_min_mv, step_max_mv, span_pct, bottom_mv (icdqlink.rx.dac_figures).

    python3 benches/refdac.py [--corner tt|ss|ff]     design run (build/work/rx/refdac_CORNER)
    signoff sim signoff/icdqlink.toml refdac --corner tt   under the sign-off
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import rxdeck  # noqa: E402
from icdqlink import rx, spice  # noqa: E402


def deck(ctx):
    lines = ["* refdac bench: 64 codes, each DAC loaded by its slicer", ctx.header, ctx.cells(),
             f"vdd vdd 0 {ctx.vdd}", f"vddq vddq 0 {ctx.vddq}",
             f"vin vin_s 0 {ctx.vddq / 8}", "rin vin_s inp {25}", "cinp inp 0 {cwire*cscale}",
             f"vck ck_s 0 {ctx.vdd}", "rck ck_s ckb 1k"]
    for k in range(64):
        code_lines, pins = rxdeck.code_inputs(f"c{k}", k)
        lines += code_lines
        lines.append(f"xd{k} {' '.join(pins)} o{k} vdd vddq 0 refdac6")
        lines.append(f"cw{k} o{k} 0 {{cwire*cscale}}")
        lines.append(f"xs{k} inp o{k} ckb vdd 0 0 0 q{k} qb{k} vdd 0 strongarm")
    lines += [".control", "op"] + [f"print v(o{k})" for k in range(64)] + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def levels(log):
    found = {}
    for m in re.finditer(r"^v\(o(\d+)\)\s*=\s*(\S+)\s*$", log, re.M):
        found[int(m.group(1))] = float(m.group(2))
    missing = [k for k in range(64) if k not in found]
    if missing:
        raise spice.SpiceError(f"the log gives no level for codes {missing[:5]}")
    return [found[k] for k in range(64)]


def main():
    try:
        ctx = rxdeck.Context("refdac")
        log = ctx.run(deck(ctx), "refdac")
        figures = rx.dac_figures(levels(log), ctx.vddq)
    except (spice.SpiceError, ValueError, OSError) as e:
        rxdeck.fail(str(e))
    for name in ("step_min_mv", "step_max_mv", "span_pct", "bottom_mv"):
        print(f"{name} = {figures[name]:.4f}")


if __name__ == "__main__":
    main()
