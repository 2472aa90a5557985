"""Tests of the analog view's writer and reader (model/view.py) against the records of the
training hand-off (docs/training.md, "The analog view"): every record the document lists, the
fields it gives them, and refusals of a missing, repeated or unknown record."""
import re
from pathlib import Path

import pytest

from icdqlink.spice import SpiceError
from model import view

ROOT = Path(__file__).resolve().parent.parent


def zq_data():
    return {"corner": "tt", "vddq": 0.5, "zq_ref_ohm": 300.0,
            "zq_vref": {"C": 0.1228, "A": 0.1149, "D": 0.0707, "B": 0.2312},
            "zq_offset": {s: 1.5e-3 + 1e-4 * k for k, s in enumerate(view.STEPS)},
            "zq_trim": {(s, t): (1.7e-4 + 1e-6 * k) * t for k, s in enumerate(view.STEPS) for t in range(-63, 64)},
            "zq_r": {(s, leg, c): 2000.0 / (1 + c) for s in view.STEPS for leg in view.LEGS_OF_STEP[s] for c in range(32)}}


def train_data():
    d = zq_data()
    d.update(dac=[k * 0.5 / 128 for k in range(64)], slicer_offset=[1e-3, -1e-3, 2e-3, 0.0],
             slicer_trim={(s, c): 2e-3 * (c - 8) for s in range(4) for c in range(view.TRIM_CODES)},
             eye={(c, s): (0.0, 0.01, 0.1, 0.12, 0.2, 0.21) for c in range(64) for s in range(4)},
             ffe=3, settle_word_clocks=2)
    return d


def documented_records():
    """The records and their fields as the hand-off document's table lists them."""
    text = (ROOT / "docs" / "training.md").read_text()
    table = text[text.index("| record | fields | meaning |"):text.index("The `zq`-mode view needs")]
    return {m.group(1): m.group(2).split() for m in re.finditer(r"^\| `(\w+)` \| ([^|]*) \|", table, re.M)}


def test_the_writer_writes_every_documented_record_with_its_fields(tmp_path):
    docs = documented_records()
    assert set(docs) == set(view.TRAIN_KEYS)
    path = view.write(tmp_path / "v.txt", train_data(), "train")
    lines = [l.split() for l in path.read_text().splitlines() if l and not l.startswith("#")]
    for key, fields in docs.items():
        mine = [l for l in lines if l[0] == key]
        assert mine, key
        assert all(len(l) - 1 == len(fields) for l in mine), (key, fields, mine[0])
    counts = {k: sum(1 for l in lines if l[0] == k) for k in docs}
    assert counts["zq_r"] == 32 * 8 and counts["eye"] == 64 * 4 and counts["dac"] == 64
    assert counts["zq_vref"] == 4 and counts["slicer_offset"] == 4 and counts["zq_offset"] == 4
    assert counts["zq_trim"] == 4 * 127


def test_the_zq_view_holds_only_its_records(tmp_path):
    path = view.write(tmp_path / "z.txt", zq_data(), "zq")
    keys = {l.split()[0] for l in path.read_text().splitlines() if l and not l.startswith("#")}
    assert keys == set(view.ZQ_KEYS)
    back = view.read(path, "zq")
    assert back["zq_r"][("B", "b", 7)] == pytest.approx(250.0)
    assert back["zq_vref"]["D"] == pytest.approx(0.0707)
    # each step's offset and each trim code land where they belong (a swap of steps or of a code's sign shows)
    assert back["zq_offset"]["C"] == pytest.approx(1.5e-3) and back["zq_offset"]["B"] == pytest.approx(1.8e-3)
    assert len(back["zq_offset"]) == 4 and len(back["zq_trim"]) == 4 * 127
    assert back["zq_trim"][("A", 5)] == pytest.approx(5 * 1.71e-4) and back["zq_trim"][("A", -5)] == pytest.approx(-5 * 1.71e-4)
    assert back["zq_trim"][("B", 63)] == pytest.approx(63 * 1.73e-4) and back["zq_trim"][("C", 0)] == 0.0
    with pytest.raises(SpiceError):
        view.read(path, "train")                      # the train records are missing


def test_round_trip_of_a_train_view(tmp_path):
    d = train_data()
    back = view.read(view.write(tmp_path / "t.txt", d, "train"), "train")
    assert back["dac"][63] == pytest.approx(63 * 0.5 / 128)
    assert back["eye"][(10, 3)] == pytest.approx(d["eye"][(10, 3)])
    assert back["ffe"] == 3 and back["settle_word_clocks"] == 2


@pytest.mark.parametrize("change", ["missing", "repeated", "unknown", "garbled", "short", "offset_state",
                                    "offset_missing", "offset_old", "trim_missing", "trim_repeated", "trim_code",
                                    "trim_range", "trim_zero", "trim_value", "trim_step"])
def test_the_reader_refuses_a_broken_view(tmp_path, change):
    path = view.write(tmp_path / "t.txt", train_data(), "train")
    lines = path.read_text().splitlines()
    if change == "missing":
        lines = [l for l in lines if not l.startswith("eye 5 2 ")]
    elif change == "repeated":
        lines.append(next(l for l in lines if l.startswith("dac 7 ")))
    elif change == "unknown":
        lines.append("gain 3")
    elif change == "garbled":
        lines = [l.replace("slicer_offset 1 ", "slicer_offset 1 x") if l.startswith("slicer_offset 1 ") else l for l in lines]
    elif change == "short":
        lines = [("eye 0 0 0.0 0.01 0.1" if l.startswith("eye 0 0 ") else l) for l in lines]
    elif change == "offset_state":          # the swap states of the view's earlier format
        lines = [l.replace("zq_offset A ", "zq_offset A 0 ") for l in lines]
    elif change == "offset_missing":
        lines = [l for l in lines if not l.startswith("zq_offset D ")]
    elif change == "offset_old":            # the one offset of the view's first format
        lines = [l for l in lines if not l.startswith("zq_offset ")] + ["zq_offset 0.0015"]
    elif change == "trim_missing":
        lines = [l for l in lines if not l.startswith("zq_trim B -17 ")]
    elif change == "trim_repeated":
        lines.append(next(l for l in lines if l.startswith("zq_trim C 4 ")))
    elif change == "trim_code":
        lines = [l.replace("zq_trim A 3 ", "zq_trim A 3.0 ") for l in lines]
    elif change == "trim_range":
        lines.append("zq_trim A 64 0.011")
    elif change == "trim_zero":
        lines = [("zq_trim D 0 1e-06" if l.startswith("zq_trim D 0 ") else l) for l in lines]
    elif change == "trim_value":
        lines = [(l.split()[0] + " C -2 -0.3m" if l.startswith("zq_trim C -2 ") else l) for l in lines]
    else:                                   # a step that is none of C A D B
        lines = [l.replace("zq_trim D 9 ", "zq_trim E 9 ") for l in lines]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SpiceError):
        view.read(path, "train")


def test_the_writer_refuses_incomplete_or_bad_data(tmp_path):
    d = train_data()
    del d["eye"][(4, 1)]
    with pytest.raises((SpiceError, KeyError)):
        view.write(tmp_path / "a.txt", d, "train")
    d = train_data()
    d["ffe"] = 9
    with pytest.raises(SpiceError):
        view.write(tmp_path / "b.txt", d, "train")
    d = zq_data()
    d["zq_offset"]["D"] = float("nan")
    with pytest.raises(SpiceError):
        view.write(tmp_path / "c.txt", d, "zq")
    for edit in ("missing", "zero", "falls", "nan"):
        d = zq_data()
        if edit == "missing":
            del d["zq_trim"][("A", -63)]
        elif edit == "zero":
            d["zq_trim"][("A", 0)] = 1e-6
        elif edit == "falls":                 # a table that does not increase with the code
            d["zq_trim"][("B", 10)], d["zq_trim"][("B", 11)] = d["zq_trim"][("B", 11)], d["zq_trim"][("B", 10)]
        else:
            d["zq_trim"][("C", 7)] = float("nan")
        with pytest.raises(SpiceError):
            view.write(tmp_path / f"t_{edit}.txt", d, "zq")
    d = zq_data()
    del d["zq_vref"]
    with pytest.raises(SpiceError):
        view.write(tmp_path / "d.txt", d, "zq")
    with pytest.raises(SpiceError):
        view.read(tmp_path / "none.txt", "zq")


@pytest.mark.parametrize("corner", ["tt", "ss", "ff", "ss_cwire2"])
def test_the_models_own_views_in_the_cases_read_back(corner):
    d = view.read(ROOT / "tests" / "cases" / f"model_view_train_{corner}.txt", "train")
    assert 0 <= d["ffe"] <= 7 and d["settle_word_clocks"] >= 0
    assert all(d["dac"][k] < d["dac"][k + 1] for k in range(63))
    for (code, s), v in d["eye"].items():
        assert v[0] <= v[1] and v[2] <= v[3] and v[4] <= v[5]
