#!/usr/bin/env python3
"""The lane bench: the whole lane in transistors at the sign-off's corner.

Run by the sign-off as a command bench (in $SIGNOFF_DIR, with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST), it derives every code in this run and shares nothing with other benches:
  1. The codes (CODES = model_codes): zq_a..zq_d, the reference code and the trim code of each
     slicer 0..3, the strobe-delay code and the FFE code, that the logic finds on the model at
     this corner (model.stage: block simulations, the model, the logic on the model's analog
     views, whose train view carries the nominal slicers' trim table: the training hand-off,
     docs/training.md), with the model's eye on the lane's own pattern at those codes for
     model_error_pct, and the neighbours' alignment that the model finds worst for the victim
     (each neighbour's shift from the bench's own launch, model.stage.neighbour_alignment).
  2. The lane run: the checked payload as SEGMENTS segments (one under the sign-off; design runs
     may split it, --segments K), one ngspice process each. Each
     segment's deck sends the PRBS7 stream from WARM_WORDS words before its first checked word,
     so every checked bit has its true history, and TAIL_WORDS after its last, the transient
     stopping STOP_EARLY short of their end (tail_slack_ps: what the last checked word left).
     The reference DAC outputs and the strobe receiver's coupled inputs start at their settled
     values (.ic).
  3. The figures (lane_figures, with icdqlink.lanefig; no ngspice, so tests/test_lane_bench.py
     runs it on synthetic records): the receiving slice's 2 GHz deserializer outputs sampled
     midway between rises of its word clock ck2i (the clock its word flip-flops load on),
     decoded with the receiver's one table (lanefig.LOW_Q, HIGH_Q), every unresolved output,
     bubble and unused pair counted; the latency aligned once (on the first segment) and used for all; the
     eye at the slicer input (slice B's receive equaliser output, lanefig.EYE_NODE) on the
     waveform stitched from the segments' checked windows; the energy of every supply of both slices and of the whole strobe path over
     the checked windows, over 24 Gb/s, and its split by block and supply (printed, not judged:
     energy_GROUP_RAIL_pj_per_bit, energy_part_PART_pj_per_bit, the termination's and the
     equaliser's dissipation as part of the driver's vddq share, the remainder, which fails the
     bench beyond lanefig.SPLIT_TOLERANCE; the deck's dq_tx, dq_rx and dqs_rx written out one
     level down so that each block's supply pin is sensed, split_deck); each slicer's margin to its own sub-eye's edges
     (icdqlink.margins, printed, not judged: slicer_margin_ps, slicer_margin_mv and each slicer's
     early_ps and high_mv), its instants its clock's falls plus its sampling instant and its
     threshold its reference there less its offset, both from the model's slicer run.
Prints `name = number` lines only, and exits non-zero with a one-line reason, printing no
figure, when any simulation, measure or waveform fails.

Modes: plain, the lane (bench `lane`), which on the model's codes also prints
model_error_pct, the worse over the two eyes of 100 x |model eye height - transistor eye height|
/ transistor eye height on the same checked symbols, and beside it the model's own slicer
margins at the same codes (model_comparison);
`--model`, the model stage alone and its rows (bench `model`, as model/__main__.py prints
them).
Design runs outside the sign-off: set SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD,
SIGNOFF_VDDQ and SIGNOFF_CORNER in the command's environment (docs/lane-timestep.md gives one); `--max-step S` sets the largest time step and
`--codes FILE` takes the codes from the codes.txt of an earlier run (for the time-step check in
docs/lane-timestep.md), and `--delay-step K` moves its strobe delay code by K codes (the lane
about its trained delay, docs/training.md), `--segments K --segment-words W` splits the payload
into K segments of W checked words, LANE_PARALLEL ngspice processes at once (the same checked
symbols where K x W = 22). `--pattern prbs15 --seed N --segment-words W` sends
another payload (PRBS15 from seed N, the neighbours PRBS15 from their own seeds, W checked words a
segment): the design bench lane_long of benches/design.toml (`make lane-long`), whose runs print
no model_error_pct (the model's eye is on the PRBS7 pattern). The sign-off runs none of these
options.
"""
import argparse
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from icdqlink import eye, lane, lanefig, logicsim, margins, pam3, prbs, rx, spice  # noqa: E402
from icdqlink.lane import UI, WORD  # noqa: E402
from icdqlink.spice import signoff_env as env  # noqa: E402

# The serializer's contract (spice/tx_rail.sp): bench clocks ck2, ck4, ck8 rise together; the
# word d7..d0 changes at the rising edge of ck2 and is sampled at its falling edge; d0 leaves
# first. The receiver's tables are in icdqlink.lanefig (LOW_Q, HIGH_Q).
TX_ORDER = list(range(8))
EDGE = 15e-12                 # bench clock and data edges
T_CLOCK = 100e-12             # the bench clocks start once the supplies are up (50 ps ramp)
WARM_WORDS = 2                # words of the stream sent before a segment's first checked word
# The checked payload as one segment of 22 checked words: its warm-up and tail (7 words) are
# paid once, 348 bits simulated for 264 checked, against 432 for two segments of 11 side by side.
# Two segments took about 0.6x the wall time of one but 1.24x its CPU, and the CI's CPU limit,
# not its wall time, is what the six lanes bind (docs/failures/lane-cost.md). Two words of
# warm-up give the first checked symbol 16 symbols (1 ns) of true history on the pad, past the
# channel's round trip (0.9 ns): the reference DACs and the strobe receiver's inputs start
# settled (.ic), and the bench prints how far they still are (ref_settle_mv, strobe_rx_settle_mv).
SEGMENTS = 1                  # segments of the checked payload (each one ngspice process)
SEGMENT_WORDS = 22            # checked words a segment: 1 x 22 x 12 = 264 payload bits
# Words after the last checked one, to carry it through the transmitter (0.9 ns), the channel
# (0.45 ns) and the deserializer: in a one-segment run at tt the last checked word was the last
# word sampled, 0.45 ns before the end (0.24 ns with doubled wire load), so four would lose it.
TAIL_WORDS = 5
# The transient stops STOP_EARLY before the end of the last word sent: no checked bit or figure
# reads that stretch. In the sign-off's lanes at every corner and both wire loads (signoff sim
# lane, 2026-12-20/21, docs/failures/ci-cpu.md) the word holding the last checked symbol was
# sampled 333 (tt), 366 (ss), 410 (ff) ps before the end at 0.15 fF and 594 to 696 ps at 0.3 fF
# (the bench prints it, tail_slack_ps), and every figure on the record cut 300 ps short was the
# same; 0.2 ns leaves 133 ps at the least, and saves 0.2 of the 14.6 ns simulated (1.4 %).
STOP_EARLY = 0.2e-9
TX_LATENCY = 0.875e-9 + 30e-12  # word change to its first symbol on the pad (tx_rail's contract)
NEIGHBOUR_SEEDS = (0x35, 0x5A)
# One largest time step at every corner, with minbreak equal to it: 2.5 ps. Against 1.25 ps
# (docs/lane-timestep.md, one segment on the same codes) it lowers the eye by 0.5 to 1.6 mV and
# its width by up to 2.6 ps, always toward the limits (a finer step only opens the eye, and the
# model's eye sits above the lane's), for 0.53 to 0.64 of the CPU: every judged figure keeps its
# verdict at the finer step. The ff collapse at coarse steps and its cause (the unloaded
# deserializer outputs): docs/failures/lane-ff-timestep.md.
MAX_STEP = 2.5e-12
TRIM_MID = logicsim.TRIM_MID   # the slicers' own trims at the middle code (the logic's TRIM_W bits)
# ngspice processes at once (one thread each) where a design run's payload runs as several
# segments (--segments); LANE_PARALLEL changes it.
PARALLEL = int(os.environ.get("LANE_PARALLEL", "2"))
# The waveform on which the eye rows and the slicers' margins are measured (the slicers' input).
EYE_WAVE = lanefig.EYE_NODE
# The slicers' clocks in the receiving slice (the even slicers 0 and 2 evaluate at the fall of
# cke_b, the odd 1 and 3 at that of cko_b) and their references.
SLICER_CLOCKS = ("v(xb.cke_b)", "v(xb.cko_b)", "v(xb.cke_b)", "v(xb.cko_b)")
SLICER_REFS = tuple(f"v(xb.vr{s})" for s in range(4))
# The receiving slice's word clock: dq_rx's ck2i (the strobe path's ck2 retimed at ck8), on whose
# rising edge its word flip-flops load the sixteen outputs; the words are sampled on it.
CLOCK_WAVE = "v(xb.ck2i)"
WAVES = list(dict.fromkeys(["v(pad_a)", "v(pad_b)", EYE_WAVE, "v(rck8)", "v(rck2)", CLOCK_WAVE, "v(xb.cke_b)",
                            "v(xb.cko_b)"])) + list(lanefig.Q_NAMES) + \
        [f"v(xb.vr{s})" for s in range(4)] + ["v(xsr.xrx.ap)", "v(xsr.xrx.an)"] + \
        [f"i({src})" for src, _ in lanefig.SUPPLIES] + list(lanefig.sense_names())
# The energy split's senses (lanefig.PARTS, PAD_PARTS): the instances of benches/lane.sp that
# write_deck writes out one level down, and the level that defines each (spice/NAME.sp).
SENSES = lanefig.lane_senses()


def fail(reason):
    print(f"lane: {reason}", file=sys.stderr)
    sys.exit(1)


def bits_of(code, width):
    return rx.code_bits(code, width)[::-1]              # LSB first; refuses an out-of-range code


@dataclass
class Codes:
    """The codes that the lane runs on, and where they came from."""
    zq: dict                 # zq_a .. zq_d
    refs: list               # slicers 0..3: 0 low even, 1 low odd, 2 high even, 3 high odd
    delay: int
    ffe: int
    source: str              # where the codes came from: "model", or a file of an earlier run (--codes)
    dac: list = field(default_factory=list)     # the reference DAC's settled output at 0..63 (V)
    # each slicer's sampling instant after its clock's fall (s) and its own offset (V), from the
    # model's slicer run at this corner: where the lane's slicers sample and trip (the margins)
    instants: list = field(default_factory=list)
    offsets: list = field(default_factory=list)
    model: object = None                        # the model stage's Result where the model ran here
    # the slicers' own trims (0..TRIM_LAST): those that the logic found on the model's view, which
    # carries the nominal slicers' trim table (model_codes); the offsets above are at these codes
    trims: list = field(default_factory=lambda: [TRIM_MID] * 4)
    # each neighbour's launch shifted from the bench's own (s): the alignment that the model finds
    # worst for the victim (model.stage.neighbour_alignment); 0 in a codes file that has none
    # (an earlier run's, whose neighbours ran at the bench's own launch)
    neighbour_shifts: list = field(default_factory=lambda: [0.0, 0.0])

    def text(self):
        return "".join(f"{k} {v}\n" for k, v in (*self.zq.items(), *(("ref%d" % s, r) for s, r in enumerate(self.refs)),
                                                 *(("trim%d" % s, t) for s, t in enumerate(self.trims)),
                                                 ("delay", self.delay), ("ffe", self.ffe))) + \
            "".join(f"dac {k} {v:.6e}\n" for k, v in enumerate(self.dac)) + \
            "".join(f"instant {s} {v:.6e}\n" for s, v in enumerate(self.instants)) + \
            "".join(f"offset {s} {v:.6e}\n" for s, v in enumerate(self.offsets)) + \
            "".join(f"neighbour_shift {k} {v:.6e}\n" for k, v in enumerate(self.neighbour_shifts))

    @staticmethod
    def read(path):
        need = ["zq_a", "zq_b", "zq_c", "zq_d", "ref0", "ref1", "ref2", "ref3", "trim0", "trim1", "trim2", "trim3",
                "delay", "ffe"]
        values, tables = {}, {"dac": {}, "instant": {}, "offset": {}, "neighbour_shift": {}}
        for number, line in enumerate(Path(path).read_text().splitlines(), 1):
            words = line.split()
            if not words:
                continue
            try:
                if words[0] in tables and len(words) == 3:
                    tables[words[0]][int(words[1])] = float(words[2])
                elif words[0] in need and len(words) == 2:
                    values[words[0]] = int(words[1])
                else:
                    raise ValueError
            except ValueError:
                raise spice.SpiceError(f"{path}:{number}: garbled line: {line.strip()}")
        if not tables["neighbour_shift"]:
            tables["neighbour_shift"] = {0: 0.0, 1: 0.0}     # an earlier run's: the bench's own launch
        sizes = {"dac": 64, "instant": 4, "offset": 4, "neighbour_shift": 2}
        missing = [k for k in need if k not in values] + \
            [k for k, n in sizes.items() if sorted(tables[k]) != list(range(n))]
        if missing:
            raise spice.SpiceError(f"{path}: no {', '.join(missing)}")
        for k, n in sizes.items():
            tables[k] = [tables[k][i] for i in range(n)]
        return Codes({k: values[k] for k in need[:4]}, [values[f"ref{s}"] for s in range(4)], values["delay"],
                     values["ffe"], f"read from {Path(path).name}", tables["dac"], tables["instant"], tables["offset"],
                     trims=[values[f"trim{s}"] for s in range(4)], neighbour_shifts=tables["neighbour_shift"])

    def shifted(self, steps):
        """The same codes with the strobe delay moved by `steps` codes (design runs, --delay-step)."""
        delay = self.delay + steps
        if not 0 <= delay <= 63:
            raise spice.SpiceError(f"delay code {self.delay} moved by {steps} leaves 0..63")
        return Codes(dict(self.zq), list(self.refs), delay, self.ffe, f"{self.source}, delay moved by {steps:+d}",
                     list(self.dac), list(self.instants), list(self.offsets), trims=list(self.trims),
                     neighbour_shifts=list(self.neighbour_shifts))


class Context:
    """The run: its folder, the corner's values, the include files every deck shares."""

    def __init__(self, max_step=MAX_STEP):
        self.folder = Path(env("SIGNOFF_DIR"))
        self.header, self.netlist = Path(env("SIGNOFF_HEADER")), Path(env("SIGNOFF_NETLIST"))
        self.vdd, self.vddq = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_VDDQ"))
        self.corner = env("SIGNOFF_CORNER")
        self.max_step = max_step
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise spice.SpiceError(f"{path}: missing")
        levels = sorted((ROOT / "spice").glob("*.sp"))
        self.shared = {"header.spice": self.header.read_text(), "cells.spice": self.netlist.read_text(),
                       "levels.spice": "".join(f".include {p}\n" for p in levels)}


class Stream:
    """The global payload: PRBS7 (seed 0x7F) coded three bits to two symbols, and the
    neighbours' PAM-3 PRBS7 of other seeds, for `words` 2 GHz words; for a design run another
    pattern of icdqlink.prbs.PATTERNS from another seed (the neighbours the same pattern from
    NEIGHBOUR_SEEDS)."""

    def __init__(self, words, pattern="prbs7", seed=0x7F):
        n_sym = 8 * words
        make = prbs.PATTERNS[pattern]
        self.pattern, self.seed = pattern, seed
        self.bits = make(n_sym * 3 // 2, seed=seed)
        self.symbols = pam3.encode(self.bits)
        self.neighbours = [pam3.encode(make(n_sym * 3 // 2, seed=s)) for s in NEIGHBOUR_SEEDS]

    def part(self, offset_words, words):
        """(bits, symbols, neighbours) of words [offset_words, offset_words + words)."""
        a, b = 8 * offset_words, 8 * (offset_words + words)
        if b > len(self.symbols):
            raise ValueError("the stream is shorter than the words asked")
        return self.bits[a * 3 // 2:b * 3 // 2], self.symbols[a:b], [n[a:b] for n in self.neighbours]


def write_deck(ctx, folder, codes, symbols, neighbours, words, t_save):
    """Every file that benches/lane.sp includes, in `folder`; returns the deck's text."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in ctx.shared.items():
        (folder / name).write_text(text)
    vdd, vddq = ctx.vdd, ctx.vddq
    # the data sources: the transmitting slice's word inputs, the neighbours behind 50 ohm
    h, l = lane.word_streams(symbols, TX_ORDER)
    change = T_CLOCK + np.arange(words) * WORD          # each word from a rise of ck2
    lines = ["* the bench's data sources, written by benches/lane.py"]
    for rail, name in ((h, "da"), (l, "la")):
        for k in range(8):
            values = [vdd * b for b in rail[:, k]]
            lines.append(f"v{name}{k} {name}{k}_s 0 pwl({lane.pwl(change, values, EDGE)})")
            lines.append(f"r{name}{k} {name}{k}_s {name}{k} 200")
    launch = T_CLOCK + TX_LATENCY + np.arange(8 * words) * UI
    if len(codes.neighbour_shifts) != len(neighbours):
        raise spice.SpiceError(f"{len(codes.neighbour_shifts)} neighbour shifts for {len(neighbours)} neighbours")
    for other, node, shift in zip(neighbours, ("n1_s", "n2_s"), codes.neighbour_shifts):
        volts = [s * vddq / 2 for s in other]       # 0, VDDQ/2, VDDQ open circuit: 0 to VDDQ/2 into 50 ohm
        # each neighbour at the alignment the model finds worst for the victim (its shift)
        lines.append(f"v{node} {node} 0 pwl({lane.pwl(launch + shift, volts, EDGE)})")
    (folder / "stimulus.spice").write_text("\n".join(lines) + "\n")
    t_stop = T_CLOCK + words * WORD - STOP_EARLY
    (folder / "codes.spice").write_text(
        "* this run's codes, times and step, written by benches/lane.py\n"
        f".param tedge={EDGE:.4e} t8={T_CLOCK:.4e} t4={T_CLOCK:.4e} t2={T_CLOCK:.4e} tst={T_CLOCK:.4e}\n"
        f".param tstop={t_stop:.6e} tsave={t_save:.6e} tmax={ctx.max_step:.3e}\n"
        f".options minbreak={ctx.max_step:.3e}\n")
    nets = {"lo": 0, "hi": 1}
    for leg, name in (("zq_a", "za"), ("zq_b", "zb"), ("zq_c", "zc"), ("zq_d", "zd")):
        for k, b in enumerate(bits_of(codes.zq[leg], 5)):
            nets[f"{name}{k}"] = b
    for k, b in enumerate(bits_of(codes.ffe, 3)):
        nets[f"fe{k}"] = b
    for s, code in enumerate(codes.refs):
        for k, b in enumerate(bits_of(code, 6)):
            nets[f"r{s}{k}"] = b
    for s, code in enumerate(codes.trims):
        for k, b in enumerate(bits_of(code, logicsim.TRIM_W)):
            nets[f"k{s}{k}"] = b
    for k in range(6):
        nets[f"t{k}"] = 1                             # slice B's termination: every segment on
    for k, b in enumerate(bits_of(codes.delay, 6)):
        nets[f"sd{k}"] = b
    lines = ["* static code inputs, written by benches/lane.py"]
    for net, b in nets.items():
        lines += [f"vc_{net} {net}_s 0 {vdd * b}", f"rc_{net} {net}_s {net} 1k"]
    (folder / "codebits.spice").write_text("\n".join(lines) + "\n")
    # slow nodes start settled: each reference DAC's output (time constant 1 to 1.4 ns) at its
    # code's settled value, loaded by its slicer; the strobe receiver's AC-coupled inputs at
    # vdd/2, near the self-biased inverters' threshold (10 kohm x 30 fF = 0.3 ns settles the rest
    # within the warm-up)
    ic = [f"v(xb.vr{s})={codes.dac[code]:.6e}" for s, code in enumerate(codes.refs)]
    ic += [f"v(xsr.xrx.ap)={vdd / 2:.4e}", f"v(xsr.xrx.an)={vdd / 2:.4e}"]
    (folder / "start.spice").write_text("* start values of the slow nodes, written by benches/lane.py\n"
                                        f".ic {' '.join(ic)}\n")
    return split_deck((ROOT / "benches" / "lane.sp").read_text())


def split_deck(deck):
    """The lane's deck with slice A's dq_tx (xa), slice B's dq_rx (xb) and the strobe path's
    dqs_rx (xsr) written out one level down, each block group's supply pin (and the pad pins of
    the termination, the equaliser and the driver) behind its 0 V sense source (SENSES,
    icdqlink.lane.expand_deck): ngspice 45's .probe reaches only a top-level instance's pins.
    The circuit is the same; the nodes keep the names that ngspice gives them inside the
    instances (v(xb.sin), v(xsr.xrx.ap))."""
    # one block a file: the level NAME is defined in spice/NAME.sp
    texts = {path.stem: path.read_text() for path in sorted((ROOT / "spice").glob("*.sp"))}
    return lane.expand_deck(deck, texts, SENSES)


def simulate(jobs):
    """Run the decks [(folder, deck)] PARALLEL at a time; returns (records, ngspice CPU s)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    def one(job):
        folder, deck = job
        out = folder / "lane_waves.txt"
        if out.exists():
            out.unlink()
        spice.run(deck, folder, "lane")
        return spice.read_wrdata(out, WAVES)

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        records = list(pool.map(one, jobs))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return records, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def measure_eye(data, symbols, first, count):
    """The eye at slice B's slicer input (EYE_WAVE, lanefig.EYE_NODE) over symbols [first, first +
    count) of a record."""
    t, v = data["time"], data[EYE_WAVE]
    # symbol 0 is centred at the slicer input after the transmitter's latency, the channel's 452 ps,
    # the equaliser's few ps and about half a UI: searched 0.2 to 1.0 ns after the latency
    guess_lo = T_CLOCK + TX_LATENCY + 0.2e-9
    return lane.symbol_eye(t, v, symbols, first, count, guess_lo, guess_lo + 0.8e-9)


# ---------------------------------------------------------------- the codes

def run_model(ctx):
    """The model stage in this run (block simulations, the logic on the model): a model.stage.Result,
    without the runs that only the model bench's budget needs (the slicers' device noise and the
    strobe path's jitter: model.stage.BUDGET_ONLY). The lane prints none of the budget's figures,
    and neither the codes nor the model's eye on the lane's pattern depend on those runs."""
    try:
        from model import stage
    except ImportError:
        raise spice.SpiceError("the model stage (model/stage.py) is not in the project")
    return stage.run(ctx.folder / "model", ctx.header, ctx.netlist, ctx.corner, ctx.vdd, ctx.vddq, with_budget=False)


def model_codes(ctx):
    """The codes that the logic finds on the model at this corner (the training hand-off), and
    the model's eye on the lane's own pattern at those codes. The reference DAC's settled
    outputs (for the lane's start values) are those the model measured, read back from its
    train view. The slicers' trims are those that the logic found on the model's train view,
    which carries the nominal slicers' trim table at this corner (model.slicer.trim_table), as
    every other code; each slicer's offset is the model's at its trim code. The neighbours run at
    the alignment that the model finds worst for the victim (model.stage.neighbour_alignment)."""
    from model import view
    result = run_model(ctx)
    c = result.codes
    dac = view.read(ctx.folder / "model" / "view_train.txt", "train")["dac"]
    return Codes({k: int(c[k]) for k in ("zq_a", "zq_b", "zq_c", "zq_d")}, [int(r) for r in c["ref"]],
                 int(c["delay"]), int(c["ffe"]), "model", [float(v) for v in dac], list(result.slicer_instant),
                 list(result.slicer_offset), result, trims=[int(x) for x in c["trim"]],
                 neighbour_shifts=[float(x) for x in c["neighbour_shift"]])


CODES = model_codes


# ---------------------------------------------------------------- the lane

def plan(pattern="prbs7", seed=0x7F, segment_words=SEGMENT_WORDS, n_segments=SEGMENTS):
    """The segments of the checked payload and the global stream that they share."""
    segments = lanefig.plan_segments(n_segments, segment_words, WARM_WORDS, TAIL_WORDS)
    return segments, Stream(n_segments * segment_words + WARM_WORDS + TAIL_WORDS, pattern, seed)


def run_lane(ctx, codes, tag="lane", pattern="prbs7", seed=0x7F, segment_words=SEGMENT_WORDS, n_segments=SEGMENTS):
    """The checked payload in segments; returns (figures, the stitched slicer-input record as
    lane_figures gives it)."""
    segments, stream = plan(pattern, seed, segment_words, n_segments)
    jobs = []
    for seg in segments:
        _, symbols, neighbours = stream.part(seg.offset_words, seg.words)
        sub = ctx.folder / f"{tag}_seg{seg.index}"
        jobs.append((sub, write_deck(ctx, sub, codes, symbols, neighbours, seg.words, (WARM_WORDS - 2) * WORD)))
    records, cpu = simulate(jobs)
    figures, eye_record = lane_figures(records, segments, stream, ctx.vdd, ctx.vddq, codes, segment_words)
    simulated = sum(seg.words for seg in segments) * 12
    figures.update({"bits_simulated": simulated, "sim_cpu_s_per_bit": cpu / simulated, "lane_sim_cpu_s": cpu})
    return figures, eye_record


def lane_figures(records, segments, stream, vdd, vddq, codes=None, segment_words=SEGMENT_WORDS):
    """The lane's figures from its segments' records (one dict of WAVES each, in segment order),
    without ngspice: the words sampled on the receiving slice's word clock (CLOCK_WAVE) and
    decoded with the receiver's table, the latency aligned once, the errors over every segment,
    the eye on the stitched slicer-input waveform (EYE_WAVE), the energy of every supply
    (lanefig.SUPPLIES at vdd and vddq) over each segment's checked window and its split by
    block and supply over the same windows (lanefig.split_energy, split_figures: it raises where
    the parts do not add up to energy_pj_per_bit), the slow nodes' settling, and, where the codes carry the slicers' instants and offsets (the model's codes
    do), each slicer's margins to its sub-eye's edges. Returns (figures, (stitched waveform's t
    and v, the first checked symbol's UI start, the checked symbols, the first's global index,
    each slicer's instants or None))."""
    if len(records) != len(segments):
        raise spice.SpiceError(f"{len(records)} records for {len(segments)} segments")
    parts = [stream.part(seg.offset_words, seg.words)[:2] for seg in segments]
    first, count = WARM_WORDS * 8, segment_words * 8

    decoded = []
    for data in records:
        words_bits, unresolved = lanefig.sample_words(data["time"], [data[q] for q in lanefig.Q_NAMES],
                                                      data[CLOCK_WAVE], vdd)
        decoded.append(lanefig.decode_words(words_bits, unresolved))
    # the latency, aligned once on the first segment, holds for every segment: each starts from
    # the same rest state and its checked words sit at the same local time
    latency, _ = lane.align_symbols(parts[0][1], decoded[0][0], max_latency=len(decoded[0][0]),
                                    start=first, count=count)
    bit_errors = symbol_errors = checked = 0
    for (bits, symbols), (received, bad) in zip(parts, decoded):
        c = lanefig.count_errors(symbols, bits, received, bad, first, count, latency)
        bit_errors, symbol_errors, checked = bit_errors + c.bit_errors, symbol_errors + c.symbol_errors, \
            checked + c.bits_checked
    # how much of each record follows the sampling of the word that holds the last checked symbol
    # (the tail that no checked bit needed; the least over the segments)
    tail = min(lanefig.tail_slack(data["time"], data[CLOCK_WAVE], vdd, first + count - 1 + latency)
               for data in records)

    # the eye: timing from the first segment; every segment's checked window starts at the same
    # local time; the windows, shifted to the global time, join end to end
    start0, _ = measure_eye(records[0], parts[0][1], first, count)
    pieces = []
    for seg, data in zip(segments, records):
        lo = start0 - (UI if seg.index == 0 else 0.0)
        hi = start0 + count * UI + (UI if seg.index == len(segments) - 1 else 0.0)
        pieces.append((data["time"], data[EYE_WAVE], lo, hi, seg.offset_words * WORD))
    t_all, v_all = lanefig.stitch(pieces)
    g0 = segments[0].first_global_symbol
    all_checked = stream.symbols[g0:g0 + len(segments) * count]
    start = eye.align_start(t_all, v_all, UI, start0, all_checked)
    pam = eye.measure(t_all, v_all, UI, start, all_checked)
    instants = slicers = None
    if codes is not None:
        instants, thresholds = slicer_instants(records, segments, codes, start, count)
        slicers = margins.slicer_margins(t_all, v_all, start, UI, all_checked, instants, thresholds)

    # energy over each segment's checked window; the slow nodes at the first checked symbol
    # against their mean over the checked window (a start that has not settled shows here)
    joules = seconds = bits_e = 0.0
    settle = {"ref": 0.0, "strobe": 0.0}
    split = [{}, {}, {}]                 # the split's joules: sources, parts, pad parts
    for data in records:
        t0, t1, nbits = lanefig.checked_window(start, count)     # the same local window in each
        joules += lanefig.supply_energy(data, vdd, vddq, t0, t1)
        for total, more in zip(split, lanefig.split_energy(data, vdd, vddq, t0, t1)):
            for name, value in more.items():
                total[name] = total.get(name, 0.0) + value
        seconds += t1 - t0
        bits_e += nbits
        for kind, names in (("ref", [f"v(xb.vr{s})" for s in range(4)]), ("strobe", ["v(xsr.xrx.ap)", "v(xsr.xrx.an)"])):
            for name in names:
                settle[kind] = max(settle[kind], lanefig.settling(data["time"], data[name], t0, t1))
    figures = {
        "bit_errors": bit_errors, "symbol_errors": symbol_errors, "bits_checked": checked,
        "eye_height_mv": pam.eye_height_mv, "eye_width_ps": pam.eye_width_ps,
        "eye_lower_height_mv": pam.lower.height_mv, "eye_upper_height_mv": pam.upper.height_mv,
        "eye_lower_width_ps": pam.lower.width_ps, "eye_upper_width_ps": pam.upper.width_ps,
        "energy_pj_per_bit": lanefig.energy_pj_per_bit(joules, seconds, bits_e),
        "ref_settle_mv": 1e3 * settle["ref"], "strobe_rx_settle_mv": 1e3 * settle["strobe"],
        "latency_symbols": latency, "tail_slack_ps": 1e12 * tail,
    }
    # the split by block and supply (printed, not judged); it fails where its parts do not add up
    figures.update(lanefig.split_figures(*split, joules, seconds, bits_e))
    if slicers is not None:
        figures.update(margins.figures(slicers))
    return figures, (t_all, v_all, start, all_checked, g0, instants)


def slicer_instants(records, segments, codes, start, count):
    """Each slicer's sampling instants and threshold over the checked symbols, on the stitched
    waveform's time axis: its clock's 50 % falls plus its sampling instant (codes.instants) in
    each segment's own checked window, shifted to the global time; the threshold referred to
    its input, the mean of its reference at those instants less its own offset (codes.offsets).
    Returns ([instants of slicers 0..3], [thresholds])."""
    if len(codes.instants) != 4 or len(codes.offsets) != 4:
        raise spice.SpiceError("the codes carry no slicer instants and offsets (needed for the margins)")
    instants, thresholds = [], []
    for s in range(4):
        when, refs = [], []
        for seg, data in zip(segments, records):
            t = data["time"]
            vdd = float(np.max(data[SLICER_CLOCKS[s]]))
            falls = lane.crossings(t, data[SLICER_CLOCKS[s]], vdd / 2, rising=False) + codes.instants[s]
            mine = falls[(falls >= start) & (falls < start + count * UI)]
            when.append(mine + seg.offset_words * WORD)
            refs.append(np.interp(mine, t, data[SLICER_REFS[s]]))
        when, refs = np.concatenate(when), np.concatenate(refs)
        if not len(when):
            raise spice.SpiceError(f"slicer {s}: its clock does not fall in the checked window")
        instants.append(when)
        thresholds.append(float(np.mean(refs)) - codes.offsets[s])
    return instants, thresholds


def model_comparison(result, lane_figures, start, g0, lane_instants, checked):
    """model_error_pct and the model's own margins at the same codes on the same symbols.

    model_error_pct = the worse, over the lower and the upper eye, of 100 |model eye height -
    transistor eye height| / transistor eye height, both on the lane's checked symbols (the
    model's waveform over the same symbols of the same streams, model.pattern). Beside it the
    model's margins of each slicer to its sub-eye's edges, each slicer on the symbols that the
    lane's same slicer sampled, at the model's sampling time and threshold at the trained codes
    (printed, not judged)."""
    from model import pattern
    wave = result.lane_wave
    if (wave.first, wave.count) != (g0, len(checked)) or not np.array_equal(wave.checked(), checked):
        raise spice.SpiceError(f"the model's symbols {wave.first}..{wave.first + wave.count - 1} are not the "
                               f"lane's checked {g0}..{g0 + len(checked) - 1}")
    errors = {}
    for name, model_mv in (("lower", result.eye_lower_mv), ("upper", result.eye_upper_mv)):
        lane_mv = lane_figures[f"eye_{name}_height_mv"]
        if not lane_mv > 0:
            raise spice.SpiceError(f"the lane's {name} eye is closed: no model error to give")
        errors[name] = 100 * abs(model_mv - lane_mv) / lane_mv
    out = {"model_error_pct": max(errors.values()), "model_error_lower_pct": errors["lower"],
           "model_error_upper_pct": errors["upper"], "model_eye_lower_height_mv": result.eye_lower_mv,
           "model_eye_upper_height_mv": result.eye_upper_mv}
    # the lane's slicer s sampled checked symbols k_s (its instants' UIs): the model's slicer s
    # samples the same symbols at its own time after each one's launch
    instants = []
    for s in range(4):
        k, _ = margins.slicer_phases(start, UI, len(checked), lane_instants[s])
        instants.append((g0 + k) * UI + result.sample_times[s])
    model_margins = margins.slicer_margins(wave.grid, wave.y, wave.fold_start(), UI, checked, instants,
                                           result.thresholds)
    out.update(margins.figures(model_margins, prefix="model_"))
    return out


def main():
    parser = argparse.ArgumentParser(description="the lane bench (or, with --model, the model bench)")
    parser.add_argument("--model", action="store_true", help="the model stage alone and its rows")
    parser.add_argument("--max-step", type=float, help="design runs: the largest time step (s)")
    parser.add_argument("--codes", help="design runs: take the codes from an earlier run's codes.txt")
    parser.add_argument("--delay-step", type=int, default=0,
                        help="design runs: move the strobe delay code of those codes by this many codes")
    parser.add_argument("--pattern", choices=sorted(prbs.PATTERNS), default="prbs7",
                        help="design runs: the payload's pattern (the neighbours' too)")
    parser.add_argument("--seed", type=lambda x: int(x, 0), default=0x7F, help="design runs: the payload's seed")
    parser.add_argument("--segment-words", type=int, default=SEGMENT_WORDS,
                        help="design runs: checked words in each of the segments")
    parser.add_argument("--segments", type=int, default=SEGMENTS,
                        help="design runs: the checked payload as this many segments, LANE_PARALLEL at once")
    args = parser.parse_args()
    if args.segment_words < 1 or args.segments < 1:
        raise ValueError("--segment-words and --segments must be at least 1")
    design_pattern = (args.pattern, args.seed, args.segment_words * args.segments) != \
        ("prbs7", 0x7F, SEGMENT_WORDS * SEGMENTS)
    started = time.time()
    if args.model:
        # the model bench: the model stage's figures, as model/__main__.py prints them
        try:
            from model.__main__ import main as model_bench
        except ImportError:
            raise spice.SpiceError("the model stage (model/) is not in the project")
        sys.exit(model_bench())
    ctx = Context(args.max_step or MAX_STEP)
    if args.delay_step and not args.codes:
        parser.error("--delay-step moves the codes of --codes")
    codes = Codes.read(args.codes) if args.codes else CODES(ctx)
    if args.delay_step:
        codes = codes.shifted(args.delay_step)
    (ctx.folder / "codes.txt").write_text(codes.text())
    codes_s = time.time() - started
    figures, (t, v, start, checked, g0, instants) = run_lane(ctx, codes, pattern=args.pattern, seed=args.seed,
                                                             segment_words=args.segment_words,
                                                             n_segments=args.segments)
    np.savez(ctx.folder / "eye.npz", t=t, v=v, start=start, ui=UI, symbols=checked, corner=ctx.corner)
    figures.update({
        "zq_code_a": codes.zq["zq_a"], "zq_code_b": codes.zq["zq_b"], "zq_code_c": codes.zq["zq_c"],
        "zq_code_d": codes.zq["zq_d"], "ref_code_0": codes.refs[0], "ref_code_1": codes.refs[1],
        "ref_code_2": codes.refs[2], "ref_code_3": codes.refs[3], "strobe_delay_code": codes.delay,
        **{f"trim_code_{s}": t for s, t in enumerate(codes.trims)},
        **{f"neighbour{k + 1}_shift_ps": 1e12 * v for k, v in enumerate(codes.neighbour_shifts)},
        "ffe_code": codes.ffe, "max_step_ps": ctx.max_step * 1e12,
        "codes_wall_s": codes_s, "lane_wall_s": time.time() - started,
    })
    if design_pattern:
        figures.update({"pattern_prbs": int(args.pattern[4:]), "pattern_seed": args.seed})
    elif codes.model is not None:
        figures.update(model_comparison(codes.model, figures, start, g0, instants, checked))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, OSError) as error:
        fail(str(error).splitlines()[0] if str(error) else type(error).__name__)
