"""Tests of the slicer bench's own assembly (benches/slicer.py): the seeds and the sigma it draws
each FinFET's delvtrand with, the copies of each seed, the targets and nominal references it
passes on, its successive-approximation schedule, the deck of one transient (each slicer on its
own source behind 25 ohm, its own equaliser copy and a replica, its own DAC, clock buffer and
next stage), its refusal of --seeds under the sign-off, and the figure it prints per seed."""
import importlib.util
import math
import os
import re
import sys
import types
from pathlib import Path

import numpy as np
import pytest

from icdqlink import rx

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("slicer_bench", ROOT / "benches" / "slicer.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

NETLIST = """.subckt strongarm inp inn ck_b trim3 trim2 trim1 trim0 q q_b vdd vss
NM1 x1 inp tail vdd pmos_lvt nfin=2 l=21n
NM2 x2 inn tail vdd pmos_lvt nfin=2 l=21n
CW1 x1 vss 1f
.ends
.subckt refdac6 code5 code4 code3 code2 code1 code0 out vdd vddq vss
NMA a code0 vss vss nmos_lvt nfin=2 l=21n
RT out vss 80k
.ends
.subckt tspc_dff d ck q vdd vss
NMF q d vss vss nmos_lvt nfin=1 l=21n
.ends
.subckt rx_ckbuf ck8 ck8_b ck2 cke_b cko_b ckd ckr ckt ck2i vdd vss
NMC cke_b ck8 vss vss nmos_lvt nfin=2 l=21n
NMD cko_b ck8_b vss vss nmos_lvt nfin=2 l=21n
.ends
.subckt rx_ctle pad sin vss
RS pad sin 900
.ends
"""


def draws(text):
    return [float(x) for x in re.findall(r"delvtrand=(-?[0-9.]+)", text)]


def test_seed_copies_and_draws():
    cells = bench.SeedCells(NETLIST, [1, 2], 0.015)
    t1 = cells.text(1)
    # each seed's own copies: its clock buffer and, for each slicer, strongarm, refdac6, tspc_dff
    for name in ["rx_ckbuf_s1"] + [f"{c}_s1_{j}" for j in range(4) for c in ("strongarm", "refdac6", "tspc_dff")]:
        assert re.search(rf"^\.subckt {name}\s", t1, re.M), name
    # every FinFET line of every copy gets its own draw: 2 + 4 x (2 + 1 + 1)
    fets = [l for l in t1.splitlines() if l.startswith("NM")]
    assert len(fets) == 18 and all("delvtrand=" in l for l in fets)
    assert "delvtrand" not in "".join(l for l in t1.splitlines() if l.startswith(("RT", "CW")))
    # numpy's default_rng(seed) with the sigma given, in the copies' order
    assert draws(t1) == pytest.approx(list(np.random.default_rng(1).normal(0.0, 0.015, 18)), abs=1e-6)
    assert draws(cells.text(1)) == draws(t1)
    assert draws(cells.text(2)) != draws(t1)
    # twice the sigma, twice every draw (a factor of 2 in the sigma shows)
    assert draws(bench.SeedCells(NETLIST, [1], 0.030).text(1)) == pytest.approx([2 * d for d in draws(t1)], abs=2e-6)
    # seed 0 is the nominal deck: copies, no draws
    t0 = cells.text(0)
    assert "strongarm_s0_3" in t0 and "delvtrand" not in t0


def test_seed_copies_refuse_a_missing_cell():
    with pytest.raises(bench.spice.SpiceError):
        bench.SeedCells(NETLIST.replace("rx_ckbuf", "rx_ckbuf2"), [1], 0.015)


def test_trim_width_from_the_ports():
    assert bench.trim_width(NETLIST) == 4
    assert bench.trim_width(NETLIST.replace("trim3 trim2 trim1 trim0 ", "")) == 0
    with pytest.raises(bench.spice.SpiceError):
        bench.trim_width(NETLIST.replace("trim1 ", ""))


def test_targets_and_nominal_references():
    assert bench.targets(0.5) == pytest.approx([0.0625, 0.0625, 0.1875, 0.1875])
    assert bench.targets(0.475) == pytest.approx([0.059375, 0.059375, 0.178125, 0.178125])
    # the code nearest target x gain / (VDDQ/128)
    assert bench.nominal_refs(bench.targets(0.5), 0.769231, 0.5) == [12, 12, 37, 37]
    assert bench.nominal_refs(bench.targets(0.5), 1.0, 0.5) == [16, 16, 48, 48]


def _ideal_sar(first, last, trip, start=0.0):
    """The levels and decisions of the bench's schedule on an ideal slicer of this trip point."""
    level, levels, decisions = start, [], []
    for step in bench.schedule(first, last):
        d = 1 if level > trip else 0
        levels.append(level)
        decisions.append(d)
        level += -step if d else step
    return levels, decisions


SCHEDULES = ((bench.FIRST_STEP_FIRST, bench.LAST_STEP_FIRST), (bench.WIDE_STEP_FIRST, bench.LAST_STEP_FIRST),
             (bench.FIRST_STEP, bench.LAST_STEP), (bench.WIDE_STEP, bench.LAST_STEP))


def test_schedules_reach_their_resolution_over_their_range():
    for first, last in SCHEDULES:
        steps = bench.schedule(first, last)
        assert steps[0] == first and steps[-1] <= last < steps[-2]
        assert all(a / b == pytest.approx(bench.RADIX) for a, b in zip(steps, steps[1:]))
        cycles = bench.decision_cycles(first, last)
        assert cycles == list(range(bench.SETTLE_CYCLES - 1, bench.SETTLE_CYCLES - 1 + len(steps)))
    # six decisions before the search (eight on its wide schedule), six after (ten wide)
    assert [len(bench.schedule(f, l)) for f, l in SCHEDULES] == [6, 8, 6, 10]
    assert bench.TOL <= 0.5e-3


@pytest.mark.parametrize("offset", [-0.0063, -0.0049, -0.0017, -0.0004, 0.0, 0.0011, 0.0038, 0.0051, 0.0063])
def test_the_schedule_after_trim_finds_the_trip_to_half_a_millivolt(offset):
    # an ideal slicer whose trip point lies `offset` from the target (the start level): the
    # bracket is 0.5 mV or finer and holds the trip point, whichever side it lies on
    target = 0.0625
    levels, decisions = _ideal_sar(bench.FIRST_STEP, bench.LAST_STEP, target + offset, target)
    trip, width, inside = bench.rx.sar_trip(levels, decisions)
    assert inside and width <= 0.3e-3 and abs(trip - (target + offset)) <= width / 2 + 1e-12


@pytest.mark.parametrize("offset", [-0.0695, -0.030, -0.0068, 0.0068, 0.0183, 0.0520, 0.0701])
def test_beyond_the_schedule_after_trim_the_wide_one_finds_it_to_half_a_millivolt(offset):
    target = 0.1875
    levels, decisions = _ideal_sar(bench.FIRST_STEP, bench.LAST_STEP, target + offset, target)
    assert not bench.rx.sar_trip(levels, decisions)[2]
    levels, decisions = _ideal_sar(bench.WIDE_STEP, bench.LAST_STEP, target + offset, target)
    trip, width, inside = bench.rx.sar_trip(levels, decisions)
    assert inside and width <= 0.3e-3 and abs(trip - (target + offset)) <= width / 2 + 1e-12


@pytest.mark.parametrize("offset", [-0.200, -0.0725, 0.0725, 0.100])
def test_a_trip_beyond_the_wide_schedule_gives_a_failing_figure(offset):
    # beyond the 72 mV that the wide steps reach, the figure is the range's edge: more than the
    # specification's 12 mV on either side, so a trip point out of reach never passes
    target = 0.1875
    levels, decisions = _ideal_sar(bench.WIDE_STEP, bench.LAST_STEP, target + offset, target)
    trip, width, inside = bench.rx.sar_trip(levels, decisions)
    assert not inside
    value, _ = bench.rx.residual_offset_mv([bench.rx.far_edge(trip, width, target)], [target])
    assert 12.0 < value <= abs(offset) * 1e3


@pytest.mark.parametrize("first, offsets", [(bench.FIRST_STEP_FIRST, [-0.034, -0.021, 0.0, 0.0113, 0.0335]),
                                            (bench.WIDE_STEP_FIRST, [-0.100, -0.040, 0.0, 0.036, 0.104])])
def test_the_first_schedules_cover_the_untrimmed_offsets_to_a_millivolt_and_a_half(first, offsets):
    for offset in offsets:
        levels, decisions = _ideal_sar(first, bench.LAST_STEP_FIRST, 0.0625 + offset, 0.0625)
        trip, width, inside = bench.rx.sar_trip(levels, decisions)
        assert inside and width <= 1.55e-3 and abs(trip - 0.0625 - offset) <= width / 2 + 1e-12


def test_split_and_workers():
    assert bench.split(list(range(33)), 2) == [list(range(17)), list(range(17, 33))]
    assert bench.split([1], 2) == [[1]]
    assert bench.WORKERS <= 2


class Ctx:
    def __init__(self, folder):
        self.header, self.netlist_text = ".include header.spice\n", NETLIST
        self.vdd, self.vddq, self.corner, self.folder = 0.7, 0.5, "tt", Path(folder)


def test_transient_deck_assembly(tmp_path):
    b = bench.Bench(Ctx(tmp_path), [3], 0.015)
    b.gain = 0.77
    b.levels = {3: [0.047, 0.048, 0.144, 0.145], 0: [0.047, 0.047, 0.144, 0.144]}
    b.refs_op = {3: [12, 12, 37, 37], 0: [12, 12, 37, 37]}
    units = [bench.Unit(3, j, 8, 12 if j < 2 else 37, t, t) for j, t in enumerate(bench.targets(0.5))]
    units.append(bench.Unit(0, 0, 5, 12, 0.0625, 0.0625, 1))
    deck, tstop = b.tran_deck(units, "x", bench.FIRST_STEP, bench.LAST_STEP)
    lines = deck.splitlines()
    # seed 3's copies and the nominal copies, once each
    assert sum(l.startswith(".subckt strongarm_s3_") for l in lines) == 4
    assert sum(l.startswith(".subckt strongarm_s0_") for l in lines) == 4
    # each unit: its own DAC copy at its code, source behind 25 ohm on its pad, its own equaliser
    # and a replica, its slicer copy on its phase's clock with its trim bits, its next stage
    for k, u in enumerate(units):
        j, s = u.j, u.seed
        assert f"rsrc{k} ps{k} pad{k} 25" in lines
        assert f"xe{k} pad{k} in{k} 0 rx_ctle" in lines and f"xr{k} pad{k} e{k} 0 rx_ctle" in lines
        dac = next(l for l in lines if l.startswith(f"xd{k} "))
        assert dac.endswith(f"refdac6_s{s}_{j}")
        rail = {t[1]: t[2] for t in (l.split() for l in lines if l.startswith("rcb_"))}   # each bit's own resistor's rail
        bits = "".join("1" if rail[w] == "hi" else "0" for w in dac.split()[1:7])
        assert int(bits, 2) == u.ref
        sl = next(l for l in lines if l.startswith(f"xs{k} ")).split()
        assert sl[1:3] == [f"in{k}", f"vr{k}"] and sl[-1] == f"strongarm_s{s}_{j}"
        assert sl[3].startswith("cko" if j % 2 else "cke")
        assert int("".join("1" if rail[w] == "hi" else "0" for w in sl[4:8]), 2) == u.trim
        ff = next(l for l in lines if l.startswith(f"xf{k} ")).split()
        assert ff[2].startswith("ckr" if j % 2 else "ckd") and ff[-1] == f"tspc_dff_s{s}_{j}"
        ic = next(l for l in lines if l.startswith(".ic") and f"v(l{k})=" in l)
        assert f"v(l{k})={u.start:.7f}" in ic and f"v(vr{k})={b.dac_at(u):.7f}" in ic
    # a clock buffer of each seed's group, behind 50 ohm from the bench pair
    assert sum(l.startswith("xck") for l in lines) == 2
    assert any(l.startswith("rck8_0 s8 ck8_0 50") for l in lines)
    assert "rx_ckbuf_s0" in deck and "rx_ckbuf_s3" in deck
    # the bench pair: pulses crossing vdd/2 at T0 (rising) with 10 ps edges, complementary;
    # the steps' rates are functions of time (no source corner of theirs is a breakpoint)
    assert f"vck8 s8 0 pulse(0 0.7 {bench.T0 - 5e-12:.4e} 10p 10p 52.5p 125p)" in lines
    assert f"vck8b s8b 0 pulse(0.7 0 {bench.T0 - 5e-12:.4e} 10p 10p 52.5p 125p)" in lines
    assert not any(l.startswith("vstep") for l in lines)
    t0, p = bench.T0, bench.PERIOD
    # the steps as rates on each phase's ramps: their integral is the schedule, each step on
    # its own phase's ramp after its decision
    for ph in (0, 1):
        src = next(l for l in lines if l.startswith(f"bstep{ph} stp{ph} 0 v=pwl(time, "))
        pts = [float(x) for x in re.search(r"pwl\(time, (.*)\)", src).group(1).split(", ")]
        t, v = np.array(pts[0::2]), np.array(pts[1::2])
        area = np.sum((v[1:] + v[:-1]) / 2 * np.diff(t))
        assert area == pytest.approx(sum(bench.schedule(bench.FIRST_STEP, bench.LAST_STEP)), rel=1e-3)
        first_ramp = t[np.argmax(v > 0)]
        edge = t0 + bench.decision_cycles()[0] * p + ph * p / 2
        assert edge + bench.RAMP[0] <= first_ramp <= edge + bench.RAMP[0] + 2.1e-12
    # the run ends after the last odd decision's read, and not a cycle later
    last_read = t0 + bench.decision_cycles()[-1] * p + p / 2 + bench.READ
    assert last_read < tstop < last_read + 20e-12
    assert f".tran {bench.OUT_STEP:.3e} {tstop:.5e} 0 {bench.MAX_STEP:.3e} uic" in lines


def test_dac_level_at_another_code(tmp_path):
    b = bench.Bench(Ctx(tmp_path), [1], 0.015)
    b.levels = {1: [0.047, 0.048, 0.144, 0.145]}
    b.refs_op = {1: [12, 12, 37, 37]}
    assert b.dac_at(bench.Unit(1, 1, 8, 12, 0, 0)) == pytest.approx(0.048)
    assert b.dac_at(bench.Unit(1, 2, 8, 39, 0, 0)) == pytest.approx(0.144 + 2 * 0.5 / 128)


def test_seeds_flag_is_for_design_runs_only(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nonexistent")
    monkeypatch.setattr(sys, "argv", ["slicer.py", "--seeds", "4"])
    with pytest.raises(SystemExit) as e:
        bench.main()
    assert e.value.code != 0
    assert "are for design runs" in capsys.readouterr().err


def test_sign_off_run_is_always_32_seeds_at_the_sign_off_sigma(monkeypatch, capsys):
    seen = {}

    def fake_run(ctx, seeds, sigma, log=sys.stderr):
        seen.update(seeds=seeds, sigma=sigma)
        return [0.5 + s for s in range(len(seeds))]
    monkeypatch.setenv("SIGNOFF_HEADER", "/x")
    monkeypatch.setenv("SIGNOFF_VT_SIGMA", "0.015")
    monkeypatch.setenv("SLICER_SEEDS", "3")            # an environment variable changes nothing
    monkeypatch.setattr(sys, "argv", ["slicer.py"])
    monkeypatch.setattr(bench, "run", fake_run)
    monkeypatch.setattr(bench.rxdeck, "Context", lambda name: types.SimpleNamespace())
    bench.main()
    assert seen == {"seeds": list(range(1, 33)), "sigma": 0.015}
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "residual_offset_mv = 0.500" and len(out) == 32
    assert all(re.fullmatch(r"residual_offset_mv = [0-9.]+", l) for l in out)


def test_trim_table_from_the_even_codes():
    assert bench.trim_table_codes(4) == [0, 2, 4, 6, 8, 10, 12, 14, 15]
    trips = {c: 0.01 * c + (0.05 if c >= 8 else 0.0) for c in bench.trim_table_codes(4)}
    shift = bench.trim_shift(trips, 16, 8)
    # odd codes: the even code below plus the lowest bit's step (15 less 14: 10 mV)
    assert shift[8] == 0.0 and shift[9] == pytest.approx(0.01) and shift[7] == pytest.approx(0.06 + 0.01 - 0.13)
    assert shift[0] == pytest.approx(-0.13) and shift[15] == pytest.approx(0.07)
    del trips[6]
    with pytest.raises(ValueError):
        bench.trim_shift(trips, 16, 8)


def test_max_step_is_refused_above_the_bench_step(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(sys, "argv", ["slicer.py", "--max-step", "3e-12"])
    with pytest.raises(SystemExit) as e:
        bench.main()
    assert e.value.code != 0 and "--max-step must lie in" in capsys.readouterr().err


def _one_unit_bench(tmp_path, runs):
    b = bench.Bench(Ctx(tmp_path), [3], 0.015)
    b.gain = 0.77
    b.levels = {3: [0.047, 0.048, 0.144, 0.145]}
    b.refs_op = {3: [12, 12, 37, 37]}

    def fake_run(deck, name):
        runs.append(re.search(r"^\.tran \S+ \S+ 0 (\S+) uic$", deck, re.M).group(1))
        if runs.error and (len(runs) == 1 or runs.always):
            raise bench.spice.SpiceError(runs.error)
        t = np.arange(0.0, bench.run_length() + 1e-12, 2.5e-12)
        # the pad held at the target and q low throughout: every decision 0
        with open(tmp_path / f"{name}.sar.txt", "w") as f:
            f.write("time v(e0) v(q0)\n")
            for x in t:
                f.write(f"{x:.6e} {0.0625 * 0.77:.6e} {0.0:.6e}\n")
        return ""
    b._run = fake_run
    return b


class Runs(list):
    error = None
    always = False


def test_a_step_collapse_is_run_again_once_at_half_the_step(tmp_path, capsys):
    runs = Runs()
    runs.error = "slicer_sar2_0: ngspice failed (exit 1): doAnalyses: TRAN:  Timestep too small; time = 5.9e-11"
    b = _one_unit_bench(tmp_path, runs)
    u = bench.Unit(3, 0, 8, 12, 0.0625, 0.0625)
    trips = b.transient([u], "x", bench.FIRST_STEP, bench.LAST_STEP)
    assert runs == [f"{bench.MAX_STEP:.3e}", f"{bench.MAX_STEP / 2:.3e}"]
    assert "run again at" in capsys.readouterr().err
    # every decision 0 at the target: beyond the levels tried, the bound at the greatest level
    assert trips[0][2] is False


def test_any_other_failure_is_not_run_again(tmp_path):
    runs = Runs()
    runs.error = "slicer_sar2_0: ngspice failed (exit 1): singular matrix"
    b = _one_unit_bench(tmp_path, runs)
    with pytest.raises(bench.spice.SpiceError):
        b.transient([bench.Unit(3, 0, 8, 12, 0.0625, 0.0625)], "x", bench.FIRST_STEP, bench.LAST_STEP)
    assert runs == [f"{bench.MAX_STEP:.3e}"]


def test_a_second_step_collapse_stands(tmp_path):
    runs = Runs()
    runs.error, runs.always = "x: ngspice failed (exit 1): doAnalyses: TRAN:  Timestep too small; time = 1e-10", True
    b = _one_unit_bench(tmp_path, runs)
    with pytest.raises(bench.spice.SpiceError):
        b.transient([bench.Unit(3, 0, 8, 12, 0.0625, 0.0625)], "x", bench.FIRST_STEP, bench.LAST_STEP)
    assert runs == [f"{bench.MAX_STEP:.3e}", f"{bench.MAX_STEP / 2:.3e}"]


def test_deck_parts_keep_each_clock_buffer_whole_and_fill_decks_to_the_most():
    # seeds 1..3 (four slicers each, one clock buffer) and the nominal table: seed 0, two a buffer
    units = [bench.Unit(s, j, 8, 12, 0.0625, 0.0625) for s in (1, 2, 3) for j in range(4)]
    units += [bench.Unit(0, 0, t, 12, 0.0625, 0.0625, g + 1) for g, t in enumerate((0, 2, 4))]
    parts = bench.deck_parts(units, 4, 2)
    # every unit once, in its given order within its deck
    assert sorted(id(u) for p in parts for u in p) == sorted(id(u) for u in units)
    assert all([units.index(u) for u in p] == sorted(units.index(u) for u in p) for p in parts)
    # at most four a deck, each seed's four in one deck, no buffer's group split
    assert all(len(p) <= 4 for p in parts)
    for key in {(u.seed, u.group) for u in units}:
        assert sum(any((u.seed, u.group) == key for u in p) for p in parts) == 1
    # 15 units, four a deck: four decks (three seeds, and the three table slicers in one)
    assert len(parts) == 4 and sorted(len(p) for p in parts) == [3, 4, 4, 4]
    # a larger limit packs more a deck, but never fewer decks than workers
    assert len(bench.deck_parts(units, 8, 2)) == 2
    assert len(bench.deck_parts(units, 64, 2)) == 2
    assert len(bench.deck_parts(units[:4], 64, 2)) == 1          # one group: one deck
    # a group larger than a deck, or a limit below one, fails
    with pytest.raises(ValueError):
        bench.deck_parts(units, 3, 2)
    with pytest.raises(ValueError):
        bench.deck_parts(units, 0, 2)


def test_dac_nodeset_names_each_switch_at_its_code():
    assert bench.dac_switch_nodes(NETLIST.replace("NMA a code0", "NMA cb0 code0").replace(
        "RT out vss 80k", "RT out vss 80k\nNMB s0 cb0 vss vss nmos_lvt nfin=2 l=21n")) == [0]
    assert bench.dac_switch_nodes(NETLIST) == []
    with pytest.raises(bench.spice.SpiceError):
        bench.dac_switch_nodes(NETLIST.replace("refdac6", "refdac7"))
    # code 5 = 000101: bits 0 and 2 set (their inverters low, their legs at vddq), the others clear
    line, = bench.dac_nodeset("xd1_0", 5, 0.7, 0.5, range(6))
    got = dict(re.findall(r"v\(xd1_0\.(\w+)\)=(\S+)", line))
    assert got == {"cb0": "0", "s0": "0.5", "cb1": "0.7", "s1": "0", "cb2": "0", "s2": "0.5",
                   "cb3": "0.7", "s3": "0", "cb4": "0.7", "s4": "0", "cb5": "0.7", "s5": "0"}
    # the most significant bit alone (code 32), and no nodes: no line
    got = dict(re.findall(r"v\(x\.(\w+)\)=(\S+)", bench.dac_nodeset("x", 32, 0.7, 0.5, [0, 5])[0]))
    assert got == {"cb0": "0.7", "s0": "0", "cb5": "0", "s5": "0.5"}
    assert bench.dac_nodeset("x", 32, 0.7, 0.5, []) == []
    with pytest.raises(ValueError):
        bench.dac_nodeset("x", 64, 0.7, 0.5, [0])


def test_each_code_bit_has_its_own_source_resistance(tmp_path):
    b = bench.Bench(Ctx(tmp_path), [3], 0.015)
    b.gain = 0.77
    b.levels = {3: [0.047, 0.048, 0.144, 0.145]}
    b.refs_op = {3: [12, 12, 37, 37]}
    deck, _ = b.tran_deck([bench.Unit(3, 0, 8, 12, 0.0625, 0.0625), bench.Unit(3, 1, 5, 13, 0.0625, 0.0625)],
                          "x", bench.FIRST_STEP, bench.LAST_STEP)
    lines = deck.splitlines()
    assert "vhi hi 0 0.7" in lines and "vlo lo 0 0" in lines
    ties = [l.split() for l in lines if l.startswith("rcb_")]
    # two slicers: 4 trim bits and 6 reference bits each, every bit its own net and resistor
    assert len(ties) == 2 * (b.trim_bits + 6) == len({t[1] for t in ties})
    assert all(t[2] in ("hi", "lo") and float(t[3]) == bench.BIT_R == 1e3 for t in ties)
    nets = {t[1]: t[2] for t in ties}
    for line in lines:
        if line.startswith(("xd0 ", "xd1 ")):
            bits = line.split()[1:7]                       # the DAC's six code bits, MSB first
            code = 12 if line.startswith("xd0 ") else 13
            assert [nets[n] for n in bits] == ["hi" if c else "lo" for c in rx.code_bits(code, 6)]
    # no instance's pin sits on a rail itself: every bit goes through its resistor
    inst = [l.split() for l in lines if l.startswith(("xd", "xs"))]
    assert inst and not any(tok in ("hi", "lo") for l in inst for tok in l[1:-1] if not tok.startswith("ck"))
    op = b.op_deck({3: [12, 13, 37, 38]}).splitlines()
    assert "vhi hi 0 0.7" in op and sum(1 for l in op if l.startswith("rcb_")) == 4 * 6
    assert b.ties() == []                                  # each deck's resistors once


# ---------------------------------------------------------------- the wide schedule and the closing
class Measures:
    """transients(units, name, first, last): an ideal slicer of trip point own(u) for each unit,
    on the schedule from its start (sar_trip's answer, beyond the reach a bound); measure as the
    bench's Bench.measure."""

    def __init__(self, own):
        self.own, self.calls = own, []

    def transients(self, units, name, first, last):
        self.calls.append((name, first, [(u.seed, u.j) for u in units]))
        out = []
        for u in units:
            levels, decisions = _ideal_sar(first, last, self.own(u), u.start)
            out.append(rx.sar_trip(levels, decisions))
        return out

    measure = bench.Bench.measure


def test_a_trip_beyond_the_schedule_is_measured_again_wide_and_gives_its_figure():
    units = [bench.Unit(1, j, 8, 12, 0.0625, 0.0625) for j in range(4)]
    own = {0: 0.0625 + 0.0031, 1: 0.0625 - 0.0120, 2: 0.0625 + 0.0450, 3: 0.0625 + 0.200}
    m = Measures(lambda u: own[u.j])
    trips = m.measure(units, "slicer_sar2", bench.FIRST_STEP, bench.LAST_STEP, bench.WIDE_STEP)
    assert [c[:2] for c in m.calls] == [("slicer_sar2", bench.FIRST_STEP), ("slicer_sar2w", bench.WIDE_STEP)]
    assert m.calls[1][2] == [(1, 1), (1, 2), (1, 3)]           # only those beyond 6.5 mV
    for j in (0, 1, 2):
        t, width, inside = trips[j]
        assert inside and width <= 0.3e-3 and abs(t - own[j]) <= width / 2 + 1e-12
    assert trips[3][2] is False                                 # beyond the wide one too: a bound
    # none beyond: one transient
    m = Measures(lambda u: 0.0625)
    m.measure(units, "x", bench.FIRST_STEP, bench.LAST_STEP, bench.WIDE_STEP)
    assert [c[0] for c in m.calls] == ["x"]


def _view():
    shift = {j: [0.002 * (c - 8) for c in range(16)] for j in range(4)}
    dac = [c * 0.5 / 128 for c in range(64)]
    first = {(1, j): 0.0625 + 0.01 * j for j in range(4)}
    return bench.View(first, shift, dac, [14, 14, 41, 41], 0.85)


def test_the_view_gives_a_trip_point_at_any_pair_of_codes():
    v = _view()
    # the anchor at (8, 14), the DAC's steps over the gain, the table times its scale
    assert v.trip((1, 0), 8, 14) == pytest.approx(0.0625)
    assert v.trip((1, 0), 8, 16) == pytest.approx(0.0625 + 2 * 0.5 / 128 / 0.85)
    assert v.trip((1, 2), 11, 41) == pytest.approx(0.0825 + 0.006)
    v.scale[(1, 2)] = 2.0
    assert v.trip((1, 2), 11, 40) == pytest.approx(0.0825 + 0.012 - 0.5 / 128 / 0.85)
    units = [bench.Unit(1, 0, 8, 14, 0, 0), bench.Unit(1, 2, 11, 40, 0, 0), bench.Unit(1, 3, 8, 41, 0, 0)]
    errors = v.errors(units, [(0.0630, 2e-4, True), (v.trip((1, 2), 11, 40) - 0.001, 2e-4, True), (0.5, 1, False)])
    assert errors[(1, 0)] == pytest.approx(0.0005) and errors[(1, 2)] == pytest.approx(-0.001)
    assert (1, 3) not in errors                                 # beyond its range: no error to close on


def test_the_view_meets_a_measured_trip_point_by_its_scale_or_its_anchor():
    v = _view()
    # trim 13 moves the table +10 mV; measured 15 mV above the anchor: scale 1.5, anchor kept
    u = bench.Unit(1, 0, 13, 14, 0, 0)
    v.meet(u, 0.0625 + 0.015)
    assert v.scale[(1, 0)] == pytest.approx(1.5) and v.first[(1, 0)] == pytest.approx(0.0625)
    assert v.trip((1, 0), 13, 14) == pytest.approx(0.0775)
    # a scale beyond 4 or below 0.25 is held there, the anchor taking the rest: still exact there
    u = bench.Unit(1, 1, 12, 15, 0, 0)
    want = v.trip((1, 1), 12, 15) + 0.050
    v.meet(u, want)
    assert v.scale[(1, 1)] == 4.0 and v.trip((1, 1), 12, 15) == pytest.approx(want)
    u = bench.Unit(1, 2, 4, 41, 0, 0)
    want = v.trip((1, 2), 4, 41) + 0.0079
    v.meet(u, want)
    assert v.scale[(1, 2)] == 0.25 and v.trip((1, 2), 4, 41) == pytest.approx(want)
    # at the middle code the table moves nothing: the anchor alone
    u = bench.Unit(1, 3, 8, 43, 0, 0)
    v.meet(u, 0.0950)
    assert (1, 3) not in v.scale and v.trip((1, 3), 8, 43) == pytest.approx(0.0950)


class Logic:
    """A search on the view: each slicer's trim code whose view trip point at refs0 lies nearest
    the target, then the reference whose view trip point at that trim lies nearest it."""

    def __init__(self, view, targets):
        self.view, self.targets, self.calls = view, targets, []

    def search(self, first, refs0, dac_nom, gain, shift, seeds=None, scale=None, tag="logic"):
        assert first is self.view.first and scale is self.view.scale
        self.calls.append((tag, list(seeds)))
        out = {}
        for s in seeds:
            for j in range(4):
                t = min(range(16), key=lambda c: abs(self.view.trip((s, j), c, refs0[j]) - self.targets[j]))
                r = min(range(64), key=lambda c: abs(self.view.trip((s, j), t, c) - self.targets[j]))
                out[(s, j)] = (t, r)
        return out


class ClosingBench(Measures):
    def __init__(self, own, view):
        super().__init__(own)
        self.targets = bench.targets(0.5)
        self.logic = Logic(view, self.targets)
        self.ops = []

    def search(self, *a, **k):
        return self.logic.search(*a, **k)

    def operating_point(self, refs):
        self.ops.append(refs)


def _closing(own_scale, own_offset=0.0):
    v = _view()
    targets = bench.targets(0.5)
    # each slicer's own trim table: the nominal one times own_scale[j], its own trip offset
    first0 = dict(v.first)
    own = lambda u: (first0[(u.seed, u.j)] + own_offset + (v.dac_nom[u.ref] - v.dac_nom[v.refs0[u.j]]) / v.gain +
                     own_scale[u.j] * v.shift[u.j][u.trim])
    b = ClosingBench(own, v)
    codes = b.logic.search(v.first, v.refs0, v.dac_nom, v.gain, v.shift, seeds=[1], scale=v.scale)
    units = [bench.Unit(1, j, *codes[(1, j)], targets[j], targets[j]) for j in range(4)]
    trips = b.measure(units, "slicer_sar2", bench.FIRST_STEP, bench.LAST_STEP, bench.WIDE_STEP)
    b.calls.clear()
    b.logic.calls.clear()
    units, trips = bench.close(b, units, trips, codes, v, v.refs0, v.dac_nom, v.gain, v.shift,
                               log=types.SimpleNamespace(write=lambda x: None, flush=lambda: None))
    return b, v, own, codes, units, trips, first0


def test_the_search_closes_on_each_slicers_own_trip_point():
    own_scale = [1.0, 1.6, 0.7, 1.0]
    b, v, own, codes, units, trips, first0 = _closing(own_scale)
    # the search on each slicer's own table, for comparison
    truth = _view()
    for j in range(4):
        truth.scale[(1, j)] = own_scale[j]
    want = Logic(truth, b.targets).search(truth.first, truth.refs0, truth.dac_nom, truth.gain, truth.shift, seeds=[1],
                                          scale=truth.scale)
    # the view meets every slicer's measured trip point at the codes that stand
    for u, (t, w, inside) in zip(units, trips):
        assert inside and abs(t - v.trip((u.seed, u.j), u.trim, u.ref)) <= bench.CLOSE_TOL
        assert (u.trim, u.ref) == codes[(u.seed, u.j)]
        assert abs(t - own(u)) <= w / 2 + 1e-12
    # the residual that the closed search leaves is the one the search on the own table leaves
    for j in range(4):
        got = abs(own(bench.Unit(1, j, *codes[(1, j)], 0, 0)) - b.targets[j])
        best = abs(own(bench.Unit(1, j, *want[(1, j)], 0, 0)) - b.targets[j])
        assert got <= best + bench.CLOSE_TOL
    # slicers 1 and 2 (scaled 1.6 and 0.7) were searched again; their moved codes measured again
    assert b.logic.calls and b.logic.calls[0] == ("close1", [1])
    assert all(name.startswith("slicer_sar3") or name.startswith("slicer_sar4") for name, _, _ in b.calls)
    moved = {k for _, _, ks in b.calls for k in ks}
    assert moved and moved <= {(1, 1), (1, 2)}


def test_a_view_that_meets_every_trip_point_is_not_searched_again():
    b, v, own, codes, units, trips, first0 = _closing([1.0, 1.0, 1.0, 1.0])
    assert b.logic.calls == [] and b.calls == [] and b.ops == []
    # an offset the first measurement missed by 2 mV (one side of every slicer) is closed on
    b, v, own, codes, units, trips, _ = _closing([1.0, 1.0, 1.0, 1.0], own_offset=0.002)
    assert b.logic.calls[0] == ("close1", [1])
    for u, (t, _, _) in zip(units, trips):
        assert abs(t - v.trip((u.seed, u.j), u.trim, u.ref)) <= bench.CLOSE_TOL
        assert abs(t - b.targets[u.j]) <= 0.5 * 0.5 / 128 / v.gain + bench.CLOSE_TOL


def test_only_the_slicers_whose_codes_changed_are_measured_again():
    calls = {}

    class FakeBench:
        targets = bench.targets(0.5)

        def operating_point(self, refs):
            calls["op"] = refs

        def transients(self, units, name, first, last):
            calls.setdefault("tran", []).append(([(u.seed, u.j, u.trim, u.ref, u.start) for u in units], name, first, last))
            return [(0.001 * k, 0.0002, True) for k in range(len(units))]

        measure = bench.Bench.measure

    codes = {(s, j): (8, 12 if j < 2 else 37) for s in (1, 2, 3) for j in range(4)}
    units = [bench.Unit(s, j, 8, codes[(s, j)][1], t, t) for s in (1, 2, 3) for j, t in enumerate(bench.targets(0.5))]
    trips = [(0.5, 0.0001 * k, True) for k in range(len(units))]
    # seed 3's slicer 2 and seed 1's slicer 0 change; seed 1's slicer 3 is searched again to the same codes
    new = {(3, 2): (11, 36), (1, 0): (15, 13), (1, 3): (8, 37)}
    assert bench.changed(codes, new) == [(1, 0), (3, 2)]
    out_units, out_trips = bench.remeasure(FakeBench(), units, trips, codes, new, "slicer_sar3")
    # the codes take every new code; the op at the two seeds' codes as they now stand
    assert codes[(3, 2)] == (11, 36) and codes[(1, 0)] == (15, 13) and codes[(1, 3)] == (8, 37)
    assert calls["op"] == {1: [13, 12, 37, 37], 3: [12, 12, 36, 37]}
    # the two changed slicers alone, at their new codes, from their targets, on the schedule after trim
    assert calls["tran"] == [([(1, 0, 15, 13, 0.0625), (3, 2, 11, 36, 0.1875)], "slicer_sar3",
                              bench.FIRST_STEP, bench.LAST_STEP)]
    # their units and trip points replaced, every other one as it was
    k10, k32 = 0, 2 * 4 + 2
    assert out_trips[k10] == (0.0, 0.0002, True) and out_trips[k32] == (0.001, 0.0002, True)
    assert (out_units[k32].trim, out_units[k32].ref) == (11, 36)
    assert all(out_trips[k] == trips[k] and out_units[k] is units[k] for k in range(len(units)) if k not in (k10, k32))
    # nothing changed: no operating point, no transient
    calls.clear()
    assert bench.remeasure(FakeBench(), units, trips, codes, {(2, 1): codes[(2, 1)]}) == (units, trips)
    assert calls == {}
    # from the view's trip point at the new codes where one is given
    start = {((2, 3), 9, 38): 0.1902}
    bench.remeasure(FakeBench(), units, trips, codes, {(2, 3): (9, 38)}, "slicer_sar4", lambda k, t, r: start[(k, t, r)])
    assert calls["tran"] == [([(2, 3, 9, 38, 0.1902)], "slicer_sar4", bench.FIRST_STEP, bench.LAST_STEP)]


def test_a_trim_wider_or_narrower_than_the_logics_fails_before_any_run(monkeypatch, tmp_path):
    ran = []

    class Fake(bench.Bench):
        def __init__(self, ctx, seeds, sigma):
            self.trim_bits = 3

        def gain_op(self):
            ran.append("gain")

    monkeypatch.setattr(bench, "Bench", Fake)
    monkeypatch.setattr(bench.logicsim, "TRIM_W", 4)
    with pytest.raises(bench.spice.SpiceError, match="3 bits, the logic's TRIM_W 4"):
        bench.run(Ctx(tmp_path), [1], 0.015)
    assert ran == []
