"""Tests of the lane's own measurement pieces (icdqlink.lane): known answers, both orders where a
best or worst is picked, and inputs that must fail."""
import re
from types import SimpleNamespace

import numpy as np
import pytest

from icdqlink import lane, pam3
from icdqlink.lane import UI
from icdqlink.spice import SpiceError


def test_pwl_ramps_centred_on_each_change():
    text = lane.pwl([0.0, 1e-9, 2e-9], [0.0, 0.7, 0.7], 10e-12)
    values = [float(x) for x in text.split()]
    times, levels = values[0::2], values[1::2]
    assert times == pytest.approx([0.0, 0.995e-9, 1.005e-9])
    assert levels == pytest.approx([0.0, 0.0, 0.7])     # no point where the value holds


def test_word_streams_put_each_symbol_on_its_input():
    symbols = np.array([0, 1, 2, 2, 1, 0, 0, 2] * 2)
    h, l = lane.word_streams(symbols, list(range(8)))
    assert h.shape == (2, 8)
    assert list(h[0]) == [0, 1, 1, 1, 1, 0, 0, 1]
    assert list(l[0]) == [0, 0, 1, 1, 0, 0, 0, 1]
    reverse = list(range(7, -1, -1))                    # input d<k> carries symbol 7 - k
    h2, _ = lane.word_streams(symbols, reverse)
    assert list(h2[0]) == [1, 0, 0, 1, 1, 1, 1, 0]
    with pytest.raises(ValueError):
        lane.word_streams(symbols[:7], list(range(8)))


def test_crossings_rising_and_falling_of_a_known_ramp():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert lane.crossings(t, v, 0.25, rising=True) == pytest.approx([0.25])
    assert lane.crossings(t, v, 0.25, rising=False) == pytest.approx([2.75])


def test_sample_refuses_times_outside_the_record():
    t = np.linspace(0, 1e-9, 11)
    assert lane.sample(t, t * 2, [0.5e-9]) == pytest.approx([1e-9])
    with pytest.raises(SpiceError):
        lane.sample(t, t, [1.5e-9])


def test_align_symbols_finds_a_known_latency_either_sign():
    rng = np.random.default_rng(1)
    sent = rng.integers(0, 3, 200)
    received = np.concatenate([rng.integers(0, 3, 7), sent])          # 7 symbols late
    assert lane.align_symbols(sent, received, 20, start=20, count=100) == (7, 0)
    early = sent[5:]                                                  # 5 symbols early
    assert lane.align_symbols(sent, early, 20, start=20, count=100) == (-5, 0)
    received = received.copy()
    received[7 + 30] = (received[7 + 30] + 1) % 3                      # one symbol wrong
    assert lane.align_symbols(sent, received, 20, start=20, count=100) == (7, 1)
    with pytest.raises(SpiceError):
        lane.align_symbols(sent, sent[:10], 2, start=20, count=100)


def test_find_symbol_timing_on_a_known_delay():
    rng = np.random.default_rng(2)
    symbols = rng.integers(0, 3, 60)
    t0_true = 0.4e-9                                    # symbol n centred at t0 + n UI
    t = np.arange(0, 5e-9, 0.5e-12)
    index = np.floor((t - (t0_true - UI / 2)) / UI).astype(int)
    v = np.where((index >= 0) & (index < 60), symbols[np.clip(index, 0, 59)], 0) * 0.1
    t0 = lane.find_symbol_timing(t, v, symbols, 0.2e-9, 0.6e-9, start=10, count=40)
    assert abs(t0 - t0_true) < UI / 2


def test_reference_codes_midway_and_refuse_disordered_levels():
    dac = np.arange(64) * 0.5 / 128                     # 3.9 mV a step
    low, high = lane.reference_codes((0.010, 0.110, 0.210), dac)
    assert (low, high) == (15, 41)                       # 60 mV -> 15.36, 160 mV -> 40.96
    with pytest.raises(SpiceError):
        lane.reference_codes((0.110, 0.010, 0.210), dac)


def test_delay_code_moves_the_sample_onto_the_centre():
    codes = [0, 32, 63]
    delays = [100e-12, 140e-12, 180e-12]                # 1.25 ps a code
    # sampling 10 ps before the centre at code 32: 8 codes later
    assert lane.delay_code(32, 500e-12, 510e-12, codes, delays) == 40
    # 10 ps after the centre: 10 ps earlier, i.e. 52.5 ps later modulo the UI; the nearer to
    # the middle of the range is -10 ps (code 24)
    assert lane.delay_code(32, 510e-12, 500e-12, codes, delays) == 24
    with pytest.raises(SpiceError):
        lane.delay_code(32, 500e-12, 510e-12, codes, [100e-12, 90e-12, 180e-12])


def _pam3_wave(symbols, t0, edge=20e-12, step=0.5e-12, levels=(0.0, 0.1, 0.2)):
    """symbol n held for one UI centred at t0 + n UI, with linear ramps of `edge` between symbols."""
    volts = np.asarray(levels)[np.asarray(symbols)]
    changes = t0 - UI / 2 + np.arange(1, len(symbols)) * UI
    knots_t = [0.0]
    knots_v = [volts[0]]
    for tc, a, b in zip(changes, volts[:-1], volts[1:]):
        knots_t += [tc - edge / 2, tc + edge / 2]
        knots_v += [a, b]
    t = np.arange(0, t0 + len(symbols) * UI, step)
    return t, np.interp(t, knots_t, knots_v)


def test_symbol_eye_finds_a_known_start_and_opening():
    symbols = pam3.encode(np.random.default_rng(5).integers(0, 2, 150))   # 100 symbols
    t0_true = 1.234e-9
    t, v = _pam3_wave(symbols, t0_true)
    first, count = 48, 40
    start, pam = lane.symbol_eye(t, v, symbols, first, count, 1.0e-9, 1.6e-9)
    # the start of symbol `first`'s UI, to within a few ps (a doubled offset would be 3 ns off)
    assert abs(start - (t0_true + first * UI - UI / 2)) < 5e-12
    # both eyes open 100 mV at their centres; flat tops of 42.5 ps
    assert pam.eye_height_mv == pytest.approx(100, abs=2)
    assert 40 < pam.eye_width_ps < 62.5


def test_symbol_eye_refuses_a_window_that_misses_the_timing():
    symbols = pam3.encode(np.random.default_rng(5).integers(0, 2, 150))
    t, v = _pam3_wave(symbols, 1.234e-9)
    with pytest.raises(SpiceError):
        lane.symbol_eye(t, v, symbols, 48, 40, 1.0e-9 + 48 * UI, 1.6e-9 + 48 * UI)   # 3 ns late


def test_symbol_eye_refuses_a_garbled_record():
    symbols = pam3.encode(np.random.default_rng(5).integers(0, 2, 150))
    t, v = _pam3_wave(symbols, 1.234e-9)
    with pytest.raises((SpiceError, ValueError)):
        lane.symbol_eye(t[:200], v[:200], symbols, 48, 40, 1.0e-9, 1.6e-9)


def _isi_wave(symbols, taps, pre, t0, step=1e-12):
    """A waveform whose samples at t0 + n UI are sum_j taps[pre + j] s_(n-j), held flat over
    each UI (so any sampling instant within +-UI/4 of the centre sees the same value)."""
    symbols = np.asarray(symbols, dtype=float)
    n = len(symbols)
    x = np.zeros(n)
    for j in range(-pre, len(taps) - pre):
        shifted = np.zeros(n)
        if j >= 0:
            shifted[j:] = symbols[:n - j]
        else:
            shifted[:n + j] = symbols[-j:]
        x += taps[pre + j] * shifted
    t = np.arange(0, t0 + n * UI, step)
    index = np.clip(np.floor((t - (t0 - UI / 2)) / UI).astype(int), 0, n - 1)
    return t, x[index]


def test_fit_taps_recovers_a_known_pulse_response():
    symbols = pam3.encode(np.random.default_rng(7).integers(0, 2, 180))     # 120 symbols
    taps = np.array([0.004, 0.080, 0.021, -0.006, 0.003, 0.0])              # h_-1 .. h_4
    t, v = _isi_wave(symbols, taps, 1, 1e-9)
    got = lane.fit_taps(t, v, symbols, 40, 60, 1e-9 + 40 * UI)
    assert got == pytest.approx(taps, abs=1e-6)
    with pytest.raises(SpiceError):
        lane.fit_taps(t, v, symbols, 2, 60, 1e-9 + 2 * UI)                  # no history before it


def test_pam3_eye_estimate_is_the_main_cursor_less_twice_the_rest():
    assert lane.pam3_eye_estimate([0.01, 0.1, -0.02, 0.005]) == pytest.approx(0.1 - 2 * 0.035)
    assert lane.pam3_eye_estimate([0.1, 0.01], pre=0) == pytest.approx(0.08)


def test_choose_ffe_takes_the_code_that_opens_the_eye_most():
    # the post-cursor h1 falls from 21 mV at code 0 to -14 mV at code 7 (5 mV a code), the main
    # cursor from 80 to 66 mV: h1 = 0 at code 4.2; the estimate is best at code 4
    at0 = [0.0, 0.080, 0.021, 0.0]
    at7 = [0.0, 0.066, -0.014, 0.0]
    code, opening = lane.choose_ffe((0, 7), [at0, at7])
    assert code == 4
    assert opening == pytest.approx(0.072 - 2 * 0.001, abs=1e-9)
    assert lane.choose_ffe((7, 0), [at7, at0]) == (code, pytest.approx(opening))   # either order
    with pytest.raises(SpiceError):
        lane.choose_ffe((3, 3), [at0, at7])


def _bench():
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import lane as bench
    return bench


def _codes(bench):
    return bench.Codes({"zq_a": 13, "zq_b": 12, "zq_c": 12, "zq_d": 11}, [19, 20, 36, 37], 26, 6, "model",
                       [k * 0.5 / 128 for k in range(64)], [3.8e-12, 4.1e-12, 4.6e-12, 4.9e-12],
                       [0.5e-3, -0.5e-3, 0.0, 1e-3])


def test_bench_codes_file_round_trip_and_refuses_a_missing_record(tmp_path):
    bench = _bench()
    codes = _codes(bench)
    path = tmp_path / "codes.txt"
    path.write_text(codes.text())
    back = bench.Codes.read(path)
    assert (back.zq, back.refs, back.delay, back.ffe) == (codes.zq, codes.refs, codes.delay, codes.ffe)
    assert back.dac == pytest.approx(codes.dac, rel=1e-6)
    assert back.instants == pytest.approx(codes.instants, rel=1e-6)
    assert back.offsets == pytest.approx(codes.offsets, rel=1e-6, abs=1e-12)
    # the slicers' own trims: the middle code unless given, and carried through the file
    assert codes.trims == [8, 8, 8, 8] and back.trims == [8, 8, 8, 8]
    codes.trims = [3, 8, 15, 0]
    path.write_text(codes.text())
    assert bench.Codes.read(path).trims == [3, 8, 15, 0]
    for drop in ("delay", "trim2"):
        path.write_text("".join(line + "\n" for line in codes.text().splitlines() if not line.startswith(drop)))
        with pytest.raises(SpiceError):
            bench.Codes.read(path)
    for gone in ("delay", "instant 2", "offset 0"):
        path.write_text("".join(line + "\n" for line in codes.text().splitlines() if not line.startswith(gone)))
        with pytest.raises(SpiceError):
            bench.Codes.read(path)
    path.write_text(codes.text() + "instant 1\n")
    with pytest.raises(SpiceError):
        bench.Codes.read(path)                       # a garbled line
    # the neighbours' shifts (the model's worst alignment): none unless given, carried through the
    # file and a delay step; an earlier run's file without them is the bench's own launch
    assert codes.neighbour_shifts == [0.0, 0.0]
    codes.neighbour_shifts = [-7.5e-12, 12.25e-12]
    path.write_text(codes.text())
    assert bench.Codes.read(path).neighbour_shifts == pytest.approx([-7.5e-12, 12.25e-12])
    assert codes.shifted(1).neighbour_shifts == codes.neighbour_shifts and codes.shifted(1).trims == codes.trims
    path.write_text("".join(l + "\n" for l in codes.text().splitlines() if not l.startswith("neighbour_shift")))
    assert bench.Codes.read(path).neighbour_shifts == [0.0, 0.0]
    path.write_text("".join(l + "\n" for l in codes.text().splitlines() if not l.startswith("neighbour_shift 1")))
    with pytest.raises(SpiceError):
        bench.Codes.read(path)                       # one neighbour's shift alone


def test_bench_delay_step_moves_only_the_delay_code():
    bench = _bench()
    codes = _codes(bench)
    moved = codes.shifted(-2)
    assert moved.delay == 24 and (moved.refs, moved.zq, moved.ffe) == (codes.refs, codes.zq, codes.ffe)
    assert moved.instants == codes.instants and moved.offsets == codes.offsets
    assert codes.shifted(+2).delay == 28
    with pytest.raises(SpiceError):
        codes.shifted(40)                             # past code 63


def test_bench_checked_symbols_are_the_models():
    """The model's eye for model_error_pct is on the lane's own checked symbols: the bench's plan
    and stream give symbols LANE_FIRST .. LANE_FIRST + LANE_COUNT - 1 of the model's pattern."""
    from model import pattern
    bench = _bench()
    segments = lanefig_plan = bench.lanefig.plan_segments(bench.SEGMENTS, bench.SEGMENT_WORDS, bench.WARM_WORDS,
                                                          bench.TAIL_WORDS)
    g0 = lanefig_plan[0].first_global_symbol
    count = bench.SEGMENTS * bench.SEGMENT_WORDS * 8
    assert (g0, count) == (pattern.LANE_FIRST, pattern.LANE_COUNT)
    stream = bench.Stream(bench.SEGMENTS * bench.SEGMENT_WORDS + bench.WARM_WORDS + bench.TAIL_WORDS)
    model = pattern.symbols(pattern.LANE_FIRST + pattern.LANE_COUNT, pattern.SEEDS[0])
    assert list(stream.symbols[g0:g0 + count]) == list(model[g0:g0 + count])
    for k, seed in enumerate(pattern.SEEDS[1:]):
        assert list(stream.neighbours[k][:g0 + count]) == list(pattern.symbols(g0 + count, seed))
    assert len(segments) == bench.SEGMENTS


def _model_result(shift_odd=0.0):
    """A model Result as model_comparison reads it, on a synthetic waveform: symbols 0..39 of
    levels 0/1/2, symbol n from n UI + centre - UI/2, each eye closing along straight lines
    (max_lo = 0.08 g, min_hi = 0.1 - 0.08 g, g = |phase - UI/2| / (UI/2)); checked 4..33."""
    from types import SimpleNamespace
    from model import pattern
    rng = np.random.default_rng(7)
    symbols = rng.integers(0, 3, 40)
    symbols[4:10] = [0, 1, 1, 2, 0, 2]           # every level in both parities
    centre = 0.4e-9
    phases = np.arange(64) / 64 * UI
    g = np.abs(phases - UI / 2) / (UI / 2)
    t, v = [], []
    for n, level in enumerate(symbols):
        t.append(n * UI + centre - UI / 2 + phases)
        v.append(0.1 * level + (1 if (n // 2) % 2 else -1) * 0.08 * g)
    t, v = np.concatenate(t), np.concatenate(v)
    wave = pattern.LaneWave(t, v, symbols, centre, first=4, count=30)
    return SimpleNamespace(lane_wave=wave, eye_lower_mv=45.0, eye_upper_mv=48.0,
                           sample_times=[centre, centre + shift_odd, centre, centre + shift_odd],
                           thresholds=[0.05, 0.05, 0.15, 0.15])


def test_bench_model_comparison_eye_by_eye_and_the_models_margins():
    bench = _bench()
    res = _model_result()
    checked = res.lane_wave.checked()
    start = 2e-9                                   # the lane's own time axis
    even = start + np.arange(0, 30, 2) * UI + UI / 2
    odd = start + np.arange(1, 30, 2) * UI + UI / 2
    lane_fig = {"eye_lower_height_mv": 50.0, "eye_upper_height_mv": 40.0}
    out = bench.model_comparison(res, lane_fig, start, 4, [even, odd, even, odd], checked)
    # lower 10 %, upper 20 %: the worse is the upper's
    assert out["model_error_lower_pct"] == pytest.approx(10.0)
    assert out["model_error_upper_pct"] == pytest.approx(20.0)
    assert out["model_error_pct"] == pytest.approx(20.0)
    # the other way round: the worse is the lower's
    res.eye_lower_mv, res.eye_upper_mv = 60.0, 44.0
    out2 = bench.model_comparison(res, lane_fig, start, 4, [even, odd, even, odd], checked)
    assert out2["model_error_pct"] == pytest.approx(20.0) and out2["model_error_upper_pct"] == pytest.approx(10.0)
    # the model's slicers at the centre of straight-line eyes: 0.625 of half a UI and 50 mV
    assert out["model_slicer_margin_mv"] == pytest.approx(50.0, abs=0.1)
    assert out["model_slicer_margin_ps"] == pytest.approx(1e12 * 0.625 * UI / 2, abs=0.3)
    # the odd slicers 3 ps late in the model: 3 ps less, and early_ps -3 on slicers 1 and 3
    late = bench.model_comparison(_model_result(3e-12), lane_fig, start, 4, [even, odd, even, odd], checked)
    assert late["model_slicer_margin_ps"] == pytest.approx(1e12 * 0.625 * UI / 2 - 3, abs=0.3)
    assert late["model_slicer1_early_ps"] == pytest.approx(-3.0, abs=0.3)
    assert late["model_slicer0_early_ps"] == pytest.approx(0.0, abs=0.3)


def test_bench_model_comparison_refuses_other_symbols_and_a_closed_eye():
    bench = _bench()
    res = _model_result()
    checked = res.lane_wave.checked()
    start = 2e-9
    inst = [start + np.arange(p, 30, 2) * UI + UI / 2 for p in (0, 1, 0, 1)]
    fig = {"eye_lower_height_mv": 50.0, "eye_upper_height_mv": 40.0}
    with pytest.raises(SpiceError):
        bench.model_comparison(res, fig, start, 6, inst, checked)          # another first symbol
    other = checked.copy()
    other[3] = (other[3] + 1) % 3
    with pytest.raises(SpiceError):
        bench.model_comparison(res, fig, start, 4, inst, other)             # other symbols
    with pytest.raises(SpiceError):
        bench.model_comparison(res, {"eye_lower_height_mv": 0.0, "eye_upper_height_mv": 40.0}, start, 4, inst,
                               checked)


# ---------------------------------------------------------------- the trims and the neighbours' shifts
def _trimmed_codes(bench):
    codes = _codes(bench)
    codes.trims, codes.neighbour_shifts = [4, 8, 15, 1], [-7.5e-12, 12.25e-12]
    return codes


def test_the_lanes_deck_sets_the_trims_and_shifts_each_neighbour(tmp_path):
    bench = _bench()
    codes = _trimmed_codes(bench)
    ctx = SimpleNamespace(shared={}, vdd=0.7, vddq=0.5, max_step=2.5e-12)
    _, symbols, neighbours = bench.Stream(4).part(0, 4)
    def pwls(folder):
        stim = (folder / "stimulus.spice").read_text()
        out = {}
        for node in ("n1_s", "n2_s"):
            pwl = re.search(rf"^v{node} {node} 0 pwl\((.*)\)$", stim, re.M).group(1).split()
            out[node] = (np.array([float(x) for x in pwl[0::2]]), [float(x) for x in pwl[1::2]])
        return out
    bench.write_deck(ctx, tmp_path / "own", bench.Codes(**{**codes.__dict__, "neighbour_shifts": [0.0, 0.0]}),
                     symbols, neighbours, 4, 0.0)
    bench.write_deck(ctx, tmp_path, codes, symbols, neighbours, 4, 0.0)
    own, moved = pwls(tmp_path / "own"), pwls(tmp_path)
    # the same symbols at the bench's own times, each neighbour moved by its own shift (the first
    # point is the source's start at 0; the deck's times are written to 0.1 ps)
    for node, shift in (("n1_s", -7.5e-12), ("n2_s", 12.25e-12)):
        assert moved[node][1] == own[node][1] and len(own[node][0]) > 20
        assert moved[node][0][1:] - own[node][0][1:] == pytest.approx(np.full(len(own[node][0]) - 1, shift), abs=0.06e-12)
    bits = dict(re.findall(r"^vc_(k\d\d) \S+ 0 (\S+)$", (tmp_path / "codebits.spice").read_text(), re.M))
    for s, code in enumerate(codes.trims):
        assert [round(float(bits[f"k{s}{b}"]) / 0.7) for b in range(4)] == [(code >> b) & 1 for b in range(4)]
    codes.neighbour_shifts = [0.0]
    with pytest.raises(SpiceError):
        bench.write_deck(ctx, tmp_path / "x", codes, symbols, neighbours, 4, 0.0)


def test_the_lane_takes_the_trims_and_shifts_the_model_found(monkeypatch, tmp_path):
    bench = _bench()
    result = SimpleNamespace(codes={"zq_a": 1, "zq_b": 2, "zq_c": 3, "zq_d": 4, "ref": [10, 11, 30, 31], "delay": 17,
                                    "ffe": 1, "trim": [3, 9, 14, 0], "neighbour_shift": [1e-12, -2e-12]},
                             slicer_instant=[4e-12] * 4, slicer_offset=[1e-3, 0.0, -1e-3, 0.0])
    monkeypatch.setattr(bench, "run_model", lambda ctx: result)
    monkeypatch.setattr("model.view.read", lambda path, mode: {"dac": [0.004 * k for k in range(64)]})
    codes = bench.model_codes(SimpleNamespace(folder=tmp_path))
    assert codes.trims == [3, 9, 14, 0] and codes.neighbour_shifts == [1e-12, -2e-12]
    assert codes.offsets == [1e-3, 0.0, -1e-3, 0.0] and codes.refs == [10, 11, 30, 31]
