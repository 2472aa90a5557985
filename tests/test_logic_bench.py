"""Tests of the logic bench (benches/logic.py) and of the logic's training against an eye
worked out here from the analog view: the bench's row parser (good, missing, repeated, garbled),
the combination of its three processes' figures as the bench forms them over the views (the
worst, the sum, the flag on every view, the figures of one process only; unequal values in both
orders; a figure missing, repeated, unknown or garbled), its processes run at once (at most
three; one that exits non-zero, times out or prints an ERROR or FATAL line fails the bench with
its reason), the bench's assembly (the views of each process, the traces in view order), its
failures (past its bound of word clocks, a view missing),
and train-mode runs of the logic in Icarus (icdqlink.logicsim) whose trained delay and
references must sit within one step of the centres computed here (the delay's at the trained
references, at which the logic sweeps the delay last), on the tt view and on the
same view with large slicer offsets of both signs (a swapped offset sign or a factor of 2 in the
models would move a reference by 2 to 5 codes), and on the model's three train views (narrow
eyes, low and high references independent, none open at the reset references: the training's
scan by ones-density, whose band of counts is checked here against the project's coder); and
the scan's two passes: on the model's view at ss with the wire load doubled, whose every-slicer
window is one delay code wide at codes the coarse pass does not try, the training must end
without its failure flag at a delay code of that window, the fine pass trying the delay codes
nearest d0 first at every reference; on the same view with every eye voltage 0 V (no window at
all) it must end with the failure flag after the 23 coarse and the 64 fine delay codes.

The train-mode runs are started together by one module fixture (train_runs), at most three at
once, each in its own folder on one compiled image; each test reads its own run's codes (or the
error it raised) and trace."""
import importlib.util
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from icdqlink import logicsim
from icdqlink.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

GOOD = "\n".join(f"{name} = {k}" for k, (name, _) in enumerate(bench.COMBINE)) + "\n"


def one(text, name="p0"):
    return bench.combine([(name, bench.figures(text))])


def test_figures_good():
    found = bench.figures("some log line\n" + GOOD + "$finish called\n")
    assert list(found) == [name for name, _ in bench.COMBINE]
    assert found["register_errors"] == "7" and found["views"] == "0"
    text = GOOD.replace("zq_open_flagged = 1", "zq_open_flagged = 1").replace("zq_timeout_flagged = 11", "zq_timeout_flagged = 0") \
               .replace("zq_range_flagged = 12", "zq_range_flagged = 1").replace("ref_search_error_lsb = 3", "ref_search_error_lsb = 3.5") \
               .replace("zq_trim_range_flagged = 14", "zq_trim_range_flagged = 0")
    out = one(text)
    assert list(out) == [name for name, _ in bench.COMBINE]
    assert out["views"] == "0" and out["zq_timeout_flagged"] == "0" and out["zq_range_flagged"] == "1"
    assert out["zq_trim_code_error_lsb"] == "13" and out["zq_trim_range_flagged"] == "0"
    assert [out[r] for r in bench.ROWS] == ["1", "2", "3.5"] + [str(k) for k in range(4, len(bench.ROWS) + 1)]


@pytest.mark.parametrize("row, says", [("zq_open_flagged", "missing"), ("reset_unknown_outputs", "came from no process"),
                                       ("idle_code_changes", "missing")])
def test_figures_missing_row(row, says):
    text = "\n".join(l for l in GOOD.splitlines() if not l.startswith(row + " "))
    with pytest.raises(ValueError, match=says):
        one(text)


def test_figures_repeated_row():
    with pytest.raises(ValueError, match="twice"):
        bench.figures(GOOD + "register_errors = 0\n")


@pytest.mark.parametrize("garbled", ["register_errors = x", "register_errors = ", "register_errors = 1e", "register_errors 0"])
def test_figures_garbled_row(garbled):
    text = GOOD.replace("register_errors = 7", garbled)
    assert garbled in text
    assert "register_errors" not in bench.figures(text)
    with pytest.raises(ValueError, match="register_errors must come from one process, came from no process"):
        one(text)


# ---------------------------------------------------------------- the processes' figures combined
PER_VIEW = [name for name, rule in bench.COMBINE if rule != "once"]
ONCE = [name for name, rule in bench.COMBINE if rule == "once"]


def part(values, once=False):
    """A process's figures: every per-view figure 0 (flags 1), the once figures when asked, then values."""
    found = {name: ("1" if name in bench.FLAGS else "0") for name in PER_VIEW}
    if once:
        found.update({name: ("1" if name in bench.FLAGS else "0") for name in ONCE})
    found.update(values)
    return found


def both_orders(name, a, b):
    """combine of two processes, the first with the once figures, with name = a, b and then b, a."""
    first = bench.combine([("p0", part({name: a}, True)), ("p1", part({name: b}))])
    second = bench.combine([("p0", part({name: b}, True)), ("p1", part({name: a}))])
    return first[name], second[name]


def test_the_rules_are_the_benchs_own():
    # how tb/logic_tb.sv forms each figure over the views: a max (if err > worst), a sum (+=),
    # the flag cleared by any view, and view 0's or the power-up's own (the reset run in Icarus:
    # register_errors and reset_unknown_outputs)
    assert dict(bench.COMBINE) == {
        "zq_open_flagged": "all", "zq_code_error_lsb": "max", "ref_search_error_lsb": "max",
        "strobe_training_error_steps": "max", "prbs_missed_errors": "sum", "prbs_false_errors": "sum",
        "register_errors": "once", "idle_code_changes": "sum", "reset_unknown_outputs": "once",
        "zq_nearest_vref_error_lsb": "max", "zq_timeout_flagged": "once", "zq_range_flagged": "once",
        "zq_trim_code_error_lsb": "once", "zq_trim_range_flagged": "once", "prbs_bits_checked": "sum", "prbs_injected_errors": "sum", "prbs_extra_errors": "sum",
        "errors_after_idle_exit": "sum", "idle_exit_words_logic": "max", "zq_word_clocks": "max",
        "training_word_clocks": "max", "views": "sum"}
    assert bench.COMBINE[0] == ("views", "sum")
    tb = (ROOT / "tb" / "logic_tb.sv").read_text()
    order = [tb.rindex(f'"{name} = ') for name, _ in bench.COMBINE]   # the final block (+reset_only prints two before it)
    assert order == sorted(order), "COMBINE is not in the order the bench prints"
    assert set(bench.ROWS) <= set(dict(bench.COMBINE))


@pytest.mark.parametrize("name, low, high", [("zq_code_error_lsb", "1", "3"), ("training_word_clocks", "7728", "24429"),
                                             ("ref_search_error_lsb", "0.676", "0.912"),
                                             ("strobe_training_error_steps", "9.500", "10.000"),
                                             ("idle_exit_words_logic", "14", "2")])
def test_a_worst_is_the_largest_in_both_orders(name, low, high):
    a, b = sorted((low, high), key=float)
    assert both_orders(name, a, b) == (b, b)


@pytest.mark.parametrize("name", ["prbs_missed_errors", "prbs_false_errors", "idle_code_changes",
                                  "prbs_bits_checked", "views"])
def test_a_count_is_the_sum_in_both_orders(name):
    assert both_orders(name, "2", "5") == ("7", "7")
    three = bench.combine([("p0", part({name: "3"}, True)), ("p1", part({name: "0"})), ("p2", part({name: "64"}))])
    assert three[name] == "67"


def test_the_open_reference_flag_needs_every_view():
    assert both_orders("zq_open_flagged", "1", "0") == ("0", "0")
    assert both_orders("zq_open_flagged", "1", "1") == ("1", "1")
    assert both_orders("zq_open_flagged", "0", "0") == ("0", "0")


@pytest.mark.parametrize("name", ONCE)
def test_a_figure_of_one_process_is_taken_from_it(name):
    value = "1" if name in bench.FLAGS else "4"
    for k in range(3):
        parts = [(f"p{j}", part({name: value}, True) if j == k else part({})) for j in range(3)]
        assert bench.combine(parts)[name] == value
    with pytest.raises(ValueError, match=f"{name} must come from one process, came from p0, p1"):
        bench.combine([("p0", part({}, True)), ("p1", part({name: value}))])
    with pytest.raises(ValueError, match="came from no process"):
        bench.combine([("p0", {k: v for k, v in part({}, True).items() if k != name}), ("p1", part({}))])


@pytest.mark.parametrize("name", [n for n in PER_VIEW if n != "views"])
def test_a_figure_missing_from_one_process_fails(name):
    p2 = part({})
    del p2[name]
    with pytest.raises(ValueError, match=f"{name} missing from p2"):
        bench.combine([("p0", part({}, True)), ("p1", part({})), ("p2", p2)])


def test_a_process_without_views_gives_once_figures_only():
    # the reset run (no view) gives register_errors and reset_unknown_outputs; they are taken
    # from it, and a figure of the views from it, or no process on views at all, fails
    reset = {"register_errors": "2", "reset_unknown_outputs": "5"}
    views = {k: v for k, v in part({}, True).items() if k not in reset}
    out = bench.combine([("p0", views), ("p1", part({})), ("reset", reset)])
    assert out["register_errors"] == "2" and out["reset_unknown_outputs"] == "5" and out["views"] == "0"
    with pytest.raises(ValueError, match="reset: prbs_false_errors from a run on no view"):
        bench.combine([("p0", views), ("reset", dict(reset, prbs_false_errors="0"))])
    with pytest.raises(ValueError, match="no process ran on views"):
        bench.combine([("reset", reset)])
    with pytest.raises(ValueError, match="reset_unknown_outputs must come from one process, came from p0, reset"):
        bench.combine([("p0", dict(views, reset_unknown_outputs="0")), ("reset", reset)])


def test_an_unknown_or_garbled_figure_fails():
    with pytest.raises(ValueError, match="p1: figure zq_new_figure is not one"):
        bench.combine([("p0", part({}, True)), ("p1", part({"zq_new_figure": "0"}))])
    with pytest.raises(ValueError, match="not a flag"):
        bench.combine([("p0", part({}, True)), ("p1", part({"zq_open_flagged": "2"}))])
    with pytest.raises(ValueError, match="not a flag"):
        bench.combine([("p0", part({"zq_range_flagged": "0.5"}, True)), ("p1", part({}))])
    with pytest.raises(ValueError, match="p1: prbs_false_errors = 1.5 is not a count"):
        bench.combine([("p0", part({}, True)), ("p1", part({"prbs_false_errors": "1.5"}))])


# ---------------------------------------------------------------- the processes run at once
def py(code):
    return [sys.executable, "-c", code]


def test_the_processes_give_their_outputs_in_order(tmp_path):
    jobs = [(f"p{k}", py(f"import time; time.sleep({0.6 - 0.2 * k}); print('views = {k}')"), tmp_path) for k in range(3)]
    texts = bench.run_processes(jobs, timeout=60)
    assert [t.strip() for t in texts] == ["views = 0", "views = 1", "views = 2"]


def test_at_most_three_processes_run_at_once(tmp_path):
    code = ("import sys, time; a = time.time(); time.sleep(1.0); "
            "open(sys.argv[1], 'w').write(f'{a} {time.time()}')")
    jobs = [(f"p{k}", py(code) + [str(tmp_path / f"t{k}")], tmp_path) for k in range(5)]
    bench.run_processes(jobs, timeout=60)
    spans = [tuple(map(float, (tmp_path / f"t{k}").read_text().split())) for k in range(5)]
    overlap = max(sum(1 for a, b in spans if a <= t < b) for t, _ in spans)
    assert overlap == 3, spans


@pytest.mark.parametrize("code, reason", [
    ("import sys; print('zq_open_flagged = 1'); sys.exit(3)", "exit 3"),
    ("print('ERROR: timeout: 301 word clocks without the end of the run')", "ERROR: timeout"),
    ("print('FATAL: view refused')", "FATAL: view refused"),
    ("import time; time.sleep(30)", "did not finish within 2 s"),
])
def test_a_process_that_fails_fails_the_bench_with_its_reason(tmp_path, code, reason):
    good = py("print('views = 2')")
    for bad in range(3):
        jobs = [(f"p{k} (views {k})", py(code) if k == bad else good, tmp_path) for k in range(3)]
        with pytest.raises(SpiceError) as error:
            bench.run_processes(jobs, timeout=2)
        assert str(error.value).startswith(f"p{bad} (views {bad}): ") and reason in str(error.value), error.value


def test_the_first_failed_process_is_named_and_the_others_counted(tmp_path):
    jobs = [("p0", py("print('views = 2')"), tmp_path), ("p1", py("import sys; sys.exit(2)"), tmp_path),
            ("p2", py("print('ERROR: x')"), tmp_path)]
    with pytest.raises(SpiceError, match=r"^p1: .*exit 2.* \(and 1 more\)$"):
        bench.run_processes(jobs, timeout=60)


def test_a_missing_tool_fails(tmp_path):
    jobs = [("p0", ["nokit_vvp_missing"], tmp_path)]
    with pytest.raises(SpiceError, match="p0: nokit_vvp_missing is not on PATH"):
        bench.run_processes(jobs, timeout=60)


# ---------------------------------------------------------------- the bench's assembly
def fake_run(texts):
    """A stand-in for run_processes: writes each process's trace (two lines a view, in its own
    order) and returns texts[k] for process k."""
    def run(jobs, timeout=bench.TIMEOUT_S):
        out = []
        for k, (label, args, cwd) in enumerate(jobs):
            views = [int(a[5:a.index("=")]) for a in args if a.startswith("+view")]
            reset = label == bench.RESET_LABEL
            assert reset == (k == len(bench.GROUPS)), (k, label)
            assert ("+no_power_up" in args) != reset and ("+reset_only" in args) == reset, args
            assert (args[0] == "vvp") == reset, args      # the reset run in Icarus, the views in Verilator
            if reset:
                out.append(texts[k])
                continue
            (Path(cwd) / "logic_trace.txt").write_text("".join(f"{v}:x scan {i} 0 32\n" for v in views for i in (0, 1)))
            out.append(texts[k])
        return out
    return run


RESET_ROWS = ("register_errors", "reset_unknown_outputs")


def proc_text(k, views, **values):
    found = {n: v for n, v in part(values, k == 0).items() if n not in RESET_ROWS}
    found["views"] = str(views)
    return "".join(f"{n} = {v}\n" for n, v in found.items())


def reset_text(register_errors="0", reset_unknown_outputs="0"):
    return f"register_errors = {register_errors}\nreset_unknown_outputs = {reset_unknown_outputs}\n"


def stub_images(monkeypatch):
    monkeypatch.setattr(logicsim, "compile_tb", lambda folder, **kw: Path(folder) / "Vlogic_tb")
    monkeypatch.setattr(logicsim, "compile_icarus", lambda folder, **kw: Path(folder) / "logic_tb.vvp")


def test_the_bench_combines_its_processes(tmp_path, monkeypatch, capsys):
    stub_images(monkeypatch)
    texts = [proc_text(0, 2, zq_code_error_lsb="1", prbs_bits_checked="24576"),
             proc_text(1, 3, zq_code_error_lsb="3", prbs_bits_checked="24576", zq_open_flagged="0"),
             proc_text(2, 3, zq_code_error_lsb="2", prbs_bits_checked="24576"),
             reset_text("0", "3")]
    monkeypatch.setattr(bench, "run_processes", fake_run(texts))
    bench.main(tmp_path)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(out) == [name for name, _ in bench.COMBINE]
    assert out["zq_code_error_lsb"] == "3" and out["prbs_bits_checked"] == "73728"
    assert out["zq_open_flagged"] == "0" and out["views"] == "8"
    assert out["reset_unknown_outputs"] == "3" and out["register_errors"] == "0"
    assert sorted(v for g in bench.GROUPS for v in g) == list(range(8)) and len(bench.GROUPS) <= bench.PROCESSES
    trace = (tmp_path / "logic_trace.txt").read_text().splitlines()
    assert [l.split(":")[0] for l in trace] == [str(v) for v in range(8) for _ in (0, 1)]
    assert [l.split()[2] for l in trace] == ["0", "1"] * 8
    for k in range(3):
        assert (tmp_path / f"p{k}" / "logic_tb.log").read_text() == texts[k]
    assert (tmp_path / "reset" / "logic_tb.log").read_text() == texts[3]


def test_the_bench_fails_on_a_process_that_ran_fewer_views(tmp_path, monkeypatch):
    stub_images(monkeypatch)
    texts = [proc_text(0, 2), proc_text(1, 2), proc_text(2, 3), reset_text()]
    monkeypatch.setattr(bench, "run_processes", fake_run(texts))
    with pytest.raises(ValueError, match=r"p1 \(views 1, 3, 7\): views = 2, 3 given"):
        bench.main(tmp_path)


def test_the_bench_fails_on_a_process_missing_a_row(tmp_path, monkeypatch):
    stub_images(monkeypatch)
    texts = [proc_text(0, 2), proc_text(1, 3), proc_text(2, 3).replace("prbs_false_errors = 0\n", ""), reset_text()]
    monkeypatch.setattr(bench, "run_processes", fake_run(texts))
    with pytest.raises(ValueError, match=r"prbs_false_errors missing from p2 \(views 2, 5, 6\)"):
        bench.main(tmp_path)


# ---------------------------------------------------------------- training against the view's eye
RESET_REFS = (14, 14, 40, 40)     # the logic's reset references


def _view(path):
    recs = {}
    for line in Path(path).read_text().splitlines():
        w = line.split()
        if w and not w[0].startswith("#"):
            recs.setdefault(w[0], []).append(w[1:])
    dac = {int(c): float(v) for c, v in recs["dac"]}
    off = {int(s): float(v) for s, v in recs["slicer_offset"]}
    eye = {(int(w[0]), int(w[1])): [float(x) for x in w[2:]] for w in recs["eye"]}
    return [dac[c] for c in range(64)], [off[s] for s in range(4)], eye


def _rise(path, s, trim):
    """The view's trim table at slicer s's code `trim` (V; 0 where the view has none or no code is given)."""
    if trim is None:
        return 0.0
    for line in Path(path).read_text().splitlines():
        w = line.split()
        if len(w) == 4 and w[0] == "slicer_trim" and (int(w[1]), int(w[2])) == (s, trim):
            return float(w[3])
    return 0.0


def _right(eye, dac, off, d, s, code, rise=0.0):
    """Slicer s at delay code d decides both extremes of every level right (1 when vin + off - rise > dac:
    rise, its trim table at its trim code)."""
    th = dac[code] - off[s] + rise
    v = eye[(d, s)]
    for lv in range(3):
        want = lv >= 1 if s < 2 else lv == 2
        if want and not v[2 * lv] > th:
            return False
        if not want and not v[2 * lv + 1] <= th:
            return False
    return True


def strobe_centre(path, refs, trims=(None,) * 4):
    dac, off, eye = _view(path)
    rise = [_rise(path, s, trims[s]) for s in range(4)]
    ok = [all(_right(eye, dac, off, d, s, refs[s], rise[s]) for s in range(4)) for d in range(64)]
    best, start = (0, 0), None
    for d in range(65):
        if d < 64 and ok[d]:
            start = d if start is None else start
        elif start is not None:
            best = max(best, (d - start, -start))
            start = None
    length, first = best[0], -best[1]
    assert length > 0, "the view has no open delay code at these references"
    return first + (length - 1) / 2


def ref_centre(path, d, s, trim=None):
    dac, off, eye = _view(path)
    v = eye[(d, s)]
    mid = ((v[1] + v[2]) if s < 2 else (v[3] + v[4])) / 2 + off[s] - _rise(path, s, trim)
    for c in range(63):
        if dac[c] <= mid < dac[c + 1]:
            return c + (mid - dac[c]) / (dac[c + 1] - dac[c])
    raise AssertionError("eye centre outside the DAC's range")


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    if not shutil.which("verilator"):
        pytest.fail("verilator is not on PATH: the logic cannot be run")
    return tmp_path_factory.mktemp("logic_train")


def offsets_view(folder):
    """The tt view with slicer offsets of +10, -10, +8 and -8 mV."""
    base = (CASES / "analog_view_tt.txt").read_text()
    text = base
    for s, new in enumerate(("0.010", "-0.010", "0.008", "-0.008")):
        line = next(l for l in base.splitlines() if l.startswith(f"slicer_offset {s} "))
        text = text.replace(line, f"slicer_offset {s} {new}")
    view = folder / "offsets.txt"
    view.write_text(text)
    return view


def low_view(folder):
    """The tt view with every eye voltage 20 % lower."""
    lines = []
    for line in (CASES / "analog_view_tt.txt").read_text().splitlines():
        w = line.split()
        if w and w[0] == "eye":
            line = " ".join(w[:3] + [f"{float(x) * 0.8:.5f}" for x in w[3:]])
        lines.append(line)
    view = folder / "low.txt"
    view.write_text("\n".join(lines) + "\n")
    return view


class TrainRun:
    """One train-mode run of the lane's top: its view, its folder, and its codes or its error."""

    def __init__(self, view, folder, codes, error):
        self.view, self.folder, self._codes, self._error = view, folder, codes, error

    def codes(self):
        if self._error is not None:
            raise self._error
        return self._codes


# the fixture's runs, the longest first (the doubled-load view's training is about 24,000 word
# clocks, the others' 4,000 to 8,000)
TRAIN_VIEWS = ("ss_cwire2", "trim_early", "model_ff", "model_ss", "model_tt", "offsets", "trim", "low", "tt", "noeye")


@pytest.fixture(scope="module")
def train_runs(run_folder):
    """Every train-mode run of these tests, started together (at most three at once), each in its
    own folder holding a link to one compiled image of the lane's top."""
    image = logicsim.compile_tb(run_folder)
    views = {"tt": CASES / "analog_view_tt.txt", "offsets": offsets_view(run_folder), "low": low_view(run_folder),
             "ss_cwire2": CASES / "model_view_train_ss_cwire2.txt",
             "noeye": CASES / "model_view_train_ss_cwire2_noeye.txt", "trim": CASES / "analog_view_trim.txt",
             "trim_early": CASES / "analog_view_trim_early.txt"}
    views.update({f"model_{c}": CASES / f"model_view_train_{c}.txt" for c in ("tt", "ss", "ff")})

    def run(name):
        folder = run_folder / name
        folder.mkdir()
        os.link(image, folder / logicsim.IMAGE)
        try:
            return TrainRun(views[name], folder, logicsim.run(views[name], folder, "train"), None)
        except Exception as error:        # kept for the test that reads this run
            return TrainRun(views[name], folder, None, error)
    with ThreadPoolExecutor(max_workers=3) as pool:
        return dict(zip(TRAIN_VIEWS, pool.map(run, TRAIN_VIEWS)))


def _check_training(view, codes):
    # the last delay sweep runs at the trained references (DQ 0's here; the logic's window is
    # that of all eight DQs, whose references may differ by a code)
    assert abs(codes["delay"] - strobe_centre(view, codes["ref"], codes["trim"])) <= 1, codes
    for s in range(4):
        assert abs(codes["ref"][s] - ref_centre(view, codes["delay"], s, codes["trim"][s])) <= 1, (s, codes)
    assert 0 < codes["idle_exit_words"] < 64
    return codes


def test_training_on_the_tt_view(train_runs):
    _check_training(CASES / "analog_view_tt.txt", train_runs["tt"].codes())


def test_training_follows_large_slicer_offsets_of_both_signs(train_runs):
    run = train_runs["offsets"]
    assert [l for l in run.view.read_text().splitlines() if l.startswith("slicer_offset ")] == \
        [f"slicer_offset {s} {v}" for s, v in enumerate(("0.010", "-0.010", "0.008", "-0.008"))]
    plain = train_runs["tt"].codes()       # the tt view's run (the same image and seed)
    codes = _check_training(run.view, run.codes())
    # +10 mV of offset raises a low reference by about 2.5 codes, -10 mV lowers one
    assert codes["ref"][0] - plain["ref"][0] >= 2 and plain["ref"][1] - codes["ref"][1] >= 2, (plain, codes)


def _trims(path):
    table = {}
    for line in Path(path).read_text().splitlines():
        w = line.split()
        if w and w[0] == "slicer_trim":
            table[(int(w[1]), int(w[2]))] = float(w[3])
    return table


def test_training_sets_the_slicers_own_trims_before_the_references(train_runs):
    # the trim case: slicer 1 (-70 mV) and slicer 2 (+60 mV) have eye centres that the DAC alone
    # could meet only below code 0 or at its top; their trims must move them (down for 1, up for
    # 2), and every reference must then sit within a code of its eye's centre at the trained trim
    run = train_runs["trim"]
    codes = run.codes()
    trim = _trims(run.view)
    assert codes["trim"][1] <= 4 and codes["trim"][2] >= 12, codes
    dac, off, eye = _view(run.view)
    with pytest.raises(AssertionError):
        ref_centre(run.view, codes["delay"], 1)         # out of the DAC's reach at the middle trim
    for s in range(4):
        v = eye[(codes["delay"], s)]
        mid = ((v[1] + v[2]) if s < 2 else (v[3] + v[4])) / 2 + off[s] - trim[(s, codes["trim"][s])]
        c = next(c + (mid - dac[c]) / (dac[c + 1] - dac[c]) for c in range(63) if dac[c] <= mid < dac[c + 1])
        assert abs(codes["ref"][s] - c) <= 1, (s, codes, c)
    # the trims are the training's: the trace starts with the sixteen trim codes, before any
    # reference, and holds them again after the first reference sweep, at the trained delay
    kinds = [line.split()[1:3] for line in (run.folder / "trace_train.txt").read_text().splitlines()]
    assert kinds[:16] == [["scan", str(c)] for c in range(16)]
    first, again = trim_searches(run.folder)
    assert first[0] == D0 and again[0] == codes["delay"], (first, again, codes)


def trace(folder):
    """The measurements of a train run's trace: [(kind, code, delay code in force)]."""
    out = []
    for line in (Path(folder) / "trace_train.txt").read_text().splitlines():
        w = line.split()
        out.append((w[1], int(w[2]), int(w[4])))
    return out


def trim_searches(folder):
    """The training's two trim searches in its trace, each (delay code, [codes]): the first sixteen
    measurements, and the sixteen that follow the first reference sweep (codes 0..63 of kind ref);
    each must be codes 0..15 at one delay code."""
    lines = trace(folder)
    end = next(k for k, (kind, code, _) in enumerate(lines) if kind == "ref" and code == 63) + 1
    found = []
    for part in (lines[:16], lines[end:end + 16]):
        assert [(kind, code) for kind, code, _ in part] == [("scan", c) for c in range(16)], part
        assert len({d for _, _, d in part}) == 1, part
        found.append((part[0][2], [c for _, c, _ in part]))
    return found


def test_the_trims_do_not_depend_on_the_delay_at_the_start(train_runs):
    # the trim case with every eye 20 delay codes earlier (tests/cases/analog_view_trim_early.txt):
    # closed at the reset delay, where the trims are first searched. Searched again at the trained
    # delay with the references at their home codes, the trims and then the references come out
    # as on the trim case itself, each reference within a code of its eye's centre
    early, plain = train_runs["trim_early"], train_runs["trim"]
    codes, same = early.codes(), plain.codes()
    assert codes["trim"] == same["trim"] and codes["ref"] == same["ref"], (codes, same)
    assert abs(codes["delay"] - (same["delay"] - 20)) <= 1, (codes, same)
    first, again = trim_searches(early.folder)
    assert first[0] == D0 and again[0] == codes["delay"], (first, again)
    dac, off, eye = _view(early.view)
    trim = _trims(early.view)
    assert not any(_right(eye, dac, off, D0, s, c) for s in range(4) for c in range(64))   # closed at d0
    for s in range(4):
        v = eye[(codes["delay"], s)]
        mid = ((v[1] + v[2]) if s < 2 else (v[3] + v[4])) / 2 + off[s] - trim[(s, codes["trim"][s])]
        c = next(c + (mid - dac[c]) / (dac[c + 1] - dac[c]) for c in range(63) if dac[c] <= mid < dac[c + 1])
        assert abs(codes["ref"][s] - c) <= 1, (s, codes, c)


def test_training_finds_an_eye_with_levels_lower_than_the_reset_references(train_runs):
    # every eye voltage 20 % lower: the upper eye's centre near code 31, the reset high reference
    # (40) outside it, so the lock has to move the references as well as the delay
    view = train_runs["low"].view
    dac, off, eye = _view(view)
    assert not any(all(_right(eye, dac, off, d, s, RESET_REFS[s]) for s in range(4)) for d in range(64))
    codes = train_runs["low"].codes()
    for s in range(4):
        assert abs(codes["ref"][s] - ref_centre(view, codes["delay"], s)) <= 1, (s, codes)
        assert _right(eye, dac, off, codes["delay"], s, codes["ref"][s]), (s, codes)


def test_density_band_of_prbs7_through_the_code():
    # the training's scan by ones-density: over 128 symbols of one slicer (every other symbol),
    # a low slicer inside its eye counts the symbols >= 1 and a high one the symbols = 2;
    # PRBS7 through the project's coder gives exactly 80 or 81 and 48 or 49, whatever the start
    import re
    import numpy as np
    from icdqlink import pam3
    from icdqlink.prbs import prbs7
    sym = pam3.encode(prbs7(127 * 3 * 4, seed=0x35))
    for parity in (0, 1):
        x = sym[parity::2]
        low = {int((x[k:k + 128] >= 1).sum()) for k in range(len(x) - 128)}
        high = {int((x[k:k + 128] == 2).sum()) for k in range(len(x) - 128)}
        assert low == {80, 81} and high == {48, 49}, (parity, low, high)
    rtl = (ROOT / "rtl" / "dq_train.sv").read_text()
    m = re.search(r"LOW_ONES = (\d+), HIGH_ONES = (\d+)", rtl)
    assert m and (int(m.group(1)), int(m.group(2))) == (80, 48)
    assert re.search(r"DWORDS = 16;", rtl)


def _window(view, d, s, trim):
    """The reference codes at which slicer s decides every level right at delay d at its trim code."""
    dac, off, eye = _view(view)
    rise = _rise(view, s, trim)
    return [c for c in range(64) if _right(eye, dac, off, d, s, c, rise)]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_training_on_the_models_view(train_runs, corner):
    # the model's peak-distortion eyes, with the nominal slicers' trim table at the corner: the
    # delay within a code of the centre of the window at the trained references and trims, each
    # reference within a code of its eye's centre at its trim and inside its window of passing codes
    view = CASES / f"model_view_train_{corner}.txt"
    assert len(_trims(view)) == 4 * 16                    # the model's view carries its trim table
    codes = _check_training(view, train_runs[f"model_{corner}"].codes())
    for s in range(4):
        win = _window(view, codes["delay"], s, codes["trim"][s])
        assert win and win[0] <= codes["ref"][s] <= win[-1], (s, codes, win)


def test_the_bench_fails_past_its_bound_of_word_clocks(run_folder, tmp_path):
    # the bench itself, its three processes each bounded at 300 word clocks
    with pytest.raises(SpiceError, match="timeout") as error:
        bench.main(tmp_path, extra_args=["+max_words=300"])
    assert str(error.value).startswith("p0 (views 0, 4): ") and str(error.value).endswith("(and 2 more)"), error.value


def test_the_bench_fails_on_a_missing_view(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "VIEWS", [tmp_path / "none.txt"] + bench.VIEWS[1:])
    with pytest.raises(SpiceError, match="missing"):
        bench.main(tmp_path)


# ---------------------------------------------------------------- the scan's coarse and fine passes
D0 = 32      # the reset delay code: the training starts from the delay in force


def coarse_codes(d0=D0):
    """The coarse pass's delay codes in order: d0, d0 - 3, d0 + 3, ..., d0 - 33, d0 + 33 (modulo 64)."""
    return [(d0 + (-1 if t % 2 else 1) * 3 * ((t + 1) // 2)) % 64 for t in range(23)]


def fine_codes(d0=D0):
    """The fine pass's: d0, d0 - 1, d0 + 1, ..., d0 + 31, d0 - 32 (modulo 64)."""
    return [(d0 + (-1 if t % 2 else 1) * ((t + 1) // 2)) % 64 for t in range(64)]


def windows(path):
    """The delay codes at which every slicer has a reference code that decides both extremes of
    every level right (the behavioural eye)."""
    dac, off, eye = _view(path)
    return [d for d in range(64)
            if all(any(_right(eye, dac, off, d, s, c) for c in range(64)) for s in range(4))]


def scans(folder):
    """The scan's measurements in the trace of a train run: [(delay code, [reference codes])], one
    entry a delay code's scan (each starts at reference code 0), in order."""
    runs = []
    for line in (Path(folder) / "trace_train.txt").read_text().splitlines():
        w = line.split()
        if len(w) == 5 and w[1] == "scan":
            code, delay = int(w[2]), int(w[4])
            if code == 0:
                runs.append((delay, []))
            assert runs and runs[-1][0] == delay, line
            runs[-1][1].append(code)
    return runs


def test_the_scan_orders_cover_the_delay_codes():
    assert len(set(coarse_codes())) == 23 and sorted(fine_codes()) == list(range(64))
    # every run of three delay codes (modulo 64) holds a coarse one
    assert all({d, (d + 1) % 64, (d + 2) % 64} & set(coarse_codes()) for d in range(64))


def test_training_finds_the_one_code_window_of_the_ss_wire2_view(train_runs):
    view = CASES / "model_view_train_ss_cwire2.txt"
    assert train_runs["ss_cwire2"].view == view
    dac, off, eye = _view(view)
    found = windows(view)
    # three windows, one delay code wide each, none of them a coarse code
    assert found == [16, 37, 58]
    assert not set(found) & set(coarse_codes())
    codes = train_runs["ss_cwire2"].codes()      # raises the run's error (on the training's failure flag)
    assert codes["delay"] in found, codes
    for s in range(4):
        assert _right(eye, dac, off, codes["delay"], s, codes["ref"][s]), (s, codes)
    # the slicers' own trim search comes first, at the start delay (its measurements are traced
    # as the scan's are), then the delay scan, and after the first sweeps the trim search again,
    # at the trained delay
    trim, *runs, again = scans(train_runs["ss_cwire2"].folder)
    assert again == (codes["delay"], list(range(16))), again
    assert trim[0] == D0, trim
    delays = [d for d, _ in runs]
    assert delays[:23] == coarse_codes(), delays
    fine = delays[23:]
    assert fine and fine == fine_codes()[:len(fine)] and fine[-1] in found, delays
    # the coarse pass at the even references, the fine one at every reference
    assert all(refs == list(range(0, 2 * len(refs), 2)) for _, refs in runs[:23])
    assert all(refs == list(range(len(refs))) for _, refs in runs[23:])


def test_training_fails_on_a_view_with_no_window(train_runs):
    view = CASES / "model_view_train_ss_cwire2_noeye.txt"
    assert train_runs["noeye"].view == view
    assert windows(view) == []
    with pytest.raises(SpiceError, match="training failed"):
        train_runs["noeye"].codes()
    trim, *runs = scans(train_runs["noeye"].folder)       # the trim search first, at the start delay
    assert trim[0] == D0 and [d for d, _ in runs] == coarse_codes() + fine_codes()


def test_the_no_window_view_is_its_generators():
    # tests/cases/model_view_train_ss_cwire2_noeye.txt: written by tb/make_views.py from the ss
    # wire2 view, every eye voltage 0 V, every other record the same
    spec_v = importlib.util.spec_from_file_location("make_views", ROOT / "tb" / "make_views.py")
    make_views = importlib.util.module_from_spec(spec_v)
    spec_v.loader.exec_module(make_views)
    source = (CASES / "model_view_train_ss_cwire2.txt").read_text()
    text = (CASES / "model_view_train_ss_cwire2_noeye.txt").read_text()
    assert text == make_views.noeye_view(source)

    def records(t):
        return [l for l in t.splitlines() if l.split() and not l.startswith("#")]
    a, b = records(source), records(text)
    assert len(a) == len(b) and sum(x.startswith("eye ") for x in b) == 256
    assert [x for x in a if not x.startswith("eye ")] == [x for x in b if not x.startswith("eye ")]
    assert all(x.split()[3:] == ["0"] * 6 for x in b if x.startswith("eye "))
    with pytest.raises(ValueError):
        make_views.noeye_view("eye 1 2 0.1 0.2\n")
