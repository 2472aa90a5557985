"""The lane's figures from its waveforms: the 2 GHz words, their decoding with every unreadable
output counted, the checked window, the supplies, the energy per bit, and the checked payload
split into segments that are simulated apart.

Words. The receiving slice's deserializer outputs q15..q0 change together one clock-to-q after
each rising edge of its word clock ck2i (dq_rx's ck2i: the strobe path's 2 GHz ck2 retimed at
ck8, the clock on which its word flip-flops load); each word is sampled midway between two rises
of ck2i (a rise plus half a word). An output is read as 1 above RAIL_HIGH x vdd and as 0 below
RAIL_LOW x vdd; in between it is unresolved.

Decoding (the receiver's tables, spice/dq_rx.sp; the project's one copy of them, which
icdqlink.rx and the benches read). Symbol k of a word (k = 0 earliest) is the
low-threshold bit q[LOW_Q[k]] and the high-threshold bit q[HIGH_Q[k]]: (low, high) = (0, 0)
level 0, (1, 0) level 1, (1, 1) level 2. The pair (0, 1), a bubble (the high threshold crossed
and the low not), is unreadable. So is a symbol with an unresolved bit.

Errors. The sent PRBS7 bits go three to two symbols (icdqlink.pam3); after the latency is
aligned once, each checked pair of received symbols is compared with the pair sent:
    symbol_errors = checked symbols that are unreadable or differ from the symbol sent
    bit_errors    = over the checked pairs: 3 for a pair with an unreadable symbol or that is
                    the unused pair (1, 1); else the bits of its decoding that differ from those sent
    bits_checked  = 3/2 x checked symbols
Segments. The payload is simulated as K segments; each segment's deck starts at rest and sends
the global PRBS7 stream from `warm` words before its first checked word, so every checked bit
has its true history; the segments' checked words join without gap or overlap. Figures add up
over the segments: errors and bits are summed, the eye is measured on the slicer-input waveform
(EYE_NODE, the receiving slice's equaliser output) stitched from each segment's checked window, and the energy is the sum of each segment's supply energy
over its checked window, over their summed duration, divided by the payload bit rate.

Energy: P = sum over SUPPLIES of the mean power each delivers over the window (icdqlink.energy),
E = P / BIT_RATE (24 Gb/s: three bits in two symbols at 16 GBd).

The energy split (for the record; no row judges it): each PART is a group of blocks fed through
its own 0 V sense source from one supply source, E_part = V_rail x mean of i(vs_PART) over the
same window, over BIT_RATE; a group's share at a rail is the sum of its parts there. The parts of
each source are every consumer of its net, so they add up to it, and all the parts add up to E:
the remainder E - sum of the parts is printed, and the figures fail where it, or any one source
less its parts, exceeds SPLIT_TOLERANCE x E. Blocks without a supply of their own (the
termination, the receive equaliser) are PAD_PARTS: the power that they dissipate, V(pad) x the
current into their pad pin, which comes through the pad from the sending driver's vddq (and the
neighbours' coupling), so it is part of the driver's vddq share and never added to the parts.
"""
from dataclasses import dataclass

import numpy as np

from . import energy, pam3
from .lane import UI, WORD, BIT_RATE, crossings, sample
from .spice import SpiceError

SYMBOL_RATE = 1 / UI
RAIL_LOW, RAIL_HIGH = 0.2, 0.8

# The receiver's output tables (spice/dq_rx.sp, "Outputs"): q indices of the k-th symbol of a word.
LOW_Q = (7, 3, 6, 2, 5, 1, 4, 0)
HIGH_Q = (15, 11, 14, 10, 13, 9, 12, 8)
Q_NAMES = tuple(f"v(qb{j})" for j in range(16))      # column j is q<j> of the receiving slice
# The eye rows' waveform, on which the slicers' margins are measured too: the receiving slice's
# slicer input, the output of its receive equaliser (dq_rx's net sin), as the specification
# measures them ("at the slicer input"), named in this one place.
EYE_NODE = "v(xb.sin)"

# Every supply source of the lane deck (benches/lane.sp) and the rail whose voltage it gives.
SUPPLIES = (("vdda", "vdd"), ("vddqa", "vddq"), ("vddb", "vdd"), ("vddqb", "vddq"),
            ("vddst", "vdd"), ("vddqst", "vddq"), ("vddsr", "vdd"))
# The deck's other voltage sources: the bench clocks (each behind 50 ohm into the IP's buffers).
BENCH_CLOCKS = ("vck8", "vck8b", "vck4", "vck4b", "vck2", "vck2b", "vstk", "vstkb")


# The energy split (printed for the record, judged by no row): each part is a group of blocks that
# one 0 V sense source vs_PART feeds, from one supply source of SUPPLIES at one rail; i(vs_PART)
# is the current that flows from the supply into the part. `where` is (instance, port, children)
# for a part that benches/lane.py senses by writing that instance of the deck out one level
# down (icdqlink.lane.expand), or () for one that benches/lane.sp senses itself. The parts of one
# source are every consumer of its net, so that they add up to it. A part that is the whole of
# its source (sensed=False: the only blocks on that supply's net) is measured at the source
# itself: a sense source in series with a supply source alone cost the lane 3.4 % more Newton
# iterations (docs/energy.md, Cost), where 19 sense sources elsewhere cost 0.2 %.
@dataclass(frozen=True)
class Part:
    name: str
    source: str          # the supply source that feeds it (SUPPLIES), or a pad's wave for a pad part
    rail: str            # vdd or vddq (a pad part: "pad")
    group: str
    where: tuple = ()
    sensed: bool = True  # False: the whole of its source, measured at the source


PARTS = (
    # slice A, vdd: the transmit half's blocks (dq_tx) and the idle receive half's four slicers
    Part("a_clkbuf", "vdda", "vdd", "clocks", ("xa", "vdd", ("xb2", "xb2b", "xb4", "xb4b", "xb8", "xb8b"))),
    Part("a_serializer", "vdda", "vdd", "serializer", ("xa", "vdd", ("xrh", "xrl"))),
    Part("a_driver", "vdda", "vdd", "driver", ("xa", "vdd", ("xdrv",))),
    Part("a_slicers", "vdda", "vdd", "receiver"),
    # slice A, vddq: the driver's legs (pull-up legs and their FFE third-legs), the only blocks on it
    Part("a_driver_q", "vddqa", "vddq", "driver", ("xa", "vddq", ("xdrv",)), sensed=False),
    # slice B, vdd: the receive half's blocks (dq_rx)
    Part("b_dac", "vddb", "vdd", "receiver", ("xb", "vdd", ("xdac0", "xdac1", "xdac2", "xdac3"))),
    Part("b_slicers", "vddb", "vdd", "receiver", ("xb", "vdd", ("xsa0", "xsa1", "xsa2", "xsa3"))),
    Part("b_deser", "vddb", "vdd", "receiver", ("xb", "vdd", ("xrt1", "xrt3", "xds0", "xds1", "xds2", "xds3"))),
    Part("b_ckbuf", "vddb", "vdd", "clocks", ("xb", "vdd", ("xck", "xrk"))),
    # slice B, vddq: the reference DACs' ladders and the idle transmit half's pull-up legs (off)
    Part("b_dac_q", "vddqb", "vddq", "receiver", ("xb", "vddq", ("xdac0", "xdac1", "xdac2", "xdac3"))),
    Part("b_legs_q", "vddqb", "vddq", "driver"),
    # the strobe path: its transmitter (the only block on its two sources), and dqs_rx's receiver,
    # delay line, clock buffer, dividers
    Part("st_tx", "vddst", "vdd", "strobe", sensed=False),
    Part("st_tx_q", "vddqst", "vddq", "strobe", sensed=False),
    Part("st_rx", "vddsr", "vdd", "strobe", ("xsr", "vdd", ("xrx",))),
    Part("st_delay", "vddsr", "vdd", "strobe", ("xsr", "vdd", ("xdl",))),
    Part("st_ck8buf", "vddsr", "vdd", "strobe", ("xsr", "vdd", ("xbuf",))),
    Part("st_div", "vddsr", "vdd", "strobe", ("xsr", "vdd", ("xd4", "xd2"))),
)
# Pad parts: the power that a block without a supply of its own dissipates, from its pad pin
# (sense source from the pad to the block): P = mean of v(pad) x i(vs_PART). The termination and
# the receive equaliser draw no supply: what they dissipate comes through the pad, from the
# sending driver's vddq (and what the neighbours couple in), so it is part of the driver's vddq
# share, never added to it. a_driver_pad is the power that the sending driver delivers into its
# pad (the sign the other way: sense source from the pad into the driver's pad pin), also part of
# that share.
PAD_PARTS = (
    Part("a_driver_pad", "v(pad_a)", "pad", "driver_pad", ("xa", "pad", ("xdrv",))),
    Part("a_termination", "v(pad_a)", "pad", "termination"),
    Part("a_equaliser", "v(pad_a)", "pad", "equaliser"),
    Part("b_termination", "v(pad_b)", "pad", "termination", ("xb", "pad", ("xterm",))),
    Part("b_equaliser", "v(pad_b)", "pad", "equaliser", ("xb", "pad", ("xctle",))),
)
DELIVERED = ("a_driver_pad",)         # pad parts whose sense current flows into the block that drives
GROUPS = ("driver", "serializer", "receiver", "strobe", "clocks")
# The parts of a source must add up to it: |source - sum of its parts| at most this share of the
# whole energy per bit (ngspice's KCL at the source's net is exact to its solver's rounding, and
# wrdata writes nine digits; a part left out or counted at the wrong rail is far above it).
SPLIT_TOLERANCE = 1e-3


# ---------------------------------------------------------------- words and decoding

def sample_words(t, q, clock, vdd):
    """The 2 GHz words: q is a sequence of 16 arrays on t (q<0> first), clock the receiving
    slice's word clock ck2i (on whose rising edges the outputs load).

    Returns (bits, unresolved): arrays (words, 16) of 0/1 and of bool, one row for each rise of
    the clock whose sampling instant (rise + WORD/2) lies inside the record."""
    t = np.asarray(t, dtype=float)
    if len(q) != 16:
        raise ValueError(f"a word has 16 outputs, {len(q)} given")
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError("vdd must be a positive number")
    rises = crossings(t, clock, vdd / 2, rising=True)
    when = rises + WORD / 2
    when = when[when <= t[-1]]
    if len(when) == 0:
        raise SpiceError("the 2 GHz clock never rises in the record")
    values = np.stack([sample(t, np.asarray(qj, dtype=float), when) for qj in q], axis=1)
    bits = (values > vdd / 2).astype(int)
    unresolved = (values > RAIL_LOW * vdd) & (values < RAIL_HIGH * vdd)
    return bits, unresolved


def tail_slack(t, clock, vdd, symbol):
    """The record's end less the sampling instant of the word that holds received symbol `symbol`
    (symbols counted from the record's first word, 8 a word, as sample_words and decode_words give
    them): how much of the record after that word's sampling no word needs. Raises SpiceError
    where that word is not sampled within the record."""
    t = np.asarray(t, dtype=float)
    if symbol < 0 or int(symbol) != symbol:
        raise ValueError(f"symbol {symbol!r} is not a symbol index")
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError("vdd must be a positive number")
    when = crossings(t, clock, vdd / 2, rising=True) + WORD / 2
    when = when[when <= t[-1]]
    word = int(symbol) // 8
    if word >= len(when):
        raise SpiceError(f"symbol {symbol} is in word {word}, and the record samples {len(when)} words")
    return float(t[-1] - when[word])


def decode_words(bits, unresolved, low_q=LOW_Q, high_q=HIGH_Q):
    """Symbols in time order from the words, and for each symbol whether it is unreadable (an
    unresolved bit, or a bubble: low bit 0 with high bit 1). Returns (symbols, bad)."""
    bits, unresolved = np.asarray(bits), np.asarray(unresolved, dtype=bool)
    if bits.ndim != 2 or bits.shape[1] != 16 or unresolved.shape != bits.shape:
        raise ValueError("words must be arrays (words, 16), bits and unresolved alike")
    if not np.all(np.isin(bits, [0, 1])):
        raise ValueError("word bits must be 0 or 1")
    if sorted(list(low_q) + list(high_q)) != list(range(16)):
        raise ValueError("the two tables must name each of the 16 outputs once")
    low = bits[:, list(low_q)].reshape(-1)
    high = bits[:, list(high_q)].reshape(-1)
    stuck = (unresolved[:, list(low_q)] | unresolved[:, list(high_q)]).reshape(-1)
    bubble = (low == 0) & (high == 1)
    symbols = low + high                                  # (0,0) 0, (1,0) 1, (1,1) 2
    return symbols.astype(int), stuck | bubble


@dataclass(frozen=True)
class Check:
    bit_errors: int
    symbol_errors: int
    bits_checked: int


def count_errors(sent_symbols, sent_bits, received, bad, first, count, latency):
    """Errors over sent symbols [first, first + count) against received[n + latency].

    first and count must be even (whole pairs of the code); sent_bits are the bits coded into
    sent_symbols (three per pair, from bit 0)."""
    sent_symbols, sent_bits = np.asarray(sent_symbols), np.asarray(sent_bits)
    received, bad = np.asarray(received), np.asarray(bad, dtype=bool)
    if first % 2 or count % 2 or count <= 0 or first < 0:
        raise ValueError("the checked symbols must be whole pairs")
    if len(sent_bits) * 2 != len(sent_symbols) * 3 or not np.array_equal(pam3.encode(sent_bits), sent_symbols):
        raise ValueError("the sent bits do not code the sent symbols")
    lo, hi = first + latency, first + latency + count
    if first + count > len(sent_symbols) or lo < 0 or hi > len(received) or len(bad) != len(received):
        raise SpiceError("the record does not hold every checked symbol")
    got, got_bad = received[lo:hi], bad[lo:hi]
    want = sent_symbols[first:first + count]
    symbol_errors = int(np.count_nonzero(got_bad | (got != want)))
    bit_errors = 0
    want_bits = sent_bits[first * 3 // 2:(first + count) * 3 // 2].reshape(-1, 3)
    for k in range(count // 2):
        pair = (int(got[2 * k]), int(got[2 * k + 1]))
        if got_bad[2 * k] or got_bad[2 * k + 1] or pair == pam3.UNUSED_PAIR:
            bit_errors += 3
        else:
            bit_errors += int(np.count_nonzero(np.array(pam3.decode(list(pair))) != want_bits[k]))
    return Check(bit_errors, symbol_errors, count * 3 // 2)


# ---------------------------------------------------------------- the checked window and energy

def checked_window(start, count):
    """(t0, t1, bits): the checked symbols' time at the pad, from the first one's UI start, and
    the payload bits they carry."""
    if count <= 0 or count % 2:
        raise ValueError("the checked symbols must be whole pairs")
    return start, start + count * UI, count * 3 // 2


def supply_energy(data, vdd, vddq, t0, t1, supplies=SUPPLIES):
    """Energy in J that the supplies deliver over [t0, t1]: data holds 'time' and i(SOURCE)."""
    rails = {"vdd": vdd, "vddq": vddq}
    total = 0.0
    for source, rail in supplies:
        key = f"i({source})"
        if key not in data:
            raise SpiceError(f"the record has no current of supply {source}")
        total += energy.mean_power(data["time"], rails[rail], data[key], t0, t1) * (t1 - t0)
    return total


def sense_names(parts=PARTS, pad_parts=PAD_PARTS):
    """The waves of the split: i(vs_PART) of every part."""
    return tuple(f"i(vs_{p.name})" for p in (*parts, *pad_parts) if p.sensed)


def lane_senses(parts=PARTS, pad_parts=PAD_PARTS):
    """{instance: {port: {child: part}}}: what benches/lane.py writes out one level down, for
    icdqlink.lane.expand_deck."""
    out = {}
    for p in (*parts, *pad_parts):
        if p.where:
            inst, port, children = p.where
            for child in children:
                slot = out.setdefault(inst, {}).setdefault(port, {})
                if child in slot:
                    raise ValueError(f"{inst}.{child} on {port} is in parts {slot[child]} and {p.name}")
                slot[child] = p.name if p.sensed else None
    return out


def split_energy(data, vdd, vddq, t0, t1, parts=PARTS, pad_parts=PAD_PARTS, supplies=SUPPLIES):
    """Energy in J over [t0, t1] of each supply source ({source: J}, delivered), of each part
    ({part: J}, drawn: the rail's voltage times i(vs_PART), which flows into the part) and of each
    pad part ({part: J}: v(pad) times i(vs_PART), dissipated in the block, or for DELIVERED parts
    delivered by it). Raises SpiceError on a missing current or pad wave, ValueError on a part
    whose source or rail is not the deck's."""
    rails = {"vdd": vdd, "vddq": vddq}
    source_rail = dict(supplies)
    t = data["time"]

    def current(name):
        key = f"i({name})"
        if key not in data:
            raise SpiceError(f"the record has no current {key}")
        return np.asarray(data[key], dtype=float)

    sources = {s: energy.mean_power(t, rails[r], current(s), t0, t1) * (t1 - t0) for s, r in supplies}
    drawn = {}
    for p in parts:
        if p.source not in source_rail or p.rail not in rails:
            raise ValueError(f"part {p.name}: source {p.source} or rail {p.rail} is not the deck's")
        if source_rail[p.source] != p.rail:
            raise ValueError(f"part {p.name}: its source {p.source} gives {source_rail[p.source]}, not {p.rail}")
        if not p.sensed:
            if [q.name for q in parts if q.source == p.source] != [p.name]:
                raise ValueError(f"part {p.name} is the whole of {p.source}, which feeds other parts")
            drawn[p.name] = sources[p.source]
            continue
        # mean_power takes ngspice's sign of a source that delivers; the sense current flows the other way
        drawn[p.name] = energy.mean_power(t, rails[p.rail], -current(f"vs_{p.name}"), t0, t1) * (t1 - t0)
    pads = {}
    for p in pad_parts:
        if p.source not in data:
            raise SpiceError(f"the record has no wave {p.source} for pad part {p.name}")
        sign = -1.0 if p.name in DELIVERED else 1.0
        pads[p.name] = sign * energy.mean_power(t, data[p.source], -current(f"vs_{p.name}"), t0, t1) * (t1 - t0)
    return sources, drawn, pads


def split_figures(sources, drawn, pads, total_j, total_time_s, bits, parts=PARTS, tolerance=SPLIT_TOLERANCE):
    """The split's figures in pJ per payload bit, from split_energy's joules summed over the
    checked windows: energy_GROUP_RAIL_pj_per_bit for each group and rail that draws,
    energy_RAIL_pj_per_bit for each rail, energy_part_PART_pj_per_bit for every part and pad
    part, energy_termination_pj_per_bit and energy_equaliser_pj_per_bit (pad parts: of the
    driver's vddq, not added), energy_driver_pad_pj_per_bit, and
    energy_split_remainder_pj_per_bit: energy_pj_per_bit (total_j, the joules that it is made
    of, over the same windows) less the sum of the parts. Raises SpiceError where the
    remainder, or the parts of any one source less that source, exceed tolerance x
    energy_pj_per_bit (a part missing, doubled, at the wrong rail or under the wrong source; a
    supply missing from energy_pj_per_bit), or where a part has no energy given."""
    pj = lambda joules: energy_pj_per_bit(joules, total_time_s, bits) if joules >= 0 else \
        -energy_pj_per_bit(-joules, total_time_s, bits)
    names = [p.name for p in parts]
    if sorted(drawn) != sorted(names):
        raise SpiceError(f"the split has parts {sorted(drawn)}, not {sorted(names)}")
    if sorted(pads) != sorted(p.name for p in PAD_PARTS):
        raise SpiceError(f"the split has pad parts {sorted(pads)}, not {sorted(p.name for p in PAD_PARTS)}")
    total = pj(total_j)
    remainder = total - pj(sum(drawn.values()))
    if abs(remainder) > tolerance * abs(total):
        raise SpiceError(f"the parts add up to {total - remainder:.5g} pJ/bit, energy_pj_per_bit is {total:.5g} "
                         f"(remainder {remainder:.3g}, tolerance {tolerance * abs(total):.3g})")
    for source, joules in sources.items():
        mine = sum(drawn[p.name] for p in parts if p.source == source)
        rest = pj(joules) - pj(mine)
        if abs(rest) > tolerance * abs(total):
            raise SpiceError(f"the parts of {source} add up to {pj(mine):.5g} pJ/bit, the source gives "
                             f"{pj(joules):.5g} (remainder {rest:.3g}, tolerance {tolerance * abs(total):.3g})")
    unfed = sorted({p.source for p in parts} - set(sources))
    if unfed:
        raise SpiceError(f"parts of sources that the record does not hold: {', '.join(unfed)}")
    out = {}
    for group in GROUPS:
        for rail in ("vdd", "vddq"):
            mine = [p for p in parts if p.group == group and p.rail == rail]
            if mine:
                out[f"energy_{group}_{rail}_pj_per_bit"] = pj(sum(drawn[p.name] for p in mine))
    for rail in ("vdd", "vddq"):
        out[f"energy_{rail}_pj_per_bit"] = pj(sum(drawn[p.name] for p in parts if p.rail == rail))
    for p in parts:
        out[f"energy_part_{p.name}_pj_per_bit"] = pj(drawn[p.name])
    for name, joules in pads.items():
        out[f"energy_part_{name}_pj_per_bit"] = pj(joules)
    out["energy_termination_pj_per_bit"] = pj(sum(j for n, j in pads.items() if n.endswith("_termination")))
    out["energy_equaliser_pj_per_bit"] = pj(sum(j for n, j in pads.items() if n.endswith("_equaliser")))
    out["energy_driver_pad_pj_per_bit"] = pj(sum(j for n, j in pads.items() if n in DELIVERED))
    out["energy_split_remainder_pj_per_bit"] = remainder
    return out


def energy_pj_per_bit(total_energy_j, total_time_s, bits):
    """Energy per payload bit in pJ: the mean power over the checked time, over BIT_RATE.
    bits (the payload bits in that time) must match the bit rate, or the window is wrong."""
    if not total_time_s > 0:
        raise ValueError("the checked time must be positive")
    if abs(bits - total_time_s * BIT_RATE) > 1e-6 * bits:
        raise ValueError(f"{bits} bits in {total_time_s * 1e9:.4g} ns is not {BIT_RATE / 1e9:g} Gb/s")
    return energy.energy_pj_per_bit(total_energy_j / total_time_s, BIT_RATE)


# ---------------------------------------------------------------- segments

@dataclass(frozen=True)
class Segment:
    index: int
    offset_words: int      # the global word that this segment's deck sends first
    first_word: int        # its first checked word, local (= warm)
    checked_words: int
    words: int             # words its deck sends in all

    @property
    def first_global_symbol(self):
        return 8 * (self.offset_words + self.first_word)


def plan_segments(k, checked_words, warm, tail):
    """K segments of checked_words each, each with `warm` words of the stream before it and
    `tail` after. Segment i sends global words [i P, i P + warm + P + tail)."""
    if min(k, checked_words) < 1 or min(warm, tail) < 0:
        raise ValueError("segments need at least one checked word each")
    return [Segment(i, i * checked_words, warm, checked_words, warm + checked_words + tail) for i in range(k)]


def stitch(pieces):
    """One waveform from (t, v, t_from, t_to, shift) pieces: the samples of each in
    [t_from, t_to) moved by shift; the pieces must follow each other in time."""
    ts, vs, last = [], [], -np.inf
    for t, v, t_from, t_to, shift in pieces:
        t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
        keep = (t >= t_from) & (t < t_to)
        if not np.any(keep):
            raise SpiceError("a segment's record does not cover its window")
        tk = t[keep] + shift
        if tk[0] <= last:
            raise SpiceError("the segments' windows overlap")
        ts.append(tk)
        vs.append(v[keep])
        last = tk[-1]
    return np.concatenate(ts), np.concatenate(vs)


def settling(t, v, t0, t1, period=WORD / 4):
    """|mean of v over [t0, t0 + period] - mean of v over [t0, t1]| (V): how far a slow node
    still is, when the first checked symbol arrives, from where it sits over the checked window.
    The means take out what the node carries at the period (the 8 GHz clock's 125 ps): a
    slicer's kickback on its reference, the coupled strobe on the strobe receiver's input."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if not (t[0] <= t0 < t0 + period < t1 <= t[-1]):
        raise SpiceError("the record does not cover the checked window")

    def mean(a, b):
        inside = (t > a) & (t < b)
        tw = np.concatenate(([a], t[inside], [b]))
        vw = np.interp(tw, t, v)
        return np.sum((vw[1:] + vw[:-1]) / 2 * np.diff(tw)) / (b - a)

    return abs(mean(t0, t0 + period) - mean(t0, t1))
