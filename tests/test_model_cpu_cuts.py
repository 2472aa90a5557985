"""Tests of the model stage's shorter block runs (docs/model.md, "CPU of the model stage"): the
strobe run split into the receiver run and the path's run (model/strobe.py), the slicer noise's
injection instants up to the observation (model/noise.py), the jitter runs' end after their last
observed crossing, the clock-to-q run's length (model/driver.py), and the long restart run's step
(2 ps, the receiver run's 1 ps)."""
import re

import numpy as np
import pytest

from icdqlink.spice import SpiceError
from model import driver, noise, strobe

VDD = 0.7


# ------------------------------------------------------------------ the strobe run in two parts

def test_the_path_level_is_dqs_rx_less_its_receiver(tmp_path):
    text = strobe.line_level()
    lines = text.splitlines()
    assert lines[0].split()[:3] == [".subckt", "dqs_rx_line", "rx"]
    assert lines[-1] == ".ends dqs_rx_line"
    models = [l.split()[-1] for l in lines[1:-1] if l[0] in "Xx"]
    assert sorted(models) == ["ck8buf", "clkdiv2", "clkdiv2", "delay_line"]
    assert "strobe_rx" not in text and "rx_b" not in text and "pad_p" not in text
    assert "Cw1 rx vss" in text                      # the receiver output's wire stays
    # a dqs_rx without its receiver, or with the pads not first, is refused
    bad = tmp_path / "dqs_rx.sp"
    bad.write_text(".subckt dqs_rx pad_p pad_n a vdd vss\nXdl pad_p a vdd vss delay_line\n.ends dqs_rx\n")
    with pytest.raises(SpiceError):
        strobe.line_level(bad)
    bad.write_text(".subckt dqs_rx a pad_p pad_n vdd vss\nXrx pad_p pad_n r rb vdd vss strobe_rx\n.ends dqs_rx\n")
    with pytest.raises(SpiceError):
        strobe.line_level(bad)
    with pytest.raises(SpiceError):
        strobe.line_level(tmp_path / "missing.sp")


def test_the_pwl_copy_starts_at_zero_and_keeps_the_points():
    t = np.array([0.0, 1e-12, 2e-12, 3e-12, 4e-12])
    v = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    text = strobe._pwl(t, v, 1.5e-12, 3.5e-12)
    assert text.startswith("pwl(") and text.endswith(")")
    pts = [float(x) for x in text[4:-1].replace("\n+", " ").split()]
    pairs = list(zip(pts[::2], pts[1::2]))
    assert pairs[0] == pytest.approx((0.0, 0.15))
    assert pairs[-1] == pytest.approx((2e-12, 0.35))
    assert pairs[1] == pytest.approx((0.5e-12, 0.2))       # the point at 2 ps, moved by -1.5 ps
    assert len(pairs) == 4


class _Ctx:
    """A context that records each deck and answers with synthetic waveforms."""

    def __init__(self, rx_moves=True):
        self.vdd, self.vddq, self.decks, self.rx_moves = VDD, 0.5, {}, rx_moves

    def includes(self, *levels):
        return [".include header", ".include cells"] + [f".include {x}" for x in levels]

    def run(self, deck, name):
        self.decks[name] = deck
        return ""

    def waves(self, name, columns):
        if name == "strobe_receiver":
            t = np.arange(0.0, strobe.T_END + 1e-12, 1e-12)
            src = np.where((t > strobe.T_RESTART) & ((t - strobe.T_RESTART) % strobe.PERIOD < strobe.PERIOD / 2), VDD, 0.0)
            rx = np.concatenate([np.zeros(30), src[:-30]]) if self.rx_moves else np.zeros_like(t)
            return {"time": t, "v(sck)": src, "v(sckb)": VDD - src, "v(rx)": rx, "v(prp)": 0.1 + 0.1 * t / t[-1],
                    "v(prn)": np.full_like(t, 0.2)}
        stop = float(re.search(r"^\.tran \S+ (\S+)", self.decks[name], re.M).group(1))
        t = np.arange(0.0, stop + 1e-13, 1e-12)
        return {"time": t, **{c: np.full_like(t, 0.3) for c in columns}}


def test_the_strobe_run_is_the_receiver_run_then_the_path_from_its_start():
    ctx = _Ctx()
    w = strobe.waves(ctx, [14, 15])
    a, b = ctx.decks["strobe_receiver"], ctx.decks["strobe"]
    # the receiver run: from idle to T_END, its first line stage's select switched at T_SWITCH
    assert re.search(r"^\.tran \S+ (\S+)", a, re.M).group(1) == f"{strobe.T_END:.5e}"
    assert "xd1 rx n1 sel vdd 0 delay_cell4" in a and f"pwl(0 0 {strobe.T_SWITCH:.5e} 0" in a
    # the path's run: from path_start, in its own time; the code's switch at T_SWITCH less it
    start = w["start"]
    nominal = strobe.T_SWITCH - strobe.PATH_PERIODS * strobe.PERIOD
    assert nominal - strobe.PERIOD <= start <= nominal
    assert re.search(r"^\.tran \S+ (\S+)", b, re.M).group(1) == f"{strobe.T_END - start:.5e}"
    assert f"vcode0 scode0 0 pwl(0 0 {strobe.T_SWITCH - start:.5e} 0" in b
    assert "strobe_rx" not in b.replace("dqs_rx_line", "") and "xdqs rx code5" in b
    # both DACs at their codes (14 = 001110, 15 = 001111)
    assert "r_d0_0 d0_0 0 1k" in b and "r_d1_0 d1_0 vdd 1k" in b
    # the waveforms: the path's in the strobe run's time, the receiver's output as the line's
    # input, the pads from the receiver run on the path's time points
    assert w["time"][0] == pytest.approx(start)
    assert np.all(w["v(xdqs.rx)"] == 0.3)
    rec = w["receiver"]
    assert np.allclose(w["v(prp)"], np.interp(w["time"], rec["time"], rec["v(prp)"]))
    assert "v(rx)" not in w


def test_a_receiver_that_does_not_toggle_stops_before_the_path_run():
    ctx = _Ctx(rx_moves=False)
    with pytest.raises(strobe.NoRestart) as stopped:
        strobe.waves(ctx, [14, 15])
    assert stopped.value.settle is None and "does not toggle" in str(stopped.value)
    assert "strobe" not in ctx.decks
    # waveforms without the path's run: measure() and the jitter refuse them
    w = {"receiver": ctx.waves("strobe_receiver", []), "start": None}
    with pytest.raises(strobe.NoRestart):
        strobe.measure(ctx, w, 4e-12, 4e-3, 1e-9, 0.3e-9)
    with pytest.raises(SpiceError):
        noise.strobe_jitter(ctx, w, strobe.T_SWITCH, strobe.T_END)


def _receiver(lag):
    """A bench source from T_RESTART and a receiver output whose edges lag its crossings by
    lag(t) (both edges)."""
    t = np.arange(0.0, strobe.T_END, 0.25e-12)
    half = strobe.PERIOD / 2
    src = np.where((t > strobe.T_RESTART) & ((t - strobe.T_RESTART) % strobe.PERIOD < half), VDD, 0.0)
    shifted = t - lag(t)
    rx = np.where((shifted > strobe.T_RESTART) & ((shifted - strobe.T_RESTART) % strobe.PERIOD < half), VDD, 0.0)
    return t, src, VDD - src, rx


def test_the_receiver_drift_is_the_move_of_its_edges_between_pairs_of_periods():
    # still: no drift; a lag growing by 0.4 ps a period: 0.8 ps between the pairs (two periods
    # apart), either sign
    t, sck, sckb, rx = _receiver(lambda t: 30e-12 + 0 * t)
    assert strobe.receiver_drift(t, sck, sckb, rx, VDD) == pytest.approx(0.0, abs=0.05e-12)
    for sign in (1, -1):
        t, sck, sckb, rx = _receiver(lambda t: 30e-12 + sign * 0.4e-12 * (t - 2e-9) / strobe.PERIOD)
        assert strobe.receiver_drift(t, sck, sckb, rx, VDD) == pytest.approx(0.8e-12, abs=0.1e-12)
    # 0.6 ps a period: past RECEIVER_DRIFT; a receiver that stops toggling: infinite
    t, sck, sckb, rx = _receiver(lambda t: 30e-12 + 0.6e-12 * (t - 2e-9) / strobe.PERIOD)
    assert strobe.receiver_drift(t, sck, sckb, rx, VDD) > strobe.RECEIVER_DRIFT
    assert strobe.receiver_drift(t, sck, sckb, np.zeros_like(t), VDD) == float("inf")


# ------------------------------------------------------------------ the slicer noise's instants

def test_the_injection_instants_end_past_the_observation():
    t_ck = 175e-12
    instants, widths, cut = noise.injection_instants(t_ck, t_ck + 20.8e-12)
    rel = (instants - t_ck) * 1e12
    assert cut
    assert rel[0] == pytest.approx(-10.5) and widths[0] == pytest.approx(3e-12)
    assert rel[-1] == pytest.approx(21.0)             # the first grid instant past 20.8 + 4 - 1.5 ps
    assert np.all(np.diff(rel) > 0)
    # the instants and widths are those of the whole grid up to there
    full, full_w = noise.slicer_instants(t_ck, t_ck + noise.SL_GRID[-1][1])
    assert np.allclose(instants, full[:len(instants)]) and np.allclose(widths, full_w[:len(widths)])
    # an observation past the last instant's span (21 + 1.5 ps) refuses the cut grid; before it,
    # or the whole grid, passes
    with pytest.raises(SpiceError):
        noise.covered(instants, widths, t_ck + 22.6e-12, cut)
    noise.covered(instants, widths, t_ck + 22.4e-12, cut)
    noise.covered(instants, widths, t_ck + 20.7e-12, cut)
    late, late_w, whole = noise.injection_instants(t_ck, t_ck + 40e-12)
    assert not whole and np.allclose(late, full)
    noise.covered(late, late_w, t_ck + 40e-12, whole)


# ------------------------------------------------------------------ the jitter runs' end

def test_the_jitter_deck_runs_to_the_stop_given():
    duts = {"d": {"lines": lambda tag: [f"r{tag} a{tag} 0 1k"], "observe": ["lo"], "input": "i", "inject": [],
                  "length": 150e-12}}
    ctx = type("C", (), {"includes": lambda self, *a: []})()
    text, _ = noise.jitter_deck(ctx, duts, {}, [], "x")
    assert re.search(r"^\.tran \S+ (\S+)", text, re.M).group(1) == f"{155e-12:.4e}"
    text, _ = noise.jitter_deck(ctx, duts, {}, [], "x", stop=120e-12)
    assert re.search(r"^\.tran \S+ (\S+)", text, re.M).group(1) == f"{120e-12:.4e}"


# ------------------------------------------------------------------ the clock-to-q run

def test_the_clock_to_q_run_holds_the_edges_it_reads():
    """The run ends CKQ_SPAN after the clocks start; the figures are read from the first rising
    and falling differential crossings after CKQ_LATE, and the mux's output follows each by up
    to some 34 ps (ss): the falling one must lie more than 40 ps before the run's end."""
    ctx = type("C", (), {"includes": lambda self, *a: [], "vdd": VDD})()
    deck = driver.ckq_deck(ctx)
    stop = float(re.search(r"^\.tran (\S+) (\S+) uic", deck, re.M).group(2))
    step = float(re.search(r"^\.tran (\S+) ", deck, re.M).group(1))
    assert stop == pytest.approx(driver.T_START + driver.CKQ_SPAN) and step == pytest.approx(driver.CKQ_STEP)
    # the differential crossings: rising at T_START + EDGE / 2 + k period, falling half a period later
    period = 125e-12
    late = driver.T_START + driver.CKQ_LATE
    rising = [driver.T_START + driver.EDGE / 2 + k * period for k in range(8)]
    falling = [r + period / 2 for r in rising]
    first_fall = min(f for f in falling if f > late)
    assert stop - first_fall > 40e-12


def test_a_receiver_that_has_not_restarted_stops_the_blocks_and_takes_the_long_run(tmp_path, monkeypatch):
    """model.stage.blocks(): a NoRestart from the strobe job (no settle: told from the receiver)
    ends the schedule; the long restart run then gives the settling, and its CPU is recorded. A
    NoRestart that carries its settling already passes unchanged."""
    from model import decks, schedule, stage
    (tmp_path / "h.spice").write_text("* header\n")
    (tmp_path / "n.spice").write_text("* cells\n")
    ctx = decks.Context(tmp_path / "blocks", tmp_path / "h.spice", tmp_path / "n.spice", "tt", VDD, 0.5)
    ran = []

    def early(jobs, c, workers):
        c.cpu["strobe_receiver"] = 7.0
        raise strobe.NoRestart("strobe: the receiver's output does not toggle")

    def long_run(sub, stopped):
        ran.append(sub.folder)
        sub.cpu["strobe_restart"] = 30.0
        raise strobe.NoRestart(f"{stopped}; long", 70e-9, False)

    monkeypatch.setattr(schedule, "run", early)
    monkeypatch.setattr(strobe, "long_restart", long_run)
    with pytest.raises(strobe.NoRestart) as stopped:
        stage.blocks(ctx, tmp_path)
    assert stopped.value.settle == 70e-9 and not stopped.value.settled and "long" in str(stopped.value)
    assert ran == [ctx.folder / "strobe"] and ctx.cpu == {"strobe_receiver": 7.0, "strobe_restart": 30.0}

    def late(jobs, c, workers):
        raise strobe.NoRestart("measured already", 80e-9, True)

    monkeypatch.setattr(schedule, "run", late)
    with pytest.raises(strobe.NoRestart) as stopped:
        stage.blocks(ctx, tmp_path)
    assert stopped.value.settle == 80e-9 and len(ran) == 1


# ------------------------------------------------------------------ the slicer noise's snapshot

RAW = """Title: snapshot test
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xsbal.x1)\tvoltage
\t2\tv(ipbal)\tvoltage
\t3\tv(n.xsbal.nm1_0#di)\tvoltage
\t4\ti(vvdd)\tcurrent
Values:
 0\t0.000000e+00
\t0.1
\t0.2
\t0.3
\t-1e-3
 1\t1.450000e-10
\t0.65
\t0.0531
\t0.66
\t-2e-3
"""


def test_the_snapshot_is_the_last_point_of_the_raw_file(tmp_path):
    path = tmp_path / "s.raw"
    path.write_text(RAW)
    snap = noise.read_snapshot(path)
    assert snap == {"xsbal.x1": 0.65, "ipbal": 0.0531, "n.xsbal.nm1_0#di": 0.66}
    path.write_text(RAW.replace(" 1\t1.450000e-10\n\t0.65\n", " 1\t1.450000e-10\n"))
    with pytest.raises(SpiceError):
        noise.read_snapshot(path)                     # cut short
    path.write_text(RAW.replace("No. Variables: 5", "No. Variables: x"))
    with pytest.raises(SpiceError):
        noise.read_snapshot(path)
    with pytest.raises(SpiceError):
        noise.read_snapshot(tmp_path / "missing.raw")


def test_the_snapshot_starts_every_copy_from_its_prefix_copy():
    snap = {"xsbal.x1": 0.65, "xsbal.an": 0.7, "ipbal": 0.0531, "qbal": 0.0, "qbbal": 0.7, "sipbal": 0.0531,
            "xsp.x1": 0.64, "ipp": 0.0536, "xsm.x1": 0.66, "ipm": 0.0526, "cke": 0.69, "ckc": 0.69, "vdd": 0.7,
            "s8": 0.0, "xck.n1": 0.3, "n.xsbal.nm1_0#di": 0.66}
    lines = noise.snapshot_ic(snap, {"bal": "bal", "p": "p", "m": "m", "x13": "bal", "an2": "bal"})
    ic = dict(l[len(".ic v("):].split(")=") for l in lines)
    ic = {k: float(v) for k, v in ic.items()}
    assert ic["xsx13.x1"] == ic["xsan2.x1"] == ic["xsbal.x1"] == 0.65
    assert ic["ipx13"] == 0.0531 and ic["qban2"] == 0.7 and ic["xsp.x1"] == 0.64 and ic["xsm.x1"] == 0.66
    assert ic["cke"] == 0.69 and ic["xck.n1"] == 0.3
    # nets that sources drive, and the devices' own inner nodes, are left to the operating point
    assert not {"ckc", "vdd", "s8", "sipbal", "n.xsbal.nm1_0#di"} & set(ic)
    with pytest.raises(SpiceError):
        noise.snapshot_ic(snap, {"c0": "c0"})          # no such copy in the snapshot


def test_the_injection_run_from_the_snapshot_is_the_same_deck_moved_in_time():
    ctx = type("C", (), {"includes": lambda self, *a: [], "vdd": VDD})()
    t_ck = 175e-12
    instants, widths, _ = noise.injection_instants(t_ck, t_ck + 20.8e-12)
    snap = {"xsbal.x1": 0.65, "xsp.x1": 0.64, "xsm.x1": 0.66, "cke": 0.69}
    full, tags = noise.slicer_deck(ctx, 0.053, 0.053, instants, widths, 210e-12, "x")
    moved, tags2 = noise.slicer_deck(ctx, 0.053, 0.053, instants, widths, 210e-12, "x", snap=snap)
    assert tags == tags2
    t0 = noise.SL_SNAP
    # the clock's edge and every pulse t0 earlier; the run t0 shorter, from the operating point
    edge = lambda d: float(re.search(r"^vck8 s8 0 pulse\(0 \S+ (\S+) ", d, re.M).group(1))
    assert edge(moved) == pytest.approx(edge(full) - t0 + 125e-12 * np.ceil((t0 - edge(full)) / 125e-12))
    assert 0 < edge(moved) < 125e-12
    first = lambda d: float(re.search(r"^iqx10 0 \S+ pwl\(0 0 (\S+) ", d, re.M).group(1))
    assert first(moved) == pytest.approx(first(full) - t0)
    stop = lambda d: float(re.search(r"^\.tran \S+ (\S+)", d, re.M).group(1))
    assert stop(moved) == pytest.approx(210e-12 - t0, rel=1e-3)
    assert " uic" in full and " uic" not in moved
    assert ".ic v(xsx10.x1)=0.65" in moved and ".ic v(qx10)=0" in full and ".ic v(qx10)=0" not in moved
    # the snapshot lies in the reset before the measured evaluation, before the first pulse
    assert noise.SL_SNAP < instants[0] - widths[0] / 2


# ------------------------------------------------------------------ the long restart run's step

def test_the_long_restart_run_steps_at_restart_step_and_the_receiver_run_at_the_strobe_runs(tmp_path, monkeypatch):
    from model import decks
    (tmp_path / "h.spice").write_text("* header\n")
    (tmp_path / "n.spice").write_text("* cells\n")
    ctx = decks.Context(tmp_path / "blocks", tmp_path / "h.spice", tmp_path / "n.spice", "tt", VDD, 0.5)
    decks_run = {}
    monkeypatch.setattr(ctx, "run", lambda text, name: decks_run.__setitem__(name, text))
    monkeypatch.setattr(ctx, "waves", lambda name, cols: {"time": np.zeros(3), **{c: np.zeros(3) for c in cols}})
    monkeypatch.setattr(strobe, "restart_settling", lambda *a, **k: (67e-9, False))
    with pytest.raises(strobe.NoRestart) as stopped:
        strobe.long_restart(ctx, strobe.NoRestart("the receiver's output does not toggle"))
    assert stopped.value.settle == 67e-9
    tran = lambda text: re.search(r"^\.tran (\S+) (\S+) 0 (\S+)$", text, re.M).groups()
    minbreak = lambda text: float(re.search(r"minbreak=(\S+)", text).group(1))
    first, stop, largest = tran(decks_run["strobe_restart"])
    assert float(largest) == strobe.RESTART_STEP == 2e-12 and minbreak(decks_run["strobe_restart"]) == 2e-12
    assert float(first) == 1e-12 and float(stop) == pytest.approx(strobe.T_RESTART + 66e-9)
    # the strobe run's receiver run (the same deck over the strobe run's span) keeps its 1 ps
    text = strobe.restart_deck(ctx, strobe.T_END - strobe.T_RESTART, "strobe_receiver", ("v(rx)",), strobe.T_SWITCH)
    first, stop, largest = tran(text)
    assert float(largest) == strobe.MAX_STEP == 1e-12 and minbreak(text) == 1e-12 and float(first) == 0.5e-12
