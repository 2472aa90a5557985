"""Tests of the second round of the model stage's CPU cuts (docs/model.md, "CPU of the model
stage, second pass"): the slicers' aperture copies in a run of their own from a snapshot of
their references (model/slicer.py), the strobe jitter's injection runs started from their
reference run's operating point (model/noise.py) and the slicer noise prefix run's step."""
import re
from types import SimpleNamespace

import numpy as np
import pytest

from icdqlink.spice import SpiceError
from model import noise, slicer

VDD = 0.7


def _ctx():
    return SimpleNamespace(vdd=VDD, vddq=0.5, includes=lambda *a: [".include h", ".include c"])


# ------------------------------------------------------------------ the slicers' aperture run

def test_every_aperture_copy_takes_its_slicers_low_reference():
    assert slicer.aperture_source("a2_7") == "am2"
    assert slicer.aperture_source("ap3") == "am3"          # the high reference too: a 0 first, as am3
    assert slicer.aperture_source("am0") == "am0"
    for bad in ("o0_1", "a4_0", "ap", "a1", "xs0"):
        with pytest.raises(SpiceError):
            slicer.aperture_source(bad)


def test_the_prefix_holds_each_slicers_low_reference_alone_from_rest_to_the_snapshot():
    text, where = slicer.aperture_prefix_deck(_ctx())
    tags = re.findall(r"^xs(\S+) ", text, re.M)
    assert sorted(tags) == ["am0", "am1", "am2", "am3"]
    assert where == {"am0": 0, "am2": 0, "am1": 0, "am3": 0}
    assert re.search(r"^\.tran \S+ (\S+) 0 \S+ uic$", text, re.M).group(1) == f"{slicer.AP_SNAP:.4e}"
    assert "write slicer_ap_pre.raw" in text
    # the snapshot lies where every source is flat: after the bench clock's first fall ends
    # (T0 - 5 ps + 10 + 52.5 + 10 ps) and before its second rise (T0 - 5 ps + one period)
    assert slicer.T0 - 5e-12 + 72.5e-12 < slicer.AP_SNAP < slicer.T0 - 5e-12 + slicer.PERIOD


def _snap(prefix_text):
    """A snapshot as the prefix run would write it, every node of its copies and buffer."""
    snap = {"vdd": VDD, "s8": 0.0, "s8b": VDD, "ck2": 0.0}
    for s in range(4):
        snap.update({f"xsam{s}.x1": 0.1 * s, f"xsam{s}.an": 0.2 + s, f"n.xsam{s}.nm1#di": 9.0,
                     f"iam{s}": 0.06 + s, f"qam{s}": 0.0, f"qbam{s}": VDD, f"vthr{s}": 0.0625 + s, f"siam{s}": 7.0})
    for net in ("ck8_", "ck8b_", "cke", "cko", "ckd", "ckr", "ckt", "ck2i"):
        snap[f"{net}0"] = 0.33
    snap["xck0.ckd1"] = 0.44
    return snap


def test_the_aperture_run_starts_every_copy_and_buffer_from_its_source_in_the_snapshot():
    ctx = _ctx()
    text0, where = slicer.aperture_prefix_deck(ctx)
    snap = _snap(text0)
    text = slicer.aperture_deck(ctx, snap, where)
    ic = dict(re.findall(r"^\.ic v\(([^)]+)\)=(\S+)$", text, re.M))
    # a step copy of slicer 2 and slicer 2's high reference both take am2's nodes
    assert float(ic["xsa2_5.an"]) == float(ic["xsap2.an"]) == pytest.approx(2.2)
    assert float(ic["ia2_5"]) == pytest.approx(2.06) and float(ic["qbap2"]) == pytest.approx(VDD)
    assert float(ic["xsa1_0.x1"]) == pytest.approx(0.1)
    # every clock buffer from the prefix's buffer, its inner nodes and its nets
    assert float(ic["xck9.ckd1"]) == pytest.approx(0.44) and float(ic["cko9"]) == pytest.approx(0.33)
    # the references' nets as they were; devices' inner nodes and driven nets left out
    assert float(ic["vthr3"]) == pytest.approx(3.0625)
    assert not any("#" in k for k in ic) and "siap0" not in ic and "s8" not in ic and "vdd" not in ic
    # the deck's time is t - AP_SNAP: the steps, the clock's edges; no uic; the run's end
    t1 = slicer.aperture_edge(2) + slicer.TAUS[3] - slicer.AP_SNAP
    assert f"via2_3 sia2_3 0 pwl(0 0.1870000 {t1 - 0.5e-12:.5e}" in text
    first = float(re.search(r"^vck8 s8 0 pulse\(0 \S+ (\S+) ", text, re.M).group(1))
    assert first + slicer.AP_SNAP == pytest.approx(slicer.T0 - 5e-12 + slicer.PERIOD)
    stop = float(re.search(r"^\.tran \S+ (\S+) 0 \S+$", text, re.M).group(1))
    assert stop + slicer.AP_SNAP == pytest.approx(slicer.aperture_edge(1) + slicer.AP_AFTER, rel=1e-4)
    assert " uic" not in text
    # each slicer's own clock is probed: the buffer of its references
    clocks = slicer.own_clocks(slicer._attach(ctx, [], slicer.aperture_copies(ctx)[1]))
    assert clocks == {0: "v(cke0)", 1: "v(cko0)", 2: "v(cke5)", 3: "v(cko5)"}
    assert f"wrdata slicer_ap.waves.txt {clocks[0]} {clocks[1]} {clocks[2]} {clocks[3]} " in text


def test_a_snapshot_without_a_source_copy_or_buffer_fails():
    ctx = _ctx()
    text0, where = slicer.aperture_prefix_deck(ctx)
    snap = _snap(text0)
    for missing in (("xsam1.x1", "xsam1.an"), ("qam1",), ("iam3",)):
        bad = {k: v for k, v in snap.items() if k not in missing}
        with pytest.raises(SpiceError):
            slicer.aperture_deck(ctx, bad, where)
    bad = {k: v for k, v in snap.items() if not k.startswith("xck0.")}
    with pytest.raises(SpiceError):
        slicer.aperture_deck(ctx, bad, where)
    bad = dict(snap)
    bad.pop("vthr2")
    with pytest.raises(SpiceError):
        slicer.aperture_deck(ctx, bad, where)


def test_the_offset_run_holds_the_offset_copies_alone_on_their_own_buffers():
    dac = np.linspace(0.0, 0.5, 64)
    text, tags = slicer.deck(_ctx(), dac, [14, 14, 41, 41])
    assert len(tags) == 16 and not re.search(r"^xsa", text, re.M)
    assert len(re.findall(r"^xck\d+ ", text, re.M)) == 4          # 8 copies a phase, two an output
    assert "xso0_0 io0_0 ro0_0 cke0 " in text and "xso1_3 io1_3 ro1_3 cko1 " in text
    stop = float(re.search(r"^\.tran \S+ (\S+) 0 \S+ uic$", text, re.M).group(1))
    assert stop == pytest.approx(slicer.T0 + 1.5 * slicer.PERIOD + slicer.T_READ + 10e-12, rel=1e-4)


def test_an_aperture_run_that_ends_before_the_read_fails():
    t = np.arange(0.0, 300e-12, 0.1e-12)
    fall = slicer.aperture_edge(1) + 6e-12
    w = {"time": t, "v(cko0)": VDD * np.clip(0.5 - (t - fall) / 10e-12, 0.0, 1.0)}
    for tag in slicer.aperture_tags(1):
        w[f"v(xs{tag}.ap)"], w[f"v(xs{tag}.an)"] = 0 * t, 0 * t
    with pytest.raises(SpiceError, match="before the 60 ps read"):
        slicer.aperture_of(w, 1, VDD)


# ------------------------------------------------------------------ the jitter runs' operating point

def test_a_copys_nodes_are_renamed_by_its_tag():
    assert noise._retag("odelay_cell4_0r", "delay_cell4_0r", "delay_cell4_0i7") == "odelay_cell4_0i7"
    assert noise._retag("xddelay_cell4_0r.a", "delay_cell4_0r", "delay_cell4_0i7") == "xddelay_cell4_0i7.a"
    assert noise._retag("xcclockr.ckd1", "clockr", "clocki3") == "xcclocki3.ckd1"
    assert noise._retag("odelay_cell4_1r", "delay_cell4_0r", "x") is None
    assert noise._retag("vdd", "clockr", "x") is None


def test_every_injection_copy_starts_from_its_duts_reference_copy():
    op = {"idelay_cell4_0rr": 9.0, "odelay_cell4_0r": 0.7, "xddelay_cell4_0r.a": 0.1, "n.xddelay_cell4_0r.nm9#t": 5.0,
          "kclockr": 0.0, "xcclockr.ckd1": 0.65, "vdd": 0.7}
    plan = [("clock", ("net", "k"), 0, [1e-12]), ("delay_cell4_0", ("xd", "a"), 0, [1e-12]),
            ("delay_cell4_0", ("xd", "a"), 1, [4e-12])]
    duts = {"delay_cell4_0": {}, "clock": {}}
    lines = noise.copy_nodesets(op, plan, duts, held={"xcclocki0.ckd1"})
    got = dict(re.match(r"^\.nodeset v\(([^)]+)\)=(\S+)$", l).groups() for l in lines)
    got = {k: float(v) for k, v in got.items()}
    assert got["odelay_cell4_0i1"] == got["odelay_cell4_0i2"] == got["odelay_cell4_0r"] == 0.7
    assert got["xddelay_cell4_0i2.a"] == 0.1 and got["kclocki0"] == 0.0
    assert "xcclocki0.ckd1" not in got and got["xcclockr.ckd1"] == 0.65     # held by an .ic
    assert not any("#" in k for k in got) and "vdd" not in got
    assert "odelay_cell4_0i0" not in got and "kclocki1" not in got         # each copy its own DUT's
    with pytest.raises(SpiceError):
        noise.copy_nodesets({"vdd": 0.7}, plan, duts)


def test_the_injection_deck_carries_the_operating_point_and_the_reference_deck_writes_it():
    duts = {"d": {"lines": lambda tag: [f"r{tag} a{tag} 0 1k", f".ic v(a{tag})=0.2"], "observe": ["lo"], "input": "i",
                  "inject": [], "length": 150e-12}}
    ctx = type("C", (), {"includes": lambda self, *a: []})()
    ref, _ = noise.jitter_deck(ctx, duts, {}, [], "x_ref")
    assert "write x_ref.raw" in ref and ".nodeset" not in ref
    plan = [("d", ("net", "a"), 0, [10e-12])]
    isf, _ = noise.jitter_deck(ctx, duts, {}, plan, "x_isf", op={"adr": 0.2, "bdr": 0.3})
    assert "write" not in isf.split("wrdata")[1]
    assert ".nodeset v(bdi0)=0.3" in isf and ".nodeset v(bdr)=0.3" in isf
    assert ".nodeset v(adi0)" not in isf                    # a node given an .ic keeps it


RAW = """Title: t
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
\t2\ti(vvdd)\tcurrent
Values:
 0\t0.000000e+00
\t0.25
\t-1e-3
 1\t1.0e-12
\t0.5
\t-2e-3
"""


def test_the_first_or_the_last_point_of_a_raw_file():
    from pathlib import Path
    import tempfile
    with tempfile.TemporaryDirectory() as d:
        path = Path(d) / "r.raw"
        path.write_text(RAW)
        assert noise.read_snapshot(path, 0) == {"a": 0.25}
        assert noise.read_snapshot(path) == {"a": 0.5}
        with pytest.raises(SpiceError):
            noise.read_snapshot(path, 2)
        path.write_text(RAW.replace("\t0.5\n", ""))
        with pytest.raises(SpiceError):
            noise.read_snapshot(path, 0)


# ------------------------------------------------------------------ the slicer noise's prefix run

def test_the_prefix_run_takes_its_own_step_and_the_other_runs_theirs():
    ctx = SimpleNamespace(vdd=VDD, includes=lambda *a: [])
    step = lambda d: float(re.search(r"^\.tran \S+ \S+ 0 (\S+)", d, re.M).group(1))
    pre, _ = noise.slicer_deck(ctx, 0.053, 0.053, [], [], noise.SL_SNAP, "p", prefix=True, step=noise.SL_PREFIX_STEP)
    inj, _ = noise.slicer_deck(ctx, 0.053, 0.053, [180e-12], [2e-12], 210e-12, "i")
    assert step(pre) == pytest.approx(1e-12) and step(inj) == pytest.approx(0.5e-12)
    assert noise.SL_TIMING_STEP == pytest.approx(0.5e-12)




# ------------------------------------------------------------------ the aperture runs by phase
# (docs/model.md, "CPU of the model stage, third pass")

def _pulse(text, name):
    m = re.search(rf"^{name} \S+ 0 pulse\((\S+) (\S+) (\S+) 10p 10p 52.5p 125p\)$", text, re.M)
    return float(m.group(1)), float(m.group(2)), float(m.group(3))


def _ck8(v1, v2, td, t):
    """The pulse source's value at deck time t (10 ps ramps, 52.5 ps plateau, 125 ps period)."""
    x = (t - td) % 125e-12 if t >= td else None
    if x is None:
        return v1
    if x < 10e-12:
        return v1 + (v2 - v1) * x / 10e-12
    if x < 62.5e-12:
        return v2
    if x < 72.5e-12:
        return v2 + (v1 - v2) * (x - 62.5e-12) / 10e-12
    return v1


@pytest.mark.parametrize("t0", [0.0, slicer.AP_SNAP, slicer.AP_SNAP + slicer.PERIOD / 2, 105e-12, 0.5e-9 + 20e-12])
def test_the_bench_clocks_keep_their_edges_from_either_plateau(t0):
    text = "\n".join(slicer._clocks(_ctx(), 1, t0))
    ck, ckb = _pulse(text, "vck8"), _pulse(text, "vck8b")
    rise = slicer.T0 - 5e-12                 # the first rise of ck8 starts here (real time)
    for t in np.arange(0.0, 300e-12, 2.5e-12):
        real = t + t0
        x = (real - rise) % slicer.PERIOD if real >= rise else None
        want = 0.0 if x is None else _ck8(0.0, VDD, 0.0, x)
        assert _ck8(*ck, t) == pytest.approx(want, abs=1e-9), (t0, t)
        assert _ck8(*ckb, t) == pytest.approx(VDD - want, abs=1e-9), (t0, t)
    # the snapshots' instants are on the plateaus: low at the even one, high at the odd one
    assert ck[0] == 0.0 if t0 in (0.0, slicer.AP_SNAP) else True
    if t0 == slicer.AP_SNAP + slicer.PERIOD / 2:
        assert ck[0] == VDD and ck[2] == pytest.approx(10e-12)


@pytest.mark.parametrize("t0", [slicer.T0 - 5e-12 + 5e-12, slicer.T0 - 5e-12 + 66e-12])
def test_the_bench_clocks_refuse_a_start_on_a_ramp(t0):
    with pytest.raises(SpiceError, match="ramp"):
        slicer._clocks(_ctx(), 1, t0)


def test_each_phases_aperture_deck_holds_its_own_slicers_from_its_own_snapshot():
    ctx = _ctx()
    (even, t_even, n_even), (odd, t_odd, n_odd) = slicer.AP_PHASES
    assert even == (0, 2) and odd == (1, 3) and t_even == slicer.AP_SNAP
    assert t_odd == pytest.approx(slicer.AP_SNAP + slicer.PERIOD / 2)
    # each snapshot 15 ps before its phase's evaluating edge
    assert slicer.aperture_edge(1) - t_odd == pytest.approx(slicer.aperture_edge(0) - t_even) == pytest.approx(15e-12)
    text0, where = slicer.aperture_prefix_deck(ctx, t_odd, f"{n_odd}_pre")
    assert re.search(r"^\.tran \S+ (\S+) 0 \S+ uic$", text0, re.M).group(1) == f"{t_odd:.4e}"
    assert f"write {n_odd}_pre.raw" in text0
    snap = _snap(text0)
    snap.pop("vthr0")                                   # an even slicer's net: the odd deck does not need it
    text = slicer.aperture_deck(ctx, snap, where, odd, t_odd, n_odd)
    tags = re.findall(r"^xs(\S+) i\S+ vthr(\d) (cke|cko)", text, re.M)
    assert {t[1] for t in tags} == {"1", "3"} and {t[2] for t in tags} == {"cko"}
    assert len(tags) == 2 * (len(slicer.TAUS) + 2)
    assert len(re.findall(r"^xck\d+ ", text, re.M)) == len(tags) // 2
    # its steps and its end in its own time; every copy from am1 or am3
    t1 = slicer.aperture_edge(3) + slicer.TAUS[2] - t_odd
    assert f"via3_2 sia3_2 0 pwl(0 0.1870000 {t1 - 0.5e-12:.5e}" in text
    stop = float(re.search(r"^\.tran \S+ (\S+) 0 \S+$", text, re.M).group(1))
    assert stop + t_odd == pytest.approx(slicer.aperture_edge(1) + slicer.AP_AFTER, rel=1e-4)
    ic = dict(re.findall(r"^\.ic v\(([^)]+)\)=(\S+)$", text, re.M))
    assert float(ic["xsa3_4.an"]) == pytest.approx(3.2) and float(ic["xsap1.x1"]) == pytest.approx(0.1)
    assert "vthr0" not in ic and "vthr2" not in ic and float(ic["vthr3"]) == pytest.approx(3.0625)
    assert f"wrdata {n_odd}.waves.txt v(cko0) v(cko{(len(slicer.TAUS) + 3) // 2}) " in text
    # the even deck ends AP_AFTER past the even edge, 62.5 ps before the odd one
    snap = _snap(text0)
    text_e = slicer.aperture_deck(ctx, snap, where, even, t_even, n_even)
    stop_e = float(re.search(r"^\.tran \S+ (\S+) 0 \S+$", text_e, re.M).group(1))
    assert stop_e + t_even == pytest.approx(slicer.aperture_edge(0) + slicer.AP_AFTER, rel=1e-4)
    assert not re.search(r"^xsa[13]_", text_e, re.M)
    # a snapshot without a net of the deck's own slicers fails
    bad = _snap(text0)
    bad.pop("vthr1")
    with pytest.raises(SpiceError):
        slicer.aperture_deck(ctx, bad, where, odd, t_odd, n_odd)


def test_the_aperture_runs_one_deck_a_phase_and_give_each_slicer_its_own(monkeypatch, tmp_path):
    ran = []
    stops = {}

    class Ctx:
        vdd, vddq, folder = VDD, 0.5, tmp_path

        def includes(self, *levels):
            return [".include h", ".include c"]

        def run(self, deck, name):
            ran.append(name)
            stops[name] = float(re.search(r"^\.tran \S+ (\S+) 0 ", deck, re.M).group(1))

        def waves(self, name, columns):
            w = {c: np.zeros(5) for c in columns}
            w["time"] = np.linspace(0.0, stops[name], 5)
            w["_name"] = name
            return w

    text0, _ = slicer.aperture_prefix_deck(_ctx())
    monkeypatch.setattr(noise, "read_snapshot", lambda path: _snap(text0))
    waves, clocks = slicer.aperture_waves(Ctx())
    assert ran == ["slicer_ap_even_pre", "slicer_ap_even", "slicer_ap_odd_pre", "slicer_ap_odd"]
    assert stops["slicer_ap_even_pre"] == pytest.approx(slicer.AP_SNAP, rel=1e-4)
    assert stops["slicer_ap_odd_pre"] == pytest.approx(slicer.AP_SNAP + slicer.PERIOD / 2, rel=1e-4)
    for s in range(4):
        name = "slicer_ap_odd" if slicer.PHASE[s] else "slicer_ap_even"
        t0 = slicer.AP_PHASES[slicer.PHASE[s]][1]
        assert waves[s]["_name"] == name
        # in the slicer run's time: from its own snapshot to AP_AFTER past its own edge
        assert waves[s]["time"][0] == pytest.approx(t0)
        assert waves[s]["time"][-1] == pytest.approx(slicer.aperture_edge(s) + slicer.AP_AFTER, rel=1e-4)
        assert f"v(xsa{s}_0.ap)" in waves[s] and f"v(xsam{s}.an)" in waves[s]
        assert clocks[s].startswith("v(cko" if slicer.PHASE[s] else "v(cke")
    assert "v(xsa1_0.ap)" not in waves[0] and "v(xsa0_0.ap)" not in waves[1]
