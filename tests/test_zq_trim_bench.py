"""Tests of the ZQ pre-amplifier trim's design run (benches/zq_trim.py): the trim pins of a signed
code (each bit on its own pin, the sign picking the side, out of range refused), the deck's
assembly (the supplies, each unit's reference, source resistance, pins and measures), the table
from the measures (a known answer in both signs, the offset's sign, a missing measure, a servo
not closed, a code list without 0) and the steps between successive codes."""
import importlib.util
from pathlib import Path

import pytest

from icdqlink.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("zq_trim_bench", ROOT / "benches" / "zq_trim.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_trim_pins_put_each_bit_on_its_side():
    assert bench.trim_pins(0) == ["0"] * 12
    assert bench.trim_pins(1) == ["0"] * 5 + ["vdd"] + ["0"] * 6           # tp0
    assert bench.trim_pins(32) == ["vdd"] + ["0"] * 11                      # tp5
    assert bench.trim_pins(-1) == ["0"] * 11 + ["vdd"]                      # tn0
    assert bench.trim_pins(-40) == ["0"] * 6 + ["vdd", "0", "vdd", "0", "0", "0"]   # tn5, tn3
    assert bench.trim_pins(63) == ["vdd"] * 6 + ["0"] * 6


@pytest.mark.parametrize("bad", [64, -64, 1.5])
def test_trim_pins_refuse_a_code_out_of_range(bad):
    with pytest.raises(ValueError):
        bench.trim_pins(bad)


def test_the_deck_holds_each_unit_at_its_step():
    text = bench.deck("* header", "* cells", 0.5, [("D", -3), ("B", 5)])
    lines = text.splitlines()
    assert "vvdd vdd 0 {vdd}" in lines and "vvddq vddq 0 0.5" in lines and "vblend blend 0 0" in lines
    assert "vxrDm3 vrDm3 0 0.07145" in lines and "vxrBp5 vrBp5 0 0.2304" in lines
    assert "rinDm3 siDm3 inDm3 42.9" in lines and "rinBp5 siBp5 inBp5 42.9" in lines
    # short low (the pin's own input), the trim pins, en high
    assert "xcDm3 inDm3 vrDm3 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd cpDm3 cnDm3 vdd 0 zq_pre" in lines
    assert "xcBp5 inBp5 vrBp5 0 0 0 0 vdd 0 vdd 0 0 0 0 0 0 vdd cpBp5 cnBp5 vdd 0 zq_pre" in lines
    servo = next(l for l in lines if l.startswith("bsvDm3 "))
    assert "v(vrDm3)+10*((1-v(blend))*25*(v(xcDm3.a2n)-v(xcDm3.a2p))+v(blend)*(v(cnDm3)-v(cpDm3)))" in servo
    assert "dc vblend 0 1 1" in lines and lines[-1] == ".end"
    for key in ("pin", "vr", "res", "t1", "a1p", "a1n"):
        assert f'echo "MEAS {key}Dm3 $&m_{key}Dm3"' in lines


def measures(shift_per_code=0.2e-3, offset=1e-3, codes=(-2, -1, 0, 1, 2), residual=1e-4):
    """Measures of a linear trim: pin(t) = vref - offset + shift_per_code t at every step."""
    m = {}
    for step in bench.STEPS:
        for t in codes:
            k = bench.tag(step, t)
            m.update({f"pin{k}": 0.1 - offset + shift_per_code * t, f"vr{k}": 0.1, f"res{k}": residual,
                      f"t1{k}": 0.4, f"a1p{k}": 0.16, f"a1n{k}": 0.161})
    return m


def test_the_table_of_a_known_trim():
    out = bench.trim_table(measures(), (-2, -1, 0, 1, 2))
    for step in bench.STEPS:
        assert out[step]["offset"] == pytest.approx(1e-3)
        assert out[step]["trim"][2] == pytest.approx(0.4e-3) and out[step]["trim"][-1] == pytest.approx(-0.2e-3)
        assert out[step]["trim"][0] == 0.0
        assert (out[step]["a1p"], out[step]["a1n"]) == (0.16, 0.161)
    neg = bench.trim_table(measures(offset=-2e-3), (-2, -1, 0, 1, 2))
    assert neg["B"]["offset"] == pytest.approx(-2e-3)


def test_the_table_refuses_a_missing_measure_an_open_servo_and_no_origin():
    m = measures()
    del m["t1Ap1"]
    with pytest.raises(SpiceError, match="step A code 1: measures missing"):
        bench.trim_table(m, (-2, -1, 0, 1, 2))
    with pytest.raises(SpiceError, match="did not close"):
        bench.trim_table(measures(residual=0.03), (-2, -1, 0, 1, 2))
    with pytest.raises(ValueError, match="must hold 0"):
        bench.trim_table(measures(codes=(1, 2)), (1, 2))


def test_steps_take_the_least_and_greatest_in_either_order():
    trim = {0: 0.0, 1: 0.2e-3, 2: 0.5e-3, 3: 0.6e-3, 5: 9.0}
    assert bench.steps(trim) == pytest.approx((0.1e-3, 0.3e-3))        # 3 -> 5 is no step
    assert bench.steps(dict(reversed(list(trim.items())))) == pytest.approx((0.1e-3, 0.3e-3))
    with pytest.raises(ValueError):
        bench.steps({0: 0.0, 2: 1.0})


@pytest.mark.parametrize("log, why", [("MEAS pinCp0 abc\n", "not a number"), ("MEAS pinCp0 nan\n", "not finite")])
def test_measures_refuse_a_garbled_value(log, why):
    with pytest.raises(SpiceError, match=why):
        bench.measures(log)
