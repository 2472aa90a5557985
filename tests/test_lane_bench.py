"""Tests of the lane bench's own figure assembly (benches/lane.py, lane_figures) on short
synthetic records, one for each of the bench's own segments: the words sampled on the clock and
decoded with the table that the bench passes, the errors summed over the segments, the eye, and
the energy with the supplies, rails and window that the bench passes to icdqlink.lanefig. Each
record is built from the answer it must give, so that a slip at the bench's call is seen: a
strobe supply dropped from the energy, the window halved, the rails exchanged, the words sampled
on the strobe path's ck2 instead of the receiver's ck2i, the receiver's tables exchanged; and
the deck's stop, short of the last word sent and after the last checked word's sampling."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from icdqlink import lanefig, pam3
from icdqlink.lane import UI, WORD
from icdqlink.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lane as bench  # noqa: E402

VDD, VDDQ = 0.7, 0.5
STEP = 1e-12
# symbol 0 of every segment centred on slice B's pad here (the bench looks for it 0.2 to 1.0 ns
# after the transmitter's latency: 1.205 to 2.005 ns)
T_SYMBOL0 = 1.6e-9
LEVELS = (0.0, 0.080, 0.200)          # slicer-input levels: lower eye 80 mV, upper eye 120 mV
EDGE = 10e-12
LATENCY = 12                          # received symbol n + 12 answers sent symbol n
T_CK2I = 0.3e-9                       # the receiver's word clock ck2i rises here and every WORD
Q_DELAY, Q_EDGE = 30e-12, 15e-12      # the outputs change 30 ps after each rise of ck2i
# the strobe path's ck2 rises so that ck2 + WORD/2 falls in the middle of the outputs' change:
# sampled on it, every output that changes is unresolved
T_CK2 = T_CK2I + Q_DELAY + Q_EDGE / 2 - WORD / 2
# each supply's current, mA at t = 1 ns and growing as t (so that a window of another length
# or place has another mean); the three of the strobe path draw more than half of the power,
# and the vdd sources far more than the vddq ones (so that exchanged rails are seen)
CURRENT_MA = {"vdda": 1.0, "vddqa": 0.5, "vddb": 2.0, "vddqb": 0.25, "vddst": 3.0, "vddqst": 0.25, "vddsr": 2.5}
# the energy split: each part's share of its source's current, unequal within each source (so that
# a part moved to another group or counted twice is seen), the shares of one source adding to 1
_SOURCE_PARTS = {}
for _part in lanefig.PARTS:
    _SOURCE_PARTS.setdefault(_part.source, []).append(_part.name)
PART_SHARES = {name: (k + 1) / (len(names) * (len(names) + 1) / 2)
               for names in _SOURCE_PARTS.values() for k, name in enumerate(names)}
# the pad parts' constant currents (mA; v(pad_a) is 0 in these records, v(pad_b) the eye's wave x 1.5)
PAD_MA = {"a_driver_pad": -3.0, "a_termination": 0.01, "a_equaliser": 0.02, "b_termination": 2.0,
          "b_equaliser": 0.1}


def deck_supply_rails():
    """The rail of each supply source of benches/lane.sp, read from the deck itself."""
    out = {}
    for line in (ROOT / "benches" / "lane.sp").read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("v") and words[2] == "0":
            rail = re.search(r"\{(vddq?)\}", " ".join(words[3:]))
            if rail and not words[3].lower().startswith("pulse"):
                out[words[0].lower()] = rail.group(1)
    return out


def ramp(t, knots):
    """A waveform through (time, value) knots, held flat before the first and after the last."""
    kt, kv = zip(*knots)
    return np.interp(t, kt, kv)


def pam3_wave(t, symbols):
    """Symbol n centred at T_SYMBOL0 + n UI, linear edges of EDGE between symbols."""
    volts = np.asarray(LEVELS)[np.asarray(symbols)]
    knots = [(0.0, volts[0])]
    for n in range(1, len(symbols)):
        tc = T_SYMBOL0 + (n - 0.5) * UI
        knots += [(tc - EDGE / 2, volts[n - 1]), (tc + EDGE / 2, volts[n])]
    return ramp(t, knots)


def clock(t, t_first):
    return np.where((t >= t_first) & ((t - t_first) % WORD < WORD / 2), VDD, 0.0)


def outputs(t, received):
    """q0..q15 for a received symbol stream: word w (symbols 8w .. 8w + 7, read with the
    receiver's table as typed in from spice/dq_rx.sp) loads one Q_DELAY after the w-th rise of
    ck2i."""
    low = (7, 3, 6, 2, 5, 1, 4, 0)
    high = (15, 11, 14, 10, 13, 9, 12, 8)
    words = len(received) // 8
    q = []
    for j in range(16):
        knots = [(0.0, 0.0)]
        for w in range(words):
            k = low.index(j) if j in low else high.index(j)
            s = received[8 * w + k]
            bit = int(s >= 1) if j in low else int(s == 2)
            tc = T_CK2I + w * WORD + Q_DELAY
            knots += [(tc, knots[-1][1]), (tc + Q_EDGE, VDD * bit)]
        q.append(ramp(t, knots))
    return q


def records(flip=None, n_segments=bench.SEGMENTS, words=bench.SEGMENT_WORDS):
    """One synthetic record for each of the bench's segments (the sign-off's one, or a design
    run's n_segments of `words` checked words), with every wave that it reads.
    flip = (segment, sent symbol index): that checked symbol arrives one level off."""
    segments, stream = bench.plan(segment_words=words, n_segments=n_segments)
    out = []
    for seg in segments:
        _, symbols, _ = stream.part(seg.offset_words, seg.words)
        t = np.arange(0.0, bench.T_CLOCK + seg.words * WORD, STEP)
        received = np.concatenate([np.zeros(LATENCY, dtype=int), symbols])
        if flip and flip[0] == seg.index:
            n = flip[1] + LATENCY
            received[n] = 1 if received[n] != 1 else 0
        # the slicer input (the receive equaliser's output) carries the eye; the pad a wave 1.5
        # times as large, so that an eye measured on the pad shows
        data = {"time": t, lanefig.EYE_NODE: pam3_wave(t, symbols), "v(pad_b)": 1.5 * pam3_wave(t, symbols),
                "v(pad_a)": np.zeros_like(t),
                bench.CLOCK_WAVE: clock(t, T_CK2I), "v(rck2)": clock(t, T_CK2), "v(rck8)": np.zeros_like(t),
                "v(xb.cke_b)": np.zeros_like(t), "v(xsr.xrx.ap)": np.full_like(t, VDD / 2),
                "v(xsr.xrx.an)": np.full_like(t, VDD / 2)}
        for s in range(4):
            data[f"v(xb.vr{s})"] = np.full_like(t, 0.06 + 0.04 * s)
        for name, q in zip(lanefig.Q_NAMES, outputs(t, received)):
            data[name] = q
        for name, ma in CURRENT_MA.items():
            data[f"i({name})"] = -1e-3 * ma * t / 1e-9       # ngspice's sign: a source that delivers
        # each source's current shared among its parts (PART_SHARES), each sense current flowing
        # from the supply into its part, so that the parts add up to their source
        for part in lanefig.PARTS:
            if part.sensed:
                data[f"i(vs_{part.name})"] = 1e-3 * CURRENT_MA[part.source] * PART_SHARES[part.name] * t / 1e-9
        for part in lanefig.PAD_PARTS:
            data[f"i(vs_{part.name})"] = np.full_like(t, 1e-3 * PAD_MA[part.name])
        out.append(data)
    return segments, stream, out


def expected_energy_pj():
    """Every supply of the deck at its own rail, its mean current over each segment's checked
    window (the checked symbols' UIs at the pad), over 24 Gb/s."""
    rails = {"vdd": VDD, "vddq": VDDQ}
    supplies = deck_supply_rails()
    assert set(supplies) == set(CURRENT_MA)
    first, count = 8 * bench.WARM_WORDS, 8 * bench.SEGMENT_WORDS
    t0 = T_SYMBOL0 + (first - 0.5) * UI
    t1 = t0 + count * UI
    mean_t = (t0 + t1) / 2 / 1e-9                            # the current's mean factor over the window
    power = sum(rails[supplies[name]] * 1e-3 * ma * mean_t for name, ma in CURRENT_MA.items())
    return 1e12 * power / 24e9


def test_the_bench_reads_the_waves_its_deck_writes():
    text = (ROOT / "benches" / "lane.sp").read_text()
    wrdata = re.search(r"^wrdata lane_waves.txt(.*?)^\.endc", text, re.M | re.S).group(1)
    written = set(re.findall(r"[vi]\([\w.]+\)", wrdata))
    assert set(bench.WAVES) <= written
    assert bench.CLOCK_WAVE == "v(xb.ck2i)"
    assert re.search(r"^xb pad_b .* dq_rx$", text.replace("\n+", " "), re.M)       # xb is the receiving slice
    rx = (ROOT / "spice" / "dq_rx.sp").read_text()
    assert re.search(r"^xds0 d0 ckd ck4 ck2i ", rx, re.M)                            # its word flip-flops load on ck2i


def test_a_clean_record_decodes_every_checked_bit():
    segments, stream, recs = records()
    figures, _ = bench.lane_figures(recs, segments, stream, VDD, VDDQ)
    assert figures["bits_checked"] == bench.SEGMENTS * bench.SEGMENT_WORDS * 12 == 264
    assert (figures["bit_errors"], figures["symbol_errors"]) == (0, 0)
    assert figures["latency_symbols"] == LATENCY


def test_one_symbol_a_level_off_is_one_bit_and_one_symbol():
    segments, stream, _ = records()
    _, symbols, _ = stream.part(segments[0].offset_words, segments[0].words)
    first = 8 * bench.WARM_WORDS
    # a checked symbol whose pair partner is not 1, so that the slip is one bit of the code
    n = next(k for k in range(first + 100, first + 170) if symbols[k ^ 1] != 1 and symbols[k] != 1)
    _, _, recs = records(flip=(0, n))
    figures, _ = bench.lane_figures(recs, segments, stream, VDD, VDDQ)
    assert (figures["bit_errors"], figures["symbol_errors"]) == (1, 1)


def test_a_design_run_in_two_segments_checks_the_same_bits_and_finds_a_slip_in_the_second():
    # --segments 2 --segment-words 11: the same 264 checked bits as the sign-off's one segment
    segments, stream, recs = records(n_segments=2, words=11)
    figures, (_, _, _, checked, g0, _) = bench.lane_figures(recs, segments, stream, VDD, VDDQ, segment_words=11)
    one, one_stream, one_recs = records()
    plain, (_, _, _, one_checked, one_g0, _) = bench.lane_figures(one_recs, one, one_stream, VDD, VDDQ)
    assert figures["bits_checked"] == plain["bits_checked"] == 264 and (g0, list(checked)) == (one_g0, list(one_checked))
    assert (figures["bit_errors"], figures["symbol_errors"]) == (0, 0)
    _, symbols, _ = stream.part(segments[1].offset_words, segments[1].words)
    first = 8 * bench.WARM_WORDS
    n = next(k for k in range(first + 10, first + 80) if symbols[k ^ 1] != 1 and symbols[k] != 1)
    _, _, recs = records(flip=(1, n), n_segments=2, words=11)
    figures, _ = bench.lane_figures(recs, segments, stream, VDD, VDDQ, segment_words=11)
    assert (figures["bit_errors"], figures["symbol_errors"]) == (1, 1)


def test_words_sampled_on_the_strobe_paths_ck2_would_not_decode():
    # the record is built so that only ck2i's phase reads the outputs settled: a bench that
    # sampled on v(rck2) would count errors here
    segments, stream, recs = records()
    for data in recs:
        data[bench.CLOCK_WAVE] = data["v(rck2)"]
    figures, _ = bench.lane_figures(recs, segments, stream, VDD, VDDQ)
    assert figures["symbol_errors"] > 50


def test_exchanged_receiver_tables_would_not_decode(monkeypatch):
    segments, stream, recs = records()
    monkeypatch.setattr(lanefig, "LOW_Q", lanefig.HIGH_Q)
    monkeypatch.setattr(lanefig, "HIGH_Q", (7, 3, 6, 2, 5, 1, 4, 0))
    original = lanefig.decode_words
    monkeypatch.setattr(lanefig, "decode_words", lambda b, u: original(b, u, lanefig.LOW_Q, lanefig.HIGH_Q))
    figures, _ = bench.lane_figures(recs, segments, stream, VDD, VDDQ)
    assert figures["symbol_errors"] > 20


def test_the_energy_counts_every_supply_at_its_rail_over_the_checked_window():
    segments, stream, recs = records()
    figures, _ = bench.lane_figures(recs, segments, stream, VDD, VDDQ)
    expect = expected_energy_pj()
    assert figures["energy_pj_per_bit"] == pytest.approx(expect, rel=2e-3)
    # what the slips would give, each far outside that tolerance
    rails = {"vdd": VDD, "vddq": VDDQ}
    supplies = deck_supply_rails()
    strobe = sum(rails[supplies[n]] * CURRENT_MA[n] for n in ("vddst", "vddqst", "vddsr"))
    every = sum(rails[supplies[n]] * CURRENT_MA[n] for n in CURRENT_MA)
    assert strobe / every > 0.3                              # dropping the strobe's supplies: 30 % less
    first, count = 8 * bench.WARM_WORDS, 8 * bench.SEGMENT_WORDS
    t0 = T_SYMBOL0 + (first - 0.5) * UI
    half = (t0 + count * UI / 4) / (t0 + count * UI / 2)
    assert half < 0.8                                        # the window halved: 20 % less or more


def test_the_energy_sees_a_supply_dropped_the_window_halved_or_the_rails_exchanged(monkeypatch):
    segments, stream, recs = records()
    expect = expected_energy_pj()
    # the rails exchanged at the bench's call
    figures, _ = bench.lane_figures(recs, segments, stream, VDDQ, VDD)
    assert figures["energy_pj_per_bit"] < 0.9 * expect
    # the strobe's supplies dropped from the list the bench passes to energy_pj_per_bit: the
    # split's parts, which still hold the strobe path, no longer add up to it, and the bench fails
    monkeypatch.setattr(lanefig, "SUPPLIES", tuple(s for s in lanefig.SUPPLIES if s[0] not in ("vddst", "vddqst", "vddsr")))
    original = lanefig.supply_energy
    monkeypatch.setattr(lanefig, "supply_energy", lambda d, a, b, t0, t1: original(d, a, b, t0, t1, lanefig.SUPPLIES))
    with pytest.raises(SpiceError, match="parts add up"):
        bench.lane_figures(recs, segments, stream, VDD, VDDQ)
    monkeypatch.undo()
    # the window halved
    original_window = lanefig.checked_window
    monkeypatch.setattr(lanefig, "checked_window", lambda start, count: original_window(start, count // 2))
    figures, _ = bench.lane_figures(recs, segments, stream, VDD, VDDQ)
    assert figures["energy_pj_per_bit"] < 0.85 * expect


def test_the_split_counts_each_part_at_its_rail_over_the_checked_window():
    segments, stream, recs = records()
    figures, _ = bench.lane_figures(recs, segments, stream, VDD, VDDQ)
    rails = {"vdd": VDD, "vddq": VDDQ}
    first, count = 8 * bench.WARM_WORDS, 8 * bench.SEGMENT_WORDS
    t0 = T_SYMBOL0 + (first - 0.5) * UI
    mean_t = (t0 + count * UI / 2) / 1e-9                    # the currents' mean factor over the window
    groups = {}
    for part in lanefig.PARTS:
        want = 1e12 * rails[part.rail] * 1e-3 * CURRENT_MA[part.source] * PART_SHARES[part.name] * mean_t / 24e9
        assert figures[f"energy_part_{part.name}_pj_per_bit"] == pytest.approx(want, rel=2e-3), part.name
        key = f"energy_{part.group}_{part.rail}_pj_per_bit"
        groups[key] = groups.get(key, 0.0) + want
    for key, want in groups.items():
        assert figures[key] == pytest.approx(want, rel=2e-3), key
    assert sum(figures[key] for key in groups) == pytest.approx(figures["energy_pj_per_bit"], rel=1e-9)
    assert figures["energy_vdd_pj_per_bit"] + figures["energy_vddq_pj_per_bit"] == \
        pytest.approx(figures["energy_pj_per_bit"], rel=1e-9)
    assert abs(figures["energy_split_remainder_pj_per_bit"]) < 1e-9 * figures["energy_pj_per_bit"]
    # the termination: v(pad_b) (1.5 x the slicer-input wave) times its current, over the window;
    # slice A's pad is at 0 V in these records, so its pad parts dissipate nothing
    t = recs[0]["time"]
    inside = (t >= t0) & (t <= t0 + count * UI)
    v_pad = float(np.mean(recs[0]["v(pad_b)"][inside]))
    want = 1e12 * v_pad * 1e-3 * PAD_MA["b_termination"] / 24e9
    assert figures["energy_termination_pj_per_bit"] == pytest.approx(want, rel=5e-3)
    assert figures["energy_driver_pad_pj_per_bit"] == pytest.approx(0.0, abs=1e-12)


def test_the_split_fails_on_a_missing_sense_current_or_a_part_left_out(monkeypatch):
    segments, stream, recs = records()
    del recs[0]["i(vs_b_deser)"]
    with pytest.raises(SpiceError, match="vs_b_deser"):
        bench.lane_figures(recs, segments, stream, VDD, VDDQ)
    segments, stream, recs = records()
    monkeypatch.setattr(lanefig, "PARTS", tuple(p for p in lanefig.PARTS if p.name != "st_delay"))
    original_e, original_f = lanefig.split_energy, lanefig.split_figures
    monkeypatch.setattr(lanefig, "split_energy", lambda d, a, b, t0, t1: original_e(d, a, b, t0, t1, lanefig.PARTS))
    monkeypatch.setattr(lanefig, "split_figures", lambda *args: original_f(*args, parts=lanefig.PARTS))
    with pytest.raises(SpiceError, match="parts add up"):
        bench.lane_figures(recs, segments, stream, VDD, VDDQ)


def test_the_eye_is_the_smaller_of_the_two_at_the_slicer_input():
    segments, stream, recs = records()
    figures, (t, v, start, checked, _, _) = bench.lane_figures(recs, segments, stream, VDD, VDDQ)
    assert figures["eye_lower_height_mv"] == pytest.approx(80, abs=1)
    assert figures["eye_upper_height_mv"] == pytest.approx(120, abs=1)
    assert figures["eye_height_mv"] == pytest.approx(80, abs=1)
    assert 45 < figures["eye_width_ps"] < 62.5
    assert len(checked) == bench.SEGMENTS * 8 * bench.SEGMENT_WORDS
    # the first checked symbol's UI starts half a UI before its centre
    assert start == pytest.approx(T_SYMBOL0 + (8 * bench.WARM_WORDS - 0.5) * UI, abs=3e-12)
    assert figures["ref_settle_mv"] == pytest.approx(0, abs=1e-6)


def test_a_record_short_of_a_supply_or_a_segment_fails():
    segments, stream, recs = records()
    del recs[-1]["i(vddsr)"]
    with pytest.raises(SpiceError):
        bench.lane_figures(recs, segments, stream, VDD, VDDQ)
    segments, stream, recs = records()
    with pytest.raises(SpiceError):
        bench.lane_figures(recs[:-1], segments, stream, VDD, VDDQ)
    segments, stream, recs = records(n_segments=2, words=11)
    with pytest.raises(SpiceError):
        bench.lane_figures(recs[:1], segments, stream, VDD, VDDQ, segment_words=11)


def test_the_transient_stops_short_of_the_last_word_sent_and_after_the_last_checked_word(tmp_path):
    from types import SimpleNamespace
    ctx = SimpleNamespace(vdd=VDD, vddq=VDDQ, max_step=bench.MAX_STEP,
                          shared={"header.spice": "", "cells.spice": "", "levels.spice": ""})
    codes = bench.Codes({"zq_a": 13, "zq_b": 12, "zq_c": 12, "zq_d": 11}, [14, 14, 30, 31], 26, 1, "test",
                        dac=[k * 0.25 / 63 for k in range(64)])
    segments, stream = bench.plan()
    seg = segments[0]
    _, symbols, neighbours = stream.part(seg.offset_words, seg.words)
    bench.write_deck(ctx, tmp_path, codes, symbols, neighbours, seg.words, 0.0)
    m = re.search(r"tstop=([0-9.e+-]+)", (tmp_path / "codes.spice").read_text())
    tstop = float(m.group(1))
    assert tstop == pytest.approx(bench.T_CLOCK + seg.words * WORD - bench.STOP_EARLY, abs=1e-15)
    assert tstop == pytest.approx(14.4e-9, abs=1e-15)              # 29 words from 0.1 ns, less 0.2 ns
    # the latest sampling of the word holding the last checked symbol in the sign-off's lanes
    # (tt, 0.15 fF: 14.267 ns; the bench prints tail_slack_ps) with at least 100 ps to spare
    assert tstop - 14.267e-9 >= 100e-12
