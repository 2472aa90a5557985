#!/usr/bin/env python3
"""Design analysis of the four-point ZQ calibration and the driver's levels, outside the sign-off.

It works on one run of the driver bench (`signoff sim signoff/icdqlink.toml driver --corner C
--out X` leaves X/spec/driver/C with header.spice, cells.spice and zq/view_zq.txt) and takes from
it the corner's header, the cells as netlisted, the references vref and the comparator's mean
offset that the logic searched against (the zq view). Legs only: every leg is the driver_leg or
driver_leg3 cell with its segment gates held at their rails, as the predrivers hold them in DC
(as model/zq.py takes the replica's legs); the comparator is the view's (it says high when
v(zq) + offset > vref); the search is the ZQ sequencer's (the binary search MSB first, which ends
at the last code on the weak side). The legs and their counts are those of the zq_cal level and
of the driver level: replica 3 C legs (cal_en), 9 more C legs (pd_c2), 3 D, 3 A (the first on
pu_a, two on pu_a2), 1 B; driver two full legs and three third-legs a group.

  mismatch RUN --seeds 1-16 [--codes A,B,C,D]
      For each seed, every FinFET of every replica leg and every driver leg gets its own
      delvtrand, drawn from a normal distribution of sigma vt_sigma (15 mV) by seed (seed 0: no
      draw). The four steps are searched on the drawn replica (each step one .op of its legs at
      codes 0..31), then the drawn driver's levels and small-signal output resistance are
      measured at those codes (one .op and one .ac at 1 MHz, 50 ohm and 200 fF at each pad, as the
      driver bench loads them). With --codes, the same drawn driver again at fixed codes.
      Prints one JSON line a seed. The comparator's own mismatch is not drawn.
  continuous RUN [--ideal-step-b-pulldown]
      The calibration with a continuous leg: the leg's resistor (from the driver_leg cell) in
      series with one device of its segments' model and a real number of fins F, gate at vdd.
      Each step's F is where v(zq) + offset = vref (interpolated on a grid of F, each step on
      the previous steps' F); then the levels with three such legs a group. With
      --ideal-step-b-pulldown, step B's three C legs are an ideal resistor equal to their DC
      resistance at step C's balance point. Prints one JSON line.
Writes its decks and logs under --out (build/work/zq_chain unless given).
"""
import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from icdqlink import drvmeas, spice  # noqa: E402
from icdqlink.spice import SpiceError  # noqa: E402
from model import decks  # noqa: E402

CODES = 32
STEPS = ("C", "A", "D", "B")
PULL_DOWN_STEPS = ("C", "D")          # zq high: the stepped leg is too weak
STEPPED = {"C": "c", "A": "a", "D": "d", "B": "b"}
# the replica's legs (spice/zq_cal.sp) by name, and the legs on in each step
REPLICA = {"c1": 3, "c2": 9, "d": 3, "a": 3, "b": 1}
STEP_LEGS = {"C": (("c1", 3),), "A": (("a", 3), ("c1", 3), ("c2", 9)), "D": (("c1", 3), ("d", 3)),
             "B": (("a", 1), ("b", 1), ("c1", 3))}
PULL_UP = ("a", "b")
R_REF = 300.0
R_LOAD = 50.0
C_PAD = 200e-15
F_AC = 1e6
LEVEL_ON = {0: "cd", 1: "ac", 2: "ab"}   # (h, l) = (0, 0), (1, 0), (1, 1)


def read_view(path):
    """vddq, the four references (zq_vref) and the mean comparator offset (zq_offset) of a zq
    view file; raises SpiceError when one is missing or not a number."""
    out = {"vref": {}}
    for line in Path(path).read_text().splitlines():
        p = line.split()
        if not p or p[0].startswith("#"):
            continue
        try:
            if p[0] == "vddq":
                out["vddq"] = float(p[1])
            elif p[0] == "zq_offset":
                out["offset"] = float(p[1])
            elif p[0] == "zq_vref":
                out["vref"][p[1]] = float(p[2])
        except (IndexError, ValueError):
            raise SpiceError(f"{path}: garbled line: {line!r}")
    if "vddq" not in out or "offset" not in out or set(out["vref"]) != set(STEPS):
        raise SpiceError(f"{path}: vddq, zq_offset or a step's zq_vref missing")
    return out


def leg_subckt(cells_text, cell, new):
    """The .subckt `cell` of the netlist as a subcircuit `new` whose FinFET lines (in order) carry
    delvtrand={dv0}, {dv1}, ... as parameters (default 0); returns (text, number of FinFETs)."""
    m = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*", cells_text, re.M | re.S)
    if not m:
        raise SpiceError(f"no .subckt {cell} in the netlist")
    lines, n = [], 0
    for line in m.group(0).splitlines():
        if re.match(r"^N\S+\s", line, re.I):
            line = f"{line} delvtrand={{dv{n}}}"
            n += 1
        lines.append(line)
    if n == 0:
        raise SpiceError(f".subckt {cell} has no FinFET")
    lines[0] = re.sub(rf"^\.subckt\s+{cell}\b", f".subckt {new}", lines[0]) + " params: " + " ".join(f"dv{i}=0" for i in range(n))
    lines[-1] = f".ends {new}"
    return "\n".join(lines), n


def sar(v, vref, offset, pull_down):
    """The ZQ sequencer's search on v(zq) at codes 0..31 (a list of 32): MSB first, a trial bit
    is kept when the trial code is still weak (pull-down: v + offset > vref; pull-up: not)."""
    if len(v) != CODES or not all(math.isfinite(x) for x in v):
        raise ValueError("sar needs 32 finite replica voltages")
    code = 0
    for bit in range(4, -1, -1):
        trial = code | 1 << bit
        high = v[trial] + offset > vref
        if high == pull_down:
            code = trial
    return code


def draws(seed, sigma, n_full, n_third):
    """{leg name: delvtrand list}: the replica's legs (REPLICA, named c10.., c20.., d0.., a0.., b0)
    and the driver's (a, b, c, d: full legs f0 f1, third-legs t0 t1 t2), drawn in that order from
    numpy's default_rng(seed) with sigma; seed 0 draws nothing (all 0)."""
    rng = np.random.default_rng(seed)
    s = sigma if seed else 0.0
    out = {}
    for g, n in REPLICA.items():
        for i in range(n):
            out[f"r{g}{i}"] = rng.normal(0.0, s, n_full)
    for g in "abcd":
        for i in range(2):
            out[f"{g}f{i}"] = rng.normal(0.0, s, n_full)
        for i in range(3):
            out[f"{g}t{i}"] = rng.normal(0.0, s, n_third)
    return out


def gates(code, on=True):
    return " ".join("hi" if on and code >> b & 1 else "lo" for b in range(4, -1, -1))


def leg_line(name, top, bot, code, dv, cell, on=True):
    return f"X{name} {top} {bot} {gates(code, on)} 0 {cell} " + " ".join(f"dv{i}={x:.6f}" for i, x in enumerate(dv))


def head(title, header, subckts):
    return [f"* {title} (written by tools/zq_chain.py)", f".include {header}", *subckts,
            "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}", "vhi hi 0 {vdd}", "vlo lo 0 0"]


def step_legs(step):
    """[(draw name, group)] of the legs on in a step, as zq_cal switches them."""
    out = []
    for g, n in STEP_LEGS[step]:
        out += [(f"r{g}{i}", g[0]) for i in range(n)]
    return out


def step_deck(header, subckts, step, codes, dv):
    """32 copies of the replica in one step, the stepped leg at codes 0..31 in turn, the others
    at `codes`; each copy's node z{j} hangs on the 300 ohm reference to vddq."""
    lines = head(f"replica step {step}", header, subckts)
    for j in range(CODES):
        lines.append(f"Rref{j} vddq z{j} {R_REF:g}")
        for name, grp in step_legs(step):
            code = j if grp == STEPPED[step] else codes[grp]
            top, bot = ("vddq", f"z{j}") if grp in PULL_UP else (f"z{j}", "0")
            lines.append(leg_line(f"{j}_{name}", top, bot, code, dv[name], "leg_mc"))
    lines += [".control", "op"] + [f'echo "MEAS v{j} $&v(z{j})"' for j in range(CODES)] + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def driver_deck(header, subckts, codes, dv):
    """The driver's legs at the three levels (three copies with the same draws), each pad with
    50 ohm, 200 fF and 1 A of ac; one .op (levels) and one .ac at 1 MHz (output resistance)."""
    lines = head("driver levels", header, subckts)
    for k, on in LEVEL_ON.items():
        pad = f"pad{k}"
        for g in "abcd":
            top, bot = ("vddq", pad) if g in PULL_UP else (pad, "0")
            for i in range(2):
                lines.append(leg_line(f"{k}{g}f{i}", top, bot, codes[g], dv[f"{g}f{i}"], "leg_mc", g in on))
            for i in range(3):
                lines.append(leg_line(f"{k}{g}t{i}", top, bot, codes[g], dv[f"{g}t{i}"], "leg3_mc", g in on))
        lines += [f"Rl{k} {pad} 0 {R_LOAD:g}", f"Cl{k} {pad} 0 {C_PAD:g}", f"I{k} 0 {pad} dc 0 ac 1"]
    lines += [".control", "op"] + [f'echo "MEAS v{k} $&v(pad{k})"' for k in range(3)]
    lines += [f"ac lin 1 {F_AC:g} {F_AC:g}"]
    for k in range(3):
        lines += [f"let re{k} = real(v(pad{k}))", f"let im{k} = imag(v(pad{k}))",
                  f'echo "MEAS re{k} $&re{k}"', f'echo "MEAS im{k} $&im{k}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def figures(m):
    """zout high, mid, low (ohm) and rlm (%) from a driver deck's measures."""
    m = decks.need(m, [f"{p}{k}" for p in ("v", "re", "im") for k in range(3)], "driver deck")
    z = [drvmeas.output_resistance(complex(m[f"re{k}"], m[f"im{k}"]), 1.0, R_LOAD, C_PAD, F_AC) for k in range(3)]
    return {"high": z[2], "mid": z[1], "low": z[0], "rlm": drvmeas.rlm_pct(m["v0"], m["v1"], m["v2"])}


def run_folder(run):
    run = Path(run)
    for name in ("header.spice", "cells.spice", "zq/view_zq.txt"):
        if not (run / name).is_file():
            raise SpiceError(f"{run / name}: missing (give a driver bench run folder)")
    return run


def sigma_of(header_text):
    m = re.search(r"^\.param\s+vt_sigma\s*=\s*(\S+)", header_text, re.M)
    if not m:
        raise SpiceError("the header sets no vt_sigma")
    return float(m.group(1))


def mismatch(run, out, seeds, fixed=None):
    run = run_folder(run)
    cells = (run / "cells.spice").read_text()
    full, n_full = leg_subckt(cells, "driver_leg", "leg_mc")
    third, n_third = leg_subckt(cells, "driver_leg3", "leg3_mc")
    view = read_view(run / "zq" / "view_zq.txt")
    sigma = sigma_of((run / "header.spice").read_text())
    header = run / "header.spice"
    rows = []
    for seed in seeds:
        folder = Path(out) / f"seed{seed}"
        spice.design_spiceinit(folder)
        dv = draws(seed, sigma, n_full, n_third)
        codes = {}
        for step in STEPS:
            m = decks.measures(spice.run(step_deck(header, [full, third], step, codes, dv), folder, f"step{step}"))
            v = [decks.need(m, [f"v{j}" for j in range(CODES)], f"step {step}")[f"v{j}"] for j in range(CODES)]
            codes[STEPPED[step]] = sar(v, view["vref"][step], view["offset"], step in PULL_DOWN_STEPS)
        row = {"seed": seed, "codes": [codes[g] for g in "abcd"]}
        row.update(figures(decks.measures(spice.run(driver_deck(header, [full, third], codes, dv), folder, "driver"))))
        if fixed:
            f = figures(decks.measures(spice.run(driver_deck(header, [full, third], fixed, dv), folder, "driver_fixed")))
            row.update({f"{k}_fixed": v for k, v in f.items()})
        rows.append(row)
        print(json.dumps({k: (round(v, 3) if isinstance(v, float) else v) for k, v in row.items()}), flush=True)
    return rows


def continuous_leg(cells_text):
    """(resistor value in ohms before rscale, device model, l) of the driver_leg cell: one
    resistor and FinFETs of one model and length."""
    m = re.search(r"^\.subckt\s+driver_leg\s.*?^\.ends", cells_text, re.M | re.S)
    if not m:
        raise SpiceError("no .subckt driver_leg in the netlist")
    res = re.findall(r"^R\S*\s+\S+\s+\S+\s+\{([0-9.]+)\*rscale\}", m.group(0), re.M)
    devs = set(re.findall(r"^N\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(\w+)\s.*?\bl=(\S+)", m.group(0), re.M))
    if len(res) != 1 or len(devs) != 1:
        raise SpiceError("continuous: driver_leg is not one resistor and FinFETs of one model")
    model, length = devs.pop()
    return float(res[0]), model, length


def c_leg(name, top, bot, fins, on, r_ohm, model, length):
    g = "vdd" if on else "0"
    return [f"R{name} {top} m{name} {{{r_ohm:g}*rscale}}", f"N{name} m{name} {g} {bot} 0 {model} nfin={fins:.6g} l={length}"]


def continuous(run, out, ideal_b=False):
    run = run_folder(run)
    r_ohm, model, length = continuous_leg((run / "cells.spice").read_text())
    view = read_view(run / "zq" / "view_zq.txt")
    vq, header = view["vddq"], run / "header.spice"
    folder = Path(out)
    spice.design_spiceinit(folder)
    grid = np.geomspace(3.0, 300.0, 160)
    fins = {}
    for step in STEPS:
        lines = [f"* continuous step {step} (written by tools/zq_chain.py)", f".include {header}", "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}"]
        r_c3 = None
        if step == "B" and ideal_b:
            v_c = view["vref"]["C"] - view["offset"]
            r_c3 = R_REF * v_c / (vq - v_c)
        for j, f in enumerate(grid):
            z = f"z{j}"
            lines.append(f"Rref{j} vddq {z} {R_REF:g}")
            for g, n in STEP_LEGS[step]:
                grp = g[0]
                if r_c3 is not None and grp == "c":
                    lines.append(f"Ri{j} {z} 0 {r_c3:.6g}")
                    continue
                fv = f if grp == STEPPED[step] else fins[grp]
                for i in range(n):
                    top, bot = ("vddq", z) if grp in PULL_UP else (z, "0")
                    lines += c_leg(f"{j}{g}{i}", top, bot, fv, True, r_ohm, model, length)
        lines += [".control", "op"] + [f'echo "MEAS v{j} $&v(z{j})"' for j in range(len(grid))] + [".endc", ".end"]
        m = decks.need(decks.measures(spice.run("\n".join(lines) + "\n", folder, f"step{step}")), [f"v{j}" for j in range(len(grid))], f"step {step}")
        v = np.array([m[f"v{j}"] for j in range(len(grid))]) + view["offset"]
        if np.any(np.diff(v) == 0) or not (np.all(np.diff(v) > 0) or np.all(np.diff(v) < 0)):
            raise SpiceError(f"continuous step {step}: v(zq) not monotonic in the fins")
        target = view["vref"][step]
        if not min(v) < target < max(v):
            raise SpiceError(f"continuous step {step}: the reference lies outside the grid of fins")
        order = np.argsort(v)
        fins[STEPPED[step]] = float(np.interp(target, v[order], grid[order]))
    lines = [f"* continuous driver (written by tools/zq_chain.py)", f".include {header}", "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}"]
    for k, on in LEVEL_ON.items():
        pad = f"pad{k}"
        for g in "abcd":
            top, bot = ("vddq", pad) if g in PULL_UP else (pad, "0")
            for i in range(3):
                lines += c_leg(f"{k}{g}{i}", top, bot, fins[g], g in on, r_ohm, model, length)
        lines += [f"Rl{k} {pad} 0 {R_LOAD:g}", f"Cl{k} {pad} 0 {C_PAD:g}", f"I{k} 0 {pad} dc 0 ac 1"]
    lines += [".control", "op"] + [f'echo "MEAS v{k} $&v(pad{k})"' for k in range(3)] + [f"ac lin 1 {F_AC:g} {F_AC:g}"]
    for k in range(3):
        lines += [f"let re{k} = real(v(pad{k}))", f"let im{k} = imag(v(pad{k}))", f'echo "MEAS re{k} $&re{k}"', f'echo "MEAS im{k} $&im{k}"']
    lines += [".endc", ".end"]
    row = {"fins": {g: round(fins[g], 3) for g in "abcd"}}
    row.update(figures(decks.measures(spice.run("\n".join(lines) + "\n", folder, "driver"))))
    print(json.dumps({k: (round(v, 3) if isinstance(v, float) else v) for k, v in row.items()}), flush=True)
    return row


def seed_list(text):
    m = re.fullmatch(r"(\d+)(?:-(\d+))?", text)
    if not m:
        raise argparse.ArgumentTypeError(f"seeds: N or N-M, not {text!r}")
    a, b = int(m.group(1)), int(m.group(2) or m.group(1))
    if b < a:
        raise argparse.ArgumentTypeError(f"seeds: {text!r} runs backwards")
    return list(range(a, b + 1))


def code_list(text):
    parts = text.split(",")
    if len(parts) != 4 or not all(p.isdigit() and 0 <= int(p) < CODES for p in parts):
        raise argparse.ArgumentTypeError(f"codes: four codes 0..31 as A,B,C,D, not {text!r}")
    return dict(zip("abcd", map(int, parts)))


def main(argv=None):
    p = argparse.ArgumentParser(description="ZQ calibration and driver levels: a design analysis (see the module's text)")
    sub = p.add_subparsers(dest="mode", required=True)
    pm = sub.add_parser("mismatch")
    pm.add_argument("run")
    pm.add_argument("--seeds", type=seed_list, default=seed_list("1-8"))
    pm.add_argument("--codes", type=code_list)
    pm.add_argument("--out", default=str(ROOT / "build" / "work" / "zq_chain"))
    pc = sub.add_parser("continuous")
    pc.add_argument("run")
    pc.add_argument("--ideal-step-b-pulldown", action="store_true")
    pc.add_argument("--out", default=str(ROOT / "build" / "work" / "zq_chain"))
    a = p.parse_args(argv)
    if a.mode == "mismatch":
        mismatch(a.run, a.out, a.seeds, a.codes)
    else:
        continuous(a.run, a.out, a.ideal_step_b_pulldown)


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError, OSError) as error:
        print(f"zq_chain failed: {error}".splitlines()[0], file=sys.stderr)
        sys.exit(1)
