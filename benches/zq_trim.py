#!/usr/bin/env python3
"""zq_trim: a design run of the nominal ZQ pre-amplifier's offset trim (cells/zq_pre.sch), by DC.

For each step (C A D B) and each trim code t of CODES, one copy of zq_pre on the model's DC
servo (model.zq.dc_deck and dc_read: its pin inp driven from its outputs back through the
replica's Thevenin resistance at the pin, inn on an ideal source, short low, en high, the trim
pins static at the code), inn at the step's reference as the four-point calibration's fraction
of VDDQ (VREF_FRACTION, spice/zq_cal.sp's targets), one deck a unit from the model's rounded
starting guess (model.zq.guess). Printed per step: the offset at t = 0 (out = 1 when v(zq) +
offset > vref), the trim's input-referred shift trim(t) = offset(0) - offset(t) at each code,
the least and greatest step between successive codes of CODES_STEP, and stage 1's operating
point (the tail node t1, the outputs a1p, a1n at t = 0, and the tail's source-drain voltage,
vdd - t1).

    python3 benches/zq_trim.py --corner tt       (folder build/work/zq_trim_CORNER; make netlist first)

A design run only: it prints no row of the specification and the sign-off does not run it (the
model's ZQ block measures the table at TABLE_CODES for the views; this run shows every code of
CODES against it).
"""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from icdqlink import spice  # noqa: E402
from model import decks, zq  # noqa: E402

STEPS = zq.STEPS
VREF_FRACTION = {"C": 0.2494, "A": 0.2273, "D": 0.1429, "B": 0.4608}   # of VDDQ: spice/zq_cal.sp
CODES = (-63, -32, -16, -8, -4, -2, -1, 0, 1, 2, 4, 8, 16, 32, 63)
CODES_STEP = tuple(range(-4, 5)) + (31, 32, 33)   # steps read between successive codes (the carry at 31..32)


def tag(step, t):
    return f"{step}{'m' if t < 0 else 'p'}{abs(t)}"


def units(vddq, codes):
    """The model's servo units (model.zq.Unit) of every step at every code, inn at the step's
    reference fraction of vddq."""
    return [zq.Unit(tag(step, t), step, VREF_FRACTION[step] * vddq, t) for step in STEPS for t in codes]


def trim_table(offsets, nodes, codes):
    """From model.zq.dc_read's offsets {tag: V} and nodes {tag: {node: V}}: {step: {"offset": V,
    "trim": {t: V}, "t1", "a1p", "a1n": V at t = 0}}. A code list without 0 or a unit missing
    raises."""
    if 0 not in codes:
        raise ValueError("the codes must hold 0 (the trim's origin)")
    out = {}
    for step in STEPS:
        missing = [tag(step, t) for t in codes if tag(step, t) not in offsets]
        if missing or tag(step, 0) not in nodes:
            raise spice.SpiceError(f"step {step}: units missing: {missing or [tag(step, 0)]}")
        o0 = offsets[tag(step, 0)]
        n0 = nodes[tag(step, 0)]
        out[step] = {"offset": o0, "trim": {t: o0 - offsets[tag(step, t)] for t in codes},
                     "t1": n0["t1"], "a1p": n0["a1p"], "a1n": n0["a1n"]}
    return out


def steps(trim):
    """Least and greatest difference trim(t + 1) - trim(t) over successive codes both in `trim`."""
    d = [trim[t + 1] - trim[t] for t in sorted(trim) if t + 1 in trim]
    if not d:
        raise ValueError("no two successive codes")
    return min(d), max(d)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    args = parser.parse_args()
    table = spice.corner(args.corner)
    folder = ROOT / "build" / "work" / f"zq_trim_{args.corner}"
    spice.design_spiceinit(folder)
    path = ROOT / "build" / "netlist" / "zq_pre.spice"
    if not path.is_file():
        raise spice.SpiceError(f"{path}: netlist missing (make netlist)")
    cells = re.sub(r"^\*\*\.(subckt|ends)", r".\1", path.read_text(), flags=re.M)
    cells = re.sub(r"^\.end\s*$", "", cells, flags=re.M)
    codes = sorted(set(CODES) | set(CODES_STEP))
    cells_file = folder / "zq_pre.sp"
    cells_file.write_text(cells)
    includes = [spice.design_header(args.corner).strip(), f".include {cells_file}"]

    def one(unit):
        # one deck a unit: a deck of many copies on their servos took dynamic gmin stepping for
        # all of them together and did not end within ten minutes; one copy solves in 0.4 s
        deck = zq.dc_deck(includes, [unit], zq.guess({unit.step: unit.start}), nodes=True)
        return zq.dc_read(decks.measures(spice.run(deck, folder, unit.tag)), [unit], nodes=True)

    offsets, nodes = {}, {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for off, ns in pool.map(one, units(table["vddq"], codes)):
            offsets.update(off)
            nodes.update(ns)
    result = trim_table(offsets, nodes, codes)
    for step in STEPS:
        r = result[step]
        lo, hi = steps({t: v for t, v in r["trim"].items() if t in CODES_STEP})
        print(f"{args.corner} step {step}: offset {1e3 * r['offset']:+.3f} mV; t1 {r['t1']:.4f} V (tail vsd "
              f"{table['vdd'] - r['t1']:.4f}), a1p {r['a1p']:.4f}, a1n {r['a1n']:.4f} V")
        print(f"  trim mV: " + " ".join(f"{t}:{1e3 * r['trim'][t]:+.3f}" for t in CODES))
        print(f"  successive steps of codes {CODES_STEP[0]}..{CODES_STEP[-1]}: {1e3 * lo:.4f} to {1e3 * hi:.4f} mV")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, OSError) as error:
        print(f"zq_trim: {error}", file=sys.stderr)
        sys.exit(1)
