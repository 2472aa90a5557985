"""Tests of icdqlink.logicsim: the codes-file parser (good, missing, garbled, repeated, unknown,
out of range), runs of the logic (its Verilator image) on the logic bench's tt view (a ZQ run
against an exact search worked out here on the view, an open reference, refused views), the
Verilator build (its key follows every source, flag and version; one build, made again when a
source changes; a failed build and a missing Verilator fail), and the same calibration in
Verilator and in Icarus (codes and trace)."""
import shutil
from pathlib import Path

import pytest

from icdqlink import logicsim
from icdqlink.spice import SpiceError

CASES = Path(__file__).resolve().parent / "cases"
ZQ_TEXT = "zq_a 13\nzq_b 6\nzq_c 16\nzq_d 17\nzq_fail 0\nzq_trim_a -40\nzq_trim_b 7\nzq_trim_c 43\nzq_trim_d 0\n"
# DQ 0 (the lane's DQ): references 16 15 38 39, trims 8 3 15 0; DQ k's references and trims others
DQ0_REF, DQ0_TRIM = (16, 15, 38, 39), (8, 3, 15, 0)
TRAIN_TEXT = ZQ_TEXT + "".join(f"ref {k} {s} {DQ0_REF[s] if k == 0 else 10 + k + 20 * (s // 2)}\n"
                               f"trim {k} {s} {DQ0_TRIM[s] if k == 0 else (5 * k + s) % 16}\n"
                               for k in range(8) for s in range(4)) + "delay 32\nidle_exit_words 14\n"
SLICER_TEXT = "".join(f"ref {k} {s} {10 + k + 20 * (s // 2)}\ntrim {k} {s} {(3 * k + s) % 16}\n"
                      for k in range(8) for s in range(4)) + "delay 31\nfail 0\n"


def test_parse_zq_good():
    assert logicsim.parse_codes(ZQ_TEXT, "zq") == {"zq_a": 13, "zq_b": 6, "zq_c": 16, "zq_d": 17, "zq_fail": 0,
                                                   "zq_trim_a": -40, "zq_trim_b": 7, "zq_trim_c": 43, "zq_trim_d": 0}


def test_parse_train_good_in_any_order():
    lines = TRAIN_TEXT.splitlines()
    codes = logicsim.parse_codes("\n".join(reversed(lines)) + "\n\n", "train")
    assert codes["ref"] == [16, 15, 38, 39]
    assert codes["trim"] == [8, 3, 15, 0]
    assert (codes["delay"], codes["idle_exit_words"], codes["zq_d"]) == (32, 14, 17)
    # every DQ's, from the same one parser as mode slicer's
    assert codes["dq_ref"][(0, 2)] == 38 and codes["dq_ref"][(7, 3)] == 37 and codes["dq_trim"][(5, 1)] == 10
    assert len(codes["dq_ref"]) == len(codes["dq_trim"]) == 32


@pytest.mark.parametrize("drop", ["zq_a", "zq_fail", "zq_trim_a", "zq_trim_d", "ref 0 2", "trim 0 3", "ref 7 1", "trim 4 0", "delay",
                                  "idle_exit_words"])
def test_parse_missing_record(drop):
    text = "\n".join(l for l in TRAIN_TEXT.splitlines() if not l.startswith(drop + " "))
    with pytest.raises(ValueError, match="missing"):
        logicsim.parse_codes(text, "train")


def test_parse_zq_mode_refuses_train_records():
    with pytest.raises(ValueError, match="unknown"):
        logicsim.parse_codes(TRAIN_TEXT, "zq")


@pytest.mark.parametrize("line", ["zq_a 13\n", "zq_trim_c -2\n", "ref 0 1 20\n", "trim 3 2 1\n", "delay 5\n"])
def test_parse_repeated_record(line):
    with pytest.raises(ValueError, match="repeated"):
        logicsim.parse_codes(TRAIN_TEXT + line, "train")


@pytest.mark.parametrize("bad, good", [("zq_a x3", "zq_a 13"), ("zq_b 6.0", "zq_b 6"), ("zq_c -1", "zq_c 16"),
                                       ("ref 0 0 16 1", "ref 0 0 16"), ("delay", "delay 32"), ("zq_d 32", "zq_d 17"),
                                       ("ref 0 4 16", "ref 0 0 16"), ("ref 0 1 64", "ref 0 1 15"),
                                       ("zq_fail 2", "zq_fail 0"), ("delay 64", "delay 32"),
                                       ("trim 0 0 16", "trim 0 0 8"), ("trim 0 4 1", "trim 0 3 0"),
                                       ("ref 0 16", "ref 0 0 16"), ("trim 8 0 8", "trim 0 0 8"),
                                       ("zq_trim_a -64", "zq_trim_a -40"), ("zq_trim_c 64", "zq_trim_c 43"),
                                       ("zq_trim_b +7", "zq_trim_b 7"), ("zq_trim_b 7.0", "zq_trim_b 7"),
                                       ("zq_trim_d --1", "zq_trim_d 0"), ("zq_trim_d", "zq_trim_d 0")])
def test_parse_garbled_or_out_of_range(bad, good):
    with pytest.raises(ValueError):
        logicsim.parse_codes(TRAIN_TEXT.replace(good, bad), "train")


def test_parse_slicer_codes_every_dq():
    codes = logicsim.parse_codes("\n".join(reversed(SLICER_TEXT.splitlines())), "slicer")
    assert codes["delay"] == 31 and codes["fail"] == 0
    assert codes["ref"][(7, 3)] == 37 and codes["ref"][(0, 0)] == 10 and codes["ref"][(5, 1)] == 15
    assert codes["trim"][(7, 3)] == 8 and codes["trim"][(2, 1)] == 7


@pytest.mark.parametrize("edit", [("trim 7 3 8\n", ""), ("ref 0 0 10\n", ""), ("delay 31\n", ""),
                                  ("trim 7 3 8\n", "trim 7 3 16\n"), ("ref 0 0 10\n", "ref 8 0 10\n"),
                                  ("ref 0 0 10\n", "ref 0 0 x\n"), ("delay 31\n", "delay 31\ndelay 30\n"),
                                  ("trim 7 3 8\n", "trim 7 3 8\ntrim 7 3 8\n"), ("delay 31\n", "delay 31\nzq_a 3\n"),
                                  ("fail 0\n", ""), ("fail 0\n", "fail 2\n"), ("fail 0\n", "fail 0\nfail 1\n")])
def test_parse_slicer_codes_refuses_missing_garbled_repeated(edit):
    with pytest.raises(ValueError):
        logicsim.parse_codes(SLICER_TEXT.replace(*edit), "slicer")


def test_run_slicer_refuses_a_bad_reference_code(tmp_path):
    with pytest.raises(ValueError):
        logicsim.run_slicer(tmp_path / "view.txt", tmp_path, 64, 37)


def test_parse_unknown_record_and_mode():
    with pytest.raises(ValueError, match="unknown"):
        logicsim.parse_codes(TRAIN_TEXT + "ffe 2\n", "train")
    with pytest.raises(ValueError):
        logicsim.parse_codes(ZQ_TEXT, "all")


def _view_records(path):
    recs = {}
    for line in Path(path).read_text().splitlines():
        w = line.split()
        if w and not w[0].startswith("#"):
            recs.setdefault(w[0], []).append(w[1:])
    return recs


def _trim_search(offset, trim):
    """The signed trim code that the sequencer's trim search must end at for `offset` (V) and the
    trim table `trim` ({code: V}, -63..63): the comparator, its inputs shorted, high when
    offset - trim(t) > 0; the side from the decision at t = 0 (high: t > 0), then the magnitude
    by successive approximation, MSB first, keeping a bit while the decision keeps the first
    decision's sign."""
    side = 1 if offset - trim[0] > 0 else -1
    m = 0
    for bit in (32, 16, 8, 4, 2, 1):
        if (offset - trim[side * (m | bit)] > 0) == (side > 0):
            m |= bit
    return side * m


def _sar_zq(path, offsets=None, trimmed=True):
    """The codes that the sequencer must find on the view, worked out here: each step the trim
    search (_trim_search on the view's zq_trim table), then one search, successive
    approximation, MSB first, on the replica table of the training hand-off, the comparator
    high when v(zq) + offset - trim(t) > vref (C and D keep a bit when high, A and B when low).
    offsets: {step: V} in place of the view's; trimmed False: the searches with the trim at 0
    (what the offset alone would give). Returns ({leg: code}, {step: trim code})."""
    recs = _view_records(path)
    vddq = float(recs["vddq"][0][0])
    rref = float(recs["zq_ref_ohm"][0][0])
    if offsets is None:
        offsets = {s: float(v) for s, v in recs["zq_offset"]}
    trims = {}
    for s, t, v in recs["zq_trim"]:
        trims.setdefault(s, {})[int(t)] = float(v)
    vref = {s: float(v) for s, v in recs["zq_vref"]}
    r = {(s, l, int(c)): float(o) for s, l, c, o in recs["zq_r"]}
    legs = {"C": {"c": 3}, "A": {"a": 3, "c": 12}, "D": {"c": 3, "d": 3}, "B": {"a": 1, "b": 1, "c": 3}}
    codes, found_trims = {}, {}
    for step, leg, keep_high in (("C", "c", True), ("A", "a", False), ("D", "d", True), ("B", "b", False)):
        t = _trim_search(offsets[step], trims[step]) if trimmed else 0
        found_trims[step] = t
        residual = offsets[step] - trims[step][t]

        def high(k):
            c = dict(codes, **{leg: k})
            gup = 1 / rref + sum(n / r[(step, l, c[l])] for l, n in legs[step].items() if l in "ab")
            gdn = sum(n / r[(step, l, c[l])] for l, n in legs[step].items() if l in "cd")
            return vddq * gup / (gup + gdn) + residual > vref[step]
        code = 0
        for bit in (16, 8, 4, 2, 1):
            if high(code | bit) == keep_high:
                code |= bit
        assert 0 < code < 31, f"step {step}: the search at an end of the range on the test's view"
        codes[leg] = code
    return codes, found_trims


def test_the_tests_trim_search_on_a_known_table():
    """The reference search here on a linear table of 0.2 mV a code: +1.05 mV ends at +5, -1.05
    at -5 (the residual of the offset's own sign, under one code), exactly 0 at 0 (low: the tn
    side, magnitude 0), an offset on a code's shift one below it, and past the end at 63."""
    table = {t: 0.2e-3 * t for t in range(-63, 64)}
    assert _trim_search(1.05e-3, table) == 5
    assert _trim_search(-1.05e-3, table) == -5
    assert _trim_search(0.0, table) == 0
    assert _trim_search(0.2e-3 * 7, table) == 6
    assert _trim_search(13e-3, table) == 63 and _trim_search(-13e-3, table) == -63


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    if not shutil.which("verilator"):
        pytest.fail("verilator is not on PATH: the logic cannot be run")
    return tmp_path_factory.mktemp("logicsim")


def _zq_offsets_view(tmp_path, offsets, name="offsets.txt"):
    """The tt view with every step's zq_offset set to offsets[step]."""
    text = (CASES / "analog_view_tt.txt").read_text()
    for step, v in offsets.items():
        line = next(l for l in text.splitlines() if l.startswith(f"zq_offset {step} "))
        text = text.replace(line + "\n", f"zq_offset {step} {v:.6g}\n")
    view = tmp_path / name
    view.write_text(text)
    return view


def _found(codes):
    return ({leg: codes[f"zq_{leg}"] for leg in "abcd"},
            {step: codes[f"zq_trim_{step.lower()}"] for step in "CADB"})


def test_zq_run_finds_the_codes_of_the_view(run_folder):
    view = CASES / "analog_view_tt.txt"
    codes = logicsim.run(view, run_folder, "zq")
    expected, trims = _sar_zq(view)
    assert codes["zq_fail"] == 0
    assert _found(codes) == (expected, trims)
    # the codes differ between legs: a swapped leg or step would show here
    assert len(set(expected.values())) >= 3
    # the view's offsets have both signs, and so have the trims (+tp for a positive offset)
    assert trims["C"] > 0 and trims["A"] < 0 and trims["D"] > 0 and trims["B"] < 0
    # the view's comparator offsets are large: searches without the trim would end elsewhere,
    # by more than one LSB; with it, at the offset-free codes
    untrimmed, _ = _sar_zq(view, trimmed=False)
    assert max(abs(untrimmed[k] - expected[k]) for k in "abcd") > 1
    free, _ = _sar_zq(view, offsets={s: 0.0 for s in "CADB"}, trimmed=False)
    assert expected == free


@pytest.mark.parametrize("offsets", [{"C": 6e-3, "A": 6e-3, "D": 6e-3, "B": 6e-3},
                                     {"C": -6e-3, "A": -6e-3, "D": -6e-3, "B": -6e-3},
                                     {"C": 0.0, "A": 0.0, "D": 0.0, "B": 0.0},
                                     {"C": 10.9e-3, "A": -10.9e-3, "D": 0.15e-3, "B": -0.15e-3}])
def test_zq_run_trims_offsets_of_both_signs_and_zero(run_folder, tmp_path, offsets):
    """Known offsets within the trim's reach (tt: 11.09 mV at code 63; the last case near both
    ends of the range and within one trim code of zero): the trims the reference search gives,
    and the codes of an offset-free comparator."""
    view = _zq_offsets_view(tmp_path, offsets)
    codes = logicsim.run(view, run_folder, "zq")
    expected, trims = _sar_zq(view)
    assert codes["zq_fail"] == 0
    assert _found(codes) == (expected, trims)
    free, _ = _sar_zq(view, offsets={s: 0.0 for s in "CADB"}, trimmed=False)
    assert expected == free
    if all(v == 0.0 for v in offsets.values()):
        assert set(trims.values()) == {0}
    for step, v in offsets.items():
        assert trims[step] * v >= 0 and abs(trims[step]) < 63     # on the offset's side (or 0)


@pytest.mark.parametrize("offset", [11.3e-3, -11.3e-3])
def test_zq_run_flags_an_offset_beyond_the_trims_reach(run_folder, tmp_path, offset):
    """11.3 mV is past the tt table's 11.09 mV at code 63: the trim ends at 63 on the offset's
    side, fail is set at the end of the sequence, which still runs every step."""
    view = _zq_offsets_view(tmp_path, {"C": 0.0, "A": 0.0, "D": offset, "B": 0.0})
    codes = logicsim.run(view, run_folder, "zq")
    _, trims = _found(codes)
    assert codes["zq_fail"] == 1
    assert trims["D"] == (63 if offset > 0 else -63)
    assert trims["C"] == trims["A"] == trims["B"] == 0


def test_zq_run_with_the_reference_open_fails(run_folder, tmp_path):
    text = (CASES / "analog_view_tt.txt").read_text().replace("zq_ref_ohm 300", "zq_ref_ohm 0")
    view = tmp_path / "open.txt"
    view.write_text(text)
    codes = logicsim.run(view, run_folder, "zq")
    assert codes["zq_fail"] == 1 and codes["zq_c"] == 0


@pytest.mark.parametrize("edit", [("zq_offset A -0.0076\n", ""),
                                  ("zq_offset A -0.0076\n", "zq_offset A -0.0076\nzq_offset A -0.0076\n"),
                                  ("zq_offset A -0.0076\n", "zq_offset A -0.0076\nzq_gain 2\n"),
                                  ("zq_offset A -0.0076\n", "zq_offset A -7.6m\n"),
                                  ("zq_offset A -0.0076\n", "zq_offset A 0 -0.0076\n"),
                                  ("zq_offset A -0.0076\n", "zq_offset A\n"),
                                  ("zq_offset A -0.0076\n", "zq_offset E -0.0076\n"),
                                  ("zq_trim B 17 ", None),
                                  ("zq_trim B 17 ", "zq_trim B 17 0.001\nzq_trim B 17 "),
                                  ("zq_trim B 17 ", "zq_trim B 64 "),
                                  ("zq_trim B 17 ", "zq_trim B 17x "),
                                  ("zq_trim B 17 ", "zq_trim E 17 "),
                                  ("zq_trim B 0 0\n", "zq_trim B 0 0.0001\n"),
                                  ("zq_trim B 17 ", "zq_trim B 17 1 "),
                                  ("zq_trim B 17 0.00338988\n", "zq_trim B 17 0.001\n")])
def test_a_view_refused_by_the_bench_raises(run_folder, tmp_path, edit):
    """A zq_offset or zq_trim record missing, repeated, garbled, out of range; an unknown record;
    a trim table not zero at code 0 or not rising (B 17 set to 0.001 V, below B 16)."""
    text = (CASES / "analog_view_tt.txt").read_text()
    old, new = edit
    assert text.count(old) == 1
    if new is None:
        lines = [l for l in text.splitlines(keepends=True) if not l.startswith(old)]
        text = "".join(lines)
    else:
        text = text.replace(old, new)
    view = tmp_path / "bad.txt"
    view.write_text(text)
    with pytest.raises(SpiceError):
        logicsim.run(view, run_folder, "zq")


def test_a_missing_view_raises(run_folder, tmp_path):
    with pytest.raises(SpiceError):
        logicsim.run(tmp_path / "none.txt", run_folder, "zq")


@pytest.mark.parametrize("edit", [("eye 40 3 ", None), ("dac 17 ", None), ("settle_word_clocks ", None),
                                  ("eye 40 3 ", "eye 40 3 0.2 0.1 0.1 0.2 0.2 0.3"),
                                  ("dac 17 ", "dac 17 0.07 0.08")])
def test_a_train_view_with_a_bad_train_record_raises(run_folder, tmp_path, edit):
    """A train-mode record dropped (or garbled) must stop a train run; the zq run needs none."""
    start, new = edit
    lines = (CASES / "analog_view_tt.txt").read_text().splitlines()
    hits = [k for k, l in enumerate(lines) if l.startswith(start)]
    assert len(hits) == 1
    if new is None:
        del lines[hits[0]]
    else:
        lines[hits[0]] = new
    view = tmp_path / "bad_train.txt"
    view.write_text("\n".join(lines) + "\n")
    with pytest.raises(SpiceError):
        logicsim.run(view, run_folder, "train")
    if new is None:
        assert logicsim.run(view, run_folder, "zq")["zq_fail"] == 0


# ---------------------------------------------------------------- the Verilator build
def _tiny_root(root, body="initial begin $display(\"tiny = 3\"); $finish; end"):
    """A project root with one RTL file and a two-file bench whose top is tiny_tb."""
    (root / "rtl").mkdir(parents=True, exist_ok=True)
    (root / "tb").mkdir(exist_ok=True)
    (root / "rtl" / "sources.f").write_text("# the tiny logic\nrtl/tiny.sv\n")
    (root / "rtl" / "tiny.sv").write_text("module tiny(input logic a, output logic y); assign y = ~a; endmodule\n")
    (root / "tb" / "env.sv").write_text("module env; logic a = 1'b0; wire y; tiny dut(.a, .y); endmodule\n")
    (root / "tb" / "tiny_tb.sv").write_text(f"module tiny_tb; env e(); {body} endmodule\n")
    return ("tb/env.sv", "tb/tiny_tb.sv")


def test_the_build_key_follows_every_source_flag_and_version(tmp_path):
    tb = _tiny_root(tmp_path)
    key = logicsim.build_key(tmp_path, tb, version="Verilator 5.046")
    assert key == logicsim.build_key(tmp_path, tb, version="Verilator 5.046")
    assert key != logicsim.build_key(tmp_path, tb, version="Verilator 5.047")
    for name in ("rtl/tiny.sv", "tb/env.sv", "tb/tiny_tb.sv"):
        path = tmp_path / name
        text = path.read_text()
        path.write_text(text.replace("module", "module ", 1))
        assert logicsim.build_key(tmp_path, tb, version="Verilator 5.046") != key, name
        path.write_text(text)
    assert logicsim.build_key(tmp_path, tb, version="Verilator 5.046") == key
    (tmp_path / "rtl" / "tiny.sv").unlink()
    with pytest.raises(SpiceError, match="tiny.sv: missing"):
        logicsim.build_key(tmp_path, tb, version="Verilator 5.046")


def test_a_build_is_made_once_and_made_again_for_changed_sources(tmp_path):
    if not shutil.which("verilator"):
        pytest.fail("verilator is not on PATH: the logic cannot be built")
    tb = _tiny_root(tmp_path)
    image = logicsim.built_image(tmp_path, tb)
    assert image.name == "Vtiny_tb" and image.parent.parent == tmp_path / "build" / "logicsim"
    assert sorted(p.name for p in image.parent.iterdir()) == ["Vtiny_tb", "build.log"]
    assert "tiny = 3" in logicsim.run_tool([str(image)], tmp_path, "tiny", 60)
    stamp = image.stat().st_mtime_ns
    assert logicsim.built_image(tmp_path, tb) == image and image.stat().st_mtime_ns == stamp
    linked = logicsim.compile_tb(tmp_path / "run", tmp_path, tb, "Vtiny_tb")
    assert linked == tmp_path / "run" / "Vtiny_tb" and linked.stat().st_ino == image.stat().st_ino
    _tiny_root(tmp_path, "initial begin $display(\"tiny = 4\"); $finish; end")
    again = logicsim.built_image(tmp_path, tb)
    assert again != image and "tiny = 4" in logicsim.run_tool([str(again)], tmp_path, "tiny", 60)
    # the run folder's image of the old sources is replaced by the new build, not reused
    relinked = logicsim.compile_tb(tmp_path / "run", tmp_path, tb, "Vtiny_tb")
    assert relinked.stat().st_ino == again.stat().st_ino
    assert "tiny = 4" in logicsim.run_tool([str(relinked)], tmp_path, "tiny", 60)


def test_a_build_that_cannot_run_fails(tmp_path, monkeypatch):
    tb = _tiny_root(tmp_path, "initial begin nokit_no_such_task(); end")
    if shutil.which("verilator"):
        with pytest.raises(SpiceError, match="verilator"):
            logicsim.built_image(tmp_path, tb)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="verilator is not on PATH"):
        logicsim.built_image(tmp_path, _tiny_root(tmp_path))


def test_verilator_and_icarus_calibrate_the_same(tmp_path):
    """The slicer calibration on the trim case (the channel's decisions at every trim and
    reference code, drawn from the pseudo-random stream) gives the same codes and the same
    trace of every measurement in Verilator (logicsim.run) and in Icarus: no result of the
    bench rests on how a simulator orders the events of a time step."""
    if not shutil.which("verilator") or not shutil.which("vvp"):
        pytest.fail("verilator or vvp is not on PATH: the comparison cannot be run")
    view = CASES / "analog_view_trim.txt"
    got = logicsim.run_slicer(view, tmp_path / "v", 14, 40)
    image = logicsim.compile_icarus(tmp_path / "i")
    args = ["vvp", "-n", str(image), f"+view={view}", "+mode=slicer", f"+codes={tmp_path / 'i' / 'codes.txt'}",
            f"+trace={tmp_path / 'i' / 'trace.txt'}", "+ref_low=14", "+ref_high=40"]
    logicsim.run_tool(args, tmp_path / "i", "vvp", 300)
    assert logicsim.parse_codes((tmp_path / "i" / "codes.txt").read_text(), "slicer") == got
    assert (tmp_path / "v" / "trace_slicer.txt").read_text() == (tmp_path / "i" / "trace.txt").read_text()
    assert len((tmp_path / "i" / "trace.txt").read_text().splitlines()) > 20
