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
ZQ_TEXT = "zq_a 13\nzq_b 6\nzq_c 16\nzq_d 17\nzq_fail 0\n"
# DQ 0 (the lane's DQ): references 16 15 38 39, trims 8 3 15 0; DQ k's references and trims others
DQ0_REF, DQ0_TRIM = (16, 15, 38, 39), (8, 3, 15, 0)
TRAIN_TEXT = ZQ_TEXT + "".join(f"ref {k} {s} {DQ0_REF[s] if k == 0 else 10 + k + 20 * (s // 2)}\n"
                               f"trim {k} {s} {DQ0_TRIM[s] if k == 0 else (5 * k + s) % 16}\n"
                               for k in range(8) for s in range(4)) + "delay 32\nidle_exit_words 14\n"
SLICER_TEXT = "".join(f"ref {k} {s} {10 + k + 20 * (s // 2)}\ntrim {k} {s} {(3 * k + s) % 16}\n"
                      for k in range(8) for s in range(4)) + "delay 31\nfail 0\n"


def test_parse_zq_good():
    assert logicsim.parse_codes(ZQ_TEXT, "zq") == {"zq_a": 13, "zq_b": 6, "zq_c": 16, "zq_d": 17, "zq_fail": 0}


def test_parse_train_good_in_any_order():
    lines = TRAIN_TEXT.splitlines()
    codes = logicsim.parse_codes("\n".join(reversed(lines)) + "\n\n", "train")
    assert codes["ref"] == [16, 15, 38, 39]
    assert codes["trim"] == [8, 3, 15, 0]
    assert (codes["delay"], codes["idle_exit_words"], codes["zq_d"]) == (32, 14, 17)
    # every DQ's, from the same one parser as mode slicer's
    assert codes["dq_ref"][(0, 2)] == 38 and codes["dq_ref"][(7, 3)] == 37 and codes["dq_trim"][(5, 1)] == 10
    assert len(codes["dq_ref"]) == len(codes["dq_trim"]) == 32


@pytest.mark.parametrize("drop", ["zq_a", "zq_fail", "ref 0 2", "trim 0 3", "ref 7 1", "trim 4 0", "delay",
                                  "idle_exit_words"])
def test_parse_missing_record(drop):
    text = "\n".join(l for l in TRAIN_TEXT.splitlines() if not l.startswith(drop + " "))
    with pytest.raises(ValueError, match="missing"):
        logicsim.parse_codes(text, "train")


def test_parse_zq_mode_refuses_train_records():
    with pytest.raises(ValueError, match="unknown"):
        logicsim.parse_codes(TRAIN_TEXT, "zq")


@pytest.mark.parametrize("line", ["zq_a 13\n", "ref 0 1 20\n", "trim 3 2 1\n", "delay 5\n"])
def test_parse_repeated_record(line):
    with pytest.raises(ValueError, match="repeated"):
        logicsim.parse_codes(TRAIN_TEXT + line, "train")


@pytest.mark.parametrize("bad, good", [("zq_a x3", "zq_a 13"), ("zq_b 6.0", "zq_b 6"), ("zq_c -1", "zq_c 16"),
                                       ("ref 0 0 16 1", "ref 0 0 16"), ("delay", "delay 32"), ("zq_d 32", "zq_d 17"),
                                       ("ref 0 4 16", "ref 0 0 16"), ("ref 0 1 64", "ref 0 1 15"),
                                       ("zq_fail 2", "zq_fail 0"), ("delay 64", "delay 32"),
                                       ("trim 0 0 16", "trim 0 0 8"), ("trim 0 4 1", "trim 0 3 0"),
                                       ("ref 0 16", "ref 0 0 16"), ("trim 8 0 8", "trim 0 0 8")])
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


def _sar_zq(path, straight_only=False):
    """The codes that the sequencer must find on the view, worked out here: each step two
    searches, successive approximation, MSB first, on the replica table of the training hand-off,
    the comparator high when v(zq) + offset > vref with the step's offset straight and then
    swapped (C and D keep a bit when high, A and B when low), and the step's code their mean
    rounded down."""
    recs = _view_records(path)
    vddq = float(recs["vddq"][0][0])
    rref = float(recs["zq_ref_ohm"][0][0])
    offsets = {(s, int(w)): float(v) for s, w, v in recs["zq_offset"]}
    vref = {s: float(v) for s, v in recs["zq_vref"]}
    r = {(s, l, int(c)): float(o) for s, l, c, o in recs["zq_r"]}
    legs = {"C": {"c": 3}, "A": {"a": 3, "c": 12}, "D": {"c": 3, "d": 3}, "B": {"a": 1, "b": 1, "c": 3}}
    codes = {}
    for step, leg, keep_high in (("C", "c", True), ("A", "a", False), ("D", "d", True), ("B", "b", False)):
        def high(k, offset):
            c = dict(codes, **{leg: k})
            gup = 1 / rref + sum(n / r[(step, l, c[l])] for l, n in legs[step].items() if l in "ab")
            gdn = sum(n / r[(step, l, c[l])] for l, n in legs[step].items() if l in "cd")
            return vddq * gup / (gup + gdn) + offset > vref[step]
        found = []
        for swap in (0, 1):
            code = 0
            for bit in (16, 8, 4, 2, 1):
                if high(code | bit, offsets[(step, swap)]) == keep_high:
                    code |= bit
            found.append(code)
        assert all(0 < c < 31 for c in found), f"step {step}: a search at an end of the range on the test's view"
        codes[leg] = found[0] if straight_only else (found[0] + found[1]) // 2
    return codes


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    if not shutil.which("verilator"):
        pytest.fail("verilator is not on PATH: the logic cannot be run")
    return tmp_path_factory.mktemp("logicsim")


def test_zq_run_finds_the_codes_of_the_view(run_folder):
    view = CASES / "analog_view_tt.txt"
    codes = logicsim.run(view, run_folder, "zq")
    expected = _sar_zq(view)
    assert codes["zq_fail"] == 0
    assert {leg: codes[f"zq_{leg}"] for leg in "abcd"} == expected
    # the codes differ between legs: a swapped leg or step would show here
    assert len(set(expected.values())) >= 3
    # the view's comparator offsets are large: straight searches alone (no offset cancellation)
    # would end elsewhere, by more than one LSB
    straight = _sar_zq(view, straight_only=True)
    assert max(abs(straight[k] - expected[k]) for k in "abcd") > 1


def test_zq_run_with_the_reference_open_fails(run_folder, tmp_path):
    text = (CASES / "analog_view_tt.txt").read_text().replace("zq_ref_ohm 300", "zq_ref_ohm 0")
    view = tmp_path / "open.txt"
    view.write_text(text)
    codes = logicsim.run(view, run_folder, "zq")
    assert codes["zq_fail"] == 1 and codes["zq_c"] == 0


@pytest.mark.parametrize("edit", [("zq_offset C 1 -0.0075\n", ""),
                                  ("zq_offset C 1 -0.0075\n", "zq_offset C 1 -0.0075\nzq_offset C 1 -0.0075\n"),
                                  ("zq_offset C 1 -0.0075\n", "zq_offset C 1 -0.0075\nzq_gain 2\n"),
                                  ("zq_offset C 1 -0.0075\n", "zq_offset C 1 -7.5m\n"),
                                  ("zq_offset C 1 -0.0075\n", "zq_offset C 2 -0.0075\n"),
                                  ("zq_offset C 1 -0.0075\n", "zq_offset C -0.0075\n"),
                                  ("zq_offset C 1 -0.0075\n", "zq_offset E 1 -0.0075\n")])
def test_a_view_refused_by_the_bench_raises(run_folder, tmp_path, edit):
    text = (CASES / "analog_view_tt.txt").read_text()
    assert edit[0] in text
    view = tmp_path / "bad.txt"
    view.write_text(text.replace(edit[0], edit[1]))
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
