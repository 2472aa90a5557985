"""Tests of the model's noise from the circuit's devices (model/noise.py) on inputs with known
answers: the subcircuit's devices read from a netlist, the values of its resistors, equation (1)
on a known ISF and density, the decisions' probit fit (a known sigma recovered from seeded
synthetic decisions, apart from twice it, the sign, garbled counts), the trip point between two
levels, the slicer's gain and ISF from synthetic waveforms, the mirror nodes, the densities read
from a log, the eye's noise as the stage assembles it, and the strobe jitter's two terms that the
ISF runs leave out (the pads' and the coupled inputs', each with a known answer)."""
import math

import numpy as np
import pytest

from icdqlink.spice import SpiceError
from model import noise, stage

NETLIST = """* a test netlist
.subckt other a b
R1 a b 1k
.ends
.subckt strongarm inp inn ck_b q q_b vdd vss
NMT tail ck_b vdd vdd pmos_lvt nfin=12 l=21n
NM1 x1 inp tail vdd pmos_lvt nfin=8 l=21n
R3 ap bn {10k*rscale} m=1
C1 x1 vss {cwire*cscale} m=1
.ends
"""


def test_subckt_reads_ports_devices_and_resistors():
    ports, devices, resistors = noise.subckt(NETLIST, "strongarm")
    assert ports == ["inp", "inn", "ck_b", "q", "q_b", "vdd", "vss"]
    assert [d["name"] for d in devices] == ["NMT", "NM1"]
    assert devices[1] == {"name": "NM1", "d": "x1", "g": "inp", "s": "tail", "b": "vdd", "model": "pmos_lvt", "nfin": 8.0}
    assert resistors == [{"name": "R3", "a": "ap", "b": "bn", "value": "{10k*rscale}"}]


def test_subckt_refuses_a_missing_cell_or_a_garbled_device():
    with pytest.raises(SpiceError):
        noise.subckt(NETLIST, "nocell")
    with pytest.raises(SpiceError):
        noise.subckt(NETLIST.replace("nfin=8 l=21n", "l=21n"), "strongarm")


def test_values_with_suffixes_and_parameters():
    params = {"rscale": 1.2, "cscale": 0.8}
    assert noise.value("{10k*rscale}", params) == pytest.approx(12e3)
    assert noise.value("{30f*cscale}", params) == pytest.approx(24e-15)
    assert noise.value("50", params) == pytest.approx(50.0)
    assert noise.value("1meg", params) == pytest.approx(1e6)
    with pytest.raises(SpiceError):
        noise.value("{10k*nokit}", params)


def test_header_params_and_temperature():
    params, temp = noise.header_params(".temp 105\n.param vdd=0.665\n.param rscale=1.2\n")
    assert temp == 105.0 and params == {"vdd": 0.665, "rscale": 1.2}
    with pytest.raises(SpiceError):
        noise.header_params(".param vdd=0.7\n")


def test_variance_of_a_known_isf_and_density():
    # one device, h = 1e15 V/C for 10 ps, S = 4e-24 A^2/Hz: var = h^2 S / 2 x 10 ps = 2e-5 V^2
    h = np.full((1, 10), 1e15)
    s = np.full((1, 10), 4e-24)
    assert noise.variance(h, s, 1e-12) == pytest.approx(2e-5)
    # per-instant widths, and two devices adding
    assert noise.variance(np.vstack([h, h]), np.vstack([s, s]), np.full(10, 1e-12)) == pytest.approx(4e-5)
    # twice the density, twice the variance; twice the ISF, four times
    assert noise.variance(h, 2 * s, 1e-12) == pytest.approx(4e-5)
    assert noise.variance(2 * h, s, 1e-12) == pytest.approx(8e-5)


def test_variance_refuses_garbled_input():
    h, s = np.ones((1, 4)), np.ones((1, 4))
    with pytest.raises(SpiceError):
        noise.variance(h, np.ones((1, 3)), 1e-12)
    with pytest.raises(SpiceError):
        noise.variance(h, -s, 1e-12)
    with pytest.raises(SpiceError):
        noise.variance(h * np.nan, s, 1e-12)
    with pytest.raises(SpiceError):
        noise.variance(h, s, 0.0)


def decisions(sigma, mu, levels, n, seed):
    rng = np.random.default_rng(seed)
    p = np.array([0.5 * (1 + math.erf((x - mu) / (sigma * math.sqrt(2)))) for x in levels])
    return rng.binomial(n, p)


@pytest.mark.parametrize("sigma", [1e-3, 2e-3])
def test_probit_recovers_a_known_sigma(sigma):
    levels = np.arange(-6e-3, 6.1e-3, 1e-3)
    ones = decisions(sigma, 0.7e-3, levels, 200, seed=12)
    fit, mu = noise.probit_sigma(levels, ones, np.full(len(levels), 200))
    assert fit == pytest.approx(sigma, rel=0.12)          # 2,600 decisions: a few % of sigma
    assert mu == pytest.approx(0.7e-3, abs=0.2e-3)


def test_probit_tells_a_sigma_from_twice_it():
    levels = np.arange(-6e-3, 6.1e-3, 1e-3)
    n = np.full(len(levels), 200)
    a, _ = noise.probit_sigma(levels, decisions(1e-3, 0.0, levels, 200, seed=3), n)
    b, _ = noise.probit_sigma(levels, decisions(2e-3, 0.0, levels, 200, seed=3), n)
    assert 1.7 < b / a < 2.3


def test_probit_refuses_the_wrong_sign_and_garbled_counts():
    levels = np.arange(-6e-3, 6.1e-3, 1e-3)
    n = np.full(len(levels), 200)
    ones = decisions(1e-3, 0.0, levels, 200, seed=5)
    with pytest.raises(SpiceError):
        noise.probit_sigma(levels, ones[::-1], n)                  # ones falling as the input rises
    with pytest.raises(SpiceError):
        noise.probit_sigma(levels[::-1], ones, n)                  # levels not increasing
    with pytest.raises(SpiceError):
        noise.probit_sigma(levels, ones[:-1], n)                   # counts that do not match
    with pytest.raises(SpiceError):
        noise.probit_sigma(levels, n + 1, n)                       # more ones than decisions
    with pytest.raises(SpiceError):
        noise.probit_sigma(levels, (levels > 0) * n, n)            # no level between all-0 and all-1


def test_trip_point_between_two_levels_in_both_directions():
    levels = np.array([-8e-3, 0.0, 8e-3, 16e-3])
    # linear outputs 10 V/V about a trip at +3 mV; the late decisions follow their sign
    lin = 10 * (levels - 3e-3)
    assert noise.trip_point(levels, np.sign(lin), lin) == pytest.approx(3e-3)
    lin = 10 * (levels + 5e-3)
    assert noise.trip_point(levels, np.sign(lin), lin) == pytest.approx(-5e-3)
    with pytest.raises(SpiceError):
        noise.trip_point(levels, -np.sign(lin), -lin)              # 1 then 0
    with pytest.raises(SpiceError):
        noise.trip_point(levels, np.ones(4), lin)                  # no change over the comb


T_CK = noise.SL_EDGE + noise.SL_EVAL * 125e-12 + 5e-12


def synthetic_slicer(gain, isf_x1, isf_an, up=None, down=None):
    """Waveforms of the injection run: the clock falls at T_CK (the measured evaluation's), every
    output grows as exp((t - T_CK) / 2 ps) from its own departure, so the references' and each
    injected copy's outputs at any instant are their departures times the common growth."""
    t = np.arange(0.0, T_CK + 100e-12, 0.05e-12)
    grow = np.exp(np.clip(t - T_CK, 0, None) / 2e-12) * 1e-6
    w = {"time": t, "v(cke)": np.where(t < T_CK, 0.7, 0.0)}
    up = gain * noise.SL_DELTA / 2 if up is None else up
    down = gain * noise.SL_DELTA / 2 if down is None else down
    dep = {"bal": 0.0, "p": up, "m": -down}
    tags = []
    for node, isf in (("x1", isf_x1), ("an", isf_an)):
        for j, h in enumerate(isf):
            dep[f"{node}{j}"] = h * noise.SL_Q
            tags.append(f"{node}{j}")
    for tag, d in dep.items():
        w[f"v(xs{tag}.ap)"] = 0.3 + 0.5 * d * grow * 1e6
        w[f"v(xs{tag}.an)"] = 0.3 - 0.5 * d * grow * 1e6
    return t, w, tags


def test_slicer_gain_and_isf_from_known_departures():
    isf_x1, isf_an = [-1e15, -3e15, -2e15], [-5e15, -4e15, -1e15]
    t, w, tags = synthetic_slicer(50.0, isf_x1, isf_an)
    gain, isf, t_ck, t_obs = noise.slicer_figures(t, w, tags, [0, 1, 2], 0.7)
    assert t_ck == pytest.approx(T_CK, abs=0.1e-12) and t_obs > t_ck
    # every output is observed at t_obs, after the same growth
    growth = math.exp((t_obs - T_CK) / 2e-12)
    assert gain == pytest.approx(50.0 * growth, rel=0.01)
    assert isf["x1"] == pytest.approx(np.array(isf_x1) * growth, rel=0.01)
    assert isf["an"] == pytest.approx(np.array(isf_an) * growth, rel=0.01)


def test_slicer_refuses_references_that_are_not_linear():
    t, w, tags = synthetic_slicer(50.0, [1e15], [1e15], up=0.05 * noise.SL_DELTA, down=0.05 * noise.SL_DELTA / 0.3)
    with pytest.raises(SpiceError):
        noise.slicer_figures(t, w, tags, [0], 0.7)


def test_mirror_nodes_weigh_the_opposite_and_supplies_nothing():
    isf = {"x1": np.array([1.0, 2.0]), "an": np.array([3.0, 4.0])}
    assert noise.node_isf("x2", isf) == pytest.approx([-1.0, -2.0])
    assert noise.node_isf("AP", isf) == pytest.approx([-3.0, -4.0])
    assert noise.node_isf("vdd", isf) == pytest.approx([0.0, 0.0])
    assert noise.node_isf("tail", isf) == pytest.approx([0.0, 0.0])


class LogContext:
    def __init__(self, log):
        self.log = log

    def includes(self, *levels):
        return [".include header", ".include cells"]

    def run(self, deck, name):
        self.deck = deck
        return self.log


POINTS = [[("nmos_lvt", 4, 0.3, 0.5, 0.0, 0.0), ("nmos_lvt", 4, 0.2, 0.5, 0.0, 0.0)],
          [("pmos_lvt", 2, 0.4, 0.1, 0.7, 0.7), ("pmos_lvt", 2, 0.5, 0.1, 0.7, 0.7)]]


def test_device_noise_reads_each_density_and_alters_each_bias():
    log = "SID 0 0 1e-24\nSID 1 0 2e-24\nSID 0 1 3e-24\nSID 1 1 4e-24\n"
    ctx = LogContext(log)
    s = noise.device_noise(ctx, POINTS)
    assert s == pytest.approx(np.array([[1e-24, 3e-24], [2e-24, 4e-24]]))
    assert "alter vd0 dc = 0.200000" in ctx.deck and "alter vg1 dc = 0.100000" in ctx.deck
    assert ctx.deck.count("noise v(d") == 4


@pytest.mark.parametrize("log", ["SID 0 0 1e-24\nSID 1 0 2e-24\nSID 0 1 3e-24\n",
                                 "SID 0 0 1e-24\nSID 1 0 2e-24\nSID 0 1 3e-24\nSID 1 1 x\n",
                                 "SID 0 0 1e-24\nSID 1 0 2e-24\nSID 0 1 3e-24\nSID 1 1 -4e-24\n"])
def test_device_noise_refuses_a_missing_or_garbled_density(log):
    with pytest.raises(SpiceError):
        noise.device_noise(LogContext(log), POINTS)


def test_the_eyes_noise_adds_the_pad_in_quadrature_at_its_own_threshold():
    eyes = stage.eye_noise([{"sigma": 3e-3}, {"sigma": 4e-3}], 0.15e-3)
    assert eyes["lower"] == pytest.approx(math.hypot(3e-3, 0.15e-3))
    assert eyes["upper"] == pytest.approx(math.hypot(4e-3, 0.15e-3))
    with pytest.raises(SpiceError):
        stage.eye_noise([{"sigma": 3e-3}], 0.15e-3)


def jitter_events(cell4=(1.0, 2.0, 3.0, 4.0), cell=(0.5, 0.6, 0.7, 0.8), rx=(5.0, 6.0), clock=(7.0, 8.0), up=True):
    """Events as strobe_jitter gives them, variances in units of 1e-26 s^2: (sel 0 rising, sel 0
    falling, sel 1 rising, sel 1 falling) for the cells, (rising, falling) for the receiver, and
    (ke, ko) for the clock buffers, ke after a line output going `up`."""
    u = 1e-26
    ev = {"delay_cell4_0": [("lo", 1e-11, True, cell4[0] * u), ("lo", 7e-11, False, cell4[1] * u)],
          "delay_cell4_1": [("lo", 1e-11, True, cell4[2] * u), ("lo", 7e-11, False, cell4[3] * u)],
          "delay_cell_0": [("lo", 1e-11, True, cell[0] * u), ("lo", 7e-11, False, cell[1] * u)],
          "delay_cell_1": [("lo", 1e-11, True, cell[2] * u), ("lo", 7e-11, False, cell[3] * u)],
          "strobe_rx": [("lo", 1e-11, True, rx[0] * u), ("lo", 7e-11, False, rx[1] * u)],
          "clock": [("ke", 2e-11, up, clock[0] * u), ("ko", 8e-11, not up, clock[1] * u)]}
    return ev


BITS = (4, 5, 3, 5, 4, 5, 2, 5, 4, 5, 3, 5, 4, 5, 1, 5, 0, 1)


def expected(code, up, cell4=(1.0, 2.0, 3.0, 4.0), cell=(0.5, 0.6, 0.7, 0.8), rx=(5.0, 6.0), clock=7.0):
    total = clock + (rx[0] if up else rx[1])
    for i, bit in enumerate(BITS):
        sel = (code >> bit) & 1
        rising = up if i % 2 == 0 else not up
        table = cell if bit in (0, 1) else cell4
        total += table[2 * sel + (0 if rising else 1)]
    return math.sqrt(total * 1e-26)


@pytest.mark.parametrize("code", [0, 17, 63, 0b101010])
def test_path_jitter_sums_every_stage_at_its_select_bit_and_direction(code):
    even, odd = noise.path_jitter(jitter_events(), BITS, code)
    assert even == pytest.approx(expected(code, True))
    ev = jitter_events()
    # the odd slicers' clock: the other direction through every stage, and its own buffer's event
    total_odd = expected(code, False, clock=8.0)
    assert odd == pytest.approx(total_odd)
    # the line's direction taken from the clock buffers' event, either way
    even_down, _ = noise.path_jitter(jitter_events(up=False), BITS, code)
    assert even_down == pytest.approx(expected(code, False))
    assert noise.path_jitter(ev, BITS, code, extra_var=9e-26)[0] == pytest.approx(
        math.sqrt(expected(code, True) ** 2 + 9e-26))


def test_path_jitter_refuses_a_missing_edge():
    ev = jitter_events()
    ev["delay_cell4_1"] = ev["delay_cell4_1"][:1]           # its falling edge not measured
    with pytest.raises(SpiceError):
        noise.path_jitter(ev, BITS, 63)
    ev = jitter_events()
    ev["clock"] = ev["clock"][1:]
    with pytest.raises(SpiceError):
        noise.path_jitter(ev, BITS, 0)


def test_lattice_pulses_carry_their_charge_on_the_lattice():
    line = noise.lattice_pulse("x", "0", "n", 10.3e-12, 10e-18)
    values = [float(v) for v in line.split("pwl(")[1].rstrip(")").split()]
    t, i = np.array(values[0::2]), np.array(values[1::2])
    assert float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2) == pytest.approx(10e-18, rel=1e-6)
    assert np.allclose(np.round(t[1:] / noise.JT_STEP) * noise.JT_STEP, t[1:], atol=1e-18)
    assert abs(noise.on_lattice(10.3e-12) - 10.3e-12) <= noise.JT_STEP / 2 + 1e-18


def test_coupling_capacitor_read_from_the_receiver():
    text = ".subckt strobe_rx in_p in_n out out_b vdd vss\nR1 in_p vss {50*rscale}\nC1 in_p ap {30f*cscale} m=1\n.ends\n"
    assert noise.coupling_cap(text, {"cscale": 1.2, "rscale": 1.0}) == pytest.approx(36e-15)
    with pytest.raises(SpiceError):
        noise.coupling_cap(text.replace("in_p ap", "in_x ap"), {"cscale": 1.2})


def test_path_jitter_takes_the_unit_stages_as_delay_cell4_where_they_were_not_measured():
    ev = jitter_events()
    del ev["delay_cell_0"], ev["delay_cell_1"]
    even, _ = noise.path_jitter(ev, BITS, 17)
    assert even == pytest.approx(expected(17, True, cell=(1.0, 2.0, 3.0, 4.0)))


class FileContext:
    """The two files that strobe_extra_variance reads from its context: the header and the cells."""

    def __init__(self, folder, header, netlist):
        self.header, self.netlist = folder / "header.spice", folder / "cells.spice"
        self.header.write_text(header)
        self.netlist.write_text(netlist)


RX_CELLS = ".subckt strobe_rx in_p in_n out out_b vdd vss\nR1 in_p vss {50*rscale}\nC1 in_p ap {30f*cscale} m=1\n.ends\n"


# The variances are some 1e-26 s^2: every comparison below is relative (abs=0), since pytest's
# default absolute tolerance of 1e-12 would pass any of them.
def extra_context(tmp_path, temp=105.0, cscale=1.2, cells=RX_CELLS):
    return FileContext(tmp_path, f".temp {temp:g}\n.param cscale={cscale:g}\n.param rscale=1.0\n", cells)


def test_strobe_extra_variance_pads_term_is_two_pads_over_the_slope_squared(tmp_path):
    # the pads' term alone: the variance with the pads' noise less that without, 2 sigma_pad^2 / slope^2
    ctx, slope = extra_context(tmp_path), 8e9                    # 8 mV a ps
    for sigma_pad in (1e-3, 3e-3):
        pads = noise.strobe_extra_variance(ctx, sigma_pad, slope) - noise.strobe_extra_variance(ctx, 0.0, slope)
        assert pads == pytest.approx(2 * sigma_pad ** 2 / slope ** 2, rel=1e-9, abs=0)
    # 2 mV on each pad at 8 mV/ps: 2 x (0.25 ps)^2 = 0.125 ps^2
    pads = noise.strobe_extra_variance(ctx, 2e-3, slope) - noise.strobe_extra_variance(ctx, 0.0, slope)
    assert pads == pytest.approx(0.125e-24, rel=1e-9, abs=0)


def test_strobe_extra_variance_coupling_term_is_two_kt_over_c(tmp_path):
    # the coupled inputs' term alone (no pad noise): 2 kT / C over the slope squared, C = 30 fF x cscale
    slope = 5e9
    hot = noise.strobe_extra_variance(extra_context(tmp_path, temp=105.0, cscale=1.2), 0.0, slope)
    assert hot == pytest.approx(2 * 1.380649e-23 * 378.15 / 36e-15 / slope ** 2, rel=1e-9, abs=0)
    # kT/C: 0.381 mV rms on each input at 105 C and 36 fF; two inputs, 0.539 mV over 5 mV/ps
    assert 1e12 * math.sqrt(hot) == pytest.approx(0.1077, abs=2e-4)
    cold = noise.strobe_extra_variance(extra_context(tmp_path, temp=0.0, cscale=0.8), 0.0, slope)
    assert cold == pytest.approx(2 * 1.380649e-23 * 273.15 / 24e-15 / slope ** 2, rel=1e-9, abs=0)
    # both terms add: neither stands in for the other
    both = noise.strobe_extra_variance(extra_context(tmp_path, temp=105.0, cscale=1.2), 2e-3, slope)
    assert both == pytest.approx(hot + 2 * (2e-3) ** 2 / slope ** 2, rel=1e-9, abs=0)
    # a slope twice as steep: a quarter of the variance
    assert noise.strobe_extra_variance(extra_context(tmp_path), 2e-3, 2 * slope) == pytest.approx(both / 4, rel=1e-9, abs=0)


def test_strobe_extra_variance_refuses_a_flat_slope_or_missing_inputs(tmp_path):
    with pytest.raises(SpiceError):
        noise.strobe_extra_variance(extra_context(tmp_path), 1e-3, 0.0)
    with pytest.raises(SpiceError):
        noise.strobe_extra_variance(extra_context(tmp_path), 1e-3, -5e9)
    with pytest.raises(SpiceError):
        noise.strobe_extra_variance(FileContext(tmp_path, ".param cscale=1\n", RX_CELLS), 1e-3, 5e9)
    with pytest.raises(SpiceError):
        noise.strobe_extra_variance(extra_context(tmp_path, cells=RX_CELLS.replace("in_p ap", "in_x ap")), 1e-3, 5e9)


# ------------------------------------------------------------------ every noisy device counted once

SUM_NETLIST = """* a cell for the sum
.subckt strongarm inp inn ck_b trim3 trim2 trim1 trim0 q q_b vdd vss
NM1 x1 inp tail vdd pmos_lvt nfin=8 l=21n
NM2 x2 inn tail vdd pmos_lvt nfin=8 l=21n
NMP3 ap an vdd vdd pmos_lvt nfin=4 l=21n
NMT tail ck_b vdd vdd pmos_lvt nfin=12 l=21n
.ends
"""


def test_the_slicers_sigma_is_the_root_of_every_noisy_devices_share():
    # NM1 (x1), NM2 (x2, x1's mirror) and NMP3 (ap, an's mirror) reach the decision; NMT does not
    parts = {"nm1": 1e-6, "nm2": 3e-6, "nmp3": 5e-6}
    assert noise.slicer_sigma(SUM_NETLIST, parts) == pytest.approx(3e-3, rel=1e-12)
    assert [d["name"] for d in noise.noisy_devices(noise.subckt(SUM_NETLIST, "strongarm")[1])] == ["NM1", "NM2", "NMP3"]


def test_the_slicers_sigma_refuses_a_device_dropped_or_foreign():
    with pytest.raises(SpiceError, match="missing \\['nm2'\\]"):
        noise.slicer_sigma(SUM_NETLIST, {"nm1": 1e-6, "nmp3": 5e-6})
    with pytest.raises(SpiceError, match="not the cell's \\['nmt'\\]"):
        noise.slicer_sigma(SUM_NETLIST, {"nm1": 1e-6, "nm2": 3e-6, "nmp3": 5e-6, "nmt": 1e-6})
    with pytest.raises(SpiceError):
        noise.slicer_sigma(SUM_NETLIST, {"nm1": 1e-6, "nm2": -3e-6, "nmp3": 5e-6})
    with pytest.raises(SpiceError):
        noise.slicer_sigma(SUM_NETLIST, {"nm1": float("nan"), "nm2": 3e-6, "nmp3": 5e-6})


def test_the_slicer_noise_sums_through_the_once_each_check():
    # the stage's sum goes through slicer_sigma, whatever the parts it is handed
    import inspect
    src = inspect.getsource(noise.slicer_noise)
    assert "slicer_sigma(netlist_text, parts)" in src and "sum(parts.values())" not in src


def test_subckt_reads_a_vectored_instances_devices_by_their_whole_names():
    text = """.subckt strongarm inp inn ck_b trim3 trim2 trim1 trim0 q q_b vdd vss
NM1[1] x1 inp tail vdd pmos_lvt nfin=2 l=21n
NM1[0] x1 inp tail vdd pmos_lvt nfin=2 l=21n
.ends
"""
    _, devices, _ = noise.subckt(text, "strongarm")
    assert [d["name"] for d in devices] == ["NM1[1]", "NM1[0]"]
    assert devices[0]["d"] == "x1" and devices[0]["model"] == "pmos_lvt" and devices[0]["nfin"] == 2.0
    assert noise.slicer_sigma(text, {"nm1[1]": 4e-6, "nm1[0]": 5e-6}) == pytest.approx(3e-3)
