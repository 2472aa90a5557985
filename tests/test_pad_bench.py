"""Tests of the pad bench's own assembly (benches/pad.py), without ngspice: which slice states,
codes, supplies, sources and frequencies it writes into its decks, the checks of each stage's
operating point, and how it picks its figures."""
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from icdqlink import drvmeas, padmeas

ROOT = Path(__file__).resolve().parent.parent
ZQ = {"zq_a": 13, "zq_b": 12, "zq_c": 12, "zq_d": 11}
VDD, VDDQ = 0.7, 0.5
INCLUDES = [".include HEADER", ".include NETLIST"] + [f".include {ROOT}/spice/{name}.sp" for name in
                                                      ("leg_drv", "driver", "ser8to2", "tx_rail", "dq_tx", "tspc_deser4",
                                                       "dq_rx", "dq_slice", "pad_esd")]


def load_bench():
    spec = importlib.util.spec_from_file_location("pad_bench", ROOT / "benches" / "pad.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


pad = load_bench()


def tx():
    return pad.Slice("a", "tx", zq=ZQ, vdd=VDD, vddq=VDDQ)


def rx():
    return pad.Slice("b", "rx", vdd=VDD, vddq=VDDQ)


def test_the_slice_instance_follows_dq_slices_ports():
    text = (ROOT / "spice" / "dq_slice.sp").read_text()
    m = re.search(r"^\.subckt dq_slice (.*?)^[^+]", text, re.M | re.S)
    ports = " ".join(line.lstrip("+") for line in m.group(1).splitlines()).split()
    assert ports == tx().ports() + ["pad", "vdd", "vddq", "vss"]
    line = next(l for l in tx().lines(transient=False) if l.startswith("xa "))
    assert line.split()[-5:] == ["pad_a", "vdd_a", "vddq_a", "0", "dq_slice"]


def test_the_pad_capacitance_taken_off_is_pad_esds():
    text = (ROOT / "spice" / "pad_esd.sp").read_text()
    value = re.search(r"^Cesd pad vss (\S+)$", text, re.M).group(1)
    assert value == "200f" and pad.C_PAD == pytest.approx(200e-15)


def test_the_transmitting_slice_sends_the_middle_level_at_its_codes():
    s = tx().statics()
    assert all(s[f"dh{k}"][0] == VDD and s[f"dl{k}"][0] == 0 for k in range(8))
    for leg, code in ZQ.items():
        bits = [int(s[f"{leg}{b}"][0] == VDD) for b in range(4, -1, -1)]
        assert int("".join(map(str, bits)), 2) == code           # MSB first, each code on its own leg
    assert all(s[f"term{b}"][0] == 0 for b in range(6))         # termination off
    assert tx().port_level() == 0                                # the line's far end: 50 ohm to ground


def test_the_receiving_slice_holds_its_legs_off_and_its_termination_on():
    s = rx().statics()
    assert all(s[f"{leg}{b}"][0] == 0 for leg in drvmeas.ZQ_LEGS for b in range(5))
    assert all(s[f"ffe{b}"][0] == 0 for b in range(3))
    assert [int(s[f"term{b}"][0] == VDD) for b in range(5, -1, -1)] == [int(c) for c in f"{pad.TERM_CODE:06b}"]
    assert pad.TERM_CODE == 0b111111
    assert [rx().port_level(k) for k in pad.RX_LEVELS] == [0, VDDQ / 2, VDDQ]
    with pytest.raises(ValueError):
        pad.Slice("a", "tx", vdd=VDD, vddq=VDDQ)                 # no codes


def test_ffe_codes_hold_every_count_of_tap_slices():
    counts = sorted(bin(c).count("1") for c in pad.FFE_CODES)
    assert counts == [0, 1, 2, 3]
    for f in pad.FFE_CODES:
        s = tx().statics(ffe=f)
        assert [int(s[f"ffe{b}"][0] == VDD) for b in range(2, -1, -1)] == [int(c) for c in f"{f:03b}"]


def test_slicer_states_set_the_receive_clocks():
    assert pad.SLICER_STATES["even"] == (1, 0)                  # the operating state: ck8 high, ck8_b low
    assert pad.SLICER_STATES["reset"] == (0, 0) and pad.SLICER_STATES["evaluate"] == (1, 1)
    for state, (ck8, ck8_b) in pad.SLICER_STATES.items():
        for sl in (tx(), rx()):
            s = sl.statics(state=state)
            assert (s["rck8"][0], s["rck8_b"][0], s["rck4"][0], s["rck2"][0]) == (VDD * ck8, VDD * ck8_b, 0, 0)


def test_stages_are_every_pairing():
    assert set(pad.stages(tx())) == {f"f{f}_{s}" for f in pad.FFE_CODES for s in pad.SLICER_STATES}
    assert set(pad.stages(rx())) == {f"l{k}_{s}" for k in pad.RX_LEVELS for s in pad.SLICER_STATES}
    assert all(v[2] == 1 for v in pad.stages(tx()).values())


def test_the_start_deck_runs_slice_as_clocks_and_holds_slice_bs():
    deck = pad.start_deck(INCLUDES, tx())
    assert ".include HEADER" in deck and ".include NETLIST" in deck
    for name in pad.LEVELS:
        assert f"spice/{name}.sp" in deck
    stop = pad.T_CLOCK + pad.CLOCK_WORDS * 500e-12 + pad.HOLD
    assert re.search(rf"^tran {pad.MAX_STEP:.4e} {stop:.6e} \S+ {pad.MAX_STEP:.4e} uic$", deck, re.M)
    # each supply its own, ramped from 0
    assert "v_vdd_a vdd_a 0 pwl(0 0 5.0000e-11 {vdd})" in deck
    assert "v_vddq_a vddq_a 0 pwl(0 0 5.0000e-11 {vddq})" in deck
    # the clocks behind 50 ohm, running CLOCK_WORDS periods of ck2, then held: ck low, ck_b high
    for port in pad.TX_CLOCKS:
        line = next(l for l in deck.splitlines() if l.startswith(f"v_a_{port} "))
        values = re.findall(r"(\S+) (\S+)", line[line.index("pwl(") + 4:-1])
        times = [float(t) for t, _ in values]
        assert times == sorted(times)
        assert float(values[-1][1]) == (VDD if port.endswith("_b") else 0.0)
        assert times[-1] < pad.T_CLOCK + pad.CLOCK_WORDS * 500e-12
        rises = sum(1 for (_, a), (_, b) in zip(values, values[1:]) if float(a) == 0 and float(b) == VDD)
        period = pad.PERIOD[port.replace("_b", "")]
        assert rises == pad.CLOCK_WORDS * 500e-12 / period + (1 if port.endswith("_b") else 0)
        assert f"r_a_{port} s_a_{port} a_{port} 50" in deck
    # slice B's clocks are held from the start
    deck_b = pad.start_deck(INCLUDES, rx())
    assert "pwl(0 0 5.0000e-11 0.7)" in next(l for l in deck_b.splitlines() if l.startswith("v_b_ck8_b "))
    assert next(l for l in deck_b.splitlines() if l.startswith("v_b_ck8 ")).endswith("dc 0")
    assert re.search(rf"^tran \S+ {pad.T_RX:.6e} ", deck_b, re.M)
    # the pad: the 200 fF and the 50 ohm port, nothing of the channel
    assert "xa_esd pad_a 0 pad_esd" in deck and "r_a_port s_pad_a pad_a 50" in deck
    assert "channel" not in deck


def test_the_ac_deck_starts_each_stage_from_the_kept_state():
    state = {"v(pad_a)": 0.112, "v(xa.xtx.h)": 0.7, "v(n.xa.xrx.m1#di)": 0.3, "time": 1e-9}
    deck = pad.ac_deck(INCLUDES, tx(), state)
    assert "+ v(pad_a)=1.120000000e-01" in deck and "+ v(xa.xtx.h)=7.000000000e-01" in deck
    assert "#di" not in deck and "time=" not in deck
    assert "uic" not in deck and not re.search(r"^tran ", deck, re.M)     # every source at its DC value
    assert "v_vdd_a vdd_a 0 dc {vdd}" in deck
    names = list(pad.stages(tx()))
    blocks = deck.split("optran")[1:]
    assert len(blocks) == len(names)
    for k, (name, block) in enumerate(zip(names, blocks), 1):
        assert f"ac lin {pad.AC_POINTS} {pad.F_LO:g} {pad.F_HI:g}" in block
        assert f"wrdata ac_{name}.txt re im" in block and f"setplot op{k}\n" in block
    # each stage's inputs are set before its operating point: FFE bits, slicer clocks, port level
    pre = deck.split("optran")
    for name, before in zip(names, pre[:-1]):
        ffe, state_name, _ = pad.stages(tx())[name]
        tail = before[before.rfind("alter v_a_ffe2"):]
        for b in range(3):
            assert f"alter v_a_ffe{b} dc = {VDD * (ffe >> b & 1):g}" in tail
        ck8, ck8_b = pad.SLICER_STATES[state_name]
        assert f"alter v_a_rck8 dc = {VDD * ck8:g}" in tail and f"alter v_a_rck8_b dc = {VDD * ck8_b:g}" in tail
        assert "alter vp_a dc = 0" in tail
    deck_b = pad.ac_deck(INCLUDES, rx(), {"v(pad_b)": 0.12})
    for name, before in zip(pad.stages(rx()), deck_b.split("optran")[:-1]):
        level = pad.stages(rx())[name][2]
        assert f"alter vp_b dc = {level * VDDQ / 2:g}" in before[before.rfind("alter vp_b"):]


def test_the_grid_holds_the_capacitance_point_and_the_band():
    grid = np.linspace(pad.F_LO, pad.F_HI, pad.AC_POINTS)      # ngspice's ac lin
    assert grid[1] - grid[0] == pytest.approx(1e8)
    assert np.count_nonzero(np.abs(grid - pad.F_CAP) < 1e-6 * pad.F_CAP) == 1
    fine = np.linspace(pad.F_LO, pad.F_HI, 4 * (pad.AC_POINTS - 1) + 1)
    assert np.count_nonzero(np.abs(fine - pad.F_CAP) < 1e-6 * pad.F_CAP) == 1
    with pytest.raises(SystemExit):
        pad.main(["--points", "100"])


def good_tx_op(ffe=1, state="even"):
    """A transmitting stage's operating point as it should be: the rails at the middle level after
    a middle level (hA, lC high; hD, lB low; the taps' complements h1c, l1t low, h1t, l1c high),
    each FFE select's output on its main rail or, with its code bit, on its tap rail."""
    op = {"pad": 0.112, "h": 0.7, "h1": 0.7, "l": 0.0, "l1": 0.0}
    rails = {"ha": 0.7, "hd": 0.0, "lb": 0.0, "lc": 0.7, "h1c": 0.0, "h1t": 0.7, "l1c": 0.7, "l1t": 0.0}
    op.update({f"sel_{k}": v for k, v in rails.items()})
    for a, b, bit, y in pad.driver_selects():
        op[f"sel_{y}"] = rails[b] if ffe >> bit & 1 else rails[a]
    ck8, ck8_b = pad.SLICER_STATES[state]
    op.update({"cke_b": 0.7 * (1 - ck8), "cko_b": 0.7 * (1 - ck8_b)})
    assert set(op) == set(pad.op_nets(tx()))
    return op


def test_the_driver_structure_read_from_its_files():
    gates = pad.driver_gates()
    # 8 full legs (leg_drv, the gates inside it) and 12 third-legs (driver_leg3), five segments each
    assert len(gates) == 100 and len(set(gates)) == 100
    assert "xa1.g4" in gates and "xd2.g0" in gates and "ga0_4" in gates and "gc2_0" in gates
    sel = pad.driver_selects()
    assert len(sel) == 12 and sorted({bit for _, _, bit, _ in sel}) == [0, 1, 2]
    assert ("ha", "h1c", 0, "da0") in sel and ("lc", "l1t", 2, "dc2") in sel


def test_the_operating_point_checks_pass_the_meant_state_and_catch_others():
    sl = tx()
    pad.check_op(sl, "f1_even", good_tx_op(1, "even"), VDD, VDDQ)
    pad.check_op(sl, "f7_evaluate", good_tx_op(7, "evaluate"), VDD, VDDQ)
    pad.check_op(sl, "f0_reset", good_tx_op(0, "reset"), VDD, VDDQ)
    for change in ({"l": 0.7}, {"h1": 0.0}, {"sel_da0": 0.7}, {"sel_dd1": 0.7}, {"sel_h1c": 0.7}, {"pad": 0.24},
                   {"cke_b": 0.7}):
        with pytest.raises(pad.SpiceError):
            pad.check_op(sl, "f1_even", {**good_tx_op(1, "even"), **change}, VDD, VDDQ)
    with pytest.raises(pad.SpiceError, match="FFE select"):
        pad.check_op(sl, "f3_even", good_tx_op(1, "even"), VDD, VDDQ)     # code 1's selects, not code 3's
    with pytest.raises(pad.SpiceError):
        pad.check_op(sl, "f1_reset", good_tx_op(1, "even"), VDD, VDDQ)   # the slicers in another state
    r = rx()
    nets = pad.op_nets(r)
    op = {k: 0.0 for k in nets}
    op.update({"pad": VDDQ / 4, "cke_b": 0.0, "cko_b": 0.7})
    pad.check_op(r, "l1_even", op, VDD, VDDQ)
    with pytest.raises(pad.SpiceError, match="not near"):
        pad.check_op(r, "l2_even", op, VDD, VDDQ)                      # the pad not at the level meant
    with pytest.raises(pad.SpiceError, match="leg gates"):
        pad.check_op(r, "l1_even", {**op, "gate_xa1.g4": 0.7}, VDD, VDDQ)
    with pytest.raises(pad.SpiceError, match="leg gates"):
        pad.check_op(r, "l1_even", {**op, "gate_gd2_0": 0.5}, VDD, VDDQ)
    # every leg segment's gate of the receiving slice's driver is among the nets written
    assert sum(1 for k in nets if k.startswith("gate_")) == 100
    assert len(set(nets.values())) == len(nets)


def tables():
    tx_tab = {k: (11.6, 8e9, 21.0e-15, 49.4) for k in pad.stages(tx())}
    rx_tab = {k: (11.7, 8e9, 18.0e-15, 49.6) for k in pad.stages(rx())}
    tx_tab["f7_evaluate"] = (11.4, 8e9, 21.5e-15, 50.2)
    rx_tab["l2_evaluate"] = (11.5, 7.9e9, 18.7e-15, 49.9)
    return tx_tab, rx_tab


def test_the_figures_are_the_worst_stages_in_both_orders():
    tx_tab, rx_tab = tables()
    for order in (1, -1):
        t = dict(list(tx_tab.items())[::order])
        r = dict(list(rx_tab.items())[::order])
        out, where = pad.figures(t, r, ZQ, 49.9)
        assert out["return_loss_tx_db"] == 11.4 and out["return_loss_rx_db"] == 11.5
        assert out["pad_cap_ff"] == pytest.approx(21.5) and out["pad_cap_rx_ff"] == pytest.approx(18.7)
        assert out["return_loss_rx_ghz"] == pytest.approx(7.9)
        assert where["return_loss_tx"] == "f7_evaluate" and where["pad_cap_rx"] == "l2_evaluate"
        assert out["return_loss_tx_evaluate_db"] == 11.4 and out["return_loss_tx_even_db"] == 11.6
        assert out["return_loss_tx_ffe7_db"] == 11.4 and out["return_loss_tx_ffe0_db"] == 11.6
        assert out["return_loss_rx_level2_db"] == 11.5 and out["return_loss_rx_level0_db"] == 11.7
        assert out["zq_code_a"] == 13 and out["zq_code_d"] == 11 and out["termination_ohm"] == 49.9
    # the receiving pad's capacitance can be the larger one
    big = dict(rx_tab, l0_reset=(12.0, 8e9, 30e-15, 49.3))
    assert pad.figures(tx_tab, big, ZQ, 49.9)[0]["pad_cap_ff"] == pytest.approx(30.0)
    with pytest.raises(pad.SpiceError):
        pad.figures({}, rx_tab, ZQ, 49.9)


def test_a_stage_figure_from_a_known_pad():
    f = np.linspace(pad.F_LO, pad.F_HI, pad.AC_POINTS)
    w = 2 * np.pi * f
    z = 1 / (1 / 61.2 + 1j * w * 220e-15)
    v = z / (z + 50.0)
    rl, f_rl, cap, r = pad.stage_figures(f, v)
    g = abs((z[-1] - 50) / (z[-1] + 50))
    assert rl == pytest.approx(-20 * np.log10(g)) and f_rl == pytest.approx(8e9)
    assert cap == pytest.approx(20e-15, rel=1e-6) and r == pytest.approx(61.2, rel=1e-9)


def test_the_jobs_take_the_logics_zq_codes_checked(monkeypatch, tmp_path):
    seen = {}

    def fake_zq_jobs(folder, check=None):
        seen["folder"], seen["check"] = folder, check
        return [pad.schedule.Job("codes", lambda c, d: None, (), spice=False)]
    monkeypatch.setattr(pad.stage, "zq_jobs", fake_zq_jobs)
    jobs = {j.name: j for j in pad.bench_jobs(tmp_path, VDD, VDDQ)}
    assert seen["check"] is drvmeas.zq_codes and seen["folder"] == tmp_path / "zq"
    assert set(jobs) == {"codes", "start_a", "start_b", "ac_a", "ac_b", "termination"}
    assert "codes" in jobs["start_a"].needs and set(jobs["ac_a"].needs) == {"codes", "start_a"}
    assert jobs["start_b"].needs == () and jobs["ac_b"].needs == ("start_b",)
    pad.schedule.check(list(jobs.values()))


def test_the_termination_deck_and_its_resistance():
    deck = pad.term_deck(INCLUDES, VDDQ)
    assert "xterm pad t5 t4 t3 t2 t1 t0 0 termination" in deck
    assert all(f"r_t{b} t{b} vdd 1k" in deck for b in range(6))
    assert f"vport sp 0 dc {VDDQ / 2:g} ac 1" in deck and "rport sp pad 50" in deck
    z = 49.9
    v = z / (z + 50)
    assert pad.termination_ohm({"re": v, "im": 0.0}) == pytest.approx(49.9)
    with pytest.raises(pad.SpiceError):
        pad.termination_ohm({"re": -0.1, "im": 0.0})


def test_the_jobs_decks_include_the_header_cells_and_levels(monkeypatch, tmp_path):
    """The start job of slice B and the termination job, run on a context whose ngspice run is
    stood in for: their decks hold the run's header, cells and the SPICE levels by path, and the
    start job reads the state that its run writes."""
    from model import decks
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    ctx = decks.Context(tmp_path / "run", header, netlist, "tt", VDD, VDDQ)
    seen = {}

    def fake_run(self, deck, name):
        seen[name] = deck
        if name.startswith("start_"):
            (self.folder / "state.raw").write_text(
                "Title: t\nFlags: real\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n"
                "\t1\tv(pad_b)\tvoltage\nValues:\n 0\t1e-9\n\t0.124\n")
            return ""
        return "MEAS re 0.4995\nMEAS im -0.0001\n"
    monkeypatch.setattr(decks.Context, "run", fake_run)
    jobs = {j.name: j for j in pad.bench_jobs(tmp_path, VDD, VDDQ)}
    state = jobs["start_b"].work(ctx, {})
    assert state == {"v(pad_b)": 0.124}
    assert pad.termination_ohm({"re": 0.4995, "im": -0.0001}) == jobs["termination"].work(ctx, {})
    for name in ("start_b", "termination"):
        assert f".include {header.resolve()}" in seen[name] and f".include {netlist.resolve()}" in seen[name]
    for level in pad.LEVELS:
        assert f".include {ROOT / 'spice' / (level + '.sp')}" in seen["start_b"]
    assert "xb b_dh7" in seen["start_b"] and "dq_slice" in seen["start_b"]
