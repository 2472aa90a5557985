"""Tests of the lane's figure assembly (icdqlink.lanefig) on synthetic records: known answers,
unreadable outputs that must count as errors, and the slips each test is there to catch (the bit
rate halved, a supply dropped from the energy, the energy window halved, the receiver's tables
swapped)."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from icdqlink import lanefig, pam3, prbs
from icdqlink.lane import UI, WORD
from icdqlink.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent

# The receiver's order, typed in from its description (spice/dq_rx.sp, "Outputs"): symbol k of a
# word is low bit [q7 q3 q6 q2 q5 q1 q4 q0][k] and high bit [q15 q11 q14 q10 q13 q9 q12 q8][k].
DQ_RX_LOW = (7, 3, 6, 2, 5, 1, 4, 0)
DQ_RX_HIGH = (15, 11, 14, 10, 13, 9, 12, 8)
VDD = 0.7


def words_for(symbols):
    """The 16-bit words the receiver gives for a symbol stream (whole words)."""
    symbols = np.asarray(symbols)
    words = np.zeros((len(symbols) // 8, 16), dtype=int)
    for w in range(len(words)):
        for k in range(8):
            s = symbols[8 * w + k]
            words[w, DQ_RX_LOW[k]] = int(s >= 1)
            words[w, DQ_RX_HIGH[k]] = int(s == 2)
    return words


def record_for(words, vdd=VDD, step=1e-12, t_first=0.3e-9):
    """A 2 GHz clock rising at t_first + n WORD and the sixteen outputs changing 30 ps after each
    rise to that word's bits (15 ps edges)."""
    n = len(words)
    t = np.arange(0, t_first + (n - 0.4) * WORD, step)
    phase = (t - t_first) % WORD
    clock = np.where((t >= t_first) & (phase < WORD / 2), vdd, 0.0)
    q = []
    for j in range(16):
        knots_t, knots_v = [0.0], [0.0]
        for w in range(n):
            tc = t_first + w * WORD + 30e-12
            knots_t += [tc, tc + 15e-12]
            knots_v += [knots_v[-1], vdd * words[w, j]]
        q.append(np.interp(t, knots_t, knots_v))
    return t, clock, q


# ---------------------------------------------------------------- words and decoding

def test_the_receiver_tables_are_the_receivers():
    assert tuple(lanefig.LOW_Q) == DQ_RX_LOW
    assert tuple(lanefig.HIGH_Q) == DQ_RX_HIGH


def test_sampled_words_decode_to_the_symbols_sent():
    symbols = pam3.encode(prbs.prbs7(48))                # 32 symbols, four words
    t, clock, q = record_for(words_for(symbols))
    bits, unresolved = lanefig.sample_words(t, q, clock, VDD)
    assert bits.shape == (4, 16) and not unresolved.any()
    got, bad = lanefig.decode_words(bits, unresolved)
    assert list(got) == list(symbols) and not bad.any()


def test_tail_slack_is_the_end_less_the_sampling_of_the_word_holding_the_symbol():
    words = np.zeros((6, 16), dtype=int)
    t, clock, _ = record_for(words)           # rises at 0.3 + 0.5 n ns; the record ends at 3.099 ns
    end = t[-1]
    # symbol 39 is in word 4 (sampled at 0.3 + 2.0 + 0.25 = 2.55 ns), 40 in word 5 (3.05 ns)
    assert lanefig.tail_slack(t, clock, VDD, 39) == pytest.approx(end - 2.55e-9, abs=2e-12)
    assert lanefig.tail_slack(t, clock, VDD, 32) == pytest.approx(end - 2.55e-9, abs=2e-12)
    assert lanefig.tail_slack(t, clock, VDD, 40) == pytest.approx(end - 3.05e-9, abs=2e-12)
    assert lanefig.tail_slack(t, clock, VDD, 0) == pytest.approx(end - 0.55e-9, abs=2e-12)
    # the words it counts are those that sample_words samples
    bits, _ = lanefig.sample_words(t, [np.zeros_like(t)] * 16, clock, VDD)
    assert len(bits) == 6
    with pytest.raises(SpiceError):
        lanefig.tail_slack(t, clock, VDD, 48)                          # word 6 is not in the record
    with pytest.raises(ValueError):
        lanefig.tail_slack(t, clock, VDD, -1)
    with pytest.raises(SpiceError):
        lanefig.tail_slack(t, np.zeros_like(t), VDD, 0)                # no clock


def test_swapped_receiver_tables_do_not_decode():
    symbols = pam3.encode(prbs.prbs7(48))
    words = words_for(symbols)
    got, bad = lanefig.decode_words(words, np.zeros_like(words, dtype=bool), DQ_RX_HIGH, DQ_RX_LOW)
    assert list(got) != list(symbols) or bad.any()       # a swap of the tables is seen


def test_an_output_between_the_rails_is_unreadable():
    symbols = pam3.encode(prbs.prbs7(48))
    t, clock, q = record_for(words_for(symbols))
    q[DQ_RX_LOW[3]] = np.full_like(t, 0.5 * VDD)         # q2 stuck at mid-rail: symbol 3 of each word
    bits, unresolved = lanefig.sample_words(t, q, clock, VDD)
    _, bad = lanefig.decode_words(bits, unresolved)
    assert list(np.nonzero(bad)[0]) == [3, 11, 19, 27]
    for level, expect in ((0.19, False), (0.21, True), (0.79, True), (0.81, False)):
        q[DQ_RX_LOW[3]] = np.full_like(t, level * VDD)
        _, unresolved = lanefig.sample_words(t, q, clock, VDD)
        assert unresolved[:, DQ_RX_LOW[3]].all() == expect


def test_a_bubble_is_unreadable():
    words = words_for([0] * 8)
    words[0, DQ_RX_HIGH[5]] = 1                          # symbol 5: low bit 0, high bit 1
    got, bad = lanefig.decode_words(words, np.zeros_like(words, dtype=bool))
    assert list(np.nonzero(bad)[0]) == [5]


def test_sampling_refuses_a_record_without_a_clock():
    t = np.linspace(0, 2e-9, 2001)
    with pytest.raises(SpiceError):
        lanefig.sample_words(t, [np.zeros_like(t)] * 16, np.zeros_like(t), VDD)
    with pytest.raises(ValueError):
        lanefig.sample_words(t, [np.zeros_like(t)] * 15, np.zeros_like(t), VDD)


# ---------------------------------------------------------------- counting errors

def _sent(n_pairs=40):
    bits = prbs.prbs7(3 * n_pairs)
    return bits, pam3.encode(bits)


def test_a_clean_record_has_no_errors_at_its_latency():
    bits, symbols = _sent()
    received = np.concatenate([[0, 1, 2, 0, 1], symbols])          # 5 symbols late
    bad = np.zeros(len(received), dtype=bool)
    c = lanefig.count_errors(symbols, bits, received, bad, 10, 60, 5)
    assert (c.bit_errors, c.symbol_errors, c.bits_checked) == (0, 0, 90)
    c = lanefig.count_errors(symbols, bits, received, bad, 10, 60, 4)   # a wrong latency counts
    assert c.bit_errors > 0 and c.symbol_errors > 0


def test_one_neighbour_level_slip_is_one_bit_and_one_symbol():
    bits, symbols = _sent()
    received = symbols.copy()
    k = 20
    received[k] = 1 if symbols[k] != 1 else 0           # one level off
    c = lanefig.count_errors(symbols, bits, received, np.zeros(len(received), bool), 10, 60, 0)
    assert (c.bit_errors, c.symbol_errors) == (1, 1)


def test_an_unreadable_symbol_costs_its_pair_three_bits():
    bits, symbols = _sent()
    bad = np.zeros(len(symbols), dtype=bool)
    bad[21] = True                                       # the right value, but unreadable
    c = lanefig.count_errors(symbols, bits, symbols, bad, 10, 60, 0)
    assert (c.bit_errors, c.symbol_errors) == (3, 1)


def test_the_unused_pair_costs_three_bits():
    bits, symbols = _sent()
    k = next(i for i in range(10, 70, 2) if symbols[i] == 1)       # a pair (1, x) with x != 1
    received = symbols.copy()
    received[k + 1] = 1                                  # (1, 1): decodes to 000, counted as 3
    c = lanefig.count_errors(symbols, bits, received, np.zeros(len(received), bool), 10, 60, 0)
    assert (c.bit_errors, c.symbol_errors) == (3, 1)


def test_counting_refuses_odd_windows_and_short_records():
    bits, symbols = _sent()
    bad = np.zeros(len(symbols), dtype=bool)
    with pytest.raises(ValueError):
        lanefig.count_errors(symbols, bits, symbols, bad, 11, 60, 0)
    with pytest.raises(SpiceError):
        lanefig.count_errors(symbols, bits, symbols[:50], bad[:50], 10, 60, 0)
    with pytest.raises(ValueError):
        lanefig.count_errors(symbols, bits[::-1], symbols, bad, 10, 60, 0)


# ---------------------------------------------------------------- supplies, window, energy

def deck_sources():
    """The voltage sources of benches/lane.sp outside any .subckt: {name: (plus, minus, value)}."""
    text = (ROOT / "benches" / "lane.sp").read_text()
    out, depth = {}, 0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            depth += 1
        elif key == ".ends":
            depth -= 1
        elif depth == 0 and key[0] == "v":
            out[key] = (words[1].lower(), words[2].lower(), " ".join(words[3:]))
    return out


def test_the_supply_list_is_the_decks_supplies():
    sources = deck_sources()
    assert sources, "no voltage source parsed from the deck"
    supplies = dict(lanefig.SUPPLIES)
    # the energy split's 0 V sense sources (vs_PART) are no supplies: each is 0 V and is a part's
    senses = {name for name in sources if name.startswith("vs_")}
    assert senses and all(sources[name][2] == "0" for name in senses)
    assert {f"i({name})" for name in senses} <= set(lanefig.sense_names())
    assert set(sources) - senses == set(supplies) | set(lanefig.BENCH_CLOCKS)
    assert not set(supplies) & set(lanefig.BENCH_CLOCKS)
    for name, rail in supplies.items():
        plus, minus, value = sources[name]
        assert minus == "0"
        assert re.search(r"\{(vddq?)\}", value).group(1) == rail, name
    for name in lanefig.BENCH_CLOCKS:
        assert sources[name][2].lower().startswith("pulse"), name


def deck_supplies():
    """The deck's supply sources (its voltage sources that are not pulse clocks) and their rails."""
    return {name: re.search(r"\{(vddq?)\}", value).group(1)
            for name, (_, _, value) in deck_sources().items()
            if not value.lower().startswith("pulse") and not name.startswith("vs_")}


def synthetic_supplies(t, t0, t1):
    """Each supply of the deck draws its own current: supply k draws (k + 1) mA, plus a ramp of
    k mA across [t0, t1] (so a window of another length has another mean)."""
    data = {"time": t}
    for k, name in enumerate(sorted(deck_supplies())):
        data[f"i({name})"] = -1e-3 * ((k + 1) + k * (t - t0) / (t1 - t0))
    return data


def test_energy_sums_every_supply_of_the_deck():
    t = np.linspace(0, 6e-9, 6001)
    t0, t1 = 1e-9, 5e-9
    data = synthetic_supplies(t, t0, t1)
    rails = {"vdd": 0.7, "vddq": 0.5}
    supplies = deck_supplies()
    assert len(supplies) == 7
    expect = 0.0
    for k, name in enumerate(sorted(supplies)):
        expect += rails[supplies[name]] * 1e-3 * ((k + 1) + k / 2) * (t1 - t0)   # mean current over the window
    assert lanefig.supply_energy(data, 0.7, 0.5, t0, t1) == pytest.approx(expect, rel=1e-6)
    short = dict(data)
    del short["i(vddsr)"]
    with pytest.raises(SpiceError):
        lanefig.supply_energy(short, 0.7, 0.5, t0, t1)


def test_the_checked_window_spans_the_checked_symbols():
    t0, t1, bits = lanefig.checked_window(2e-9, 64)
    assert (t0, t1, bits) == (2e-9, pytest.approx(2e-9 + 4e-9), 96)
    t = np.linspace(0, 8e-9, 8001)
    data = synthetic_supplies(t, t0, t1)
    full = lanefig.supply_energy(data, 0.7, 0.5, t0, t1)
    half = lanefig.supply_energy(data, 0.7, 0.5, t0, (t0 + t1) / 2)
    # the ramps make a half window's energy other than half the full one
    assert half != pytest.approx(full / 2, rel=1e-3)
    with pytest.raises(ValueError):
        lanefig.checked_window(2e-9, 63)


def test_energy_per_bit_at_24_gbps():
    # 1 mW for 4 ns over 96 bits: 4 pJ / 96 = 0.04167 pJ
    assert lanefig.energy_pj_per_bit(4e-12, 4e-9, 96) == pytest.approx(1e-3 / 24e9 * 1e12, rel=1e-9)
    assert lanefig.energy_pj_per_bit(4e-12, 4e-9, 96) == pytest.approx(0.0416667, rel=1e-5)
    with pytest.raises(ValueError):
        lanefig.energy_pj_per_bit(4e-12, 4e-9, 48)       # a window whose bits are not 24 Gb/s
    with pytest.raises(ValueError):
        lanefig.energy_pj_per_bit(4e-12, 0.0, 0)


# ---------------------------------------------------------------- segments

def test_segments_join_end_to_end_with_their_own_warm_up():
    segs = lanefig.plan_segments(3, 8, 4, 5)
    assert [s.offset_words for s in segs] == [0, 8, 16]
    assert [s.first_global_symbol for s in segs] == [32, 96, 160]
    for a, b in zip(segs, segs[1:]):
        assert a.first_global_symbol + 8 * a.checked_words == b.first_global_symbol
    assert all(s.words == 17 for s in segs)
    with pytest.raises(ValueError):
        lanefig.plan_segments(0, 8, 4, 5)


def test_the_bench_checks_enough_bits_each_with_its_history():
    sys.path.insert(0, str(ROOT / "benches"))
    import lane as bench
    assert bench.SEGMENTS * bench.SEGMENT_WORDS * 12 >= 264
    segs = lanefig.plan_segments(bench.SEGMENTS, bench.SEGMENT_WORDS, bench.WARM_WORDS, bench.TAIL_WORDS)
    stream = bench.Stream(bench.SEGMENTS * bench.SEGMENT_WORDS + bench.WARM_WORDS + bench.TAIL_WORDS)
    for seg in segs:
        bits, symbols, neighbours = stream.part(seg.offset_words, seg.words)
        g = seg.first_global_symbol - 8 * bench.WARM_WORDS        # its warm-up is the stream before it
        assert list(symbols) == list(stream.symbols[g:g + len(symbols)])
        assert list(bits) == list(stream.bits[g * 3 // 2:g * 3 // 2 + len(bits)])
        assert list(neighbours[0]) == list(stream.neighbours[0][g:g + len(symbols)])


def test_stitch_joins_pieces_and_refuses_overlap():
    t = np.linspace(0, 1e-9, 101)
    v = np.sin(t * 1e10)
    tj, vj = lanefig.stitch([(t, v, 0.2e-9, 0.5e-9, 0.0), (t, v, 0.2e-9, 0.5e-9, 0.3e-9)])
    assert np.all(np.diff(tj) > 0)
    assert tj[0] == pytest.approx(0.2e-9) and tj[-1] == pytest.approx(0.79e-9)
    with pytest.raises(SpiceError):
        lanefig.stitch([(t, v, 0.2e-9, 0.5e-9, 0.0), (t, v, 0.2e-9, 0.5e-9, 0.2e-9)])
    with pytest.raises(SpiceError):
        lanefig.stitch([(t, v, 2e-9, 3e-9, 0.0)])


def test_settling_sees_a_node_still_moving():
    t = np.linspace(0, 10e-9, 10001)
    settled = 0.1 + 0.03 * np.sin(2 * np.pi * t / 125e-12)           # settled, with 30 mV at 8 GHz
    assert lanefig.settling(t, settled, 4e-9, 8e-9) < 0.1e-3
    moving = 0.1 * (1 - np.exp(-t / 1.4e-9))                         # from 0, tau 1.4 ns
    drift = lanefig.settling(t, moving, 3e-9, 8e-9)
    assert 5e-3 < drift < 20e-3                                      # about 8 mV at 3 ns
    with pytest.raises(SpiceError):
        lanefig.settling(t, moving, 8e-9, 12e-9)


def test_every_deserializer_output_of_the_deck_is_loaded():
    text = (ROOT / "benches" / "lane.sp").read_text().lower()
    caps = {line.split()[1] for line in text.splitlines()
            if line.strip() and line.split()[0].startswith("c") and len(line.split()) >= 4 and line.split()[2] == "0"}
    assert {f"qb{j}" for j in range(16)} <= caps
    assert ".include start.spice" in text                    # the slow nodes' start values
