#!/usr/bin/env python3
"""slicer_timing: the slicer's decision time, from its clock's falling edge to its latch output
(a design check, not a sign-off bench).

Deck: rx_ckbuf driven by the 8 GHz pair from bench sources behind 50 ohm with 10 ps edges; two
strongarm slicers on the even and odd phases (cke_b, cko_b), inn held at the threshold by a
source, inp from a source behind 25 ohm (the terminated pad's Thevenin resistance) that sits an
overdrive above inn, flips (10 ps edge) to the same amount below it after three cycles and back
after two more; each slicer's q loads a tspc_dff on its dq_rx clock. Decision
time = q's vdd/2 crossing after the flip minus the vdd/2 crossing of the slicer's ck_b falling
edge that evaluates the flipped input, for both directions (q falling after the first flip,
rising after the flip back). Runs both thresholds (VDDQ/8, 3 VDDQ/8) and overdrives of 1 mV
and 10 mV; prints decision_time_ps (the worst) and one line per case on stderr.

    python3 benches/slicer_timing.py [--corner tt|ss|ff]
"""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import rxdeck  # noqa: E402
from icdqlink import spice  # noqa: E402
from icdqlink.waveform import crossings  # noqa: E402

T0 = 50e-12


def crossing(t, y, level, after, rising):
    """First crossing of `level` after time `after`, in the given direction (icdqlink.waveform's
    crossings, linear interpolation)."""
    times = crossings(t, y, level, rising=rising)
    times = times[times > after]
    if times.size == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after {after:g} s")
    return times[0]


def main():
    try:
        ctx = rxdeck.Context("slicer_timing")
        vdd, worst = ctx.vdd, 0.0
        for vth in (ctx.vddq / 8, 3 * ctx.vddq / 8):
            for od in (1e-3, 10e-3):
                flip1, flip2 = T0 + 3 * 125e-12 - 30e-12, T0 + 5 * 125e-12 - 30e-12
                hi, lo = vth + od, vth - od
                pwl = (f"0 {hi} {flip1:.4e} {hi} {flip1 + 10e-12:.4e} {lo} {flip2:.4e} {lo} "
                       f"{flip2 + 10e-12:.4e} {hi}")
                tstop = T0 + 7 * 125e-12
                lines = ["* slicer timing", ctx.header, ctx.cells(), f"vdd vdd 0 {vdd}",
                         f"vck8 s8 0 pulse(0 {vdd} {T0 - 5e-12} 10p 10p 52.5p 125p)", "rck8 s8 ck8 50",
                         f"vck8b s8b 0 pulse({vdd} 0 {T0 - 5e-12} 10p 10p 52.5p 125p)", "rck8b s8b ck8_b 50",
                         "vck2 s2 0 0", "rck2 s2 ck2 50",
                         "xck ck8 ck8_b ck2 cke_b cko_b ckd ckr ckt ck2i vdd 0 rx_ckbuf",
                         f"vref inn 0 {vth}", f"vin si 0 pwl({pwl})", "rin si inp 25",
                         "xse inp inn cke_b vdd 0 0 0 qe qeb vdd 0 strongarm", "xso inp inn cko_b vdd 0 0 0 qo qob vdd 0 strongarm",
                         "xfe qe ckd fe vdd 0 tspc_dff", "xfo qo ckr fo vdd 0 tspc_dff"]
                for net in ("ck8", "ck8_b", "ck2", "cke_b", "cko_b", "ckd", "ckr", "ckt", "ck2i", "inp",
                            "qe", "qeb", "qo", "qob", "fe", "fo"):
                    lines.append(f"cw_{net} {net} 0 {{cwire*cscale}}")
                lines += [f".tran 0.5p {tstop:.4e} 0 0.5p uic", ".control", "set wr_singlescale",
                          "set wr_vecnames", "run", "wrdata slicer_timing.txt v(cke_b) v(cko_b) v(qe) v(qo)",
                          ".endc", ".end"]
                ctx.run("\n".join(lines) + "\n", "slicer_timing")
                d = spice.read_wrdata(ctx.folder / "slicer_timing.txt", ["v(cke_b)", "v(cko_b)", "v(qe)", "v(qo)"])
                for ck, q in (("v(cke_b)", "v(qe)"), ("v(cko_b)", "v(qo)")):
                    for flip, rising in ((flip1, False), (flip2, True)):
                        tck = crossing(d["time"], d[ck], vdd / 2, flip + 10e-12, rising=False)
                        tq = crossing(d["time"], d[q], vdd / 2, tck, rising=rising)
                        delay = tq - tck
                        print(f"threshold {1e3 * vth:.1f} mV, overdrive {1e3 * od:.0f} mV, {q}, "
                              f"{'rising' if rising else 'falling'}: {1e12 * delay:.1f} ps", file=sys.stderr)
                        worst = max(worst, delay)
    except (spice.SpiceError, ValueError, OSError) as e:
        rxdeck.fail(str(e))
    print(f"decision_time_ps = {1e12 * worst:.1f}")


if __name__ == "__main__":
    main()
