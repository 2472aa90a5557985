#!/usr/bin/env python3
"""zq_trim: a design run of the nominal ZQ pre-amplifier's offset trim (cells/zq_pre.sch), by DC.

For each step (C A D B) and each trim code t of CODES, one copy of zq_pre with its pin inp
driven by a behavioural servo from its outputs back to its input,
    v(si) = v(vr) + SERVO_GAIN * ((1 - blend) * STAGE2_GAIN * (v(a2n) - v(a2p)) + blend * (v(on) - v(op)))
behind the replica's Thevenin resistance at the pin in that step (R_PIN), inn on an ideal
source at the step's reference (the four-point calibration's fractions of VDDQ), short low, en
high, the trim pins static at the code (t > 0: tp = t, t < 0: tn = -t). One operating point at
blend 0 (the loop closed from the second stage, whose range covers every code), then one at
blend 1 (from op - on, the point that is read). The loop gain is SERVO_GAIN times the chain's
(about 600), so the pin balances at vref - offset + trim(t) to 1.6e-4 of the offset.
Printed per step: the offset at t = 0 (vref - pin: out = 1 when v(zq) + offset > vref), the
trim's input-referred shift trim(t) = pin(t) - pin(0) at each code, the least and greatest
step between successive codes of CODES_STEP, and stage 1's operating point (the tail node t1,
the outputs a1p, a1n at t = 0, and the tail's source-drain voltage, vdd - t1).

    python3 benches/zq_trim.py --corner tt       (folder build/work/zq_trim_CORNER; make netlist first)

A design run only: it prints no row of the specification and the sign-off does not run it.
"""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from icdqlink import spice  # noqa: E402

STEPS = ("C", "A", "D", "B")
VREF_FRACTION = {"C": 0.2494, "A": 0.2273, "D": 0.1429, "B": 0.4608}   # of VDDQ: spice/zq_cal.sp
R_PIN = {"C": 75.0, "A": 18.75, "D": 42.9, "B": 42.9}                    # the replica's Thevenin ohms at zq
CODES = (-63, -32, -16, -8, -4, -2, -1, 0, 1, 2, 4, 8, 16, 32, 63)
CODES_STEP = tuple(range(-4, 5)) + (31, 32, 33)   # steps read between successive codes (the carry at 31..32)
SERVO_GAIN = 10.0
STAGE2_GAIN = 25.0
SERVO_RESIDUAL = 0.02      # V at op - on: a closed loop
BITS = 6


def trim_pins(t):
    """The twelve trim pins' levels for signed code t: (tp5..tp0, tn5..tn0) as 'vdd' or '0'."""
    if not -63 <= t <= 63 or int(t) != t:
        raise ValueError(f"trim code {t!r} outside -63..63")
    p, n = (t, 0) if t >= 0 else (0, -t)
    bits = [p >> k & 1 for k in reversed(range(BITS))] + [n >> k & 1 for k in reversed(range(BITS))]
    return ["vdd" if b else "0" for b in bits]


def tag(step, t):
    return f"{step}{'m' if t < 0 else 'p'}{abs(t)}"


def deck(header, cells, vddq, units):
    """One deck of the units [(step, t)]."""
    lines = ["* zq_pre trim by DC servo (benches/zq_trim.py)", header, cells, "vvdd vdd 0 {vdd}",
             f"vvddq vddq 0 {vddq:.6g}", "vblend blend 0 0"]
    for step, t in units:
        vref = VREF_FRACTION[step] * vddq
        k = tag(step, t)
        lines += [f"vxr{k} vr{k} 0 {vref:.9g}",
                  f"bsv{k} si{k} 0 v=v(vr{k})+{SERVO_GAIN:g}*((1-v(blend))*{STAGE2_GAIN:g}*"
                  f"(v(xc{k}.a2n)-v(xc{k}.a2p))+v(blend)*(v(cn{k})-v(cp{k})))",
                  f"rin{k} si{k} in{k} {R_PIN[step]:g}",
                  f"xc{k} in{k} vr{k} 0 {' '.join(trim_pins(t))} vdd cp{k} cn{k} vdd 0 zq_pre",
                  f"cwp{k} cp{k} 0 {{cwire*cscale}}", f"cwn{k} cn{k} 0 {{cwire*cscale}}"]
    lines += [".control", "set num_threads=1", "dc vblend 0 1 1"]
    for step, t in units:
        k = tag(step, t)
        for key, expr, point in ((f"pin{k}", f"v(in{k})", 1), (f"vr{k}", f"v(vr{k})", 1),
                                 (f"res{k}", f"v(cp{k}) - v(cn{k})", 1), (f"t1{k}", f"v(xc{k}.t1)", 1),
                                 (f"a1p{k}", f"v(xc{k}.a1p)", 1), (f"a1n{k}", f"v(xc{k}.a1n)", 1)):
            lines += [f"let w_{key} = {expr}", f"let m_{key} = w_{key}[{point}]", f'echo "MEAS {key} $&m_{key}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measures(log):
    """`MEAS name value` lines of the log: {name: float}; a value that is not a finite number fails."""
    out = {}
    for key, value in re.findall(r"^MEAS (\S+) (\S+)\s*$", log, re.M):
        try:
            x = float(value)
        except ValueError:
            raise spice.SpiceError(f"measure {key} is not a number: {value}")
        if not abs(x) < 1e30:
            raise spice.SpiceError(f"measure {key} is not finite: {value}")
        out[key] = x
    return out


def trim_table(m, codes):
    """From the measures m: {step: {"offset": V, "trim": {t: V}, "t1", "a1p", "a1n": V at t = 0}}.
    A missing measure, a code list without 0, or a servo not closed raises SpiceError."""
    if 0 not in codes:
        raise ValueError("the codes must hold 0 (the trim's origin)")
    out = {}
    for step in STEPS:
        pins = {}
        for t in codes:
            k = tag(step, t)
            missing = [x for x in (f"pin{k}", f"vr{k}", f"res{k}", f"t1{k}", f"a1p{k}", f"a1n{k}") if x not in m]
            if missing:
                raise spice.SpiceError(f"step {step} code {t}: measures missing: {missing}")
            if not abs(m[f"res{k}"]) <= SERVO_RESIDUAL:
                raise spice.SpiceError(f"step {step} code {t}: the servo did not close (op - on {1e3 * m[f'res{k}']:+.1f} mV)")
            pins[t] = m[f"pin{k}"]
        k0 = tag(step, 0)
        out[step] = {"offset": m[f"vr{k0}"] - pins[0], "trim": {t: pins[t] - pins[0] for t in codes},
                     "t1": m[f"t1{k0}"], "a1p": m[f"a1p{k0}"], "a1n": m[f"a1n{k0}"]}
    return out


def steps(trim):
    """Least and greatest difference trim(t + 1) - trim(t) over successive codes both in `trim`."""
    d = [trim[t + 1] - trim[t] for t in sorted(trim) if t + 1 in trim]
    if not d:
        raise ValueError("no two successive codes")
    return min(d), max(d)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    args = parser.parse_args()
    table = spice.corner(args.corner)
    folder = ROOT / "build" / "work" / f"zq_trim_{args.corner}"
    spice.design_spiceinit(folder)
    path = ROOT / "build" / "netlist" / "zq_pre.spice"
    if not path.is_file():
        raise spice.SpiceError(f"{path}: netlist missing (make netlist)")
    cells = re.sub(r"^\*\*\.(subckt|ends)", r".\1", path.read_text(), flags=re.M)
    cells = re.sub(r"^\.end\s*$", "", cells, flags=re.M)
    codes = sorted(set(CODES) | set(CODES_STEP))
    header = spice.design_header(args.corner)
    units = [(step, t) for step in STEPS for t in codes]

    def one(unit):
        # one deck a unit: a deck of many copies on their servos took dynamic gmin stepping for
        # all of them together and did not end within ten minutes; one copy solves in 0.4 s
        return measures(spice.run(deck(header, cells, table["vddq"], [unit]), folder, tag(*unit)))

    m = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for found in pool.map(one, units):
            m.update(found)
    result = trim_table(m, codes)
    for step in STEPS:
        r = result[step]
        lo, hi = steps({t: v for t, v in r["trim"].items() if t in CODES_STEP})
        print(f"{args.corner} step {step}: offset {1e3 * r['offset']:+.3f} mV; t1 {r['t1']:.4f} V (tail vsd "
              f"{table['vdd'] - r['t1']:.4f}), a1p {r['a1p']:.4f}, a1n {r['a1n']:.4f} V")
        print(f"  trim mV: " + " ".join(f"{t}:{1e3 * r['trim'][t]:+.3f}" for t in CODES))
        print(f"  successive steps of codes {CODES_STEP[0]}..{CODES_STEP[-1]}: {1e3 * lo:.4f} to {1e3 * hi:.4f} mV")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, OSError) as error:
        print(f"zq_trim: {error}", file=sys.stderr)
        sys.exit(1)
