"""The model bench (`python3 -m model`, a command bench of the sign-off): model.stage.run in
$SIGNOFF_DIR at the sign-off's corner ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_CORNER,
$SIGNOFF_VDD, $SIGNOFF_VDDQ). Prints `name = number` lines: timing_margin_ui, noise_mv_rms,
rj_ps_rms, idle_exit_word_clocks, then the model's eye on the lane's pattern (eye_height_mv,
eye_width_ps, eye_upper: 1 for the upper eye), its peak-distortion eye (pda_*), the codes and
the blocks' figures; the budget table goes to stderr (and budget.md in the run folder). Any
failure ends it with a one-line reason on stderr, exit status 1, and no figure, but one: a strobe
path that has not restarted within its run (model.strobe.NoRestart) prints idle_exit_word_clocks
from the receiver's settling in the long restart run (a figure beyond the strobe run, in whole
word clocks; 67 where that run, 66 word clocks long, has not settled), strobe_restarted = 0,
strobe_restart_settled and settle_strobe_ps, and exits 0; the other rows, which need the
running path, are not printed.
"""
import math
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


def main():
    try:
        env = {k: os.environ[f"SIGNOFF_{k}"] for k in ("DIR", "HEADER", "NETLIST", "CORNER", "VDD", "VDDQ")}
    except KeyError as missing:
        print(f"model: {missing.args[0]} is not set (run through the sign-off)", file=sys.stderr)
        return 1
    try:
        from model import stage, strobe
        res = stage.run(env["DIR"], env["HEADER"], env["NETLIST"], env["CORNER"], float(env["VDD"]), float(env["VDDQ"]))
    except strobe.NoRestart as stopped:
        # the strobe path has not restarted within its run: idle exit takes at least the
        # receiver's settling in the long restart run (the logic's own sequence, not run, would
        # add to it), a figure beyond the strobe run; nothing after the strobe run is measured
        print(f"model: {str(stopped).splitlines()[0]}", file=sys.stderr)
        if stopped.settle is None:
            return 1
        print(f"idle_exit_word_clocks = {int(math.ceil(stopped.settle / stage.WORD))}")
        print("strobe_restarted = 0")
        print(f"strobe_restart_settled = {1 if stopped.settled else 0}")
        print(f"settle_strobe_ps = {1e12 * stopped.settle:.6g}")
        return 0
    except Exception as failure:  # any failure: one line, no figure
        text = str(failure).strip().splitlines()
        print(f"model: {text[0] if text else type(failure).__name__}", file=sys.stderr)
        kept = Path(env["DIR"]) / "model_pretrain.md"
        if kept.is_file():
            print(f"model: the figures it had before the training are in {kept}", file=sys.stderr)
        return 1
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines = [("timing_margin_ui", res.timing_margin_ui), ("noise_mv_rms", res.noise_mv_rms),
             ("rj_ps_rms", res.rj_ps_rms), ("idle_exit_word_clocks", res.idle_exit_word_clocks),
             ("eye_height_mv", res.eye_height_mv), ("eye_width_ps", res.eye_width_ps),
             ("eye_upper", 1 if res.eye == "upper" else 0),
             ("pda_eye_height_mv", res.pda_eye_height_mv), ("pda_eye_width_ps", res.pda_eye_width_ps),
             ("pda_eye_upper", 1 if res.pda_eye == "upper" else 0)]
    lines += list(res.figures.items())
    lines.append(("bench_cpu_s", own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime))
    for name, value in lines:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {float(value):.6g}")
    sys.stderr.write(res.budget_md)
    return 0


if __name__ == "__main__":
    sys.exit(main())
