"""What the model's block simulations share: the corner's header and cells, the run folder, the
SPICE levels included by path, static code inputs, and the CPU seconds that each run costs.

Every deck includes the sign-off's header ($SIGNOFF_HEADER: models, .temp, .param vdd, vddq and
every corner parameter) and netlist ($SIGNOFF_NETLIST: the leaf cells), and runs in the run's
own folder; no result is kept between runs. A run whose log shows an error fails
(icdqlink.spice.run reads every log).
"""
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Optional

from icdqlink import spice
from icdqlink.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent


@dataclass
class Context:
    folder: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float
    vddq: float
    cpu: dict = field(default_factory=dict)
    started: Optional[Callable] = None     # called with each ngspice process once it runs

    def __post_init__(self):
        self.folder = Path(self.folder).resolve()
        self.header = Path(self.header).resolve()
        self.netlist = Path(self.netlist).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SpiceError(f"{path}: missing")
        self.folder.mkdir(parents=True, exist_ok=True)
        if not (self.vdd > 0 and self.vddq > 0):
            raise SpiceError(f"supplies vdd {self.vdd}, vddq {self.vddq} are not positive")

    def includes(self, *levels):
        """The header, the cells and the SPICE levels named (spice/NAME.sp, in that order)."""
        lines = [f".include {self.header}", f".include {self.netlist}"]
        for name in levels:
            path = ROOT / "spice" / f"{name}.sp"
            if not path.is_file():
                raise SpiceError(f"{path}: missing")
            lines.append(f".include {path}")
        return lines

    def sub(self, name, started=None):
        """The same corner and cells in a folder of its own (folder/name), with its own CPU
        record: for a run beside others (model.schedule)."""
        return Context(self.folder / name, self.header, self.netlist, self.corner, self.vdd, self.vddq,
                       started=started)

    def run(self, deck, name):
        """Run one deck (written to NAME.sp in the folder); returns its log. Stale outputs of an
        earlier run of the same name are removed first. The CPU seconds of that ngspice process
        (its own, whatever runs beside it) go to cpu[name]."""
        for stale in self.folder.glob(f"{name}.*.txt"):
            stale.unlink()
        log, seconds = spice.run_counted(deck, self.folder, name, started=self.started)
        self.cpu[name] = self.cpu.get(name, 0.0) + seconds
        return log

    def waves(self, name, columns):
        return spice.read_wrdata(self.folder / f"{name}.waves.txt", columns)


def static(net, high, vdd_node="vdd"):
    """A static logic input: 1 kohm to vdd or to ground, as the logic's output holds it."""
    return f"r_{net} {net} {vdd_node if high else '0'} 1k"


def code_bits(code, width):
    """The bits of code, most significant first; refuses a code outside 0 .. 2^width - 1."""
    code = int(code)
    if not 0 <= code < (1 << width):
        raise SpiceError(f"code {code} outside 0..{(1 << width) - 1}")
    return [(code >> b) & 1 for b in reversed(range(width))]


def measures(log):
    """`MEAS name value` lines that a deck's control block echoes (the project's one reader of
    them: the model's block simulations and the driver bench); a value that is not a number, or
    not finite, fails."""
    out = {}
    for key, value in re.findall(r"^MEAS (\S+) (\S+)\s*$", log, re.M):
        try:
            number = float(value)
        except ValueError:
            raise SpiceError(f"measure {key} is not a number: {value}")
        if not abs(number) < 1e30:
            raise SpiceError(f"measure {key} is not finite: {value}")
        out[key] = number
    return out


def need(found, keys, what):
    missing = [k for k in keys if k not in found]
    if missing:
        raise SpiceError(f"{what}: measures missing: {missing[:5]}")
    return found
