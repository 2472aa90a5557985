#!/usr/bin/env python3
"""strobe: the forwarded strobe path's bench (a command bench of the sign-off).

Bench source -> strobe_tx -> pads (pad_esd, 200 fF each) -> the strobe's two lines (strobe_pair) -> pads (200 fF each)
-> dqs_rx (strobe_rx, delay_line, ck8buf, two clkdiv2), loaded as the receive half loads it:
10 fF on each of ck8 and ck8_b, 5 fF on each of ck4 and ck2.

The bench source is a complementary pair of 0..vdd pulses at 8 GHz with 10 ps edges, each behind
100 ohm, into strobe_tx's own input buffers. The delay code comes from six DC-level PWL sources
(20 ps edges) behind 1 kohm. One transient steps the code through 0, 1, ..., 63 (schedule()):
code 0 is held from the start through a warm-up that lets the receiver's AC coupling settle; each
later code is held for the settling time of its change (SETTLE_PERIODS, by the highest code bit
that changes) and then MEASURED_PERIODS strobe periods, and only the edges of those last periods
are measured. Figures (stdout, `name = number`):
  delay_range_ps     greatest minus least delay over the 64 codes
  delay_step_min_ps  least step between successive codes
  delay_step_max_ps  greatest step between successive codes
  duty_error_ps      worst |high time - 62.5 ps| of ck8 and ck8_b over every measured period
  strobe_power_mw    mean power from vdd and vddq of the strobe path over the code sweep (from the
                     end of the warm-up to the end of the run)
A failed simulation or measurement exits non-zero with a one-line reason and prints no figure;
so does a code-0 delay that still moves at the end of the warm-up (warmup_drift()).

Outside the sign-off (design runs) set SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR by hand;
`--codes 0,31,32` measures fewer codes, `--max-step S` sets the largest time step (the time-step
check), `--warmup-periods N` the warm-up, `--settle-periods S0,...,S5` (or one value for all) the
settling by the highest bit that changes (the check of SETTLE_PERIODS against longer and shorter
holds) and `--default-tolerances` leaves Newton at ngspice's own tolerances (the check of
TOLERANCES); the sign-off runs none of them.
"""
import argparse
import os
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from icdqlink.spice import SpiceError, read_wrdata, run  # noqa: E402
from icdqlink.energy import mean_power  # noqa: E402
from icdqlink.strobe import MeasureError, duty_error, high_times, step_figures, unwrap, window_delay  # noqa: E402
from icdqlink.waveform import crossings  # noqa: E402

PERIOD = 125e-12        # the 8 GHz strobe
MEASURED_PERIODS = 2    # periods measured at the end of each code's hold
# Code 0 is held for WARMUP_PERIODS, then its measured periods. The receiver's AC coupling rings
# as it settles after the strobe starts: at ss (the slowest) code 0's delay moved by -1.45 ps
# over its measured periods after 16 periods of warm-up, 0.20 ps after 20, -0.089 ps after 24,
# 0.015 ps after 28 and 0.001 ps after 36 (docs/failures/strobe-bench-warmup.md).
WARMUP_PERIODS = 28     # 3.5 ns
WARMUP_TOL = 0.05e-12   # code 0's delay over the two periods before its measured ones must agree
                        # with the measured one within this, or the run fails (warmup_drift())
# Settling after a code change, in periods, by the highest code bit that changes (from k to k + 1
# the bits 0..j change): the edges of a code are measured only when they passed the line's
# changed stages under the new code and the slicer clock's buffer and dividers (ck8buf, clkdiv2)
# have recovered from the jump of its phase. Against holds of 8 periods every code's delay came
# within 0.012 ps at ss (0.002 ps at tt, 0.003 ps at ff); settling half a period to a period
# shorter (1.5, 2.5, 4) left codes up to 0.04 ps off (0.15 ps at code 40) at ss (docs/strobe.md,
# The bench).
SETTLE_PERIODS = (2, 3, 5, 5, 5, 5)
CODE_EDGE = 20e-12
MAX_STEP = 1e-12        # the transient's largest step, with minbreak equal to it
TOLERANCES = "reltol=5e-3 vntol=1e-5 abstol=1e-10"


def settle_periods(before, after, table=SETTLE_PERIODS):
    """Periods of settling after the code changes from `before` to `after`: that of the highest
    bit that changes, from a table of six (bits 0 to 5)."""
    changed = before ^ after
    if not 0 <= before <= 63 or not 0 <= after <= 63 or changed == 0:
        raise ValueError(f"strobe: no code change from {before} to {after} within 0..63")
    return table[changed.bit_length() - 1]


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


def deck(header, netlist, codes, vdd, max_step=MAX_STEP, times=None, tolerances=TOLERANCES):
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
              f".options minbreak={max_step:.3e}{' ' + tolerances if tolerances else ''}",
              f".tran {max_step:.3e} {stop:.6e} 0 {max_step:.3e}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run", "rusage all",
              "wrdata strobe.dat v(sck) v(sckb) v(ck8) v(ck8_b) i(vdd) i(vddq)",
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


def measure(data, codes, vdd, vddq, times=None):
    t = data["time"]
    times = schedule(codes) if times is None else times
    if t[-1] < times[-1][2] - PERIOD:
        raise MeasureError("the transient stopped early")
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
    delays = unwrap(delays, PERIOD)
    span, smin, smax = step_figures(delays)
    duty = duty_error(highs, PERIOD / 2)
    sweep = times[0][1]
    power = mean_power(t, vdd, data["i(vdd)"], sweep, t[-1]) + mean_power(t, vddq, data["i(vddq)"], sweep, t[-1])
    if not power > 0:
        raise MeasureError(f"power drawn is {power:.3g} W")
    return delays, {"delay_range_ps": span * 1e12, "delay_step_min_ps": smin * 1e12,
                    "delay_step_max_ps": smax * 1e12, "duty_error_ps": duty * 1e12,
                    "strobe_power_mw": power * 1e3}, drift


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--codes", help="comma-separated codes in increasing order (design runs only)")
    ap.add_argument("--max-step", type=float, default=MAX_STEP, help="largest time step in s (design runs only)")
    ap.add_argument("--warmup-periods", type=int, default=WARMUP_PERIODS, help="periods of warm-up (design runs only)")
    ap.add_argument("--settle-periods", help="periods of settling by the highest bit changed, six comma-separated "
                    "values or one for all (design runs only)")
    ap.add_argument("--default-tolerances", action="store_true", help="ngspice's own Newton tolerances (design runs only)")
    args = ap.parse_args()
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddq = float(os.environ["SIGNOFF_VDDQ"])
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
        settle = SETTLE_PERIODS if not args.settle_periods else [float(x) for x in args.settle_periods.split(",")]
        settle = settle * 6 if len(settle) == 1 else settle
        times = schedule(codes, args.warmup_periods, settle)
        run(deck(header, netlist, codes, vdd, args.max_step, times, "" if args.default_tolerances else TOLERANCES),
            folder, "strobe")
        data = read_wrdata(folder / "strobe.dat", ["v(sck)", "v(sckb)", "v(ck8)", "v(ck8_b)", "i(vdd)", "i(vddq)"])
        delays, figures, drift = measure(data, codes, vdd, vddq, times)
    except (SpiceError, MeasureError, ValueError) as e:
        sys.exit(f"strobe: {e}" if not str(e).startswith("strobe") else str(e))
    (folder / "strobe_delays.txt").write_text("# code delay_ps (unwrapped, modulo the 125 ps period at the first code)\n"
                                             f"# warm-up drift of code {codes[0]}: {drift * 1e12:.4f} ps\n"
                                             + "".join(f"{c} {d * 1e12:.3f}\n" for c, d in zip(codes, delays)))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
