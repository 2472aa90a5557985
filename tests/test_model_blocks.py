"""Tests of the model's block measurements on signals with known answers: decisions into an
offset (ZQ comparator and slicers), the slicer's aperture from a known sensitivity window, the
windowed noise integral, settling along a known decay, the driver's edge shapes, the sampling
instants per delay code, and garbled inputs, which must fail."""
import shutil
from pathlib import Path

import numpy as np
import pytest

from icdqlink.spice import SpiceError, run
from model import decks, driver, slicer, stage, strobe, zq


def sar_wave(path, units, trips, vdd=0.7):
    """A record of zq.sar_deck's run written here: each unit's level follows the schedule from
    its start, deciding high (out at vdd) when the level lies above its trip point."""
    edges = zq.sar_edges()
    steps = zq.sar_steps()
    t = np.arange(0.0, zq.sar_stop() + 1e-12, 1e-12)
    cols = {"time": t}
    for u, trip in zip(units, trips):
        level = np.full_like(t, u.start)
        out = np.zeros_like(t)
        x = u.start
        for k, e in enumerate(edges):
            high = x > trip
            out[t >= e] = vdd if high else 0.0
            if k < len(steps):
                x = x - steps[k] if high else x + steps[k]
                level[t >= e + zq.RAMP[1]] = x
        cols[f"v(l{u.tag})"], cols[f"v(o{u.tag})"] = level, out
    names = list(cols)
    rows = np.column_stack([cols[n] for n in names])
    Path(path).write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in r) for r in rows) + "\n")


def test_zq_offset_read_from_a_successive_approximation_run_in_both_orders(tmp_path):
    units = [zq.Unit("a", "C", 0.12), zq.Unit("b", "D", 0.07, -5)]
    # the comparator decides high when v + offset > vref: a trip point of vref - offset
    for offsets in ((+7.3e-3, -2.1e-3), (-2.1e-3, +7.3e-3)):
        trips = [u.start - o for u, o in zip(units, offsets)]
        sar_wave(tmp_path / "w.txt", units, trips)
        got = zq.sar_read(tmp_path / "w.txt", units, 0.7)
        off = zq.offsets_from_trips(got, {"a": 0.12, "b": 0.07})
        for u, o in zip(units, offsets):
            trip, width, inside = got[u.tag]
            assert inside and zq.LAST_STEP <= width <= 2 * zq.LAST_STEP + 1e-9
            assert off[u.tag] == pytest.approx(o, abs=zq.LAST_STEP)       # within the bracket
    assert abs(off["a"] - 7.3e-3) > 5e-3 and off["b"] > 5e-3               # the units' own, not swapped


def test_zq_decision_not_taken_counts_as_the_trip_point(tmp_path):
    # the first decision, at the start level, left out between the rails: every later one high
    units = [zq.Unit("m", "D", 0.0671)]
    sar_wave(tmp_path / "w.txt", units, [0.0671 - 1e-6])
    text = (tmp_path / "w.txt").read_text().splitlines()
    names = text[0].split()
    col = names.index("v(om)")
    rows = [list(map(float, r.split())) for r in text[1:]]
    first, second = zq.sar_edges()[0] + zq.READ, zq.sar_edges()[1]
    for r in rows:
        if first - 5e-12 <= r[0] < second:
            r[col] = 0.33                        # half-way: not taken
    (tmp_path / "m.txt").write_text(text[0] + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in r) for r in rows) + "\n")
    trip, width, inside = zq.sar_read(tmp_path / "m.txt", units, 0.7)["m"]
    assert inside and trip == pytest.approx(0.0671, abs=zq.LAST_STEP) and width <= 2 * zq.LAST_STEP


def test_zq_offset_beyond_the_reach_or_a_garbled_record_fails(tmp_path):
    units = [zq.Unit("a", "C", 0.12)]
    sar_wave(tmp_path / "w.txt", units, [0.12 - 0.040])            # 40 mV: beyond the 31.5 mV reach
    got = zq.sar_read(tmp_path / "w.txt", units, 0.7)
    assert not got["a"][2]
    with pytest.raises(SpiceError):
        zq.offsets_from_trips(got, {"a": 0.12})
    with pytest.raises(SpiceError):
        zq.sar_read(tmp_path / "w.txt", [zq.Unit("b", "C", 0.12)], 0.7)   # no such vector
    text = (tmp_path / "w.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(text[:300]) + "\n")        # stops before the decisions
    with pytest.raises((ValueError, SpiceError)):
        zq.sar_read(tmp_path / "short.txt", units, 0.7)
    with pytest.raises(ValueError):
        zq.Unit("c", "E", 0.1)
    for bad in (64, -64, 2.5):
        with pytest.raises(ValueError):
            zq.Unit("c", "C", 0.1, bad)                 # a trim code outside -63..63


def test_zq_schedule_halves_to_its_last_step_and_decides_after_it():
    steps = zq.sar_steps()
    assert steps[0] == zq.FIRST_STEP and steps[-1] <= zq.LAST_STEP < steps[-2]
    assert all(b == pytest.approx(a / zq.RADIX) for a, b in zip(steps, steps[1:]))
    edges = zq.sar_edges()
    assert len(edges) == len(steps) + 1 and edges[0] == pytest.approx(zq.T0 + zq.PERIOD)
    assert zq.sar_stop() > edges[-1] + zq.READ


def test_zq_deck_gives_every_unit_its_own_cells_and_reference(tmp_path):
    units = [zq.Unit("s1C0", "C", 0.12, cmp="zq_cmp_s1", ref="zq_ref_s1", pre="zq_pre_s1"),
             zq.Unit("s1C1", "C", 0.12, 37, cmp="zq_cmp_s1", ref="zq_ref_s1", pre="zq_pre_s1"),
             zq.Unit("s2B1", "B", 0.23, -6, cmp="zq_cmp_s2", ref="zq_ref_s2", pre="zq_pre_s2")]
    deck = zq.sar_deck(["* header"], units, 0.7, "t")
    # zq_pre: inp inn short tp5..tp0 tn5..tn0 en op on vdd vss; short low, en high
    zeros = " ".join(["0"] * 6)
    assert f"xps1C0 ins1C0 vrs1C0 0 {zeros} {zeros} vdd cps1C0 cns1C0 vdd 0 zq_pre_s1" in deck
    assert f"xps1C1 ins1C1 vrs1C1 0 vdd 0 0 vdd 0 vdd {zeros} vdd cps1C1 cns1C1 vdd 0 zq_pre_s1" in deck   # +37 = 100101 on tp
    assert f"xps2B1 ins2B1 vrs2B1 0 {zeros} 0 0 0 vdd vdd 0 vdd cps2B1 cns2B1 vdd 0 zq_pre_s2" in deck      # -6 = 000110 on tn
    assert "xcs1C0 cps1C0 cns1C0 cks1C0 os1C0 vdd 0 zq_cmp_s1" in deck and "swap" not in deck
    assert "xrs2B1 vdd vdd vrs2B1 vdd vddq 0 zq_ref_s2" in deck and "xrs1C0 0 0 vrs1C0 vdd vddq 0 zq_ref_s1" in deck
    assert f"rins2B1 sis2B1 ins2B1 {zq.R_PIN['B']:g}" in deck and ".ic v(ls2B1)=0.2300000" in deck
    assert f" 0 {zq.MAX_STEP:.3e}" in deck
    with pytest.raises(ValueError):
        zq.sar_deck(["* header"], units + [units[0]], 0.7, "t")


def test_slicer_offset_from_decisions_in_both_directions():
    od = (-2.0, -0.5, 0.5, 2.0)
    assert slicer.offset_from_decisions(od, [0, 0, 1, 1]) == pytest.approx(0.0)
    assert slicer.offset_from_decisions(od, [0, 1, 1, 1]) == pytest.approx(1.25e-3)      # decides 1 early
    assert slicer.offset_from_decisions(od, [0, 0, 0, 1]) == pytest.approx(-1.25e-3)
    with pytest.raises(SpiceError):
        slicer.offset_from_decisions(od, [1, 0, 1, 1])


def test_slicer_decision_reads_undecided_between_the_thresholds():
    vdd = 0.63
    assert slicer.decision(0.60, vdd) == 1
    assert slicer.decision(0.02, vdd) == 0
    assert slicer.decision(0.238, vdd) is None          # a latch still regenerating at the read
    with pytest.raises(SpiceError):
        slicer.decision(float("nan"), vdd)


def test_slicer_offset_with_an_undecided_output_at_the_balance_point():
    od = (-2.0, -0.5, 0.5, 2.0)
    # undecided at +0.5 mV: the input was balanced there, vin + offset = vref, offset -0.5 mV
    assert slicer.offset_from_decisions(od, [0, 0, None, 1]) == pytest.approx(-0.5e-3)
    # the other sign, and not the midpoint of its neighbours (0 and -1.25 mV)
    assert slicer.offset_from_decisions(od, [0, None, 1, 1]) == pytest.approx(0.5e-3)
    assert slicer.offset_from_decisions(od, [0, None, None, 1]) == pytest.approx(0.0)
    for bad in ([0, None, 0, 1], [0, 1, None, 1], [None, 0, 1, 1], [0, 0, 1, None], [0, None, 1, 0],
                [0, 0, None], [0, 0, 2, 1]):
        with pytest.raises(SpiceError):
            slicer.offset_from_decisions(od, bad)


def test_aperture_of_a_uniform_window():
    # a uniform sensitivity window from 2 to 12 ps: F(tau) = weight after tau
    taus = np.arange(-6e-12, 22e-12, 1e-12)
    frac = np.clip((12e-12 - taus) / 10e-12, 0, 1)
    d_minus, d_plus = -0.2, 0.3
    d = d_minus + frac * (d_plus - d_minus)
    instant, width = slicer.aperture_from(taus, d, d_plus, d_minus)
    assert instant == pytest.approx(7e-12, abs=0.05e-12)
    assert width == pytest.approx(6e-12, abs=0.05e-12)          # 20 to 80 % of 10 ps
    with pytest.raises(SpiceError):                               # the references swapped
        slicer.aperture_from(taus, d, d_minus, d_plus)
    with pytest.raises(SpiceError):                               # the window outside the steps
        slicer.aperture_from(taus[:8], d[:8], d_plus, d_minus)


def test_window_integral_of_white_noise():
    # white noise S through an integrate window of width T: sigma^2 = S / (2 T)
    f = np.linspace(1e6, 4e12, 400001)
    s, width = 1e-18, 5e-12
    assert slicer.window_integral(f, np.full(f.size, s), width) == pytest.approx(s / (2 * width), rel=0.01)
    assert slicer.window_integral(f, np.full(f.size, s), 2 * width) == pytest.approx(s / (4 * width), rel=0.01)
    with pytest.raises(SpiceError):
        slicer.window_integral(f[:100], np.full(100, s), width)            # stops too early
    bad = np.full(f.size, s)
    bad[5] = np.nan
    with pytest.raises(SpiceError):
        slicer.window_integral(f, bad, width)


def test_settling_of_a_known_geometric_decay():
    n = np.arange(12)
    t = 125e-12 * n
    v = 10.0 + 5.0 * 0.5 ** n              # settles to 10 within 0.1 after n >= 6 (5 / 64 = 0.078)
    when, final = strobe.settling(t, v, 0.1)
    assert final == pytest.approx(10.0, abs=0.01)      # the mean of the last three, settled
    assert when == pytest.approx(t[6])
    # cut short at n = 4: the decay is carried on, the same answer
    when, final = strobe.settling(t[:5], v[:5], 0.1)
    assert final == pytest.approx(10.0, abs=1e-6) and when == pytest.approx(t[6])
    # the same decay falling instead of rising
    when, final = strobe.settling(t, 10.0 - 5.0 * 0.5 ** n, 0.1)
    assert when == pytest.approx(t[6]) and final == pytest.approx(10.0, abs=0.01)
    with pytest.raises(SpiceError):        # growing steps
        strobe.settling(t[:5], 2.0 ** n[:5], 0.1)


@pytest.mark.parametrize("tau", [1e-9, 1e-6])
def test_pole_settling_with_a_known_time_constant(tau):
    t = np.arange(10) * 125e-12
    v = 0.0625 + 4e-3 * np.exp(-t / tau)
    when, v_inf = strobe.pole_settling(t, v, tau, 1e-3)
    assert v_inf == pytest.approx(0.0625, abs=1e-7)
    assert when == pytest.approx(tau * np.log(4.0), rel=1e-3)          # 1.39 ns or 1.39 us


def test_driver_edge_shapes_and_delays():
    ui = driver.UI
    hold = driver.HOLD_UI * ui
    times = driver.T_START + hold * np.arange(len(driver.SEQUENCE))
    t = np.arange(0, times[-1] + hold, 0.25e-12)
    levels = {0: 0.0, 1: 0.11, 2: 0.22}
    pad = np.full(t.size, levels[driver.SEQUENCE[0]])
    for k in range(1, len(driver.SEQUENCE)):
        a, b = levels[driver.SEQUENCE[k - 1]], levels[driver.SEQUENCE[k]]
        delay = 25e-12 if b > a else 30e-12           # rising edges arrive 5 ps sooner
        ramp = np.clip((t - times[k] - delay) / 10e-12 + 0.5, 0, 1)
        pad = np.where(t >= times[k], a + (b - a) * ramp, pad)
    grid, found = driver.measure_edges(t, pad, times)
    kinds = [k for k, *_ in found]
    assert kinds == ["r", "r", "f", "r", "f", "f"]
    for kind, delay, shape, settle in found:
        assert delay == pytest.approx(25e-12 if kind == "r" else 30e-12, abs=0.1e-12)
        assert np.interp(0.0, grid, shape) == pytest.approx(0.5, abs=0.01)
        assert settle < delay + 10e-12
    with pytest.raises(SpiceError):                 # a pad that never moves
        driver.measure_edges(t, np.zeros_like(t), times)


def test_sampling_times_follow_the_delay_code_and_wrap_within_half_a_ui():
    ui = stage.UI
    st = {"even_phase": 10e-12, "odd_phase": 12e-12, "delay": 2e-12 * np.arange(64)}
    ts = stage.sampling_times(st, launch=5e-12, centre=500e-12)
    assert np.all(np.abs(ts - 500e-12) <= ui / 2 + 1e-15)
    # modulo the UI the instant moves with the code, the odd phase 2 ps after the even
    assert ((ts[1, 0] - ts[0, 0]) % ui) == pytest.approx(2e-12)
    assert ((ts[0, 1] - ts[0, 0]) % ui) == pytest.approx(2e-12)
    assert (ts[0, 0] % ui) == pytest.approx((10e-12 - 5e-12) % ui)


def test_measures_refuse_garbled_or_missing_values():
    assert decks.measures("MEAS a 1.5\nMEAS b -2e-3\n") == {"a": 1.5, "b": -2e-3}
    with pytest.raises(SpiceError):
        decks.measures("MEAS a nan-ish\n")
    for garbled in ("MEAS a nan\n", "MEAS a inf\n", "MEAS a -1e31\n"):
        with pytest.raises(SpiceError):
            decks.measures(garbled)

    with pytest.raises(SpiceError):
        decks.need({"a": 1.0}, ["a", "b"], "deck")
    with pytest.raises(SpiceError):
        decks.code_bits(64, 6)
    assert decks.code_bits(5, 6) == [0, 0, 0, 1, 0, 1]


@pytest.mark.parametrize("eye, expect_mv", [("lower", 3.0), ("upper", 4.0)])
def test_trim_residual_picks_the_worst_slicer_of_the_eye(eye, expect_mv):
    dac = np.arange(64) * 4e-3                     # 4 mV a code
    # extremes per slicer and level at the trained delay: the lower eye from 60 to 80 mV (centre
    # 70), the upper from 120 to 140 mV (centre 130)
    lo = np.tile([0.0, 0.080, 0.140], (4, 1))
    hi = np.tile([0.060, 0.120, 0.200], (4, 1))
    refs = [18, 18, 33, 33]                        # 72, 72, 132, 132 mV
    offsets = [0.0, -1e-3, -2e-3, 5e-3]            # thresholds 72, 73, 134, 127 mV
    # residuals +2, +3 (the lower eye's worse is its second slicer), +4, -3 (the upper's, its first)
    res, margins = stage.trim_residual(dac, offsets, refs, lo, hi, eye)
    assert res == pytest.approx(expect_mv * 1e-3)
    assert margins == pytest.approx([8e-3, 7e-3, 6e-3, 7e-3])


def test_refdac_settling_of_a_single_pole_over_its_full_scale():
    from model import refdac
    # 1 ns, a 0.25 V full scale to within 1.953 mV (half of 3.906 mV): ln(128) tau = 4.852 ns
    assert refdac.settling(1e-9, 0.25, 0.25 / 128) == pytest.approx(4.852e-9, rel=1e-3)
    assert refdac.settling(2e-9, 0.25, 0.25 / 128) == pytest.approx(9.704e-9, rel=1e-3)
    assert refdac.settling(1e-6, 0.25, 0.25 / 128) > 64e-9      # a microsecond pole (a decoupling capacitor 1000x too large)
    assert refdac.settling(1e-9, 1e-3, 2e-3) == 0.0               # a departure within the tolerance
    for bad in ((0.0, 0.25, 1e-3), (-1e-9, 0.25, 1e-3), (1e-9, float("nan"), 1e-3), (1e-9, 0.25, 0.0),
                (float("inf"), 0.25, 1e-3)):
        with pytest.raises(SpiceError):
            refdac.settling(*bad)


def test_refdac_nodeset_holds_each_node_at_its_code():
    from model import refdac
    line, = refdac.nodeset("xd5", "o5", 5, 0.7, 0.5)     # 5 = 000101
    assert line.startswith(".nodeset ")
    assert "v(o5)=0.0195312" in line
    assert "v(xd5.s0)=0.5" in line and "v(xd5.s1)=0 " in line and "v(xd5.s2)=0.5" in line
    assert "v(xd5.cb0)=0 " in line and "v(xd5.cb1)=0.7" in line and "v(xd5.s5)=0 " in line


class _Deckless:
    vddq = 0.5

    def includes(self, *levels):
        return []


def _pull_up_share(deck, tag):
    """The share of the driver pulling up in one copy of the level deck: a full leg is three
    thirds; a leg is on when any of its gates is at hi."""
    up = down = 0
    for line in deck.splitlines():
        parts = line.split()
        if not parts or not parts[0].endswith(f"_{tag}") or parts[-1] not in ("driver_leg", "driver_leg3"):
            continue
        weight = 3 if parts[-1] == "driver_leg" else 1
        if "hi" in parts[3:8]:
            if parts[1] == "vddq":
                up += weight
            else:
                down += weight
    return up, down


@pytest.mark.parametrize("f", range(8))
def test_driver_level_deck_ffe_bits_are_slices(f):
    """The new driver's FFE: code bit k turns slice k to the tap, weight a = bits set / 9, and
    every copy keeps 18 thirds on (constant impedance): u = (1 - a) x/2 + a (2 - x1)/2."""
    codes = {k: 31 for k in ("zq_a", "zq_b", "zq_c", "zq_d")}
    deck, copies = driver.level_deck(_Deckless(), codes)
    a = bin(f).count("1") / 9
    assert driver.tap_weight(f) == pytest.approx(a)
    assert driver.tap_slices(f) == [k for k in range(3) if f & (1 << k)]
    pairs = [(x, p) for x in range(3) for p in range(3)] if f else [(x, 1) for x in range(3)]
    for x, p in pairs:
        up, down = _pull_up_share(deck, f"{x}{p}{f}")
        assert up + down == 18
        assert up / 18 == pytest.approx((1 - a) * x / 2 + a * (2 - p) / 2)


def test_driver_tap_slice_moves_with_its_bit():
    codes = {k: 31 for k in ("zq_a", "zq_b", "zq_c", "zq_d")}
    deck, _ = driver.level_deck(_Deckless(), codes)
    on = lambda name: "hi" in next(l for l in deck.splitlines() if l.startswith(name + " ")).split()[3:8]
    # high after a high at code 4: slice 2 on the tap (its A third-leg off), slices 0 and 1 not
    assert not on("xAt2_224") and on("xAt0_224") and on("xAt1_224")
    assert not on("xAt0_221") and on("xAt2_221")     # code 1: slice 0 on the tap
    with pytest.raises(SpiceError):
        driver.tap_slices(8)


def test_pads_sending_driver_is_the_new_driver_at_the_middle_level():
    """The sending pad carries each group's two full legs and three third-legs, A and C on
    (9 thirds each), B and D off, and no added FFE legs."""
    from model import pads
    codes = {k: 31 for k in ("zq_a", "zq_b", "zq_c", "zq_d")}
    deck = pads.deck(_Deckless(), codes)
    on = {g: 0 for g in "abcd"}
    cells = {"driver_leg": 0, "driver_leg3": 0}
    for line in deck.splitlines():
        parts = line.split()
        if parts and parts[-1] in cells and "ptx" in parts[1:3]:
            cells[parts[-1]] += 1
            if "hi_tx" in parts[3:8]:
                on[parts[0][1]] += 3 if parts[-1] == "driver_leg" else 1
    assert cells == {"driver_leg": 8, "driver_leg3": 12}
    assert on == {"a": 9, "b": 0, "c": 9, "d": 0}


def test_pads_receiving_pad_carries_the_idle_driver_and_each_pad_stands_alone():
    """The receiving pad carries the driver's legs as the driver has them (two full legs and
    three third-legs a group, six full legs' worth a side), every gate at vss; and the two pads
    share no net but ground and the ideal supplies, so that each pad's admittance is its own."""
    from model import pads
    codes = {k: 31 for k in ("zq_a", "zq_b", "zq_c", "zq_d")}
    deck = pads.deck(_Deckless(), codes)
    cells = {("up", "driver_leg"): 0, ("up", "driver_leg3"): 0, ("down", "driver_leg"): 0, ("down", "driver_leg3"): 0}
    parent = {}

    def root(n):
        while parent.setdefault(n, n) != n:
            n = parent[n]
        return n

    for line in deck.splitlines():
        parts = line.split()
        if not parts or parts[0][0] in "*.+" or parts[0].startswith(("let", "echo", "ac")):
            continue
        nets = parts[1:-1] if parts[0][0] == "x" else parts[1:3]
        if parts[-1] in ("driver_leg", "driver_leg3") and "prx" in parts[1:3]:
            cells[("up" if parts[2] == "prx" else "down", parts[-1])] += 1
            assert parts[3:8] == ["0"] * 5, line
        inner = [n for n in nets if n not in ("0", "vdd", "vddq")]
        for a, b in zip(inner, inner[1:]):
            parent[root(a)] = root(b)
    assert cells == {("up", "driver_leg"): 4, ("up", "driver_leg3"): 6, ("down", "driver_leg"): 4, ("down", "driver_leg3"): 6}
    assert root("ptx") != root("prx")


def _stopped_strobe_waves(path=False):
    """A strobe run whose bench source runs from T_RESTART but whose receiver output never moves
    (path=False: the path after it not run, as waves() gives it), or whose receiver toggles but
    whose slicer clocks never move (path=True: the path's run from 1.9 ns)."""
    t = np.arange(0.0, strobe.T_END, 1e-12)
    src = np.where((t > strobe.T_RESTART) & ((t - strobe.T_RESTART) % strobe.PERIOD < strobe.PERIOD / 2), 0.7, 0.0)
    rec = {"time": t, "v(sck)": src, "v(sckb)": 0.7 - src, "v(rx)": src if path else np.zeros_like(t),
           "v(prp)": src, "v(prn)": 0.7 - src}
    if not path:
        return {"receiver": rec, "start": None}
    tp = t[t >= 1.9e-9]
    return {"receiver": rec, "start": 1.9e-9, "time": tp, "v(cke_b)": np.full_like(tp, 0.7), "v(cko_b)": np.full_like(tp, 0.7)}


def test_a_strobe_that_does_not_restart_in_the_strobe_run_raises_no_restart():
    ctx = type("Ctx", (), {"vdd": 0.7})()
    for path in (False, True):
        with pytest.raises(strobe.NoRestart) as stopped:
            strobe.measure(ctx, _stopped_strobe_waves(path), 10e-12, 4e-3, 1e-9, 0.3e-9)
        assert stopped.value.settle is None and "has not restarted" in str(stopped.value)


def test_the_receiver_run_tells_a_stopped_receiver_before_the_path_runs():
    """restarted(): no gap of three quarters of a period between crossings in the last
    PATH_PERIODS before the switch; a receiver that stops one period early, skips one edge, or
    never moves, has not restarted."""
    rec = _stopped_strobe_waves(True)["receiver"]
    t, rx = rec["time"], rec["v(rx)"]
    assert strobe.restarted(t, rx, 0.7)
    assert not strobe.restarted(t, np.zeros_like(t), 0.7)
    early = np.where(t < strobe.T_SWITCH - strobe.PERIOD, rx, rx[np.searchsorted(t, strobe.T_SWITCH - strobe.PERIOD)])
    assert not strobe.restarted(t, early, 0.7)
    # one edge missing (a period's output held) in the middle of the window
    mid = strobe.T_SWITCH - 5 * strobe.PERIOD
    skip = np.where((t > mid) & (t < mid + strobe.PERIOD), rx[np.searchsorted(t, mid)], rx)
    assert not strobe.restarted(t, skip, 0.7)
    # a toggling output whose edges sit right on the periods' boundaries still passes
    shifted = np.interp(t - (strobe.T_SWITCH - strobe.PATH_PERIODS * strobe.PERIOD) % (strobe.PERIOD / 2), t, rx)
    assert strobe.restarted(t, shifted, 0.7)
    # where the path's run starts: in the middle of the latest half period before PATH_PERIODS
    # before the switch in which rx rests at its idle rail (low here; high for the inverse)
    nominal = strobe.T_SWITCH - strobe.PATH_PERIODS * strobe.PERIOD
    for wave, rail in ((rx, 0.0), (0.7 - rx, 0.7)):
        start = strobe.path_start(t, wave, 0.7)
        assert nominal - strobe.PERIOD <= start <= nominal
        assert np.interp(start, t, wave) == pytest.approx(rail)
        x, _ = strobe.crossings(t, wave, 0.35)
        assert np.min(np.abs(x - start)) == pytest.approx(strobe.PERIOD / 4, abs=2e-12)
    with pytest.raises(SpiceError):
        strobe.path_start(t, np.zeros_like(t), 0.7)


def _restart_record(n_periods, settles=True, stop=False):
    """A long restart record: the bench source from T_RESTART, and a receiver output whose edges
    follow the source's crossings by 30 ps + 20 ps exp(-n / 20) at period n (the rise) and 1 ps
    later (the fall); settles=None: exp(-n / 200), a slow decay; settles=False: 30 and 50 ps in
    turn; stop=True: the output never moves."""
    period, vdd = strobe.PERIOD, 0.7
    t = np.arange(0.0, strobe.T_RESTART + (n_periods + 0.5) * period, 0.5e-12)
    src_t, src_v = [0.0], [0.0]
    for k in range(2 * n_periods + 1):               # the source's crossings at T_RESTART + k period / 2
        edge = strobe.T_RESTART + k * period / 2
        src_t += [edge - 2e-12, edge + 2e-12]
        src_v += [src_v[-1], vdd - src_v[-1]]
    src = np.interp(t, src_t, src_v)
    knots_t, knots_v, level = [0.0], [0.0], 0.0
    for n in range(n_periods):
        lag = 30e-12 + (20e-12 * np.exp(-n / 200) if settles is None else
                        20e-12 * np.exp(-n / 20) if settles else 20e-12 * (n % 2))
        for k, extra in ((0, 0.0), (1, 1e-12)):
            edge = strobe.T_RESTART + n * period + k * period / 2 + lag + extra
            knots_t += [edge - 2e-12, edge + 2e-12]
            knots_v += [level, vdd - level]
            level = vdd - level
    rx = np.zeros_like(t) if stop else np.interp(t, knots_t, knots_v)
    return t, src, vdd - src, rx


def test_restart_settling_of_a_known_decay():
    t, sck, sckb, rx = _restart_record(200)
    settle, settled = strobe.restart_settling(t, sck, sckb, rx, 0.7, span=200 * strobe.PERIOD)
    # 20 ps exp(-n / 20) <= 1 ps from n = 60: the 60th period's edge (the fall 1 ps and half a
    # period later), 7.5 ns after the restart
    assert settled
    assert settle == pytest.approx(60 * strobe.PERIOD + strobe.PERIOD / 2 + 31e-12, abs=2e-12)


def test_restart_settling_of_a_receiver_stopped_or_still_moving_is_beyond_the_run():
    span = 200 * strobe.PERIOD
    for record in (_restart_record(200, stop=True), _restart_record(200, settles=False)):
        t, sck, sckb, rx = record
        assert strobe.restart_settling(t, sck, sckb, rx, 0.7, span=span) == (span + strobe.PERIOD, False)
    # the specification's 64 word clocks lie inside the long run
    assert strobe.RESTART_SPAN > 64e-9


def test_restart_settling_of_a_slow_decay_is_carried_on_past_the_run():
    # 30 ps + 20 ps exp(-n / 200): within 1 ps from n = 200 ln 20 = 599 periods (74.9 ns), far
    # past a run of 300 periods (37.5 ns), whose last windows show the decay
    period = strobe.PERIOD
    t, sck, sckb, rx = _restart_record(300, settles=None)
    settle, settled = strobe.restart_settling(t, sck, sckb, rx, 0.7, span=300 * period)
    assert not settled
    assert settle == pytest.approx(599 * period, rel=0.03)
    # the same record cut at 150 periods: its own decay carried on gives about the same time
    t, sck, sckb, rx = _restart_record(150, settles=None)
    settle2, _ = strobe.restart_settling(t, sck, sckb, rx, 0.7, span=150 * period)
    assert settle2 == pytest.approx(599 * period, rel=0.05)



# ---------------------------------------------------------------- the ZQ comparator's DC servo
def _dc_measures(units, offsets, residual=1e-4):
    """dc_deck's measures for units at offsets (V): each pin at vref - offset."""
    m = {}
    for u, off in zip(units, offsets):
        vr = {"C": 0.125, "A": 0.114, "D": 0.071, "B": 0.230}[u.step]
        m.update({f"off{u.tag}": off, f"vr{u.tag}": vr, f"res{u.tag}": 0.15 + residual, f"ren{u.tag}": 0.15,
                  f"ir{u.tag}": -1e-11})
    return m


def test_zq_dc_offsets_read_in_both_orders():
    units = [zq.Unit("a", "C", 0.1), zq.Unit("b", "D", 0.1, 12)]
    for offsets in ((+2.7e-3, -0.9e-3), (-0.9e-3, +2.7e-3)):
        got = zq.dc_read(_dc_measures(units, offsets), units)
        assert got["a"] == pytest.approx(offsets[0], abs=1e-9) and got["b"] == pytest.approx(offsets[1], abs=1e-9)


def test_zq_dc_read_refuses_an_open_servo_a_far_pin_or_a_missing_measure():
    units = [zq.Unit("a", "C", 0.1)]
    with pytest.raises(SpiceError, match="did not close"):
        zq.dc_read(_dc_measures(units, [1e-3], residual=0.3), units)
    with pytest.raises(SpiceError, match="reach"):
        zq.dc_read(_dc_measures(units, [0.08]), units)
    m = _dc_measures(units, [1e-3])
    with pytest.raises(SpiceError, match="draws"):
        zq.dc_read(m | {"ira": 1e-9}, units)                # 1 nA x 28 kohm: 28 uV
    del m["vra"]
    with pytest.raises(SpiceError, match="missing"):
        zq.dc_read(m, units)
    with pytest.raises(SpiceError):
        decks.measures("MEAS vra 0.12\nMEAS offa nan\n")
    with pytest.raises(SpiceError, match="missing"):
        zq.dc_read(m | {"vra": 0.125}, units, nodes=True)          # no operating point echoed


def test_zq_dc_deck_servo_sign_short_trim_enable_and_starting_guess():
    units = [zq.Unit("s1C", "C", 0.1247, cmp="zq_cmp_s1", ref="zq_ref_s1", pre="zq_pre_s1"),
             zq.Unit("s1D", "D", 0.0712, 41, cmp="zq_cmp_s1", ref="zq_ref_s1", pre="zq_pre_s1"),
             zq.Unit("s1B", "B", 0.2301, -1, cmp="zq_cmp_s1", ref="zq_ref_s1", pre="zq_pre_s1")]
    deck = zq.dc_deck(["* header"], units)
    g, g2 = f"{zq.SERVO_GAIN:g}", f"{zq.STAGE2_GAIN:g}"
    assert f"bsvs1C sis1C 0 v=v(vrs1C)+{g}*((1-v(blend))*{g2}*(v(xcs1C.a2n)-v(xcs1C.a2p))+v(blend)*(v(cns1C)-v(cps1C)))" in deck
    assert "dc vblend 0 1 1" in deck and 'let m_offs1C = w_offs1C[1]' in deck
    # the pre-amplifier alone (no clocked device), short low, the unit's trim, en high
    zeros = " ".join(["0"] * 6)
    assert f"xcs1C ins1C vrs1C 0 {zeros} {zeros} vdd cps1C cns1C vdd 0 zq_pre_s1" in deck
    assert f"xcs1D ins1D vrs1D 0 vdd 0 vdd 0 0 vdd {zeros} vdd cps1D cns1D vdd 0 zq_pre_s1" in deck     # +41 = 101001
    assert f"xcs1B ins1B vrs1B 0 {zeros} 0 0 0 0 0 vdd vdd cps1B cns1B vdd 0 zq_pre_s1" in deck        # -1 on tn0
    assert "zq_cmp" not in deck and "zq_ref" not in deck and "vxrs1C vrs1C 0 0.1247" in deck
    assert f"rins1C sis1C ins1C {zq.R_PIN['C']:g}" in deck and ".nodeset" not in deck and "MEAS ns1C_a3p" not in deck
    with_nodes = zq.dc_deck(["* header"], units, nodes=True)
    assert 'let w_ns1C_a3p = v(xcs1C.a3p)' in with_nodes and 'let m_ns1C_a3p = w_ns1C_a3p[0]' in with_nodes
    assert 'let w_ns1C_cp = v(cps1C)' in with_nodes                 # the outputs are the cell's ports
    ns = {n: 0.1 for n in zq.DC_NODES + zq.OUT_NODES} | {"pin": 0.125, "vr": 0.125}
    deck = zq.dc_deck(["* header"], units, {"C": ns, "D": ns | {"gp": 0.2}, "B": ns})
    assert deck.count(".nodeset") == 3 and "v(xcs1D.gp)=0.2" in deck and "v(xcs1C.gp)=0.1 " in deck
    with pytest.raises(ValueError):
        zq.dc_deck(["* header"], units + [units[0]])
    with pytest.raises(ValueError):
        zq.dc_deck(["* header"], [zq.Unit("z", "C", 0.0)])          # no reference given


def test_zq_trim_pins_are_signed_and_msb_first():
    assert zq.trim_pins(0) == ["0"] * 12
    assert zq.trim_pins(1) == ["0"] * 5 + ["vdd"] + ["0"] * 6
    assert zq.trim_pins(-32) == ["0"] * 6 + ["vdd"] + ["0"] * 5
    assert zq.trim_pins(63) == ["vdd"] * 6 + ["0"] * 6 and zq.trim_pins(-63) == ["0"] * 6 + ["vdd"] * 6
    for bad in (64, -64, 1.0, "3"):
        with pytest.raises(ValueError):
            zq.trim_pins(bad)


# a stand-in pre-amplifier with a known offset and a known trim: op - on = GAIN x (inp - inn +
# OFFSET - s(t)), s(t) = sign(t) n / (c0 + c1 n) with n = |t| from the tp (t > 0) or tn (t < 0)
# pins (the trim's form, its two sides' coefficients apart), and its second stage's a2p - a2n =
# 25 x the same, as the servo's first point reads it; the reference 0.125 V
STAND_IN = """.param cwire=1e-16 cscale=1 vdd=0.7 vddq=0.5
.subckt fake_pre inp inn short tp5 tp4 tp3 tp2 tp1 tp0 tn5 tn4 tn3 tn2 tn1 tn0 en op on vdd vss
bp p 0 v=32*(v(tp5)>0.35)+16*(v(tp4)>0.35)+8*(v(tp3)>0.35)+4*(v(tp2)>0.35)+2*(v(tp1)>0.35)+(v(tp0)>0.35)
bn n 0 v=32*(v(tn5)>0.35)+16*(v(tn4)>0.35)+8*(v(tn3)>0.35)+4*(v(tn2)>0.35)+2*(v(tn1)>0.35)+(v(tn0)>0.35)
bs s 0 v=v(p)/({p0}+{p1}*v(p))-v(n)/({n0}+{n1}*v(n))
ep xop 0 vol='0.15 + 0.5 * {g} * (v(inp) - v(inn) + {off} - v(s))'
en xon 0 vol='0.15 - 0.5 * {g} * (v(inp) - v(inn) + {off} - v(s))'
e2p xa2p 0 vol='0.15 + 0.5 * 25 * (v(inp) - v(inn) + {off} - v(s))'
e2n xa2n 0 vol='0.15 - 0.5 * 25 * (v(inp) - v(inn) + {off} - v(s))'
* each output through 10 kohm, as the cell's loads
rop xop op 10k
ron xon on 10k
ra2p xa2p a2p 10k
ra2n xa2n a2n 10k
* the cell's other internal nodes, which the model's starting guess names
rpb pb 0 1k
rnb nb 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 t4 0 1k
ra1p a1p 0 1k
ra1n a1n 0 1k
ra3p a3p 0 1k
ra3n a3n 0 1k
rgp gp 0 1k
rgn gn 0 1k
.ends
"""
# about the cell's: 0.17 mV a code at 0, 11 mV at 63 (c0 = 1 / 0.17 mV, c1 from s(63) = 11 mV)
FIT_P = (1 / 1.7e-4, (63 / 11e-3 - 1 / 1.7e-4) / 63)
FIT_N = (1 / 1.5e-4, (63 / 9e-3 - 1 / 1.5e-4) / 63)


def _stand_in(tmp_path, gain=600.0, off=2.5e-3, fit_p=FIT_P, fit_n=FIT_N):
    text = STAND_IN
    for k, v in {"{g}": gain, "{off}": off, "{p0}": fit_p[0], "{p1}": fit_p[1], "{n0}": fit_n[0], "{n1}": fit_n[1]}.items():
        text = text.replace(k, f"{v:.10g}")
    (tmp_path / "cells.sp").write_text(text)

    class Ctx:
        def includes(self):
            return [f".include {tmp_path / 'cells.sp'}"]

        def run(self, deck, name):
            return run(deck.replace("set num_threads=1", ""), tmp_path, name)
    return Ctx()


@pytest.mark.parametrize("gain, off", [(600.0, 2.5e-3), (600.0, -4.0e-3), (1.0, 2.5e-3)])
def test_zq_dc_servo_on_ngspice_known_offset_and_the_error_it_leaves(tmp_path, gain, off):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    ctx = _stand_in(tmp_path, gain, off)
    units = [zq.Unit("k0", "C", 0.125, pre="fake_pre"), zq.Unit("k1", "C", 0.125, 20, pre="fake_pre")]
    m = decks.measures(ctx.run(zq.dc_deck(ctx.includes(), units), "servo"))
    got = zq.dc_read(m, units)
    left = 1.0 / (1.0 + zq.SERVO_GAIN * gain)          # the loop leaves offset / (1 + G A)
    assert got["k0"] == pytest.approx(off * (1 - left), rel=1e-4)
    s20 = 20 / (FIT_P[0] + FIT_P[1] * 20)
    assert got["k1"] == pytest.approx((off - s20) * (1 - left), rel=1e-4, abs=1e-9)
    assert m["vrk0"] == pytest.approx(0.125, rel=1e-6)


def test_zq_comparator_on_ngspice_gives_the_known_offset_and_trim_table(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    vref = {"C": 0.125, "A": 0.115, "D": 0.071, "B": 0.231}
    got = zq.comparator(_stand_in(tmp_path, 600.0, -3.1e-3), vref, pre="fake_pre")
    left = 1.0 / (1.0 + zq.SERVO_GAIN * 600.0)
    for st in zq.STEPS:
        assert got["offset"][st] == pytest.approx(-3.1e-3 * (1 - left), rel=1e-4)
        assert got["trim"][(st, 0)] == 0.0
        for t in (1, 5, 17, 40, 63):
            # the table's sign (t > 0 raises the shift) and slope, each side its own
            assert got["trim"][(st, t)] == pytest.approx(t / (FIT_P[0] + FIT_P[1] * t) * (1 - left), rel=1e-3)
            assert got["trim"][(st, -t)] == pytest.approx(-t / (FIT_N[0] + FIT_N[1] * t) * (1 - left), rel=1e-3)
    assert set(got["trim"]) == {(st, t) for st in zq.STEPS for t in range(-63, 64)}
    assert zq.records(vref, got, {})["zq_trim"][("D", -63)] == pytest.approx(-9e-3, rel=1e-3)


def test_zq_comparator_refuses_a_trim_that_runs_the_wrong_way(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    neg = (-FIT_P[0], -FIT_P[1])                          # tp lowers the shift: the sides crossed
    with pytest.raises(SpiceError, match="positive"):
        zq.comparator(_stand_in(tmp_path, 600.0, 1e-3, fit_p=neg), {"C": 0.125, "A": 0.115, "D": 0.071, "B": 0.231},
                      pre="fake_pre")
