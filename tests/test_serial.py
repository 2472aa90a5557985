"""Tests of icdqlink.serial and of the txser bench's measurement (benches/txser.py), on signals
with known answers built here (no simulation)."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from icdqlink import prbs, serial  # noqa: E402
from icdqlink.errors import align  # noqa: E402
from icdqlink.spice import SpiceError  # noqa: E402
import txser  # noqa: E402

UI = 62.5e-12


def nrz(bits, t0, ui, edge=8e-12, vdd=0.7, shifts=None, step=0.25e-12):
    """A waveform holding bits[k] in [t0 + k ui, t0 + (k+1) ui), linear edges of `edge` centred on
    each boundary (each boundary moved by shifts[k] where given)."""
    t = np.arange(t0 - 2 * ui, t0 + (len(bits) + 2) * ui, step)
    v = np.full(t.shape, bits[0] * vdd, float)
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            at = t0 + k * ui + (shifts[k] if shifts is not None else 0.0)
            ramp = np.clip((t - at) / edge + 0.5, 0, 1)
            v = np.where(t >= at - edge / 2, bits[k - 1] * vdd + (bits[k] - bits[k - 1]) * vdd * ramp, v)
    return t, v


def test_prbs7_recurrence_and_period():
    bits = serial.prbs7(300)
    assert list(bits[:7]) == [1] * 7                       # the start state, stage 7 first
    assert all(bits[n + 7] == bits[n] ^ bits[n + 1] for n in range(290))   # x^7 + x^6 + 1
    assert np.array_equal(bits[:127], bits[127:254])
    assert bits[:127].sum() == 64
    assert not np.array_equal(serial.prbs7(20, 0x35), bits[:20])


def test_prbs7_known_start_and_shared_recurrence():
    # the start stages first, then the shared generator's bits (its docstring: 0000001 0000011)
    assert "".join(map(str, serial.prbs7(21))) == "1111111" + "0000001" + "0000011"
    assert list(serial.prbs7(7, 0x35)) == [0, 1, 1, 0, 1, 0, 1]
    for state in (0x7F, 0x35, 0x01, 0x40):
        assert np.array_equal(serial.prbs7(60, state)[7:], prbs.prbs7(53, state))
    assert serial.prbs7(3).tolist() == [1, 1, 1] and serial.prbs7(0).size == 0


def test_prbs7_rejects_zero_state_and_negative_length():
    with pytest.raises(SpiceError):
        serial.prbs7(10, 0)
    with pytest.raises(SpiceError):
        serial.prbs7(-1)


def test_edge_phase_known():
    edges = 10e-12 + UI * np.arange(40) + 0.5e-12 * np.sin(np.arange(40))
    assert serial.edge_phase(edges, UI) == pytest.approx(10e-12, abs=0.2e-12)
    # near the wrap of the grid: edges at -1 ps and +1 ps are centred on 0, not on UI/2
    around = np.array([-1e-12, 1e-12, UI - 1e-12, UI + 1e-12])
    phase = serial.edge_phase(around, UI)
    assert min(phase, UI - phase) < 0.1e-12


def test_edge_phase_no_edge_fails():
    with pytest.raises(SpiceError):
        serial.edge_phase([], UI)


def test_edge_spread_known_in_both_orders():
    grid = 5e-12 + UI * np.arange(6)
    dev = np.array([0, 2e-12, -1e-12, 0.5e-12, 0, 0])
    assert serial.edge_spread(grid + dev, UI, 5e-12) == pytest.approx(3e-12, abs=1e-15)
    assert serial.edge_spread((grid + dev)[::-1], UI, 5e-12) == pytest.approx(3e-12, abs=1e-15)
    # spread across the grid's wrap (phase 0): -1.5 ps and +1 ps give 2.5 ps, not UI - 2.5 ps
    assert serial.edge_spread(np.array([UI - 1.5e-12, 2 * UI + 1e-12]), UI, 0.0) == pytest.approx(2.5e-12, abs=1e-15)


def test_edge_spread_one_edge_fails():
    with pytest.raises(SpiceError):
        serial.edge_spread([5e-12], UI, 5e-12)


def test_sampling_then_the_one_alignment():
    # txser reads bits at UI centres and aligns them with icdqlink.errors.align, streams exchanged
    sent = serial.prbs7(200)
    bits = sent[17:17 + 100].copy()               # read[k] = sent[k + 17]
    t, v = nrz(bits, 1e-9, UI)
    read = serial.sample_bits(t, v, 0.35, 1e-9 + UI / 2, UI, 100)
    assert np.array_equal(read, bits)
    assert align(read, sent, range(10, 21)) == (17, 0)
    flipped = bits.copy()
    flipped[[5, 60]] ^= 1
    t, v = nrz(flipped, 1e-9, UI)
    read = serial.sample_bits(t, v, 0.35, 1e-9 + UI / 2, UI, 100)
    assert align(read, sent, [17]) == (17, 2)
    assert align(read, sent, [18])[1] > 20      # one UI off is many errors


def test_sampling_bounds_fail():
    t, v = nrz([0, 1, 0], 0.0, UI)
    with pytest.raises(SpiceError):
        serial.sample_bits(t, v, 0.35, 0.0, UI, 10)


def test_transition_times_known():
    t = np.arange(0, 400e-12, 0.1e-12)
    up = np.clip((t - 100e-12) / 10e-12, 0, 1) * 0.7          # 0 to 0.7 V in 10 ps
    down = 0.7 - np.clip((t - 250e-12) / 20e-12, 0, 1) * 0.7  # back in 20 ps
    v = np.where(t < 200e-12, up, down)
    times = serial.transition_times(t, v, 0.14, 0.56)
    assert times == pytest.approx([6e-12, 12e-12], abs=0.05e-12)
    with pytest.raises(SpiceError):
        serial.transition_times(t, v, 0.56, 0.14)
    with pytest.raises(SpiceError):
        serial.transition_times(t, np.zeros_like(t), 0.14, 0.56)


def test_edge_margins_known_in_both_orders():
    clock = np.array([100e-12, 200e-12, 300e-12])
    data = np.array([70e-12, 130e-12, 190e-12, 320e-12])
    # edge 100: setup 30, hold 30; edge 200: setup 10, hold 120; edge 300: setup 110, hold 20
    assert serial.edge_margins(data, clock) == pytest.approx((10e-12, 20e-12), abs=1e-15)
    assert serial.edge_margins(data[::-1], clock[::-1]) == pytest.approx((10e-12, 20e-12), abs=1e-15)
    with pytest.raises(SpiceError):
        serial.edge_margins([500e-12], clock)


def bench_wave(words, delay=28e-12, q1_shift=1, swap_rail=False, jitter=None, jitter_rail="h", edges=None):
    """Outputs as the tx_rail contract gives them: bit j of a rail in the UI starting at
    T0 + 875 ps + j UI + delay; q1 one UI later (q1_shift UIs). edges: 0-100 % edge of each
    rail's outputs (8 ps where not given)."""
    sent = {r: serial.prbs7(8 * (words + 4), s) for r, s in txser.STATES.items()}
    first_ui = txser.T0 + 14 * UI + delay
    wave = {}
    for rail in ("h", "l"):
        src = sent["l" if (swap_rail and rail == "h") else rail]
        n = 8 * words
        moved = jitter if rail == jitter_rail else None      # edges moved on one rail only
        edge = (edges or {}).get(rail, 8e-12)
        t, v = nrz(src[:n], first_ui, UI, edge=edge, shifts=moved)
        t1, v1 = nrz(src[:n], first_ui + q1_shift * UI, UI, edge=edge, shifts=moved)
        grid = np.arange(0, txser.T0 + (words + 3) * txser.WORD, 0.5e-12)
        wave[f"q{rail}"] = np.interp(grid, t, v, left=v[0], right=v[-1])
        wave[f"q{rail}1"] = np.interp(grid, t1, v1, left=v1[0], right=v1[-1])
        wave["time"] = grid
    return wave, sent


def test_bench_measure_clean_contract():
    wave, sent = bench_wave(10)
    figures, lag = txser.measure(wave, sent, 10, 0.7)
    assert figures["errors"] == 0
    assert figures["bits"] > 200
    assert figures["latency"] == pytest.approx(875e-12 + 28e-12, abs=0.5e-12)
    assert figures["jitter"] < 0.5e-12
    assert figures["edge"] == pytest.approx(0.6 * 8e-12, abs=0.1e-12)   # 20-80 % of a linear 8 ps edge


def test_bench_measure_slowest_edge_in_both_orders():
    for edges in ({"h": 12e-12, "l": 8e-12}, {"h": 8e-12, "l": 12e-12}):
        figures, _ = txser.measure(*bench_wave(10, edges=edges), 10, 0.7)
        assert figures["edge"] == pytest.approx(0.6 * 12e-12, abs=0.1e-12)
        assert figures["errors"] == 0


def test_bench_measure_catches_q1_not_delayed_and_swapped_rails():
    wave, sent = bench_wave(10, q1_shift=0)
    assert txser.measure(wave, sent, 10, 0.7)[0]["errors"] > 40
    wave, sent = bench_wave(10, q1_shift=2)
    assert txser.measure(wave, sent, 10, 0.7)[0]["errors"] > 40
    wave, sent = bench_wave(10, swap_rail=True)
    assert txser.measure(wave, sent, 10, 0.7)[0]["errors"] > 40


@pytest.mark.parametrize("rail, late, early", [("h", 20, 41), ("l", 19, 30)])
def test_bench_measure_jitter_known_on_either_rail(rail, late, early):
    shifts = np.zeros(80 + 8)
    shifts[late], shifts[early] = 3e-12, -2e-12
    wave, sent = bench_wave(10, jitter=shifts, jitter_rail=rail)
    figures, _ = txser.measure(wave, sent, 10, 0.7)
    # a moved boundary is an edge only where the bits change there
    bits = sent[rail]
    moved = [k for k in (late, early) if bits[k] != bits[k - 1]]
    expect = (3e-12 if late in moved else 0) + (2e-12 if early in moved else 0)
    assert moved, "pattern has no edge at the moved boundaries: pick others"
    assert figures["jitter"] == pytest.approx(expect, abs=0.3e-12)


def test_bench_measure_fails_on_missing_or_flat_wave():
    wave, sent = bench_wave(10)
    flat = dict(wave, qh=np.zeros_like(wave["qh"]))
    with pytest.raises(SpiceError):
        txser.measure(flat, sent, 10, 0.7)
    short = {k: v[: v.size // 2] for k, v in wave.items()}
    with pytest.raises(SpiceError):
        txser.measure(short, sent, 10, 0.7)
    missing = {k: v for k, v in wave.items() if k != "ql1"}
    with pytest.raises(KeyError):
        txser.measure(missing, sent, 10, 0.7)


def handoff_wave(words, delay=20e-12, launch=None):
    """Clocks ck2, ck4, ck8 (0.7 V) rising at T0 + k period; every data net of txser.HANDOFFS, both
    rails, toggling once a period of its clock, `delay` after the edge opposite to the one at which
    its first hand-off samples it; launch: {node: (edge, delay)} launching a node after another
    edge ("rise" or "fall") or delay. Returns (wave, {node: (clock, phase of its edges)})."""
    t = np.arange(0, txser.T0 + (words + 3) * txser.WORD, 0.25e-12)
    wave, phase = {"time": t}, {}
    for clock, period in txser.CLOCKS.items():
        wave[clock] = np.where((t - txser.T0) % period < period / 2, 0.7, 0.0)
    for taps in txser.HANDOFFS.values():
        for net, clock, edge in taps:
            period = txser.CLOCKS[clock]
            for rail in txser.RAILS:
                node = net.format(r=rail)
                if node in wave:
                    continue
                kind, d = (launch or {}).get(node, ("rise" if edge == "fall" else "fall", delay))
                at = (0.0 if kind == "rise" else period / 2) + d
                k = np.floor((t - txser.T0 - at) / period)
                wave[node] = np.where(k % 2 == 0, 0.7, 0.0)
                phase[node] = (clock, at % period)
    return wave, phase


def expected_margins(phase):
    """What handoff_margins must give for handoff_wave's edges, worked from their phases: a node
    toggling at phase p of its clock's period P, sampled at phase e (0 rising, P/2 falling), has
    hold (p - e) mod P and set-up P less that."""
    out = {}
    for name, taps in txser.HANDOFFS.items():
        setups, holds = [], []
        for net, clock, edge in taps:
            period = txser.CLOCKS[clock]
            for rail in txser.RAILS:
                _, p = phase[net.format(r=rail)]
                hold = (p - (0.0 if edge == "rise" else period / 2)) % period
                setups.append(period - hold)
                holds.append(hold)
        out[name] = (min(setups), min(holds))
    return out


def test_bench_probes_hold_every_handoff_net():
    nets = txser.probes()
    assert len(nets) == len(set(nets))
    for taps in txser.HANDOFFS.values():
        for net, clock, edge in taps:
            assert clock in nets and edge in ("rise", "fall")
            assert all(net.format(r=r) in nets for r in txser.RAILS)
    assert {"qh", "qh1", "ql", "ql1"} <= set(nets)


def test_bench_handoff_margins_known():
    wave, phase = handoff_wave(10)
    got = txser.handoff_margins(wave, 10, 0.7)
    assert set(got) == set(txser.HANDOFFS)
    # launched 20 ps after the opposite edge: set-up half a period less 20 ps, hold half a period more
    assert got["word"] == pytest.approx((230e-12, 270e-12), abs=0.3e-12)
    assert got["tree"] == pytest.approx((105e-12, 145e-12), abs=0.3e-12)
    assert got["sample"] == pytest.approx((42.5e-12, 82.5e-12), abs=0.3e-12)
    assert got["main"] == pytest.approx((42.5e-12, 82.5e-12), abs=0.3e-12)
    for name, want in expected_margins(phase).items():
        assert got[name] == pytest.approx(want, abs=0.3e-12), name
    # twice the delay moves every set-up by the delay's change, not by a factor
    got40 = txser.handoff_margins(handoff_wave(10, delay=40e-12)[0], 10, 0.7)
    assert got40["sample"] == pytest.approx((22.5e-12, 102.5e-12), abs=0.3e-12)


@pytest.mark.parametrize("node", ["xh.a0", "xl.a1"])
def test_bench_handoff_margins_worst_net_in_either_rail(node):
    # one late net (35 ps after its launch edge instead of 20) sets main's set-up, on either rail
    edge = "fall" if node.endswith("a0") else "rise"
    wave, _ = handoff_wave(10, launch={node: (edge, 35e-12)})
    got = txser.handoff_margins(wave, 10, 0.7)
    assert got["main"][0] == pytest.approx(27.5e-12, abs=0.3e-12)
    assert got["sample"] == pytest.approx((42.5e-12, 82.5e-12), abs=0.3e-12)


def test_bench_handoff_margins_catch_a_swapped_edge():
    # a0 launched 20 ps after the rising edge, at which main's d0 latch closes: 20 ps of hold,
    # not 82.5 ps, and 105 ps of set-up
    wave, _ = handoff_wave(10, launch={"xh.a0": ("rise", 20e-12)})
    setup, hold = txser.handoff_margins(wave, 10, 0.7)["main"]
    assert hold == pytest.approx(20e-12, abs=0.3e-12)
    assert setup == pytest.approx(42.5e-12, abs=0.3e-12)       # a1, still right, keeps the set-up
    # s1 launched after the falling edge that samples it, as if ck8 were inverted
    wave, _ = handoff_wave(10, launch={"xl.s1": ("fall", 15e-12)})
    assert txser.handoff_margins(wave, 10, 0.7)["sample"][1] == pytest.approx(15e-12, abs=0.3e-12)


def test_bench_handoff_margins_fail_on_missing_or_garbled_input():
    wave, _ = handoff_wave(10)
    for node in ("xl.a1", "ck8", "dh3"):
        with pytest.raises(SpiceError):
            txser.handoff_margins({k: v for k, v in wave.items() if k != node}, 10, 0.7)
    with pytest.raises(SpiceError):                           # a data net without edges
        txser.handoff_margins(dict(wave, **{"xh.s0": np.zeros_like(wave["xh.s0"])}), 10, 0.7)
    with pytest.raises(SpiceError):                           # a flat clock
        txser.handoff_margins(dict(wave, ck4=np.zeros_like(wave["ck4"])), 10, 0.7)
    t = wave["time"]                                          # ck8 at half its rate
    slow = np.where((t - txser.T0) % 250e-12 < 125e-12, 0.7, 0.0)
    with pytest.raises(SpiceError):
        txser.handoff_margins(dict(wave, ck8=slow), 10, 0.7)
    with pytest.raises(SpiceError):                           # an edge that is neither rise nor fall
        txser.handoff_margins(wave, 10, 0.7, {"main": [("x{r}.a0", "ck8", "up")]})


def power_wave(words, current):
    t = np.linspace(0, txser.T0 + (words + 3) * txser.WORD, 20001)
    return {"time": t, "ivip": current(t)}


def test_bench_supply_power_known_and_sign():
    start, stop = txser.T0 + txser.WARM * txser.WORD, txser.T0 + 7 * txser.WORD
    wave = power_wave(7, lambda t: np.full(t.shape, -1e-3))       # 1 mA drawn from 0.7 V
    assert txser.supply_power(wave, 7, 0.7) == pytest.approx(0.7e-3, rel=1e-9)
    half = (start + stop) / 2                                     # 2 mA for the first half only
    wave = power_wave(7, lambda t: np.where(t < half, -2e-3, 0.0))
    assert txser.supply_power(wave, 7, 0.7) == pytest.approx(0.7e-3, rel=2e-3)
    wave = power_wave(7, lambda t: np.where(t < half, 0.0, -2e-3))
    assert txser.supply_power(wave, 7, 0.7) == pytest.approx(0.7e-3, rel=2e-3)
    outside = power_wave(7, lambda t: np.where((t < start) | (t > stop), -3e-3, -1e-3))   # 3 mA outside: not counted
    assert txser.supply_power(outside, 7, 0.7) == pytest.approx(0.7e-3, rel=2e-3)


def test_bench_supply_power_fails_on_no_power_or_garbled_wave():
    with pytest.raises(SpiceError):
        txser.supply_power(power_wave(7, lambda t: np.full(t.shape, 1e-3)), 7, 0.7)   # takes power in
    with pytest.raises(SpiceError):
        txser.supply_power(power_wave(7, np.zeros_like), 7, 0.7)
    with pytest.raises(ValueError):
        txser.supply_power(power_wave(7, lambda t: np.full(t.shape, -1e-3)), 20, 0.7)  # window past the end
    garbled = power_wave(7, lambda t: np.full(t.shape, -1e-3))
    garbled["ivip"][5000] = np.nan
    with pytest.raises(ValueError):
        txser.supply_power(garbled, 7, 0.7)
    with pytest.raises(KeyError):
        txser.supply_power({"time": garbled["time"]}, 7, 0.7)


def test_bench_script_without_signoff_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(SystemExit) as stop:
        txser.main([])
    assert "SIGNOFF_HEADER" in str(stop.value.code)
    assert "txser_" not in capsys.readouterr().out


def test_design_run_without_netlists_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(txser, "ROOT", tmp_path)
    with pytest.raises(SpiceError):
        txser.design_inputs("tt", tmp_path / "run")


def test_design_run_unknown_corner_fails(capsys):
    with pytest.raises(SystemExit) as stop:
        txser.main(["--design", "sf"])
    assert stop.value.code and "txser_" not in capsys.readouterr().out


def test_design_run_settings_out_of_range_fail(capsys):
    for argv in (["--design", "tt", "--max-step", "5e-12"], ["--design", "tt", "--max-step", "0"],
                 ["--design", "tt", "--cwire", "-1e-16"], ["--design", "tt", "--cwire", "nan"]):
        with pytest.raises(SystemExit) as stop:
            txser.main(argv)
        assert stop.value.code and "txser_" not in capsys.readouterr().out


def test_bench_cwire_under_signoff_fails(monkeypatch, tmp_path, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(key, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    with pytest.raises(SystemExit) as stop:
        txser.main(["--cwire", "3e-16"])
    assert "--cwire" in str(stop.value.code) and "txser_" not in capsys.readouterr().out
