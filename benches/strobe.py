#!/usr/bin/env python3
"""strobe: the forwarded strobe path's bench (a command bench of the sign-off).

Bench source -> strobe_tx -> pads (pad_esd, 200 fF each) -> the strobe's two lines (strobe_pair) -> pads (200 fF each)
-> dqs_rx (strobe_rx, delay_line, ck8buf, two clkdiv2), loaded as the receive half loads it:
10 fF on each of ck8 and ck8_b, 5 fF on each of ck4 and ck2.

The bench source is a complementary pair of 0..vdd pulses at 8 GHz with 10 ps edges, each behind
100 ohm, into strobe_tx's own input buffers. The delay code comes from six DC-level PWL sources
(20 ps edges) behind 1 kohm. One transient steps the code through 0, 1, ..., 63: after a warm-up
that lets the receiver's AC coupling settle, each code is held for WINDOW_PERIODS strobe periods
and only the edges of the last MEASURED_PERIODS periods of its window are measured. Figures (stdout, `name = number`):
  delay_range_ps     greatest minus least delay over the 64 codes
  delay_step_min_ps  least step between successive codes
  delay_step_max_ps  greatest step between successive codes
  duty_error_ps      worst |high time - 62.5 ps| of ck8 and ck8_b over every measured period
  strobe_power_mw    mean power from vdd and vddq of the strobe path over the code sweep
A failed simulation or measurement exits non-zero with a one-line reason and prints no figure.

Outside the sign-off (design runs) set SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR by hand;
`--codes 0,31,32` measures fewer codes (the sign-off always runs all 64).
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
WARMUP = 1.5e-9         # five time constants of the receiver's AC coupling (see strobe_rx)
WINDOW_PERIODS = 6      # periods a code is held; the last two are measured, so that an edge
                        # measured entered the line after the code changed (insertion < 500 ps)
MEASURED_PERIODS = 2
CODE_EDGE = 20e-12


def deck(header, netlist, codes, vdd):
    window = WINDOW_PERIODS * PERIOD
    stop = WARMUP + len(codes) * window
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
        for k, code in enumerate(codes):
            v = vdd if (code >> bit) & 1 else 0.0
            t0 = WARMUP + k * window if k else 0.0
            if level is None:
                pts.append(f"0 {v}")
            elif v != level:
                pts.append(f"{t0:.6e} {level}")
                pts.append(f"{t0 + CODE_EDGE:.6e} {v}")
            level = v
        lines.append(f"Vcode{bit} scode{bit} 0 pwl({' '.join(pts)})")
        lines.append(f"Rcode{bit} scode{bit} code{bit} 1k")
    # start: the dividers' dynamic output nodes and the receiver's keeper pair begin in one of
    # their states (an arbitrary power-up state; the lane aligns its latency once)
    lines += [".ic v(xdqs.xd4.s3)=0 v(xdqs.xd2.s3)=0 v(xdqs.xrx.cp)=0 v(xdqs.xrx.cn)={vdd}",
              f".tran 1p {stop:.6e} 0 1p",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata strobe.dat v(sck) v(sckb) v(ck8) v(ck8_b) i(vdd) i(vddq)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(data, codes, vdd, vddq):
    t = data["time"]
    window = WINDOW_PERIODS * PERIOD
    src = crossings(t, data["v(sck)"] - data["v(sckb)"], 0.0, True)
    clk = crossings(t, data["v(ck8)"], vdd / 2, True)
    delays, highs = [], []
    for k, _ in enumerate(codes):
        start = WARMUP + (k + 1) * window - MEASURED_PERIODS * PERIOD
        stop = WARMUP + (k + 1) * window
        delays.append(window_delay(src, clk, start, stop, PERIOD))
        for name in ("v(ck8)", "v(ck8_b)"):
            highs.extend(high_times(t, data[name], vdd / 2, start, stop))
    if t[-1] < WARMUP + len(codes) * window - PERIOD:
        raise MeasureError("the transient stopped early")
    delays = unwrap(delays, PERIOD)
    span, smin, smax = step_figures(delays)
    duty = duty_error(highs, PERIOD / 2)
    power = mean_power(t, vdd, data["i(vdd)"], WARMUP, t[-1]) + mean_power(t, vddq, data["i(vddq)"], WARMUP, t[-1])
    if not power > 0:
        raise MeasureError(f"power drawn is {power:.3g} W")
    return delays, {"delay_range_ps": span * 1e12, "delay_step_min_ps": smin * 1e12,
                    "delay_step_max_ps": smax * 1e12, "duty_error_ps": duty * 1e12,
                    "strobe_power_mw": power * 1e3}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--codes", help="comma-separated codes in increasing order (design runs only)")
    args = ap.parse_args()
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddq = float(os.environ["SIGNOFF_VDDQ"])
    except (KeyError, ValueError) as e:
        sys.exit(f"strobe: the sign-off's environment is incomplete ({e})")
    codes = list(range(64)) if not args.codes else [int(c) for c in args.codes.split(",")]
    if len(codes) < 2 or codes != sorted(set(codes)) or codes[0] < 0 or codes[-1] > 63:
        sys.exit("strobe: codes must be two or more distinct increasing values in 0..63")
    try:
        run(deck(header, netlist, codes, vdd), folder, "strobe")
        data = read_wrdata(folder / "strobe.dat", ["v(sck)", "v(sckb)", "v(ck8)", "v(ck8_b)", "i(vdd)", "i(vddq)"])
        delays, figures = measure(data, codes, vdd, vddq)
    except (SpiceError, MeasureError, ValueError) as e:
        sys.exit(f"strobe: {e}" if not str(e).startswith("strobe") else str(e))
    (folder / "strobe_delays.txt").write_text("# code delay_ps (unwrapped, modulo the 125 ps period at the first code)\n"
                                             + "".join(f"{c} {d * 1e12:.3f}\n" for c, d in zip(codes, delays)))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
