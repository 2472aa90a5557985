#!/usr/bin/env python3
"""The logic bench: the logic's self-checking bench (tb/logic_tb.sv), in Verilator on the views
and in Icarus for the reset test.

The bench's two-state image (icdqlink.logicsim.compile_tb: Verilator, built once into
build/logicsim from rtl/ in the order of rtl/sources.f with tb/lane_env.sv and tb/logic_tb.sv)
runs on eight analog views of tests/cases: the three typed-in ones (figures typed into tb/make_views.py, which writes them: slow, typical,
fast: views 0 to 2), the model's three train views (the model's peak-distortion eyes at slow,
typical and fast, copied from its runs: views 3 to 5), the case of the slicers' own trims
(view 6, tb/make_views.py: the typical view with offsets beyond the references' reach and a
trim table, so that the training must set the trims before it can centre the references) and
the same case with its eyes away from the reset delay (view 7: every eye 20 delay codes
earlier, closed at the reset delay, where the trims are first searched). The
views are shared out over three processes that run at once, each in its own subfolder (p0, p1,
p2) with its own log (logic_tb.log) and training trace (logic_trace.txt), each with
+no_power_up (its first view's reset is its power-up). The reset from power-up and the register
test run in Icarus (iverilog -g2012, a four-state simulator, in the subfolder reset, +reset_only):
a two-state simulation cannot see an output that is unknown after reset, so
reset_unknown_outputs and register_errors come from that run alone. The bench closes the
logic's loops around behavioural analog blocks read from each view, checks the logic against
its own reckoning on the view, runs the reset test, and prints the logic rows; this script
combines each figure over the processes as the bench forms it over the views (COMBINE), prints
every `name = number` line (the rows and a few figures for the record, in the bench's order),
and writes the traces together, in view order, to logic_trace.txt in the folder.

Exits non-zero with a one-line reason, printing no figure, when a build or any process fails
(a non-zero exit, a time-out, an ERROR or FATAL line, the bench's bound of word clocks passed),
when a process misses a figure, prints one twice, not as a number or one the bench does not
know, when a view is missing, or when a tool is missing. No corner bears on the RTL: the
sign-off runs this bench at one corner.
"""
import os
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from icdqlink import logicsim  # noqa: E402
from icdqlink.spice import SpiceError  # noqa: E402

ROWS = ("zq_open_flagged", "zq_code_error_lsb", "ref_search_error_lsb", "strobe_training_error_steps",
        "prbs_missed_errors", "prbs_false_errors", "register_errors", "idle_code_changes",
        "reset_unknown_outputs")
# the typed-in views (tb/make_views.py), then the model's train views (peak-distortion eyes), slow, typical, fast
VIEWS = [ROOT / "tests" / "cases" / f"analog_view_{c}.txt" for c in ("ss", "tt", "ff")] + \
        [ROOT / "tests" / "cases" / f"model_view_train_{c}.txt" for c in ("ss", "tt", "ff")] + \
        [ROOT / "tests" / "cases" / "analog_view_trim.txt", ROOT / "tests" / "cases" / "analog_view_trim_early.txt"]
# the views of each process, by number: each a typed-in view beside one of the model's; p0,
# which also runs view 0's own ZQ tests, has the model's shortest training (tt); the trim case
# goes with the fast views, the trim case away from the reset delay with the slow ones (the reset
# from power-up and the register test are the Icarus run's)
GROUPS = ((0, 4), (1, 3, 7), (2, 5, 6))
PROCESSES = 3             # processes at once (the three on views, then the reset run)
RESET_LABEL = "reset (Icarus)"
TB_FILES = logicsim.LOGIC_TB_FILES   # the logic bench's top, with the channel and slicer models
TIMEOUT_S = 1800          # a backstop only: the bench bounds itself by count of word clocks
_ROW = re.compile(r"^([a-z_0-9]+) = (-?[0-9]+(?:\.[0-9]+)?)$")
_INT = re.compile(r"^-?[0-9]+$")

# How the bench forms each figure over its views (tb/logic_tb.sv), in the order it prints them,
# and so how the processes' figures combine: "max" the worst over views, "sum" a count over
# views, "all" a flag that is 1 only when it is 1 on every view, "once" a figure of one run only
# (the register test and view 0's own ZQ tests), which exactly one process prints.
COMBINE = (("views", "sum"), ("zq_open_flagged", "all"), ("zq_code_error_lsb", "max"), ("ref_search_error_lsb", "max"),
           ("strobe_training_error_steps", "max"), ("prbs_missed_errors", "sum"),
           ("prbs_false_errors", "sum"), ("register_errors", "once"), ("idle_code_changes", "sum"),
           ("reset_unknown_outputs", "once"), ("zq_nearest_vref_error_lsb", "max"),
           ("zq_timeout_flagged", "once"), ("zq_range_flagged", "once"), ("zq_trim_code_error_lsb", "once"),
           ("zq_trim_range_flagged", "once"), ("prbs_bits_checked", "sum"),
           ("prbs_injected_errors", "sum"), ("prbs_extra_errors", "sum"), ("errors_after_idle_exit", "sum"),
           ("idle_exit_words_logic", "max"), ("zq_word_clocks", "max"), ("training_word_clocks", "max"))
FLAGS = ("zq_open_flagged", "zq_timeout_flagged", "zq_range_flagged", "zq_trim_range_flagged")


def fail(reason):
    print(f"logic: {reason}", file=sys.stderr)
    sys.exit(1)


def figures(text):
    """The `name = number` lines of one process's output, in order; a name given twice is refused."""
    found = {}
    for line in text.splitlines():
        m = _ROW.match(line.strip())
        if m:
            if m.group(1) in found:
                raise ValueError(f"{m.group(1)} printed twice")
            found[m.group(1)] = m.group(2)
    return found


def combine(parts):
    """The bench's figures from its processes' figures: parts is [(label, {name: text})]. Returns
    {name: text} in COMBINE's order, each value the text of the process that gives it (max) or
    the integer worked out (sum, all). Refuses a figure missing from a process (once: missing
    from every process, or given by two), one that is not COMBINE's, a sum of a number that is
    not an integer, and a flag other than 0 or 1."""
    rules = dict(COMBINE)
    for label, found in parts:
        unknown = [n for n in found if n not in rules]
        if unknown:
            raise ValueError(f"{label}: figure {unknown[0]} is not one the bench combines")
        if "views" not in found:         # a run on no view (the reset run) gives once figures only
            per_view = [n for n in found if rules[n] != "once"]
            if per_view:
                raise ValueError(f"{label}: {per_view[0]} from a run on no view")
    on_views = [(label, found) for label, found in parts if "views" in found]
    if not on_views:
        raise ValueError("no process ran on views")
    out = {}
    for name, rule in COMBINE:
        given = [(label, found[name]) for label, found in (parts if rule == "once" else on_views) if name in found]
        if rule == "once":
            if len(given) != 1:
                where = ", ".join(label for label, _ in given) or "no process"
                raise ValueError(f"{name} must come from one process, came from {where}")
        else:
            missing = [label for label, found in on_views if name not in found]
            if missing:
                raise ValueError(f"{name} missing from {missing[0]}")
        if name in FLAGS:
            bad = [(label, v) for label, v in given if v not in ("0", "1")]
            if bad:
                raise ValueError(f"{bad[0][0]}: {name} = {bad[0][1]} is not a flag (0 or 1)")
        if rule == "sum":
            bad = [(label, v) for label, v in given if not _INT.match(v)]
            if bad:
                raise ValueError(f"{bad[0][0]}: {name} = {bad[0][1]} is not a count")
            out[name] = str(sum(int(v) for _, v in given))
        elif rule == "max":
            best = given[0][1]
            for _, v in given[1:]:
                if float(v) > float(best):
                    best = v
            out[name] = best
        elif rule == "all":
            out[name] = "1" if all(v == "1" for _, v in given) else "0"
        else:
            out[name] = given[0][1]
    missing = [r for r in ROWS if r not in out]
    if missing:                      # COMBINE holds every row; kept as a guard on its edits
        raise ValueError(f"rows missing from the bench's output: {', '.join(missing)}")
    return out


def run_processes(jobs, timeout=TIMEOUT_S):
    """Run jobs [(label, args, cwd)] with logicsim.run_tool, PROCESSES at once; returns their
    outputs in order. When any fails (a non-zero exit, a time-out, an ERROR or FATAL line, a tool
    missing), raises SpiceError with the first failed job's label and reason, in the jobs' order,
    once every job has ended."""
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        futures = [pool.submit(logicsim.run_tool, args, cwd, f"logic_tb ({label})", timeout)
                   for label, args, cwd in jobs]
        errors, texts = [], []
        for (label, _, _), future in zip(jobs, futures):
            try:
                texts.append(future.result())
            except SpiceError as error:
                errors.append(f"{label}: {str(error).splitlines()[0] if str(error) else 'failed'}")
    if errors:
        more = f" (and {len(errors) - 1} more)" if len(errors) > 1 else ""
        raise SpiceError(errors[0] + more)
    return texts


def label(k, group):
    return f"p{k} (views {', '.join(str(v) for v in group)})"


def main(folder, extra_args=()):
    """The bench in folder: see the module's description. extra_args go to every process (the
    bench's own test gives +max_words)."""
    folder = Path(folder).resolve()
    for view in VIEWS:
        if not view.is_file():
            raise SpiceError(f"analog view {view.name}: missing")
    if sorted(v for g in GROUPS for v in g) != list(range(len(VIEWS))):
        raise ValueError("the processes' views are not each view once")
    image = logicsim.compile_tb(folder, tb_files=TB_FILES, image_name="Vlogic_tb")
    (folder / "reset").mkdir(exist_ok=True)
    reset_image = logicsim.compile_icarus(folder / "reset", tb_files=TB_FILES, image_name="logic_tb.vvp")
    jobs = []
    for k, group in enumerate(GROUPS):
        sub = folder / f"p{k}"
        sub.mkdir(exist_ok=True)
        args = [str(image)] + [f"+view{v}={VIEWS[v]}" for v in group] + \
               [f"+trace={sub / 'logic_trace.txt'}", "+no_power_up"] + list(extra_args)
        jobs.append((label(k, group), args, sub))
    jobs.append((RESET_LABEL, ["vvp", "-n", str(reset_image), "+reset_only"] + list(extra_args), folder / "reset"))
    texts = run_processes(jobs)
    parts = []
    for (name, _, sub), text in zip(jobs, texts):
        (sub / "logic_tb.log").write_text(text)
        found = figures(text)
        if name != RESET_LABEL:
            group = GROUPS[len(parts)]
            if found.get("views") != str(len(group)):
                raise ValueError(f"{name}: views = {found.get('views', 'missing')}, {len(group)} given")
        parts.append((name, found))
    out = combine(parts)
    write_trace(folder, len(GROUPS))
    for name, value in out.items():
        print(f"{name} = {value}")


def write_trace(folder, n):
    """The processes' traces together in view order (each line starts with its view's number)."""
    lines = []
    for k in range(n):
        lines += (Path(folder) / f"p{k}" / "logic_trace.txt").read_text().splitlines()
    lines.sort(key=lambda line: int(line.split(":", 1)[0]))      # stable: each view's own order kept
    (Path(folder) / "logic_trace.txt").write_text("".join(line + "\n" for line in lines))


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
