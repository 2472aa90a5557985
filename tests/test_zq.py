"""Tests of the ZQ calibration's search logic and decision reading (icdqlink.zq), without ngspice."""
import pytest

from icdqlink import zq
from icdqlink.spice import SpiceError


def comparator(target):
    """A synthetic monotonic comparator: the leg is too weak below `target` (a real number)."""
    calls = []
    def decide(code):
        calls.append(code)
        return code < target
    return decide, calls


@pytest.mark.parametrize("target, code", [(13.4, 13), (13.6, 13), (16.5, 16), (15.5, 15), (1.5, 1), (30.5, 30)])
def test_sar_finds_the_known_code(target, code):
    decide, calls = comparator(target)
    found, saturated = zq.sar(decide)
    assert found == code and not saturated
    assert len(calls) == 5


def test_sar_msb_first_and_direction():
    decide, calls = comparator(20.5)
    zq.sar(decide)
    assert calls == [16, 24, 20, 22, 21]
    # the opposite sense (too weak above the target) ends at the other end: not the same answer
    found, saturated = zq.sar(lambda code: code > 20.5)
    assert found == 0 and saturated


def test_sar_that_never_flips_reports_the_end_code():
    found, saturated = zq.sar(lambda code: True)
    assert (found, saturated) == (31, True)
    found, saturated = zq.sar(lambda code: False)
    assert (found, saturated) == (0, True)


def test_sar_refuses_a_decision_that_is_not_a_yes_or_no():
    with pytest.raises(SpiceError):
        zq.sar(lambda code: None)


def write_wave(path, rows):
    path.write_text("time v(out)\n" + "".join(f"{t:.6e} {v:.6e}\n" for t, v in rows))


def test_read_decision_high_and_low(tmp_path):
    f = tmp_path / "w.txt"
    write_wave(f, [(0, 0), (0.6e-9, 0.7), (0.7e-9, 0.7), (0.8e-9, 0.69)])
    assert zq.read_decision(f, 0.7) is True
    write_wave(f, [(0, 0.7), (0.6e-9, 0.01), (0.7e-9, 0.0), (0.8e-9, 0.0)])
    assert zq.read_decision(f, 0.7) is False


@pytest.mark.parametrize("rows", [
    [(0, 0), (0.6e-9, 0.35), (1.7e-9, 0.35)],          # mid-rail: unreadable
    [(0, 0), (0.5e-9, 0.7), (0.6e-9, 0.7)],             # waveform ends before the read
])
def test_read_decision_fails_on_an_unreadable_output(tmp_path, rows):
    f = tmp_path / "w.txt"
    write_wave(f, rows)
    with pytest.raises(SpiceError):
        zq.read_decision(f, 0.7)


def test_read_decision_fails_when_two_reads_disagree(tmp_path):
    f = tmp_path / "w.txt"
    write_wave(f, [(0, 0), (0.6e-9, 0.7), (1.2e-9, 0.0), (1.7e-9, 0.0)])
    with pytest.raises(SpiceError):
        zq.read_decision(f, 0.7, times=(0.65e-9, 1.65e-9))


def test_read_decision_fails_on_missing_or_garbled_file(tmp_path):
    with pytest.raises(SpiceError):
        zq.read_decision(tmp_path / "none.txt", 0.7)
    f = tmp_path / "g.txt"
    f.write_text("time v(out)\n0 0\n1e-9 high\n")
    with pytest.raises(SpiceError):
        zq.read_decision(f, 0.7)
    f.write_text("time v(zq)\n0 0\n2e-9 0.7\n")
    with pytest.raises(SpiceError):
        zq.read_decision(f, 0.7)


def test_calibrate_fails_on_a_missing_netlist(tmp_path):
    header = tmp_path / "h.sp"
    header.write_text(".param vdd=0.7\n")
    with pytest.raises(SpiceError):
        zq.calibrate(header, [tmp_path / "missing.spice"], tmp_path / "run")


def test_header_without_vdd_fails(tmp_path):
    header = tmp_path / "h.sp"
    header.write_text(".param vddq=0.5\n")
    net = tmp_path / "n.spice"
    net.write_text("* empty\n")
    with pytest.raises(SpiceError):
        zq.calibrate(header, [net], tmp_path / "run")
