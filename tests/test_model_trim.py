"""Tests of the model's part in the slicers' trims and the lane's neighbours: the trim table's
block run (model.slicer: the trim's width from the netlist, the trim nets, the copies, the deck's
assembly, the trip points read from the waveforms, the table), the residual after trim over the
offset sweep (model.residual), the stage's helpers (the budget given the greatest delay step,
the neighbours' worst alignment, each slicer's trim rise), the view's trim records, the model's
waveform with a phase for each neighbour, and the lane bench's codes and deck (the trims and the
neighbours' shifts)."""
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from icdqlink.spice import SpiceError
from model import budget, pattern, pda, residual, slicer, stage, view

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12


# ---------------------------------------------------------------- the stage's budget call
def test_the_stages_budget_is_given_the_greatest_delay_step(monkeypatch):
    # the trained instant lies within half of the largest step of the one aimed at: the budget
    # must get the greatest step, whatever the steps' order (a halved or a least step fails)
    seen = []
    monkeypatch.setattr(stage.budget, "table", lambda *args: seen.append(args) or ([], 0.0, 0.0))
    for steps in ([1e-12, 3e-12, 2e-12], [3e-12, 2e-12, 1e-12], [2e-12, 1e-12, 3e-12]):
        stage.eye_budget("r", "times", "lower", 1e-3, 2e-3, 0.5e-12, {"duty": 0.4e-12, "steps": np.array(steps)})
    assert [a[-1] for a in seen] == [3e-12] * 3
    assert all(a[2:7] == ("lower", 1e-3, 2e-3, 0.5e-12, 0.4e-12) for a in seen)


def test_every_budget_of_the_stage_goes_through_its_one_call():
    text = (ROOT / "model" / "stage.py").read_text()
    assert len(re.findall(r"\bbudget\.table\(", text)) == 1
    assert len(re.findall(r"\beye_budget\(", text)) >= 3          # its definition and both uses


def _responses():
    t = np.arange(0.0, 8e-9, 0.25e-12)
    ramp = np.clip((t - 1e-9) / 10e-12 + 0.5, 0, 1) * 0.5
    v = np.array([[0.0] * 3, [0.2] * 3, [0.4] * 3])
    return pda.Responses(t, ramp, ramp, v, UI, (0.0, 0.0))


def test_the_budgets_quantisation_row_is_the_greatest_step():
    r = _responses()
    centre = pda.symbol_centre(r)
    times = centre + np.arange(-UI, UI, 0.25e-12)
    for steps in ([1.5e-12, 2.9e-12, 2.1e-12], [2.9e-12, 1.5e-12]):
        rows, _, left_h = stage.eye_budget(r, times, "upper", 0.0, 1e-3, 0.3e-12, {"duty": 1e-12, "steps": np.array(steps)})
        q = {row.name: row for row in rows}
        assert q["delay-step quantisation"].horizontal == pytest.approx(2.9e-12)
        assert q["duty (odd against even)"].horizontal == pytest.approx(1e-12)


# ---------------------------------------------------------------- the neighbours' worst alignment
def test_the_neighbours_worst_phase_lands_on_the_victims_sampling_instant():
    # a neighbour pulse with one peak at 300 ps: its worst phase puts one of its symbols' peaks
    # on the victim's sampling instant; a shift of the wrong sign would put it elsewhere
    t = np.arange(0.0, 2e-9, 0.5e-12)
    tau = 300e-12
    x = np.exp(-((t - tau) / 5e-12) ** 2)
    lo, hi, phi = pda.crosstalk_extremes(t, x, UI, 0.25)
    assert phi == pytest.approx(tau % UI, abs=1e-12)
    for ts, default in ((410e-12, 37.5e-12), (433e-12, -12e-12)):
        phases, shifts = stage.neighbour_alignment([phi], float(t[0]), ts, default)
        k_peak = (ts - phases[0] - tau) / UI
        assert k_peak == pytest.approx(round(k_peak), abs=0.02)          # a symbol's peak at ts
        assert -UI / 2 <= shifts[0] < UI / 2 and phases[0] == pytest.approx(default + shifts[0])
    # known answers: worst phases 5 and 20 ps, the sample at 100 ps, the bench's launch 37.5 ps
    phases, shifts = stage.neighbour_alignment([5e-12, 20e-12], 0.0, 100e-12, 37.5e-12)
    assert shifts == pytest.approx([-5e-12, -20e-12], abs=1e-18)
    assert phases == pytest.approx([32.5e-12, 17.5e-12], abs=1e-18)


def test_the_models_waveform_takes_a_phase_for_each_neighbour():
    t = np.arange(0.0, 4e-9, 0.5e-12)
    e = np.clip((t - 0.5e-9) / 10e-12 + 0.5, 0, 1) * 0.5
    v = np.array([[0.0] * 3, [0.2] * 3, [0.4] * 3])
    x1 = np.exp(-((t - 0.7e-9) / 8e-12) ** 2) * 0.01
    x2 = np.exp(-((t - 0.9e-9) / 8e-12) ** 2) * 0.02
    victim, n1, n2 = pattern.symbols(40, 0x7F), pattern.symbols(40, 0x35), pattern.symbols(40, 0x5A)
    zero = np.zeros_like(t)
    _, both = pattern.waveform(t, e, e, v, [x1, x2], 0.25, victim, [n1, n2], [10e-12, -20e-12])
    _, base = pattern.waveform(t, e, e, v, [zero, zero], 0.25, victim, [n1, n2], 0.0)
    _, one = pattern.waveform(t, e, e, v, [x1, zero], 0.25, victim, [n1, n2], [10e-12, 0.0])
    _, two = pattern.waveform(t, e, e, v, [zero, x2], 0.25, victim, [n1, n2], [0.0, -20e-12])
    assert both == pytest.approx(one + two - base, abs=1e-12)
    _, same = pattern.waveform(t, e, e, v, [x1, x2], 0.25, victim, [n1, n2], 10e-12)
    _, pair = pattern.waveform(t, e, e, v, [x1, x2], 0.25, victim, [n1, n2], [10e-12, 10e-12])
    assert same == pytest.approx(pair)
    with pytest.raises(ValueError):
        pattern.waveform(t, e, e, v, [x1, x2], 0.25, victim, [n1, n2], [10e-12])


# ---------------------------------------------------------------- the trim rise and the view
def test_trim_rise_takes_each_slicers_own_code():
    table = [[0.001 * (c - 8) + 0.01 * s for c in range(16)] for s in range(4)]
    assert stage.trim_rise(table, [8, 0, 15, 3]) == pytest.approx([0.0, -0.008 + 0.01, 0.007 + 0.02, -0.005 + 0.03])
    with pytest.raises(SpiceError):
        stage.trim_rise(table, [8, 8, 8])


def _train_data():
    d = {"corner": "tt", "vddq": 0.5, "zq_ref_ohm": 300.0,
         "zq_vref": {"C": 0.1228, "A": 0.1149, "D": 0.0707, "B": 0.2312},
         "zq_offset": {s: 1.5e-3 + 1e-4 * k for k, s in enumerate(view.STEPS)},
         "zq_trim": {(s, t): 1.7e-4 * t for s in view.STEPS for t in view.ZQ_TRIMS},
         "zq_r": {(s, leg, c): 2000.0 / (1 + c) for s in view.STEPS for leg in view.LEGS_OF_STEP[s] for c in range(32)}}
    d.update(dac=[k * 0.5 / 128 for k in range(64)], slicer_offset=[1e-3, -1e-3, 2e-3, 0.0],
             slicer_trim={(s, c): 2e-3 * (c - 8) + 1e-4 * s for s in range(4) for c in range(view.TRIM_CODES)},
             eye={(c, s): (0.0, 0.01, 0.1, 0.12, 0.2, 0.21) for c in range(64) for s in range(4)},
             ffe=3, settle_word_clocks=2)
    return d


def test_the_view_carries_the_trim_table_whole(tmp_path):
    d = _train_data()
    back = view.read(view.write(tmp_path / "v.txt", d, "train"), "train")
    assert back["slicer_trim"][(2, 15)] == pytest.approx(2e-3 * 7 + 2e-4)
    text = (tmp_path / "v.txt").read_text()
    (tmp_path / "w.txt").write_text("\n".join(l for l in text.splitlines() if not l.startswith("slicer_trim 3 5 ")))
    with pytest.raises(SpiceError, match="missing"):
        view.read(tmp_path / "w.txt", "train")                     # a code of a slicer missing
    (tmp_path / "x.txt").write_text("\n".join(l for l in text.splitlines() if not l.startswith("slicer_trim ")))
    assert view.read(tmp_path / "x.txt", "train")["slicer_trim"] == {}   # an earlier model's view: none
    del d["slicer_trim"][(1, 0)]
    with pytest.raises(SpiceError):
        view.write(tmp_path / "y.txt", d, "train")


def test_the_view_writes_each_dqs_own_slicers(tmp_path):
    d = _train_data()
    d["dq"] = {3: {"offset": [0.01, 0.02, 0.03, 0.04], "trim": [[1e-3 * c] * 1 for c in range(16)] and
                   [[1e-3 * c for c in range(16)] for _ in range(4)], "dac": [0.004 * k for k in range(64)]}}
    lines = view.write(tmp_path / "v.txt", d, "train").read_text().splitlines()
    assert "dq_offset 3 2 0.03" in lines and "dq_trim 3 1 15 0.015" in lines and "dq_dac 3 0 63 0.252" in lines
    assert sum(l.startswith("dq_trim ") for l in lines) == 4 * 16 and sum(l.startswith("dq_dac ") for l in lines) == 4 * 64
    d["dq"][3]["trim"][2] = d["dq"][3]["trim"][2][:-1]
    with pytest.raises(SpiceError):
        view.write(tmp_path / "w.txt", d, "train")


# ---------------------------------------------------------------- the trim table's block run
NETLIST = """* cells
.subckt rx_ckbuf a b c
.ends
.subckt strongarm inp inn ck_b trim3 trim2 trim1 trim0 q q_b vdd vss
NM1 x1 inp t vdd pmos_rvt nfin=4 l=21n
.ends
"""


def _ctx(tmp_path, netlist=NETLIST):
    (tmp_path / "cells.spice").write_text(netlist)
    (tmp_path / "header.spice").write_text("* header\n")
    return SimpleNamespace(netlist=tmp_path / "cells.spice", vdd=0.7, vddq=0.5,
                           includes=lambda *levels: [f".include {tmp_path / 'header.spice'}",
                                                     f".include {tmp_path / 'cells.spice'}"])


def test_the_trims_width_is_the_slicers_own(tmp_path):
    assert slicer.trim_width(_ctx(tmp_path)) == (4, ["trim3", "trim2", "trim1", "trim0"])
    three = NETLIST.replace("trim3 trim2 trim1 trim0", "trim2 trim1 trim0")
    assert slicer.trim_width(_ctx(tmp_path, three))[0] == 3
    for bad in (NETLIST.replace("trim3 trim2 trim1 trim0", "trim0 trim1 trim2 trim3"),
                NETLIST.replace(" trim3 trim2 trim1 trim0", ""), NETLIST.replace("strongarm", "other")):
        with pytest.raises(SpiceError):
            slicer.trim_width(_ctx(tmp_path, bad))


def test_trim_nets_most_significant_first():
    assert slicer.trim_nets(8, 4) == "vdd 0 0 0"
    assert slicer.trim_nets(5, 4) == "0 vdd 0 vdd"
    assert slicer.trim_nets(3, 2) == "vdd vdd"
    with pytest.raises(SpiceError):
        slicer.trim_nets(16, 4)


def test_the_trim_copies_and_the_table():
    copies = slicer.trim_copies([14, 15, 41, 40], 4)
    assert len(copies) == 32 and copies[0] == ("k0_0", 0, 14, 0) and copies[-1] == ("k2_15", 2, 41, 15)
    # trips: slicer 0 at 60 mV + 2 mV a code, slicer 2 at 180 mV - 1 mV a code (a trim of either sign)
    trips = {f"k0_{k}": 0.060 + 0.002 * k for k in range(16)}
    trips.update({f"k2_{k}": 0.180 - 0.001 * k for k in range(16)})
    table = slicer.table_from(trips, 4)
    assert table[0] == pytest.approx([0.002 * (k - 8) for k in range(16)])
    assert table[2] == pytest.approx([-0.001 * (k - 8) for k in range(16)])
    assert table[1] == table[0] and table[3] == table[2]          # the odd slicers take the even ones'
    assert table[0][8] == 0.0
    del trips["k2_8"]
    with pytest.raises(KeyError):
        slicer.table_from(trips, 4)


def test_the_trim_decks_copies_each_on_its_own_code_and_two_on_a_clock_output(tmp_path):
    dac = [0.004 * k for k in range(64)]
    copies = slicer.trim_copies([14, 15, 41, 40], 4)
    text = slicer.trip_sar_deck(_ctx(tmp_path), dac, copies, slicer.trim_sar_steps(), 2e-12, 4)
    xs = {m.group(1): m for m in re.finditer(r"^xs(\S+) i\S+ r\S+ (cke|cko)(\d+) (\S+ \S+ \S+ \S+) q", text, re.M)}
    assert len(xs) == 32
    for tag, s, ref, trim in copies:
        m = xs[tag]
        assert m.group(4) == slicer.trim_nets(trim, 4), tag
        assert m.group(2) == ("cko" if slicer.PHASE[s] else "cke")
        assert re.search(rf"^\.ic v\(r{tag}\)={dac[ref]:.7f} ", text, re.M)
    per_output = {}
    for m in xs.values():
        per_output[(m.group(2), m.group(3))] = per_output.get((m.group(2), m.group(3)), 0) + 1
    assert set(per_output.values()) == {2}
    assert "wrdata slicer_trim.waves.txt" in text and ".tran 5e-13" in text and " 2e-12 uic" in text


def _sar_waves(copies, trips, steps, vdd=0.7, start=None):
    """Waveforms of a successive-approximation input as the deck's: each copy's level at each
    evaluating edge (from `start`, moving down by the step after a 1, up after a 0) and its q."""
    dt = 1e-12
    n = len(steps)
    t = np.arange(0.0, slicer.T0 + (n + 2) * slicer.PERIOD, dt)
    w = {"time": t}
    for tag, s, _, _ in copies:
        level = np.zeros_like(t)
        q = np.zeros_like(t)
        lv = start[tag]
        for k in range(1, n + 1):
            edge = slicer.T0 + k * slicer.PERIOD + slicer.PHASE[s] * slicer.PERIOD / 2
            after = t >= edge - 10e-12
            level[after] = lv
            bit = lv > trips[tag]
            q[t >= edge + 20e-12] = vdd if bit else 0.0
            lv = lv - steps[k - 1] if bit else lv + steps[k - 1]
        level[t < slicer.T0 + slicer.PERIOD - 10e-12] = start[tag]
        w[f"v(l{tag})"], w[f"v(q{tag})"] = level, q
    return w


def test_the_trip_points_from_the_waveforms():
    steps = slicer.trim_sar_steps()
    copies = [("k0_3", 0, 14, 3), ("k2_12", 2, 41, 12)]
    trips = {"k0_3": 0.0351, "k2_12": 0.1732}
    start = {"k0_3": 0.056, "k2_12": 0.164}
    w = _sar_waves(copies, trips, steps, start=start)
    got = slicer.trips_from(w, copies, len(steps), 0.7, slicer.TRIM_BRACKET_MAX)
    for tag in trips:
        assert got[tag] == pytest.approx(trips[tag], abs=steps[-1])
    # a trip point beyond the input's reach (every decision the same) fails
    far = {"k0_3": 0.0351, "k2_12": 0.400}
    with pytest.raises(SpiceError, match="k2_12"):
        slicer.trips_from(_sar_waves(copies, far, steps, start=start), copies, len(steps), 0.7, slicer.TRIM_BRACKET_MAX)


def test_the_trim_sar_reaches_past_the_trims_reach():
    steps = slicer.trim_sar_steps()
    assert steps[0] == slicer.TRIM_SAR_FIRST and steps[-1] <= slicer.TRIM_SAR_LAST < steps[-2]
    assert len(steps) == 9 and steps[-1] < 0.5e-3 and np.diff(np.log(steps)) == pytest.approx([-np.log(1.8)] * 8)
    assert sum(steps) > 0.1                     # 108 mV either side: the trim at tt reaches -37 to +16 mV
    assert 2 * steps[-1] < slicer.TRIM_BRACKET_MAX <= 4 * steps[-1]
    assert slicer.TRIM_SLICERS == (0, 2)


# ---------------------------------------------------------------- the residual after trim
def _table():
    # low slicers: -37 .. +16 mV; high: -28 .. +12 mV, both rising with the code
    low = [-0.037 + 0.053 * (c / 15) ** 1.3 for c in range(16)]
    high = [-0.028 + 0.040 * (c / 15) ** 1.3 for c in range(16)]
    return [[v - low[8] for v in low], [v - low[8] for v in low], [v - high[8] for v in high], [v - high[8] for v in high]]


def test_the_sweeps_offsets_span_the_reach_and_interleave():
    table = _table()
    steps = residual.offset_steps(table)
    assert len(steps) == 4 and all(len(s) == residual.SWEEP_VIEWS * residual.DQS for s in steps)
    for s in range(4):
        lo, hi = min(table[s]), max(table[s])
        assert lo < min(steps[s]) and max(steps[s]) < hi
        assert np.all(np.diff(steps[s]) > 0)
    n = 32
    assert steps[0][0] == pytest.approx(min(table[0]) + np.ptp(table[0]) * 0.5 / 64)
    assert steps[1][0] == pytest.approx(min(table[1]) + np.ptp(table[1]) * 1.5 / 64)
    merged = sorted(steps[0] + steps[1])
    assert np.diff(merged) == pytest.approx([np.ptp(table[0]) / (2 * n)] * (2 * n - 1))
    assert residual.SWEEP_SLICERS == 128
    with pytest.raises(SpiceError):
        residual.offset_steps([[0.0] * 16] + table[1:])


def _extremes():
    lo = np.zeros((64, 4, 3))
    hi = np.zeros((64, 4, 3))
    for c in range(64):
        lo[c, :, :] = [0.00, 0.09, 0.18]
        hi[c, :, :] = [0.02, 0.11, 0.20]
    lo[20, 0, 1], hi[20, 0, 0] = 0.080, 0.030        # at delay 20, slicer 0's eye 0.030 .. 0.080
    return lo, hi


def test_each_residual_is_the_threshold_less_its_eyes_centre():
    lo, hi = _extremes()
    dac = [0.004 * k for k in range(64)]
    table = _table()
    offsets = [0.002, -0.001, 0.0, 0.001]
    codes = {"delay": 20, "dq_ref": {(0, 0): 14, (1, 2): 40}, "dq_trim": {(0, 0): 8, (1, 2): 3}}
    added = {(0, 0): 0.005, (1, 2): -0.004}
    got = residual.residuals(codes, offsets, added, table, dac, lo, hi)
    # slicer 0: 0.056 - (0.002 + 0.005) + 0 - (0.080 + 0.030) / 2
    assert got[(0, 0)] == pytest.approx(0.056 - 0.007 - 0.055)
    # slicer 2 of DQ 1: 0.160 - (0.0 - 0.004) + table[2][3] - (0.18 + 0.11) / 2
    assert got[(1, 2)] == pytest.approx(0.160 + 0.004 + table[2][3] - 0.145)


def test_the_worst_residual_of_each_eye_in_either_order():
    a = {(0, 0, 0): 0.001, (0, 0, 1): -0.003, (0, 1, 2): 0.002, (1, 3, 3): -0.0015}
    b = {(0, 0, 0): -0.003, (0, 0, 1): 0.001, (0, 1, 2): -0.0015, (1, 3, 3): 0.002}
    assert residual.worst(a) == {"lower": -0.003, "upper": 0.002}
    assert residual.worst(b) == {"lower": -0.003, "upper": 0.002}
    with pytest.raises(SpiceError):
        residual.worst({(0, 0, 0): 0.001})                       # no slicer of the upper eye


def test_the_sweep_trains_each_view_and_fails_with_its_training(tmp_path):
    d = _train_data()
    table = _table()
    lo, hi = _extremes()
    runs = []

    def fake_run(path, folder, mode):
        text = Path(path).read_text()
        runs.append((Path(path).name, mode))
        offs = {(int(k), int(s)): float(v) for k, s, v in re.findall(r"^dq_offset (\d) (\d) (\S+)$", text, re.M)}
        assert len(offs) == 32
        return {"delay": 20, "dq_ref": {ks: 14 for ks in offs}, "dq_trim": {ks: 8 for ks in offs}}
    found, delays = residual.sweep(d, d["slicer_offset"], table, lo, hi, tmp_path, run=fake_run)
    assert runs == [(f"view_sweep{v}.txt", "train") for v in range(4)] and delays == [20] * 4
    assert len(found) == 128
    steps = residual.offset_steps(table)
    # DQ 5 of view 2, slicer 1: its offset the nominal plus step 8 * 2 + 5
    below_above = 0.5 * (lo[20, 1, 1] + hi[20, 1, 0])
    assert found[(2, 5, 1)] == pytest.approx(d["dac"][14] - (d["slicer_offset"][1] + steps[1][21]) - below_above)

    def failing(path, folder, mode):
        raise SpiceError("training failed (no error-free window or no lock)")
    with pytest.raises(SpiceError, match="view_sweep0.txt"):
        residual.sweep(d, d["slicer_offset"], table, lo, hi, tmp_path / "f", run=failing)


def test_the_trim_runs_end_after_their_last_read():
    steps = slicer.trim_sar_steps()
    n = len(steps)
    even = slicer.T0 + n * slicer.PERIOD + slicer.SAR_READ + slicer.SAR_TAIL
    assert slicer.sar_stop([0, 2], n) == pytest.approx(even)
    # an odd slicer among them: its read, half a period later, sets the end
    assert slicer.sar_stop([0, 3], n) == pytest.approx(even + slicer.PERIOD / 2)
    assert slicer.sar_stop([1], n) == pytest.approx(even + slicer.PERIOD / 2)
    with pytest.raises(SpiceError):
        slicer.sar_stop([], n)
    dac = [0.004 * k for k in range(64)]
    text = slicer.trip_sar_deck(SimpleNamespace(vdd=0.7, includes=lambda *a: []), dac,
                                slicer.trim_copies([14, 15, 41, 40], 4)[:4], steps, 2e-12, 4)
    assert re.search(rf"^\.tran 5e-13 {even:.4e} 0 2e-12 uic$", text, re.M)


def test_the_trip_points_refuse_a_run_that_ends_before_its_last_read():
    steps = slicer.trim_sar_steps()
    copies = [("k0_3", 0, 14, 3), ("k2_12", 2, 41, 12)]
    w = _sar_waves(copies, {"k0_3": 0.0351, "k2_12": 0.1732}, steps, start={"k0_3": 0.056, "k2_12": 0.164})
    last_read = slicer.T0 + len(steps) * slicer.PERIOD + slicer.SAR_READ
    short = w["time"] <= last_read - 1e-12
    with pytest.raises(SpiceError, match="before its last decision"):
        slicer.trips_from({k: v[short] for k, v in w.items()}, copies, len(steps), 0.7, slicer.TRIM_BRACKET_MAX)
    kept = w["time"] <= last_read + 1e-12
    assert set(slicer.trips_from({k: v[kept] for k, v in w.items()}, copies, len(steps), 0.7,
                                 slicer.TRIM_BRACKET_MAX)) == {"k0_3", "k2_12"}


def test_the_trim_copies_in_decks_of_pairs():
    copies = slicer.trim_copies([14, 15, 41, 40], 4)
    one = slicer.trim_parts(copies, "slicer_trim", 32)
    assert one == [("slicer_trim", copies)]
    parts = slicer.trim_parts(copies, "slicer_trim", 8)
    assert [n for n, _ in parts] == ["slicer_trim_0", "slicer_trim_1", "slicer_trim_2", "slicer_trim_3"]
    assert [c for _, p in parts for c in p] == copies
    assert all(len(p) == 8 for _, p in parts)
    assert [len(p) for _, p in slicer.trim_parts(copies, "x", 12)] == [12, 12, 8]
    for bad in (0, 1, 7):
        with pytest.raises(SpiceError):
            slicer.trim_parts(copies, "x", bad)
    # a deck with an odd slicer's copy alone on its phase is refused (two on each clock output)
    with pytest.raises(SpiceError, match="pairs"):
        slicer.trim_parts([("a", 0, 14, 0), ("b", 1, 14, 0)], "x", 2)


def test_the_trip_points_run_every_deck_of_four_and_take_every_copys_trip(monkeypatch):
    steps = slicer.trim_sar_steps()
    copies = slicer.trim_copies([14, 15, 41, 40], 4)
    trips = {tag: 0.050 + 0.001 * k + (0.1 if s == 2 else 0.0) for k, (tag, s, _, _) in enumerate(copies)}
    start = {tag: trips[tag] + 0.004 for tag in trips}
    ran = []

    class Ctx:
        vdd = 0.7

        def includes(self, *levels):
            return []

        def run(self, deck, name):
            ran.append((name, re.findall(r"^xs(\S+) ", deck, re.M)))

        def waves(self, name, columns):
            mine = [c for c in copies if c[0] in dict(ran)[name]]
            return _sar_waves(mine, trips, steps, start=start)

    monkeypatch.setattr(slicer, "TRIM_DECK", 4)
    got = slicer.trip_points(Ctx(), [0.004 * k for k in range(64)], copies, steps, 2e-12, 4)
    assert [n for n, _ in ran] == [f"slicer_trim_{k}" for k in range(8)]
    assert [t for _, tags in ran for t in tags] == [c[0] for c in copies]
    assert set(got) == set(trips)
    for tag in trips:
        assert got[tag] == pytest.approx(trips[tag], abs=steps[-1])


class _CollapsingCtx:
    """A run that collapses (as ngspice's 'Timestep too small') while the deck's largest step is
    above `fine`, and records each deck's step."""

    def __init__(self, fine, message="doAnalyses: TRAN:  Timestep too small; time = 7.656e-11"):
        self.fine, self.message, self.steps = fine, message, []

    def run(self, deck, name):
        step = float(deck)
        self.steps.append(step)
        if step > self.fine:
            raise slicer.SpiceError(f"{name}: ngspice failed (exit 1): {self.message}")


def test_a_trim_deck_whose_step_collapses_runs_once_more_at_half_the_step():
    ctx = _CollapsingCtx(fine=1.5e-12)
    assert slicer.run_collapsing_once(ctx, lambda step: f"{step:.6e}", "slicer_trim_0", 2e-12) == 1e-12
    assert ctx.steps == [2e-12, 1e-12]


def test_a_trim_deck_that_runs_is_not_run_again():
    ctx = _CollapsingCtx(fine=3e-12)
    assert slicer.run_collapsing_once(ctx, lambda step: f"{step:.6e}", "slicer_trim_0", 2e-12) == 2e-12
    assert ctx.steps == [2e-12]


def test_a_second_collapse_or_another_error_fails_the_trim_deck():
    ctx = _CollapsingCtx(fine=0.5e-12)
    with pytest.raises(slicer.SpiceError, match="Timestep too small"):
        slicer.run_collapsing_once(ctx, lambda step: f"{step:.6e}", "slicer_trim_0", 2e-12)
    assert ctx.steps == [2e-12, 1e-12]
    other = _CollapsingCtx(fine=0.5e-12, message="singular matrix")
    with pytest.raises(slicer.SpiceError, match="singular matrix"):
        slicer.run_collapsing_once(other, lambda step: f"{step:.6e}", "slicer_trim_0", 2e-12)
    assert other.steps == [2e-12]
