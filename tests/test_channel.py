"""Tests of the channel's measurements (icdqlink/channel.py) and of the channel bench's
refusals. Known answers: an ideal attenuator, port voltages of a matched, open and shorted port,
a delayed pulse through the bench's reference transform. The transform itself (the model's,
model/channel.py) is tested in tests/test_model_channel.py."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from icdqlink import channel as ch
from icdqlink.spice import SpiceError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
UI = 62.5e-12
PULSE = dict(amplitude=0.5, width=62.5e-12, edge=12e-12, start=100e-12)
DF = 10e6
F = DF * np.arange(1, 10001)          # 10 MHz ... 100 GHz, as the bench's .ac writes it


# ---------------------------------------------------------------- ports and loss

def test_port_voltages_give_s_parameters():
    # 1 V behind 50 ohm: a matched port sits at 0.5 V, an open one at 1 V, a short at 0 V
    assert ch.reflection(0.5) == pytest.approx(0.0, abs=1e-12)
    assert ch.reflection(1.0) == pytest.approx(1.0)
    assert ch.reflection(0.0) == pytest.approx(-1.0)
    # a matched 6.02 dB attenuator passes half the incident 0.5 V: 0.25 V at the far port
    assert ch.transmission(0.25) == pytest.approx(0.5)


def test_loss_of_an_ideal_attenuator():
    assert ch.loss_db(F, np.full(F.size, 0.5 + 0j), 8e9) == pytest.approx(6.0206, abs=1e-3)
    assert ch.loss_db(F, np.full(F.size, 0.25 + 0j), 8e9) == pytest.approx(12.041, abs=1e-3)
    # gain reads as negative loss; the phase does not matter
    assert ch.loss_db(F, np.full(F.size, 2.0 + 0j), 8e9) == pytest.approx(-6.0206, abs=1e-3)
    assert ch.loss_db(F, np.full(F.size, -0.5j), 8e9) == pytest.approx(6.0206, abs=1e-3)


def test_loss_is_read_at_8_ghz_only():
    s21 = np.where(F < 8e9 - 1, 1.0, 0.5) + 0j      # 0 dB below 8 GHz, 6 dB from 8 GHz up
    assert ch.loss_db(F, s21, 8e9) == pytest.approx(6.0206, abs=1e-3)
    assert ch.loss_db(F, s21, 7.99e9) == pytest.approx(0.0, abs=1e-9)


def test_fext_adds_both_magnitudes_in_either_order():
    a1 = np.full(F.size, 0.01 + 0j)
    a2 = np.full(F.size, 0.02j)
    expected = 20 * np.log10(0.03)                   # -30.46 dB, not the larger alone (-33.98)
    assert ch.fext_db(F, a1, a2) == pytest.approx(expected, abs=1e-3)
    assert ch.fext_db(F, a2, a1) == pytest.approx(expected, abs=1e-3)
    assert ch.fext_db(F, -a1, a2) == pytest.approx(expected, abs=1e-3)


def test_return_loss():
    assert ch.return_loss_db(np.array([0.1, 0.5]))== pytest.approx([20.0, 6.0206], abs=1e-3)


@pytest.mark.parametrize("f0", [8.005e9, 200e9])
def test_a_frequency_off_the_grid_fails(f0):
    with pytest.raises(SpiceError):
        ch.loss_db(F, np.full(F.size, 0.5 + 0j), f0)


def test_garbled_values_fail():
    bad = np.full(F.size, 0.5 + 0j)
    bad[3] = np.nan
    with pytest.raises(SpiceError):
        ch.loss_db(F, bad)
    with pytest.raises(SpiceError):
        ch.fext_db(F, bad, bad)
    with pytest.raises(SpiceError):
        ch.loss_db(F[:-1], np.full(F.size, 0.5 + 0j))
    with pytest.raises(SpiceError):
        ch.loss_db(np.array([]), np.array([]))


@pytest.mark.parametrize("case", ["channel_ac_garbled.txt", "channel_ac_short_row.txt", "no_such_file.txt"])
def test_garbled_or_missing_ac_data_fails(case):
    with pytest.raises(SpiceError):
        read_wrdata(CASES / case, ["s21_re", "s21_im"])


# ---------------------------------------------------------------- pulse and inverse FFT

def test_pulse_wave_has_its_width_and_edges():
    t = np.arange(0, 400e-12, 0.1e-12)
    p = ch.pulse_wave(t, **PULSE)
    assert p.max() == pytest.approx(0.5)
    above = t[p >= 0.25]
    assert above[-1] - above[0] == pytest.approx(62.5e-12, abs=0.2e-12)
    assert above[0] == pytest.approx(106e-12, abs=0.2e-12)    # start + edge / 2
    rising = t[(p > 0.05) & (p < 0.45) & (t < 150e-12)]
    assert rising[-1] - rising[0] == pytest.approx(0.8 * 12e-12, abs=0.3e-12)


def test_pulse_spectrum_is_the_transform_of_the_wave():
    dt = 0.05e-12
    t = np.arange(0, 2e-9, dt)
    p = ch.pulse_wave(t, **PULSE)
    for f in (1e9, 8e9, 20e9, 50e9):
        numeric = np.sum(p * np.exp(-2j * np.pi * f * t)) * dt
        assert abs(ch.pulse_spectrum(f, **PULSE) - numeric) < 1e-3 * abs(ch.pulse_spectrum(1e6, **PULSE))


# ---------------------------------------------------------------- pulse error

def test_pulse_error_of_a_known_offset():
    t = np.arange(0, 2e-9, 1e-12)
    ref = ch.pulse_wave(t, 1.0, 62.5e-12, 12e-12, 500e-12)
    assert ch.pulse_error_pct(t, ref + 0.02, t, ref) == pytest.approx(2.0, abs=1e-6)
    assert ch.pulse_error_pct(t, ref - 0.02, t, ref) == pytest.approx(2.0, abs=1e-6)
    assert ch.pulse_error_pct(t, ref, t, ref) == pytest.approx(0.0, abs=1e-9)
    # twice the pulse is far from it (the RMS over the window, as a share of the peak)
    assert ch.pulse_error_pct(t, 2 * ref, t, ref) > 20


def test_pulse_error_interpolates_a_finer_reference():
    t_ref = np.arange(0, 2e-9, 0.25e-12)
    t = np.arange(0, 2e-9, 1e-12)
    ref = ch.pulse_wave(t_ref, 1.0, 62.5e-12, 12e-12, 500e-12)
    tran = ch.pulse_wave(t, 1.0, 62.5e-12, 12e-12, 500e-12)
    assert ch.pulse_error_pct(t, tran, t_ref, ref) < 0.01


def test_pulse_error_fails_on_a_short_or_garbled_transient():
    t = np.arange(0, 2e-9, 1e-12)
    ref = ch.pulse_wave(t, 1.0, 62.5e-12, 12e-12, 500e-12)
    with pytest.raises(SpiceError):                   # ends before the pulse's window
        ch.pulse_error_pct(t[:550], ref[:550], t, ref)
    bad = ref.copy()
    bad[10] = np.inf
    with pytest.raises(SpiceError):
        ch.pulse_error_pct(t, bad, t, ref)
    with pytest.raises(SpiceError):
        ch.pulse_error_pct(t[::-1], ref, t, ref)
    with pytest.raises(SpiceError):
        ch.pulse_error_pct(t, np.zeros_like(t), t, np.zeros_like(t))


# ---------------------------------------------------------------- cursors

def triangles(t, items):
    """Narrow triangles (20 ps at the base) of the given heights at the given times."""
    return sum(h * np.clip(1 - np.abs(t - at) / 10e-12, 0, None) for at, h in items)


def test_cursors_of_a_known_pulse():
    t = np.arange(0, 2e-9, 0.5e-12)
    y = triangles(t, [(1e-9 - UI, 0.1), (1e-9, 1.0), (1e-9 + UI, 0.25), (1e-9 + 3 * UI, -0.05)])
    k, c, t_main = ch.cursors(t, y, UI, pre=2, post=4)
    assert t_main == pytest.approx(1e-9, abs=0.5e-12)
    assert list(k) == [-2, -1, 0, 1, 2, 3, 4]
    assert c == pytest.approx([0.0, 0.1, 1.0, 0.25, 0.0, -0.05, 0.0], abs=0.06)


@pytest.mark.parametrize("first, second", [(1.0, 0.9), (0.9, 1.0)])
def test_cursors_pick_the_larger_peak_in_either_order(first, second):
    t = np.arange(0, 2e-9, 0.5e-12)
    y = triangles(t, [(0.8e-9, first), (1.2e-9, second)])
    _, _, t_main = ch.cursors(t, y, UI, pre=1, post=1)
    assert t_main == pytest.approx(0.8e-9 if first > second else 1.2e-9, abs=0.5e-12)


def test_cursors_keep_the_sign_and_fail_outside_the_response():
    t = np.arange(0, 2e-9, 0.5e-12)
    y = triangles(t, [(1e-9, -1.0), (1e-9 + UI, 0.3)])
    _, c, _ = ch.cursors(t, y, UI, pre=0, post=1)
    assert c == pytest.approx([-1.0, 0.3], abs=0.02)
    with pytest.raises(SpiceError):
        ch.cursors(t, y, UI, pre=20, post=1)
    with pytest.raises(SpiceError):
        ch.cursors(t, y[:-1], UI)


# ---------------------------------------------------------------- the bench's refusals

def test_bench_refuses_to_run_outside_the_signoff():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "channel.py")], env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "SIGNOFF_HEADER" in done.stderr


def test_bench_fails_on_a_missing_header(tmp_path):
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "nothing.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "nothing.spice"), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "channel.py")], env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""


def test_bench_rejects_a_source_unlike_the_reference_pulse():
    sys.path.insert(0, str(ROOT / "benches"))
    import channel as bench
    t = np.arange(0, 4e-9, 1e-12)
    s21 = np.exp(-2j * np.pi * F * 450e-12) * 0.5
    t_ref, y_ref = bench.reference_pulse(F, s21)
    good = dict(f=F, s21=s21, s11=np.zeros(F.size, complex), s_a1=np.full(F.size, 0.01 + 0j),
                s_a2=np.full(F.size, 0.02 + 0j), t=t, v_rx=np.interp(t, t_ref, y_ref),
                v_src=2 * ch.pulse_wave(t, **bench.PULSE))
    result = bench.figures(good)
    assert result["loss_8ghz_db"] == pytest.approx(6.0206, abs=1e-3)
    assert result["pulse_error_pct"] < 0.05
    assert result["fext_8ghz_db"] == pytest.approx(20 * np.log10(0.03), abs=1e-3)
    late = dict(good, v_src=2 * ch.pulse_wave(t, 0.5, 62.5e-12, 12e-12, 112e-12))
    with pytest.raises(SpiceError):
        bench.figures(late)
