"""Tests of the receive equaliser's place in the project: the cell's netlist (its topology and its
corner scaling), dq_rx's slicers behind it, the lane's eye measured at its output, and the
model's record of it (DC gain, transfer, admittance at the pad) with the responses through it.
Known answers are typed in from the circuit's equations; each test names the slip it catches."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from icdqlink import lanefig, pam3, prbs
from icdqlink.lane import UI
from icdqlink.spice import SpiceError
from model import channel, ctle, responses, stage

ROOT = Path(__file__).resolve().parent.parent


def _lines(path):
    return [l.split() for l in path.read_text().lower().splitlines() if l.strip() and not l.startswith("*")]


def _subckt(path, name):
    body, inside = [], False
    for words in _lines(path):
        if words[0] == ".subckt" and words[1] == name:
            inside, body = True, [words]
        elif inside:
            body.append(words)
            if words[0] == ".ends":
                return body
    raise AssertionError(f"no .subckt {name} in {path}")


# ---------------------------------------------------------------- the cell and its place

def test_the_cell_is_resistors_and_capacitors_between_pad_and_sin():
    text = (ROOT / "cells" / "rx_ctle.sch").read_text()
    values = dict(re.findall(r"\{name=(\w+) value=\"\\\{([^\\]+)\\\}\"", text))
    devices = re.findall(r"^C \{(\S+)\.sym\}", text, re.M)
    # only resistors, capacitors, pins and labels: no FinFET, no source
    assert set(devices) <= {"res", "capa", "iopin", "opin", "ipin", "lab_pin"}
    assert set(values) == {"RS", "CS", "RP"}
    # every value scales with its corner: a resistor without rscale would move the DC gain's
    # ratio nowhere but the zero by 1.2x at ss
    assert values["RS"].endswith("*rscale") and values["RP"].endswith("*rscale")
    assert values["CS"].endswith("*cscale")
    ports = re.findall(r"^C \{(?:io|o|i)pin\.sym\} \S+ \S+ \S+ \S+ \{name=\w+ lab=(\w+)\}", text, re.M)
    assert ports == ["pad", "sin", "vss"]          # the port list others build on


def test_the_cell_netlist_joins_pad_sin_and_vss():
    net = ROOT / "build" / "netlist" / "rx_ctle.spice"
    if not net.is_file():
        pytest.fail("build/netlist/rx_ctle.spice is missing (make netlist)")
    text = net.read_text().lower()
    assert re.search(r"^\*\*\.subckt rx_ctle pad sin vss\s*$", text, re.M)
    rows = {w[0]: w[1:3] for w in (l.split() for l in text.splitlines()) if w and w[0] in ("rs", "cs", "rp")}
    assert rows == {"rs": ["pad", "sin"], "cs": ["pad", "sin"], "rp": ["sin", "vss"]}


def test_dq_rx_puts_every_slicer_behind_the_equaliser():
    body = _subckt(ROOT / "spice" / "dq_rx.sp", "dq_rx")
    eq = [w for w in body if w[-1] == "rx_ctle"]
    assert len(eq) == 1 and eq[0][1:4] == ["pad", "sin", "vss"]
    slicers = [w for w in body if w[-1] == "strongarm"]
    assert len(slicers) == 4 and all(w[1] == "sin" for w in slicers)      # none left on the pad
    assert any(w[0].startswith("c") and w[1:3] == ["sin", "vss"] for w in body)   # sin's wire


def test_the_lane_sending_slice_has_its_equaliser_with_its_slicers_behind_it():
    words = _lines(ROOT / "benches" / "lane.sp")
    eq = [w for w in words if w[-1] == "rx_ctle"]
    # its pad pin on pad_a, or on the net that a 0 V sense source of the energy split feeds from pad_a
    sensed = {w[2]: w[1] for w in words if w[0].startswith("vs_") and w[3:] == ["0"]}
    assert [sensed.get(w[1], w[1]) for w in eq] == ["pad_a"]
    out = eq[0][2]
    slicers = [w for w in words if w[-1] == "strongarm"]
    assert len(slicers) == 4 and all(w[1] == out for w in slicers)
    assert any(w[0].startswith("c") and w[1] == out for w in words)


# ---------------------------------------------------------------- the lane's eye at the slicer input

def test_the_lane_saves_and_reads_the_slicer_input():
    sys.path.insert(0, str(ROOT / "benches"))
    import lane as bench
    assert lanefig.EYE_NODE == "v(xb.sin)"
    assert lanefig.EYE_NODE in bench.WAVES
    text = (ROOT / "benches" / "lane.sp").read_text().lower()
    save = re.search(r"^\.save(.*?)^\.tran", text, re.M | re.S).group(1)
    wr = re.search(r"^wrdata lane_waves\.txt(.*?)^\.endc", text, re.M | re.S).group(1)
    assert "v(xb.sin)" in save and "v(xb.sin)" in wr


def _pam3_record(symbols, low, high, delay):
    """A PAM-3 waveform of the symbols at levels (0, low, high) with 20 ps ramps, symbol k
    centred at delay + (k + 1/2) UI."""
    t = np.arange(0.0, delay + (len(symbols) + 2) * UI, 0.5e-12)
    levels = np.array([0.0, low, high])[np.asarray(symbols)]
    knots_t, knots_v = [0.0], [levels[0]]
    for k, v in enumerate(levels):
        a = delay + k * UI
        knots_t += [a + 1e-12, a + 21e-12]
        knots_v += [knots_v[-1], v]
    return t, np.interp(t, knots_t, knots_v)


def test_the_lane_eye_is_measured_on_the_slicer_input_not_the_pad():
    sys.path.insert(0, str(ROOT / "benches"))
    import lane as bench
    symbols = pam3.encode(prbs.prbs7(120 * 3 // 2, seed=0x7F))
    delay = bench.T_CLOCK + bench.TX_LATENCY + 0.5e-9
    t, sin = _pam3_record(symbols, 0.096, 0.192, delay)          # at the slicer input, 96 mV steps
    _, pad = _pam3_record(symbols, 0.125, 0.250, delay)          # at the pad, 125 mV steps
    data = {"time": t, lanefig.EYE_NODE: sin, "v(pad_b)": pad}
    _, pam = bench.measure_eye(data, symbols, 16, 96)
    # 96 mV less the two ramps' overlap at the best instant: far from 125
    assert 80 < pam.eye_height_mv < 97
    data = {"time": t, lanefig.EYE_NODE: pad, "v(pad_b)": sin}
    _, pam = bench.measure_eye(data, symbols, 16, 96)
    assert pam.eye_height_mv > 105
    with pytest.raises(KeyError):
        bench.measure_eye({"time": t, "v(pad_b)": pad}, symbols, 16, 96)


# ---------------------------------------------------------------- the model's record

def _rc(f, rs=900.0, cs=206e-15, rp=3000.0, cl=1e-15):
    s = 2j * np.pi * f
    z1 = rs / (1 + s * rs * cs)
    z2 = rp / (1 + s * rp * cl)
    return z2 / (z1 + z2), 1 / (z1 + z2)


def test_the_record_gives_dc_gain_pad_capacitance_and_high_frequency_gain():
    f = 25e6 * np.arange(1, 3201)
    h, y = _rc(f)
    rec = ctle.figures(0.125, 0.125 * 3000 / 3900, f, h, y)
    assert rec["gain"] == pytest.approx(3000 / 3900, rel=1e-9)
    # at 1 GHz the series arm and the shunt give Im(Y) / w, worked from the equation above
    _, y1 = _rc(np.array([1e9]))
    assert ctle.pad_capacitance(rec) == pytest.approx(y1.imag[0] / (2 * np.pi * 1e9), rel=1e-3, abs=0)
    assert 3e-15 < ctle.pad_capacitance(rec) < 12e-15
    # the shelf: 8 GHz sits near CS / (CS + CL) = 0.995, 2.2 dB above the DC gain of -2.28 dB
    assert ctle.gain_db(rec, 8e9) - 20 * np.log10(rec["gain"]) == pytest.approx(2.2, abs=0.15)
    # the pad's capacitance of a swapped shunt (RP in series, RS to ground) differs
    h2, y2 = _rc(f, rs=3000.0, rp=900.0)
    swapped = ctle.pad_capacitance(ctle.figures(0.125, 0.125 * 900 / 3900, f, h2, y2))
    assert abs(swapped - ctle.pad_capacitance(rec)) > 2 * ctle.pad_capacitance(rec)


def test_the_record_refuses_what_no_passive_divider_gives():
    f = 25e6 * np.arange(1, 3201)
    h, y = _rc(f)
    with pytest.raises(SpiceError):
        ctle.figures(0.125, 0.25, f, h, y)             # gain 2
    with pytest.raises(SpiceError):
        ctle.figures(0.125, -0.01, f, h, y)            # sign swapped
    with pytest.raises(SpiceError):
        ctle.figures(0.0, 0.0, f, h, y)                # no operating point
    with pytest.raises(SpiceError):
        ctle.figures(0.125, 0.1, f, h, -y)             # an active input
    bad = h.copy()
    bad[7] = np.nan
    with pytest.raises(SpiceError):
        ctle.figures(0.125, 0.1, f, bad, y)
    with pytest.raises(SpiceError):
        ctle.figures(0.125, 0.1, f, h[:-1], y)


def test_the_responses_pass_through_the_equaliser():
    # a one-port-pair matched line of zero length: S21 = 1, so the response at the slicer input
    # is the equaliser's alone (with the terminations' division)
    f = 25e6 * np.arange(1, 3201)
    s = np.zeros((f.size, 4, 4), complex)
    s[:, 0, 1] = s[:, 1, 0] = 1.0
    ntwk = channel.network(f, s)
    loads = {"r_drv": 50.0, "c_tx": 0.0, "r_term": 50.0, "c_rx": 0.0}
    h, y = _rc(f)
    rec = ctle.figures(0.125, 0.125 * 3000 / 3900, f, h, y)
    assert responses.equaliser(f, None) == (1.0, 0.0)
    h_eq, y_eq = responses.equaliser(f, rec)
    assert np.allclose(h_eq, h) and np.allclose(y_eq, y)
    z, _ = responses.terminations(f, loads, y_eq)
    z0, _ = responses.terminations(f, loads)
    # the equaliser's conductance at DC (1 / 3.9 kohm) lowers the termination: 50 || 3900
    assert abs(z[1][0]) == pytest.approx(1 / (1 / 50 + 1 / 3900), rel=2e-3)
    assert abs(z0[1][0]) == pytest.approx(50.0, rel=2e-3)
    v_pad = channel.transfer(ntwk, z, source=0, port=1)
    low = np.abs(v_pad * h_eq)[0] / np.abs(v_pad)[0]
    assert low == pytest.approx(3000 / 3900, rel=2e-3)
    other = {"f": f[::-1], "h": h, "y": y, "gain": rec["gain"]}
    with pytest.raises(SpiceError):
        responses.equaliser(f, other)


def test_the_slicers_codes_are_their_thresholds_at_their_input():
    dac = np.arange(64) * 0.5 / 128                  # an ideal DAC, VDDQ = 0.5
    assert stage._nominal(dac, 0.5) == [16, 16, 48, 48]
    # through a DC gain of 0.75 the thresholds at the slicers' input are 46.9 and 140.6 mV
    assert stage._nominal(dac, 0.5, 0.75) == [12, 12, 36, 36]
    done = {"refdac": dac, "ctle": {"gain": 0.75}}
    assert stage._at_slicer(done, 0.5) == [12, 12, 36, 36]


def test_the_design_benches_read_the_equalisers_dc_gain_from_its_netlist():
    sys.path.insert(0, str(ROOT / "benches"))
    import rxdeck
    text = (".subckt rx_ctle pad sin vss\nRS pad sin {1.3k*rscale} m=1\nCS pad sin {100f*cscale} m=1\n"
            "RP sin vss {7.2k*rscale} m=1\n.ends\n")
    assert rxdeck.ctle_dc_gain(text) == pytest.approx(7.2 / 8.5, rel=1e-12)
    assert rxdeck.nominal_codes(7.2 / 8.5) == (14, 14, 41, 41)
    assert rxdeck.nominal_codes(1.0) == (16, 16, 48, 48)
    # the resistors swapped give another gain, not the same one
    swapped = text.replace("RS pad sin {1.3k", "RS pad sin {7.2k").replace("RP sin vss {7.2k", "RP sin vss {1.3k")
    assert rxdeck.ctle_dc_gain(swapped) == pytest.approx(1.3 / 8.5, rel=1e-12)
    for bad in (text.replace("rx_ctle", "other"), text.replace("{7.2k*rscale}", "{7.2k}"),
                text.replace("RP sin vss", "RP sin pad")):
        with pytest.raises(SpiceError):
            rxdeck.ctle_dc_gain(bad)
    with pytest.raises(SpiceError):
        rxdeck.nominal_codes(1.3)
