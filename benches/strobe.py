#!/usr/bin/env python3
"""strobe: the forwarded strobe path's bench (a command bench of the sign-off).

Bench source -> strobe_tx -> pads (pad_esd, 200 fF each) -> the strobe's two lines (strobe_pair) -> pads (200 fF each)
-> dqs_rx (strobe_rx, delay_line, ck8buf, two clkdiv2), loaded as the receive half loads it:
10 fF on each of ck8 and ck8_b, 5 fF on each of ck4 and ck2.

The bench source is a complementary pair of 0..vdd pulses at 8 GHz with 10 ps edges, each behind
100 ohm, into strobe_tx's own input buffers. The delay code comes from six DC-level PWL sources
(20 ps edges) behind 1 kohm. The codes 0, 1, ..., 63 are swept in RUNS transients (one in the
sign-off; split(): runs of successive codes, balanced by simulated time), run as ngspice processes
side by side, each in its own folder (run0, run1, ... in $SIGNOFF_DIR). Each run steps its codes as one transient
(schedule()): its first code is held from the start through a warm-up that lets the receiver's
AC coupling settle; each later code is held for the settling time of its change (by the highest
code bit that changes from the code before it in that run: settle_table(), SETTLE_PERIODS at ss,
shorter tables at the faster tt and ff, SETTLE_BY_CORNER) and then
MEASURED_PERIODS strobe periods, and only the edges of those last periods are measured. Every
run starts from the same rest state and each delay is taken against the bench source's own
edges, so the delays of all runs, in code order, form one sweep (merge()). Figures (stdout,
`name = number`):
  delay_range_ps     greatest minus least delay over the 64 codes
  delay_step_min_ps  least step between successive codes (the step from the last code of one
                     run to the first of the next included)
  delay_step_max_ps  greatest step between successive codes
  duty_error_ps      worst |high time - 62.5 ps| of ck8 and ck8_b over every measured period of
                     every run
  strobe_power_mw    mean power from vdd and vddq of the strobe path over the code sweep: the
                     time-weighted mean over every run's sweep part (from the end of its warm-up
                     to the end of that run), so over every code's measured periods and every
                     settling hold but those that the later runs' warm-ups replace
A failed simulation or measurement in any run exits non-zero with a one-line reason and prints
no figure; so does a first code of a run whose delay still moves at the end of the warm-up
(warmup_drift()). strobe_delays.txt (every code's delay) and strobe_runs.txt (the corner, its
warm-up and settling table, each run's codes, simulated time, ngspice CPU and wall time) are
written in $SIGNOFF_DIR.

The deck keeps only the six vectors that the bench reads (.save).
Outside the sign-off (design runs) set SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER,
SIGNOFF_VDD and SIGNOFF_VDDQ in the command's environment (as docs/lane-timestep.md does for the lane);
`--codes 0,31,32` measures fewer codes, `--max-step S` sets the largest time step (the time-step
check), `--warmup-periods N` the warm-up, `--settle-periods S0,...,S5` (or one value for all) the
settling by the highest bit that changes (the check of SETTLE_PERIODS against longer and shorter
holds; it replaces the corner's table), `--default-tolerances` leaves Newton at ngspice's own
tolerances (the check of TOLERANCES), `--sparse` leaves ngspice's sparse solver in place of KLU
(the check of SOLVER), `--save-all` lets ngspice keep every vector, as the decks before .save did,
and `--runs N` sweeps the codes in N runs (with `--save-all --settle-periods 2,3,5,5,5,5`,
`--runs 3 --sparse` writes, byte for byte, the three decks of the bench before its sweep went
back to one run, `--warmup-periods 28 --sparse` the one deck of the bench before its sweep was
first split, and no other option the deck of the bench before .save and the tables by corner);
the sign-off runs none of them.
STROBE_PARALLEL sets the ngspice processes at once (default: one a run).
"""
import argparse
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from icdqlink.spice import SpiceError, end, read_wrdata, run_counted  # noqa: E402
from icdqlink.energy import mean_power  # noqa: E402
from icdqlink.strobe import MeasureError, duty_error, high_times, step_figures, unwrap, window_delay  # noqa: E402
from icdqlink.waveform import crossings  # noqa: E402

PERIOD = 125e-12        # the 8 GHz strobe
MEASURED_PERIODS = 2    # periods measured at the end of each code's hold
# A run's first code is held for WARMUP_PERIODS, then its measured periods. The receiver's AC
# coupling rings as it settles after the strobe starts: at ss (the slowest) code 0's delay moved
# by -1.45 ps over its measured periods after 16 periods of warm-up, 0.20 ps after 20, -0.089 ps
# after 24, 0.015 ps after 28 and 0.001 ps after 36 (docs/failures/strobe-bench-warmup.md). A
# first code of longer delay settles later: code 42 at ss, held 44 periods in a design run, was
# 0.030 ps short of its settled delay over periods 28 and 29, 0.011 ps over 30 and 31, 0.006 ps
# over 32 and 33 and 0.002 ps over 36 and 37, and after 28 periods the check below failed it
# (0.053 ps; docs/failures/strobe-split-warmup.md).
WARMUP_PERIODS = 32     # 4.0 ns
WARMUP_TOL = 0.05e-12   # the first code's delay over the two periods before its measured ones must
                        # agree with the measured one within this, or the run fails (warmup_drift())
# Settling after a code change, in periods, by the highest code bit that changes (from k to k + 1
# the bits 0..j change): the edges of a code are measured only when they passed the line's
# changed stages under the new code and the slicer clock's buffer and dividers (ck8buf, clkdiv2)
# have recovered from the jump of its phase. Against holds of 8 periods every code's delay came
# within 0.012 ps at ss (0.002 ps at tt, 0.003 ps at ff); settling half a period to a period
# shorter (1.5, 2.5, 4) left codes up to 0.04 ps off (0.15 ps at code 40) at ss (docs/strobe.md,
# The bench).
SETTLE_PERIODS = (2, 3, 5, 5, 5, 5)
# The faster corners settle sooner, and take their own tables (SETTLE_BY_CORNER), each checked
# at its corner against its sign-off run with SETTLE_PERIODS (which agreed with holds of 8
# periods within 0.002 ps at tt and 0.003 ps at ff): in that run's waveform the edges that the
# shorter holds would measure, counted from each code change, agree with those measured within
# 0.006 ps at every code; the sign-off runs on these tables agree with those on SETTLE_PERIODS
# within 0.006 ps at every code and 0.007 ps at every step, in 0.79 (tt) and 0.70 (ff) of the
# iterations (docs/strobe.md, Holds by corner). A corner without its own table takes
# SETTLE_PERIODS, the longest, set at ss.
SETTLE_BY_CORNER = {"tt": (1, 2, 3, 4, 4, 3), "ff": (1, 1, 2, 3, 3, 2)}
CODE_EDGE = 20e-12
MAX_STEP = 1e-12        # the transient's largest step, with minbreak equal to it
TOLERANCES = "reltol=5e-3 vntol=1e-5 abstol=1e-10"
# The linear solver: KLU, the lane's. Against ngspice's sparse solver it took the same iterations and
# gave the same delays (to 0.0001 ps), and factored and solved the matrix in 5.1 s against 7.1 s
# of a 65 s design run (docs/strobe.md, The bench in one run). `--sparse` leaves the sparse solver
# (design runs).
SOLVER = "klu"
# The sweep in RUNS transients side by side (split()). Each further run adds a warm-up in place
# of a settling hold: in 1, 2, 3 or 4 balanced runs the 64 codes take (at ss) 347, 374, 403 or 428
# periods in all (32 of warm-up a run), whose longest takes 347, 187, 138 or 107 periods, and the
# work follows the periods (three runs took 1.17 times the iterations of one at every corner).
# One run: the least work (0.864 to 0.868 of the three runs' iterations at tt, ss and ff, every
# code's delay within 0.011 ps of theirs), one ngspice process for the whole of its wall time
# (docs/strobe.md, The bench in one run). `--runs N` and STROBE_PARALLEL split it for design runs.
RUNS = 1
WAVES = ["v(sck)", "v(sckb)", "v(ck8)", "v(ck8_b)", "i(vdd)", "i(vddq)"]


def settle_periods(before, after, table=SETTLE_PERIODS):
    """Periods of settling after the code changes from `before` to `after`: that of the highest
    bit that changes, from a table of six (bits 0 to 5)."""
    changed = before ^ after
    if not 0 <= before <= 63 or not 0 <= after <= 63 or changed == 0:
        raise ValueError(f"strobe: no code change from {before} to {after} within 0..63")
    return table[changed.bit_length() - 1]


def settle_table(corner):
    """The settling table (six values, by the highest bit that changes) of the sign-off corner
    `corner`: its own from SETTLE_BY_CORNER, else SETTLE_PERIODS."""
    return tuple(SETTLE_BY_CORNER.get(corner, SETTLE_PERIODS))


def schedule(codes, warmup=WARMUP_PERIODS, settle=SETTLE_PERIODS):
    """[(change, measure, end)] for each code in turn (s): the code holds from `change` to `end`,
    and its edges in [measure, end) are measured. The first code holds from 0 through `warmup`
    periods; each later one settles settle_periods() periods, from `settle` (six values, by the
    highest bit that changes; design runs check SETTLE_PERIODS against other tables)."""
    if len(codes) < 1:
        raise ValueError("strobe: no codes")
    settle = tuple(float(x) for x in settle)
    if warmup < 1 or len(settle) != 6 or not all(x >= 1 for x in settle):
        raise ValueError("strobe: the warm-up and six settling times of one period or more are needed")
    out = []
    for k, code in enumerate(codes):
        if k == 0:
            change, wait = 0.0, warmup
        else:
            change = out[-1][2]
            wait = settle_periods(codes[k - 1], code, settle)
        measure = change + wait * PERIOD
        out.append((change, measure, measure + MEASURED_PERIODS * PERIOD))
    return out


def run_periods(codes, warmup=WARMUP_PERIODS, settle=SETTLE_PERIODS):
    """Periods that each code of `codes` takes in one run's schedule(): the first its warm-up
    and measured periods, each later one its settling and measured periods."""
    times = schedule(codes, warmup, settle)
    return [(stop - change) / PERIOD for change, _, stop in times]


def split(codes, runs, warmup=WARMUP_PERIODS, settle=SETTLE_PERIODS):
    """`codes` (in sweep order) cut into `runs` runs of successive codes, each run one transient
    of schedule(), whose first code is held through the warm-up: the cut whose longest run is
    shortest in simulated time, among those the one with the least simulated time in all (the
    first codes of the later runs replace the longest settling holds with warm-ups), and among
    those the one with the earliest cuts. Returns a list of lists whose concatenation is `codes`.
    At most one run a code."""
    codes = list(codes)
    if len(codes) < 1:
        raise ValueError("strobe: no codes")
    if not isinstance(runs, int) or runs < 1:
        raise ValueError(f"strobe: the runs must be a whole number of one or more, not {runs!r}")
    runs = min(runs, len(codes))
    hold = run_periods(codes, warmup, settle)   # hold[0]: warm-up and measured periods
    first = hold[0]
    prefix = np.concatenate([[0.0], np.cumsum(hold[1:])])      # prefix[j]: holds of codes 1..j

    def length(i, j):   # periods of a run of codes[i..j-1]
        return first + prefix[j - 1] - prefix[i]

    n = len(codes)
    eps = 1e-9
    # the shortest longest run: worst[r][i] for codes[i:] in r runs
    inf = float("inf")
    worst = [[inf] * (n + 1) for _ in range(runs + 1)]
    worst[0][n] = 0.0
    for r in range(1, runs + 1):
        for i in range(n - r, -1, -1):
            worst[r][i] = min(max(length(i, j), worst[r - 1][j]) for j in range(i + 1, n - r + 2))
    cap = worst[runs][0] + eps
    # the least simulated time in all, with no run longer than cap: total[r][i] for codes[i:]
    total = [[inf] * (n + 1) for _ in range(runs + 1)]
    total[0][n] = 0.0
    for r in range(1, runs + 1):
        for i in range(n - r, -1, -1):
            total[r][i] = min((length(i, j) + total[r - 1][j] for j in range(i + 1, n - r + 2)
                               if length(i, j) <= cap), default=inf)
    out, i = [], 0
    for r in range(runs, 0, -1):
        j = next(j for j in range(i + 1, n - r + 2)
                 if length(i, j) <= cap and length(i, j) + total[r - 1][j] <= total[r][i] + eps)
        out.append(codes[i:j])
        i = j
    return out


def deck(header, netlist, codes, vdd, max_step=MAX_STEP, times=None, tolerances=TOLERANCES, solver=SOLVER,
         save_all=False):
    times = schedule(codes) if times is None else times
    stop = times[-1][2]
    lines = [f"* strobe bench, codes {codes[0]}..{codes[-1]} ({len(codes)} codes); written by benches/strobe.py",
             f".include {header}", f".include {netlist}",
             f".include {ROOT}/spice/delay_line.sp", f".include {ROOT}/spice/dqs_rx.sp",
             f".include {ROOT}/spice/strobe_pair.sp", f".include {ROOT}/spice/pad_esd.sp",
             "Vdd vdd 0 {vdd}", "Vddq vddq 0 {vddq}",
             # the bench source: complementary pulses, 10 ps edges, 100 ohm each
             "Vsck sck 0 pulse(0 {vdd} 100p 10p 10p 52.5p 125p)",
             "Vsckb sckb 0 pulse({vdd} 0 100p 10p 10p 52.5p 125p)",
             "Rsck sck ck 100", "Rsckb sckb ck_b 100",
             "Xtx ck ck_b pad_tp pad_tn vdd vddq 0 strobe_tx",
             "Xesdtp pad_tp 0 pad_esd", "Xesdtn pad_tn 0 pad_esd",
             "Xlines pad_tp pad_tn pad_rp pad_rn 0 strobe_pair",
             "Xesdrp pad_rp 0 pad_esd", "Xesdrn pad_rn 0 pad_esd",
             "Xdqs pad_rp pad_rn code5 code4 code3 code2 code1 code0 ck8 ck8_b ck4 ck2 vdd 0 dqs_rx",
             # the receive half's clock inputs
             "Cld8 ck8 0 {10f*cscale}", "Cld8b ck8_b 0 {10f*cscale}",
             "Cld4 ck4 0 {5f*cscale}", "Cld2 ck2 0 {5f*cscale}"]
    # wire load on the nets that join blocks at this level
    for net in ("ck", "ck_b", "pad_tp", "pad_tn", "pad_rp", "pad_rn", "ck2") + tuple(f"code{b}" for b in range(6)):
        lines.append(f"Cw_{net} {net} 0 {{cwire*cscale}}")
    for bit in range(6):
        pts = []
        level = None
        for code, (t0, _, _) in zip(codes, times):
            v = vdd if (code >> bit) & 1 else 0.0
            if level is None:
                pts.append(f"0 {v}")
            elif v != level:
                pts.append(f"{t0:.6e} {level}")
                pts.append(f"{t0 + CODE_EDGE:.6e} {v}")
            level = v
        lines.append(f"Vcode{bit} scode{bit} 0 pwl({' '.join(pts)})")
        lines.append(f"Rcode{bit} scode{bit} code{bit} 1k")
    # start: the dividers' dynamic output nodes and the receiver's keeper pair begin in one of
    # their states (an arbitrary power-up state; the lane aligns its latency once). Breakpoints
    # closer than the largest step are merged (minbreak), so that ngspice does not restart at a
    # tenth of the step at every corner of the sources. Newton stops at TOLERANCES: against
    # ngspice's defaults (reltol 1e-3, vntol 1 uV, abstol 1 pA) they save 10 to 15 % of the
    # iterations and moved the steps and the duty by 0.007 ps or less, the range by 0.035 ps or
    # less and every code's delay by 0.04 ps or less (docs/strobe.md, The bench).
    lines += [".ic v(xdqs.xd4.s3)=0 v(xdqs.xd2.s3)=0 v(xdqs.xrx.cp)=0 v(xdqs.xrx.cn)={vdd}",
              f".options minbreak={max_step:.3e}{' ' + tolerances if tolerances else ''}"]
    if solver:
        lines.append(f".options {solver}")
    # only the vectors that the bench reads are kept (SAVE): the same solution at every time
    # point, without ngspice storing all of its node voltages and branch currents at each one
    if not save_all:
        lines.append(".save " + " ".join(WAVES))
    lines += [f".tran {max_step:.3e} {stop:.6e} 0 {max_step:.3e}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run", "rusage all",
              "wrdata strobe.dat " + " ".join(WAVES),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def warmup_drift(src, clk, measure, period):
    """Code 0's delay over its measured periods less its delay over the same number of periods
    just before them (s), taken in (-period/2, period/2]: the drift left at the end of the warm-up."""
    span = MEASURED_PERIODS * period
    before = window_delay(src, clk, measure - span, measure, period)
    after = window_delay(src, clk, measure, measure + span, period)
    d = after - before
    return d - period * round(d / period)


@dataclass
class Run:
    """What one run measured: its codes, each code's delay as window_delay() gives it (modulo the
    period, not unwrapped), the high times of ck8 and ck8_b over its measured periods, the
    energy drawn from vdd and vddq over its sweep part and that part's length, and the drift of
    its first code at the end of the warm-up."""
    codes: list
    delays: list
    highs: np.ndarray
    energy: float
    seconds: float
    drift: float


def measure_run(data, codes, vdd, vddq, times=None):
    """One run's record measured (a Run). Raises MeasureError on a transient that stopped early,
    a first code still moving at the end of the warm-up or a measurement that fails."""
    t = data["time"]
    times = schedule(codes) if times is None else times
    if t[-1] < times[-1][2] - PERIOD:
        raise MeasureError(f"the transient of codes {codes[0]}..{codes[-1]} stopped early")
    src = crossings(t, data["v(sck)"] - data["v(sckb)"], 0.0, True)
    clk = crossings(t, data["v(ck8)"], vdd / 2, True)
    drift = warmup_drift(src, clk, times[0][1], PERIOD)
    if abs(drift) > WARMUP_TOL:
        raise MeasureError(f"code {codes[0]}'s delay still moves by {drift * 1e12:.3g} ps at the end of the warm-up")
    delays, highs = [], []
    for _, start, stop in times:
        delays.append(window_delay(src, clk, start, stop, PERIOD))
        for name in ("v(ck8)", "v(ck8_b)"):
            highs.extend(high_times(t, data[name], vdd / 2, start, stop))
    sweep = times[0][1]
    power = mean_power(t, vdd, data["i(vdd)"], sweep, t[-1]) + mean_power(t, vddq, data["i(vddq)"], sweep, t[-1])
    if not power > 0:
        raise MeasureError(f"power drawn over codes {codes[0]}..{codes[-1]} is {power:.3g} W")
    return Run(list(codes), delays, np.array(highs), power * (t[-1] - sweep), t[-1] - sweep, drift)


def merge(codes, runs):
    """The runs' measurements (Run, in sweep order; None for a run without a record) as one
    sweep of `codes`: (unwrapped delays of every code, figures). The runs' codes must join, in
    order, into `codes`. Each delay is taken against the bench source's edges from the same rest
    state, so the raw delays of all runs are unwrapped as one sequence (each step, the one from
    the last code of a run to the first of the next too, in (-period/2, period/2]); the duty
    error is the worst over every run; the power is the mean over all the runs' sweep parts,
    each weighted by its length."""
    if not runs or any(r is None for r in runs):
        raise MeasureError("a run of the sweep has no record")
    joined = [c for r in runs for c in r.codes]
    if joined != list(codes) or any(len(r.delays) != len(r.codes) for r in runs):
        raise MeasureError(f"the runs' codes {joined} are not the sweep's {list(codes)}")
    delays = unwrap([d for r in runs for d in r.delays], PERIOD)
    span, smin, smax = step_figures(delays)
    duty = max(duty_error(r.highs, PERIOD / 2) for r in runs)
    seconds = sum(r.seconds for r in runs)
    if not seconds > 0:
        raise MeasureError("the runs have no sweep time")
    power = sum(r.energy for r in runs) / seconds
    return delays, {"delay_range_ps": span * 1e12, "delay_step_min_ps": smin * 1e12,
                    "delay_step_max_ps": smax * 1e12, "duty_error_ps": duty * 1e12,
                    "strobe_power_mw": power * 1e3}


def measure(data, codes, vdd, vddq, times=None):
    """The sweep of `codes` in one run: (unwrapped delays, figures, the first code's drift)."""
    r = measure_run(data, codes, vdd, vddq, times)
    delays, figures = merge(codes, [r])
    return delays, figures, r.drift


def parallel():
    """ngspice processes at once: STROBE_PARALLEL (design runs), else one a run."""
    value = os.environ.get("STROBE_PARALLEL", "")
    if not value:
        return RUNS
    try:
        n = int(value)
    except ValueError:
        n = 0
    if n < 1:
        raise ValueError(f"strobe: STROBE_PARALLEL must be a whole number of one or more, not {value!r}")
    return n


def simulate(jobs, workers):
    """Run the jobs [(folder, deck, codes, times)] `workers` at a time, each in its folder; returns
    [(record, ngspice CPU s, wall s)] in the jobs' order. When one fails the others are ended and
    its error is raised."""
    lock = threading.Lock()
    procs, failure = [], []

    def started(proc):
        with lock:
            procs.append(proc)
            if failure:
                end(proc)

    def one(job):
        folder, text, codes, times = job
        with lock:
            if failure:
                raise SpiceError("strobe: not run, another run failed")
        begun = time.monotonic()
        try:
            out = folder / "strobe.dat"
            if out.exists():
                out.unlink()
            _, cpu = run_counted(text, folder, "strobe", started=started)
            return read_wrdata(out, WAVES), cpu, time.monotonic() - begun
        except BaseException as error:
            with lock:
                if not failure:
                    failure.append(error)
                    for proc in procs:
                        end(proc)
            raise

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(one, job) for job in jobs]
        results = []
        for future in futures:
            try:
                results.append(future.result())
            except BaseException:
                results.append(None)
    if failure:
        raise failure[0]
    return results


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--codes", help="comma-separated codes in increasing order (design runs only)")
    ap.add_argument("--max-step", type=float, default=MAX_STEP, help="largest time step in s (design runs only)")
    ap.add_argument("--warmup-periods", type=int, default=WARMUP_PERIODS, help="periods of warm-up (design runs only)")
    ap.add_argument("--settle-periods", help="periods of settling by the highest bit changed, six comma-separated "
                    "values or one for all (design runs only)")
    ap.add_argument("--default-tolerances", action="store_true", help="ngspice's own Newton tolerances (design runs only)")
    ap.add_argument("--runs", type=int, default=RUNS, help="transients the sweep is split into (design runs only)")
    ap.add_argument("--sparse", action="store_true", help="ngspice's sparse solver instead of KLU (design runs only)")
    ap.add_argument("--save-all", action="store_true", help="ngspice keeps every vector, not only the bench's six "
                    "(design runs only)")
    args = ap.parse_args()
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddq = float(os.environ["SIGNOFF_VDDQ"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as e:
        sys.exit(f"strobe: the sign-off's environment is incomplete ({e})")
    try:
        codes = list(range(64)) if not args.codes else [int(c) for c in args.codes.split(",")]
    except ValueError:
        sys.exit("strobe: codes must be integers")
    if len(codes) < 2 or codes != sorted(set(codes)) or codes[0] < 0 or codes[-1] > 63:
        sys.exit("strobe: codes must be two or more distinct increasing values in 0..63")
    if not 0 < args.max_step <= 2e-12:
        sys.exit("strobe: the largest step must be in (0, 2] ps")
    try:
        workers = parallel()
        settle = settle_table(corner) if not args.settle_periods else [float(x) for x in args.settle_periods.split(",")]
        settle = settle * 6 if len(settle) == 1 else settle
        schedule(codes, args.warmup_periods, settle)      # refuses bad settings before any run
        parts = split(codes, args.runs, args.warmup_periods, settle)
        jobs = []
        for k, part in enumerate(parts):
            times = schedule(part, args.warmup_periods, settle)
            text = deck(header, netlist, part, vdd, args.max_step, times, "" if args.default_tolerances else TOLERANCES,
                        "" if args.sparse else SOLVER, args.save_all)
            jobs.append((folder / f"run{k}", text, part, times))
        begun = time.monotonic()
        results = simulate(jobs, workers)
        wall = time.monotonic() - begun
        runs = [measure_run(data, part, vdd, vddq, times) for (_, _, part, times), (data, _, _) in zip(jobs, results)]
        delays, figures = merge(codes, runs)
    except (SpiceError, MeasureError, ValueError) as e:
        sys.exit(f"strobe: {e}" if not str(e).startswith("strobe") else str(e))
    (folder / "strobe_delays.txt").write_text(
        "# code delay_ps (unwrapped, modulo the 125 ps period at the first code)\n"
        + "".join(f"# run {k} (run{k}/): warm-up drift of code {r.codes[0]}: {r.drift * 1e12:.4f} ps\n"
                  for k, r in enumerate(runs))
        + "".join(f"{c} {d * 1e12:.3f}\n" for c, d in zip(codes, delays)))
    (folder / "strobe_runs.txt").write_text(
        f"# runs: {len(runs)}; ngspice processes at once: {workers}; wall time of all: {wall:.1f} s\n"
        f"# corner {corner}: warm-up {args.warmup_periods} periods; settling by the highest bit changed (0 to 5): "
        f"{', '.join(f'{x:g}' for x in settle)} periods\n"
        "# run first_code last_code simulated_ns sweep_ns ngspice_cpu_s wall_s\n"
        + "".join(f"{k} {r.codes[0]} {r.codes[-1]} {t[-1][2] * 1e9:.4f} {r.seconds * 1e9:.4f} {cpu:.1f} {w:.1f}\n"
                  for k, (r, (_, _, _, t), (_, cpu, w)) in enumerate(zip(runs, jobs, results))))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
