"""Tests of the model's channel code (model/channel.py): scikit-rf's step response superposed over
an input, against known answers (an attenuator, a pure delay, a first-order RC low-pass with its
closed-form pulse response), the terminated transfer of equation (1) against circuits solved in
closed form, and garbled inputs, which must fail."""
import numpy as np
import pytest

from icdqlink import channel as ch
from icdqlink.spice import SpiceError
from model import channel as mch

PULSE = dict(amplitude=0.5, width=62.5e-12, edge=12e-12, start=100e-12)
DF = 10e6
F = DF * np.arange(1, 10001)          # 10 MHz ... 100 GHz, as the channel bench's .ac writes it


def pulse_through(h, f=F):
    t, s = mch.step_response(f, h)
    x = mch.sampled(0.0, t[1] - t[0], lambda u: ch.pulse_wave(u, **PULSE), 1e-9)
    return mch.response(t, s, 0.0, x)


def first_order_pulse(t, fc, amplitude, width, edge, start):
    """Closed-form response of 1 / (1 + j f / fc) (an RC, tau = 1 / (2 pi fc)) to the trapezoid:
    four ramps, each giving g(t) = t - tau (1 - exp(-t / tau)) for t > 0."""
    tau = 1.0 / (2 * np.pi * fc)

    def g(x):
        return np.where(x > 0, x - tau * (1 - np.exp(-np.maximum(x, 0) / tau)), 0.0)

    t1 = start
    return amplitude / edge * (g(t - t1) - g(t - t1 - edge) - g(t - t1 - width) + g(t - t1 - width - edge))


def test_step_of_an_attenuator_settles_at_its_gain():
    t, s = mch.step_response(F, np.full(F.size, 0.5 + 0j))
    assert abs((t[1] - t[0]) - 1 / (t.size * DF)) < 1e-6 * (t[1] - t[0])
    assert s[t > 50e-12].mean() == pytest.approx(0.5, abs=2e-3)
    assert abs(s[t < -50e-12]).max() < 5e-3


def test_attenuator_passes_the_pulse_scaled():
    t, y = pulse_through(np.full(F.size, 0.5 + 0j))
    p = 0.5 * ch.pulse_wave(t, **PULSE)
    assert y.max() == pytest.approx(0.25, rel=0.02)
    assert ch.pulse_error_pct(t, p, t, y) < 1.0
    assert ch.pulse_error_pct(t, p, *pulse_through(np.full(F.size, 0.25 + 0j))) > 20


def test_pure_delay_moves_the_pulse_later_and_keeps_it():
    tau = 300e-12
    t, y = pulse_through(np.exp(-2j * np.pi * F * tau))
    t_half = t[np.argmax(y >= 0.25)]
    assert t_half == pytest.approx(106e-12 + tau, abs=0.5e-12)
    late = ch.pulse_wave(t - tau, **PULSE)
    assert ch.pulse_error_pct(t, late, t, y) < 1.0
    # a delay of the wrong sign (an advance) lands 600 ps away: far off
    t2, y2 = pulse_through(np.exp(+2j * np.pi * F * tau))
    assert t2[np.argmax(y2 >= 0.25)] == pytest.approx(106e-12 - tau, abs=0.5e-12)


def test_first_order_rc_matches_its_closed_form_pulse():
    fc = 5e9
    t, y = pulse_through(1 / (1 + 1j * F / fc))
    window = (t > -0.2e-9) & (t < 1.5e-9)
    exact = first_order_pulse(t[window], fc, **PULSE)
    assert ch.pulse_error_pct(t[window], exact, t, y) < 0.3
    # half the bandwidth is far off
    t2, y2 = pulse_through(1 / (1 + 1j * F / (fc / 2)))
    assert ch.pulse_error_pct(t[window], exact, t2, y2) > 5


def test_edge_response_of_a_ramp_through_a_delay():
    tau = 200e-12
    t, s = mch.step_response(F, np.exp(-2j * np.pi * F * tau))
    dt = t[1] - t[0]
    shape_t = dt * np.arange(-40, 41)
    shape = np.clip(0.5 + shape_t / 20e-12, 0, 1)        # a 20 ps linear edge, 50 % at 0
    tr, y = mch.edge_response(t, s, shape_t, shape)
    assert np.interp(tau, tr, y) == pytest.approx(0.5, abs=0.01)
    assert np.interp(tau + 5e-12, tr, y) == pytest.approx(0.75, abs=0.01)
    assert np.interp(tau - 5e-12, tr, y) == pytest.approx(0.25, abs=0.01)
    with pytest.raises(SpiceError):                       # not on the grid
        mch.edge_response(t, s, shape_t * 1.5, shape)


def test_terminated_transfer_of_a_thru():
    # a matched thru (S21 = S12 = 1): the source behind Zs into a load ZL gives ZL / (Zs + ZL)
    s = np.zeros((F.size, 2, 2), complex)
    s[:, 0, 1] = s[:, 1, 0] = 1.0
    thru = mch.network(F, s)
    for zs, zl in ((50.0, 50.0), (25.0, 100.0), (100.0, 25.0)):
        h = mch.transfer(thru, [zs, zl], source=0, port=1)
        assert h == pytest.approx(np.full(F.size, zl / (zs + zl)), abs=1e-12)
    # a capacitor at the load: a single pole at 1 / (2 pi (Zs || R) C)
    c = 200e-15
    zl = 1 / (1 / 50 + 2j * np.pi * F * c)
    h = mch.transfer(thru, [50.0, zl], source=0, port=1)
    assert h == pytest.approx(0.5 / (1 + 2j * np.pi * F * 25 * c), rel=1e-9)


def test_terminated_transfer_picks_the_port_and_the_source():
    # an attenuator with unequal directions: the transfer read backwards is the other one
    s = np.zeros((F.size, 2, 2), complex)
    s[:, 1, 0], s[:, 0, 1] = 0.5, 0.25
    net = mch.network(F, s)
    assert mch.transfer(net, [50.0, 50.0], 0, 1) == pytest.approx(np.full(F.size, 0.25))
    assert mch.transfer(net, [50.0, 50.0], 1, 0) == pytest.approx(np.full(F.size, 0.125))


def test_s_from_port_voltages():
    v = np.zeros((F.size, 2, 2), complex)
    v[:, 0, 0] = v[:, 1, 1] = 0.5          # matched ports
    v[:, 1, 0] = v[:, 0, 1] = 0.25         # 6 dB between them
    s = mch.s_from_port_voltages(v)
    assert s[0] == pytest.approx(np.array([[0, 0.5], [0.5, 0]]))


@pytest.mark.parametrize("bad", ["nan", "short", "grid"])
def test_garbled_inputs_fail(bad):
    h = np.full(F.size, 0.5 + 0j)
    f = F
    if bad == "nan":
        h[10] = np.nan
    elif bad == "short":
        h = h[:-1]
    else:
        f = F ** 1.01
    with pytest.raises(SpiceError):
        mch.step_response(f, h)


# ---------------------------------------------------------------- the .ac deck's fourth column
def _symmetric_voltages(n_f=5, seed=3):
    """Port voltages of a reciprocal four-port whose ports 2 and 3 are mirror images (V_kj = V_jk,
    V_20 = V_30, V_21 = V_31, V_22 = V_33), all entries unequal otherwise."""
    rng = np.random.default_rng(seed)
    v = np.zeros((n_f, 4, 4), complex)
    for f in range(n_f):
        a = rng.normal(size=(4, 4)) + 1j * rng.normal(size=(4, 4))
        a = a + a.T
        a[3, 0], a[3, 1], a[3, 3] = a[2, 0], a[2, 1], a[2, 2]
        a[0, 3], a[1, 3] = a[3, 0], a[3, 1]
        v[f] = a
    return v


def test_the_fourth_column_by_reciprocity_and_symmetry():
    from model import channel_ac
    v = _symmetric_voltages()
    assert np.array_equal(channel_ac.fill(v[:, :, :3]), v)
    # each entry of the fourth column comes from its own mirror: changing one moves that one only
    w = v[:, :, :3].copy()
    w[:, 3, 1] += 0.25
    got = channel_ac.fill(w)
    assert np.allclose(got[:, 1, 3] - v[:, 1, 3], 0.25) and np.allclose(got[:, 0, 3], v[:, 0, 3])
    w = v[:, :, :3].copy()
    w[:, 2, 2] -= 0.5j
    got = channel_ac.fill(w)
    assert np.allclose(got[:, 3, 3] - v[:, 3, 3], -0.5j) and np.allclose(got[:, 2, 3], v[:, 2, 3])


@pytest.mark.parametrize("shape", [(5, 4, 4), (5, 4, 2), (5, 3, 3), (4, 3)])
def test_the_fourth_column_refuses_other_shapes(shape):
    from model import channel_ac
    with pytest.raises(SpiceError):
        channel_ac.fill(np.zeros(shape, complex))


def test_the_ac_deck_drives_three_ports_and_closes_every_other(tmp_path):
    from types import SimpleNamespace
    from model import channel_ac
    ctx = SimpleNamespace(includes=lambda *levels: [f".include {tmp_path / 'channel.sp'}"])
    text, cols = channel_ac.deck(ctx)
    sources = [l for l in text.splitlines() if l.startswith("vs")]
    assert sources == ["vs0 s0 0 dc 0 ac 1", "vs1 s1 0 dc 0 ac 1", "vs2 s2 0 dc 0 ac 1"]
    assert "rs0 s0 c0_tx 50" in text and "rs1 s1 c1_rx 50" in text and "rs2 s2 c2_a1tx 50" in text
    for j, driven in enumerate(("tx", "rx", "a1tx")):
        closed = [p for p in channel_ac.PORTS + channel_ac.CLOSED if p != driven]
        for p in closed:
            assert f"r{j}_{p} c{j}_{p} 0 50" in text
        assert f"r{j}_{driven} " not in text
    assert len(cols) == 2 * 4 * 3 and "re33" not in cols and "re32" in cols
