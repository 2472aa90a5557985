"""Tests of the driver bench's measurements (icdqlink.drvmeas), on signals with known answers."""
import math

import numpy as np
import pytest

from icdqlink import drvmeas


def test_rlm_equal_steps_is_100():
    assert drvmeas.rlm_pct(0.0, 0.125, 0.25) == pytest.approx(100.0)


def test_rlm_known_answer_and_both_orders_of_the_worst_step():
    # steps of 0.12 and 0.13: min 0.12 over half of 0.25 = 96 %, whichever step is the small one
    assert drvmeas.rlm_pct(0.0, 0.12, 0.25) == pytest.approx(96.0)
    assert drvmeas.rlm_pct(0.0, 0.13, 0.25) == pytest.approx(96.0)
    # a factor of 2 in one step is far from 100 %
    assert drvmeas.rlm_pct(0.0, 0.25 / 3, 0.25) == pytest.approx(200 / 3)


@pytest.mark.parametrize("levels", [(0.0, 0.25, 0.125), (0.25, 0.125, 0.0), (0.0, 0.0, 0.25), (0.0, float("nan"), 0.25), (0.0, None, 0.25)])
def test_rlm_fails_on_swapped_or_garbled_levels(levels):
    with pytest.raises(ValueError):
        drvmeas.rlm_pct(*levels)


def test_output_resistance_of_a_known_driver():
    # 50 ohm driver, 50 ohm load, 200 fF: the pad response to 1 A at 1 MHz
    r, c, f = 50.0, 200e-15, 1e6
    y_total = 1 / 50.0 + 1 / r + 2j * math.pi * f * c
    v = 1 / y_total
    assert drvmeas.output_resistance(v, 1.0, 50.0, c, f) == pytest.approx(50.0, rel=1e-9)
    # a 100 ohm driver is told apart (a factor of 2)
    v2 = 1 / (1 / 50.0 + 1 / 100.0 + 2j * math.pi * f * c)
    assert drvmeas.output_resistance(v2, 1.0, 50.0, c, f) == pytest.approx(100.0, rel=1e-9)


def test_output_resistance_sign_and_garbage():
    # a current of the wrong sign makes a negative conductance: refused
    v = 1 / (1 / 50.0 + 1 / 50.0)
    with pytest.raises(ValueError):
        drvmeas.output_resistance(v, -1.0, 50.0, 0.0, 1e6)
    with pytest.raises(ValueError):
        drvmeas.output_resistance(0.0, 1.0, 50.0, 0.0, 1e6)
    with pytest.raises(ValueError):
        drvmeas.output_resistance(float("nan"), 1.0, 50.0, 0.0, 1e6)


def test_output_capacitance_known_answer():
    f, c_drv = 1e9, 30e-15
    y = 1 / 25.0 + 2j * math.pi * f * (200e-15 + c_drv)
    c = drvmeas.output_capacitance(1 / y, 1.0, 50.0, 200e-15, f)
    assert c == pytest.approx(c_drv, rel=1e-6)
