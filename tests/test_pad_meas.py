"""Tests of the pad bench's measurements (icdqlink.padmeas) on pads with known answers: a parallel
R and C through the 50 ohm port, its reflection, return loss and capacitance, the least over
frequency and the worst over states in both orders, and the records the bench reads."""
import math

import numpy as np
import pytest

from icdqlink import padmeas

Z0 = 50.0


def port_response(z, v_src=1.0, r_port=Z0):
    """The pad's response to a source v_src behind r_port, for a pad of impedance z."""
    return v_src * z / (z + r_port)


def rc(freqs, r, c):
    w = 2 * math.pi * np.asarray(freqs, dtype=float)
    return 1.0 / (1.0 / r + 1j * w * c)


FREQS = np.linspace(1e8, 8e9, 80)


def test_gamma_of_a_matched_and_a_known_rc_pad():
    # a matched 50 ohm pad reflects nothing at low frequency: its response is half the source
    z = rc(FREQS, 50.0, 0.0)
    assert np.allclose(padmeas.reflection(port_response(z)), 0.0, atol=1e-12)
    # 61.2 ohm || 220 fF at 8 GHz: Gamma from its own definition
    r, c, f = 61.2, 220e-15, 8e9
    zk = rc([f], r, c)[0]
    want = (zk - Z0) / (zk + Z0)
    got = padmeas.reflection(port_response(zk))[0]
    assert got == pytest.approx(want, rel=1e-12)
    # the return loss of that pad, about 10.3 dB, and -20 log10 |Gamma|, not -10 log10 (a factor of 2)
    rl = padmeas.return_loss_db(got)[0]
    assert rl == pytest.approx(-20 * math.log10(abs(want)), rel=1e-12)
    assert 10.0 < rl < 10.6


def test_gamma_with_another_source_level_and_port():
    # the same pad read through a 2 V source behind 50 ohm gives the same Gamma (the response scales)
    zk = rc([3e9], 40.0, 150e-15)[0]
    g1 = padmeas.reflection(port_response(zk, 1.0))[0]
    g2 = padmeas.reflection(port_response(zk, 2.0), v_src=2.0)[0]
    assert g2 == pytest.approx(g1, rel=1e-12)
    # against 100 ohm the same pad reflects otherwise (the reference impedance is used)
    g100 = padmeas.reflection(port_response(zk), z0=100.0)[0]
    assert abs(g100 - g1) > 0.1


def test_capacitance_of_a_known_rc_both_signs_and_a_factor_of_two():
    # 50 ohm || (200 + 18) fF: 218 fF at 1 GHz, less the 200 fF = 18 fF
    y = padmeas.admittance(port_response(rc(FREQS, 50.0, 218e-15)))
    c = padmeas.at_frequency(FREQS, padmeas.capacitance(FREQS, y), 1e9)
    assert c - 200e-15 == pytest.approx(18e-15, rel=1e-6)
    # 36 fF is told apart from 18 (a factor of 2)
    y2 = padmeas.admittance(port_response(rc(FREQS, 50.0, 236e-15)))
    c2 = padmeas.at_frequency(FREQS, padmeas.capacitance(FREQS, y2), 1e9)
    assert (c2 - 200e-15) / (c - 200e-15) == pytest.approx(2.0, rel=1e-5)
    # an inductive part reads negative: 50 ohm || 2 nH gives Im(Y) < 0
    w = 2 * math.pi * FREQS
    z_l = 1.0 / (1 / 50.0 + 1.0 / (1j * w * 2e-9))
    c_l = padmeas.capacitance(FREQS, padmeas.admittance(port_response(z_l)))
    assert np.all(c_l < 0)
    assert padmeas.at_frequency(FREQS, c_l, 1e9) == pytest.approx(-1.0 / ((2 * math.pi * 1e9) ** 2 * 2e-9), rel=1e-6)


def test_resistance_from_the_admittance():
    y = padmeas.admittance(port_response(rc(FREQS, 61.2, 220e-15)))
    assert 1.0 / padmeas.at_frequency(FREQS, y.real, 1e8) == pytest.approx(61.2, rel=1e-9)


def test_capacitance_needs_its_own_grid_point():
    freqs = np.linspace(1e8, 8e9, 81)          # no point at 1 GHz
    y = padmeas.admittance(port_response(rc(freqs, 50.0, 218e-15)))
    with pytest.raises(ValueError, match="points at"):
        padmeas.at_frequency(freqs, padmeas.capacitance(freqs, y), 1e9)


def test_the_least_over_frequency_in_both_orders():
    # a dip at the low end and one at the high end: each is found
    values = np.linspace(20.0, 12.0, 80)
    assert padmeas.least_in_band(FREQS, values, 1e8, 8e9) == (pytest.approx(12.0), pytest.approx(8e9))
    assert padmeas.least_in_band(FREQS, values[::-1], 1e8, 8e9) == (pytest.approx(12.0), pytest.approx(1e8))
    # a dip in the middle, and the grid given in falling order
    v = 15.0 + 0.0 * FREQS
    v[37] = 9.5
    assert padmeas.least_in_band(FREQS[::-1], v[::-1], 1e8, 8e9) == (pytest.approx(9.5), pytest.approx(FREQS[37]))
    # points outside the band do not count
    f = np.concatenate((FREQS, [9e9]))
    vv = np.concatenate((np.full(80, 15.0), [3.0]))
    assert padmeas.least_in_band(f, vv, 1e8, 8e9)[0] == pytest.approx(15.0)


def test_a_grid_short_of_the_band_fails():
    with pytest.raises(ValueError, match="does not cover"):
        padmeas.least_in_band(FREQS[:-1], np.ones(79), 1e8, 8e9)
    with pytest.raises(ValueError, match="does not cover"):
        padmeas.least_in_band(FREQS[1:], np.ones(79), 1e8, 8e9)
    with pytest.raises(ValueError):
        padmeas.least_in_band(FREQS, np.ones(79), 1e8, 8e9)
    with pytest.raises(ValueError, match="not finite"):
        padmeas.least_in_band(FREQS, np.full(80, np.nan), 1e8, 8e9)


def test_the_worst_state_in_both_orders():
    assert padmeas.worst({"even": 11.5, "evaluate": 11.2}) == ("evaluate", 11.2)
    assert padmeas.worst({"evaluate": 11.2, "even": 11.5}) == ("evaluate", 11.2)
    assert padmeas.worst({"even": 17.0, "evaluate": 18.5}, larger=True) == ("evaluate", 18.5)
    assert padmeas.worst({"evaluate": 18.5, "even": 17.0}, larger=True) == ("evaluate", 18.5)
    with pytest.raises(ValueError):
        padmeas.worst({})
    with pytest.raises(ValueError, match="not finite"):
        padmeas.worst({"even": float("nan"), "odd": 1.0})


@pytest.mark.parametrize("v", [np.array([0.0]), np.array([1.0]), np.array([np.nan]), None, "x"])
def test_a_garbled_response_fails(v):
    with pytest.raises(ValueError):
        padmeas.reflection(v)


def test_an_active_pad_is_refused():
    # |Gamma| > 1: a negative resistance
    with pytest.raises(ValueError, match="outside"):
        padmeas.return_loss_db(padmeas.reflection(port_response(-30.0 + 0j)))


# ---------------------------------------------------------------- the records

def write_ac(path, freqs, v):
    lines = [" frequency       re              im             "]
    lines += [f" {f:.8e} {x.real:.8e} {x.imag:.8e}" for f, x in zip(freqs, v)]
    path.write_text("\n".join(lines) + "\n")


def test_ac_record_round_trip(tmp_path):
    v = port_response(rc(FREQS, 49.6, 218e-15))
    write_ac(tmp_path / "ac.txt", FREQS, v)
    f, got = padmeas.read_ac(tmp_path / "ac.txt")
    assert np.allclose(f, FREQS) and np.allclose(got, v, atol=1e-8)


def test_a_missing_or_garbled_ac_record_fails(tmp_path):
    with pytest.raises(ValueError):
        padmeas.read_ac(tmp_path / "none.txt")
    v = port_response(rc(FREQS, 49.6, 218e-15))
    write_ac(tmp_path / "ac.txt", FREQS, v)
    text = (tmp_path / "ac.txt").read_text().splitlines()
    (tmp_path / "bad.txt").write_text("\n".join(text[:5] + [" 1.0e9 0.5 nonsense"] + text[6:]) + "\n")
    with pytest.raises(ValueError):
        padmeas.read_ac(tmp_path / "bad.txt")
    (tmp_path / "noim.txt").write_text("\n".join(" ".join(line.split()[:2]) for line in text) + "\n")
    with pytest.raises(ValueError):
        padmeas.read_ac(tmp_path / "noim.txt")
    write_ac(tmp_path / "back.txt", FREQS[::-1], v)
    with pytest.raises(ValueError, match="backwards|rising"):
        padmeas.read_ac(tmp_path / "back.txt")


def test_operating_point_record(tmp_path):
    p = tmp_path / "op.txt"
    p.write_text(" v(pad_a)        v(pad_a)        v(xa.xtx.h)     \n 1.1e-01  1.1e-01  7.0e-01\n")
    assert padmeas.read_op(p, ["v(pad_a)", "v(xa.xtx.h)"]) == {"v(pad_a)": 0.11, "v(xa.xtx.h)": 0.7}
    with pytest.raises(ValueError, match="no v"):
        padmeas.read_op(p, ["v(xa.xtx.l)"])
    p.write_text(" a v(pad_a)\n 0 0.11\n 0 0.12\n")
    with pytest.raises(ValueError, match="lines"):
        padmeas.read_op(p, ["v(pad_a)"])
    p.write_text(" a v(pad_a)\n 0 nan\n")
    with pytest.raises(ValueError, match="finite"):
        padmeas.read_op(p, ["v(pad_a)"])
    p.write_text(" a v(pad_a)\n 0\n")
    with pytest.raises(ValueError, match="values under"):
        padmeas.read_op(p, ["v(pad_a)"])


RAW = """Title: * t
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
\t2\tv(n.x1.m1#di)\tvoltage
\t3\ti(v1)\tcurrent
Values:
 0\t1.0e-09
\t0.5
\t0.4
\t1e-3
 1\t2.0e-09
\t0.7
\t0.6
\t2e-3
"""


def test_raw_last_point():
    got = padmeas.raw_last_point(RAW)
    # the voltages of the last point, not the first; the time and the current are not node voltages
    assert got == {"v(a)": 0.7, "v(n.x1.m1#di)": 0.6}


@pytest.mark.parametrize("cut", ["No. Points: 2\n", "Values:", "\t2e-3\n", "Flags: real\n"])
def test_a_garbled_raw_file_fails(cut):
    with pytest.raises(ValueError):
        padmeas.raw_last_point(RAW.replace(cut, "", 1))


def test_a_raw_value_that_is_not_a_number_fails():
    with pytest.raises(ValueError):
        padmeas.raw_last_point(RAW.replace("\t0.7\n", "\tx\n"))
