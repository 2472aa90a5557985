"""Tests of the slicers' sampling instants in the model (model.slicer, the aperture part): each
slicer's own copies, on its own clock phase and about its own threshold (the deck's assembly),
and each slicer's instant read from its own copies against its own clock's fall, on synthetic
waveforms with a known sensitivity window (a uniform window: its instant is its middle, its
20-80 % aperture 0.6 of its width)."""
from types import SimpleNamespace

import numpy as np
import pytest

from icdqlink.spice import SpiceError
from model import slicer

VDD = 0.7


def test_each_slicer_has_its_own_copies_on_its_own_phase_and_threshold():
    ctx = SimpleNamespace(vddq=0.5)
    lines, slots = slicer.aperture_copies(ctx)
    text = "\n".join(lines)
    for s, (thr, phase) in enumerate(((0.0625, 0), (0.0625, 1), (0.1875, 0), (0.1875, 1))):
        mine = [x for x in slots if x[2] == f"vthr{s}"]
        assert len(mine) == len(slicer.TAUS) + 2
        assert {x[1] for x in mine} == {phase}                # every copy on the slicer's phase
        assert f"vvthr{s} svthr{s} 0 {thr:.7f}" in text        # inn at its own threshold
        # the first step copy steps at its own phase's edge
        t1 = slicer.aperture_edge(s) + slicer.TAUS[0]
        assert f"via{s}_0 sia{s}_0 0 pwl(0 {thr - slicer.DELTA / 2:.7f} {t1 - 0.5e-12:.5e}" in text
    assert slicer.aperture_edge(1) - slicer.aperture_edge(0) == pytest.approx(slicer.PERIOD / 2)
    assert len(slicer.aperture_tags()) == 4 * (len(slicer.TAUS) + 2)


def _waves(windows, late=1e-12):
    """Waveforms as the slicer run's: cke0 and cko0 each falling `late` after their phase's
    edge, and for slicer s copies whose linear outputs come from a uniform sensitivity window
    windows[s] = (from, to) after its clock's fall."""
    t = np.arange(0.0, 400e-12, 0.05e-12)
    w = {"time": t}
    falls = {0: slicer.aperture_edge(0) + late, 1: slicer.aperture_edge(1) + late}

    def falling(at):
        return VDD * np.clip(0.5 - (t - at) / 10e-12, 0.0, 1.0)
    w["v(cke0)"], w["v(cko0)"] = falling(falls[0]), falling(falls[1])
    for s, (a, b) in enumerate(windows):
        fall = falls[slicer.PHASE[s]]
        growth = np.clip((t - fall) / 20e-12, 0.0, None)          # the latch's linear growth
        for j, tau in enumerate(slicer.TAUS):
            step = slicer.aperture_edge(s) + tau - fall             # the step after the fall
            weight_after = np.clip((b - max(step, a)) / (b - a), 0.0, 1.0)
            w[f"v(xsa{s}_{j}.ap)"] = growth * (2 * weight_after - 1)
            w[f"v(xsa{s}_{j}.an)"] = 0.0 * t
        w[f"v(xsap{s}.ap)"], w[f"v(xsap{s}.an)"] = growth, 0.0 * t
        w[f"v(xsam{s}.ap)"], w[f"v(xsam{s}.an)"] = -growth, 0.0 * t
    return w


def test_each_slicers_instant_from_its_own_copies_and_clock():
    # windows chosen on the step grid (steps 2 ps before to 14 ps after the fall, 3 ps apart)
    windows = [(2e-12, 8e-12), (2e-12, 8e-12), (5e-12, 11e-12), (-1e-12, 8e-12)]
    w = _waves(windows)
    got = [slicer.aperture_of(w, s, VDD) for s in range(4)]
    assert got[0][0] == pytest.approx(5e-12, abs=0.02e-12)
    assert got[0][1] == pytest.approx(0.6 * 6e-12, abs=0.05e-12)
    assert got[1][0] == pytest.approx(5e-12, abs=0.02e-12)      # odd: its own clock, its own edge
    assert got[2][0] == pytest.approx(8e-12, abs=0.02e-12)      # a later window: a later instant
    assert got[3][0] == pytest.approx(3.5e-12, abs=0.02e-12)
    assert got[3][1] == pytest.approx(0.6 * 9e-12, abs=0.05e-12)
    # the odd clock falling 2 ps later moves the odd slicers' steps, not their window after it
    w2 = _waves(windows, late=3e-12)
    assert slicer.aperture_of(w2, 1, VDD)[0] == pytest.approx(5e-12, abs=0.05e-12)


def test_an_instant_outside_the_steps_or_copies_that_never_part_fail():
    w = _waves([(20e-12, 26e-12)] * 4)           # the window after every step: F never falls
    with pytest.raises(SpiceError):
        slicer.aperture_of(w, 0, VDD)
    w = _waves([(2e-12, 8e-12)] * 4)
    w["v(xsap0.ap)"] = 0.0 * w["time"]
    w["v(xsam0.ap)"] = 0.0 * w["time"]
    with pytest.raises(SpiceError):
        slicer.aperture_of(w, 0, VDD)
    assert slicer.instants({"instants": [1, 2, 3, 4]}) == [1, 2, 3, 4]


def test_sampling_times_add_each_slicers_own_instant():
    from model import stage
    ui = stage.UI
    st = {"even_phase": 10e-12, "odd_phase": 12e-12, "delay": 2e-12 * np.arange(64)}
    base = stage.sampling_times(st, launch=5e-12, centre=500e-12)
    later = [0.0, 0.0, 0.7e-12, 1.4e-12]           # the high slicers sample later after their falls
    ts = stage.sampling_times(st, launch=5e-12, centre=500e-12, later=later)
    for s in range(4):
        assert ((ts[:, s] - base[:, s] + ui / 2) % ui - ui / 2) == pytest.approx(np.full(64, later[s]), abs=1e-16)
    # earlier, not later, where the sign is swapped
    ts2 = stage.sampling_times(st, launch=5e-12, centre=500e-12, later=[-x for x in later])
    assert ((ts2[0, 3] - base[0, 3] + ui / 2) % ui - ui / 2) == pytest.approx(-1.4e-12, abs=1e-16)
    with pytest.raises(ValueError):
        stage.sampling_times(st, launch=5e-12, centre=500e-12, later=[0.0, 0.0])
