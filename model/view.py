"""The analog view: the model's figures for the logic's bench, in the format of the project's
training hand-off (the document "Training: how the model, the logic and the lane hand codes to
each other", section "The analog view").

One record a line, KEY then fields separated by blanks, numbers in SI units; `#` starts a
comment. The `zq`-mode view holds corner, vddq, zq_ref_ohm, zq_vref, zq_offset (STEP V: the ZQ
comparator's input-referred offset at each step with its offset trim at 0), zq_trim (STEP T V: the
trim's input-referred shift at each signed trim code T, -63..63, zero at T = 0, increasing with T;
the comparator decides high when v(zq) + zq_offset - zq_trim > vref) and zq_r; the
`train`-mode view every record, the slicers' trim table (slicer_trim) over every code of the
logic's trim (icdqlink.logicsim.TRIM_LAST). A reader refuses a missing record, a repeated one or
an unknown key; so does the writer, before it writes anything. The reader takes a train view with
no slicer_trim at all (one that an earlier model wrote; the logic's bench takes it as a trim of no
effect), but refuses a table that lacks a code of a slicer. The writer also writes, where
data has them, the per-DQ slicers of the document's optional records (data["dq"]: {k: {"offset":
[4 V], "trim": [4 x [V at each trim code]], "dac": [64 V]}}: dq_offset, dq_trim, dq_dac), which
replace slicer_offset, slicer_trim and dac for that DQ's slicers in the logic's bench.
"""
from pathlib import Path

import numpy as np

from icdqlink.logicsim import TRIM_LAST
from icdqlink.spice import SpiceError

STEPS = ("C", "A", "D", "B")
LEGS_OF_STEP = {"C": ("c",), "A": ("a", "c"), "D": ("c", "d"), "B": ("a", "b", "c")}
CODES = 32
ZQ_TRIM_MAX = 63        # the ZQ comparator's offset trim: signed codes -63..63
ZQ_TRIMS = tuple(range(-ZQ_TRIM_MAX, ZQ_TRIM_MAX + 1))
DAC_CODES = 64
DELAY_CODES = 64
SLICERS = 4
ZQ_KEYS = ("corner", "vddq", "zq_ref_ohm", "zq_vref", "zq_offset", "zq_trim", "zq_r")
TRAIN_KEYS = ZQ_KEYS + ("dac", "slicer_offset", "slicer_trim", "eye", "ffe", "settle_word_clocks")
TRIM_CODES = TRIM_LAST + 1


def _num(x):
    x = float(x)
    if not np.isfinite(x):
        raise SpiceError(f"view: a value that is not finite ({x})")
    return f"{x:.9g}"


def records(data, mode):
    """The view's lines from data = {corner, vddq, zq_ref_ohm, zq_vref {step: V}, zq_offset
    {step: V}, zq_trim {(step, t): V, every t in -63..63 of every step, 0 at t = 0}, zq_r
    {(step, leg, code): ohm}, and for `train`: dac [64 V], slicer_offset [4 V], slicer_trim
    {(slicer, trim code): V, every code of every slicer}, eye {(code, slicer): (v0min, v0max,
    v1min, v1max, v2min, v2max)}, ffe, settle_word_clocks; optionally dq (the module's text)}."""
    if mode not in ("zq", "train"):
        raise SpiceError(f"view: unknown mode {mode!r}")
    keys = ZQ_KEYS if mode == "zq" else TRAIN_KEYS
    missing = [k for k in keys if k not in data]
    if missing:
        raise SpiceError(f"view: records missing for mode {mode}: {missing}")
    lines = [f"# analog view ({mode}), written by the model (model/view.py)",
             f"corner {data['corner']}", f"vddq {_num(data['vddq'])}", f"zq_ref_ohm {_num(data['zq_ref_ohm'])}"]
    for step in STEPS:
        lines.append(f"zq_vref {step} {_num(data['zq_vref'][step])}")
    for step in STEPS:
        lines.append(f"zq_offset {step} {_num(data['zq_offset'][step])}")
    trim = data["zq_trim"]
    if set(trim) != {(s, t) for s in STEPS for t in ZQ_TRIMS}:
        raise SpiceError(f"view: zq_trim needs codes -{ZQ_TRIM_MAX}..{ZQ_TRIM_MAX} of every step")
    for step in STEPS:
        if trim[(step, 0)] != 0:
            raise SpiceError(f"view: zq_trim {step} 0 is {trim[(step, 0)]}, not 0")
        if not all(trim[(step, t)] < trim[(step, t + 1)] for t in ZQ_TRIMS[:-1]):
            raise SpiceError(f"view: zq_trim {step} does not increase with the code")
        lines += [f"zq_trim {step} {t} {_num(trim[(step, t)])}" for t in ZQ_TRIMS]
    for step in STEPS:
        for leg in LEGS_OF_STEP[step]:
            for code in range(CODES):
                r = data["zq_r"][(step, leg, code)]
                if not r > 0:
                    raise SpiceError(f"view: zq_r {step} {leg} {code} is {r}")
                lines.append(f"zq_r {step} {leg} {code} {_num(r)}")
    if mode == "train":
        if len(data["dac"]) != DAC_CODES or len(data["slicer_offset"]) != SLICERS:
            raise SpiceError("view: dac needs 64 codes and slicer_offset 4 slicers")
        lines += [f"dac {k} {_num(v)}" for k, v in enumerate(data["dac"])]
        lines += [f"slicer_offset {s} {_num(v)}" for s, v in enumerate(data["slicer_offset"])]
        trim = data["slicer_trim"]
        if sorted(trim) != [(s, c) for s in range(SLICERS) for c in range(TRIM_CODES)]:
            raise SpiceError(f"view: slicer_trim needs codes 0..{TRIM_LAST} of each of the {SLICERS} slicers")
        lines += [f"slicer_trim {s} {c} {_num(trim[(s, c)])}" for s in range(SLICERS) for c in range(TRIM_CODES)]
        for k, dq in sorted(data.get("dq", {}).items()):
            if not 0 <= k <= 7 or len(dq["offset"]) != SLICERS or len(dq["dac"]) != DAC_CODES or \
                    [len(row) for row in dq["trim"]] != [TRIM_CODES] * SLICERS:
                raise SpiceError(f"view: DQ {k}'s slicers need 4 offsets, 4 trim tables of {TRIM_CODES} and 64 DAC levels")
            for s in range(SLICERS):
                lines.append(f"dq_offset {k} {s} {_num(dq['offset'][s])}")
                lines += [f"dq_trim {k} {s} {c} {_num(v)}" for c, v in enumerate(dq["trim"][s])]
                lines += [f"dq_dac {k} {s} {c} {_num(v)}" for c, v in enumerate(dq["dac"])]
        for code in range(DELAY_CODES):
            for s in range(SLICERS):
                vals = data["eye"][(code, s)]
                if len(vals) != 6:
                    raise SpiceError(f"view: eye {code} {s} needs six values")
                lines.append(f"eye {code} {s} " + " ".join(_num(v) for v in vals))
        ffe = int(data["ffe"])
        if not 0 <= ffe <= 7:
            raise SpiceError(f"view: ffe code {ffe} outside 0..7")
        settle = int(data["settle_word_clocks"])
        if settle < 0:
            raise SpiceError("view: negative settling")
        lines += [f"ffe {ffe}", f"settle_word_clocks {settle}"]
    return lines


def write(path, data, mode):
    text = "\n".join(records(data, mode)) + "\n"
    Path(path).write_text(text)
    return Path(path)


def read(path, mode):
    """Parse a view as the logic's bench must: every record of the mode, none repeated, no
    unknown key, every field a number where a number belongs. Returns the data dict of records()."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: view missing")
    keys = ZQ_KEYS if mode == "zq" else TRAIN_KEYS
    data = {"zq_vref": {}, "zq_offset": {}, "zq_trim": {}, "zq_r": {}, "dac": {}, "slicer_offset": {}, "slicer_trim": {}, "eye": {}}
    seen = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        key, fields = words[0], words[1:]
        if key not in TRAIN_KEYS:
            raise SpiceError(f"{path}:{number}: unknown key {key}")
        try:
            if key == "corner":
                ident, value = key, fields[0]
            elif key in ("vddq", "zq_ref_ohm"):
                ident, value = key, float(fields[0])
            elif key in ("ffe", "settle_word_clocks"):
                ident, value = key, int(fields[0])
            elif key == "zq_vref":
                ident, value = (key, fields[0]), float(fields[1])
                if fields[0] not in STEPS:
                    raise ValueError
            elif key == "zq_offset":
                ident, value = (key, fields[0]), float(fields[1])
                if fields[0] not in STEPS:
                    raise ValueError
            elif key == "zq_trim":
                ident, value = (key, fields[0], int(fields[1])), float(fields[2])
                if fields[0] not in STEPS or ident[2] not in ZQ_TRIMS or (ident[2] == 0 and value != 0):
                    raise ValueError
            elif key == "zq_r":
                ident, value = (key, fields[0], fields[1], int(fields[2])), float(fields[3])
            elif key in ("dac", "slicer_offset"):
                ident, value = (key, int(fields[0])), float(fields[1])
            elif key == "slicer_trim":
                ident, value = (key, int(fields[0]), int(fields[1])), float(fields[2])
                if not (0 <= ident[1] < SLICERS and 0 <= ident[2] < TRIM_CODES):
                    raise ValueError
            else:
                ident, value = (key, int(fields[0]), int(fields[1])), tuple(float(x) for x in fields[2:])
                if len(value) != 6:
                    raise ValueError
            expected = {"corner": 1, "zq_vref": 2, "zq_offset": 2, "zq_trim": 3, "zq_r": 4, "dac": 2, "slicer_offset": 2, "slicer_trim": 3,
                        "eye": 8}.get(key, 1)
            if len(fields) != expected:
                raise ValueError
        except (ValueError, IndexError):
            raise SpiceError(f"{path}:{number}: garbled record: {line.strip()}")
        if ident in seen:
            raise SpiceError(f"{path}:{number}: repeated record {line.strip()}")
        seen.add(ident)
        if isinstance(ident, str):
            data[key] = value
        elif key in ("zq_vref", "zq_offset"):
            data[key][ident[1]] = value
        elif key in ("zq_r", "slicer_trim", "zq_trim"):
            data[key][ident[1:]] = value
        elif key == "eye":
            data[key][ident[1:]] = value
        else:
            data[key][ident[1]] = value
    need = {("zq_vref", s) for s in STEPS} | {("zq_offset", s) for s in STEPS}
    need |= {("zq_trim", s, t) for s in STEPS for t in ZQ_TRIMS}
    need |= {("zq_r", s, leg, c) for s in STEPS for leg in LEGS_OF_STEP[s] for c in range(CODES)}
    if mode == "train":
        need |= {("dac", k) for k in range(DAC_CODES)} | {("slicer_offset", s) for s in range(SLICERS)}
        need |= {("eye", c, s) for c in range(DELAY_CODES) for s in range(SLICERS)}
        # the trim table whole or not at all (a view of an earlier model has none: no trim)
        if any(isinstance(x, tuple) and x[0] == "slicer_trim" for x in seen):
            need |= {("slicer_trim", s, c) for s in range(SLICERS) for c in range(TRIM_CODES)}
    need |= {k for k in keys if k not in ("zq_vref", "zq_offset", "zq_trim", "zq_r", "dac", "slicer_offset", "slicer_trim", "eye")}
    absent = need - seen
    if absent:
        raise SpiceError(f"{path}: records missing: {sorted(map(str, absent))[:4]}")
    data["dac"] = [data["dac"][k] for k in range(DAC_CODES)] if mode == "train" else []
    data["slicer_offset"] = [data["slicer_offset"][s] for s in range(SLICERS)] if mode == "train" else []
    return data
