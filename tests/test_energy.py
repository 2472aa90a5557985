"""Mean supply power and energy per bit: a constant and a sine current of known mean."""
import numpy as np
import pytest

from icdqlink.energy import energy_pj_per_bit, mean_power

F = 2e9                                                      # 500 ps period


def grid(t1=2e-9, seed=5):
    t = np.cumsum(np.random.default_rng(seed).uniform(0.1e-12, 1e-12, 6000))
    return np.concatenate(([0.0], t[t < t1], [t1]))


def test_constant_current():
    t = grid()
    # a 0.5 V supply delivering 2 mA: ngspice gives i = -2 mA, the power is +1 mW
    assert mean_power(t, 0.5, np.full(t.shape, -2e-3), 0.3e-9, 1.7e-9) == pytest.approx(1e-3, rel=1e-9)
    # a source that takes power in (i > 0) comes out negative
    assert mean_power(t, 0.5, np.full(t.shape, 2e-3), 0.3e-9, 1.7e-9) == pytest.approx(-1e-3, rel=1e-9)


def test_sine_current():
    t = grid()
    i = -(1e-3 + 4e-3 * np.sin(2 * np.pi * F * t))
    # whole periods: the sine averages out
    assert mean_power(t, 0.7, i, 0.0, 1.5e-9) == pytest.approx(0.7e-3, rel=1e-4)
    # the first half period: mean of sin is 2/pi
    assert mean_power(t, 0.7, i, 0.0, 0.25e-9) == pytest.approx(0.7 * (1e-3 + 4e-3 * 2 / np.pi), rel=1e-4)


def test_voltage_and_current_in_phase():
    t = grid()
    v = 0.5 * np.sin(2 * np.pi * F * t)
    i = -2e-3 * np.sin(2 * np.pi * F * t)
    assert mean_power(t, v, i, 0.0, 2e-9) == pytest.approx(0.5 * 2e-3 / 2, rel=1e-4)


def test_energy_per_bit():
    assert energy_pj_per_bit(19.2e-3) == pytest.approx(0.8)
    assert energy_pj_per_bit(12e-3, bit_rate=12e9) == pytest.approx(1.0)


@pytest.mark.parametrize("case", ["nan", "backwards", "outside", "empty", "length"])
def test_garbled_input_refused(case):
    t = grid()
    i = np.full(t.shape, -1e-3)
    t0, t1 = 0.1e-9, 1.0e-9
    if case == "nan":
        i[100] = np.nan
    elif case == "backwards":
        t = t.copy(); t[100], t[101] = t[101], t[100]
    elif case == "outside":
        t1 = 3e-9
    elif case == "empty":
        t1 = t0
    elif case == "length":
        i = i[:-1]
    with pytest.raises(ValueError):
        mean_power(t, 0.5, i, t0, t1)


@pytest.mark.parametrize("power,rate", [(-1e-3, 24e9), (float("nan"), 24e9), (1e-3, 0)])
def test_energy_refuses_bad_input(power, rate):
    with pytest.raises(ValueError):
        energy_pj_per_bit(power, rate)
