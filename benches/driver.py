#!/usr/bin/env python3
"""Driver bench (a command bench of the sign-off) over the mismatch run: each seed's ZQ
calibration by the logic, then that seed's driver's levels and output resistance at its codes.

At the corner that the sign-off's header sets, for every seed of the specification's mismatch
run (1 to 32; the section "Conditions"):
 0. Draws. The replica (spice/zq_cal.sp: its 19 legs, zq_ref, zq_pre, zq_cmp) and the driver
    (spice/driver.sp) are copied so that every instance below them has a subcircuit of its own
    (icdqlink.seeded.unique), and every FinFET line of the copies gets its own delvtrand, drawn
    from a normal distribution of sigma SIGNOFF_VT_SIGMA (the specification's vt_sigma, 15 mV)
    by numpy's default_rng(seed), the replica's lines first, then the driver's, in the order of
    the lines (icdqlink.seeded.draw). The driver's three copies at the three levels are
    instances of one copy: one physical driver, the same draws. Each deck includes the copies of
    the seeds and parts it instances (seedS_legs.sp, seedS_cmp.sp, seedS_driver.sp).
 1. References: one .op of every seed's zq_ref copy at the four selects (what its comparator sees).
 2. Legs: one .op of every seed's replica legs at every code 0..31 at each step's operating
    point (the pin at the seed's reference of the step, as model.zq does for the nominal
    replica): each group of legs that a step turns on (three C legs in step C; three A legs and
    twelve C legs in step A; ...: read from the zq_cal level's instances and the steps' enables,
    icdqlink.zq.STEPS), every leg its own copy of driver_leg with its own draws, its gates held
    where its predrivers hold them in DC (a segment on at vdd, off at 0: a CMOS stage that
    carries no DC current sits at its rail, whatever its draws), in parallel between the step's
    pin and the rail; the view's zq_r is the group's n / sum of conductances (the logic's
    behavioural replica takes n legs of that resistance).
 3. Comparator: the offset of every seed's pre-amplifier copy (zq_pre) at each step, straight and
    swapped (8 a seed), by a DC servo from its outputs back to its pin, inn on an ideal source at
    the seed's own reference of the step (model.zq.dc_deck and dc_read); first the nominal cell's
    eight units, whose operating points start every seed's units of the same step and state; one
    deck a seed, WORKERS at once. The sampler behind it (zq_cmp) is not in these decks: its
    offset, divided by the pre-amplifier's gain, is the design run's transient check (docs/driver.md).
 4. The zq view of each seed (model.view) and the logic in mode zq on it in Verilator
    (icdqlink.logicsim), WORKERS at once: each seed's codes and failure flag.
 5. At each seed's codes, FFE off (ffe = 0), three instances of the seed's driver copy hold the
    low, middle and high levels, each pad loaded with 50 ohm to ground, the 200 fF of pad and
    ESD and its wire; one .ac (1 MHz, its frequency read back) with 1 A into each pad gives, at
    its own operating point (kept, keepopinfo), the settled levels V0 < V1 < V2 and the small-
    signal output resistance at each level. KLU. First one nominal deck: the cell's own driver
    (no draws) at the three levels at each covering code set (every group's every code among the
    seeds in one of them), which prints its operating points; then one deck a seed and level,
    every node of the driver given as .nodeset the nominal's value at the code of the node's
    group (Bench.drivers), so that Newton starts directly where the pads' guesses alone sent
    every deck into gmin stepping (docs/failures/driver-bench-cost.md).
Prints, once per seed, zout_high_ohm, zout_mid_ohm, zout_low_ohm and rlm_pct (the sign-off
judges the worst seed), and for the record the seed's codes (zq_code_a ... zq_code_d), its
failure flag (zq_fail) and levels (level0_mv ...); at the end zq_fail_seeds, the number of seeds
whose calibration ended in the failure flag (a search at code 0 or 31, or the time-out). Such a
seed is not dropped: its figures are measured and printed at the codes the logic left it with
(the sequencer still runs every step: a search cut off by the range biases its step's mean, and
the later steps calibrate against it), and it is named on stderr. All figures are from the schematic (no layout), in ngspice. Exits
non-zero with a one-line reason, printing no figure, when any run fails or a measure is missing
or garbled. The CPU seconds of each part go to stderr.

    python3 benches/driver.py              under the sign-off (seeds 1..32, always)
    python3 benches/driver.py --corner tt [--seeds N] [--cwire C]
                                           a design run (build/work/rx/driver_CORNER...)
"""
import argparse
import os
import re
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from icdqlink import drvmeas, logicsim, seeded, spice  # noqa: E402
from icdqlink import zq as zqsteps  # noqa: E402
from icdqlink.spice import SpiceError  # noqa: E402
from model import decks, view, zq  # noqa: E402

SEEDS = 32                 # the specification's mismatch run: seeds 1..32
R_SRC = 100
R_LOAD = 50.0
C_PAD = 200e-15
AC_FREQ = 1e6              # the output resistance at low frequency
ZQ_REF_OHM = 300.0
LEVELS = ((0, 0), (1, 0), (1, 1))     # (h, l): low, middle, high
WORKERS = 3                # ngspice (or logic) processes at once
# the drivers' .ac in decks of one seed's copy at one level, WORKERS at once, each started from the
# nominal deck's operating point (Bench.drivers). ngspice clears each node set's matrix row by a
# look-up at every node of the circuit (cktload.c, ZeroNoncurRow) in each iteration that holds the
# node sets, so the cost grows as the square of a deck's size: a deck of one seed's three levels
# (1,095 nodes set) cost 1.7 to 2.1 CPU-s in 8 or 9 iterations, a deck of one level 0.37 s
# the seeds' comparator servo runs: one deck a seed (its eight units), WORKERS at once: in decks of
# 4 or 11 seeds one unit that Newton did not take from the starting guess sent the whole deck into
# gmin stepping (more than 4 minutes a deck)
LEVELS_FILES = ("leg_drv", "driver", "zq_cal", "pad_esd")


def children_cpu():
    """CPU seconds (user + system) of every finished child process so far."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


# ---------------------------------------------------------------- the replica's structure
def replica_groups(defs):
    """{(step, leg): [replica instance names]} from the zq_cal level: its leg_drv instances (top,
    bottom, enable, five code bits of one leg), each on in the steps whose enables
    (icdqlink.zq.STEPS) hold its enable; a pull-up leg has top vddq, a pull-down leg bottom
    vss. Refuses a leg whose code bits mix legs, and a group whose size differs from what the
    logic's behavioural replica takes (tb/lane_env.sv legs_on: C 3 c; A 3 a, 12 c; D 3 c, 3 d;
    B 1 a, 1 b, 3 c) or a leg that model.view does not list in that step."""
    ports, body = defs["zq_cal"]
    groups = {}
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("x") or words[-1].lower() != "leg_drv":
            continue
        name, (top, bot, en, *bits) = words[0].lower(), words[1:-3]
        legs = {re.fullmatch(r"zq_([abcd])[0-4]", b).group(1) if re.fullmatch(r"zq_([abcd])[0-4]", b) else None
                for b in bits}
        if len(legs) != 1 or None in legs or len(bits) != 5:
            raise SpiceError(f"zq_cal: {name}'s code bits {bits} are not the five bits of one leg")
        leg = legs.pop()
        pull_up = top.lower() == "vddq"
        if pull_up != (leg in zq.PULL_UP):
            raise SpiceError(f"zq_cal: {name} (leg {leg}) pulls the wrong way")
        for step, _, enables, _, _ in zqsteps.STEPS:
            if en in enables:
                groups.setdefault((step, leg), []).append(name)
    expect = {("C", "c"): 3, ("A", "a"): 3, ("A", "c"): 12, ("D", "c"): 3, ("D", "d"): 3,
              ("B", "a"): 1, ("B", "b"): 1, ("B", "c"): 3}
    got = {k: len(v) for k, v in groups.items()}
    if got != expect:
        raise SpiceError(f"zq_cal: the legs on in each step {got} are not the logic's replica {expect}")
    for (step, leg) in groups:
        if leg not in view.LEGS_OF_STEP[step]:
            raise SpiceError(f"zq_cal: leg {leg} is on in step {step}, which the view does not hold")
    return groups


# ---------------------------------------------------------------- the seeds' copies
class Seeds:
    """Every seed's copies of the replica and the driver, with their draws (see the module's
    description, step 0). For seed s: legs[s][instance] (the replica leg's driver_leg copy),
    pre[s], cmp[s], ref[s] (its zq_pre, zq_cmp and zq_ref copies), driver[s] (its driver copy), draws[s] (its
    draws in order: the replica's, then the driver's), count[s] (how many of each); and the
    copies' text in parts, so that each deck includes only what it instances (a deck that read
    every seed's copies spent some 8 s parsing them): part(s, "legs" | "cmp" | "driver")."""

    def __init__(self, defs, seeds, sigma):
        self.seeds, self.sigma = list(seeds), sigma
        self.legs, self.pre, self.cmp, self.ref, self.driver, self.draws, self.count = {}, {}, {}, {}, {}, {}, {}
        self.parts = {}
        for s in self.seeds:
            rng = np.random.default_rng(s)
            rep_text, rep = seeded.unique(defs, "zq_cal", f"s{s}")
            drv_text, drv = seeded.unique(defs, "driver", f"s{s}")
            rep_text, d1 = seeded.draw(rep_text, rng, sigma)
            drv_text, d2 = seeded.draw(drv_text, rng, sigma)
            self.draws[s] = d1 + d2
            self.count[s] = (len(d1), len(d2))
            self.legs[s] = {path[0]: name for path, name in rep.items()
                            if len(path) == 2 and name.startswith("driver_leg_")}
            self.pre[s] = next(n for p, n in rep.items() if len(p) == 1 and n.startswith("zq_pre_"))
            self.cmp[s] = next(n for p, n in rep.items() if len(p) == 1 and n.startswith("zq_cmp_"))
            self.ref[s] = next(n for p, n in rep.items() if len(p) == 1 and n.startswith("zq_ref_"))
            self.driver[s] = drv[()]
            blocks = _blocks(rep_text)
            self.parts[(s, "legs")] = "\n".join(blocks[n] for n in self.legs[s].values())
            self.parts[(s, "cmp")] = "\n".join(blocks[n] for n in (self.pre[s], self.cmp[s], self.ref[s]))
            self.parts[(s, "driver")] = drv_text
        self.text = "\n".join(self.parts[(s, k)] for s in self.seeds for k in ("legs", "cmp", "driver"))

    def part(self, s, kind):
        return self.parts[(s, kind)]


def _blocks(text):
    """{name: its .subckt ... .ends block} of a copies' text."""
    return {m.group(1): m.group(0) for m in re.finditer(r"^\.subckt (\S+) .*?^\.ends \1$", text, re.M | re.S)}


# ---------------------------------------------------------------- decks
def refs_deck(includes, seeds):
    lines = ["* driver bench: every seed's ZQ references at each select (benches/driver.py)", *includes,
             "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}"]
    rail = {0: "0", 1: "vdd"}
    for s in seeds.seeds:
        for step, (s1, s0) in zq.SELECT.items():
            lines += [f"xref{s}{step} {rail[s1]} {rail[s0]} vref{s}{step} vdd vddq 0 {seeds.ref[s]}",
                      f"cw{s}{step} vref{s}{step} 0 {{cwire*cscale}}"]
    lines += [".options klu", ".control", "op"]
    lines += [f'echo "MEAS vref{s}{step} $&v(vref{s}{step})"' for s in seeds.seeds for step in zq.STEPS]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def legs_deck(includes, seeds, groups, vref):
    """Every seed's replica legs at each step's pin (its own reference), codes 0..31 (see the
    module's description, step 2). Returns (deck, tags): tags {(s, step, leg, code): tag}."""
    lines = ["* driver bench: every seed's replica legs at each step's operating point (benches/driver.py)",
             *includes, "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}"]
    rail = {0: "0", 1: "vdd"}
    tags = {}
    for s in seeds.seeds:
        for step in zq.STEPS:
            lines.append(f"vz{s}{step} z{s}{step} 0 {vref[s][step]:.9g}")
            for leg in view.LEGS_OF_STEP[step]:
                for code in range(view.CODES):
                    tag = f"{s}{step}{leg}{code}"
                    gates = " ".join(rail[b] for b in decks.code_bits(code, 5))
                    if leg in zq.PULL_UP:           # vddq -> (0 V sense) -> legs -> pin
                        lines.append(f"vi{tag} vddq t{tag} 0")
                        ends = f"t{tag} z{s}{step}"
                    else:                           # pin -> (0 V sense) -> legs -> vss
                        lines.append(f"vi{tag} z{s}{step} t{tag} 0")
                        ends = f"t{tag} 0"
                    for inst in groups[(step, leg)]:
                        lines.append(f"x{tag}_{inst} {ends} {gates} 0 {seeds.legs[s][inst]}")
                    tags[(s, step, leg, code)] = tag
    # every vector printed at once (8,192 echo lines, each looking its vector up among some
    # 60,000, took minutes); the sense currents are read back by branch name (sense_currents)
    lines += [".options klu", ".control", "op", "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n", tags


def sense_currents(log, tags):
    """{i{tag}: A} from the legs' run's `print all`: the branch current of each sense source
    vi{tag} (ngspice prints its name in lower case). A value that is not a number, or one
    given twice, raises SpiceError; one missing is left out (leg_resistances refuses it)."""
    want = {f"vi{t}".lower(): f"i{t}" for t in tags.values()}
    out = {}
    for name, value in re.findall(r"^(vi\S+)#branch\s*=\s*(\S+)\s*$", log, re.M):
        key = want.get(name.lower())
        if key is None:
            continue
        try:
            x = float(value)
        except ValueError:
            raise SpiceError(f"driver_legs: {name} is not a number: {value}")
        if key in out or not np.isfinite(x):
            raise SpiceError(f"driver_legs: {name} given twice or not finite")
        out[key] = x
    return out


def leg_resistances(m, tags, groups, vref, vddq):
    """{s: {(step, leg, code): ohm}}: each group's n / sum of conductances, from the sense
    currents m[i{tag}] (positive: out of the rail or the pin into the legs)."""
    out = {}
    for (s, step, leg, code), tag in tags.items():
        i = m.get(f"i{tag}")
        if i is None:
            raise SpiceError(f"driver_legs: measure i{tag} missing")
        across = vddq - vref[s][step] if leg in zq.PULL_UP else vref[s][step]
        if not (i > 0 and across > 0):
            raise SpiceError(f"seed {s}: leg group {leg} in step {step} at code {code} draws {i} A")
        out.setdefault(s, {})[(step, leg, code)] = len(groups[(step, leg)]) * across / i
    return out


def comparator_units(seeds, vref, wide=()):
    """The comparator units of every seed: at each step, straight and swapped, each from the
    seed's reference at that step."""
    return [zq.Unit(f"s{s}{step}{sw}", step, sw, vref[s][step], pre=seeds.pre[s], cmp=seeds.cmp[s], ref=seeds.ref[s])
            for s in seeds.seeds for step in zq.STEPS for sw in zq.STATES]


# the levels' starting guesses for the operating point, as fractions of VDDQ (the targets of the
# zq_cal level: the middle at 0.22, the high level at 0.44): with them the .op of one seed's
# three drivers at ss took 5.4 CPU-s against 11.9 without (the same levels to the digits printed).
# They start the nominal deck (driver_deck without a nodeset); the seeds' decks start from it.
START = (0.0, 0.22, 0.44)
NODESET_LINE = 20          # entries a .nodeset line


def driver_deck(includes, seeds, codes, vddq, levels=None, nodeset=None, nodes=False):
    """Every given seed's driver at its codes, FFE off: one .ac at AC_FREQ with 1 A into each pad,
    and its operating point's levels (see the module's description). levels: which of LEVELS (their
    indices; all three unless given). nodeset: None, the pads' starting guesses START; or
    {(s, k): {node: V}} for every seed and level of the deck, the node being a path inside the
    driver ('xa1.m', 'ga0_4') or 'pad', each given to ngspice as .nodeset (driver_nodeset). nodes:
    the deck also prints every vector of its operating point (nominal_nodes reads them)."""
    levels = tuple(range(len(LEVELS))) if levels is None else tuple(levels)
    if not levels or len(set(levels)) != len(levels) or not set(levels) <= set(range(len(LEVELS))):
        raise ValueError(f"driver deck: levels {levels} are not a choice of {tuple(range(len(LEVELS)))}")
    lines = ["* driver bench: every seed's driver at its codes, the three levels (benches/driver.py)",
             *includes, "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}", "vlo lo 0 0"]
    for s in codes:
        ports = []
        for leg in "abcd":
            for bit in reversed(range(5)):
                net = f"c{s}_{leg}{bit}"
                lines.append(f"r{net} {net} {'vdd' if codes[s][f'zq_{leg}'] >> bit & 1 else 'lo'} 1k")
                ports.append(net)
        ports += ["lo", "lo", "lo"]          # ffe2 ffe1 ffe0: FFE off
        for k in levels:
            h, l = LEVELS[k]
            tag = f"{s}_{k}"
            for name, bit in (("h", h), ("l", l), ("h1", 0), ("l1", 0)):
                lines.append(f"r_{name}_{tag} {'vdd' if bit else 'lo'} {name}_{tag} {R_SRC}")
            lines.append(f"xd{tag} h_{tag} l_{tag} h1_{tag} l1_{tag} {' '.join(ports)} pad{tag} vdd vddq 0 {seeds.driver[s]}")
            lines += [f"rload{tag} pad{tag} 0 {R_LOAD:g}", f"xesd{tag} pad{tag} 0 pad_esd", f"cwpad{tag} pad{tag} 0 {{cwire*cscale}}",
                      f"iac{tag} 0 pad{tag} dc 0 ac 1"]
    tags = [f"{s}_{k}" for s in codes for k in levels]
    if nodeset is None:
        lines.append(".nodeset " + " ".join(f"v(pad{s}_{k})={START[k] * vddq:.4f}" for s in codes for k in levels))
    else:
        for s in codes:
            for k in levels:
                got = nodeset.get((s, k))
                if not got or "pad" not in got:
                    raise ValueError(f"driver deck: no starting point for seed {s} at level {k}")
                tag = f"{s}_{k}"
                entries = [f"v({f'pad{tag}' if n == 'pad' else f'xd{tag}.{n}'})={v:.6g}" for n, v in got.items()]
                lines += [".nodeset " + " ".join(entries[i:i + NODESET_LINE]) for i in range(0, len(entries), NODESET_LINE)]
    # KLU, and ngspice's own stepping where Newton's direct start fails (without gmin stepping a
    # deck at ss fell through source stepping into a transient operating point that did not end)
    lines += [".options klu", ".control", "set keepopinfo", f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}",
              'let f_0 = real(frequency)', 'echo "MEAS f_0 $&f_0"']
    for t in tags:
        lines += [f"let re{t} = real(v(pad{t}))", f"let im{t} = imag(v(pad{t}))",
                  f'echo "MEAS re{t} $&re{t}"', f'echo "MEAS im{t} $&im{t}"']
    lines += ["setplot op1"] + [f'echo "MEAS v{t} $&v(pad{t})"' for t in tags]
    if nodes:
        lines.append("print all")
    lines += ["rusage totiter", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def driver_groups(defs):
    """{instance or net of the driver level (lower case): the code group 'a' .. 'd' that it
    belongs to, or None when it serves more than one or none}. Read from the driver's own
    connections: a code net zq_Xn is group X; an instance is in the one group of the nets it
    touches, a net in the one group of the instances on it, repeated until nothing changes; a
    port other than a code (pad, rails, inputs) belongs to no group, and what would join two
    groups (an input buffer with its rails to A and D) belongs to none. The nodes under a
    group's instances follow that group's code, and the other groups' only through the pad
    (what the nominal deck's operating points are chosen by, driver_nodeset)."""
    ports, body = defs["driver"]
    nets = {}
    for line in body:
        words = line.split()
        if words[0][0] in "xX":
            nets[words[0].lower()] = [w.lower() for w in words[1:-1] if "=" not in w]
    port = {p.lower() for p in ports}
    code = {}
    for p in port:
        m = re.fullmatch(r"zq_([abcd])[0-4]", p)
        if m:
            code[p] = m.group(1)
    if sorted(code) != sorted(f"zq_{leg}{b}" for leg in "abcd" for b in range(5)):
        raise SpiceError(f"driver: its code ports {sorted(code)} are not zq_a4 .. zq_d0")
    SHARED = "*"
    net_g = {p: code.get(p, SHARED) for p in port}
    inst_g = {}

    def one(found):
        found = {g for g in found if g is not None}
        if not found:
            return None
        return found.pop() if len(found) == 1 and SHARED not in found else SHARED

    changed = True
    while changed:
        changed = False
        for inst, ns in nets.items():
            g = one(net_g.get(n) if net_g.get(n) != SHARED else None for n in ns)
            if g is not None and inst_g.get(inst) != g and inst_g.get(inst) != SHARED:
                inst_g[inst] = g if inst_g.get(inst) is None else SHARED
                changed = True
        on = {}
        for inst, ns in nets.items():
            for n in ns:
                on.setdefault(n, set()).add(inst_g.get(inst))
        for n, found in on.items():
            if n in port:
                continue
            g = one(found - {SHARED})
            if g is not None and net_g.get(n) != g and net_g.get(n) != SHARED:
                net_g[n] = g if net_g.get(n) is None else SHARED
                changed = True
    out = {**{n: g for n, g in net_g.items()}, **inst_g}
    return {n: (None if g in (SHARED, None) else g) for n, g in out.items()}


def covering_codes(codes):
    """The nominal deck's code sets: [{'zq_a': n, ...}], as many as the most codes that one group
    takes over the seeds, so that each group's every code among the seeds is in one of them
    (set j holds each group's j-th code in rising order, or its last)."""
    if not codes:
        raise ValueError("covering codes: no seed")
    sets = {leg: sorted({c[f"zq_{leg}"] for c in codes.values()}) for leg in "abcd"}
    n = max(len(v) for v in sets.values())
    return [{f"zq_{leg}": v[min(j, len(v) - 1)] for leg, v in sets.items()} for j in range(n)]


def nominal_nodes(log, count, levels=None):
    """{(j, k): {node: V}} from the nominal deck's `print all` (driver_deck with nodes, the
    nominal driver of code set j at level k as 'seed' j): every node under xd{j}_{k} (its path
    inside the driver) and its pad ('pad'); the devices' internal nodes (a name with '#') and
    the branch currents are left out. A value that is not a finite number, one given twice, a
    set and level with no pad or no node, or one whose nodes are not those of set 0 at that
    level raises SpiceError."""
    levels = tuple(range(len(LEVELS))) if levels is None else tuple(levels)
    out = {(j, k): {} for j in range(count) for k in levels}
    for name, value in re.findall(r"^(\S+) = (\S+)\s*$", log, re.M):
        if "#" in name:
            continue
        m = re.fullmatch(r"(?:xd(\d+)_(\d+)\.(\S+)|pad(\d+)_(\d+))", name.lower())
        if not m:
            continue
        j, k, node = (int(m.group(1)), int(m.group(2)), m.group(3)) if m.group(1) else (int(m.group(4)), int(m.group(5)), "pad")
        if (j, k) not in out:
            continue
        try:
            v = float(value)
        except ValueError:
            raise SpiceError(f"driver nominal: {name} is not a number: {value}")
        if not np.isfinite(v) or node in out[(j, k)]:
            raise SpiceError(f"driver nominal: {name} given twice or not finite")
        out[(j, k)][node] = v
    for key, got in out.items():
        if "pad" not in got or len(got) < 2:
            raise SpiceError(f"driver nominal: code set {key[0]} at level {key[1]} printed no operating point")
        if set(got) != set(out[(0, key[1])]):
            raise SpiceError(f"driver nominal: code set {key[0]} at level {key[1]} printed other nodes than set 0")
    return out


def driver_nodeset(nominal, cover, code, groups, level):
    """One seed's starting point at one level: {node: V}, each node of the driver at the nominal
    deck's operating point (nominal_nodes) of the code set whose code of the node's group is
    the seed's own (code {'zq_a': n, ...}); a node of no group (the pad, the input buffers) from
    the code set that agrees with the seed in the most groups (the first of equals)."""
    def agree(j):
        return sum(cover[j][k] == code[k] for k in code)
    best = max(range(len(cover)), key=lambda j: (agree(j), -j))
    pick = {}
    for leg in "abcd":
        js = [j for j in range(len(cover)) if cover[j][f"zq_{leg}"] == code[f"zq_{leg}"]]
        if not js:
            raise ValueError(f"driver nodeset: no nominal code set holds code {code[f'zq_{leg}']} of group {leg}")
        pick[leg] = js[0]
    out = {}
    for node in sorted({n for j in range(len(cover)) for n in nominal[(j, level)]}):
        g = None if node == "pad" else groups.get(node.split(".")[0])
        j = best if g is None else pick[g]
        got = nominal[(j, level)].get(node)
        if got is None:
            raise SpiceError(f"driver nominal: node {node} missing at code set {j}, level {level}")
        out[node] = got
    return out


def driver_figures(m, s):
    """Seed s's figures from the drivers' measures: zout at each level (1 MHz), rlm, levels."""
    if not (m.get("f_0") is not None and abs(m["f_0"] - AC_FREQ) <= 1e-6 * AC_FREQ):
        raise SpiceError(f"driver_ac: the .ac point is at {m.get('f_0')} Hz, not {AC_FREQ:g}")
    need = [f"{p}{s}_{k}" for p in ("re", "im", "v") for k in range(len(LEVELS))]
    missing = [k for k in need if k not in m]
    if missing:
        raise SpiceError(f"driver_ac: measures missing: {missing[:4]}")
    v = [m[f"v{s}_{k}"] for k in range(len(LEVELS))]
    z = [drvmeas.output_resistance(complex(m[f"re{s}_{k}"], m[f"im{s}_{k}"]), 1.0, R_LOAD, C_PAD, AC_FREQ)
         for k in range(len(LEVELS))]
    return {"zout_high_ohm": z[2], "zout_mid_ohm": z[1], "zout_low_ohm": z[0], "rlm_pct": drvmeas.rlm_pct(*v),
            "level0_mv": 1e3 * v[0], "level1_mv": 1e3 * v[1], "level2_mv": 1e3 * v[2]}


# ---------------------------------------------------------------- the run
class Bench:
    def __init__(self, folder, header, netlist_text, corner, vdd, vddq, seeds, sigma, log=sys.stderr):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.corner, self.vdd, self.vddq, self.log = corner, vdd, vddq, log
        levels = "\n".join((ROOT / "spice" / f"{n}.sp").read_text() for n in LEVELS_FILES)
        self.defs = seeded.parse(netlist_text + "\n" + levels)
        self.groups = replica_groups(self.defs)
        self.seeds = Seeds(self.defs, seeds, sigma)
        (self.folder / "cells.sp").write_text(netlist_text)
        self.base = [header, f".include {self.folder / 'cells.sp'}", f".include {ROOT / 'spice' / 'pad_esd.sp'}"]
        self.cpu = {}
        self.lock = threading.Lock()
        for stale in self.folder.glob("seed*_*.sp"):
            stale.unlink()

    def includes(self, seeds, kinds):
        """The deck's include lines: the header, the cells, the pad, and the copies of `kinds`
        of `seeds` (one file a seed and kind, written here)."""
        lines = list(self.base)
        for s in seeds:
            for kind in kinds:
                path = self.folder / f"seed{s}_{kind}.sp"
                text = self.seeds.part(s, kind) + "\n"
                with self.lock:          # decks side by side: each file written once, whole
                    if not (path.is_file() and path.read_text() == text):
                        path.write_text(text)
                lines.append(f".include {path}")
        return lines

    def run(self, deck, name):
        text, cpu = spice.run_counted(deck, self.folder, name)
        self.cpu[name] = cpu
        return text

    def references(self):
        m = decks.measures(self.run(refs_deck(self.includes(self.seeds.seeds, ("cmp",)), self.seeds), "driver_refs"))
        vref = {}
        for s in self.seeds.seeds:
            for step in zq.STEPS:
                v = m.get(f"vref{s}{step}")
                if v is None or not 0 < v < self.vddq:
                    raise SpiceError(f"seed {s}: reference {step} is {v}")
                vref.setdefault(s, {})[step] = v
        return vref

    def legs(self, vref):
        deck, tags = legs_deck(self.includes(self.seeds.seeds, ("legs",)), self.seeds, self.groups, vref)
        m = sense_currents(self.run(deck, "driver_legs"), tags)
        return leg_resistances(m, tags, self.groups, vref, self.vddq)

    def offsets(self, vref, pool):
        """Every seed's comparator offsets by DC servo runs (model.zq.dc_deck; inn at the seed's
        own reference of the step): first the nominal pre-amplifier's eight copies (the cell's
        own, no draw; inn at the seeds' mean reference), whose operating points are then the
        starting guess (.nodeset) of every seed's copies of the same step and state; the seeds
        one deck a seed, WORKERS at once. {seed: {(step, swap): V}}."""
        nominal = {st: float(np.mean([vref[s][st] for s in self.seeds.seeds])) for st in zq.STEPS}
        units0 = [zq.Unit(f"{st}{sw}", st, sw, nominal[st]) for st in zq.STEPS for sw in zq.STATES]
        m0 = decks.measures(self.run(zq.dc_deck(self.base, units0, nodes=True), "driver_cmp_nominal"))
        _, ns = zq.dc_read(m0, units0, nodes=True)
        nodeset = {(u.step, u.swap): ns[u.tag] for u in units0}
        units = comparator_units(self.seeds, vref)
        chunks = [[s] for s in self.seeds.seeds]
        jobs = [([u for u in units if int(u.tag[1:-2]) in part], f"driver_cmp{i}") for i, part in enumerate(chunks) if part]

        def one(job):
            part, name = job
            seeds = sorted({int(u.tag[1:-2]) for u in part})
            m = decks.measures(self.run(zq.dc_deck(self.includes(seeds, ("cmp",)), part, nodeset), name))
            print(f"driver: {name}: {len(part)} comparators, {self.cpu[name]:.1f} CPU-s", file=self.log)
            return zq.dc_read(m, part)
        off = {}
        for got in pool.map(one, jobs):
            off.update(got)
        res = {}
        for u in units:
            res.setdefault(int(u.tag[1:-2]), {})[(u.step, u.swap)] = off[u.tag]
        return res

    def logic(self, vref, legs, offsets, pool):
        def one(s):
            folder = self.folder / f"zq_s{s}"
            folder.mkdir(exist_ok=True)
            data = {"corner": self.corner, "vddq": self.vddq, "zq_ref_ohm": ZQ_REF_OHM,
                    **zq.records(vref[s], offsets[s], legs[s])}
            path = view.write(folder / "view_zq.txt", data, "zq")
            return drvmeas.zq_record(logicsim.run(path, folder / "logic", "zq"))
        logicsim.compile_tb(self.folder / "zq_image")
        return dict(zip(self.seeds.seeds, pool.map(one, self.seeds.seeds)))

    def drivers(self, codes, pool):
        """Every seed's figures at its codes: first one nominal deck (the cell's own driver, no
        draws) at the covering code sets (covering_codes) and the three levels, whose operating
        points it prints; then one deck a seed and level, each node started from the nominal's
        point of its group's code (driver_nodeset), WORKERS at once."""
        cover = covering_codes(codes)
        nominal_seeds = type("Nominal", (), {"driver": {j: "driver" for j in range(len(cover))}})()
        nominal_includes = [*self.base, *(f".include {ROOT / 'spice' / f'{n}.sp'}" for n in ("leg_drv", "driver"))]
        log = self.run(driver_deck(nominal_includes, nominal_seeds, dict(enumerate(cover)), self.vddq, nodes=True),
                       "driver_ac_nominal")
        nominal = nominal_nodes(log, len(cover))
        groups = driver_groups(self.defs)
        jobs = []
        for s in self.seeds.seeds:
            for k in range(len(LEVELS)):
                ns = {(s, k): driver_nodeset(nominal, cover, codes[s], groups, k)}
                jobs.append((driver_deck(self.includes([s], ("driver",)), self.seeds, {s: codes[s]}, self.vddq,
                                         levels=(k,), nodeset=ns), f"driver_ac{s}_{k}"))
        logs = list(pool.map(lambda a: self.run(*a), jobs))
        stepped = [name for (_, name), text in zip(jobs, logs) if re.search(r"(gmin|source) stepping", text, re.I)]
        print(f"driver: the nominal deck ({len(cover)} code sets, {len(LEVELS)} levels) {self.cpu['driver_ac_nominal']:.1f} CPU-s; "
              f"{len(jobs)} seed decks, {len(stepped)} of them took ngspice's stepping"
              f"{': ' + ', '.join(stepped) if stepped else ''}", file=self.log)
        m = {}
        for (_, name), text in zip(jobs, logs):
            got = decks.measures(text)
            f = got.pop("f_0", None)
            if f is None or not abs(f - AC_FREQ) <= 1e-6 * AC_FREQ:
                raise SpiceError(f"{name}: the .ac point is at {f} Hz, not {AC_FREQ:g}")
            m.update(got)
        m["f_0"] = AC_FREQ
        return {s: driver_figures(m, s) for s in self.seeds.seeds}

    def measure(self):
        t0 = children_cpu()
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            vref = self.references()
            legs_future = pool.submit(self.legs, vref)       # beside the comparator decks
            offsets = self.offsets(vref, pool)
            legs = legs_future.result()
            spice_cpu = sum(self.cpu.values())
            t1 = children_cpu()
            codes = self.logic(vref, legs, offsets, pool)
            logic_cpu = children_cpu() - t1
            figures = self.drivers({s: c for s, (c, _) in codes.items()}, pool)
        cpu = {"references": self.cpu["driver_refs"], "legs": self.cpu["driver_legs"],
               "comparator": sum(v for k, v in self.cpu.items() if k.startswith("driver_cmp")),
               "logic": logic_cpu, "drivers": sum(v for k, v in self.cpu.items() if k.startswith("driver_ac"))}
        print("driver: CPU seconds: " + ", ".join(f"{k} {v:.1f}" for k, v in cpu.items()) +
              f"; in all {sum(cpu.values()):.1f} (all children {children_cpu() - t0:.1f})", file=self.log)
        return vref, legs, offsets, codes, figures


def report(bench, vref, offsets, codes, figures, log=sys.stderr):
    """The figures to print, per seed in order, then zq_fail_seeds: [(name, value, format)];
    stderr gets each seed's codes, offsets and the failed seeds."""
    out = []
    failed = [s for s in bench.seeds.seeds if codes[s][1]]
    for s in bench.seeds.seeds:
        c, fail = codes[s]
        f = figures[s]
        print(f"driver seed {s}: codes a {c['zq_a']} b {c['zq_b']} c {c['zq_c']} d {c['zq_d']}"
              f"{' FAIL' if fail else ''}; comparator offsets (mV, straight/swapped) " +
              " ".join(f"{st} {1e3 * offsets[s][(st, 0)]:+.2f}/{1e3 * offsets[s][(st, 1)]:+.2f}" for st in zq.STEPS) +
              f"; zout {f['zout_high_ohm']:.2f} {f['zout_mid_ohm']:.2f} {f['zout_low_ohm']:.2f} ohm, rlm {f['rlm_pct']:.2f} %",
              file=log)
        for k in ("zout_high_ohm", "zout_mid_ohm", "zout_low_ohm", "rlm_pct"):
            out.append((k, f[k], ".6g"))
        out += [(f"zq_code_{leg}", c[f"zq_{leg}"], "d") for leg in "abcd"]
        out += [("zq_fail", fail, "d")] + [(k, f[k], ".6g") for k in ("level0_mv", "level1_mv", "level2_mv")]
    if failed:
        print(f"driver: {len(failed)} seeds' calibrations ended in the failure flag, measured at the codes they were "
              f"left with: {', '.join(map(str, failed))}", file=log)
    out.append(("zq_fail_seeds", len(failed), "d"))
    for name, value, _ in out:
        if not np.isfinite(value):
            raise SpiceError(f"{name} is not finite")
    return out


class Context:
    """The corner, header, cells and folder. Under the sign-off: $SIGNOFF_HEADER, the cells of
    $SIGNOFF_NETLIST, $SIGNOFF_DIR and SIGNOFF_CORNER, _VDD, _VDDQ. For a design run: the
    design header of the corner (icdqlink.spice.design_header, with --cwire), every cell of
    build/netlist with its .subckt lines restored, and build/work/rx/driver_CORNER[...]."""

    def __init__(self, args):
        if "SIGNOFF_HEADER" in os.environ:
            if args.cwire is not None:
                raise SpiceError("--cwire is for design runs: under the sign-off the row's corner sets cwire")
            self.corner = spice.signoff_env("SIGNOFF_CORNER")
            self.vdd, self.vddq = float(spice.signoff_env("SIGNOFF_VDD")), float(spice.signoff_env("SIGNOFF_VDDQ"))
            self.header = f".include {spice.signoff_env('SIGNOFF_HEADER')}"
            self.netlist_text = Path(spice.signoff_env("SIGNOFF_NETLIST")).read_text()
            self.folder = Path(spice.signoff_env("SIGNOFF_DIR"))
        else:
            self.corner = args.corner
            table = spice.corner(self.corner)
            self.vdd, self.vddq = table["vdd"], table["vddq"]
            params = {} if args.cwire is None else {"cwire": args.cwire}
            self.header = spice.design_header(self.corner, params=params).strip()
            parts = []
            cells = sorted((ROOT / "build" / "netlist").glob("*.spice"))
            if not cells:
                raise SpiceError("build/netlist holds no cell (make netlist)")
            for path in cells:
                text = re.sub(r"^\*\*\.(subckt|ends)", r".\1", path.read_text(), flags=re.M)
                parts.append(re.sub(r"^\.end\s*$", "", text, flags=re.M))
            self.netlist_text = "\n".join(parts)
            tag = ("" if args.cwire is None else f"_cwire_{args.cwire:g}") + \
                ("" if args.seeds is None else f"_seeds{args.seeds}")
            self.folder = ROOT / "build" / "work" / "rx" / f"driver_{self.corner}{tag}"
            spice.design_spiceinit(self.folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description="driver bench over the mismatch run (see the module's description)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, help="design runs: seeds 1..N")
    parser.add_argument("--cwire", type=float)
    args, _ = parser.parse_known_args(argv)
    signoff = "SIGNOFF_HEADER" in os.environ
    if signoff and args.seeds is not None:
        raise SpiceError("--seeds is for design runs: the sign-off always runs seeds 1..32")
    ctx = Context(args)
    sigma = float(spice.signoff_env("SIGNOFF_VT_SIGMA")) if signoff else 0.015
    header = ctx.header
    n = SEEDS if signoff or args.seeds is None else args.seeds
    if not 1 <= n <= SEEDS:
        raise SpiceError(f"--seeds must lie in 1..{SEEDS}")
    bench = Bench(ctx.folder, header, ctx.netlist_text, ctx.corner, ctx.vdd, ctx.vddq, range(1, n + 1), sigma)
    print(f"driver: {n} seeds at {ctx.corner}, sigma {1e3 * sigma:g} mV, vdd {ctx.vdd} V, vddq {ctx.vddq} V; "
          f"FinFETs drawn a seed: replica {bench.seeds.count[1][0]}, driver {bench.seeds.count[1][1]}", file=sys.stderr)
    vref, legs, offsets, codes, figures = bench.measure()
    return report(bench, vref, offsets, codes, figures)


if __name__ == "__main__":
    try:
        figures = main()
    except (SpiceError, ValueError, OSError) as error:
        print(f"driver bench failed: {error}".splitlines()[0], file=sys.stderr)
        sys.exit(1)
    for name, value, form in figures:
        print(f"{name} = {value:{form}}")
