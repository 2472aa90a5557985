#!/usr/bin/env python3
"""Driver bench (a command bench of the sign-off) over the mismatch run: each seed's ZQ
calibration by the logic, then that seed's driver's levels and output resistance at its codes.

Under the sign-off it runs with --nominal: one seed, 0, whose draws are all zero (the cells'
own devices), so that the sign-off judges the nominal schematic, as before the mismatch run;
the 32-seed run is the design run `make driver-mismatch` (its record: the pending row
driver_mismatch and docs/driver.md), kept out of the sign-off while a row that is met on the
nominal schematic misses over the seeds.

The sign-off runs it at each corner and at each combination of the supplies and temperature that
a row's `at` gives (the *_supply_range rows: VDD and VDDQ each at either end of its range, apart
from the other, at both temperature ends); every run calibrates itself at its own condition, and
its zq views name it (condition_name). At the corner and condition that the sign-off's header
sets, for every seed of the specification's mismatch run (1 to 32; the section "Conditions"), or
seed 0 alone with --nominal:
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
 3. Comparator: first the nominal pre-amplifier (the cell, no draw) at each step, inn at the
    seeds' mean reference: its offset at trim 0 and at TABLE_CODES a side, by the DC servo
    (model.zq.dc_deck and dc_read), which give the trim table (model.zq.trim_table: the form
    n / (c0 + c1 n) a side and step) and, at trim 0, the operating points that start every seed's
    units; then the offset of every seed's pre-amplifier copy (zq_pre) at each step with its trim
    at 0 (4 units a seed), inn on an ideal source at the seed's own reference of the step; one
    deck a seed, WORKERS at once; then each seed's own trim at each step (4 more units a seed),
    at the code that the search reaches on the nominal table (strength_codes): the trim's
    resistors are ideal, but the seed's draws change how much input a given conductance on
    stage 1's node stands for (0.92 to 1.23 times the nominal's over the seeds), so each seed's
    table is the nominal's scaled on that side by its own shift there (seed_table), exact at
    the code the search ends near. The sampler behind it (zq_cmp) is not in these decks: its
    offset, divided by the pre-amplifier's gain, is the design run's transient check (docs/driver.md).
 4. The zq view of each seed (model.view: its offsets, its own trim table) and the logic in
    mode zq on it in Verilator (icdqlink.logicsim), WORKERS at once: each seed's codes and
    failure flag, and the trim code that its search ended at in each step (zq_trim_a ..
    zq_trim_d of the codes record), which --check-trim measures at; the bench also replays that
    search (model.zq.trim_code) on each seed's view records and reports where the two differ.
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
failure flag (zq_fail), levels (level0_mv ...) and the logic's trim codes (zq_trim_c,
zq_trim_a, zq_trim_d, zq_trim_b); at the end zq_fail_seeds, the number of seeds
whose calibration ended in the failure flag (a search at code 0 or 31, or the time-out). Such a
seed is not dropped: its figures are measured and printed at the codes the logic left it with
(the sequencer still runs every step: a search cut off by the range biases its step's mean, and
the later steps calibrate against it), and it is named on stderr. All figures are from the schematic (no layout), in ngspice. Exits
non-zero with a one-line reason, printing no figure, when any run fails or a measure is missing
or garbled. The CPU seconds of each part go to stderr.

    python3 benches/driver.py --nominal    under the sign-off (seed 0: no draws)
    python3 benches/driver.py              under the sign-off, the 32-seed run (make driver-mismatch)
    python3 benches/driver.py --corner tt [--seeds N | --nominal] [--cwire C] [--vdd V] [--vddq V] [--temp T]
                              [--check-trim] [--check-table]
                                           a design run (build/work/rx/driver_CORNER...); --vdd, --vddq
                                           and --temp in place of the corner's, as a row's `at` sets
                                           them under the sign-off
    --check-trim: each seed's servo again at the trim code of each step, its measured residual
    against the table's (offset - zq_trim); --check-table: the nominal cell at every trim code
    of every step against the table. Both print to stderr and as figures (trim_check_*,
    table_check_*); neither under the sign-off.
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
# the seeds' comparator servo runs: one deck a seed (its four units), WORKERS at once: in decks of
# 4 or 11 seeds one unit that Newton did not take from the starting guess sent the whole deck into
# gmin stepping (more than 4 minutes a deck)
TABLE_CHECK_DECK = 43      # --check-table: units a deck (127 codes a step, 508 units in 12 decks)
RETRY_SIGN = re.compile(r"timestep too small|operating point could not be simulated", re.I)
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


def comparator_units(seeds, vref, trims=None):
    """The comparator units of every seed (tag s<seed><step>): one at each step, from the
    seed's reference at that step, its pre-amplifier copy's trim at 0, or at trims[s][step]
    where trims is given (--check-trim)."""
    return [zq.Unit(f"s{s}{step}", step, vref[s][step], 0 if trims is None else trims[s][step],
                    pre=seeds.pre[s], cmp=seeds.cmp[s], ref=seeds.ref[s])
            for s in seeds.seeds for step in zq.STEPS]


def unit_seed(tag):
    """The seed of a comparator unit's tag s<seed><step>."""
    m = re.fullmatch(r"s(\d+)([CADB])", tag)
    if not m:
        raise ValueError(f"comparator unit tag {tag!r} is not s<seed><step>")
    return int(m.group(1))


def nominal_refs(vref, seeds):
    """The nominal comparator's inn at each step: the seeds' mean reference."""
    return {st: float(np.mean([vref[s][st] for s in seeds])) for st in zq.STEPS}


def trim_codes(offsets, table):
    """{seed: ({step: t}, [steps whose magnitude ended at 63])}: the sequencer's trim search
    replayed (model.zq.trim_code) on each seed's offsets {seed: {step: V}} and the table."""
    out = {}
    for s, off in offsets.items():
        got = {st: zq.trim_code(off[st], table, st) for st in zq.STEPS}
        out[s] = ({st: t for st, (t, _) in got.items()}, [st for st, (_, end) in got.items() if end])
    return out


def strength_codes(offsets, table):
    """{seed: {step: t}}: the code at which each seed's own trim is measured at each step, the
    code that the sequencer's search reaches on the nominal table (trim_codes), or +-1 (the side
    of the offset's sign) where that is 0. The logic's own search ends within a code or two of
    it, on the side the first decision picks, so the seed's table is exact where it is used."""
    out = {}
    for s, (t, _) in trim_codes(offsets, table).items():
        out[s] = {st: (t[st] if t[st] else (1 if offsets[s][st] > 0 else -1)) for st in zq.STEPS}
    return out


def seed_table(table, measured):
    """A seed's own trim table from the nominal table {(step, t): V} and its measured shifts
    {step: (t, offset(0) - offset(t))}: on the side of t (the side the sequencer's first decision
    picks) the nominal table scaled by the seed's shift at t over the table's, the other side
    the nominal's (never reached from that first decision). Raises when a shift does not have
    its code's sign (a trim that runs the wrong way) or is not finite."""
    out = dict(table)
    for st in zq.STEPS:
        t, shift = measured[st]
        nominal = table[(st, t)]
        if t == 0 or not np.isfinite(shift) or not shift * nominal > 0:
            raise SpiceError(f"step {st}: the seed's trim shift {shift} V at code {t:+d} does not follow the "
                             f"nominal table's {nominal} V")
        r = shift / nominal
        for u in zq.TRIM_CODES:
            if u * t > 0:
                out[(st, u)] = r * table[(st, u)]
    return out


def logic_trims(found):
    """{step: t} from the logic's codes record (icdqlink.logicsim.run: zq_trim_a .. zq_trim_d,
    each step's signed trim code, step C's zq_trim_c and so on). A record missing, not an
    integer or outside -63..63 raises."""
    out = {}
    for st in zq.STEPS:
        t = found.get(f"zq_trim_{st.lower()}")
        if not (isinstance(t, int) and -zq.TRIM_MAX <= t <= zq.TRIM_MAX):
            raise SpiceError(f"the logic's codes record: zq_trim_{st.lower()} is {t!r}, not a trim code")
        out[st] = t
    return out


def trim_check_figures(predicted, measured):
    """From {(seed, step): V} of the table's residual (offset - zq_trim at the code) and the
    servo's measured one: (the worst |measured - predicted| with its (seed, step), the largest
    |measured| with its (seed, step)). Every key in both, or ValueError."""
    if set(predicted) != set(measured) or not predicted:
        raise ValueError("trim check: the predicted and measured residuals do not cover the same units")
    diff = max(predicted, key=lambda k: (abs(measured[k] - predicted[k]), k))
    big = max(measured, key=lambda k: (abs(measured[k]), k))
    return (abs(measured[diff] - predicted[diff]), diff), (abs(measured[big]), big)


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

    def nominal(self, vref):
        """The nominal pre-amplifier (the cell's own, no draw; inn at the seeds' mean reference):
        model.zq.table_units in one deck: (its comparator record as model.zq.comparator gives
        it, with the trim table every seed uses, and the t = 0 units' operating points {step:
        {node: V}}, every seed's starting guess)."""
        refs = nominal_refs(vref, self.seeds.seeds)
        units0 = zq.table_units(refs)
        m0 = decks.measures(self.run(zq.dc_deck(self.base, units0, zq.guess(refs), nodes=True), "driver_cmp_nominal"))
        off, ns = zq.dc_read(m0, units0, nodes=True)
        measured = {(u.step, u.trim): off[u.tag] for u in units0}
        table, fits = zq.trim_table(measured)
        rec = {"offset": {st: measured[(st, 0)] for st in zq.STEPS}, "trim": table, "fits": fits, "measured": measured}
        for st in zq.STEPS:
            (p0, p1), (n0, n1) = fits[st]["p"], fits[st]["n"]
            print(f"driver: nominal comparator {st}: offset {1e3 * measured[(st, 0)]:+.3f} mV; trim at +1 / +63 "
                  f"{1e3 * table[(st, 1)]:.4f} / {1e3 * table[(st, 63)]:.3f} mV, at -1 / -63 {1e3 * table[(st, -1)]:.4f} / "
                  f"{1e3 * table[(st, -63)]:.3f} mV (fit tp c0 {p0:.4g} c1 {p1:.4g}, tn c0 {n0:.4g} c1 {n1:.4g}); "
                  "the fit's error at its codes " +
                  " ".join(f"{t:+d}: {1e6 * ((measured[(st, 0)] - measured[(st, t)]) - table[(st, t)]):+.1f} uV"
                           for t in (*zq.TABLE_CODES, *(-n for n in zq.TABLE_CODES))), file=self.log)
        return rec, {st: ns[f"{st}0"] for st in zq.STEPS}

    def servo(self, units, nodeset, pool, prefix):
        """Every seed's units (comparator_units) by DC servo runs, one deck a seed (deck names
        PREFIX<i>), WORKERS at once, each unit from the nominal's operating point of its step:
        {seed: {step: V}}."""
        chunks = [[s] for s in self.seeds.seeds]
        jobs = [([u for u in units if unit_seed(u.tag) in part], f"{prefix}{i}") for i, part in enumerate(chunks) if part]

        def one(job):
            part, name = job
            seeds = sorted({unit_seed(u.tag) for u in part})
            includes = self.includes(seeds, ("cmp",))
            try:
                m = decks.measures(self.run(zq.dc_deck(includes, part, nodeset), name))
            except SpiceError as error:
                # an operating point that no stepping reached from the nominal's point (seed 21's
                # units at their trim codes at ff) is tried once more from no guess, which Newton
                # reached through gmin stepping; any other failure, or a second one, stands
                if not RETRY_SIGN.search(str(error)):
                    raise
                print(f"driver: {name}: no operating point from the nominal's ({str(error).splitlines()[0][:80]}); "
                      "again from no starting guess", file=self.log)
                name = f"{name}_retry"
                m = decks.measures(self.run(zq.dc_deck(includes, part), name))
            print(f"driver: {name}: {len(part)} comparators, {self.cpu[name]:.1f} CPU-s", file=self.log)
            return zq.dc_read(m, part)
        off = {}
        for got in pool.map(one, jobs):
            off.update(got)
        res = {}
        for u in units:
            res.setdefault(unit_seed(u.tag), {})[u.step] = off[u.tag]
        return res

    def offsets(self, vref, pool):
        """The nominal first (nominal()), then every seed's comparator offset at each step with
        its trim at 0 (model.zq.dc_deck; inn at the seed's own reference of the step), then each
        seed's own trim at each step at its strength code (strength_codes), which scales the
        nominal table on that side into the seed's own (seed_table): ({seed: {step: V}}, the
        nominal's record, its operating points, {seed: the seed's table})."""
        rec, nodeset = self.nominal(vref)
        off0 = self.servo(comparator_units(self.seeds, vref), nodeset, pool, "driver_cmp")
        at = strength_codes(off0, rec["trim"])
        offk = self.servo(comparator_units(self.seeds, vref, at), nodeset, pool, "driver_str")
        tables = {s: seed_table(rec["trim"], {st: (at[s][st], off0[s][st] - offk[s][st]) for st in zq.STEPS})
                  for s in self.seeds.seeds}
        for s in self.seeds.seeds:
            print(f"driver seed {s}: its own trim over the nominal table's at " +
                  " ".join(f"{st} {at[s][st]:+d}: {tables[s][(st, at[s][st])] / rec['trim'][(st, at[s][st])]:.3f}"
                           for st in zq.STEPS), file=self.log)
        return off0, rec, nodeset, tables

    def check_trim(self, vref, offsets, trims, tables, nodeset, pool):
        """--check-trim: each seed's servo again at the trim code of each step; {(seed, step):
        (the seed's table's residual offset - zq_trim(t), the measured one)}."""
        measured = self.servo(comparator_units(self.seeds, vref, trims), nodeset, pool, "driver_chk")
        return {(s, st): (offsets[s][st] - tables[s][(st, trims[s][st])], measured[s][st])
                for s in self.seeds.seeds for st in zq.STEPS}

    def check_table(self, vref, rec, nodeset, pool):
        """--check-table: the nominal cell at every trim code of every step (inn as nominal());
        {(step, t): (the table's shift, the measured shift offset(0) - offset(t))}."""
        refs = nominal_refs(vref, self.seeds.seeds)
        units = [zq.Unit(f"{st}{'p' if t > 0 else 'n'}{abs(t)}", st, refs[st], t)
                 for st in zq.STEPS for t in zq.TRIM_CODES if t != 0]
        parts = [units[i:i + TABLE_CHECK_DECK] for i in range(0, len(units), TABLE_CHECK_DECK)]

        def one(job):
            i, part = job
            name = f"driver_tab{i}"
            m = decks.measures(self.run(zq.dc_deck(self.base, part, nodeset), name))
            return zq.dc_read(m, part)
        off = {}
        for got in pool.map(one, list(enumerate(parts))):
            off.update(got)
        o0 = rec["measured"]
        return {(u.step, u.trim): (rec["trim"][(u.step, u.trim)], o0[(u.step, 0)] - off[u.tag]) for u in units}

    def logic(self, vref, legs, offsets, tables, pool):
        def one(s):
            folder = self.folder / f"zq_s{s}"
            folder.mkdir(exist_ok=True)
            data = {"corner": self.corner, "vddq": self.vddq, "zq_ref_ohm": ZQ_REF_OHM,
                    **zq.records(vref[s], {"offset": offsets[s], "trim": tables[s]}, legs[s])}
            path = view.write(folder / "view_zq.txt", data, "zq")
            found = logicsim.run(path, folder / "logic", "zq")
            return drvmeas.zq_record(found), logic_trims(found)
        logicsim.compile_tb(self.folder / "zq_image")
        got = dict(zip(self.seeds.seeds, pool.map(one, self.seeds.seeds)))
        return {s: c for s, (c, _) in got.items()}, {s: t for s, (_, t) in got.items()}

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

    def measure(self, check_trim=False, check_table=False):
        t0 = children_cpu()
        checks = {}
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            vref = self.references()
            legs_future = pool.submit(self.legs, vref)       # beside the comparator decks
            offsets, rec, nodeset, tables = self.offsets(vref, pool)
            legs = legs_future.result()
            t1 = children_cpu()
            codes, found = self.logic(vref, legs, offsets, tables, pool)
            logic_cpu = children_cpu() - t1
            trims = {s: trim_codes({s: offsets[s]}, tables[s])[s] for s in self.seeds.seeds}
            differ = [(s, st) for s in self.seeds.seeds for st in zq.STEPS if found[s][st] != trims[s][0][st]]
            print(f"driver: the logic's trim codes and the search replayed on the views differ at {len(differ)} of "
                  f"{4 * len(self.seeds.seeds)} steps" + (f": {differ[:6]}" if differ else ""), file=self.log)
            trims = {s: (found[s], trims[s][1]) for s in self.seeds.seeds}
            figures = self.drivers({s: c for s, (c, _) in codes.items()}, pool)
            if check_trim:
                checks["trim"] = self.check_trim(vref, offsets, {s: t for s, (t, _) in trims.items()}, tables,
                                                 nodeset, pool)
            if check_table:
                checks["table"] = self.check_table(vref, rec, nodeset, pool)
        cpu = {"references": self.cpu["driver_refs"], "legs": self.cpu["driver_legs"],
               "comparator nominal": self.cpu["driver_cmp_nominal"],
               "comparator seeds": sum(v for k, v in self.cpu.items() if re.fullmatch(r"driver_(cmp|str)\d+(_retry)?", k)),
               "logic": logic_cpu, "drivers": sum(v for k, v in self.cpu.items() if k.startswith("driver_ac"))}
        bench_cpu = sum(cpu.values())
        extra = {"check-trim": sum(v for k, v in self.cpu.items() if k.startswith("driver_chk")),
                 "check-table": sum(v for k, v in self.cpu.items() if k.startswith("driver_tab"))}
        print("driver: CPU seconds: " + ", ".join(f"{k} {v:.1f}" for k, v in cpu.items()) +
              f"; the bench in all {bench_cpu:.1f}" +
              "".join(f"; {k} {v:.1f}" for k, v in extra.items() if v) +
              f" (all children {children_cpu() - t0:.1f})", file=self.log)
        return vref, legs, offsets, rec, tables, trims, codes, figures, checks


def report(bench, offsets, tables, trims, codes, figures, checks=None, log=sys.stderr):
    """The figures to print, per seed in order, then zq_fail_seeds (and the checks' figures where
    run): [(name, value, format)]; stderr gets each seed's codes, offsets, trim codes and the
    table's residuals, the failed seeds and a summary over the seeds."""
    out = []
    failed = [s for s in bench.seeds.seeds if codes[s][1]]
    residual = {(s, st): offsets[s][st] - tables[s][(st, trims[s][0][st])] for s in bench.seeds.seeds for st in zq.STEPS}
    for s in bench.seeds.seeds:
        c, fail = codes[s]
        f = figures[s]
        t, ends = trims[s]
        print(f"driver seed {s}: codes a {c['zq_a']} b {c['zq_b']} c {c['zq_c']} d {c['zq_d']}"
              f"{' FAIL' if fail else ''}; comparator offset at trim 0 / trim code / residual by the table (mV) " +
              " ".join(f"{st} {1e3 * offsets[s][st]:+.3f}/{t[st]:+d}/{1e3 * residual[(s, st)]:+.3f}" for st in zq.STEPS) +
              (f" (trim at the end of its range: {' '.join(ends)})" if ends else "") +
              f"; zout {f['zout_high_ohm']:.2f} {f['zout_mid_ohm']:.2f} {f['zout_low_ohm']:.2f} ohm, rlm {f['rlm_pct']:.2f} %",
              file=log)
        for k in ("zout_high_ohm", "zout_mid_ohm", "zout_low_ohm", "rlm_pct"):
            out.append((k, f[k], ".6g"))
        out += [(f"zq_code_{leg}", c[f"zq_{leg}"], "d") for leg in "abcd"]
        out += [("zq_fail", fail, "d")] + [(k, f[k], ".6g") for k in ("level0_mv", "level1_mv", "level2_mv")]
        out += [(f"zq_trim_{st.lower()}", t[st], "d") for st in zq.STEPS]
    if failed:
        print(f"driver: {len(failed)} seeds' calibrations ended in the failure flag, measured at the codes they were "
              f"left with: {', '.join(map(str, failed))}", file=log)
    out.append(("zq_fail_seeds", len(failed), "d"))
    seeds = bench.seeds.seeds
    off = np.array([offsets[s][st] for s in seeds for st in zq.STEPS])
    res = np.array(list(residual.values()))
    z = {k: [figures[s][k] for s in seeds] for k in ("zout_high_ohm", "zout_mid_ohm", "zout_low_ohm", "rlm_pct")}
    print(f"driver: over {len(seeds)} seeds: zout_high {min(z['zout_high_ohm']):.2f} to {max(z['zout_high_ohm']):.2f}, "
          f"zout_mid {min(z['zout_mid_ohm']):.2f} to {max(z['zout_mid_ohm']):.2f}, zout_low {min(z['zout_low_ohm']):.2f} to "
          f"{max(z['zout_low_ohm']):.2f} ohm; rlm least {min(z['rlm_pct']):.2f} % ({sum(r < 97 for r in z['rlm_pct'])} "
          f"seeds under 97 %); offsets at trim 0 {1e3 * off.min():+.2f} to {1e3 * off.max():+.2f} mV (sd "
          f"{1e3 * off.std(ddof=1) if len(off) > 1 else 0.0:.2f}); residuals by the table {1e3 * res.min():+.3f} to "
          f"{1e3 * res.max():+.3f} mV; codes " +
          " ".join(f"{leg} {min(codes[s][0][f'zq_{leg}'] for s in seeds)}..{max(codes[s][0][f'zq_{leg}'] for s in seeds)}"
                   for leg in "abcd") + "; trim codes " +
          " ".join(f"{st} {min(trims[s][0][st] for s in seeds):+d}..{max(trims[s][0][st] for s in seeds):+d}"
                   for st in zq.STEPS), file=log)
    checks = checks or {}
    if "trim" in checks:
        pred = {k: v[0] for k, v in checks["trim"].items()}
        meas = {k: v[1] for k, v in checks["trim"].items()}
        (diff, kd), (big, kb) = trim_check_figures(pred, meas)
        print(f"driver: --check-trim: the measured residual at each seed's trim code against the table's: worst "
              f"difference {1e3 * diff:.3f} mV (seed {kd[0]} step {kd[1]}); largest measured residual {1e3 * big:.3f} mV "
              f"(seed {kb[0]} step {kb[1]})", file=log)
        out += [("trim_check_worst_diff_mv", 1e3 * diff, ".6g"), ("trim_check_worst_residual_mv", 1e3 * big, ".6g")]
    if "table" in checks:
        for st in zq.STEPS:
            errs = {t: m - p for (s2, t), (p, m) in checks["table"].items() if s2 == st}
            t = max(errs, key=lambda k: (abs(errs[k]), k))
            lsb = max(abs(checks["table"][(st, 1)][1]), abs(checks["table"][(st, -1)][1]))
            print(f"driver: --check-table: step {st}: the table's worst error {1e6 * abs(errs[t]):.1f} uV at code {t:+d}; "
                  f"measured shift at +1 {1e6 * checks['table'][(st, 1)][1]:.1f} uV, at -1 {1e6 * checks['table'][(st, -1)][1]:.1f} uV, "
                  f"at +63 {1e3 * checks['table'][(st, 63)][1]:.3f} mV, at -63 {1e3 * checks['table'][(st, -63)][1]:.3f} mV", file=log)
            out += [(f"table_check_worst_{st.lower()}_uv", 1e6 * abs(errs[t]), ".6g"), (f"table_check_lsb_{st.lower()}_uv", 1e6 * lsb, ".6g")]
    for name, value, _ in out:
        if not np.isfinite(value):
            raise SpiceError(f"{name} is not finite")
    return out


def condition_name(corner, vdd, vddq, temp):
    """The name of the bench's condition, which its zq views carry as their corner: the corner's
    own name where vdd, vddq and the temperature are the corner's (the specification's table),
    else the corner's name with the three, as tt_vdd0.665_vddq0.525_temp25 (a row's `at`, or a
    design run's --vdd, --vddq, --temp)."""
    own = spice.corner(corner)
    if all(abs(x - own[k]) <= 1e-9 for k, x in (("vdd", vdd), ("vddq", vddq), ("temp", temp))):
        return corner
    return f"{corner}_vdd{vdd:g}_vddq{vddq:g}_temp{temp:g}"


class Context:
    """The corner, header, cells and folder. Under the sign-off: $SIGNOFF_HEADER, the cells of
    $SIGNOFF_NETLIST, $SIGNOFF_DIR and SIGNOFF_CORNER, _VDD, _VDDQ (a row's `at` sets vdd, vddq
    and the temperature there). For a design run: the design header of the corner
    (icdqlink.spice.design_header, with --cwire, --vdd, --vddq and --temp in place of the
    corner's), every cell of build/netlist with its .subckt lines restored, and
    build/work/rx/driver_CORNER[...]."""

    def __init__(self, args):
        conditions = {"vdd": args.vdd, "vddq": args.vddq, "temp": args.temp}
        if "SIGNOFF_HEADER" in os.environ:
            if args.cwire is not None or any(v is not None for v in conditions.values()):
                raise SpiceError("--cwire, --vdd, --vddq and --temp are for design runs: under the sign-off the "
                                 "row's corner and `at` set them")
            self.corner = spice.signoff_env("SIGNOFF_CORNER")
            self.vdd, self.vddq = float(spice.signoff_env("SIGNOFF_VDD")), float(spice.signoff_env("SIGNOFF_VDDQ"))
            self.temp = float(spice.signoff_env("SIGNOFF_TEMP"))
            self.header = f".include {spice.signoff_env('SIGNOFF_HEADER')}"
            self.netlist_text = Path(spice.signoff_env("SIGNOFF_NETLIST")).read_text()
            self.folder = Path(spice.signoff_env("SIGNOFF_DIR"))
        else:
            self.corner = args.corner
            table = spice.corner(self.corner)
            self.vdd = table["vdd"] if args.vdd is None else args.vdd
            self.vddq = table["vddq"] if args.vddq is None else args.vddq
            self.temp = table["temp"] if args.temp is None else args.temp
            params = {k: v for k, v in (("cwire", args.cwire), ("vddq", args.vddq)) if v is not None}
            self.header = spice.design_header(self.corner, params=params, vdd=args.vdd, temp=args.temp).strip()
            parts = []
            cells = sorted((ROOT / "build" / "netlist").glob("*.spice"))
            if not cells:
                raise SpiceError("build/netlist holds no cell (make netlist)")
            for path in cells:
                text = re.sub(r"^\*\*\.(subckt|ends)", r".\1", path.read_text(), flags=re.M)
                parts.append(re.sub(r"^\.end\s*$", "", text, flags=re.M))
            self.netlist_text = "\n".join(parts)
            tag = ("" if args.cwire is None else f"_cwire_{args.cwire:g}") + \
                "".join(f"_{k}_{v:g}" for k, v in conditions.items() if v is not None) + \
                ("" if args.seeds is None else f"_seeds{args.seeds}")
            if args.nominal:
                tag += "_nominal"
            self.folder = ROOT / "build" / "work" / "rx" / f"driver_{self.corner}{tag}"
            spice.design_spiceinit(self.folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description="driver bench over the mismatch run (see the module's description)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, help="design runs: seeds 1..N")
    parser.add_argument("--nominal", action="store_true", help="seed 0 alone, no draws (the sign-off's run)")
    parser.add_argument("--cwire", type=float)
    parser.add_argument("--vdd", type=float, help="design runs: the core supply in place of the corner's")
    parser.add_argument("--vddq", type=float, help="design runs: VDDQ in place of the corner's")
    parser.add_argument("--temp", type=float, help="design runs: the temperature in place of the corner's")
    parser.add_argument("--check-trim", action="store_true", help="design runs: each seed's residual at its trim codes")
    parser.add_argument("--check-table", action="store_true", help="design runs: the nominal cell at every trim code")
    args, _ = parser.parse_known_args(argv)
    signoff = "SIGNOFF_HEADER" in os.environ
    if signoff and args.seeds is not None:
        raise SpiceError("--seeds is for design runs: the sign-off runs seeds 1..32, or seed 0 with --nominal")
    if args.nominal and args.seeds is not None:
        raise SpiceError("--nominal is seed 0 alone: not with --seeds")
    if signoff and (args.check_trim or args.check_table):
        raise SpiceError("--check-trim and --check-table are for design runs, not the sign-off")
    ctx = Context(args)
    sigma = float(spice.signoff_env("SIGNOFF_VT_SIGMA")) if signoff else 0.015
    header = ctx.header
    n = SEEDS if signoff or args.seeds is None else args.seeds
    if not 1 <= n <= SEEDS:
        raise SpiceError(f"--seeds must lie in 1..{SEEDS}")
    seeds = range(1, n + 1)
    if args.nominal:
        seeds, sigma, n = range(0, 1), 0.0, 1
    bench = Bench(ctx.folder, header, ctx.netlist_text, condition_name(ctx.corner, ctx.vdd, ctx.vddq, ctx.temp), ctx.vdd,
                  ctx.vddq, seeds, sigma)
    print(f"driver: {n} seeds ({'seed 0, no draws' if args.nominal else f'1..{n}'}) at {ctx.corner}, "
          f"sigma {1e3 * sigma:g} mV, vdd {ctx.vdd} V, vddq {ctx.vddq} V, {ctx.temp:g} C; "
          f"FinFETs drawn a seed: replica {bench.seeds.count[bench.seeds.seeds[0]][0]}, driver {bench.seeds.count[bench.seeds.seeds[0]][1]}", file=sys.stderr)
    vref, legs, offsets, rec, tables, trims, codes, figures, checks = bench.measure(args.check_trim, args.check_table)
    return report(bench, offsets, tables, trims, codes, figures, checks)


if __name__ == "__main__":
    try:
        figures = main()
    except (SpiceError, ValueError, OSError) as error:
        print(f"driver bench failed: {error}".splitlines()[0], file=sys.stderr)
        sys.exit(1)
    for name, value, form in figures:
        print(f"{name} = {value:{form}}")
