"""What the receive half's benches share: the deck's header, the cells' netlist and the run folder.

Under the sign-off (SIGNOFF_HEADER set) a deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST and
runs in $SIGNOFF_DIR; the corner's values come from SIGNOFF_VDD, SIGNOFF_VDDQ, SIGNOFF_CSCALE.
For a design run (python3 benches/NAME.py --corner tt) the header is icdqlink.spice's
design_header, the cells are build/netlist/*.spice with their .subckt lines restored, and the
run folder is build/work/rx/NAME_CORNER (with its own .spiceinit: one thread, the BSIM-CMG OSDI
from $PDK_ROOT); the corner's values come from icdqlink.spice's corner table. `--cwire C` (design
runs only) sets the wire load to C farads in place of the corner's (the folder is then
build/work/rx/NAME_CORNER_cwire_C); under the sign-off the row's corner sets it.
The SPICE levels above the leaves (spice/*.sp) are included from the project by path.
A missing netlist or header is an error, never an empty include.
"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from icdqlink import rx, spice  # noqa: E402

CELLS = ["termination", "rx_ctle", "refdac6", "strongarm", "tspc_dff", "rx_ckbuf"]


class Context:
    def __init__(self, bench):
        self.signoff = "SIGNOFF_HEADER" in os.environ
        if self.signoff:
            for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDQ",
                        "SIGNOFF_CORNER"):
                if not os.environ.get(key):
                    raise spice.SpiceError(f"{key} is not set")
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vddq = float(os.environ["SIGNOFF_VDDQ"])
            if any(a == "--cwire" or a.startswith("--cwire=") for a in sys.argv[1:]):
                raise spice.SpiceError("--cwire is for design runs: under the sign-off the row's corner sets cwire")
            self.cwire = float(os.environ.get("SIGNOFF_CWIRE", "nan"))
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.header = f".include {os.environ['SIGNOFF_HEADER']}\n"
        else:
            parser = argparse.ArgumentParser(description=f"{bench} bench, design run")
            parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
            parser.add_argument("--cwire", type=float, help="the wire load (F; default the corner's)")
            args, _ = parser.parse_known_args()
            self.corner = args.corner
            table = spice.corner(self.corner)
            self.vdd, self.vddq = table["vdd"], table["vddq"]
            if args.cwire is not None and not (math.isfinite(args.cwire) and 0 <= args.cwire <= 1e-14):
                raise spice.SpiceError("--cwire must lie in [0, 1e-14] F")
            self.cwire = table["cwire"] if args.cwire is None else args.cwire
            tag = "" if args.cwire is None else f"_cwire_{args.cwire:g}"
            self.folder = ROOT / "build" / "work" / "rx" / f"{bench}_{self.corner}{tag}"
            spice.design_spiceinit(self.folder)
            parts = []
            for cell in CELLS:
                path = ROOT / "build" / "netlist" / f"{cell}.spice"
                if not path.is_file():
                    raise spice.SpiceError(f"{path}: netlist missing (make netlist)")
                text = path.read_text()
                text = re.sub(r"^\*\*\.subckt", ".subckt", text, flags=re.M)
                text = re.sub(r"^\*\*\.ends", ".ends", text, flags=re.M)
                parts.append(re.sub(r"^\.end\s*$", "", text, flags=re.M))
            self.netlist_text = "\n".join(parts)
            self.header = spice.design_header(self.corner, params={"cwire": self.cwire})
        for cell in CELLS:
            if not re.search(rf"^\.subckt\s+{cell}\s", self.netlist_text, re.M | re.I):
                raise spice.SpiceError(f"the netlist has no .subckt {cell}")

    def cells(self, seed=None, sigma=None):
        """The cells' netlist; with a seed, every FinFET line carries its own delvtrand, drawn from
        a normal distribution of sigma `sigma` volts with numpy's generator seeded by `seed`,
        in the order the lines appear (each subcircuit is written once per seed, so each
        instance of a cell shares its draws: the benches that need per-instance draws copy
        the cell under a new name with cells_for())."""
        if seed is None:
            return self.netlist_text
        return self.cells_for({}, seed, sigma)

    def cells_for(self, copies, seed, sigma):
        """The netlist with `copies` = {new name: cell}: each copy is its own subcircuit, and with
        a seed every FinFET line of every subcircuit gets its own delvtrand draw."""
        text = self.netlist_text
        for new, cell in copies.items():
            m = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.M | re.S | re.I)
            if not m:
                raise spice.SpiceError(f"no .subckt {cell} to copy")
            body = re.sub(rf"^\.subckt\s+{cell}\b", f".subckt {new}", m.group(0), flags=re.I | re.M)
            text += "\n" + body + "\n"
        if seed is None:
            return text
        import numpy as np
        rng = np.random.default_rng(seed)
        out = []
        for line in text.splitlines():
            if re.match(r"^N\S+\s", line) and re.search(r"\b[np]mos_\w+", line):
                line = f"{line} delvtrand={rng.normal(0.0, sigma):.6f}"
            out.append(line)
        return "\n".join(out)

    def run(self, deck, name):
        return spice.run(deck, self.folder, name)


def ctle_dc_gain(netlist_text):
    """The receive equaliser's DC gain RP / (RS + RP) from its netlist (cells/rx_ctle.sch: RS from
    the pad to sin, RP from sin to vss, each written {VALUE*rscale}): what a slicer's threshold at
    the pad is multiplied by at its input. A missing cell or resistor, or a value that is not
    a number, raises SpiceError."""
    m = re.search(r"^\.subckt\s+rx_ctle\s.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not m:
        raise spice.SpiceError("the netlist has no .subckt rx_ctle")
    values = {}
    for name, a, b, value in re.findall(r"^(R\w+)\s+(\S+)\s+(\S+)\s+\{([^}]*)\}", m.group(0), re.M | re.I):
        number = re.fullmatch(r"\s*([0-9.]+(?:e-?\d+)?)([kKmM]?)\s*\*\s*rscale\s*", value)
        if not number:
            raise spice.SpiceError(f"rx_ctle: {name} = {{{value}}} is not a number times rscale")
        scale = {"": 1.0, "k": 1e3, "K": 1e3, "m": 1e-3, "M": 1e-3}[number.group(2)]
        values[(a.lower(), b.lower())] = float(number.group(1)) * scale
    rs, rp = values.get(("pad", "sin")), values.get(("sin", "vss"))
    if rs is None or rp is None:
        raise spice.SpiceError("rx_ctle: no resistor from pad to sin or from sin to vss")
    return rp / (rs + rp)


def nominal_codes(gain, lsb_codes=(16, 16, 48, 48)):
    """The DAC codes nearest the thresholds VDDQ/8 and 3 VDDQ/8 at the slicers' input, through the
    equaliser's DC gain (codes 16 and 48 are those thresholds at the pad, 128 codes to VDDQ)."""
    if not 0 < gain <= 1:
        raise spice.SpiceError(f"equaliser DC gain {gain} is not that of a divider")
    return tuple(int(round(c * gain)) for c in lsb_codes)


def trim_width(netlist_text):
    """The number of trim bits of strongarm: its ports trimK..trim0 (0 if it has none), from its
    .subckt line and any continuation lines (+) after it."""
    m = re.search(r"^\.subckt\s+strongarm\s+(.*(?:\n\+.*)*)", netlist_text, re.M | re.I)
    if not m:
        raise spice.SpiceError("the netlist has no .subckt strongarm")
    ports = [p for p in m.group(1).split() if p != "+" and "=" not in p]
    bits = sorted(int(p[4:]) for p in ports if re.fullmatch(r"trim\d+", p))
    if bits != list(range(len(bits))):
        raise spice.SpiceError(f"strongarm's trim ports are not trimK..trim0: {ports}")
    return len(bits)


def code_inputs(prefix, code):
    """A 6-bit code as static inputs: each bit a 1 kohm resistor to vdd or vss, as the logic's
    output would hold it. Returns (lines, nets), the nets {prefix}_5 .. {prefix}_0, MSB first."""
    lines, nets = [], []
    for i, b in enumerate(rx.code_bits(code)):
        net = f"{prefix}_{5 - i}"
        lines.append(f"r{net} {net} {'vdd' if b else '0'} 1k")
        nets.append(net)
    return lines, nets


def fail(message):
    """A bench that can't measure prints no figure and exits non-zero with one line."""
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def report(measure):
    """A bench's last step: measure() returns its figures, [(name, value, format)], and each is
    printed as `name = value` (the sign-off's form) in that order; a SpiceError, ValueError or
    OSError on the way prints no figure at all and exits non-zero (fail)."""
    try:
        figures = list(measure())
    except (spice.SpiceError, ValueError, OSError) as e:
        fail(str(e))
    for name, value, form in figures:
        print(f"{name} = {value:{form}}")
