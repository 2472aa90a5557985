"""Tests of the driver bench's ZQ codes: the check of the logic's codes record for one seed
(icdqlink.drvmeas.zq_record: a failure flag and codes at the ends of the range are returned, a
missing or garbled record fails) and the bench's glue from a seed's records through its zq view
and the logic's codes file (benches/driver.py Bench.logic: the codes and each step's trim code),
with the logic's run stood in for."""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from icdqlink import drvmeas, logicsim
from test_driver_bench import load_bench
from model.view import CODES, LEGS_OF_STEP, STEPS

GOOD = {"zq_a": 13, "zq_b": 12, "zq_c": 12, "zq_d": 11, "zq_fail": 0}


def test_good_record_gives_the_four_codes_unchanged_and_no_failure():
    assert drvmeas.zq_record(dict(GOOD)) == ({"zq_a": 13, "zq_b": 12, "zq_c": 12, "zq_d": 11}, 0)
    # each code lands on its own leg (a swap of two legs would be caught)
    got, _ = drvmeas.zq_record({"zq_a": 1, "zq_b": 2, "zq_c": 3, "zq_d": 30, "zq_fail": 0})
    assert [got[k] for k in ("zq_a", "zq_b", "zq_c", "zq_d")] == [1, 2, 3, 30]


def test_a_failed_seed_is_returned_with_its_codes_not_dropped():
    assert drvmeas.zq_record({**GOOD, "zq_c": 0, "zq_fail": 1}) == ({"zq_a": 13, "zq_b": 12, "zq_c": 0, "zq_d": 11}, 1)
    assert drvmeas.zq_record({**GOOD, "zq_d": 31, "zq_fail": 1})[0]["zq_d"] == 31


@pytest.mark.parametrize("key", ["zq_a", "zq_b", "zq_c", "zq_d", "zq_fail"])
def test_missing_record_stops(key):
    found = dict(GOOD)
    del found[key]
    with pytest.raises(ValueError, match="misses"):
        drvmeas.zq_record(found)


@pytest.mark.parametrize("key, value", [("zq_b", "12"), ("zq_b", 12.0), ("zq_b", None), ("zq_b", True), ("zq_b", 32),
                                        ("zq_b", -1), ("zq_fail", "0"), ("zq_fail", 0.0), ("zq_fail", None),
                                        ("zq_fail", False), ("zq_fail", 2), ("zq_fail", -1)])
def test_garbled_or_out_of_range_value_stops(key, value):
    with pytest.raises(ValueError):
        drvmeas.zq_record({**GOOD, key: value})


def test_a_record_that_is_not_a_mapping_stops():
    for record in (None, [13, 12, 12, 11, 0], "zq_a 13"):
        with pytest.raises(ValueError):
            drvmeas.zq_record(record)


class FakeBench:
    """What Bench.logic reads of its bench: the corner, supplies, seeds and folder."""

    def __init__(self, bench, folder, seeds):
        self.folder, self.corner, self.vdd, self.vddq = Path(folder), "tt", 0.7, 0.5
        self.seeds = type("S", (), {"seeds": list(seeds)})()
        self.logic = bench.Bench.logic.__get__(self)


TABLE = {(s, t): 1.7e-4 * t for s in STEPS for t in range(-63, 64)}
TRIMS = "zq_trim_a -3\nzq_trim_b 5\nzq_trim_c 6\nzq_trim_d -63\n"


def seed_records(seed):
    vref = {"C": 0.123, "A": 0.115, "D": 0.071, "B": 0.231}
    r = {(s, leg, c): (2000.0 + seed) / (c + 2) for s in STEPS for leg in LEGS_OF_STEP[s] for c in range(CODES)}
    off = {s: 1e-3 * seed * (1 if s in "CA" else -1) for s in STEPS}
    return vref, r, off


def run_logic(monkeypatch, tmp_path, texts):
    """Bench.logic on seeds 1 and 2 with the logic's run stood in for: seed k's run writes
    texts[k] as its codes file. Returns (the result or the exception, {seed: its view's text})."""
    bench = load_bench()
    monkeypatch.setattr(logicsim, "compile_tb", lambda folder: Path(folder).mkdir(parents=True, exist_ok=True) or
                        Path(folder) / "image")

    def fake_tool(args, cwd, what, timeout):
        view = next(a for a in args if a.startswith("+view=")).split("=", 1)[1]
        codes = next(a for a in args if a.startswith("+codes=")).split("=", 1)[1]
        seed = int(Path(view).parent.name[len("zq_s"):])
        if texts[seed] is not None:
            Path(codes).write_text(texts[seed])
        return "logic ran\n"

    monkeypatch.setattr(logicsim, "run_tool", fake_tool)
    fake = FakeBench(bench, tmp_path, (1, 2))
    vref, legs, offsets = {}, {}, {}
    for s in (1, 2):
        vref[s], legs[s], offsets[s] = seed_records(s)
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            result = fake.logic(vref, legs, offsets, {1: TABLE, 2: TABLE}, pool)
    except (ValueError, logicsim.SpiceError) as error:
        result = error
    views = {s: (tmp_path / f"zq_s{s}" / "view_zq.txt").read_text() for s in (1, 2)
             if (tmp_path / f"zq_s{s}" / "view_zq.txt").is_file()}
    return result, views


def test_each_seed_runs_the_logic_on_its_own_view(monkeypatch, tmp_path):
    result, views = run_logic(monkeypatch, tmp_path, {1: "zq_a 14\nzq_b 9\nzq_c 12\nzq_d 7\nzq_fail 0\n" + TRIMS,
                                                     2: "zq_a 15\nzq_b 31\nzq_c 12\nzq_d 8\nzq_fail 1\n" + TRIMS})
    codes, trims = result
    assert codes == {1: ({"zq_a": 14, "zq_b": 9, "zq_c": 12, "zq_d": 7}, 0),
                     2: ({"zq_a": 15, "zq_b": 31, "zq_c": 12, "zq_d": 8}, 1)}
    assert trims[2] == {"A": -3, "B": 5, "C": 6, "D": -63}
    # each view holds its own seed's records: the offsets, the nominal table, the legs
    assert "zq_offset C 0.001\n" in views[1] and "zq_offset D -0.001\n" in views[1]
    assert "zq_offset A 0.002\n" in views[2] and "zq_offset B -0.002\n" in views[2]
    assert "zq_trim D -10 -0.0017\n" in views[1] and "zq_trim D -10 -0.0017\n" in views[2]
    assert "zq_r C c 0 1000.5\n" in views[1] and "zq_r C c 0 1001\n" in views[2]
    assert "zq_ref_ohm 300" in views[1] and "zq_vref B 0.231" in views[2]


@pytest.mark.parametrize("text", [
    None,                                                       # no codes file at all
    "",                                                         # an empty one
    "zq_a 14\nzq_b 9\nzq_c 12\nzq_fail 0\n",                    # zq_d missing
    "zq_a 14\nzq_b 9\nzq_c 12\nzq_d 7\n",                       # the flag missing
    "zq_a 14\nzq_b nine\nzq_c 12\nzq_d 7\nzq_fail 0\n",         # garbled value
    "zq_a 14\nzq_b 9\nzq_c 12\nzq_d 7 8\nzq_fail 0\n",          # garbled line
    "zq_a 14\nzq_b 9\nzq_c 12\nzq_d 40\nzq_fail 0\n",           # out of range
    "zq_a 14\nzq_a 15\nzq_b 9\nzq_c 12\nzq_d 7\nzq_fail 0\n",   # repeated
    "zq_a 14\nzq_b 9\nzq_c 12\nzq_d 7\nzq_fail 0\nzq_trim_a -3\nzq_trim_b 5\nzq_trim_c 6\n",   # a trim missing
    "zq_a 14\nzq_b 9\nzq_c 12\nzq_d 7\nzq_fail 0\n" + TRIMS.replace("-63", "-64"),            # a trim out of range
    "zq_a 14\nzq_b 9\nzq_c 12\nzq_d 7\nzq_fail 0\n" + TRIMS.replace("-3", "-3.0"),            # a trim not an integer
])
def test_bench_stops_on_a_missing_or_garbled_record(monkeypatch, tmp_path, text):
    if text and "zq_trim" not in text:
        text += TRIMS                       # the codes' own faults, with every trim record present
    result, _ = run_logic(monkeypatch, tmp_path, {1: "zq_a 14\nzq_b 9\nzq_c 12\nzq_d 7\nzq_fail 0\n" + TRIMS, 2: text})
    assert isinstance(result, (ValueError, logicsim.SpiceError)), result
    assert str(result)
