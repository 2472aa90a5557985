"""Tests of the slicer_trim bench's own assembly (benches/slicer_trim.py): the slicers it measures
(the nominal slicer at every trim code of any width, at both thresholds, the reference held at
its nominal code), the deck they make (the corner's supplies, the codes on their bits, no
mismatch draw), the wide schedule for a trip point beyond the first, the tables it passes to the
measurement, its figure, and its refusals; and the slicer bench's DAC starting levels under the
slicers' kickback, which both benches take."""
import importlib.util
import math
import re
import sys
import types
from pathlib import Path

import numpy as np
import pytest

from icdqlink import rx

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
spec = importlib.util.spec_from_file_location("slicer_trim_bench", ROOT / "benches" / "slicer_trim.py")
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)
slicer = trim.slicer

from test_slicer_bench import NETLIST  # noqa: E402


class Ctx:
    def __init__(self, folder, vdd=0.7, vddq=0.5, netlist=NETLIST):
        self.header, self.netlist_text = ".include header.spice\n", netlist
        self.vdd, self.vddq, self.corner, self.folder = vdd, vddq, "ss", Path(folder)


def test_every_code_at_both_thresholds_the_reference_held():
    targets = slicer.targets(0.5)
    units = trim.units(4, [14, 14, 41, 41], targets)
    assert len(units) == 32
    assert sorted((u.trim, u.j) for u in units) == [(k, j) for k in range(16) for j in (0, 2)]
    for u in units:
        assert u.seed == 0                                      # the nominal slicer: no draw
        assert u.ref == (14 if u.j == 0 else 41)               # the reference held at every code
        assert u.start == u.target == targets[u.j]
        assert u.group == u.trim + 1                           # one clock buffer a code
        assert slicer.PHASE[u.j] == 0                          # both on the even phase
    # any width: three bits, eight codes; five bits, 32
    assert sorted({u.trim for u in trim.units(3, [12, 12, 37, 37], targets)}) == list(range(8))
    assert len(trim.units(5, [12, 12, 37, 37], targets)) == 64
    with pytest.raises(trim.spice.SpiceError):
        trim.units(0, [12, 12, 37, 37], targets)


def test_the_schedules_resolve_half_a_millivolt_over_their_range():
    for first in (trim.FIRST_STEP, trim.WIDE_FIRST):
        reach = trim.reach(first, trim.LAST_STEP)
        for offset in np.linspace(-0.98 * reach, 0.98 * reach, 97):
            level, levels, decisions = 0.0, [], []
            for step in slicer.schedule(first, trim.LAST_STEP):
                d = 1 if level > offset else 0
                levels.append(level)
                decisions.append(d)
                level += -step if d else step
            t, width, inside = rx.sar_trip(levels, decisions)
            assert inside and width <= 0.3e-3 and abs(t - offset) <= width / 2 + 1e-12
    assert trim.reach(trim.FIRST_STEP, trim.LAST_STEP) == pytest.approx(0.0718, abs=5e-4)
    assert trim.reach(trim.WIDE_FIRST, trim.LAST_STEP) > 0.105
    assert trim.TOL <= 0.5e-3


def test_the_deck_holds_the_corner_supplies_the_codes_and_no_draw(tmp_path):
    b = slicer.Bench(Ctx(tmp_path, vdd=0.665, vddq=0.475), [0], 0.0)
    b.gain = 0.85
    refs = slicer.nominal_refs(b.targets, b.gain, 0.475)
    b.levels, b.refs_op = {0: [r * 0.475 / 128 for r in refs]}, {0: refs}
    b.kick = {0: 2e-3, 2: 1e-3}
    b.t0 = trim.T0
    units = trim.units(b.trim_bits, refs, b.targets)
    deck, tstop = b.tran_deck(units[:4], "x", trim.FIRST_STEP, trim.LAST_STEP)
    lines = deck.splitlines()
    assert "vdd vdd 0 0.665" in lines and "vddq vddq 0 0.475" in lines and "vhi hi 0 0.665" in lines
    assert "delvtrand" not in deck
    rail = {t[1]: t[2] for t in (l.split() for l in lines if l.startswith("rcb_"))}
    for k, u in enumerate(units[:4]):
        sl = next(l for l in lines if l.startswith(f"xs{k} ")).split()
        assert int("".join("1" if rail[w] == "hi" else "0" for w in sl[4:8]), 2) == u.trim
        assert sl[3].startswith("cke")
        dac = next(l for l in lines if l.startswith(f"xd{k} ")).split()
        assert int("".join("1" if rail[w] == "hi" else "0" for w in dac[1:7]), 2) == refs[u.j]
        ic = next(l for l in lines if l.startswith(".ic") and f"v(l{k})=" in l)
        # the SAR starts at the target; the DAC at its level less its drop under the kickback
        assert f"v(l{k})={b.targets[u.j]:.7f}" in ic
        assert f"v(vr{k})={b.dac_at(u) - b.kick[u.j]:.7f}" in ic
    # two codes a deck, each code's pair on its own clock buffer
    assert sum(l.startswith("xck") for l in lines) == 2
    # the bench pair's first rising edge at this bench's T0 (100 ps), not the slicer bench's 50
    assert f"vck8 s8 0 pulse(0 0.665 {trim.T0 - 5e-12:.4e} 10p 10p 52.5p 125p)" in lines
    assert trim.T0 == pytest.approx(slicer.T0 + 50e-12)
    # even-phase slicers alone: the run ends after the even phase's last read, not the odd one's
    last = slicer.last_read(trim.FIRST_STEP, trim.LAST_STEP, odd=False, t0=trim.T0)
    assert last < tstop < last + 20e-12
    assert tstop < slicer.last_read(trim.FIRST_STEP, trim.LAST_STEP, odd=True, t0=trim.T0)
    assert last == pytest.approx(slicer.last_read(trim.FIRST_STEP, trim.LAST_STEP, odd=False) + 50e-12)


class FakeBench:
    """transients(units, name, first, last): each unit's trip point from table[(j, trim)] (V),
    beyond the schedule's reach from its start given as sar_trip does; measure as the slicer
    bench's Bench.measure."""

    def __init__(self, table, widths=None):
        self.table, self.widths, self.calls = table, widths or {}, []

    def transients(self, units, name, first, last):
        self.calls.append((name, first, last, [(u.j, u.trim) for u in units]))
        out = []
        for u in units:
            t = self.table[(u.j, u.trim)]
            r = trim.reach(first, last)
            if abs(t - u.start) > r:
                out.append((u.start + math.copysign(r, t - u.start), math.inf, False))
            else:
                out.append((t, self.widths.get((u.j, u.trim), 0.2e-3), True))
        return out

    measure = slicer.Bench.measure


def _table(shift_mv, targets, bits=4, high=None):
    """{(j, code): trip (V)}: the low threshold's shift_mv(code) above its target, the high
    one's high(code) (shift_mv where not given)."""
    high = high or shift_mv
    return {(j, k): targets[j] + 1e-3 * (shift_mv(k) if j == 0 else high(k)) for k in range(2 ** bits) for j in (0, 2)}


def test_a_trip_beyond_the_range_is_measured_again_wide_and_beyond_both_fails():
    targets = slicer.targets(0.5)
    table = _table(lambda k: -40 + 4 * k, targets)
    table[(0, 0)] = targets[0] - 0.090                         # beyond 72 mV, inside 108 mV
    fake = FakeBench(table)
    units = trim.units(4, [14, 14, 41, 41], targets)
    trips = trim.measure(fake, units)
    assert [c[0] for c in fake.calls] == ["trim_sar", "trim_sarw"]
    assert fake.calls[0][1:3] == (trim.FIRST_STEP, trim.LAST_STEP)
    assert fake.calls[1][1:] == (trim.WIDE_FIRST, trim.LAST_STEP, [(0, 0)])
    assert all(inside for _, _, inside in trips)
    assert trips[0][0] == pytest.approx(targets[0] - 0.090)
    table[(2, 15)] = targets[2] + 0.150                        # beyond both
    with pytest.raises(trim.spice.SpiceError, match="slicer 2 trim 15"):
        trim.measure(FakeBench(table), units)


def test_tables_in_code_order_and_missing_codes_fail():
    targets = slicer.targets(0.5)
    units = trim.units(2, [14, 14, 41, 41], targets)
    trips = [(0.001 * u.trim + u.j, 0.0001 * u.trim, True) for u in units]
    got = trim.tables(units[::-1], trips[::-1], 2)             # any order in, code order out
    assert got["low"][0] == pytest.approx([0.0, 0.001, 0.002, 0.003])
    assert got["low"][1] == pytest.approx([0.0, 0.0001, 0.0002, 0.0003])
    assert got["high"][0] == pytest.approx([2.0, 2.001, 2.002, 2.003])
    with pytest.raises(ValueError):
        trim.tables(units[:-1], trips[:-1], 2)                 # the high threshold's code 3 missing
    with pytest.raises(ValueError):
        trim.tables(units, trips, 3)                           # codes 4..7 never measured


def _fake_run(monkeypatch, tmp_path, shift_mv, bits=4, widths=None, vddq=0.5, gain=0.851, high=None):
    seen = {}

    class Fake(slicer.Bench):
        def __init__(self, ctx, seeds, sigma):
            seen["bench"] = (seeds, sigma)
            self.ctx, self.trim_bits, self.targets, self.cpu = ctx, bits, slicer.targets(ctx.vddq), 0.0
            self.fake = FakeBench(_table(shift_mv, self.targets, bits, high), widths)

        def gain_op(self):
            self.gain = gain
            return gain

        def operating_point(self, refs):
            seen["op"] = refs

        def kickback(self, refs, positions=(0, 1, 2, 3), name="slicer_kick"):
            seen["kick"] = (refs, list(positions))
            seen["t0"] = self.t0

        def transients(self, units, name, first, last):
            seen.setdefault("units", []).extend(units)
            return self.fake.transients(units, name, first, last)

    monkeypatch.setattr(trim.slicer, "Bench", Fake)
    log = []
    value = trim.run(Ctx(tmp_path, vddq=vddq), log=types.SimpleNamespace(write=log.append, flush=lambda: None))
    return value, seen, "".join(log)


def test_the_run_passes_the_held_references_and_prints_the_lesser_threshold(monkeypatch, tmp_path):
    # low threshold steps 2 mV, high 1.5 mV but for one 0.7 mV step: the lesser, 0.7, in both orders
    def uneven(k):
        return 1.5 * k - (0.8 if k >= 6 else 0.0)
    value, seen, log = _fake_run(monkeypatch, tmp_path, lambda k: 2.0 * k, high=uneven)
    assert value == pytest.approx(0.7)
    assert _fake_run(monkeypatch, tmp_path, uneven, high=lambda k: 2.0 * k)[0] == pytest.approx(0.7)
    assert seen["bench"] == ([0], 0.0)
    refs = slicer.nominal_refs(slicer.targets(0.5), 0.851, 0.5)
    assert seen["op"] == {0: refs} and seen["kick"] == (refs, [0, 2]) and seen["t0"] == trim.T0
    assert all(u.ref == refs[u.j] for u in seen["units"])
    assert "low threshold" in log and "least step 2.000 mV" in log
    assert "high threshold" in log and "least step 0.700 mV, from code 5 to 6" in log
    # the corner's VDDQ sets the targets and the held references
    _, seen, _ = _fake_run(monkeypatch, tmp_path, lambda k: 2.0 * k, vddq=0.475, gain=0.9)
    refs = slicer.nominal_refs(slicer.targets(0.475), 0.9, 0.475)
    assert seen["op"] == {0: refs} and all(u.start == slicer.targets(0.475)[u.j] for u in seen["units"])


def test_the_run_reads_a_table_that_is_not_monotonic_as_negative(monkeypatch, tmp_path):
    # the top bit falling back: codes 0..7 above code 8
    value, _, _ = _fake_run(monkeypatch, tmp_path, lambda k: (2.0 * k + 40.0) if k < 8 else 2.0 * (k - 8))
    assert value < 0
    # a falling trim reads as a rising one; twice the steps, twice the figure
    assert _fake_run(monkeypatch, tmp_path, lambda k: -3.0 * k)[0] == pytest.approx(3.0)
    assert _fake_run(monkeypatch, tmp_path, lambda k: 6.0 * k)[0] == pytest.approx(6.0)
    # three trim bits: eight codes
    value, seen, _ = _fake_run(monkeypatch, tmp_path, lambda k: 1.5 * k, bits=3)
    assert value == pytest.approx(1.5) and sorted({u.trim for u in seen["units"]}) == list(range(8))


def test_the_run_takes_a_wide_bracket_at_its_nearer_ends(monkeypatch, tmp_path):
    value, _, log = _fake_run(monkeypatch, tmp_path, lambda k: 2.0 * k, widths={(2, 5): 1.0e-3})
    assert value == pytest.approx(1.5) and "code 5: the bracket is 1.00 mV wide" in log


def test_the_sign_off_run_prints_one_figure_and_refuses_max_step(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", "/x")
    monkeypatch.setattr(sys, "argv", ["slicer_trim.py", "--max-step", "1e-12"])
    with pytest.raises(SystemExit) as e:
        trim.main()
    assert e.value.code != 0 and "for design runs" in capsys.readouterr().err
    monkeypatch.setattr(sys, "argv", ["slicer_trim.py"])
    monkeypatch.setattr(trim.rxdeck, "Context", lambda name: types.SimpleNamespace(name=name))
    monkeypatch.setattr(trim, "run", lambda ctx: 0.9176)
    trim.main()
    assert capsys.readouterr().out.splitlines() == ["step_min_mv = 0.918"]


def test_a_failed_measurement_prints_no_figure(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(sys, "argv", ["slicer_trim.py"])
    monkeypatch.setattr(trim.rxdeck, "Context", lambda name: types.SimpleNamespace(name=name))

    def broken(ctx):
        raise trim.spice.SpiceError("trim_sar_3: ngspice failed")
    monkeypatch.setattr(trim, "run", broken)
    with pytest.raises(SystemExit) as e:
        trim.main()
    out = capsys.readouterr()
    assert e.value.code != 0 and out.out == "" and "trim_sar_3" in out.err


# ---------------------------------------------------------------- the DACs under their slicers' kickback
def test_kickback_sets_each_dac_where_it_stands_under_its_slicer(tmp_path):
    b = slicer.Bench(Ctx(tmp_path), [0], 0.0)
    b.gain = 0.85
    refs = [14, 14, 41, 41]
    b.levels, b.refs_op = {0: [0.0547, 0.0547, 0.1602, 0.1602]}, {0: refs}
    drop = {0: 2.3e-3, 1: 2.1e-3, 2: 1.8e-3, 3: 1.7e-3}
    decks = []

    def fake_run(deck, name):
        decks.append((name, deck))
        ks = sorted(int(k) for k in re.findall(r"^xs(\d+) ", deck, re.M))
        tstop = float(re.search(r"^\.tran \S+ (\S+) ", deck, re.M).group(1))
        t = np.arange(0.0, tstop + 1e-13, 0.25e-12)
        cols = {"time": t}
        for k in ks:
            j = k                                              # kickback's slicers: positions 0..3 in order
            phase = ((t - slicer.T0 - slicer.PHASE[j] * slicer.PERIOD / 2) % slicer.PERIOD) / slicer.PERIOD
            # a sawtooth of zero mean that stands `drop` below the operating point just before each
            # evaluating edge, on a slow departure from the level that the deck started it at
            ripple = drop[j] * (1 - 2 * phase)
            v_op = b.levels[0][j]
            ic = float(re.search(rf"v\(vr{k}\)=(\S+)", deck).group(1))
            cols[f"v(vr{k})"] = v_op + ripple + (ic - (v_op - drop[j])) * np.exp(-t / 1e-9)
        with open(tmp_path / f"{name}.sar.txt", "w") as f:
            names = ["time"] + [f"v(vr{k})" for k in ks]
            f.write(" ".join(names) + "\n")
            for row in zip(*(cols[n] for n in names)):
                f.write(" ".join(f"{x:.9e}" for x in row) + "\n")
        return ""
    b._run = fake_run
    kick = b.kickback(refs)
    name, deck = decks[0]
    # one short transient of the four nominal slicers, their DACs started at their operating points
    assert name == "slicer_kick" and deck.count(".ic ") == 4 and "delvtrand" not in deck
    assert f"v(vr0)={b.levels[0][0]:.7f}" in deck
    tstop = float(re.search(r"^\.tran \S+ (\S+) ", deck, re.M).group(1))
    assert tstop == pytest.approx(slicer.T0 + 2 * slicer.PERIOD + 10e-12)
    # each position's own drop, found under its slow departure
    for j in range(4):
        assert kick[j] == pytest.approx(drop[j], abs=0.1e-3)
    assert b.kick == kick
    # the DACs of every later transient start that much below their operating points
    later, _ = b.tran_deck([slicer.Unit(0, 2, 5, 41, 0.1875, 0.1875, 1)], "y", trim.FIRST_STEP, trim.LAST_STEP)
    assert f"v(vr0)={b.levels[0][2] - kick[2]:.7f}" in later


# ---------------------------------------------------------------- the receive benches' report
def test_report_prints_every_figure_in_order_and_a_failure_prints_none(capsys):
    trim.rxdeck.report(lambda: [("a_mv", 1.23456, ".3f"), ("n", 7, "d"), ("b_ps", -0.04, ".1f")])
    assert capsys.readouterr().out.splitlines() == ["a_mv = 1.235", "n = 7", "b_ps = -0.0"]

    def broken():
        yield ("a_mv", 1.0, ".3f")
        raise ValueError("garbled waveform")
    for failing in (broken, lambda: (_ for _ in ()).throw(trim.spice.SpiceError("no log")),
                    lambda: (_ for _ in ()).throw(OSError("disk"))):
        with pytest.raises(SystemExit) as e:
            trim.rxdeck.report(failing)
        out = capsys.readouterr()
        assert e.value.code != 0 and out.out == "" and out.err.startswith("error: ")
