"""tools/zq_chain.py: the design analysis of the ZQ calibration and the driver's levels (its
assembly, its search and its readings; the ngspice runs themselves are not run here)."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))

import zq_chain as zc  # noqa: E402
from icdqlink.spice import SpiceError  # noqa: E402

LEG = """.subckt driver_leg top bot g4 g3 g2 g1 g0 vss
R1 top m {150*rscale} m=1
NM4 m g4 bot vss nmos_slvt nfin=48 l=21n
NM3 m g3 bot vss nmos_slvt nfin=24 l=21n
C1 m vss {cwire*cscale} m=1
.ends
"""

VIEW = """# analog view (zq)
corner ff
vddq 0.525
zq_ref_ohm 300
zq_vref C 0.128944
zq_vref A 0.120656
zq_vref D 0.0742125
zq_vref B 0.242737
zq_offset 0.001
"""


def test_view_read(tmp_path):
    p = tmp_path / "view_zq.txt"
    p.write_text(VIEW)
    v = zc.read_view(p)
    assert v["vddq"] == 0.525 and v["offset"] == 0.001
    assert v["vref"] == {"C": 0.128944, "A": 0.120656, "D": 0.0742125, "B": 0.242737}


@pytest.mark.parametrize("cut", ["zq_vref B 0.242737\n", "zq_offset 0.001\n", "vddq 0.525\n"])
def test_view_missing_fails(tmp_path, cut):
    p = tmp_path / "view_zq.txt"
    p.write_text(VIEW.replace(cut, ""))
    with pytest.raises(SpiceError):
        zc.read_view(p)


def test_view_garbled_fails(tmp_path):
    p = tmp_path / "view_zq.txt"
    p.write_text(VIEW.replace("zq_offset 0.001", "zq_offset one"))
    with pytest.raises(SpiceError):
        zc.read_view(p)


def test_leg_subckt_draws_each_finfet():
    text, n = zc.leg_subckt(LEG, "driver_leg", "leg_mc")
    assert n == 2
    lines = text.splitlines()
    assert lines[0] == ".subckt leg_mc top bot g4 g3 g2 g1 g0 vss params: dv0=0 dv1=0"
    assert lines[-1] == ".ends leg_mc"
    assert [l.split()[-1] for l in lines if l.startswith("N")] == ["delvtrand={dv0}", "delvtrand={dv1}"]
    assert "R1 top m {150*rscale} m=1" in lines


def test_leg_subckt_missing_or_empty_fails():
    with pytest.raises(SpiceError):
        zc.leg_subckt(LEG, "driver_leg3", "x")
    with pytest.raises(SpiceError):
        zc.leg_subckt(LEG.replace("NM4", "*M4").replace("NM3", "*M3"), "driver_leg", "x")


def falling(k0):
    """v(zq) falling with the code (a pull-down leg), crossing 0.1 V between k0 and k0 + 1."""
    return [0.1 + 0.002 * (k0 + 0.5 - k) for k in range(32)]


def test_sar_ends_at_the_last_weak_code():
    # pull-down: weak (too little pull-down) while v + offset > vref
    assert zc.sar(falling(12), 0.1, 0.0, True) == 12
    assert zc.sar(falling(3), 0.1, 0.0, True) == 3
    # pull-up: v rises with the code; weak while v + offset <= vref
    rising = [0.2 + 0.001 * (k - 20.5) for k in range(32)]
    assert zc.sar(rising, 0.2, 0.0, False) == 20
    # an offset of one step moves the result by one code, each way and polarity
    assert zc.sar(falling(12), 0.1, 0.002, True) == 13
    assert zc.sar(falling(12), 0.1, -0.002, True) == 11
    assert zc.sar(rising, 0.2, 0.001, False) == 19
    # the ends of the range
    assert zc.sar(falling(31), 0.1, 0.0, True) == 31
    assert zc.sar([0.0] * 32, 0.1, 0.0, True) == 0


def test_sar_needs_32_finite_values():
    with pytest.raises(ValueError):
        zc.sar(falling(12)[:31], 0.1, 0.0, True)
    with pytest.raises(ValueError):
        zc.sar(falling(12)[:31] + [float("nan")], 0.1, 0.0, True)


def test_draws_by_seed():
    d0 = zc.draws(0, 0.015, 5, 5)
    assert all(not np.any(v) for v in d0.values())
    d1, d1b, d2 = zc.draws(1, 0.015, 5, 5), zc.draws(1, 0.015, 5, 5), zc.draws(2, 0.015, 5, 5)
    # every replica leg of zq_cal and every leg of the driver has its own draw
    assert sorted(k for k in d1 if k.startswith("r")) == sorted(
        [f"rc1{i}" for i in range(3)] + [f"rc2{i}" for i in range(9)] + [f"rd{i}" for i in range(3)] +
        [f"ra{i}" for i in range(3)] + ["rb0"])
    assert sorted(k for k in d1 if not k.startswith("r")) == sorted(f"{g}{t}" for g in "abcd" for t in ("f0", "f1", "t0", "t1", "t2"))
    assert all(np.array_equal(d1[k], d1b[k]) for k in d1)
    assert not np.array_equal(d1["rb0"], d2["rb0"])
    allv = np.concatenate(list(zc.draws(3, 0.015, 31, 31).values()))
    assert 0.012 < np.std(allv) < 0.018 and abs(np.mean(allv)) < 0.003


def leg_lines(deck):
    return [l for l in deck.splitlines() if l.startswith("X")]


@pytest.mark.parametrize("step,count", [("C", 3), ("A", 15), ("D", 6), ("B", 5)])
def test_step_deck_legs_as_zq_cal(step, count):
    dv = zc.draws(1, 0.015, 2, 2)
    codes = {"c": 8, "a": 9, "d": 8}
    deck = zc.step_deck("hdr.spice", ["* legs"], step, codes, dv)
    lines = leg_lines(deck)
    assert len(lines) == 32 * count
    assert len(re.findall(r"^Rref\d+ vddq z\d+ 300$", deck, re.M)) == 32
    for j in (0, 13, 31):
        mine = [l for l in lines if l.startswith(f"X{j}_")]
        assert len(mine) == count
        stepped = [l for l in mine if l.split()[0][len(f"X{j}_r"):][0] == zc.STEPPED[step]]
        want = " ".join("hi" if j >> b & 1 else "lo" for b in range(4, -1, -1))
        assert stepped and all(" ".join(l.split()[3:8]) == want for l in stepped)
        for l in mine:
            p = l.split()
            grp = p[0][len(f"X{j}_r"):][0]
            assert (p[1], p[2]) == (("vddq", f"z{j}") if grp in "ab" else (f"z{j}", "0"))
    # the same draws in every copy: the replica is one circuit
    by_leg = {}
    for l in lines:
        by_leg.setdefault(l.split()[0].split("_", 1)[1], set()).add(l.split(" 0 leg_mc ")[1])
    assert len(by_leg) == count and all(len(v) == 1 for v in by_leg.values())
    assert ("rb0" in by_leg) == (step == "B")


def test_driver_deck_levels():
    dv = zc.draws(1, 0.015, 5, 5)
    codes = {"a": 9, "b": 7, "c": 8, "d": 8}
    deck = zc.driver_deck("hdr.spice", [], codes, dv)
    lines = leg_lines(deck)
    assert len(lines) == 3 * 4 * 5
    for k, on in zc.LEVEL_ON.items():
        for g in "abcd":
            mine = [l for l in lines if re.match(rf"X{k}{g}[ft]\d ", l)]
            assert len(mine) == 5
            assert sum(" leg3_mc " in l for l in mine) == 3
            want = " ".join("hi" if g in on and codes[g] >> b & 1 else "lo" for b in range(4, -1, -1))
            assert all(" ".join(l.split()[3:8]) == want for l in mine)
            top, bot = ("vddq", f"pad{k}") if g in "ab" else (f"pad{k}", "0")
            assert all(l.split()[1:3] == [top, bot] for l in mine)
        assert f"Rl{k} pad{k} 0 50" in deck and f"Cl{k} pad{k} 0 2e-13" in deck and f"I{k} 0 pad{k} dc 0 ac 1" in deck


def test_figures_known_answer():
    # 50 ohm driver against the 50 ohm load: 25 ohm at the pad (the 200 fF is taken out at 1 MHz)
    w = 2 * np.pi * 1e6
    def pad(r_drv):
        y = 1 / r_drv + 1 / 50 + 1j * w * 200e-15
        return 1 / y
    m = {"v0": 0.0, "v1": 0.11, "v2": 0.22}
    for k, r in enumerate((48.0, 50.0, 56.0)):
        z = pad(r)
        m[f"re{k}"], m[f"im{k}"] = z.real, z.imag
    f = zc.figures(m)
    assert f["low"] == pytest.approx(48.0, rel=1e-6)
    assert f["mid"] == pytest.approx(50.0, rel=1e-6)
    assert f["high"] == pytest.approx(56.0, rel=1e-6)
    assert f["rlm"] == pytest.approx(100.0)
    m["v1"] = 0.10
    assert zc.figures(m)["rlm"] == pytest.approx(100 * 0.10 / 0.11)
    del m["im2"]
    with pytest.raises(SpiceError):
        zc.figures(m)


def test_continuous_leg_parse():
    assert zc.continuous_leg(LEG) == (150.0, "nmos_slvt", "21n")
    with pytest.raises(SpiceError):
        zc.continuous_leg(LEG.replace("nmos_slvt nfin=24", "nmos_lvt nfin=24"))
    with pytest.raises(SpiceError):
        zc.continuous_leg(LEG.replace("driver_leg", "other"))


def test_arguments():
    assert zc.seed_list("1-4") == [1, 2, 3, 4] and zc.seed_list("7") == [7]
    assert zc.code_list("9,7,8,8") == {"a": 9, "b": 7, "c": 8, "d": 8}
    for bad in ("4-1", "x", "1-"):
        with pytest.raises(argparse.ArgumentTypeError):
            zc.seed_list(bad)
    for bad in ("9,7,8", "9,7,8,32", "a,b,c,d"):
        with pytest.raises(argparse.ArgumentTypeError):
            zc.code_list(bad)


def test_run_folder_missing(tmp_path):
    with pytest.raises(SpiceError):
        zc.run_folder(tmp_path)
    with pytest.raises(SpiceError):
        zc.sigma_of(".param vdd=0.7\n")
    assert zc.sigma_of(".param vdd=0.7\n.param vt_sigma=0.015\n") == 0.015
