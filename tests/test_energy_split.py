"""The lane's energy split by block and supply (icdqlink.lanefig: PARTS, split_energy,
split_figures) on currents of known answer, the deck written out one level down
(icdqlink.lane.expand, expand_deck), and the bench's assembly of it (benches/lane.py:
split_deck on benches/lane.sp, the waves it records)."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from icdqlink import lane, lanefig
from icdqlink.spice import SpiceError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lane as bench  # noqa: E402

VDD, VDDQ = 0.7, 0.5
T0, T1 = 0.2e-9, 1.2e-9                 # the window: 16 UI, 24 payload bits at 24 Gb/s
BITS = 24


def grid(seed=3):
    t = np.cumsum(np.random.default_rng(seed).uniform(0.2e-12, 2e-12, 1200))
    return np.concatenate(([0.0], t[t < 1.5e-9], [1.5e-9]))


def known_record(t):
    """Every part draws a constant current of its own (mA = 1 + its index / 10, unequal), on its
    sense source where it has one, each source delivers the sum of its parts' (ngspice's sign:
    negative), the pads sit at known voltages and the pad parts carry known currents."""
    data = {"time": t}
    per_source = {}
    for k, part in enumerate(lanefig.PARTS):
        ma = 1.0 + k / 10
        if part.sensed:
            data[f"i(vs_{part.name})"] = np.full_like(t, 1e-3 * ma)
        per_source[part.source] = per_source.get(part.source, 0.0) + ma
    for source, _ in lanefig.SUPPLIES:
        data[f"i({source})"] = np.full_like(t, -1e-3 * per_source[source])
    data["v(pad_a)"] = np.full_like(t, 0.20)
    data["v(pad_b)"] = np.full_like(t, 0.15)
    for k, part in enumerate(lanefig.PAD_PARTS):
        data[f"i(vs_{part.name})"] = np.full_like(t, 1e-3 * (0.5 + k))
    return data


def expected_part_pj(part, k):
    rail = {"vdd": VDD, "vddq": VDDQ}[part.rail]
    return 1e12 * rail * 1e-3 * (1.0 + k / 10) / 24e9


def split(data, vdd=VDD, vddq=VDDQ, parts=lanefig.PARTS, **kw):
    sources, drawn, pads = lanefig.split_energy(data, vdd, vddq, T0, T1, parts=parts)
    total = lanefig.supply_energy(data, vdd, vddq, T0, T1)
    return lanefig.split_figures(sources, drawn, pads, total, T1 - T0, BITS, parts=parts, **kw)


def test_each_part_its_known_energy_and_the_parts_add_up():
    figures = split(known_record(grid()))
    for k, part in enumerate(lanefig.PARTS):
        # tight enough that a factor of 2, or the other rail (0.5 / 0.7), is far outside
        assert figures[f"energy_part_{part.name}_pj_per_bit"] == pytest.approx(expected_part_pj(part, k), rel=1e-9)
    driver_vddq = sum(expected_part_pj(p, k) for k, p in enumerate(lanefig.PARTS)
                      if p.group == "driver" and p.rail == "vddq")
    assert figures["energy_driver_vddq_pj_per_bit"] == pytest.approx(driver_vddq, rel=1e-9)
    whole = sum(expected_part_pj(p, k) for k, p in enumerate(lanefig.PARTS))
    groups = [v for k, v in figures.items() if re.fullmatch(r"energy_(driver|serializer|receiver|strobe|clocks)_vddq?_pj_per_bit", k)]
    assert sum(groups) == pytest.approx(whole, rel=1e-9)
    assert figures["energy_vdd_pj_per_bit"] + figures["energy_vddq_pj_per_bit"] == pytest.approx(whole, rel=1e-9)
    assert abs(figures["energy_split_remainder_pj_per_bit"]) < 1e-9 * whole


def test_the_pad_parts_are_what_the_blocks_dissipate_or_the_driver_delivers():
    figures = split(known_record(grid()))
    ma = {p.name: 0.5 + k for k, p in enumerate(lanefig.PAD_PARTS)}
    pj = lambda v, i_ma: 1e12 * v * 1e-3 * i_ma / 24e9
    assert figures["energy_termination_pj_per_bit"] == pytest.approx(
        pj(0.20, ma["a_termination"]) + pj(0.15, ma["b_termination"]), rel=1e-9)
    assert figures["energy_equaliser_pj_per_bit"] == pytest.approx(
        pj(0.20, ma["a_equaliser"]) + pj(0.15, ma["b_equaliser"]), rel=1e-9)
    # the driver's sense current flows from the pad into its pad pin: a positive current there
    # is power taken from the pad, so delivered power is negative
    assert figures["energy_driver_pad_pj_per_bit"] == pytest.approx(-pj(0.20, ma["a_driver_pad"]), rel=1e-9)
    # pad parts are of the driver's vddq share, not added: the remainder does not see them
    assert abs(figures["energy_split_remainder_pj_per_bit"]) < 1e-9


def test_the_window_is_the_one_passed():
    t = grid()
    data = known_record(t)
    ramp = (t > (T0 + T1) / 2).astype(float)            # every current doubles in the window's second half
    for key in list(data):
        if key.startswith("i("):
            data[key] = data[key] * (1 + ramp)
    figures = split(data)
    part = lanefig.PARTS[0]
    assert figures[f"energy_part_{part.name}_pj_per_bit"] == pytest.approx(1.5 * expected_part_pj(part, 0), rel=2e-3)


def test_the_rails_exchanged_at_the_call_miss_the_known_answer():
    figures = split(known_record(grid()), vdd=VDDQ, vddq=VDD)
    k, part = next((k, p) for k, p in enumerate(lanefig.PARTS) if p.rail == "vdd")
    got = figures[f"energy_part_{part.name}_pj_per_bit"]
    assert got == pytest.approx(expected_part_pj(part, k) * VDDQ / VDD, rel=1e-9)
    assert abs(got / expected_part_pj(part, k) - 1) > 0.2


def test_a_part_at_the_wrong_rail_or_under_another_source_is_refused():
    data = known_record(grid())
    swapped = tuple(lanefig.Part(p.name, p.source, "vddq" if p.name == "b_dac" else p.rail, p.group, p.where, p.sensed)
                    for p in lanefig.PARTS)
    with pytest.raises(ValueError, match="b_dac"):
        split(data, parts=swapped)
    # a part measured as the whole of a source that feeds another part too
    whole = tuple(lanefig.Part(p.name, p.source, p.rail, p.group, p.where, p.sensed and p.name != "b_dac_q")
                  for p in lanefig.PARTS)
    with pytest.raises(ValueError, match="whole of vddqb"):
        split(data, parts=whole)
    # two vdd parts exchanged between the vdd sources that feed them: each source is left off
    moved = tuple(lanefig.Part(p.name, "vdda" if p.name == "b_dac" else "vddb" if p.name == "a_slicers" else p.source,
                               p.rail, p.group, p.where, p.sensed) for p in lanefig.PARTS)
    with pytest.raises(SpiceError, match="vdda|vddb"):
        split(data, parts=moved)


def test_a_missing_part_or_a_part_counted_twice_fails_the_sum():
    data = known_record(grid())
    without = tuple(p for p in lanefig.PARTS if p.name != "a_serializer")
    with pytest.raises(SpiceError, match="add up"):
        split(data, parts=without)
    doubled = lanefig.PARTS + (lanefig.Part("a_serializer", "vdda", "vdd", "serializer"),)
    with pytest.raises(SpiceError, match="split has parts"):
        split(data, parts=doubled)
    # a part's current read twice over (a factor of 2)
    twice = dict(data, **{"i(vs_a_serializer)": 2 * data["i(vs_a_serializer)"]})
    with pytest.raises(SpiceError, match="add up"):
        split(twice)
    # a current 10 % off its part (about 0.6 % of the whole) is caught at the stated tolerance (0.1 %)
    data["i(vs_b_slicers)"] = data["i(vs_b_slicers)"] * 1.1
    with pytest.raises(SpiceError, match="add up"):
        split(data)


@pytest.mark.parametrize("case", ["missing", "nan", "pad"])
def test_a_missing_or_garbled_current_fails(case):
    data = known_record(grid())
    if case == "missing":
        del data["i(vs_st_div)"]
        with pytest.raises(SpiceError, match="vs_st_div"):
            split(data)
    elif case == "nan":
        data["i(vs_st_div)"][50] = np.nan
        with pytest.raises(ValueError):
            split(data)
    else:
        del data["v(pad_b)"]
        with pytest.raises(SpiceError, match="pad_b"):
            split(data)


def test_a_garbled_or_short_waveform_file_fails(tmp_path):
    names = ["i(vdda)", "i(vs_a_driver)"]
    good = " time i(vdda) i(vs_a_driver)\n 0 -1e-3 1e-3\n 1e-12 -1e-3 1e-3\n"
    (tmp_path / "w.txt").write_text(good)
    assert read_wrdata(tmp_path / "w.txt", names)["i(vs_a_driver)"][0] == 1e-3
    (tmp_path / "w.txt").write_text(good.replace(" i(vs_a_driver)\n", "\n", 1).replace(" 1e-3\n", "\n"))
    with pytest.raises(SpiceError, match="no column"):
        read_wrdata(tmp_path / "w.txt", names)
    (tmp_path / "w.txt").write_text(good + " 2e-12 -1e-3 1.0e-3x\n")
    with pytest.raises(SpiceError, match="garbled"):
        read_wrdata(tmp_path / "w.txt", names)


# ---------------------------------------------------------------- the deck written out one level down

MID = """* a test level
.subckt mid in out vdd vddq vss
x1 in m vdd vss buf
X2 m out vdd
+ vss buf
c1 m vss {cwire*cscale}
x3 out vddq vss leg
.ends mid
"""


def test_an_instance_written_out_names_its_nodes_and_blocks_as_ngspice_does():
    cards = lane.expand("xm a b vdd_a vddq_a 0 mid", MID, {"vdd": {"x1": "p1", "x2": "p2"}})
    assert cards[0].startswith("*")
    assert cards[1:] == ["vs_p1 vdd_a s_p1 0", "vs_p2 vdd_a s_p2 0",
                         "xm.x1 a xm.m s_p1 0 buf", "xm.x2 xm.m b s_p2 0 buf",
                         "c.xm.c1 xm.m 0 {cwire*cscale}", "xm.x3 b vddq_a 0 leg"]


def test_a_supply_left_partly_unsensed_or_a_wrong_child_is_refused():
    with pytest.raises(SpiceError, match="x2 draws from vdd"):
        lane.expand("xm a b vdd_a vddq_a 0 mid", MID, {"vdd": {"x1": "p1"}})
    with pytest.raises(SpiceError, match="x3"):
        lane.expand("xm a b vdd_a vddq_a 0 mid", MID, {"vdd": {"x1": "p1", "x2": "p1", "x3": "p1"}})
    with pytest.raises(SpiceError, match="no port"):
        lane.expand("xm a b vdd_a vddq_a 0 mid", MID, {"vcc": {"x1": "p1"}})
    with pytest.raises(SpiceError, match="fed from"):
        lane.expand("xm a b vdd_a vddq_a 0 mid", MID, {"vdd": {"x1": "p1", "x2": "p1"}, "vddq": {"x3": "p1"}})
    with pytest.raises(SpiceError, match="sensed and blocks left"):
        lane.expand("xm a b vdd_a vddq_a 0 mid", MID, {"vdd": {"x1": "p1", "x2": None}})
    # a port whose blocks are all left on it (a part measured at its own source) is allowed
    cards = lane.expand("xm a b vdd_a vddq_a 0 mid", MID, {"vddq": {"x3": None}})
    assert "xm.x3 b vddq_a 0 leg" in cards and not any(c.startswith("vs_") for c in cards)
    with pytest.raises(SpiceError, match="nodes for the 5 ports"):
        lane.expand("xm a b vdd_a 0 mid", MID, {})
    with pytest.raises(SpiceError, match="only X, C and R"):
        lane.expand("xm a b vdd_a vddq_a 0 mid", MID.replace("c1 m vss", "m1 m vss vss vss nmos\nc1 m vss"), {})
    with pytest.raises(SpiceError, match="no .subckt"):
        lane.expand("xm a b vdd_a vddq_a 0 other", MID, {})
    with pytest.raises(SpiceError, match="no .ends"):
        lane.expand("xm a b vdd_a vddq_a 0 mid", MID.replace(".ends mid", ""), {})


def test_the_deck_replaces_each_named_instance_once():
    deck = "title\nv1 vdd_a 0 1\nxm a b vdd_a\n+ vddq_a 0 mid\nr1 a 0 1k\n.end\n"
    out = lane.expand_deck(deck, {"mid": MID}, {"xm": {"vdd": {"x1": "p1", "x2": "p2"}}})
    assert "xm a b" not in out and "xm.x1 a xm.m s_p1 0 buf" in out and "r1 a 0 1k" in out
    with pytest.raises(SpiceError, match="no instance"):
        lane.expand_deck(deck, {"mid": MID}, {"xq": {}})
    with pytest.raises(SpiceError, match="twice"):
        lane.expand_deck(deck + "xm a b vdd_a vddq_a 0 mid\n", {"mid": MID}, {"xm": {}})


# ---------------------------------------------------------------- the bench's assembly

def deck_cards(text):
    return [c for _, c in lane._cards(text)]


def test_every_part_has_one_sense_from_its_own_supply_and_nothing_else_draws_from_a_supply():
    deck = bench.split_deck((ROOT / "benches" / "lane.sp").read_text())
    cards = deck_cards(deck)
    supply_net = {c.split()[0].lower(): c.split()[1] for c in cards
                  if c.split()[0].lower() in dict(lanefig.SUPPLIES)}
    assert set(supply_net) == set(dict(lanefig.SUPPLIES))
    senses = {c.split()[0].lower(): c.split()[1:4] for c in cards if c.lower().startswith("vs_")}
    for part in (*lanefig.PARTS, *lanefig.PAD_PARTS):
        if not part.sensed:
            assert f"vs_{part.name}" not in senses
            continue
        net = supply_net[part.source] if part.rail != "pad" else part.source[2:-1]
        assert senses[f"vs_{part.name}"] == [net, f"s_{part.name}", "0"], part.name
        # and its sensed net feeds some block
        assert sum(f"s_{part.name}" in c.split()[1:] for c in cards) >= 2, part.name
    assert len(senses) == len(lanefig.sense_names()) == 19
    # a supply's net meets only its own source and its parts' senses, or, where one part is the
    # whole of the source, that part's blocks alone: every block that draws from it is in a part
    whole_users = {"vddqa": ["xa.xdrv"], "vddst": ["xst"], "vddqst": ["xst"]}
    assert sorted(whole_users) == sorted(p.source for p in lanefig.PARTS if not p.sensed)
    for source, net in supply_net.items():
        users = [c.split()[0].lower() for c in cards if net in c.split()[1:] and not c.startswith(".")]
        want = whole_users.get(source, [f"vs_{p.name}" for p in lanefig.PARTS if p.source == source])
        assert sorted(users) == sorted([source] + want), net


def test_the_levels_written_out_are_their_own_bodies_with_the_instances_nodes():
    deck = bench.split_deck((ROOT / "benches" / "lane.sp").read_text())
    cards = deck_cards(deck)
    original = deck_cards((ROOT / "benches" / "lane.sp").read_text())
    for inst, name in (("xa", "dq_tx"), ("xb", "dq_rx"), ("xsr", "dqs_rx")):
        assert not any(c.split()[0].lower() == inst for c in cards)
        ports, body = lane.subckt((ROOT / "spice" / f"{name}.sp").read_text(), name)
        outer = dict(zip(ports, next(c for c in original if c.split()[0].lower() == inst).split()[1:-1]))
        mine = [c for c in cards if re.match(rf"^(x|c\.|r\.){re.escape(inst)}\.", c.split()[0].lower())
                or c.split()[0].lower().startswith(f"{inst}.")]
        assert len(mine) == len(body), inst
        for got, card in zip(mine, body):
            gw, bw = got.split(), card.lower().split()
            assert gw[-1] == bw[-1] or (bw[0][0] in "cr" and gw[-1] == card.split()[-1])
            nodes = bw[1:-1] if bw[0][0] == "x" else bw[1:3]
            for g, n in zip(gw[1:len(nodes) + 1], nodes):
                if n in outer:
                    assert g == outer[n] or g.startswith("s_"), (inst, card)
                else:
                    assert g == ("0" if n in ("0", "gnd") else f"{inst}.{n}"), (inst, card)
    # the nodes that the bench reads or starts keep their names
    for node in ("xb.sin", "xb.ck2i", "xb.cke_b", "xb.cko_b", "xb.vr0", "xb.vr3"):
        assert any(node in c.split()[1:] for c in cards), node
    assert any(c.split()[0] == "xsr.xrx" for c in cards)        # its internal ap, an: xsr.xrx.ap, .an


def test_the_bench_records_every_sense_current():
    text = (ROOT / "benches" / "lane.sp").read_text()
    wrdata = re.search(r"^wrdata lane_waves.txt(.*?)^\.endc", text, re.M | re.S).group(1)
    save = re.search(r"^\.save(.*?)^\.tran", text, re.M | re.S).group(1)
    for names in (wrdata, save):
        written = set(re.findall(r"[vi]\([\w.]+\)", names))
        assert set(lanefig.sense_names()) <= written
    assert set(lanefig.sense_names()) <= set(bench.WAVES)
    assert len(lanefig.sense_names()) == 19
