"""Tests of the logic bench (benches/logic.py) and of the logic's training against an eye
worked out here from the analog view: the bench's row parser (good, missing, repeated, garbled),
its failures (past its bound of word clocks, a view missing),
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
all) it must end with the failure flag after the 23 coarse and the 64 fine delay codes."""
import importlib.util
import shutil
from pathlib import Path

import pytest

from icdqlink import logicsim

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

GOOD = "\n".join(f"{name} = {k}" for k, name in enumerate(bench.ROWS)) + "\nextra_figure = 2.5\n"


def test_figures_good():
    found = bench.figures("some log line\n" + GOOD + "$finish called\n")
    assert [found[r] for r in bench.ROWS] == [str(k) for k in range(len(bench.ROWS))]
    assert found["extra_figure"] == "2.5"


@pytest.mark.parametrize("row", ["zq_open_flagged", "reset_unknown_outputs", "idle_code_changes"])
def test_figures_missing_row(row):
    text = "\n".join(l for l in GOOD.splitlines() if not l.startswith(row + " "))
    with pytest.raises(ValueError, match="missing"):
        bench.figures(text)


def test_figures_repeated_row():
    with pytest.raises(ValueError, match="twice"):
        bench.figures(GOOD + "register_errors = 0\n")


@pytest.mark.parametrize("garbled", ["register_errors = x", "register_errors = ", "register_errors = 1e", "register_errors 0"])
def test_figures_garbled_row(garbled):
    text = GOOD.replace("register_errors = 6", garbled)
    assert garbled in text
    with pytest.raises(ValueError, match="missing"):
        bench.figures(text)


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


def _right(eye, dac, off, d, s, code):
    """Slicer s at delay code d decides both extremes of every level right (1 when vin + off > dac)."""
    th = dac[code] - off[s]
    v = eye[(d, s)]
    for lv in range(3):
        want = lv >= 1 if s < 2 else lv == 2
        if want and not v[2 * lv] > th:
            return False
        if not want and not v[2 * lv + 1] <= th:
            return False
    return True


def strobe_centre(path, refs):
    dac, off, eye = _view(path)
    ok = [all(_right(eye, dac, off, d, s, refs[s]) for s in range(4)) for d in range(64)]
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


def ref_centre(path, d, s):
    dac, off, eye = _view(path)
    v = eye[(d, s)]
    mid = ((v[1] + v[2]) if s < 2 else (v[3] + v[4])) / 2 + off[s]
    for c in range(63):
        if dac[c] <= mid < dac[c + 1]:
            return c + (mid - dac[c]) / (dac[c + 1] - dac[c])
    raise AssertionError("eye centre outside the DAC's range")


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog or vvp is not on PATH: the logic cannot be run")
    return tmp_path_factory.mktemp("logic_train")


def _check_training(view, folder):
    codes = logicsim.run(view, folder, "train")
    # the last delay sweep runs at the trained references (DQ 0's here; the logic's window is
    # that of all eight DQs, whose references may differ by a code)
    assert abs(codes["delay"] - strobe_centre(view, codes["ref"])) <= 1, codes
    for s in range(4):
        assert abs(codes["ref"][s] - ref_centre(view, codes["delay"], s)) <= 1, (s, codes)
    assert 0 < codes["idle_exit_words"] < 64
    return codes


def test_training_on_the_tt_view(run_folder):
    _check_training(CASES / "analog_view_tt.txt", run_folder)


def test_training_follows_large_slicer_offsets_of_both_signs(run_folder, tmp_path):
    base = (CASES / "analog_view_tt.txt").read_text()
    text = base
    for s, new in enumerate(("0.010", "-0.010", "0.008", "-0.008")):
        line = next(l for l in base.splitlines() if l.startswith(f"slicer_offset {s} "))
        text = text.replace(line, f"slicer_offset {s} {new}")
    view = tmp_path / "offsets.txt"
    view.write_text(text)
    plain = logicsim.run(CASES / "analog_view_tt.txt", run_folder, "train")
    codes = _check_training(view, run_folder)
    # +10 mV of offset raises a low reference by about 2.5 codes, -10 mV lowers one
    assert codes["ref"][0] - plain["ref"][0] >= 2 and plain["ref"][1] - codes["ref"][1] >= 2, (plain, codes)


def test_training_finds_an_eye_with_levels_lower_than_the_reset_references(run_folder, tmp_path):
    # every eye voltage 20 % lower: the upper eye's centre near code 31, the reset high reference
    # (40) outside it, so the lock has to move the references as well as the delay
    lines = []
    for line in (CASES / "analog_view_tt.txt").read_text().splitlines():
        w = line.split()
        if w and w[0] == "eye":
            line = " ".join(w[:3] + [f"{float(x) * 0.8:.5f}" for x in w[3:]])
        lines.append(line)
    view = tmp_path / "low.txt"
    view.write_text("\n".join(lines) + "\n")
    dac, off, eye = _view(view)
    assert not any(all(_right(eye, dac, off, d, s, RESET_REFS[s]) for s in range(4)) for d in range(64))
    codes = logicsim.run(view, run_folder, "train")
    for s in range(4):
        assert abs(codes["ref"][s] - ref_centre(view, codes["delay"], s)) <= 1, (s, codes)
        assert _right(eye, dac, off, codes["delay"], s, codes["ref"][s]), (s, codes)


# the windows of the model's train views (every slicer passing), from the model's notes:
# low references, high references, delay codes
MODEL_WINDOWS = {"tt": ((17, 19), (33, 35), (20, 26)), "ss": ((19, 20), (37, 38), (13, 15)),
                 "ff": ((14, 16), (29, 30), (7, 20))}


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


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_training_on_the_models_view(run_folder, corner):
    # the model's peak-distortion eyes: windows of 2 to 3 reference codes and 3 to 14 delay
    # codes, the low and high references independent, none open at the reset references
    view = CASES / f"model_view_train_{corner}.txt"
    dac, off, eye = _view(view)
    assert not any(all(_right(eye, dac, off, d, s, RESET_REFS[s]) for s in range(4)) for d in range(64))
    codes = _check_training(view, run_folder)
    (lo0, lo1), (hi0, hi1), (d0, d1) = MODEL_WINDOWS[corner]
    assert d0 <= codes["delay"] <= d1, codes
    for s in range(4):
        first, last = (lo0, lo1) if s < 2 else (hi0, hi1)
        assert first <= codes["ref"][s] <= last, (s, codes)
        assert _right(eye, dac, off, codes["delay"], s, codes["ref"][s]), (s, codes)


def test_the_bench_fails_past_its_bound_of_word_clocks(run_folder):
    from icdqlink.spice import SpiceError
    image = logicsim.compile_tb(run_folder, tb_files=bench.TB_FILES, image_name="logic_tb.vvp")
    args = ["vvp", "-n", str(image)] + [f"+view{k}={v}" for k, v in enumerate(bench.VIEWS)] + ["+max_words=300"]
    with pytest.raises(SpiceError, match="timeout"):
        logicsim.run_tool(args, run_folder, "vvp (logic_tb)", 300)


def test_the_bench_fails_on_a_missing_view(tmp_path, monkeypatch):
    from icdqlink.spice import SpiceError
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


def test_training_finds_the_one_code_window_of_the_ss_wire2_view(run_folder):
    view = CASES / "model_view_train_ss_cwire2.txt"
    dac, off, eye = _view(view)
    found = windows(view)
    # three windows, one delay code wide each, none of them a coarse code
    assert found == [16, 37, 58]
    assert not set(found) & set(coarse_codes())
    codes = logicsim.run(view, run_folder, "train")      # raises on the training's failure flag
    assert codes["delay"] in found, codes
    for s in range(4):
        assert _right(eye, dac, off, codes["delay"], s, codes["ref"][s]), (s, codes)
    runs = scans(run_folder)
    delays = [d for d, _ in runs]
    assert delays[:23] == coarse_codes(), delays
    fine = delays[23:]
    assert fine and fine == fine_codes()[:len(fine)] and fine[-1] in found, delays
    # the coarse pass at the even references, the fine one at every reference
    assert all(refs == list(range(0, 2 * len(refs), 2)) for _, refs in runs[:23])
    assert all(refs == list(range(len(refs))) for _, refs in runs[23:])


def test_training_fails_on_a_view_with_no_window(run_folder):
    from icdqlink.spice import SpiceError
    view = CASES / "model_view_train_ss_cwire2_noeye.txt"
    assert windows(view) == []
    with pytest.raises(SpiceError, match="training failed"):
        logicsim.run(view, run_folder, "train")
    assert [d for d, _ in scans(run_folder)] == coarse_codes() + fine_codes()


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
