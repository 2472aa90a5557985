"""Tests of icdqlink.rx: known answers, worst picks in both orders, and inputs that must fail."""
import numpy as np
import pytest

from icdqlink import lanefig, rx

STEP = 0.5 / 128


def ideal_levels(step=STEP):
    return [k * step for k in range(64)]


# ---------------------------------------------------------------- dac_figures
def test_dac_figures_ideal_ladder():
    f = rx.dac_figures(ideal_levels(), 0.5)
    assert f["step_min_mv"] == pytest.approx(3.90625, abs=1e-9)
    assert f["step_max_mv"] == pytest.approx(3.90625, abs=1e-9)
    assert f["span_pct"] == pytest.approx(100 * 63 / 64, abs=1e-9)
    assert f["bottom_mv"] == pytest.approx(0.0, abs=1e-12)


def test_dac_figures_catches_factor_two_and_offset():
    f = rx.dac_figures([2 * v + 0.003 for v in ideal_levels()], 0.5)
    assert f["step_min_mv"] == pytest.approx(7.8125)
    assert f["span_pct"] == pytest.approx(2 * 100 * 63 / 64)
    assert f["bottom_mv"] == pytest.approx(3.0)


def test_dac_figures_worst_step_in_both_orders():
    v = ideal_levels()
    small_early = list(v)
    for k in range(10, 64):
        small_early[k] -= 0.002          # step 9 -> 10 is 1.906 mV
    small_late = list(v)
    for k in range(50, 64):
        small_late[k] -= 0.002           # step 49 -> 50
    for levels in (small_early, small_late):
        f = rx.dac_figures(levels, 0.5)
        assert f["step_min_mv"] == pytest.approx(1.90625)
        assert f["step_max_mv"] == pytest.approx(3.90625)
    big = list(v)
    big[20:] = [x + 0.003 for x in big[20:]]
    assert rx.dac_figures(big, 0.5)["step_max_mv"] == pytest.approx(6.90625)


def test_dac_figures_falling_dac_gives_negative_step():
    f = rx.dac_figures(ideal_levels()[::-1], 0.5)
    assert f["step_min_mv"] < 0 and f["span_pct"] < 0


@pytest.mark.parametrize("levels", [ideal_levels()[:63], ideal_levels() + [0.3], [],
                                    ideal_levels()[:40] + [float("nan")] + ideal_levels()[41:]])
def test_dac_figures_rejects_wrong_or_garbled_levels(levels):
    with pytest.raises(ValueError):
        rx.dac_figures(levels, 0.5)


def test_dac_figures_rejects_bad_vddq():
    for vddq in (0, -0.5, float("nan"), "0.5"):
        with pytest.raises(ValueError):
            rx.dac_figures(ideal_levels(), vddq)


# ---------------------------------------------------------------- code bits
def test_code_bits_msb_first():
    assert rx.code_bits(5) == [0, 0, 0, 1, 0, 1]
    assert rx.code_bits(32) == [1, 0, 0, 0, 0, 0]
    assert rx.code_bits(63) == [1] * 6
    for bad in (-1, 64, 2.0, "3"):
        with pytest.raises(ValueError):
            rx.code_bits(bad)


# ---------------------------------------------------------------- decisions
def test_decisions_reads_levels_and_edges():
    t = np.linspace(0, 1e-9, 1001)
    q = np.where(t < 0.5e-9, 0.0, 0.7)
    assert rx.decisions(t, q, [0.2e-9, 0.8e-9], 0.7) == [0, 1]
    assert rx.decisions(t, q[::-1], [0.2e-9, 0.8e-9], 0.7) == [1, 0]


def test_decisions_rejects_unresolved_outside_or_garbled():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        rx.decisions(t, np.full(11, 0.35), [0.5e-9], 0.7)       # between levels
    with pytest.raises(ValueError):
        rx.decisions(t, np.zeros(11), [1.5e-9], 0.7)            # outside the waveform
    with pytest.raises(ValueError):
        rx.decisions(t, np.zeros(10), [0.5e-9], 0.7)            # lengths differ
    with pytest.raises(ValueError):
        rx.decisions(t[::-1], np.zeros(11), [0.5e-9], 0.7)      # time backwards
    q = np.zeros(11)
    q[3] = np.nan
    with pytest.raises(ValueError):
        rx.decisions(t, q, [0.5e-9], 0.7)


def test_agreed():
    assert rx.agreed([1, 1, 1]) == 1
    assert rx.agreed([0]) == 0
    for bad in ([], [0, 1], [2]):
        with pytest.raises(ValueError):
            rx.agreed(bad)


# ---------------------------------------------------------------- bisection
def slicers(trips):
    return lambda inputs: [int(v > t) for v, t in zip(inputs, trips)]


def test_bisect_finds_known_trips_to_tolerance():
    trips = [0.0625 + 0.0113, 0.1875 - 0.0207]
    got = rx.bisect_trips(slicers(trips), [0.0, 0.1], [0.128, 0.256], 0.5e-3)
    for g, t in zip(got, trips):
        assert abs(g - t) <= 0.25e-3


def test_bisect_sign_of_offset_is_kept():
    up = rx.bisect_trips(slicers([0.070]), [0.0], [0.125], 0.5e-3)[0]
    down = rx.bisect_trips(slicers([0.055]), [0.0], [0.125], 0.5e-3)[0]
    assert up == pytest.approx(0.070, abs=0.25e-3) and down == pytest.approx(0.055, abs=0.25e-3)


def test_bisect_rejects_trip_outside_bracket_or_swapped_polarity():
    with pytest.raises(ValueError):
        rx.bisect_trips(slicers([0.2]), [0.0], [0.1], 0.5e-3)
    inverted = lambda inputs: [int(v < 0.05) for v in inputs]      # a slicer with swapped outputs
    with pytest.raises(ValueError):
        rx.bisect_trips(inverted, [0.0], [0.1], 0.5e-3)
    with pytest.raises(ValueError):
        rx.bisect_trips(slicers([0.05]), [0.1], [0.0], 0.5e-3)
    with pytest.raises(ValueError):
        rx.bisect_trips(lambda v: [2], [0.0], [0.1], 0.5e-3)


# ---------------------------------------------------------------- trim
def test_trim_code_nearest():
    levels = ideal_levels()
    # trip measured 7 mV above the level of code 16: offset +7 mV, target 62.5 mV
    code, predicted = rx.trim_code(levels[16] + 0.007, 16, levels, 0.0625)
    assert code == 14 and predicted == pytest.approx(levels[14] + 0.007)
    code, _ = rx.trim_code(levels[16] - 0.007, 16, levels, 0.0625)
    assert code == 18
    with pytest.raises(ValueError):
        rx.trim_code(0.06, 64, levels, 0.0625)


def test_trim_search_brackets_and_keeps_nearest():
    offsets = [0.0071, -0.0113]
    targets = [0.0625, 0.1875]

    def trip_at(codes):
        return [k * STEP + o for k, o in zip(codes, offsets)]

    codes, trips = rx.trim_search(trip_at, [10, 60], targets, max_rounds=20)
    for k, t, o, target in zip(codes, trips, offsets, targets):
        best = min(range(64), key=lambda c: abs(c * STEP + o - target))
        assert k == best and abs(t - target) <= STEP / 2


def test_trim_search_keeps_end_code_when_target_out_of_range():
    # offset +300 mV: even code 0 trips at 300 mV, above the 62.5 mV target
    codes, trips = rx.trim_search(lambda c: [k * STEP + 0.3 for k in c], [2], [0.0625])
    assert codes == [0] and trips[0] == pytest.approx(0.3)
    codes, trips = rx.trim_search(lambda c: [k * STEP - 0.3 for k in c], [61], [0.0625])
    assert codes == [63] and trips[0] == pytest.approx(63 * STEP - 0.3)


def test_trim_search_fails_when_not_monotonic():
    with pytest.raises(ValueError):
        rx.trim_search(lambda c: [{16: 0.07, 15: 0.075, 14: 0.05}[k] for k in c], [16], [0.0625])
    with pytest.raises(ValueError):
        rx.trim_search(lambda c: [k * STEP for k in c], [0], [0.2], max_rounds=3)


def test_residual_offset_worst_in_both_orders():
    assert rx.residual_offset_mv([0.0625 + 0.004, 0.1875 - 0.001], [0.0625, 0.1875]) == \
        (pytest.approx(4.0), 0)
    assert rx.residual_offset_mv([0.0625 + 0.001, 0.1875 - 0.004], [0.0625, 0.1875]) == \
        (pytest.approx(4.0), 1)
    with pytest.raises(ValueError):
        rx.residual_offset_mv([0.06], [0.06, 0.18])
    with pytest.raises(ValueError):
        rx.residual_offset_mv([float("nan")], [0.06])


# ---------------------------------------------------------------- word order
def word(levels):
    q = [0] * 16
    for k, level in enumerate(levels):
        q[lanefig.LOW_Q[k]] = int(level >= 1)
        q[lanefig.HIGH_Q[k]] = int(level >= 2)
    return q


def test_word_symbols_order_and_levels():
    levels = [0, 1, 2, 2, 1, 0, 1, 2]
    assert rx.word_symbols(word(levels)) == levels
    assert rx.word_symbols(word(levels[::-1])) == levels[::-1]
    # known layout: symbol 0 is (q15, q7), symbol 7 is (q8, q0)
    q = [0] * 16
    q[7] = 1
    assert rx.word_symbols(q) == [1, 0, 0, 0, 0, 0, 0, 0]
    q = [0] * 16
    q[0] = q[8] = 1
    assert rx.word_symbols(q) == [0, 0, 0, 0, 0, 0, 0, 2]


def test_word_symbols_rejects_bad_words():
    q = [0] * 16
    q[15] = 1                      # high without low
    with pytest.raises(ValueError):
        rx.word_symbols(q)
    with pytest.raises(ValueError):
        rx.word_symbols([0] * 15)
    with pytest.raises(ValueError):
        rx.word_symbols([0] * 15 + [0.5])


# ---------------------------------------------------------------- handoff_margins
PS = 1e-12
T_GRID = np.arange(0.0, 1000.0, 0.05) * PS


def _ramp_wave(edges_ps, vdd=0.7, edge_ps=20.0, start_high=False):
    """A 0/vdd wave that toggles at each edge time (ps, the mid-swing crossing), each edge a linear
    ramp of edge_ps."""
    v = np.full(T_GRID.shape, vdd if start_high else 0.0)
    level = vdd if start_high else 0.0
    for e in edges_ps:
        target = 0.0 if level else vdd
        frac = np.clip((T_GRID / PS - (e - edge_ps / 2)) / edge_ps, 0.0, 1.0)
        v = np.where(T_GRID / PS >= e - edge_ps / 2, level + (target - level) * frac, v)
        level = target
    return v


def _clock(vdd=0.7):
    # rises at 50 + 100 k ps, falls at 100 k ps (10 ps edges)
    rises = [50.0 + 100 * k for k in range(10)]
    falls = [100.0 + 100 * k for k in range(9)]
    return _ramp_wave(sorted(rises + falls), vdd, edge_ps=10.0)


def test_handoff_margins_known_answer():
    data = _ramp_wave([230.0, 480.0])
    setup, hold = rx.handoff_margins(T_GRID, data, _clock(), 0.7, 0.0)
    # clock edges 250, 350, 450 have data edges on both sides: set-up 20 (at 250), hold 30 (at 450)
    assert setup == pytest.approx(20 * PS, abs=0.05 * PS)
    assert hold == pytest.approx(30 * PS, abs=0.05 * PS)


def test_handoff_margins_rising_clock_edges_only():
    # read on the falling edges (100 k ps) the same data would give set-up 70 and hold 80
    data = _ramp_wave([230.0, 480.0])
    inverted = 0.7 - _clock()
    setup, hold = rx.handoff_margins(T_GRID, data, inverted, 0.7, 0.0)
    assert setup == pytest.approx(70 * PS, abs=0.05 * PS)
    assert hold == pytest.approx(80 * PS, abs=0.05 * PS)


def test_handoff_margins_mid_swing_of_slow_edges():
    # 40 ps data edges: the margin is taken at vdd/2, not at the start or end of the ramp
    data = _ramp_wave([230.0, 480.0], edge_ps=40.0)
    setup, hold = rx.handoff_margins(T_GRID, data, _clock(), 0.7, 0.0)
    assert setup == pytest.approx(20 * PS, abs=0.05 * PS)
    assert hold == pytest.approx(30 * PS, abs=0.05 * PS)


def test_handoff_margins_worst_early_or_late():
    early = _ramp_wave([245.0, 480.0, 720.0])      # tightest set-up at the first edge (5 ps)
    late = _ramp_wave([230.0, 480.0, 745.0, 900.0])  # tightest set-up at a late edge (5 ps)
    for data in (early, late):
        setup, _ = rx.handoff_margins(T_GRID, data, _clock(), 0.7, 0.0)
        assert setup == pytest.approx(5 * PS, abs=0.05 * PS)
    # hold: tightest early (at 250 -> 252) or late (at 650 -> 652)
    for edges in ([200.0, 252.0, 480.0, 690.0], [210.0, 480.0, 652.0]):
        _, hold = rx.handoff_margins(T_GRID, _ramp_wave(edges), _clock(), 0.7, 0.0)
        assert hold == pytest.approx(2 * PS, abs=0.05 * PS)


def test_handoff_margins_from_t_from_on():
    data = _ramp_wave([245.0, 480.0, 720.0])
    setup, _ = rx.handoff_margins(T_GRID, data, _clock(), 0.7, 300 * PS)
    # edges before 300 ps are left out: the clock at 350 has no data edge before it in the window,
    # so the first judged edge is 550 (set-up 70, from 480)
    assert setup == pytest.approx(70 * PS, abs=0.05 * PS)


def test_handoff_margins_bad_inputs_fail():
    data = _ramp_wave([230.0, 480.0])
    clock = _clock()
    with pytest.raises(ValueError):
        rx.handoff_margins(T_GRID, data, clock, 0.0, 0.0)            # vdd not positive
    with pytest.raises(ValueError):
        rx.handoff_margins(T_GRID, data[:-5], clock, 0.7, 0.0)       # unequal lengths
    bad = data.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        rx.handoff_margins(T_GRID, bad, clock, 0.7, 0.0)             # not finite
    with pytest.raises(ValueError):
        rx.handoff_margins(T_GRID, np.zeros_like(data), clock, 0.7, 0.0)   # no data edge
    with pytest.raises(ValueError):
        rx.handoff_margins(T_GRID, data, np.zeros_like(clock), 0.7, 0.0)   # no clock edge
    with pytest.raises(ValueError):
        rx.handoff_margins(T_GRID, data, clock, 0.7, float("nan"))


# ---------------------------------------------------------------- decision, sar_trip
def test_decision_reads_rails_and_leaves_the_middle_open():
    assert rx.decision(0.69, 0.7) == 1 and rx.decision(0.01, 0.7) == 0 and rx.decision(0.35, 0.7) is None
    for bad in (float("nan"), "0.7", None):
        with pytest.raises(ValueError):
            rx.decision(bad, 0.7)
    with pytest.raises(ValueError):
        rx.decision(0.3, 0.0)


def sar_record(trip, first=0.096, radix=1.8, last=0.2e-3, start=0.0625):
    """A successive-approximation record with an ideal slicer of this trip point."""
    levels, decisions, level, step = [], [], start, first
    while True:
        d = 1 if level > trip else 0
        levels.append(level)
        decisions.append(d)
        if step <= last:
            break
        level += -step if d else step
        step /= radix
    return levels, decisions


@pytest.mark.parametrize("trip", [0.0625, 0.0611, 0.0742, -0.05, 0.2])
def test_sar_trip_known_answers(trip):
    got, width, inside = rx.sar_trip(*sar_record(trip))
    assert inside and width <= 0.5e-3
    assert got == pytest.approx(trip, abs=0.25e-3)


def test_sar_trip_catches_a_factor_two_and_a_swapped_sign():
    lv, d = sar_record(0.070)
    assert rx.sar_trip([2 * v for v in lv], d)[0] == pytest.approx(0.140, abs=1e-3)
    # decisions of the opposite polarity (1 below the trip point) give no bracket that holds
    got, width, _ = rx.sar_trip(lv, [1 - b for b in d])
    assert width > 0.05 or abs(got - 0.070) > 0.01


def test_sar_trip_bracket_and_disagreement():
    assert rx.sar_trip([0.01, 0.03, 0.02], [0, 1, 0]) == pytest.approx((0.025, 0.01, True))
    # a level decided 1 below one decided 0: the span of the disagreement, its middle
    trip, width, inside = rx.sar_trip([0.0200, 0.0203, 0.0210], [1, 0, 1])
    assert inside and trip == pytest.approx(0.02015) and width == pytest.approx(0.0003)
    # unresolved decisions are left out
    assert rx.sar_trip([0.01, 0.5, 0.03], [0, None, 1])[0] == pytest.approx(0.02)


def test_sar_trip_beyond_the_range_is_a_bound_both_ways():
    assert rx.sar_trip([0.1, 0.05, 0.02], [1, 1, 1]) == (0.02, float("inf"), False)
    assert rx.sar_trip([0.1, 0.15, 0.17], [0, 0, 0]) == (0.17, float("inf"), False)


@pytest.mark.parametrize("levels,decisions", [([], []), ([0.1], []), ([0.1, 0.2], [1]), ([0.1, float("nan")], [0, 1]),
                                              ([0.1, 0.2], [0, 2]), ([0.1, 0.2], [0, True]), ([0.1, 0.2], [None, None])])
def test_sar_trip_rejects_missing_or_garbled_records(levels, decisions):
    with pytest.raises(ValueError):
        rx.sar_trip(levels, decisions)



def sar_waves(trip, edges, sample, read, scale=1.0, vdd=0.7, dt=1e-12, **kw):
    """The waveforms of sar_record's run: the level (scaled by `scale`, as an equaliser's gain
    puts it at the slicer) held from each edge's sample time until the next edge, q at its
    decision from `read` after the edge until the next one."""
    levels, decisions = sar_record(trip, **kw)
    assert len(levels) == len(edges)
    t = np.arange(0.0, edges[-1] + 2 * read, dt)
    lv = np.full_like(t, scale * levels[0])
    q = np.full_like(t, 0.5 * vdd)
    for k, e in enumerate(edges):
        lv[t >= e + sample - 5e-12] = scale * levels[k]
        q[t >= e + read - 10e-12] = vdd * decisions[k]
    return t, lv, q


def test_sar_trip_read_known_answers_at_the_slicer_and_at_the_pad():
    n = len(sar_record(0.0611)[0])
    edges = [50e-12 + k * 125e-12 for k in range(1, n + 1)]
    for trip in (0.0611, 0.0742):
        t, lv, q = sar_waves(trip, edges, 0.0, 100e-12)
        got, width, inside = rx.sar_trip_read(t, lv, q, edges, 0.0, 100e-12, 0.7)
        assert inside and width <= 0.5e-3 and got == pytest.approx(trip, abs=0.25e-3)
        assert (got, width, inside) == rx.sar_trip(*sar_record(trip))
    # the level at the slicer through a gain of 0.85, referred back to the pad; read at its sample time
    t, lv, q = sar_waves(0.0742, edges, 20e-12, 90e-12, scale=0.85)
    got, _, _ = rx.sar_trip_read(t, lv, q, edges, 20e-12, 90e-12, 0.7, scale=0.85)
    assert got == pytest.approx(0.0742, abs=0.25e-3)
    # a factor of 2 in the scale halves the trip; q read before it settles (the read swapped with
    # the sample) takes each decision for the level after it, and no bracket holds the trip
    assert rx.sar_trip_read(t, lv, q, edges, 20e-12, 90e-12, 0.7, scale=1.7)[0] == pytest.approx(0.0371, abs=0.2e-3)
    got, width, _ = rx.sar_trip_read(t, lv, q, edges, 90e-12, 20e-12, 0.7, scale=0.85)
    assert abs(got - 0.0742) > 1e-3 or width > 1e-3


def test_sar_trip_read_refuses_missing_or_garbled_runs():
    n = len(sar_record(0.0611)[0])
    edges = [50e-12 + k * 125e-12 for k in range(1, n + 1)]
    t, lv, q = sar_waves(0.0611, edges, 0.0, 100e-12)
    ok = (t, lv, q, edges, 0.0, 100e-12, 0.7)
    rx.sar_trip_read(*ok)
    short = t < edges[-1] + 50e-12                            # ends before the last read
    bad_q = q.copy()
    bad_q[400] = np.nan
    for args in [(t[short], lv[short], q[short], edges, 0.0, 100e-12, 0.7),
                 (t, lv[:-1], q, edges, 0.0, 100e-12, 0.7), (t, lv, bad_q, edges, 0.0, 100e-12, 0.7),
                 (t[::-1], lv, q, edges, 0.0, 100e-12, 0.7), (t, lv, q, [], 0.0, 100e-12, 0.7),
                 (t, lv, q, edges, 0.0, 100e-12, 0.0)]:
        with pytest.raises(ValueError):
            rx.sar_trip_read(*args)
    for scale in (0.0, -1.0, float("nan"), "1"):
        with pytest.raises(ValueError):
            rx.sar_trip_read(*ok, scale=scale)


# ---------------------------------------------------------------- slicer_view
TEMPLATE = "corner tt\nvddq 0.5\nzq_ref_ohm 300\nzq_r C c 0 900\nffe 2\nsettle_word_clocks 6\neye 0 0 0 0 0 0 0 0\ndac 0 0.0\n"


def view_slicers(n=1):
    dac = [c * 0.5 / 128 / 0.77 for c in range(64)]
    trim = [(c - 8) * 0.004 for c in range(16)]
    return [[{"dac": dac, "code": 12, "trip": 0.070 + 0.001 * s + 0.01 * k, "trim": trim} for s in range(4)]
            for k in range(n)]


def test_slicer_view_records():
    text = rx.slicer_view(TEMPLATE, "ss", 0.475, view_slicers(2))
    lines = text.splitlines()
    assert "corner ss" in lines and "vddq 0.475000" in lines and "corner tt" not in lines
    assert "zq_r C c 0 900" in lines and "ffe 2" in lines and "eye 0 0 0 0 0 0 0 0" not in lines
    dac12 = 12 * 0.5 / 128 / 0.77
    # offset = dac[code] - trip (decides 1 when vin + offset - trim > dac)
    assert f"dq_offset 1 3 {dac12 - 0.083:.7f}" in lines
    assert f"dq_offset 0 0 {dac12 - 0.070:.7f}" in lines
    # the DQs beyond those given repeat the last
    assert f"dq_offset 7 3 {dac12 - 0.083:.7f}" in lines
    assert "dq_trim 0 2 0 -0.0320000" in lines and "dq_trim 0 2 15 0.0280000" in lines
    assert sum(l.startswith("dq_dac ") for l in lines) == 8 * 4 * 64
    assert sum(l.startswith("eye ") for l in lines) == 64 * 4
    # the eyes are centred on the targets VDDQ/8 and 3 VDDQ/8 at the pad
    e = next(l for l in lines if l.startswith("eye 5 1 ")).split()[3:]
    v = [float(x) for x in e]
    assert (v[1] + v[2]) / 2 == pytest.approx(0.475 / 8) and (v[3] + v[4]) / 2 == pytest.approx(3 * 0.475 / 8)
    assert v[2] - v[1] == pytest.approx(2 * rx.EYE_HALF_V)


@pytest.mark.parametrize("change", ["short_dac", "nan_trip", "no_zq", "nine_dqs", "three_slicers", "bad_code"])
def test_slicer_view_rejects_garbled_inputs(change):
    sl, template = view_slicers(1), TEMPLATE
    if change == "short_dac":
        sl[0][0]["dac"] = sl[0][0]["dac"][:63]
    elif change == "nan_trip":
        sl[0][1]["trip"] = float("nan")
    elif change == "no_zq":
        template = TEMPLATE.replace("zq_r C c 0 900\n", "")
    elif change == "nine_dqs":
        sl = view_slicers(9)
    elif change == "three_slicers":
        sl[0] = sl[0][:3]
    else:
        sl[0][2]["code"] = 64
    with pytest.raises(ValueError):
        rx.slicer_view(template, "tt", 0.5, sl)


def test_far_edge_bounds_the_residual_from_above_on_either_side():
    assert rx.far_edge(0.0700, 0.002, 0.0625) == pytest.approx(0.0710)
    assert rx.far_edge(0.0550, 0.002, 0.0625) == pytest.approx(0.0540)
    assert rx.far_edge(0.0625, 0.0, 0.0625) == pytest.approx(0.0625)
    assert rx.far_edge(0.02, float("inf"), 0.0625) == 0.02
    for bad in ((0.07, -0.001, 0.06), (0.07, float("nan"), 0.06), (float("nan"), 0.001, 0.06), (0.07, 0.001, None)):
        with pytest.raises(ValueError):
            rx.far_edge(*bad)
