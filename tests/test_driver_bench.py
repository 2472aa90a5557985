"""Tests of the driver bench's assembly over the mismatch run (benches/driver.py): which seeds,
sigma and supplies it passes on under the sign-off; the per-instance copies and their draws
(every replica leg its own, the driver's three level copies one and the same); the replica's
leg groups read from the zq_cal level; the legs' and the drivers' decks; the figures from their
measures with known answers, and a missing or garbled measure, which must fail. The cells are
the project's own netlist (make netlist)."""
import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from icdqlink import drvmeas, seeded
from icdqlink.spice import SpiceError
from model import zq
from test_spice import fake_kit  # noqa: E402  (a kit's folders with empty model files)

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("driver_bench", ROOT / "benches" / "driver.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def netlist_text():
    parts = []
    cells = sorted((ROOT / "build" / "netlist").glob("*.spice"))
    if not cells:
        pytest.fail("build/netlist holds no cell: make netlist first")
    for path in cells:
        text = re.sub(r"^\*\*\.(subckt|ends)", r".\1", path.read_text(), flags=re.M)
        parts.append(re.sub(r"^\.end\s*$", "", text, flags=re.M))
    return "\n".join(parts)


@pytest.fixture(scope="module")
def bench():
    return load_bench()


@pytest.fixture(scope="module")
def defs(bench):
    levels = "\n".join((ROOT / "spice" / f"{n}.sp").read_text() for n in bench.LEVELS_FILES)
    return seeded.parse(netlist_text() + "\n" + levels)


@pytest.fixture(scope="module")
def seeds(bench, defs):
    return bench.Seeds(defs, (1, 2), 0.015)


def draws_of(text, name):
    """The delvtrand values of the FinFET lines of subcircuit `name` in text."""
    m = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.M | re.S)
    assert m, name
    return [float(x) for x in re.findall(r"delvtrand=(\S+)", m.group(0))]


def test_every_replica_leg_is_its_own_copy_with_its_own_draws(seeds):
    legs = seeds.legs[1]
    assert len(legs) == 19 and len(set(legs.values())) == 19
    draws = {inst: draws_of(seeds.text, name) for inst, name in legs.items()}
    assert all(len(d) == 9 for d in draws.values())               # driver_leg: five segments, two in parallel devices
    assert draws["xc11"] != draws["xc12"] and draws["xa"] != draws["xb"]
    # the comparator and the reference are copies of their own too, every FinFET drawn
    assert len(draws_of(seeds.text, seeds.cmp[1])) == 46 and len(draws_of(seeds.text, seeds.pre[1])) == 264 and len(draws_of(seeds.text, seeds.ref[1])) == 16
    # another seed draws other values
    assert draws_of(seeds.text, seeds.legs[2]["xc11"]) != draws["xc11"]


def test_the_draws_follow_sigma_and_the_seed(bench, defs, seeds):
    d = np.array(seeds.draws[1])
    assert len(d) == sum(seeds.count[1]) and seeds.count[1][1] == 892
    assert 0.012 < np.std(d) < 0.018 and abs(np.mean(d)) < 0.002
    again = bench.Seeds(defs, (1,), 0.015)
    assert again.draws[1] == seeds.draws[1]                         # a fixed generator
    half = bench.Seeds(defs, (1,), 0.0075)
    assert np.allclose(np.array(half.draws[1]) * 2, d, atol=2e-6)  # sigma scales every draw


def test_the_three_level_copies_of_a_seed_are_one_driver(bench, seeds):
    codes = {1: {"zq_a": 13, "zq_b": 12, "zq_c": 11, "zq_d": 10}, 2: {"zq_a": 1, "zq_b": 2, "zq_c": 3, "zq_d": 30}}
    deck = bench.driver_deck(["* header"], seeds, codes, 0.5)
    many = type("S", (), {"driver": {s: f"drv{s}" for s in range(1, 33)}})()
    big = bench.driver_deck(["* header"], many, {s: codes[1] for s in range(1, 33)}, 0.5)
    names = [line.split()[0].lower() for line in big.splitlines() if line and line[0] in "rxvic"]
    assert len(names) == len(set(names))
    nodes = [n for line in big.splitlines() if line.startswith("r_") for n in line.split()[2:3]]
    assert len(nodes) == len(set(nodes))
    inst = re.findall(r"^xd(\d+)_(\d) .* (\S+)$", deck, re.M)
    assert sorted((int(s), int(k)) for s, k, _ in inst) == [(s, k) for s in (1, 2) for k in range(3)]
    for s, k, sub in inst:
        assert sub == seeds.driver[int(s)]                          # the same subcircuit at every level
    assert seeds.driver[1] != seeds.driver[2]
    # the levels' rails: (h, l) = (0, 0), (1, 0), (1, 1); FFE off; the codes' bits, MSB first
    assert "r_h_1_0 lo h_1_0 100" in deck and "r_h_1_1 vdd h_1_1 100" in deck and "r_l_1_2 vdd l_1_2 100" in deck
    assert "r_l_1_1 lo l_1_1 100" in deck and "r_h1_1_2 lo h1_1_2 100" in deck
    # every device and node name once (seed 1's h1 and seed 11's h must not meet)
    names = [line.split()[0].lower() for line in deck.splitlines() if line and line[0] in "rxvic"]
    assert len(names) == len(set(names))
    assert "rc1_a3 c1_a3 vdd 1k" in deck and "rc1_a4 c1_a4 lo 1k" in deck     # 13 = 01101
    assert "rc2_d0 c2_d0 lo 1k" in deck and "rc2_d4 c2_d4 vdd 1k" in deck     # 30 = 11110
    ports = re.search(r"^xd1_0 (.*)$", deck, re.M).group(1).split()
    assert ports[4:9] == [f"c1_a{b}" for b in (4, 3, 2, 1, 0)] and ports[24:27] == ["lo", "lo", "lo"]
    assert "rload1_2 pad1_2 0 50" in deck and "xesd1_2 pad1_2 0 pad_esd" in deck
    assert ".nodeset v(pad1_0)=0.0000 v(pad1_1)=0.1100 v(pad1_2)=0.2200 v(pad2_0)=0.0000" in deck
    assert "ac lin 1 1e+06 1e+06" in deck and ".options klu" in deck and "gminsteps=0" not in deck


def test_the_replica_groups_come_from_the_zq_cal_level(bench, defs):
    groups = bench.replica_groups(defs)
    assert groups[("C", "c")] == ["xc11", "xc12", "xc13"]
    assert groups[("A", "a")] == ["xa", "xa2", "xa3"] and len(groups[("A", "c")]) == 12
    assert groups[("D", "d")] == ["xd1", "xd2", "xd3"] and groups[("B", "a")] == ["xa"] and groups[("B", "b")] == ["xb"]


def test_a_replica_other_than_the_logics_fails(bench, defs):
    ports, body = defs["zq_cal"]
    one_less = [line for line in body if not line.lower().startswith("xc29 ")]
    with pytest.raises(SpiceError, match="legs on in each step"):
        bench.replica_groups({**defs, "zq_cal": (ports, one_less)})
    mixed = [line.replace("zq_c0", "zq_d0") if line.lower().startswith("xc11 ") else line for line in body]
    with pytest.raises(SpiceError, match="five bits of one leg"):
        bench.replica_groups({**defs, "zq_cal": (ports, mixed)})


def test_the_legs_deck_puts_each_group_at_its_seeds_pin(bench, defs, seeds):
    groups = bench.replica_groups(defs)
    vref = {s: {"C": 0.12 + s * 1e-3, "A": 0.11, "D": 0.07, "B": 0.23} for s in (1, 2)}
    deck, tags = bench.legs_deck(["* header"], seeds, groups, vref)
    assert len(tags) == 2 * 8 * 32
    assert "vz2C z2C 0 0.122" in deck
    # step A's C group at code 5 (00101): twelve legs from the sense node to vss, gates MSB first
    t = tags[(1, "A", "c", 5)]
    lines = [line for line in deck.splitlines() if line.startswith(f"x{t}_")]
    assert len(lines) == 12 and f"vi{t} z1A t{t} 0" in deck
    assert all(line.split()[1:9] == [f"t{t}", "0", "0", "0", "vdd", "0", "vdd", "0"] for line in lines)
    assert {line.split()[-1] for line in lines} == {seeds.legs[1][i] for i in groups[("A", "c")]}
    # a pull-up group from vddq to the pin
    t = tags[(2, "B", "b", 31)]
    assert f"vi{t} vddq t{t} 0" in deck and f"x{t}_xb t{t} z2B vdd vdd vdd vdd vdd 0 {seeds.legs[2]['xb']}" in deck


def test_leg_resistances_known_answer_and_garbage(bench):
    groups = {("C", "c"): ["x1", "x2", "x3"], ("A", "a"): ["y"]}
    vref = {1: {"C": 0.125, "A": 0.115}}
    tags = {(1, "C", "c", 4): "t1", (1, "A", "a", 4): "t2"}
    m = {"it1": 3 * 0.125 / 300.0, "it2": (0.5 - 0.115) / 350.0}
    r = bench.leg_resistances(m, tags, groups, vref, 0.5)
    assert r[1][("C", "c", 4)] == pytest.approx(300.0) and r[1][("A", "a", 4)] == pytest.approx(350.0)
    for bad in ({"it1": m["it1"]}, {**m, "it2": 0.0}, {**m, "it1": -1e-3}):
        with pytest.raises(SpiceError):
            bench.leg_resistances(bad, tags, groups, vref, 0.5)


def driver_measures(s, z, v, freq=1e6):
    """The drivers' measures for seed s: the pad's response to 1 A at each level of a driver of
    resistance z[k] beside 50 ohm and 200 fF, and the levels v[k]."""
    m = {"f_0": freq}
    for k in range(3):
        y = 1 / z[k] + 1 / 50.0 + 2j * math.pi * freq * 200e-15
        m[f"re{s}_{k}"], m[f"im{s}_{k}"] = (1 / y).real, (1 / y).imag
        m[f"v{s}_{k}"] = v[k]
    return m


def test_driver_figures_known_answer_in_both_orders(bench):
    f = bench.driver_figures(driver_measures(3, (48.0, 50.0, 53.0), (0.0, 0.110, 0.216)), 3)
    assert (f["zout_low_ohm"], f["zout_mid_ohm"], f["zout_high_ohm"]) == pytest.approx((48.0, 50.0, 53.0), rel=1e-6)
    assert f["rlm_pct"] == pytest.approx(100 * 0.106 / 0.108)
    g = bench.driver_figures(driver_measures(3, (53.0, 50.0, 48.0), (0.0, 0.106, 0.216)), 3)
    assert (g["zout_low_ohm"], g["zout_high_ohm"]) == pytest.approx((53.0, 48.0), rel=1e-6)
    assert g["rlm_pct"] == pytest.approx(100 * 0.106 / 0.108) and g["level1_mv"] == pytest.approx(106.0)


def test_driver_figures_refuse_missing_garbled_or_misplaced_measures(bench):
    good = driver_measures(1, (48.0, 50.0, 53.0), (0.0, 0.110, 0.216))
    for bad in ({k: v for k, v in good.items() if k != "im1_2"}, {**good, "f_0": 1e9}, {**good, "v1_1": 0.3},
                {k: v for k, v in good.items() if k != "f_0"}):
        with pytest.raises((SpiceError, ValueError)):
            bench.driver_figures(bad, 1)


def test_each_seed_has_its_comparator_at_every_step_with_its_trim(bench, seeds):
    vref = {s: {"C": 0.12, "A": 0.11, "D": 0.07, "B": 0.23} for s in (1, 2)}
    units = bench.comparator_units(seeds, vref)
    assert len(units) == 8 and len({u.tag for u in units}) == 8
    assert {u.step for u in units if u.pre == seeds.pre[2]} == set("CADB") and all(u.trim == 0 for u in units)
    assert all(u.ref == seeds.ref[bench.unit_seed(u.tag)] and u.pre == seeds.pre[bench.unit_seed(u.tag)] for u in units)
    assert [u.start for u in units if u.tag == "s1D"] == [0.07]
    trims = {1: {"C": 5, "A": -3, "D": 0, "B": 63}, 2: {"C": -63, "A": 1, "D": 2, "B": -1}}
    again = {u.tag: u.trim for u in bench.comparator_units(seeds, vref, trims)}
    assert again == {"s1C": 5, "s1A": -3, "s1D": 0, "s1B": 63, "s2C": -63, "s2A": 1, "s2D": 2, "s2B": -1}
    assert bench.unit_seed("s17B") == 17
    for bad in ("s1C0", "17B", "s1E"):
        with pytest.raises(ValueError):
            bench.unit_seed(bad)


LINEAR = {(st, t): 1.7e-4 * t for st in zq.STEPS for t in range(-63, 64)}


def test_the_trim_codes_are_the_searchs_on_each_seeds_offsets(bench):
    offsets = {1: {"C": 2.0e-3, "A": -2.0e-3, "D": 0.0, "B": 11.0e-3}, 2: {"C": -0.5e-3, "A": 5e-3, "D": 1e-4, "B": -1e-3}}
    got = bench.trim_codes(offsets, LINEAR)
    assert got[1] == ({"C": 11, "A": -11, "D": 0, "B": 63}, ["B"])       # 11 mV is beyond 63 x 0.17 mV
    assert got[2] == ({"C": -2, "A": 29, "D": 0, "B": -5}, [])


def test_the_logics_trim_records_are_read_per_step_and_garbage_fails(bench):
    rec = {"zq_a": 1, "zq_trim_a": -4, "zq_trim_b": 63, "zq_trim_c": 0, "zq_trim_d": 7}
    assert bench.logic_trims(rec) == {"A": -4, "B": 63, "C": 0, "D": 7}
    for bad in ({k: v for k, v in rec.items() if k != "zq_trim_d"}, {**rec, "zq_trim_c": 64}, {**rec, "zq_trim_a": "4"},
                {**rec, "zq_trim_b": -64}):
        with pytest.raises(SpiceError):
            bench.logic_trims(bad)


def test_trim_check_figures_pick_the_worst_in_both_orders(bench):
    pred = {(1, "C"): 0.1e-3, (2, "C"): 0.05e-3}
    for meas in ({(1, "C"): 0.12e-3, (2, "C"): -0.3e-3}, {(1, "C"): -0.3e-3, (2, "C"): 0.07e-3}):
        (diff, kd), (big, kb) = bench.trim_check_figures(pred, meas)
        worst = max(pred, key=lambda k: abs(meas[k] - pred[k]))
        assert kd == worst and diff == pytest.approx(abs(meas[worst] - pred[worst]))
        assert big == pytest.approx(0.3e-3) and meas[kb] == pytest.approx(-0.3e-3)
    with pytest.raises(ValueError):
        bench.trim_check_figures(pred, {(1, "C"): 0.0})
    with pytest.raises(ValueError):
        bench.trim_check_figures({}, {})


def _bare_bench(bench, tmp_path, seeds, vddq=0.5):
    """A Bench without its netlist: the attributes that offsets(), logic() and check_trim() use."""
    b = bench.Bench.__new__(bench.Bench)
    b.folder, b.corner, b.vdd, b.vddq, b.log = tmp_path, "tt", 0.7, vddq, open(tmp_path / "log.txt", "w")
    b.seeds, b.base, b.cpu = seeds, ["* base"], {}
    import threading
    b.lock = threading.Lock()
    return b


def _servo_log(deck, shift=lambda tag, t: 0.0, offset=1e-3):
    """A DC run's echoes for every unit of deck: the pin at vref - (offset - the trim's shift)."""
    out = []
    for line in deck.splitlines():
        m = re.match(r"^xc(\S+) \S+ \S+ 0 ((?:\S+ ){12})vdd ", line)
        if not m:
            continue
        tag, pins = m.group(1), m.group(2).split()
        tp = int("".join("1" if x == "vdd" else "0" for x in pins[:6]), 2)
        tn = int("".join("1" if x == "vdd" else "0" for x in pins[6:]), 2)
        t = tp - tn
        vr = float(re.search(rf"^vxr{re.escape(tag)} \S+ 0 (\S+)$", deck, re.M).group(1))
        off = offset - shift(tag, t)
        out += [f"MEAS off{tag} {off:.9g}", f"MEAS vr{tag} {vr:.9g}", f"MEAS ir{tag} 0", f"MEAS res{tag} 0.15",
                f"MEAS ren{tag} 0.15"]
        if re.search(rf"MEAS n{re.escape(tag)}_pb", deck):
            out += [f"MEAS n{tag}_{n} 0.1" for n in zq.DC_NODES + zq.OUT_NODES]
    return "\n".join(out) + "\n"


def test_a_seeds_own_table_scales_the_side_its_first_decision_picks(bench):
    # a seed whose trim is 1.2 times the nominal's on tp, measured at +10; the tn side stays nominal
    got = bench.seed_table(LINEAR, {"C": (10, 1.2 * 10 * 1.7e-4), "A": (-4, -0.8 * 4 * 1.7e-4),
                                    "D": (1, 1.7e-4), "B": (-63, -63 * 1.7e-4)})
    assert got[("C", 20)] == pytest.approx(1.2 * 20 * 1.7e-4) and got[("C", -20)] == pytest.approx(-20 * 1.7e-4)
    assert got[("A", -30)] == pytest.approx(-0.8 * 30 * 1.7e-4) and got[("A", 30)] == pytest.approx(30 * 1.7e-4)
    assert got[("D", 5)] == pytest.approx(5 * 1.7e-4) and got[("C", 0)] == 0.0
    assert LINEAR[("C", 20)] == pytest.approx(20 * 1.7e-4)          # the nominal table itself untouched
    # a shift of the wrong sign (a trim that runs the wrong way), none, or not a number fails
    for bad in ((10, -1.7e-3), (10, 0.0), (10, float("nan")), (0, 1e-4)):
        with pytest.raises(SpiceError):
            bench.seed_table(LINEAR, {"C": bad, "A": (1, 1.7e-4), "D": (1, 1.7e-4), "B": (1, 1.7e-4)})


def test_the_strength_codes_are_the_searchs_on_the_nominal_table_or_one_step(bench):
    offsets = {1: {"C": 2.0e-3, "A": -2.0e-3, "D": 1e-5, "B": -1e-5}, 2: {"C": -0.5e-3, "A": 5e-3, "D": 0.0, "B": 20e-3}}
    got = bench.strength_codes(offsets, LINEAR)
    assert got[1] == {"C": 11, "A": -11, "D": 1, "B": -1}
    assert got[2] == {"C": -2, "A": 29, "D": -1, "B": 63}


def test_the_bench_runs_the_nominal_table_then_each_seed_at_trim_0(bench, seeds, tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    b = _bare_bench(bench, tmp_path, seeds)
    vref = {1: {"C": 0.12, "A": 0.11, "D": 0.07, "B": 0.23}, 2: {"C": 0.124, "A": 0.114, "D": 0.071, "B": 0.233}}
    decks_run = {}

    def fake_run(deck, name):
        decks_run[name] = deck
        b.cpu[name] = 1.0
        seed_of = {"driver_cmp_nominal": None, "driver_cmp0": 1, "driver_cmp1": 2, "driver_str0": 1, "driver_str1": 2}[name]
        strength = {None: 1.0, 1: 1.0, 2: 1.2}[seed_of]      # seed 2's own trim 1.2 times the nominal's
        return _servo_log(deck, shift=lambda tag, t: strength * 1.7e-4 * t,
                          offset={None: 0.2e-3, 1: 2.0e-3, 2: -1.0e-3}[seed_of])
    b.run = fake_run
    with ThreadPoolExecutor(max_workers=2) as pool:
        offsets, rec, nodeset, tables = b.offsets(vref, pool)
    nominal = decks_run["driver_cmp_nominal"]
    # the nominal cell (no seed's copy), inn at the seeds' mean reference, t = 0 and +-TABLE_CODES a step
    assert "zq_pre_" not in nominal and " zq_pre" in nominal and nominal.startswith("* ZQ") and "* base" in nominal
    assert "vxrC0 vrC0 0 0.122" in nominal and "vxrB0 vrB0 0 0.2315" in nominal
    assert len(re.findall(r"^xc\S+ ", nominal, re.M)) == 4 * (1 + 2 * len(zq.TABLE_CODES))
    # every seed: its own copy, its own references, four units at trim 0, the nominal's start
    seed2 = decks_run["driver_cmp1"]
    assert seeds.pre[2] in seed2 and seeds.pre[1] not in seed2 and "vxrs2D vrs2D 0 0.071" in seed2
    assert len(re.findall(r"^xcs2[CADB] \S+ \S+ 0 (0 ){12}vdd ", seed2, re.M)) == 4 and seed2.count(".nodeset") == 4
    assert offsets == {1: pytest.approx({st: 2.0e-3 for st in zq.STEPS}), 2: pytest.approx({st: -1.0e-3 for st in zq.STEPS})}
    assert rec["trim"][("C", 10)] == pytest.approx(1.7e-3) and rec["trim"][("D", -63)] == pytest.approx(-63 * 1.7e-4)
    assert rec["offset"]["A"] == pytest.approx(0.2e-3) and set(nodeset) == set(zq.STEPS)
    # each seed's own trim: at the code the search reaches on the nominal table (2 mV / 0.17 mV:
    # +11 for seed 1; -1 mV: -5 for seed 2), the seed's table scaled on that side
    str2 = decks_run["driver_str1"]
    assert seeds.pre[2] in str2 and re.search(r"^xcs2C \S+ \S+ 0 (0 ){6}0 0 0 vdd 0 vdd ", str2, re.M)    # -5 on tn
    assert re.search(r"^xcs1C \S+ \S+ 0 0 0 vdd 0 vdd vdd (0 ){6}", decks_run["driver_str0"], re.M)      # +11 on tp
    assert tables[1][("C", 30)] == pytest.approx(30 * 1.7e-4) and tables[2][("C", -30)] == pytest.approx(-1.2 * 30 * 1.7e-4)
    assert tables[2][("C", 30)] == pytest.approx(30 * 1.7e-4)          # the side not picked stays nominal

    # the logic's views: each seed's own offsets and the nominal table
    seen = {}

    def fake_logic(path, folder, mode):
        seen[Path(path).parent.name] = view_read(path)
        s = int(Path(path).parent.name[4:])
        return {"zq_a": 13, "zq_b": 12, "zq_c": 12, "zq_d": 11, "zq_fail": 0, "zq_trim_a": -s, "zq_trim_b": 63,
                "zq_trim_c": 11 * s, "zq_trim_d": 0}
    from icdqlink import logicsim
    from model import view as mview

    def view_read(path):
        return mview.read(path, "zq")
    legs = {s: {(st, leg, c): 2000.0 / (1 + c) for st in zq.STEPS for leg in mview.LEGS_OF_STEP[st] for c in range(32)}
            for s in (1, 2)}
    old = (logicsim.run, logicsim.compile_tb)
    logicsim.run, logicsim.compile_tb = fake_logic, lambda folder: None
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            codes, found = b.logic(vref, legs, offsets, tables, pool)
    finally:
        logicsim.run, logicsim.compile_tb = old
    assert codes[1] == ({"zq_a": 13, "zq_b": 12, "zq_c": 12, "zq_d": 11}, 0)
    # each step's trim from its own record (a swap of steps would show)
    assert found == {1: {"C": 11, "A": -1, "D": 0, "B": 63}, 2: {"C": 22, "A": -2, "D": 0, "B": 63}}
    assert seen["zq_s2"]["zq_offset"]["C"] == pytest.approx(-1.0e-3) and seen["zq_s1"]["zq_offset"]["B"] == pytest.approx(2.0e-3)
    assert seen["zq_s2"]["zq_trim"] == pytest.approx(tables[2]) and seen["zq_s1"]["zq_trim"] == pytest.approx(rec["trim"])
    assert seen["zq_s2"]["zq_trim"][("B", -10)] == pytest.approx(-1.2 * 10 * 1.7e-4) and seen["zq_s1"]["zq_vref"]["D"] == pytest.approx(0.07)
    assert seen["zq_s1"]["vddq"] == 0.5 and seen["zq_s1"]["corner"] == "tt"

    # --check-trim: each seed again at its own trim codes, against the table's residual
    trims = {1: {"C": 11, "A": 11, "D": 11, "B": 11}, 2: {"C": -5, "A": -5, "D": -6, "B": -5}}
    decks_run.clear()

    def fake_check(deck, name):
        decks_run[name] = deck
        b.cpu[name] = 1.0
        off = {"driver_chk0": 2.0e-3, "driver_chk1": -1.0e-3}[name]
        return _servo_log(deck, shift=lambda tag, t: 1.8e-4 * t, offset=off)
    b.run = fake_check
    with ThreadPoolExecutor(max_workers=2) as pool:
        got = b.check_trim(vref, offsets, trims, {1: rec["trim"], 2: tables[2]}, nodeset, pool)
    assert re.search(r"^xcs2D \S+ \S+ 0 (0 ){6}0 0 0 vdd vdd 0 vdd ", decks_run["driver_chk1"], re.M)    # -6 on tn
    assert got[(1, "C")] == (pytest.approx(2.0e-3 - 11 * 1.7e-4), pytest.approx(2.0e-3 - 11 * 1.8e-4))
    assert got[(2, "D")] == (pytest.approx(-1.0e-3 + 1.2 * 6 * 1.7e-4), pytest.approx(-1.0e-3 + 6 * 1.8e-4))


def test_the_sign_off_passes_seeds_1_to_32_its_sigma_and_supplies(bench, monkeypatch, tmp_path):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    cells.write_text(netlist_text())
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells), "SIGNOFF_DIR": str(tmp_path / "run"),
           "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "0.665", "SIGNOFF_VDDQ": "0.475", "SIGNOFF_TEMP": "105",
           "SIGNOFF_VT_SIGMA": "0.015"}
    for k, v in env.items():
        monkeypatch.setenv(k, v)
    seen = {}

    def fake_init(self, folder, header_line, netlist, corner, vdd, vddq, seed_list, sigma, log=None):
        seen.update(folder=folder, header=header_line, corner=corner, vdd=vdd, vddq=vddq, seeds=list(seed_list),
                    sigma=sigma)
        raise SpiceError("stop here")

    monkeypatch.setattr(bench.Bench, "__init__", fake_init)
    with pytest.raises(SpiceError, match="stop here"):
        bench.main([])
    assert seen["seeds"] == list(range(1, 33)) and seen["sigma"] == 0.015 and seen["corner"] == "ss"
    assert seen["vdd"] == 0.665 and seen["vddq"] == 0.475
    monkeypatch.setenv("SIGNOFF_VDDQ", "0.525")                  # a row's `at`: the views name the condition
    with pytest.raises(SpiceError, match="stop here"):
        bench.main(["--nominal"])
    assert seen["corner"] == "ss_vdd0.665_vddq0.525_temp105" and seen["vddq"] == 0.525
    monkeypatch.setenv("SIGNOFF_VDDQ", "0.475")
    seen.clear()
    with pytest.raises(SpiceError, match="stop here"):
        bench.main(["--nominal"])            # the sign-off's own run: seed 0, no draws
    assert seen["seeds"] == [0] and seen["sigma"] == 0.0 and seen["corner"] == "ss" and seen["vddq"] == 0.475
    with pytest.raises(SpiceError, match="--nominal"):
        monkeypatch.delenv("SIGNOFF_HEADER")
        bench.main(["--nominal", "--seeds", "3"])
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert seen["header"] == f".include {header}" and Path(seen["folder"]) == tmp_path / "run"
    for args in (["--seeds", "4"], ["--cwire", "3e-16"], ["--vdd", "0.7"], ["--vddq", "0.5"], ["--temp", "0"]):
        with pytest.raises(SpiceError, match="design runs|sign-off"):
            bench.main(args)
    monkeypatch.setenv("SIGNOFF_VT_SIGMA", "")
    with pytest.raises(SpiceError):
        bench.main([])


def test_a_design_run_takes_its_supplies_and_temperature_in_place_of_the_corners(bench, monkeypatch, tmp_path):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDQ"):
        monkeypatch.delenv(k, raising=False)
    fake_kit(tmp_path / "kit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    seen = {}

    def fake_init(self, folder, header_line, netlist, corner, vdd, vddq, seed_list, sigma, log=None):
        seen.update(folder=Path(folder), header=header_line, corner=corner, vdd=vdd, vddq=vddq, seeds=list(seed_list))
        raise SpiceError("stop here")

    monkeypatch.setattr(bench.Bench, "__init__", fake_init)
    with pytest.raises(SpiceError, match="stop here"):
        bench.main(["--nominal", "--corner", "tt", "--vdd", "0.665", "--vddq", "0.525", "--temp", "0"])
    assert seen["corner"] == "tt_vdd0.665_vddq0.525_temp0"          # the name its zq views carry
    assert seen["vdd"] == 0.665 and seen["vddq"] == 0.525 and seen["seeds"] == [0]
    h = seen["header"]
    assert ".temp 0\n" in h and ".param vdd=0.665\n" in h and "vddq=0.525" in h and "rscale=1 " in h
    assert "7nm_TT.pm" in h and "vddq=0.5 " not in h
    assert seen["folder"].name == "driver_tt_vdd_0.665_vddq_0.525_temp_0_nominal"
    seen.clear()
    with pytest.raises(SpiceError, match="stop here"):
        bench.main(["--nominal", "--corner", "ss", "--vddq", "0.525"])        # one alone; the rest the corner's
    assert seen["vdd"] == 0.665 and seen["vddq"] == 0.525 and seen["corner"] == "ss_vdd0.665_vddq0.525_temp105"
    assert ".temp 105\n" in seen["header"] and ".param vdd=0.665\n" in seen["header"] and "rscale=1.2" in seen["header"]
    assert seen["folder"].name == "driver_ss_vddq_0.525_nominal"
    seen.clear()
    with pytest.raises(SpiceError, match="stop here"):
        bench.main(["--nominal", "--corner", "ff", "--vdd", "0.735", "--temp", "0"])   # the corner's own values
    assert seen["corner"] == "ff"
    for bad in (["--vdd", "nan"], ["--temp", "inf"]):
        with pytest.raises(SpiceError, match="not finite"):
            bench.main(["--nominal", *bad])


def test_the_report_prints_every_seed_and_counts_the_failed_ones(bench):
    class B:
        seeds = type("S", (), {"seeds": [1, 2]})()
    codes = {1: ({"zq_a": 13, "zq_b": 12, "zq_c": 12, "zq_d": 11}, 0), 2: ({"zq_a": 13, "zq_b": 12, "zq_c": 12, "zq_d": 31}, 1)}
    fig = {"zout_high_ohm": 50.0, "zout_mid_ohm": 49.0, "zout_low_ohm": 48.0, "rlm_pct": 98.0,
           "level0_mv": 0.0, "level1_mv": 110.0, "level2_mv": 216.0}
    off = {s: {st: 1e-3 * s for st in "CADB"} for s in (1, 2)}
    trims = bench.trim_codes(off, LINEAR)
    log = []
    out = bench.report(B(), off, {1: LINEAR, 2: LINEAR}, trims, codes, {1: fig, 2: {**fig, "zout_low_ohm": 60.0}},
                       log=type("L", (), {"write": lambda self, t: log.append(t), "flush": lambda self: None})())
    names = [n for n, _, _ in out]
    assert names.count("zout_low_ohm") == 2 and names[-1] == "zq_fail_seeds" and out[-1][1] == 1
    assert [v for n, v, _ in out if n == "zout_low_ohm"] == [48.0, 60.0]     # the failed seed still measured
    assert [v for n, v, _ in out if n == "zq_code_d"] == [11, 31]
    assert any("ended in the failure flag" in t and "2" in t for t in log)
    assert [v for n, v, _ in out if n == "zq_trim_c"] == [5, 11] and names.count("zq_trim_b") == 2   # 1 and 2 mV / 0.17 mV
    assert any("residual by the table (mV) C +1.000/+5/+0.150" in t for t in log)
    assert any("offsets at trim 0 +1.00 to +2.00 mV" in t and "trim codes C +5..+11" in t for t in log)
    with pytest.raises(SpiceError):
        bench.report(B(), off, {1: LINEAR, 2: LINEAR}, trims, codes, {1: fig, 2: {**fig, "rlm_pct": float("nan")}},
                     log=type("L", (), {"write": lambda self, t: None, "flush": lambda self: None})())


def test_seeded_copies_of_a_small_hierarchy():
    text = """.subckt leaf a b
NM1 a b 0 0 nmos_lvt nfin=1 l=21n
NM2 b a 0 0 pmos_lvt nfin=1 l=21n
R1 a b 1k
.ends
.subckt mid a b
X1 a b leaf
X2 b a leaf
.ends
.subckt top a b
Xm a b mid
+ 
.ends
"""
    defs = seeded.parse(text)
    out, names = seeded.unique(defs, "top", "s7")
    assert names[()] == "top_s7" and names[("xm", "x1")] == "leaf_s7_xm_x1" and names[("xm", "x2")] == "leaf_s7_xm_x2"
    assert out.count(".subckt leaf_") == 2 and "Xm a b mid_s7_xm" in out
    drawn, d = seeded.draw(out, np.random.default_rng(7), 0.015)
    assert len(d) == 4 and len(set(d)) == 4 and drawn.count("delvtrand=") == 4
    assert d == list(np.random.default_rng(7).normal(0, 0.015, 4))
    with pytest.raises(ValueError):
        seeded.draw(drawn, np.random.default_rng(7), 0.015)           # a line drawn twice
    with pytest.raises(ValueError):
        seeded.unique(seeded.parse(".subckt top a\nX1 a nothere\n.ends\n"), "top", "s1")
    with pytest.raises(ValueError):
        seeded.unique(seeded.parse(".subckt top a\nX1 a top\n.ends\n"), "top", "s1")


def test_the_legs_sense_currents_are_read_by_name_and_garbage_fails(bench):
    tags = {(1, "C", "c", 0): "1Cc0", (2, "B", "b", 31): "2Bb31"}
    log = "n.x1.nm0#di = 1.0e-01\nvi1cc0#branch = 3.097581e-07\nvz1c#branch = -1e-3\nvi2bb31#branch = 2.5e-03\n"
    assert bench.sense_currents(log, tags) == {"i1Cc0": pytest.approx(3.097581e-07), "i2Bb31": pytest.approx(2.5e-3)}
    assert "i2Bb31" not in bench.sense_currents(log.replace("vi2bb31", "vi2bb3"), tags)   # missing: left out
    for bad in (log.replace("2.5e-03", "2.5e-0x"), log + "vi1cc0#branch = 1e-07\n", log.replace("2.5e-03", "nan")):
        with pytest.raises(SpiceError):
            bench.sense_currents(bad, tags)


def test_a_seed_deck_without_an_operating_point_is_tried_once_from_no_guess(bench, seeds, tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    b = _bare_bench(bench, tmp_path, seeds)
    vref = {s: {"C": 0.12, "A": 0.11, "D": 0.07, "B": 0.23} for s in (1, 2)}
    nodeset = {st: {n: 0.1 for n in zq.DC_NODES + zq.OUT_NODES} | {"pin": 0.1, "vr": 0.1} for st in zq.STEPS}
    names = []

    def flaky(deck, name):
        names.append(name)
        if name == "driver_cmp1" and ".nodeset" in deck:
            raise SpiceError("driver_cmp1: ngspice failed (exit 1): Error: Transient op failed, timestep too small")
        b.cpu[name] = 1.0
        return _servo_log(deck, offset=2e-3)
    b.run = flaky
    with ThreadPoolExecutor(max_workers=1) as pool:
        got = b.servo(bench.comparator_units(seeds, vref), nodeset, pool, "driver_cmp")
    assert sorted(names) == ["driver_cmp0", "driver_cmp1", "driver_cmp1_retry"]
    assert got[2] == pytest.approx({st: 2e-3 for st in zq.STEPS})

    def broken(deck, name):
        raise SpiceError(f"{name}: ngspice failed (exit 1): Error: unknown subckt")
    b.run = broken
    with ThreadPoolExecutor(max_workers=1) as pool:
        with pytest.raises(SpiceError, match="unknown subckt"):
            b.servo(bench.comparator_units(seeds, vref), nodeset, pool, "driver_cmp")

    def always(deck, name):
        raise SpiceError(f"{name}: ngspice failed (exit 1): Error: Transient op failed, timestep too small")
    b.run = always
    with ThreadPoolExecutor(max_workers=1) as pool:
        with pytest.raises(SpiceError, match="timestep too small"):
            b.servo(bench.comparator_units(seeds, vref), nodeset, pool, "driver_cmp")
