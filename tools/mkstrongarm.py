#!/usr/bin/env python3
"""Write cells/strongarm.sch, the slicer's schematic, from its device table below.

    python3 tools/mkstrongarm.py [OUT]        (OUT: cells/strongarm.sch unless given)

The slicer's matched devices are each drawn as several one-fin FinFETs in parallel (each its
own instance, so that each carries its own threshold draw in the mismatch run), and its trim
banks as one switched capacitor a bit a side: drawing them by hand would be a few hundred
lines of placement, so the schematic is generated, and says so in its text. The topology,
sizes and reasons are in TEXT below, which becomes the schematic's text block.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Sizes: parallel one-fin devices of each matched group, trim unit capacitance, switch fins.
IN_DEV, IN_FINS = 4, 2     # input pair: 4 devices of 2 fins a side
LP_DEV, LP_FINS = 4, 1     # cross-coupled PMOS: 4 one-fin devices a side
LN_DEV, LN_FINS = 2, 2     # cross-coupled NMOS: 2 devices of 2 fins a side
TAIL_FINS = 12
TRIM_BITS = 4
CU_F = "0.04f"             # trim unit capacitance; bit k has 2^k units, on x2
SW_FINS = (1, 1, 2, 4)

# the schematic's text block: topology, sizes and reasons (tools/mkstrongarm.txt)
TEXT_FILE = Path(__file__).with_suffix(".txt")


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.n_lab = 0
        self.col = 0
        self.row = 0

    def _lab(self, x, y, net):
        self.n_lab += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.n_lab} lab={net}}}")

    def _place(self):
        x, y = 150 * self.col, 150 * self.row
        self.col += 1
        if self.col == 10:
            self.col, self.row = 0, self.row + 1
        return x, y

    def fet(self, name, kind, d, g, s, b, nfin):
        x, y = self._place()
        sym = "finfet/pfet.sym" if kind == "p" else "finfet/nfet.sym"
        model = "pmos_lvt" if kind == "p" else "nmos_lvt"
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} model={model} nfin={nfin} l=21n}}")
        self._lab(x, y - 30, d)
        self._lab(x - 20, y, g)
        self._lab(x, y + 30, s)
        self._lab(x + 20, y, b)

    def cap(self, name, top, bottom, value):
        x, y = self._place()
        self.lines.append(f'C {{capa.sym}} {x} {y} 0 0 {{name={name} value="{value}" m=1}}')
        self._lab(x, y - 30, top)
        self._lab(x, y + 30, bottom)

    def pin(self, kind, k, net):
        self.lines.append(f"C {{{kind}.sym}} -300 {-100 + 40 * k} 0 0 {{name=p{k + 1} lab={net}}}")


def sheet(text):
    s = Sheet()
    s.lines.append("T {" + text.strip() + "} 0 -1400 0 0 0.3 0.3 {}")
    ports = [("ipin", "inp"), ("ipin", "inn"), ("ipin", "ck_b")] + \
            [("ipin", f"trim{k}") for k in range(TRIM_BITS - 1, -1, -1)] + \
            [("opin", "q"), ("opin", "q_b"), ("iopin", "vdd"), ("iopin", "vss")]
    for k, (kind, net) in enumerate(ports):
        s.pin(kind, k, net)
    s.fet("MT", "p", "tail", "ck_b", "vdd", "vdd", TAIL_FINS)
    for i in range(IN_DEV):
        s.fet(f"M1_{i}", "p", "x1", "inp", "tail", "vdd", IN_FINS)
    for i in range(IN_DEV):
        s.fet(f"M2_{i}", "p", "x2", "inn", "tail", "vdd", IN_FINS)
    for i in range(LP_DEV):
        s.fet(f"M3_{i}", "p", "an", "ap", "x1", "vdd", LP_FINS)
    for i in range(LP_DEV):
        s.fet(f"M4_{i}", "p", "ap", "an", "x2", "vdd", LP_FINS)
    for i in range(LN_DEV):
        s.fet(f"M5_{i}", "n", "an", "ap", "vss", "vss", LN_FINS)
    for i in range(LN_DEV):
        s.fet(f"M6_{i}", "n", "ap", "an", "vss", "vss", LN_FINS)
    for name, net in (("MR1", "an"), ("MR2", "ap"), ("MR3", "x1"), ("MR4", "x2")):
        s.fet(name, "n", net, "ck_b", "vss", "vss", 2)
    # the SR latch behind two inverters
    s.fet("MB1", "p", "sb", "ap", "vdd", "vdd", 2)
    s.fet("MB2", "n", "sb", "ap", "vss", "vss", 2)
    s.fet("MB3", "p", "rb", "an", "vdd", "vdd", 2)
    s.fet("MB4", "n", "rb", "an", "vss", "vss", 2)
    s.fet("ML1", "p", "q", "sb", "vdd", "vdd", 2)
    s.fet("ML2", "p", "q", "q_b", "vdd", "vdd", 2)
    s.fet("ML3", "n", "q", "sb", "m1", "vss", 3)
    s.fet("ML4", "n", "m1", "q_b", "vss", "vss", 3)
    s.fet("ML5", "p", "q_b", "rb", "vdd", "vdd", 2)
    s.fet("ML6", "p", "q_b", "q", "vdd", "vdd", 2)
    s.fet("ML7", "n", "q_b", "rb", "m2", "vss", 3)
    s.fet("ML8", "n", "m2", "q", "vss", "vss", 3)
    # trim: bit k switches 2^k units onto x2 when trim_k is 1; x1 carries the same bank with only
    # its top bit's switch on (gate at vdd), so that the two sides match at the middle code
    top = TRIM_BITS - 1
    for k in range(TRIM_BITS):
        s.fet(f"MS{k}", "n", f"ta{k}", f"trim{k}", "vss", "vss", SW_FINS[k])
        s.cap(f"CT{k}", "x2", f"ta{k}", f"\\{{{2 ** k}*{CU_F}*cscale\\}}")
    for k in range(TRIM_BITS):
        s.fet(f"MD{k}", "n", f"td{k}", "vdd" if k == top else "vss", "vss", "vss", SW_FINS[k])
        s.cap(f"CD{k}", "x1", f"td{k}", f"\\{{{2 ** k}*{CU_F}*cscale\\}}")
    wires = ["tail", "x1", "x2", "an", "ap", "sb", "rb", "m1", "m2"] + \
            [f"{p}{k}" for k in range(TRIM_BITS) for p in ("ta", "td")]
    for i, net in enumerate(wires, 1):
        s.cap(f"CW{i}", net, "vss", "\\{cwire*cscale\\}")
    return "\n".join(s.lines) + "\n"


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "cells" / "strongarm.sch"
    out.write_text(sheet(TEXT_FILE.read_text().replace("{", "(").replace("}", ")")))


if __name__ == "__main__":
    main()
