"""The logic's slicer calibration (CMD b6, rtl/dq_train.sv), run as the slicer bench runs it
(tb/train_tb.sv in mode slicer, through icdqlink.logicsim.run_slicer) on views written by
icdqlink.rx.slicer_view: each slicer's trim and reference against an exact search worked out
here on the view (its trim from the ones-density band over trim codes 0..15, then its reference
over codes 0..63 at that trim), on slicers of both signs of offset and of unequal trim steps,
and on a view whose trim jumps as the slicer trim fault makes it (the low slicers cannot reach
their eyes): the calibration then ends within its bound with its failure flag, keeping those
slicers' references."""
import re
import shutil
from pathlib import Path

import pytest

from icdqlink import logicsim, rx

CASES = Path(__file__).resolve().parent / "cases"
VDDQ, GAIN, H = 0.5, 0.77, rx.EYE_HALF_V
TARGETS = (VDDQ / 8, VDDQ / 8, 3 * VDDQ / 8, 3 * VDDQ / 8)
CODES = (12, 12, 37, 37)                        # the host's references: low, low, high, high
DAC = [c * VDDQ / 128 / GAIN for c in range(64)]  # an ideal ladder at the pad, 5.07 mV a code


def expected(trip, trim, code, target):
    """(trim, ref, found) of an exact search on the view's behavioural slicer, whose trip point at
    trim t and reference r is trip + trim[t] + DAC[r] - DAC[code]; in band: strictly inside its
    eye, target -+ H (the eye's values are its edges)."""
    def at(t, r):
        return trip + trim[t] + DAC[r] - DAC[code]
    tlo = next((t for t in range(16) if at(t, code) >= target - H), 15)
    thi = max((t for t in range(16) if at(t, code) <= target + H), default=0)
    t = (tlo + thi + 1) // 2
    run = []
    for r in range(64):
        if target - H < at(t, r) < target + H:
            run.append(r)
        elif run:
            break
    if not run:
        return t, code, False
    return t, (run[0] + run[-1] + 1) // 2, True


def dq(offsets, scales, jump=0.0):
    """Four slicers: their trip points at the host's code and the middle trim, offsets from the
    targets; trim tables 3 mV a code times a scale, and `jump` added below the middle code."""
    out = []
    for s in range(4):
        trim = [scales[s] * 0.003 * (c - 8) + (jump if c < 8 else 0.0) for c in range(16)]
        out.append({"dac": DAC, "code": CODES[s], "trip": TARGETS[s] + offsets[s], "trim": trim})
    return out


ROWS = [dq((-0.0304, 0.0121, -0.0052, 0.0233), (1.0, 1.0, 1.0, 1.0)),
        dq((0.0412, -0.0187, 0.0301, -0.0402), (1.5, 0.7, 1.2, 0.9)),
        dq((0.0007, 0.0550, -0.0600, 0.0061), (1.0, 1.3, 0.8, 1.0)),
        dq((-0.0101, -0.0023, 0.0144, 0.0379), (0.6, 1.0, 1.4, 1.1)),
        dq((0.0222, -0.0333, -0.0211, 0.0012), (1.0, 1.0, 1.0, 1.0)),
        dq((-0.0052, 0.0077, 0.0481, -0.0129), (1.2, 0.9, 1.0, 1.3)),
        dq((0.0151, -0.0461, 0.0023, -0.0263), (0.8, 1.1, 1.0, 0.7)),
        dq((-0.0398, 0.0298, -0.0333, 0.0101), (1.0, 1.2, 0.9, 1.0))]


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    if not shutil.which("verilator"):
        pytest.fail("verilator is not on PATH: the logic cannot be run")
    return tmp_path_factory.mktemp("slicer_cal")


def calibrate(folder, name, rows):
    where = folder / name
    where.mkdir()
    view = where / "view.txt"
    view.write_text(rx.slicer_view((CASES / "analog_view_tt.txt").read_text(), "tt", VDDQ, rows))
    image = folder / logicsim.IMAGE
    logicsim.compile_tb(folder)
    (where / logicsim.IMAGE).symlink_to(image)
    codes = logicsim.run_slicer(view, where, CODES[0], CODES[2])
    took = re.search(r"slicer calibration: (\d+) word clocks", (where / "train_tb_slicer.log").read_text())
    assert took, "the run's log has no 'slicer calibration:' line"
    return codes, int(took.group(1))


def test_calibration_finds_each_slicers_trim_and_reference(folder):
    codes, took = calibrate(folder, "good", ROWS)
    assert codes["fail"] == 0
    assert codes["delay"] == 32                    # the reset delay: the calibration leaves it
    assert took <= 16 * 23 + 64 * 23 + 20          # 16 trim and at most 64 reference measurements
    for k, row in enumerate(ROWS):
        for s, sl in enumerate(row):
            t, r, found = expected(sl["trip"], sl["trim"], CODES[s], TARGETS[s])
            assert found
            assert (codes["trim"][(k, s)], codes["ref"][(k, s)]) == (t, r), (k, s)
            # and so each slicer ends within a DAC step of its target
            final = sl["trip"] + sl["trim"][t] + DAC[r] - DAC[CODES[s]]
            assert abs(final - TARGETS[s]) <= DAC[1] / 2 + 0.002, (k, s)
    # the codes differ from slicer to slicer: a swapped slicer or DQ, or a sign, would show
    assert len({codes["trim"][(k, s)] for k in range(8) for s in range(4)}) >= 6
    assert len({codes["ref"][(k, s)] for k in range(8) for s in (0, 1)}) >= 4


def test_calibration_on_a_trim_that_jumps_ends_at_once_with_its_failure_flag(folder):
    # the trim fault's kind of table: +100 mV on every code below the middle one, so that each
    # slicer's count crosses its band twice and the search settles between the two halves,
    # about 100 mV above the target; the low slicers' references (61 mV of room below code 12)
    # cannot bring them down to their eyes, the high slicers' (187 mV) can
    rows = [dq((0.011, 0.0085, 0.002, -0.004), (1.0, 1.0, 1.0, 1.0), jump=0.100)] * 8
    codes, took = calibrate(folder, "jump", rows)
    assert codes["fail"] == 1
    assert took <= 16 * 23 + 64 * 23 + 20
    for k in range(8):
        for s in range(4):
            sl = rows[k][s]
            t, r, found = expected(sl["trip"], sl["trim"], CODES[s], TARGETS[s])
            assert codes["trim"][(k, s)] == t
            # a slicer with no reference in band keeps the host's
            assert codes["ref"][(k, s)] == r and found == (s >= 2), (k, s)
