#!/usr/bin/env python3
"""The logic bench: the logic's self-checking bench (tb/logic_tb.sv) in Icarus.

Compiles rtl/ (in the order of rtl/sources.f) with tb/lane_env.sv and tb/logic_tb.sv
(iverilog -g2012) and runs it (vvp) on six analog views of tests/cases: the three
hand-written ones (slow, typical, fast) and the model's three train views (the model's
peak-distortion eyes at slow, typical and fast, copied from its runs), in $SIGNOFF_DIR, or in a temporary folder when it is not
set. The bench closes the logic's loops around behavioural analog blocks read from each view,
checks the logic against its own reckoning on the view, runs the reset test, and prints the
logic rows; this script prints every `name = number` line it gives (the rows and a few figures
for the record) and keeps the training trace (logic_trace.txt) in the folder.

Exits non-zero with a one-line reason, printing no figure, when the compile or the run fails
(a non-zero exit, an ERROR or FATAL line, the bench's bound of word clocks passed), when a row
is missing, repeated or not a number, or when a tool is missing. No corner bears on the RTL:
the sign-off runs this bench at one corner.
"""
import os
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from icdqlink import logicsim  # noqa: E402
from icdqlink.spice import SpiceError  # noqa: E402

ROWS = ("zq_open_flagged", "zq_code_error_lsb", "ref_search_error_lsb", "strobe_training_error_steps",
        "prbs_missed_errors", "prbs_false_errors", "register_errors", "idle_code_changes",
        "reset_unknown_outputs")
# the hand-written views, then the model's train views (peak-distortion eyes), slow, typical, fast
VIEWS = [ROOT / "tests" / "cases" / f"analog_view_{c}.txt" for c in ("ss", "tt", "ff")] + \
        [ROOT / "tests" / "cases" / f"model_view_train_{c}.txt" for c in ("ss", "tt", "ff")]
TB_FILES = ("tb/lane_env.sv", "tb/logic_tb.sv")
TIMEOUT_S = 1800          # a backstop only: the bench bounds itself by count of word clocks
_ROW = re.compile(r"^([a-z_0-9]+) = (-?[0-9]+(?:\.[0-9]+)?)$")


def fail(reason):
    print(f"logic: {reason}", file=sys.stderr)
    sys.exit(1)


def figures(text):
    """The `name = number` lines of the bench's output, in order; a name given twice is refused."""
    found = {}
    for line in text.splitlines():
        m = _ROW.match(line.strip())
        if m:
            if m.group(1) in found:
                raise ValueError(f"{m.group(1)} printed twice")
            found[m.group(1)] = m.group(2)
    missing = [r for r in ROWS if r not in found]
    if missing:
        raise ValueError(f"rows missing from the bench's output: {', '.join(missing)}")
    return found


def main(folder):
    for view in VIEWS:
        if not view.is_file():
            raise SpiceError(f"analog view {view.name}: missing")
    image = logicsim.compile_tb(folder, tb_files=TB_FILES, image_name="logic_tb.vvp")
    args = ["vvp", "-n", str(image)] + [f"+view{k}={v}" for k, v in enumerate(VIEWS)] + \
           [f"+trace={Path(folder).resolve() / 'logic_trace.txt'}"]
    text = logicsim.run_tool(args, folder, "vvp (logic_tb)", TIMEOUT_S)
    (Path(folder) / "logic_tb.log").write_text(text)
    for name, value in figures(text).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        where = os.environ.get("SIGNOFF_DIR")
        if where:
            main(Path(where))
        else:
            with tempfile.TemporaryDirectory(prefix="logic_") as tmp:
                main(Path(tmp))
    except (SpiceError, ValueError, OSError) as error:
        fail(str(error).splitlines()[0] if str(error) else type(error).__name__)
