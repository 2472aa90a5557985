"""Equation (2) of model/responses.py: each driver level with its own source resistance, and the
DC load that the driver's pad drives (dc_load)."""
import numpy as np
import pytest

from icdqlink.spice import SpiceError
from model import channel as mch
from model import responses

F = np.arange(1, 401) * 25e6


def thru4():
    """A matched 4-port: ports 0-1 a thru, ports 2-3 a thru (the neighbours), no coupling."""
    s = np.zeros((F.size, 4, 4), complex)
    s[:, 0, 1] = s[:, 1, 0] = s[:, 2, 3] = s[:, 3, 2] = 1.0
    return mch.network(F, s)


def loads(r_drv=52.0, r_term=40.0):
    return {"r_drv": r_drv, "c_tx": 0.0, "r_term": r_term, "c_rx": 0.0}


def test_the_dc_load_of_a_thru_is_the_termination():
    for r_term in (40.0, 61.0):
        assert responses.dc_load(thru4(), loads(r_term=r_term)) == pytest.approx(r_term, rel=1e-5)      # the 200 fF at 25 MHz: 2e-6


def test_the_equalisers_dc_conductance_is_in_parallel():
    eq = {"f": F, "h": np.ones(F.size), "y": np.full(F.size, 1 / 8700.0, complex)}
    # both pads carry it: at the far end (in the termination) and at the driver's own pad
    far = 1 / (1 / 40.0 + 1 / 8700.0)
    assert responses.dc_load(thru4(), loads(), eq) == pytest.approx(1 / (1 / far + 1 / 8700.0), rel=1e-5)


def test_a_level_with_the_middle_source_resistance_is_unchanged_and_the_others_move_their_way():
    v = np.array([[0.0, 0.0, 0.0], [0.25, 0.25, 0.25], [0.5, 0.5, 0.5]])
    z = np.array([[48.0] * 3, [52.0] * 3, [56.0] * 3])
    out = responses.source_levels(v, z, 52.0, 40.0)
    assert out[1] == pytest.approx(v[1])
    # the high level's 56 ohm: its pad level V R_L / (R_L + Z) over the responses' R_L / (R_L + R_drv)
    assert out[2, 0] == pytest.approx(0.5 * 92.0 / 96.0)
    assert out[2, 0] < 0.5 and out[0, 0] == 0.0
    # the same levels into the termination give back the loaded levels with each own resistance
    loaded_model = out * 40.0 / (40.0 + 52.0)
    assert loaded_model == pytest.approx(v * 40.0 / (40.0 + z))
    # exchanged resistances move the high level the other way
    assert responses.source_levels(v, z[::-1], 52.0, 40.0)[2, 0] > 0.5


def test_missing_or_garbled_resistances_fail():
    v = np.ones((3, 3))
    for z in (np.ones((2, 3)), np.zeros((3, 3)), -np.ones((3, 3))):
        with pytest.raises(SpiceError):
            responses.source_levels(v, z, 52.0, 40.0)
    with pytest.raises(SpiceError):
        responses.source_levels(v, np.ones((3, 3)), 0.0, 40.0)
