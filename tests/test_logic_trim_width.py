"""The width of the slicers' own trim code: the logic's (TRIM_W in rtl/dqlink_pkg.sv, read by
icdqlink.logicsim.trim_width) equals the slicer's trim inputs (the pins trimN of
cells/strongarm.sym), and the reader refuses a package that does not give one width."""
import re
from pathlib import Path

import pytest

from icdqlink import logicsim
from icdqlink.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent


def slicer_trim_pins():
    """The strongarm symbol's trim pins, in the symbol's order."""
    return re.findall(r"\{name=(trim[0-9]+) dir=in\}", (ROOT / "cells" / "strongarm.sym").read_text())


def test_the_logic_searches_the_trim_that_the_slicer_has():
    pins = slicer_trim_pins()
    assert pins, "cells/strongarm.sym has no trim pins"
    assert logicsim.TRIM_W == len(pins)
    assert pins == [f"trim{b}" for b in reversed(range(len(pins)))]          # MSB first
    assert (logicsim.TRIM_LAST, logicsim.TRIM_MID) == ((1 << len(pins)) - 1, 1 << (len(pins) - 1))


def _pkg(tmp_path, body):
    (tmp_path / "rtl").mkdir(exist_ok=True)
    (tmp_path / "rtl" / "dqlink_pkg.sv").write_text(f"package dqlink_pkg;\n{body}\nendpackage\n")
    return tmp_path


def test_trim_width_reads_the_package(tmp_path):
    assert logicsim.trim_width(_pkg(tmp_path, "  localparam int TRIM_W = 3;")) == 3


@pytest.mark.parametrize("body", ["", "  localparam int TRIM_W = 4;\n  localparam int TRIM_W = 5;",
                                  "  localparam int TRIM_W = x;", "  localparam int TRIM_W = 0;",
                                  "  localparam int TRIM_W = 5;"])
def test_trim_width_refuses_a_package_without_one_width(tmp_path, body):
    with pytest.raises(SpiceError):
        logicsim.trim_width(_pkg(tmp_path, body))


def test_trim_width_refuses_a_missing_package(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        logicsim.trim_width(tmp_path)
