"""Tests of the logic bench's reset test (lane_env's do_reset, which gives the row
reset_unknown_outputs): on the logic as it is it counts no unknown output bit, and on a copy whose
serializer rail dh keeps no reset (a flip-flop left unknown from power-up) it counts exactly
those 64 bits (8 DQs x 8), at the end of reset."""
import shutil
import subprocess
from pathlib import Path

import pytest

from icdqlink import logicsim

ROOT = Path(__file__).resolve().parent.parent
TOP = """`timescale 1ps/1ps
module reset_top;
  lane_env env();
  int u;
  initial begin
    env.do_reset(8, u);
    $display("unknown = %0d", u);
    $finish;
  end
endmodule
"""


def _count(root, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "reset_top.sv").write_text(TOP)
    files = [str(p) for p in logicsim.sources(root, ("tb/lane_env.sv",))] + [str(folder / "reset_top.sv")]
    image = folder / "reset.vvp"
    logicsim.run_tool(["iverilog", "-g2012", "-o", str(image), *files], root, "iverilog", 300)
    out = logicsim.run_tool(["vvp", "-n", str(image)], folder, "vvp", 300)
    lines = [l for l in out.splitlines() if l.startswith("unknown = ")]
    assert len(lines) == 1, out
    return int(lines[0].split("=")[1])


@pytest.fixture(scope="module")
def tools():
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog or vvp is not on PATH: the reset test cannot be run")


def test_reset_leaves_no_unknown_output(tools, tmp_path):
    assert _count(ROOT, tmp_path / "clean") == 0


def test_reset_test_counts_a_flip_flop_without_reset(tools, tmp_path):
    copy = tmp_path / "copy"
    for part in ("rtl", "tb"):
        shutil.copytree(ROOT / part, copy / part)
    tx = copy / "rtl" / "dq_tx.sv"
    text = tx.read_text()
    assert text.count("      dh <= '0;\n") == 1
    tx.write_text(text.replace("      dh <= '0;\n", ""))
    assert _count(copy, tmp_path / "bad") == 64
