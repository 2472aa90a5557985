"""Tests of the ZQ pre-amplifier trim's design run (benches/zq_trim.py), which runs the model's
DC servo (model.zq.dc_deck, dc_read; their own tests are tests/test_zq_trim.py and the model's):
its units (each step's reference fraction of VDDQ, each code on its own unit), the table from the
servo's offsets (a known answer in both signs, the offset's sign, a unit missing, a code list
without 0) and the steps between successive codes."""
import importlib.util
from pathlib import Path

import pytest

from icdqlink.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("zq_trim_bench", ROOT / "benches" / "zq_trim.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_the_units_hold_each_step_at_its_reference_and_each_code():
    units = bench.units(0.5, (-3, 0, 5))
    assert [(u.tag, u.step, u.trim) for u in units[:3]] == [("Cm3", "C", -3), ("Cp0", "C", 0), ("Cp5", "C", 5)]
    ref = {u.tag: u.start for u in units}
    assert ref["Dm3"] == pytest.approx(0.07145) and ref["Bp5"] == pytest.approx(0.2304) and len(units) == 12
    # the deck of one of them is the model's servo deck: the code on the trim pins (tn0, tn1 for -3)
    deck = bench.zq.dc_deck(["* header"], [units[6]], nodes=True)
    assert "xcDm3 inDm3 vrDm3 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd cpDm3 cnDm3 vdd 0 zq_pre" in deck.splitlines()


def servo(shift_per_code=0.2e-3, offset=1e-3, codes=(-2, -1, 0, 1, 2)):
    """dc_read's answer for a linear trim: offset(t) = offset - shift_per_code t at every step."""
    off = {bench.tag(st, t): offset - shift_per_code * t for st in bench.STEPS for t in codes}
    nodes = {bench.tag(st, 0): {"t1": 0.4, "a1p": 0.16, "a1n": 0.161} for st in bench.STEPS if 0 in codes}
    return off, nodes


def test_the_table_of_a_known_trim():
    out = bench.trim_table(*servo(), (-2, -1, 0, 1, 2))
    for step in bench.STEPS:
        assert out[step]["offset"] == pytest.approx(1e-3)
        assert out[step]["trim"][2] == pytest.approx(0.4e-3) and out[step]["trim"][-1] == pytest.approx(-0.2e-3)
        assert out[step]["trim"][0] == 0.0
        assert (out[step]["a1p"], out[step]["a1n"]) == (0.16, 0.161)
    neg = bench.trim_table(*servo(offset=-2e-3), (-2, -1, 0, 1, 2))
    assert neg["B"]["offset"] == pytest.approx(-2e-3)


def test_the_table_refuses_a_missing_unit_and_no_origin():
    off, nodes = servo()
    del off["Ap1"]
    with pytest.raises(SpiceError, match="step A: units missing"):
        bench.trim_table(off, nodes, (-2, -1, 0, 1, 2))
    with pytest.raises(ValueError, match="must hold 0"):
        bench.trim_table(*servo(codes=(1, 2)), (1, 2))


def test_steps_take_the_least_and_greatest_in_either_order():
    trim = {0: 0.0, 1: 0.2e-3, 2: 0.5e-3, 3: 0.6e-3, 5: 9.0}
    assert bench.steps(trim) == pytest.approx((0.1e-3, 0.3e-3))        # 3 -> 5 is no step
    assert bench.steps(dict(reversed(list(trim.items())))) == pytest.approx((0.1e-3, 0.3e-3))
    with pytest.raises(ValueError):
        bench.steps({0: 0.0, 2: 1.0})
