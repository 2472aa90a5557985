#!/usr/bin/env python3
"""Write the logic bench's three typed-in analog views, tests/cases/analog_view_{tt,ss,ff}.txt.

These views are not from the model: they are physically plausible figures typed here, so that
the logic's bench can close its loops before the model writes views of its own. The format is
the analog view of the training hand-off (docs/training.md). Figures, per corner:
  - replica legs: about 300 ohm at mid-code, falling with code: the conductance of a leg is
    1/600 S plus its five binary segments of 1/9600 S an LSB (each segment off its nominal by
    up to 1.5 %), scaled by the corner (ss 1.15 x the resistance, ff 0.87 x) and by the
    operating point of the step (a pull-up leg at the middle level 6 % above, 3 % at the high
    level; a pull-down leg near 0 V 1 % below, at VDDQ/2 1 % above);
  - references: the four fractions of VDDQ of the four-point calibration (0.24563, 0.22984,
    0.14136, 0.46237);
  - the ZQ comparator's offset at each step at trim code 0 (ZQ_OFFSETS): at ss and ff below a
    millivolt; at tt a large one of either sign, 4.4 to 8.1 mV, typed after the shape of the
    mismatch run's draws: a search without the offset trim would end 2 to 4 LSB from the ideal
    code, the sequencer's search after its trim search at the ideal code;
  - the trim's input-referred shift at every signed code T (zq_trim_table, the same at every
    step): T > 0 the tp side, sign(T) K a|T| / (1 + a|T|), the shape of a conductance added to a
    resistor-loaded node, with K and a (ZQ_TRIM_SHAPE) fitted here to the nominal zq_pre's DC
    table at step C (benches/zq_trim.py, 2026-12-21: at T = 1 and 63, tt 0.209 and 11.09 mV, ss
    0.261 and 13.79, ff 0.195 and 10.37), typed, not from the model;
  - reference DAC: 0.6 mV at code 0 to VDDQ/2 less 1 mV at code 63, 64 steps, a 0.5 mV bow;
  - slicers: offsets of 1 to 3 mV; eyes 31 to 60 mV high at their best delay code and 12 to 14
    codes (about 25 ps at 2 ps a code) wide, the odd phase one or two codes later, the high
    slicers half a code later than the low ones; each level's spread grows with the square of
    the distance from the centre and is capped where the eye is closed by a whole level step;
    the outer levels spread outwards by a quarter of what they spread into the eyes.

It converts the model's views in tests/cases (model_view_train_{tt,ss,ff,ss_cwire2}.txt and
model_view_zq_tt.txt, copied from the model's runs before the offset trim) to the view's present
ZQ records (convert_model_view, which leaves a view already converted as it is): each
'zq_offset STEP SWAP V' pair becomes 'zq_offset STEP V' with the straight state's value, and the
trim table of the view's corner (zq_trim_table) is added, under a head line that says so.
It also writes tests/cases/model_view_train_ss_cwire2_noeye.txt, a view with no window at all:
the model's train view at ss with the wire load doubled (tests/cases/model_view_train_ss_cwire2.txt)
with one change, every eye voltage set to 0 V (no signal at the receiver, as with an open DQ
line); every other record is the model's. No delay code and no reference code opens an eye on
it, so the training must end with its failure flag after trying every delay code.
It also writes tests/cases/analog_view_trim.txt, the case of the slicers' own trims: the tt view
with offsets beyond what the references alone can reach (slicer 1 -70 mV and slicer 2 +60 mV, whose
eye centres the DAC could only meet below code 0 or at its top code; slicers 0 and 3 +75 and
-65 mV, within the DAC's reach) and a trim table of every slicer (slicer_trim: the trip point's
rise at each trim code over the middle code), typed here after the shape of the strongarm's
nominal table at tt in the slicer bench (monotonic, uneven steps, -48.5 to +21.6 mV). The
training must move slicer 1's trim down and slicer 2's up before it can centre their references.
It also writes tests/cases/analog_view_trim_early.txt, the same case with every eye EARLY (20) delay
codes earlier (eye centres at delay codes 11 and 13, against 31 and 33: the byte's window about
delay 13), closed at the reset delay (32), where the trims are first searched: the training
must find the same trims and references there as on the trim case itself.
Run: python3 tb/make_views.py (writes the six files and converts the five model views; they are
committed with this script).
"""
import math
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CORNERS = {
    #      vddq   R scale  slicer offsets (V)                 level means (V)          eye heights   centres (even, odd)  width  settle ffe
    "tt": (0.500, 1.00, (2.1e-3, -1.4e-3, -2.6e-3, 1.2e-3), (0.012, 0.108, 0.200), (0.052, 0.044), (31.0, 33.0), 13.0, 6, 2),
    "ss": (0.475, 1.15, (-2.8e-3, 1.9e-3, 3.1e-3, -0.9e-3), (0.010, 0.101, 0.190), (0.036, 0.031), (27.0, 29.0), 12.0, 8, 3),
    "ff": (0.525, 0.87, (1.3e-3, 2.4e-3, -1.7e-3, -2.2e-3), (0.014, 0.115, 0.213), (0.060, 0.052), (35.0, 36.0), 14.0, 5, 2),
}
# the ZQ comparator's offset (V) at each step, at trim code 0
ZQ_OFFSETS = {
    "tt": {"C": 8.1e-3, "A": -7.6e-3, "D": 5.2e-3, "B": -4.4e-3},
    "ss": {"C": -0.9e-3, "A": -0.8e-3, "D": -0.6e-3, "B": -1.0e-3},
    "ff": {"C": 0.5e-3, "A": 0.4e-3, "D": 0.6e-3, "B": 0.5e-3},
}
# the trim's shape, trim(T) = sign(T) K a|T| / (1 + a|T|): (K in V, a), fitted to the nominal
# zq_pre's DC table at step C at T = 1 and 63 (benches/zq_trim.py)
ZQ_TRIM_SHAPE = {"tt": (69.2e-3, 0.00303), "ss": (84.2e-3, 0.00311), "ff": (65.4e-3, 0.002988)}
STEPS = "CADB"
VREF = {"C": 0.24563, "A": 0.22984, "D": 0.14136, "B": 0.46237}
# the step's operating point against a leg's resistance at the middle point
POINT = {("C", "c"): 1.00, ("A", "a"): 1.06, ("A", "c"): 1.00, ("D", "c"): 0.99, ("D", "d"): 0.99,
         ("B", "a"): 1.03, ("B", "b"): 1.03, ("B", "c"): 1.01}
SEGMENT_ERROR = (0.010, -0.015, 0.005, -0.008, 0.012)     # LSB first


def leg_ohm(code, scale, point):
    g = 1 / 600 + sum((code >> k & 1) * (1 << k) / 9600 * (1 + SEGMENT_ERROR[k]) for k in range(5))
    return scale * point / g


def zq_trim_shift(corner, t):
    """The trim's input-referred shift (V) at signed code t at `corner` (ZQ_TRIM_SHAPE)."""
    k, a = ZQ_TRIM_SHAPE[corner]
    x = a * abs(t)
    return math.copysign(k * x / (1 + x), t) if t else 0.0


def zq_trim_table(corner):
    """The zq_trim records of `corner`: every step, every code -63..63."""
    return [f"zq_trim {step} {t} {zq_trim_shift(corner, t):.6g}" for step in STEPS for t in range(-63, 64)]


def dac_volts(code, vddq):
    return 0.6e-3 + (vddq / 2 - 1.6e-3) * code / 63 + 0.5e-3 * math.sin(math.pi * code / 32)


def eye_record(code, slicer, means, heights, centres, width):
    centre = centres[slicer % 2] + (0.5 if slicer >= 2 else 0.0)
    x = (code - centre) / (width / 2)
    m0, m1, m2 = means
    steps = (m1 - m0, m2 - m1)
    opening = [max(h * (1 - x * x), -s) for h, s in zip(heights, steps)]
    a_low = (steps[0] - opening[0]) / 2          # half-spread of level 0 and the lower half of level 1
    a_high = (steps[1] - opening[1]) / 2         # the upper half of level 1 and level 2
    # the outer levels spread away from the eyes by a quarter of what they spread into them
    return (m0 - a_low / 4, m0 + a_low, m1 - a_low, m1 + a_high, m2 - a_high, m2 + a_high / 4)


def view(corner, early=0):
    """The typed-in view of `corner`, its eyes `early` delay codes earlier."""
    vddq, scale, offsets, means, heights, centres, width, settle, ffe = CORNERS[corner]
    centres = tuple(c - early for c in centres)
    lines = [f"# Typed-in analog view for the logic bench (figures typed into tb/make_views.py, which writes it), corner {corner}: physically plausible figures",
             "# typed in tb/make_views.py (which wrote this file), not from the model.",
             f"corner {corner}", f"vddq {vddq:.4f}", "zq_ref_ohm 300"]
    lines += [f"zq_vref {step} {VREF[step] * vddq:.6f}" for step in "CADB"]
    lines += [f"zq_offset {step} {ZQ_OFFSETS[corner][step]:.6g}" for step in STEPS]
    lines += zq_trim_table(corner)
    for (step, leg), point in POINT.items():
        lines += [f"zq_r {step} {leg} {code} {leg_ohm(code, scale, point):.3f}" for code in range(32)]
    lines += [f"dac {code} {dac_volts(code, vddq):.6f}" for code in range(64)]
    lines += [f"slicer_offset {s} {offsets[s]:.6g}" for s in range(4)]
    for code in range(64):
        for s in range(4):
            v = eye_record(code, s, means, heights, centres, width)
            lines.append(f"eye {code} {s} " + " ".join(f"{x:.5f}" for x in v))
    lines += [f"ffe {ffe}", f"settle_word_clocks {settle}"]
    return "\n".join(lines) + "\n"


NOEYE_FROM = ROOT / "tests" / "cases" / "model_view_train_ss_cwire2.txt"
NOEYE = ROOT / "tests" / "cases" / "model_view_train_ss_cwire2_noeye.txt"


def noeye_view(text):
    """The view `text` with every eye record's six voltages set to 0 V, under a head that says so."""
    lines = ["# A view with no window at all, written by tb/make_views.py from",
             "# tests/cases/model_view_train_ss_cwire2.txt (the model's train view at ss with the wire load",
             "# doubled) with one change: every eye voltage set to 0 V (no signal at the receiver, as",
             "# with an open DQ line). Every other record is the model's. Its head follows.",
             "#"]
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "eye":
            if len(words) != 9:
                raise ValueError(f"eye record with {len(words)} fields: {line!r}")
            line = " ".join(words[:3] + ["0"] * 6)
        lines.append(line)
    return "\n".join(lines) + "\n"


TRIM_VIEW = ROOT / "tests" / "cases" / "analog_view_trim.txt"
TRIM_EARLY_VIEW = ROOT / "tests" / "cases" / "analog_view_trim_early.txt"
EARLY = 20                     # delay codes: the trim case's eyes centred at 11 and 13 instead of 31 and 33
TRIM_OFFSETS = (0.075, -0.070, 0.060, -0.065)
TRIM_TABLE_MV = (-48.5, -46.6, -41.8, -40.1, -28.8, -26.9, -22.7, -21.2, 0.0, 2.0, 5.1, 6.7, 15.3, 17.3, 20.3, 21.6)


def trim_view(text, early=0):
    """The tt view `text` with TRIM_OFFSETS and the trim table TRIM_TABLE_MV for every slicer
    (`early`: the delay codes by which its eyes were moved, for the head)."""
    lines = ["# The case of the slicers' own trims, written by tb/make_views.py from the typed-in tt view:",
             "# offsets beyond the references' reach for slicers 1 and 2, and a trim table for every slicer."]
    if early:
        lines.append(f"# Every eye {early} delay codes earlier than the trim case's (closed at the reset delay, 32).")
    lines.append("#")
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "#":
            continue
        if words and words[0] == "slicer_offset":
            line = f"slicer_offset {words[1]} {TRIM_OFFSETS[int(words[1])]:.4f}"
        lines.append(line)
    lines += [f"slicer_trim {s} {c} {v / 1e3:.5f}" for s in range(4) for c, v in enumerate(TRIM_TABLE_MV)]
    return "\n".join(lines) + "\n"


MODEL_VIEWS = {"model_view_train_tt.txt": "tt", "model_view_train_ss.txt": "ss", "model_view_train_ff.txt": "ff",
               "model_view_train_ss_cwire2.txt": "ss", "model_view_zq_tt.txt": "tt"}


def convert_model_view(text, corner):
    """A model's view `text` with its two-state zq_offset records ('zq_offset STEP SWAP V', one
    a step and state) as one a step (the straight state's value) and the trim table of `corner`
    added after them, under a head line that says so. A view without two-state records, already
    converted, comes back as it is; a view with some steps or states missing, or a garbled
    record, raises ValueError."""
    lines = text.splitlines()
    old = [l.split() for l in lines if l.split()[:1] == ["zq_offset"]]
    if all(len(w) == 3 for w in old) and any(l.split()[:1] == ["zq_trim"] for l in lines):
        return text
    found = {}
    for w in old:
        if len(w) != 4 or w[1] not in STEPS or w[2] not in ("0", "1") or (w[1], w[2]) in found:
            raise ValueError(f"zq_offset record {' '.join(w)!r}: not one 'zq_offset STEP SWAP V' of each")
        found[(w[1], w[2])] = float(w[3])
    if len(found) != 8:
        raise ValueError("zq_offset: not every step in both states")
    head = [l for l in lines if l.startswith("#")]
    body = [l for l in lines if not l.startswith("#") and l.split()[:1] != ["zq_offset"]]
    at = next(i for i, l in enumerate(body) if l.split()[:1] == ["zq_vref"])
    new = [f"zq_offset {step} {found[(step, '0')]:.6g}" for step in STEPS] + zq_trim_table(corner)
    head += [f"# Converted again by tb/make_views.py (convert_model_view) for the comparator's offset trim:",
             f"# zq_offset one a step (the straight state's value above) and the trim table zq_trim of",
             f"# the nominal zq_pre at {corner}, typed in tb/make_views.py after its DC table, not the model's."]
    return "\n".join(head + body[:at] + new + body[at:]) + "\n"


def main():
    for name, corner in MODEL_VIEWS.items():
        path = ROOT / "tests" / "cases" / name
        path.write_text(convert_model_view(path.read_text(), corner))
        print(f"converted {path.relative_to(ROOT)}")
    for corner in CORNERS:
        path = ROOT / "tests" / "cases" / f"analog_view_{corner}.txt"
        path.write_text(view(corner))
        print(f"wrote {path.relative_to(ROOT)}")
    NOEYE.write_text(noeye_view(NOEYE_FROM.read_text()))
    print(f"wrote {NOEYE.relative_to(ROOT)}")
    TRIM_VIEW.write_text(trim_view((ROOT / "tests" / "cases" / "analog_view_tt.txt").read_text()))
    print(f"wrote {TRIM_VIEW.relative_to(ROOT)}")
    TRIM_EARLY_VIEW.write_text(trim_view(view("tt", EARLY), EARLY))
    print(f"wrote {TRIM_EARLY_VIEW.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
