"""Tests of the driver bench's ZQ codes: the check of the logic's codes record
(icdqlink.drvmeas.zq_codes) and the bench's glue from the model's zq view through the logic's
codes file (benches/driver.py model_codes), with the ngspice and logic runs stood in for; the bench's jobs with and without its power
transient."""
import importlib.util
from pathlib import Path

import pytest

from icdqlink import drvmeas, logicsim
from model import zq
from model.view import CODES, LEGS_OF_STEP, STEPS

ROOT = Path(__file__).resolve().parent.parent
GOOD = {"zq_a": 13, "zq_b": 12, "zq_c": 12, "zq_d": 11, "zq_fail": 0}


def load_bench():
    spec = importlib.util.spec_from_file_location("driver_bench", ROOT / "benches" / "driver.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_good_record_gives_the_four_codes_unchanged():
    assert drvmeas.zq_codes(dict(GOOD)) == {"zq_a": 13, "zq_b": 12, "zq_c": 12, "zq_d": 11}
    # each code lands on its own leg (a swap of two legs would be caught)
    got = drvmeas.zq_codes({"zq_a": 1, "zq_b": 2, "zq_c": 3, "zq_d": 30, "zq_fail": 0})
    assert [got[k] for k in ("zq_a", "zq_b", "zq_c", "zq_d")] == [1, 2, 3, 30]


def test_failure_flag_stops():
    with pytest.raises(ValueError, match="failure flag"):
        drvmeas.zq_codes({**GOOD, "zq_fail": 1})


@pytest.mark.parametrize("leg", ["zq_a", "zq_b", "zq_c", "zq_d"])
@pytest.mark.parametrize("end", [0, 31])
def test_code_at_an_end_of_its_range_stops(leg, end):
    with pytest.raises(ValueError, match="end of the code range"):
        drvmeas.zq_codes({**GOOD, leg: end})


@pytest.mark.parametrize("key", ["zq_a", "zq_b", "zq_c", "zq_d", "zq_fail"])
def test_missing_record_stops(key):
    found = dict(GOOD)
    del found[key]
    with pytest.raises(ValueError, match="misses"):
        drvmeas.zq_codes(found)


@pytest.mark.parametrize("key, value", [("zq_b", "12"), ("zq_b", 12.0), ("zq_b", None), ("zq_b", True), ("zq_b", 32),
                                        ("zq_b", -1), ("zq_fail", "0"), ("zq_fail", 0.0), ("zq_fail", None),
                                        ("zq_fail", False), ("zq_fail", 2), ("zq_fail", -1)])
def test_garbled_or_out_of_range_value_stops(key, value):
    with pytest.raises(ValueError):
        drvmeas.zq_codes({**GOOD, key: value})


def test_a_record_that_is_not_a_mapping_stops():
    for record in (None, [13, 12, 12, 11, 0], "zq_a 13"):
        with pytest.raises(ValueError):
            drvmeas.zq_codes(record)


def fake_zq_records():
    vref = {"C": 0.123, "A": 0.115, "D": 0.071, "B": 0.231}
    r = {(s, leg, c): 2000.0 / (c + 2) for s in STEPS for leg in LEGS_OF_STEP[s] for c in range(CODES)}
    return {"zq_vref": vref, "zq_r": r, "zq_offset": 1e-3, "zq_offset_steps": {s: 1e-3 for s in STEPS}}


def bench_with_codes_file(monkeypatch, tmp_path, text):
    """The bench's model_codes with the model's ngspice runs and the Icarus run stood in for: the
    logic's run writes `text` as its codes file. Returns (the call's result or the exception,
    the view file it wrote)."""
    bench = load_bench()
    records = fake_zq_records()
    monkeypatch.setattr(zq, "references", lambda ctx: records["zq_vref"])
    monkeypatch.setattr(zq, "comparator_offset", lambda ctx, vref: records["zq_offset_steps"])
    monkeypatch.setattr(zq, "leg_resistances", lambda ctx, vref: records["zq_r"])
    def fake_compile(folder):
        Path(folder).mkdir(parents=True, exist_ok=True)
        return Path(folder) / "image.vvp"

    monkeypatch.setattr(logicsim, "compile_tb", fake_compile)

    def fake_tool(args, cwd, what, timeout):
        codes = next(a for a in args if a.startswith("+codes=")).split("=", 1)[1]
        if text is not None:
            Path(codes).write_text(text)
        return "logic ran\n"

    monkeypatch.setattr(logicsim, "run_tool", fake_tool)
    header, netlist = tmp_path / "header.sp", tmp_path / "cells.sp"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    work = tmp_path / "run"
    try:
        result = bench.model_codes(work, header, netlist, "tt", 0.7, 0.5)
    except (ValueError, logicsim.SpiceError) as error:
        result = error
    return result, work / "zq" / "view_zq.txt"


def test_bench_takes_the_codes_of_the_logics_record(monkeypatch, tmp_path):
    result, view_file = bench_with_codes_file(monkeypatch, tmp_path, "zq_a 14\nzq_b 9\nzq_c 12\nzq_d 7\nzq_fail 0\n")
    codes, cpu = result
    assert codes == {"zq_a": 14, "zq_b": 9, "zq_c": 12, "zq_d": 7}
    assert cpu == {}
    # the view that the logic ran on holds the model's records
    text = view_file.read_text()
    assert "zq_ref_ohm 300" in text and "zq_vref B 0.231" in text and "zq_offset 0.001" in text


@pytest.mark.parametrize("text", [
    None,                                                       # no codes file at all
    "",                                                         # an empty one
    "zq_a 14\nzq_b 9\nzq_c 12\nzq_fail 0\n",                    # zq_d missing
    "zq_a 14\nzq_b 9\nzq_c 12\nzq_d 7\n",                       # the flag missing
    "zq_a 14\nzq_b nine\nzq_c 12\nzq_d 7\nzq_fail 0\n",         # garbled value
    "zq_a 14\nzq_b 9\nzq_c 12\nzq_d 7 8\nzq_fail 0\n",          # garbled line
    "zq_a 14\nzq_b 9\nzq_c 12\nzq_d 40\nzq_fail 0\n",           # out of range
    "zq_a 14\nzq_a 15\nzq_b 9\nzq_c 12\nzq_d 7\nzq_fail 0\n",   # repeated
    "zq_a 14\nzq_b 9\nzq_c 12\nzq_d 7\nzq_fail 1\n",            # the failure flag
    "zq_a 14\nzq_b 9\nzq_c 31\nzq_d 7\nzq_fail 0\n",            # a code at the top of its range
    "zq_a 14\nzq_b 0\nzq_c 12\nzq_d 7\nzq_fail 0\n",            # a code at the bottom
])
def test_bench_stops_on_a_missing_garbled_or_failed_record(monkeypatch, tmp_path, text):
    result, _ = bench_with_codes_file(monkeypatch, tmp_path, text)
    assert isinstance(result, (ValueError, logicsim.SpiceError)), result
    assert str(result)


def test_static_deck_reads_both_frequencies_and_the_levels_from_one_ac_run():
    bench = load_bench()
    deck = bench.static_deck("header.sp", "cells.sp", {"zq_a": 13, "zq_b": 12, "zq_c": 12, "zq_d": 11})
    lines = deck.splitlines()
    analyses = [line for line in lines if line.split()[:1] in (["ac"], ["op"], [".ac"], [".op"])]
    assert analyses == ["ac dec 1 1e+06 1e+09"]
    assert "let f_0 = real(frequency[0])" in deck and "let f_1 = real(frequency[3])" in deck
    assert "let re3_1 = real(v(pad3)[3])" in deck and "let im0_0 = imag(v(pad0)[0])" in deck
    # the levels from the .ac's own operating point, kept and read after the .ac's figures
    keep, ac, op1 = lines.index("set keepopinfo"), lines.index(analyses[0]), lines.index("setplot op1")
    level = lines.index('echo "MEAS v0 $&v(pad0)"')
    assert keep < ac < op1 < level and lines.index('echo "MEAS im3_1 $&im3_1"') < op1


def test_ac_points_off_their_frequency_or_missing_stop():
    bench = load_bench()
    bench.check_ac_points({"f_0": 1e6, "f_1": 1e9 * (1 + 1e-12)})
    for m in ({"f_0": 1e6, "f_1": 1e8}, {"f_0": 1e7, "f_1": 1e9}, {"f_0": 1e9, "f_1": 1e6}, {"f_0": 1e6}, {}):
        with pytest.raises(logicsim.SpiceError):
            bench.check_ac_points(m)


def test_the_sign_off_runs_no_power_transient_and_a_design_run_asks_for_it(tmp_path):
    bench = load_bench()
    names = [job.name for job in bench.bench_jobs(tmp_path, "h.spice", "n.spice", 0.7, 0.5)]
    assert "driver_static" in names and "driver_power" not in names
    assert names[:len(bench.zq_jobs(tmp_path))] == [job.name for job in bench.zq_jobs(tmp_path)]
    with_power = [job.name for job in bench.bench_jobs(tmp_path, "h.spice", "n.spice", 0.7, 0.5, power=True)]
    assert sorted(with_power) == sorted(names + ["driver_power"])
    with pytest.raises(SystemExit):
        bench.main(["--nokit-option"])
