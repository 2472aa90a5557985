"""Short tests of the strobe bench's measurements (icdqlink.strobe and benches/strobe.py):
known answers tight enough to catch a factor of 2, a swapped edge or sign; a worst picked
from unequal values in both orders; missing or garbled inputs, which must fail."""
import importlib.util
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from icdqlink.strobe import MeasureError, duty_error, high_times, step_figures, unwrap, window_delay  # noqa: E402
from icdqlink.waveform import crossings  # noqa: E402

P = 125e-12


def square(t, delay, high, period=P, vdd=0.7, edge=10e-12):
    """A trapezoid clock: rising crossing (at vdd/2) at delay + k*period, high for `high`."""
    phase = (t - delay) % period
    v = np.zeros_like(t)
    rise = phase < edge / 2
    v[rise] = 0.5 + phase[rise] / edge
    v[(phase >= edge / 2) & (phase < high - edge / 2)] = 1.0
    fall = (phase >= high - edge / 2) & (phase < high + edge / 2)
    v[fall] = 0.5 - (phase[fall] - high) / edge
    late = phase >= period - edge / 2
    v[late] = 0.5 - (period - phase[late]) / edge
    return np.clip(v, 0, 1) * vdd


def test_window_delay_known_answer():
    src = np.arange(20) * P + 5e-12
    clk = src + 37e-12
    assert window_delay(src, clk, 0.5e-9, 1.5e-9, P) == pytest.approx(37e-12, abs=1e-15)
    # a delay of more than a period is given modulo the period
    clk = src + P + 20e-12
    assert window_delay(src, clk, 0.5e-9, 1.5e-9, P) == pytest.approx(20e-12, abs=1e-15)


def test_window_delay_at_the_wrap_point():
    src = np.arange(20) * P
    clk = src + np.where(np.arange(20) % 2, P - 0.2e-12, 0.2e-12) + P
    d = window_delay(src, clk, 0.5e-9, 2.0e-9, P)
    assert abs(d) < 0.5e-12 or abs(d - P) < 0.5e-12


def test_window_delay_without_edges_fails():
    src = np.arange(20) * P
    with pytest.raises(MeasureError):
        window_delay(src, np.array([]), 0, 1e-9, P)
    with pytest.raises(MeasureError):
        window_delay(src, src + 10e-12, 3e-9, 4e-9, P)
    # edges that disagree within a window (an unsettled line or a lost edge)
    clk = src + np.where(np.arange(20) < 10, 10e-12, 50e-12)
    with pytest.raises(MeasureError):
        window_delay(src, clk, 0.5e-9, 2.0e-9, P)


def test_unwrap_across_the_period():
    d = np.array([120, 122, 124, 1, 3]) * 1e-12
    assert np.allclose(unwrap(d, P), np.array([120, 122, 124, 126, 128]) * 1e-12)
    d = np.array([3, 1, 124]) * 1e-12
    assert np.allclose(unwrap(d, P), np.array([3, 1, -1]) * 1e-12)
    with pytest.raises(MeasureError):
        unwrap([1e-12], P)
    with pytest.raises(MeasureError):
        unwrap([1e-12, np.nan], P)


def test_step_figures_known_answer_both_orders():
    assert step_figures([0, 2, 3, 6]) == pytest.approx((6, 1, 3))
    assert step_figures([0, 3, 4, 6]) == pytest.approx((6, 1, 3))
    # a delay that falls: the least step is negative, so monotonicity fails the row
    span, smin, smax = step_figures([0, 2, 1.5, 4])
    assert smin == pytest.approx(-0.5) and smax == pytest.approx(2.5) and span == pytest.approx(4)
    with pytest.raises(MeasureError):
        step_figures([1.0])


def test_high_time_and_duty_error():
    t = np.linspace(0, 2e-9, 8001)
    v = square(t, 20e-12, 60e-12)
    h = high_times(t, v, 0.35, 0.5e-9, 1.5e-9)
    assert np.allclose(h, 60e-12, atol=0.05e-12)
    assert duty_error(h, P / 2) == pytest.approx(2.5e-12, abs=0.05e-12)
    # worst of unequal values, in both orders, and of either sign
    assert duty_error([61e-12, 66e-12], P / 2) == pytest.approx(3.5e-12)
    assert duty_error([66e-12, 61e-12], P / 2) == pytest.approx(3.5e-12)
    assert duty_error([58e-12, 63e-12], P / 2) == pytest.approx(4.5e-12)
    with pytest.raises(MeasureError):
        duty_error([], P / 2)
    with pytest.raises(MeasureError):
        high_times(t, np.zeros_like(t), 0.35, 0.5e-9, 1.5e-9)


def bench():
    spec = importlib.util.spec_from_file_location("strobe_bench", ROOT / "benches" / "strobe.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def synthetic(mod, delays_ps, high_ps=62.5, codes=None, warmup_drift_ps=0.0, ma=(1.0, 2.0), times=None):
    """Waveforms of the bench's vectors for the codes held as the bench's schedule holds them in
    one run (or as `times` holds them), with known delays; the first code's delay may move
    linearly over the warm-up by warmup_drift_ps per measured span (MEASURED_PERIODS periods);
    vdd and vddq draw ma mA."""
    codes = list(range(len(delays_ps))) if codes is None else codes
    times = mod.schedule(codes) if times is None else times
    t = np.arange(0, times[-1][2] + 1e-13, 0.25e-12)
    src = square(t, 5e-12, P / 2)
    ck8 = np.zeros_like(t)
    for (change, measure, _), d in zip(times, delays_ps):
        m = t >= change
        delay = d * 1e-12 + np.where(change == 0, warmup_drift_ps * 1e-12 * (t[m] - measure)
                                     / (mod.MEASURED_PERIODS * P), 0.0)
        # a clock delayed by a slowly moving amount: shift the phase sample by sample
        ck8[m] = square(t[m] - delay, 5e-12, high_ps * 1e-12)
    return {"time": t, "v(sck)": src, "v(sckb)": 0.7 - src, "v(ck8)": ck8, "v(ck8_b)": 0.7 - ck8,
            "i(vdd)": np.full_like(t, -ma[0] * 1e-3), "i(vddq)": np.full_like(t, -ma[1] * 1e-3)}


def test_schedule_known_answer():
    mod = bench()
    assert mod.SETTLE_PERIODS[0] < mod.SETTLE_PERIODS[1] < mod.SETTLE_PERIODS[2]
    w, m = mod.WARMUP_PERIODS, mod.MEASURED_PERIODS
    s0, s1, s2 = mod.SETTLE_PERIODS[:3]
    times = np.array(mod.schedule([0, 1, 2, 3, 4])) / P
    # code 0 through the warm-up; 0 -> 1 and 2 -> 3 change bit 0, 1 -> 2 bits 0 and 1, 3 -> 4 bits 0 to 2
    ends = np.cumsum([w + m, s0 + m, s1 + m, s0 + m, s2 + m])
    assert np.allclose(times[:, 2], ends)
    assert np.allclose(times[:, 1], ends - m)
    assert np.allclose(times[1:, 0], ends[:-1]) and times[0, 0] == 0
    # a change of several bits settles as its highest bit does, in either direction
    assert mod.settle_periods(31, 32) == mod.SETTLE_PERIODS[5]
    assert mod.settle_periods(32, 31) == mod.SETTLE_PERIODS[5]
    assert mod.settle_periods(6, 7) == mod.SETTLE_PERIODS[0]
    with pytest.raises(ValueError):
        mod.settle_periods(5, 5)
    with pytest.raises(ValueError):
        mod.settle_periods(63, 64)
    with pytest.raises(ValueError):
        mod.schedule([])
    # design runs: another warm-up, one settling after every change
    times = np.array(mod.schedule([0, 1, 2, 32], warmup=4, settle=[1.5, 2, 3, 4, 5, 6])) / P
    assert np.allclose(times[:, 2], np.cumsum([4 + m, 1.5 + m, 2 + m, 6 + m]))
    with pytest.raises(ValueError):
        mod.schedule([0, 1], settle=[0.5] * 6)
    with pytest.raises(ValueError):
        mod.schedule([0, 1], settle=[2] * 5)
    with pytest.raises(ValueError):
        mod.schedule([0, 1], warmup=0)


def test_deck_follows_the_schedule():
    mod = bench()
    text = mod.deck("h.sp", "n.sp", [0, 1, 2], 0.7)
    times = mod.schedule([0, 1, 2])
    # code0 rises at the change to code 1 and falls at the change to code 2; code1 rises there
    assert f"pwl(0 0.0 {times[1][0]:.6e} 0.0 {times[1][0] + mod.CODE_EDGE:.6e} 0.7 {times[2][0]:.6e} 0.7" in text
    assert f"Vcode1 scode1 0 pwl(0 0.0 {times[2][0]:.6e} 0.0 {times[2][0] + mod.CODE_EDGE:.6e} 0.7)" in text
    assert f".tran 1.000e-12 {times[2][2]:.6e} 0 1.000e-12" in text and ".options minbreak=1.000e-12 reltol=" in text
    assert ".tran 5.000e-13" in mod.deck("h.sp", "n.sp", [0, 1, 2], 0.7, max_step=0.5e-12)
    plain = mod.deck("h.sp", "n.sp", [0, 1, 2], 0.7, tolerances="")
    assert ".options minbreak=1.000e-12\n" in plain and "reltol" not in plain


def test_deck_keeps_only_the_vectors_the_bench_reads():
    """The deck keeps the six vectors that measure_run() reads (.save, before the transient) and
    writes the same six; `save_all` (design runs) leaves out only the .save line."""
    mod = bench()
    text = mod.deck("h.sp", "n.sp", [0, 1, 2], 0.7)
    lines = text.splitlines()
    saves = [line for line in lines if line.startswith(".save")]
    assert saves == [".save v(sck) v(sckb) v(ck8) v(ck8_b) i(vdd) i(vddq)"]
    assert lines.index(saves[0]) < next(k for k, line in enumerate(lines) if line.startswith(".tran"))
    assert "wrdata strobe.dat v(sck) v(sckb) v(ck8) v(ck8_b) i(vdd) i(vddq)" in lines
    assert set(mod.WAVES) == {"v(sck)", "v(sckb)", "v(ck8)", "v(ck8_b)", "i(vdd)", "i(vddq)"}
    every = mod.deck("h.sp", "n.sp", [0, 1, 2], 0.7, save_all=True)
    assert ".save" not in every and every == text.replace(saves[0] + "\n", "")


def test_bench_measure_known_answer():
    mod = bench()
    delays, fig, _ = mod.measure(synthetic(mod, [10, 12, 15, 16]), [0, 1, 2, 3], 0.7, 0.5)
    assert fig["delay_range_ps"] == pytest.approx(6, abs=0.05)
    assert fig["delay_step_min_ps"] == pytest.approx(1, abs=0.05)
    assert fig["delay_step_max_ps"] == pytest.approx(3, abs=0.05)
    assert fig["duty_error_ps"] == pytest.approx(0, abs=0.1)
    assert fig["strobe_power_mw"] == pytest.approx(0.7 + 1.0, abs=1e-6)
    # delays crossing the 125 ps period are unwrapped
    delays, fig, _ = mod.measure(synthetic(mod, [120, 123, 1, 3]), [0, 1, 2, 3], 0.7, 0.5)
    assert fig["delay_range_ps"] == pytest.approx(8, abs=0.05)
    assert fig["delay_step_max_ps"] == pytest.approx(3, abs=0.05)
    _, fig, _ = mod.measure(synthetic(mod, [10, 12, 14], high_ps=59.5), [0, 1, 2], 0.7, 0.5)
    assert fig["duty_error_ps"] == pytest.approx(3.0, abs=0.1)


def test_bench_measure_on_a_corners_own_holds():
    """A sweep held on tt's table is measured in tt's windows: known delays back (both orders of
    unequal steps); the same waveforms read in the windows of ss's longer holds give other delays."""
    mod = bench()
    codes = [0, 1, 2, 3, 4, 5]
    tt = mod.schedule(codes, settle=mod.settle_table("tt"))
    ss = mod.schedule(codes, settle=mod.settle_table("ss"))
    assert tt[-1][2] < ss[-1][2]
    for delays, least, most in (([10, 12, 15, 16, 20, 21], 1, 4), ([21, 20, 16, 15, 12, 10], -4, -1)):
        data = synthetic(mod, delays, codes=codes, times=tt)
        got, fig, _ = mod.measure(data, codes, 0.7, 0.5, times=tt)
        assert np.allclose(np.array(got) * 1e12, delays, atol=0.02)
        assert fig["delay_step_min_ps"] == pytest.approx(least, abs=0.02)
        assert fig["delay_step_max_ps"] == pytest.approx(most, abs=0.02)
        with pytest.raises(MeasureError):     # ss's windows run past the end of tt's sweep
            mod.measure(data, codes, 0.7, 0.5, times=ss)


def test_bench_measure_missing_edges_fails():
    mod = bench()
    data = synthetic(mod, [10, 12, 15])
    data["v(ck8)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        mod.measure(data, [0, 1, 2], 0.7, 0.5)


def test_bench_warmup_drift_known_answer_and_failure():
    mod = bench()
    data = synthetic(mod, [10, 12, 15], warmup_drift_ps=0.03)
    _, fig, drift = mod.measure(data, [0, 1, 2], 0.7, 0.5)
    assert fig["delay_step_min_ps"] == pytest.approx(2, abs=0.1)
    assert drift == pytest.approx(0.03e-12, abs=0.005e-12)
    times = mod.schedule([0, 1, 2])
    src = crossings(data["time"], data["v(sck)"] - data["v(sckb)"], 0.0, True)
    clk = crossings(data["time"], data["v(ck8)"], 0.35, True)
    assert mod.warmup_drift(src, clk, times[0][1], P) == pytest.approx(0.03e-12, abs=0.005e-12)
    # a receiver still settling, in either direction, fails the run (twice the tolerance, and more)
    for drift in (2 * mod.WARMUP_TOL * 1e12, -2 * mod.WARMUP_TOL * 1e12, 0.5, -0.5):
        with pytest.raises(MeasureError):
            mod.measure(synthetic(mod, [10, 12, 15], warmup_drift_ps=drift), [0, 1, 2], 0.7, 0.5)


def test_bench_measure_short_run_fails():
    mod = bench()
    data = synthetic(mod, [10, 12, 15])
    cut = data["time"] < mod.schedule([0, 1, 2])[2][0]
    with pytest.raises(MeasureError):
        mod.measure({k: v[cut] for k, v in data.items()}, [0, 1, 2], 0.7, 0.5)


def test_bench_without_environment_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "strobe.py")], env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_bench_without_a_corner_fails(tmp_path):
    """SIGNOFF_CORNER chooses the settling table: without it the bench must fail before any run."""
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_CORNER"}
    env.update(SIGNOFF_HEADER=str(tmp_path / "h.sp"), SIGNOFF_NETLIST=str(tmp_path / "n.sp"),
               SIGNOFF_DIR=str(tmp_path / "out"), SIGNOFF_VDD="0.7", SIGNOFF_VDDQ="0.5")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "strobe.py")], env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "=" not in done.stdout and "SIGNOFF_CORNER" in done.stderr
    assert not (tmp_path / "out" / "run0").exists()


def test_bench_with_a_broken_netlist_fails(tmp_path):
    (tmp_path / "header.sp").write_text("* no models\n")
    (tmp_path / "netlist.sp").write_text("* nothing\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.sp"), SIGNOFF_NETLIST=str(tmp_path / "netlist.sp"),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="0.7", SIGNOFF_VDDQ="0.5", SIGNOFF_CORNER="tt")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "strobe.py"), "--codes", "0,1"], env=env,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_bench_with_garbled_design_options_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.sp"), SIGNOFF_NETLIST=str(tmp_path / "netlist.sp"),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="0.7", SIGNOFF_VDDQ="0.5", SIGNOFF_CORNER="tt")
    for opts in (["--settle-periods", "2,3"], ["--settle-periods", "2,x,5,5,5,5"], ["--settle-periods", "0.5"],
                 ["--warmup-periods", "0"], ["--max-step", "0"], ["--codes", "0,a"]):
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "strobe.py"), *opts], env=env,
                              capture_output=True, text=True, timeout=60)
        assert done.returncode != 0, opts
        assert "=" not in done.stdout
        assert not list(tmp_path.rglob("strobe.sp")), opts
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "strobe.py"), "--codes", "0,1"],
                          env=dict(env, STROBE_PARALLEL="0"), capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "=" not in done.stdout and not list(tmp_path.rglob("strobe.sp"))


# ---------------------------------------------------------------- the sweep in several runs

def test_split_known_answer():
    mod = bench()
    codes = list(range(64))
    one = mod.run_periods(codes)
    w = mod.WARMUP_PERIODS
    assert sum(one) == pytest.approx(w + 315)      # 2 measured periods and 63 holds of 2 + (2, 3 or 5)
    # two, three and four runs, balanced by simulated time (the longest run shortest)
    assert [(r[0], r[-1]) for r in mod.split(codes, 2)] == [(0, 31), (32, 63)]
    assert [(r[0], r[-1]) for r in mod.split(codes, 3)] == [(0, 19), (20, 41), (42, 63)]
    assert [(r[0], r[-1]) for r in mod.split(codes, 4)] == [(0, 15), (16, 31), (32, 47), (48, 63)]
    assert mod.split(codes, 1) == [codes]
    for n in (1, 2, 3, 4, 5):
        parts = mod.split(codes, n)
        # the same codes in the same order, every run's later codes held as in one run
        assert [c for part in parts for c in part] == codes and len(parts) == n
        for part in parts:
            held = mod.run_periods(part)
            assert held[0] == pytest.approx(mod.WARMUP_PERIODS + mod.MEASURED_PERIODS)
            assert np.allclose(held[1:], one[part[0] + 1:part[-1] + 1])
    assert [sum(mod.run_periods(p)) for p in mod.split(codes, 3)] == pytest.approx([w + 95, w + 106, w + 106])
    # one code a run at most; none, or a garbled count, fails
    assert mod.split([0, 1, 2], 5) == [[0], [1], [2]]
    for bad in (0, -1, 1.5):
        with pytest.raises(ValueError):
            mod.split(codes, bad)
    with pytest.raises(ValueError):
        mod.split([], 2)


def test_split_against_every_cut():
    """The split's longest run, and its total, against every cut of a design run's codes."""
    import itertools
    mod = bench()
    codes = [0, 1, 2, 3, 5, 6, 7, 8, 15, 16, 17, 31, 32, 33]
    settle = [1.5, 2, 3, 4, 5, 6]
    for n in (2, 3, 4):
        best = None
        for cut in itertools.combinations(range(1, len(codes)), n - 1):
            edges = (0,) + cut + (len(codes),)
            lengths = [sum(mod.run_periods(codes[a:b], 10, settle)) for a, b in zip(edges, edges[1:])]
            key = (round(max(lengths), 6), round(sum(lengths), 6))
            best = key if best is None or key < best else best
        parts = mod.split(codes, n, 10, settle)
        lengths = [sum(mod.run_periods(p, 10, settle)) for p in parts]
        assert (round(max(lengths), 6), round(sum(lengths), 6)) == best
        assert [c for p in parts for c in p] == codes


def runs_of(mod, parts, delays_ps, high_ps=(62.5,), ma=((1.0, 2.0),)):
    """mod.measure_run() of synthetic records, a run for each part of the codes."""
    out, k = [], 0
    for i, part in enumerate(parts):
        data = synthetic(mod, delays_ps[k:k + len(part)], high_ps=high_ps[i % len(high_ps)], codes=part,
                         ma=ma[i % len(ma)])
        out.append(mod.measure_run(data, part, 0.7, 0.5))
        k += len(part)
    return out


def test_merge_of_two_runs_equals_one_run():
    mod = bench()
    codes = list(range(6))
    # delays that cross the 125 ps period between the runs' codes 2 and 3
    delays_ps = [118, 120, 122.5, 124, 1.5, 3]
    one_delays, one, _ = mod.measure(synthetic(mod, delays_ps, codes=codes), codes, 0.7, 0.5)
    for parts in ([[0, 1, 2], [3, 4, 5]], [[0, 1, 2, 3], [4, 5]], [[0], [1, 2, 3, 4, 5]]):
        delays, fig = mod.merge(codes, runs_of(mod, parts, delays_ps))
        assert np.allclose(delays, one_delays, atol=0.01e-12), parts
        for name in one:
            assert fig[name] == pytest.approx(one[name], abs=0.01), (parts, name)
    assert one["delay_range_ps"] == pytest.approx(10, abs=0.05)
    assert one["delay_step_min_ps"] == pytest.approx(1.5, abs=0.05)
    assert one["delay_step_max_ps"] == pytest.approx(2.5, abs=0.05)
    # the step from a run's last code to the next run's first counts: a delay that falls there
    _, fig = mod.merge(codes, runs_of(mod, [[0, 1, 2], [3, 4, 5]], [10, 12, 14, 13, 15, 17]))
    assert fig["delay_step_min_ps"] == pytest.approx(-1, abs=0.05)
    assert fig["delay_range_ps"] == pytest.approx(7, abs=0.05)


def test_merge_duty_is_the_worst_of_every_run_both_orders():
    mod = bench()
    codes = list(range(6))
    parts = [[0, 1, 2], [3, 4, 5]]
    for highs, worst in (((62.5, 59.5), 3.0), ((59.5, 62.5), 3.0), ((61.5, 64.5), 2.0), ((64.5, 61.5), 2.0)):
        _, fig = mod.merge(codes, runs_of(mod, parts, [10, 12, 14, 16, 18, 20], high_ps=highs))
        assert fig["duty_error_ps"] == pytest.approx(worst, abs=0.1), highs


def test_merge_power_weights_by_time():
    mod = bench()
    # the power of each run over its sweep part, weighted by the part's length
    a = mod.Run([0, 1], [1e-11, 1.2e-11], np.array([62.5e-12]), 1e-3 * 10e-9, 10e-9, 0.0)
    b = mod.Run([2, 3], [1.4e-11, 1.6e-11], np.array([62.5e-12]), 4e-3 * 30e-9, 30e-9, 0.0)
    _, fig = mod.merge([0, 1, 2, 3], [a, b])
    assert fig["strobe_power_mw"] == pytest.approx(3.25, abs=1e-9)     # not the plain mean, 2.5
    b2 = mod.Run([2, 3], b.delays, b.highs, 1e-3 * 30e-9, 30e-9, 0.0)
    a2 = mod.Run([0, 1], a.delays, a.highs, 4e-3 * 10e-9, 10e-9, 0.0)
    _, fig = mod.merge([0, 1, 2, 3], [a2, b2])
    assert fig["strobe_power_mw"] == pytest.approx(1.75, abs=1e-9)
    # from the records: each run's sweep part, from the end of its warm-up to its end
    codes = list(range(6))
    parts = [[0, 1, 2], [3, 4, 5]]
    runs = runs_of(mod, parts, [10, 12, 14, 16, 18, 20], ma=((1.0, 2.0), (3.0, 0.0)))
    lengths = []
    for part in parts:
        times = mod.schedule(part)
        lengths.append(times[-1][2] - times[0][1])
    assert [r.seconds for r in runs] == pytest.approx(lengths, rel=1e-3)
    expect = (1.7 * lengths[0] + 2.1 * lengths[1]) / sum(lengths)
    _, fig = mod.merge(codes, runs)
    assert fig["strobe_power_mw"] == pytest.approx(expect, rel=1e-4)


def test_merge_missing_or_garbled_runs_fail():
    mod = bench()
    codes = list(range(6))
    runs = runs_of(mod, [[0, 1, 2], [3, 4, 5]], [10, 12, 14, 16, 18, 20])
    for bad in ([runs[0], None], [None, runs[1]], [runs[0]], [runs[1], runs[0]], [runs[0], runs[0]], []):
        with pytest.raises(MeasureError):
            mod.merge(codes, bad)
    # a run with a delay missing
    cut = mod.Run(runs[1].codes, runs[1].delays[:-1], runs[1].highs, runs[1].energy, runs[1].seconds, 0.0)
    with pytest.raises(MeasureError):
        mod.merge(codes, [runs[0], cut])


def test_every_run_checks_its_own_warmup():
    mod = bench()
    # a later run whose first code still moves at the end of its warm-up fails
    for drift in (2 * mod.WARMUP_TOL * 1e12, -2 * mod.WARMUP_TOL * 1e12):
        with pytest.raises(MeasureError):
            mod.measure_run(synthetic(mod, [16, 18, 20], codes=[3, 4, 5], warmup_drift_ps=drift), [3, 4, 5], 0.7, 0.5)
    r = mod.measure_run(synthetic(mod, [16, 18, 20], codes=[3, 4, 5], warmup_drift_ps=0.03), [3, 4, 5], 0.7, 0.5)
    assert r.drift == pytest.approx(0.03e-12, abs=0.005e-12)


def test_parallel_setting():
    mod = bench()
    old = os.environ.pop("STROBE_PARALLEL", None)
    try:
        assert mod.parallel() == mod.RUNS
        for good, n in (("1", 1), ("4", 4)):
            os.environ["STROBE_PARALLEL"] = good
            assert mod.parallel() == n
        for bad in ("0", "-2", "x", "1.5"):
            os.environ["STROBE_PARALLEL"] = bad
            with pytest.raises(ValueError):
                mod.parallel()
    finally:
        os.environ.pop("STROBE_PARALLEL", None)
        if old is not None:
            os.environ["STROBE_PARALLEL"] = old


def test_a_failed_run_ends_the_others_and_fails(tmp_path):
    """A stand-in for ngspice on PATH: the run whose first code is 3 fails at once, the others
    would run for a minute; the bench must end them, exit non-zero soon and print no figure."""
    stub = tmp_path / "bin" / "ngspice"
    stub.parent.mkdir()
    stub.write_text("#!/bin/sh\n"
                    "if grep -q 'codes 3\\.\\.' \"$2\"; then echo 'Error: a stand-in failure'; exit 1; fi\n"
                    "exec sleep 60\n")
    stub.chmod(0o755)
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "h.sp"), SIGNOFF_NETLIST=str(tmp_path / "n.sp"),
               SIGNOFF_DIR=str(tmp_path / "out"), SIGNOFF_VDD="0.7", SIGNOFF_VDDQ="0.5", SIGNOFF_CORNER="tt",
               PATH=f"{stub.parent}:{os.environ['PATH']}", STROBE_PARALLEL="3")
    begun = time.monotonic()
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "strobe.py"), "--codes", "0,1,2,3,4,5,6,7,8",
                           "--runs", "3"], env=env, capture_output=True, text=True, timeout=50)
    assert done.returncode != 0 and "=" not in done.stdout
    assert "stand-in failure" in done.stderr
    assert time.monotonic() - begun < 30
    # each run that started did so in its own folder; the failing run (codes 3..) is the second.
    # A run that had not started when the failure came is not started at all, so whether run2's
    # folder exists depends on the machine's load (on a loaded CI machine it did not).
    names = {p.name for p in (tmp_path / "out").iterdir() if p.is_dir()}
    assert "run1" in names and names <= {"run0", "run1", "run2"}


# ---------------------------------------------------------------- what the sign-off's run passes

def test_the_sign_off_sweep_is_one_run_of_every_code():
    """The sign-off's split: one run of the 64 codes in order, its first code (0) held through
    the warm-up of 32 periods, every later code held by the highest bit that changes from the
    code before it, 347 periods in all."""
    mod = bench()
    codes = list(range(64))
    assert mod.RUNS == 1 and mod.WARMUP_PERIODS == 32 and tuple(mod.SETTLE_PERIODS) == (2, 3, 5, 5, 5, 5)
    assert mod.split(codes, mod.RUNS) == [codes]
    held = mod.run_periods(codes)
    assert held[0] == pytest.approx(32 + 2)
    for k in range(1, 64):
        j = (k ^ (k - 1)).bit_length() - 1          # the highest bit that changes from k - 1 to k
        assert held[k] == pytest.approx((2, 3, 5, 5, 5, 5)[j] + 2), k
    assert sum(held) == pytest.approx(347)
    times = mod.schedule(codes)
    assert times[0][1] == pytest.approx(32 * P) and times[-1][2] == pytest.approx(347 * P)
    # each code is measured over its last two periods, right after its own settling
    assert all(stop - measure == pytest.approx(2 * P) for _, measure, stop in times)


def test_settling_tables_by_corner():
    """ss keeps SETTLE_PERIODS; tt and ff their own shorter tables; any other corner (or none)
    the longest, SETTLE_PERIODS. Known answers of the sweep's length (periods of 125 ps)."""
    mod = bench()
    assert mod.settle_table("ss") == (2, 3, 5, 5, 5, 5) == tuple(mod.SETTLE_PERIODS)
    assert mod.settle_table("tt") == (1, 2, 3, 4, 4, 3)
    assert mod.settle_table("ff") == (1, 1, 2, 3, 3, 2)
    for other in ("", "nokit", "TT", "fs"):
        assert mod.settle_table(other) == tuple(mod.SETTLE_PERIODS)
    # 32 changes of bit 0, 16 of bit 1, 8 of bit 2, 4 of bit 3, 2 of bit 4 and 1 of bit 5
    codes = list(range(64))
    for corner, settle in (("ss", 187), ("tt", 115), ("ff", 84)):
        table = mod.settle_table(corner)
        assert sum(table[j] * 2 ** (5 - j) for j in range(6)) == settle
        assert sum(mod.run_periods(codes, 32, table)) == pytest.approx(32 + 2 * 64 + settle), corner
    # every table is at least one period and never longer than the ss table at any bit
    for table in mod.SETTLE_BY_CORNER.values():
        assert len(table) == 6 and all(1 <= a <= b for a, b in zip(table, mod.SETTLE_PERIODS))


def failing_ngspice_env(tmp_path, corner, vdd, vddq):
    """The sign-off's environment for a run of the bench at `corner`, with a stand-in ngspice on
    PATH that fails at once (so the decks that the bench wrote are left, and no figure)."""
    stub = tmp_path / "bin" / "ngspice"
    stub.parent.mkdir()
    stub.write_text("#!/bin/sh\necho 'Error: a stand-in failure'\nexit 1\n")
    stub.chmod(0o755)
    env = {k: v for k, v in os.environ.items() if k != "STROBE_PARALLEL"}
    env.update(SIGNOFF_HEADER=str(tmp_path / "h.sp"), SIGNOFF_NETLIST=str(tmp_path / "n.sp"),
               SIGNOFF_DIR=str(tmp_path / "out"), SIGNOFF_VDD=vdd, SIGNOFF_VDDQ=vddq, SIGNOFF_CORNER=corner,
               PATH=f"{stub.parent}:{os.environ['PATH']}")
    return env


@pytest.mark.parametrize("corner, vdd, periods", [("tt", "0.7", 275), ("ff", "0.735", 244), ("nokit", "0.7", 347)])
def test_the_bench_holds_each_corner_by_its_own_table(tmp_path, corner, vdd, periods):
    """The bench's own assembly at tt and ff (and at a corner without a table): the deck of codes
    0 to 63 on that corner's schedule, and the table written in strobe_runs.txt is not reached
    (the stand-in ngspice fails at once)."""
    mod = bench()
    env = failing_ngspice_env(tmp_path, corner, vdd, "0.5")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "strobe.py")], env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "=" not in done.stdout and "stand-in failure" in done.stderr
    text = (tmp_path / "out" / "run0" / "strobe.sp").read_text()
    codes = list(range(64))
    times = mod.schedule(codes, 32, mod.settle_table(corner))
    assert text == mod.deck(str(tmp_path / "h.sp"), str(tmp_path / "n.sp"), codes, float(vdd), times=times)
    assert times[-1][2] == pytest.approx(periods * P)
    assert f".tran 1.000e-12 {periods * P:.6e} 0 1.000e-12\n" in text
    # the first change (0 to 1, bit 0) comes after the warm-up and code 0's measured periods; the
    # change from 3 to 4 (bits 0 to 2) after code 3's hold
    table = mod.settle_table(corner)
    assert times[1][0] == pytest.approx(34 * P)
    assert times[4][0] == pytest.approx((34 + table[0] + 2 + table[1] + 2 + table[0] + 2) * P)
    assert f"Vcode0 scode0 0 pwl(0 0.0 {times[1][0]:.6e} 0.0 {times[1][0] + mod.CODE_EDGE:.6e} {float(vdd)}" in text
    # every later code settles by its corner's table, then is measured over its last two periods
    for k in range(1, 64):
        change, measure, stop = times[k]
        assert measure - change == pytest.approx(mod.settle_periods(k - 1, k, table) * P), k
        assert stop - measure == pytest.approx(2 * P), k
    # --settle-periods replaces the corner's table
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "strobe.py"), "--settle-periods", "2,3,5,5,5,5"],
                          env=env, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert f".tran 1.000e-12 {347 * P:.6e} 0 1.000e-12\n" in (tmp_path / "out" / "run0" / "strobe.sp").read_text()


def test_the_bench_writes_one_deck_of_every_code(tmp_path):
    """The bench's own assembly, as the sign-off runs it (no options): a stand-in ngspice that
    fails at once leaves the decks that the bench wrote. There must be one, run0/strobe.sp: the
    deck of codes 0 to 63 in one transient on the sign-off's schedule and supplies, with KLU, and
    the bench must fail and print no figure. `--sparse` leaves out only the solver's line."""
    mod = bench()
    env = failing_ngspice_env(tmp_path, "ss", "0.665", "0.475")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "strobe.py")], env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "=" not in done.stdout and "stand-in failure" in done.stderr
    decks = sorted(p.relative_to(tmp_path / "out").as_posix() for p in (tmp_path / "out").rglob("*.sp"))
    assert decks == ["run0/strobe.sp"]
    text = (tmp_path / "out" / "run0" / "strobe.sp").read_text()
    codes = list(range(64))
    assert text == mod.deck(str(tmp_path / "h.sp"), str(tmp_path / "n.sp"), codes, 0.665)
    assert text.startswith("* strobe bench, codes 0..63 (64 codes)")
    assert f".tran 1.000e-12 {347 * P:.6e} 0 1.000e-12\n" in text
    assert "\n.options klu\n" in text and ".options minbreak=1.000e-12 reltol=5e-3 vntol=1e-5 abstol=1e-10\n" in text
    assert "\n.save v(sck) v(sckb) v(ck8) v(ck8_b) i(vdd) i(vddq)\n.tran " in text
    # the code sources at the supply given: code5 rises once, at the change from 31 to 32
    t32 = mod.schedule(codes)[32][0]
    assert f"Vcode5 scode5 0 pwl(0 0.0 {t32:.6e} 0.0 {t32 + mod.CODE_EDGE:.6e} 0.665)" in text
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "strobe.py"), "--sparse"], env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "=" not in done.stdout
    sparse = (tmp_path / "out" / "run0" / "strobe.sp").read_text()
    assert sparse == text.replace(".options klu\n", "")
    assert sparse == mod.deck(str(tmp_path / "h.sp"), str(tmp_path / "n.sp"), codes, 0.665, solver="")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "strobe.py"), "--save-all"], env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "=" not in done.stdout
    every = (tmp_path / "out" / "run0" / "strobe.sp").read_text()
    assert every == text.replace(".save v(sck) v(sckb) v(ck8) v(ck8_b) i(vdd) i(vddq)\n", "")
