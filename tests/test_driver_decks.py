"""Tests of the driver bench's drivers' decks (benches/driver.py): the nominal deck at the
covering code sets, the group of each node of the driver level, each seed's starting point read
from the nominal's operating points, the .nodeset lines, the seeds and levels of each deck, and
a missing or garbled value, which must fail. The cells are the project's own netlist (make
netlist)."""
import math
import re
import sys
from pathlib import Path

import pytest

from icdqlink import seeded
from icdqlink.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_driver_bench import bench, defs, load_bench, netlist_text  # noqa: E402,F401  (the bench and its cells)


def drivers(names):
    return type("S", (), {"driver": dict(names)})()


CODES = {"zq_a": 13, "zq_b": 12, "zq_c": 11, "zq_d": 10}


def nodeset_entries(deck):
    """{node: V} of a deck's .nodeset lines."""
    out = {}
    for line in deck.splitlines():
        if line.startswith(".nodeset "):
            for entry in line.split()[1:]:
                m = re.fullmatch(r"v\((\S+)\)=(\S+)", entry)
                assert m, entry
                assert m.group(1) not in out, entry
                out[m.group(1)] = float(m.group(2))
    return out


# ---------------------------------------------------------------- a deck's seeds, levels and nodeset
def test_a_deck_holds_the_given_seed_and_level_only(bench):
    deck = bench.driver_deck(["* header"], drivers({4: "drv4"}), {4: CODES}, 0.5, levels=(2,),
                             nodeset={(4, 2): {"pad": 0.21, "xa1.m": 0.3}})
    inst = re.findall(r"^xd(\d+)_(\d) .* (\S+)$", deck, re.M)
    assert inst == [("4", "2", "drv4")]
    # the high level's rails: h and l high, the taps low; the code bits as in every deck
    assert "r_h_4_2 vdd h_4_2 100" in deck and "r_l_4_2 vdd l_4_2 100" in deck and "r_h1_4_2 lo h1_4_2 100" in deck
    assert "rc4_a0 c4_a0 vdd 1k" in deck and "rc4_a1 c4_a1 lo 1k" in deck         # 13 = 01101
    assert 'echo "MEAS re4_2 $&re4_2"' in deck and 'echo "MEAS v4_2 $&v(pad4_2)"' in deck
    assert "4_0" not in deck and "4_1" not in deck
    assert "print all" not in deck and ".options klu" in deck
    # the middle level alone: h high, l low
    mid = bench.driver_deck(["* header"], drivers({4: "drv4"}), {4: CODES}, 0.5, levels=(1,))
    assert "r_h_4_1 vdd h_4_1 100" in mid and "r_l_4_1 lo l_4_1 100" in mid
    assert nodeset_entries(mid) == {"pad4_1": pytest.approx(0.11)}            # START without a nodeset


def test_the_nodeset_lines_give_each_node_its_value(bench):
    point = {"pad": 0.10583, "xa1.m": 0.456789012, "ga0_4": 0.7, "xbh.x1": 1e-5}
    point |= {f"xd1.xp{b}.nb": 0.01 * b for b in range(30)}
    deck = bench.driver_deck(["* header"], drivers({7: "drv7"}), {7: CODES}, 0.5, levels=(1,),
                             nodeset={(7, 1): point})
    got = nodeset_entries(deck)
    assert got["pad7_1"] == pytest.approx(0.10583) and got["xd7_1.xa1.m"] == pytest.approx(0.456789, abs=1e-6)
    assert got["xd7_1.ga0_4"] == 0.7 and got["xd7_1.xbh.x1"] == 1e-5 and got["xd7_1.xd1.xp29.nb"] == pytest.approx(0.29)
    assert len(got) == len(point)
    lines = [line for line in deck.splitlines() if line.startswith(".nodeset ")]
    assert len(lines) == math.ceil(len(point) / bench.NODESET_LINE)
    assert all(len(line.split()) - 1 <= bench.NODESET_LINE for line in lines)


def test_a_missing_start_or_a_wrong_level_fails(bench):
    s = drivers({1: "drv1"})
    with pytest.raises(ValueError):
        bench.driver_deck(["* h"], s, {1: CODES}, 0.5, levels=(0, 1), nodeset={(1, 0): {"pad": 0.0, "x.y": 1.0}})
    with pytest.raises(ValueError):
        bench.driver_deck(["* h"], s, {1: CODES}, 0.5, levels=(1,), nodeset={(1, 1): {"xa1.m": 0.3}})   # no pad
    for bad in ((3,), (), (1, 1)):
        with pytest.raises(ValueError):
            bench.driver_deck(["* h"], s, {1: CODES}, 0.5, levels=bad)


def test_the_nominal_deck_prints_its_operating_point(bench):
    cover = [dict(CODES), {**CODES, "zq_b": 14}]
    deck = bench.driver_deck(["* header"], drivers({0: "driver", 1: "driver"}), dict(enumerate(cover)), 0.5, nodes=True)
    assert deck.index("setplot op1") < deck.index("print all") < deck.index(".endc")
    inst = re.findall(r"^xd(\d+)_(\d) .* (\S+)$", deck, re.M)
    assert sorted((int(j), int(k)) for j, k, _ in inst) == [(j, k) for j in (0, 1) for k in range(3)]
    assert {sub for _, _, sub in inst} == {"driver"}
    assert "rc1_b1 c1_b1 vdd 1k" in deck and "rc0_b1 c0_b1 lo 1k" in deck       # 14 = 01110, 12 = 01100


# ---------------------------------------------------------------- the nominal's operating points
NOMINAL_LOG = """MEAS v0_1 0.1
xd0_1.xa1.m = 4.000000e-01
n.xd0_1.xa1.xleg.nm0#di = 3.0e-01
xd0_1.ga0_4 = 7.000000e-01
pad0_1 = 1.100000e-01
vvdd#branch = -1.0e-03
xd1_1.xa1.m = 4.100000e-01
xd1_1.ga0_4 = 0.000000e+00
pad1_1 = 1.120000e-01
h_0_1 = 7.0e-01
"""


def test_the_nominal_nodes_known_answer(bench):
    got = bench.nominal_nodes(NOMINAL_LOG, 2, levels=(1,))
    assert got == {(0, 1): {"xa1.m": 0.4, "ga0_4": 0.7, "pad": 0.11}, (1, 1): {"xa1.m": 0.41, "ga0_4": 0.0, "pad": 0.112}}


def test_the_nominal_nodes_refuse_garbage(bench):
    for bad in (NOMINAL_LOG.replace("4.100000e-01", "4.1e-0x"), NOMINAL_LOG + "xd0_1.xa1.m = 0.5\n",
                NOMINAL_LOG.replace("7.000000e-01", "nan"), NOMINAL_LOG.replace("pad1_1", "pad1_2"),
                NOMINAL_LOG.replace("xd1_1.ga0_4", "xd1_1.ga0_3")):
        with pytest.raises(SpiceError):
            bench.nominal_nodes(bad, 2, levels=(1,))
    with pytest.raises(SpiceError):
        bench.nominal_nodes(NOMINAL_LOG, 3, levels=(1,))        # code set 2 printed nothing
    with pytest.raises(SpiceError):
        bench.nominal_nodes("", 1)


# ---------------------------------------------------------------- groups, covering sets, the start
def test_the_driver_levels_nodes_fall_in_their_code_groups(bench, defs):
    g = bench.driver_groups(defs)
    for leg in "abcd":
        assert g[f"x{leg}1"] == g[f"x{leg}2"] == g[f"x{leg}30"] == g[f"x{leg}32"] == leg      # full and third legs
        assert g[f"xp{leg}0_4"] == g[f"xs{leg}1"] == g[f"g{leg}2_0"] == g[f"d{leg}1"] == leg  # predrivers, selects, gates
        assert g[f"zq_{leg}3"] == leg
    assert g["ha"] == g["h1c"] == "a" and g["hd"] == g["h1t"] == "d" and g["lb"] == "b" and g["lc"] == "c"
    for shared in ("xbh", "xbl", "xbh1", "xbl1", "pad", "vdd", "vddq", "vss", "h", "l", "ffe0"):
        assert g[shared] is None


def test_groups_of_a_small_driver():
    module = load_bench()
    defs = seeded.parse(
        ".subckt driver h zq_a4 zq_a3 zq_a2 zq_a1 zq_a0 zq_b4 zq_b3 zq_b2 zq_b1 zq_b0 zq_c4 zq_c3 zq_c2 zq_c1 zq_c0 "
        "zq_d4 zq_d3 zq_d2 zq_d1 zq_d0 pad vdd vss\n"
        "Xbuf h ra rb vdd vss buf\nXpa ra zq_a0 ga vdd vss pre\nXla pad ga vss leg\n"
        "Xpb rb zq_b2 gb vdd vss pre\nXlb pad gb vss leg\nXboth ga gb vss tie\n.ends\n")
    g = module.driver_groups(defs)
    assert g["xpa"] == g["xla"] == g["ga"] == g["ra"] == "a" and g["xpb"] == g["xlb"] == g["gb"] == g["rb"] == "b"
    assert g["xbuf"] is None and g["pad"] is None
    assert g["xboth"] is None                                   # an instance on two groups' nets is in neither
    with pytest.raises(SpiceError):
        module.driver_groups(seeded.parse(".subckt driver h zq_a0 pad\nX1 h zq_a0 pad leg\n.ends\n"))


def test_the_covering_code_sets_hold_every_seeds_code_in_both_orders(bench):
    codes = {1: {"zq_a": 12, "zq_b": 11, "zq_c": 11, "zq_d": 10}, 2: {"zq_a": 14, "zq_b": 13, "zq_c": 12, "zq_d": 10},
             3: {"zq_a": 12, "zq_b": 14, "zq_c": 11, "zq_d": 9}}
    cover = bench.covering_codes(codes)
    assert cover == [{"zq_a": 12, "zq_b": 11, "zq_c": 11, "zq_d": 9}, {"zq_a": 14, "zq_b": 13, "zq_c": 12, "zq_d": 10},
                     {"zq_a": 14, "zq_b": 14, "zq_c": 12, "zq_d": 10}]
    assert bench.covering_codes(dict(reversed(list(codes.items())))) == cover
    for c in codes.values():
        for k, v in c.items():
            assert any(s[k] == v for s in cover)
    with pytest.raises(ValueError):
        bench.covering_codes({})


def test_a_seeds_start_takes_each_group_from_its_own_code(bench):
    cover = [{"zq_a": 12, "zq_b": 11, "zq_c": 11, "zq_d": 9}, {"zq_a": 14, "zq_b": 13, "zq_c": 12, "zq_d": 10}]
    groups = {"xa1": "a", "xd1": "d", "ga0_4": "a", "xbh": None}
    point = {"pad": 0.0, "xa1.m": 0.0, "xd1.m": 0.0, "ga0_4": 0.0, "xbh.x1": 0.0}
    nominal = {(j, 2): {n: 10 * j + i for i, n in enumerate(point)} for j in (0, 1)}
    # a from set 1 (14), d from set 0 (9); set 1 agrees in a, b and c, so the pad and the buffer from it
    seed = {"zq_a": 14, "zq_b": 13, "zq_c": 12, "zq_d": 9}
    got = bench.driver_nodeset(nominal, cover, seed, groups, 2)
    assert got == {"pad": 10, "xa1.m": 11, "xd1.m": 2, "ga0_4": 13, "xbh.x1": 14}
    # the other way round: a from set 0, d from set 1, the shared nodes from set 0
    other = {"zq_a": 12, "zq_b": 11, "zq_c": 11, "zq_d": 10}
    assert bench.driver_nodeset(nominal, cover, other, groups, 2) == {"pad": 0, "xa1.m": 1, "xd1.m": 12, "ga0_4": 3, "xbh.x1": 4}
    with pytest.raises(ValueError):
        bench.driver_nodeset(nominal, cover, {**seed, "zq_b": 20}, groups, 2)        # a code no set holds
    broken = {(0, 2): nominal[(0, 2)], (1, 2): {k: v for k, v in nominal[(1, 2)].items() if k != "xa1.m"}}
    with pytest.raises(SpiceError):
        bench.driver_nodeset(broken, cover, seed, groups, 2)


# ---------------------------------------------------------------- the bench's assembly
def test_the_bench_runs_one_nominal_then_each_seed_and_level(bench, tmp_path):
    b = bench.Bench(tmp_path / "run", "* header", netlist_text(), "tt", 0.7, 0.5, (1, 2), 0.015,
                    log=type("L", (), {"write": lambda self, t: None, "flush": lambda self: None})())
    codes = {1: dict(CODES), 2: {**CODES, "zq_a": 14, "zq_b": 14, "zq_d": 9}}
    z, v = {0: 48.0, 1: 50.0, 2: 53.0}, {0: 0.0, 1: 0.110, 2: 0.216}
    decks = []

    def fake_run(deck, name):
        decks.append((name, deck))
        b.cpu[name] = 1.0
        if name == "driver_ac_nominal":
            return "".join(f"pad{j}_{k} = {0.1 * k}\nxd{j}_{k}.xa1.m = {0.3 + j}\nxd{j}_{k}.xbh.x1 = 0.5\n"
                           for j in range(2) for k in range(3))
        s, k = map(int, re.fullmatch(r"driver_ac(\d+)_(\d)", name).groups())
        y = 1 / z[k] + 1 / 50.0 + 2j * math.pi * 1e6 * 200e-15
        return f"MEAS f_0 1e+06\nMEAS re{s}_{k} {(1 / y).real}\nMEAS im{s}_{k} {(1 / y).imag}\nMEAS v{s}_{k} {v[k]}\n"

    b.run = fake_run

    class Pool:
        def map(self, f, items):
            return [f(i) for i in items]
    figures = b.drivers(codes, Pool())
    names = [n for n, _ in decks]
    assert names == ["driver_ac_nominal"] + [f"driver_ac{s}_{k}" for s in (1, 2) for k in range(3)]
    nominal = decks[0][1]
    assert f".include {ROOT / 'spice' / 'leg_drv.sp'}" in nominal and f".include {ROOT / 'spice' / 'driver.sp'}" in nominal
    assert "print all" in nominal and "seed1_driver" not in nominal
    assert "rc1_b1 c1_b1 vdd 1k" in nominal and "rc0_d0 c0_d0 vdd 1k" in nominal   # set 1 holds b 14, set 0 d 9
    for name, deck in decks[1:]:
        s, k = map(int, re.fullmatch(r"driver_ac(\d+)_(\d)", name).groups())
        assert re.findall(r"^xd(\d+)_(\d) .* (\S+)$", deck, re.M) == [(str(s), str(k), b.seeds.driver[s])]
        includes = [line for line in deck.splitlines() if line.startswith(".include")]
        assert includes[-1].endswith(f"seed{s}_driver.sp") and sum("seed" in line for line in includes) == 1
        got = nodeset_entries(deck)
        j = 1 if s == 2 else 0                 # xa1 is group a: seed 2's a 14 is in set 1, seed 1's 13 in set 0
        assert got == {f"pad{s}_{k}": pytest.approx(0.1 * k), f"xd{s}_{k}.xa1.m": pytest.approx(0.3 + j),
                       f"xd{s}_{k}.xbh.x1": 0.5}
    assert figures[1]["zout_mid_ohm"] == pytest.approx(50.0, rel=1e-6) and figures[2]["zout_high_ohm"] == pytest.approx(53.0, rel=1e-6)
    assert figures[2]["rlm_pct"] == pytest.approx(100 * 0.106 / 0.108)
    # a seed deck whose .ac point is elsewhere fails
    b.run = lambda deck, name: fake_run(deck, name).replace("MEAS f_0 1e+06", "MEAS f_0 1e+09")
    decks.clear()
    with pytest.raises(SpiceError):
        b.drivers(codes, Pool())
