"""Tests of the ZQ comparator's offset-trim table and the sequencer's trim search as the model and
the driver bench replay it (model/zq.py: trim_fit, trim_table, trim_search, trim_code), without
ngspice: known curves recovered, the table's sign and slope, a side that runs the wrong way, and
the search's side, bits and end."""
import numpy as np
import pytest

from icdqlink.spice import SpiceError
from model import zq


def curve(c0, c1):
    return lambda n: n / (c0 + c1 * n)


P = (1 / 1.7e-4, 20.0)          # tp: 0.17 mV a code at 0
N = (1 / 1.4e-4, 60.0)          # tn: another slope and bend


def measured_of(offset, p=P, n=N, codes=zq.TABLE_CODES):
    """The offsets that a servo reads on a cell of offset `offset` (V) whose trim follows the
    curves p (tp) and n (tn): offset - zq_trim(t), at 0 and +-codes, every step alike."""
    m = {}
    for st in zq.STEPS:
        m[(st, 0)] = offset
        for k in codes:
            m[(st, k)] = offset - curve(*p)(k)
            m[(st, -k)] = offset + curve(*n)(k)
    return m


def test_trim_fit_recovers_a_known_curve_and_a_straight_line():
    for c0, c1 in (P, N, (6000.0, 0.0), (6000.0, -40.0)):
        got = zq.trim_fit({k: curve(c0, c1)(k) for k in (8, 24, 63)})
        assert got == pytest.approx((c0, c1), rel=1e-6, abs=1e-6)


def test_trim_fit_refuses_a_wrong_sign_a_fall_or_too_few_codes():
    good = {k: curve(*P)(k) for k in (8, 24, 63)}
    with pytest.raises(SpiceError, match="positive"):
        zq.trim_fit({k: -v for k, v in good.items()})          # the side runs the wrong way
    with pytest.raises(SpiceError, match="positive"):
        zq.trim_fit({8: good[8], 24: good[63], 63: good[24]})  # falls with the code
    with pytest.raises(SpiceError, match="positive"):
        zq.trim_fit({**good, 24: float("nan")})
    with pytest.raises(SpiceError):
        zq.trim_fit({8: good[8]})
    with pytest.raises(SpiceError):
        zq.trim_fit({8: good[8], 64: good[63]})                # beyond the trim's range


def test_trim_table_sign_slope_and_every_code():
    table, fits = zq.trim_table(measured_of(2.0e-3))
    assert set(table) == {(st, t) for st in zq.STEPS for t in range(-63, 64)}
    for st in zq.STEPS:
        assert table[(st, 0)] == 0.0
        assert fits[st]["p"] == pytest.approx(P, rel=1e-6) and fits[st]["n"] == pytest.approx(N, rel=1e-6)
        # t > 0 (tp) raises the shift, t < 0 lowers it; each side its own slope
        assert table[(st, 1)] == pytest.approx(curve(*P)(1), rel=1e-6)
        assert table[(st, -1)] == pytest.approx(-curve(*N)(1), rel=1e-6)
        assert table[(st, 40)] == pytest.approx(curve(*P)(40), rel=1e-6) and table[(st, -40)] == pytest.approx(-curve(*N)(40), rel=1e-6)
        assert all(table[(st, t)] < table[(st, t + 1)] for t in range(-63, 63))
    # the table does not depend on the cell's offset, only on the shifts
    again, _ = zq.trim_table(measured_of(-3.0e-3))
    assert again == pytest.approx(table, rel=1e-6)


def test_trim_table_refuses_crossed_sides_or_a_missing_code():
    m = measured_of(1e-3)
    crossed = {(st, t): (2 * m[(st, 0)] - v if t != 0 else v) for (st, t), v in m.items()}
    with pytest.raises(SpiceError, match="positive"):
        zq.trim_table(crossed)
    del m[("D", -24)]
    with pytest.raises(SpiceError, match="missing"):
        zq.trim_table(m)


LSB = 0.17e-3
LINEAR = {(st, t): LSB * t for st in zq.STEPS for t in range(-63, 64)}


@pytest.mark.parametrize("offset, code", [(2.0e-3, 11), (-2.0e-3, -11), (0.05e-3, 0), (-0.05e-3, 0), (LSB * 40.5, 40),
                                          (-LSB * 7.5, -7)])
def test_trim_code_ends_at_the_largest_magnitude_that_keeps_the_offsets_sign(offset, code):
    t, end = zq.trim_code(offset, LINEAR, "C")
    assert (t, end) == (code, False)
    left = offset - LINEAR[("C", t)]
    assert np.sign(left) == np.sign(offset) and abs(left) < LSB       # the residual: its own sign, under a code


def test_trim_search_side_and_bits_msb_first():
    calls = []

    def decide(t):
        calls.append(t)
        return 2.0e-3 - LSB * t > 0
    assert zq.trim_search(decide) == (11, False)
    assert calls == [0, 32, 16, 8, 12, 10, 11]
    calls.clear()

    def decide_neg(t):
        calls.append(t)
        return -2.0e-3 - LSB * t > 0
    assert zq.trim_search(decide_neg) == (-11, False)
    assert calls == [0, -32, -16, -8, -12, -10, -11]


def test_trim_search_beyond_the_reach_ends_at_63_and_a_bad_decision_fails():
    assert zq.trim_code(20e-3, LINEAR, "B") == (63, True)
    assert zq.trim_code(-20e-3, LINEAR, "B") == (-63, True)
    assert zq.trim_code(LSB * 62.5, LINEAR, "B") == (62, False)
    with pytest.raises(SpiceError):
        zq.trim_search(lambda t: None)
    with pytest.raises(SpiceError):
        zq.trim_search(lambda t: True if t == 0 else 0.5)
