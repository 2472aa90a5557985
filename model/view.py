"""The analog view: the model's figures for the logic's bench, in the format of the project's
training hand-off (the document "Training: how the model, the logic and the lane hand codes to
each other", section "The analog view").

One record a line, KEY then fields separated by blanks, numbers in SI units; `#` starts a
comment. The `zq`-mode view holds corner, vddq, zq_ref_ohm, zq_vref, zq_offset and zq_r; the
`train`-mode view every record. A reader refuses a missing record, a repeated one or an unknown
key; so does the writer, before it writes anything.
"""
from pathlib import Path

import numpy as np

from icdqlink.spice import SpiceError

STEPS = ("C", "A", "D", "B")
LEGS_OF_STEP = {"C": ("c",), "A": ("a", "c"), "D": ("c", "d"), "B": ("a", "b", "c")}
CODES = 32
DAC_CODES = 64
DELAY_CODES = 64
SLICERS = 4
ZQ_KEYS = ("corner", "vddq", "zq_ref_ohm", "zq_vref", "zq_offset", "zq_r")
TRAIN_KEYS = ZQ_KEYS + ("dac", "slicer_offset", "eye", "ffe", "settle_word_clocks")


def _num(x):
    x = float(x)
    if not np.isfinite(x):
        raise SpiceError(f"view: a value that is not finite ({x})")
    return f"{x:.9g}"


def records(data, mode):
    """The view's lines from data = {corner, vddq, zq_ref_ohm, zq_vref {step: V}, zq_offset,
    zq_r {(step, leg, code): ohm}, and for `train`: dac [64 V], slicer_offset [4 V],
    eye {(code, slicer): (v0min, v0max, v1min, v1max, v2min, v2max)}, ffe, settle_word_clocks}."""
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
    lines.append(f"zq_offset {_num(data['zq_offset'])}")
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
    data = {"zq_vref": {}, "zq_r": {}, "dac": {}, "slicer_offset": {}, "eye": {}}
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
            elif key in ("vddq", "zq_ref_ohm", "zq_offset"):
                ident, value = key, float(fields[0])
            elif key in ("ffe", "settle_word_clocks"):
                ident, value = key, int(fields[0])
            elif key == "zq_vref":
                ident, value = (key, fields[0]), float(fields[1])
                if fields[0] not in STEPS:
                    raise ValueError
            elif key == "zq_r":
                ident, value = (key, fields[0], fields[1], int(fields[2])), float(fields[3])
            elif key in ("dac", "slicer_offset"):
                ident, value = (key, int(fields[0])), float(fields[1])
            else:
                ident, value = (key, int(fields[0]), int(fields[1])), tuple(float(x) for x in fields[2:])
                if len(value) != 6:
                    raise ValueError
            expected = {"corner": 1, "zq_vref": 2, "zq_r": 4, "dac": 2, "slicer_offset": 2, "eye": 8}.get(key, 1)
            if len(fields) != expected:
                raise ValueError
        except (ValueError, IndexError):
            raise SpiceError(f"{path}:{number}: garbled record: {line.strip()}")
        if ident in seen:
            raise SpiceError(f"{path}:{number}: repeated record {line.strip()}")
        seen.add(ident)
        if isinstance(ident, str):
            data[key] = value
        elif key == "zq_vref":
            data[key][ident[1]] = value
        elif key == "zq_r":
            data[key][ident[1:]] = value
        elif key == "eye":
            data[key][ident[1:]] = value
        else:
            data[key][ident[1]] = value
    need = {("zq_vref", s) for s in STEPS}
    need |= {("zq_r", s, leg, c) for s in STEPS for leg in LEGS_OF_STEP[s] for c in range(CODES)}
    if mode == "train":
        need |= {("dac", k) for k in range(DAC_CODES)} | {("slicer_offset", s) for s in range(SLICERS)}
        need |= {("eye", c, s) for c in range(DELAY_CODES) for s in range(SLICERS)}
    need |= {k for k in keys if k not in ("zq_vref", "zq_r", "dac", "slicer_offset", "eye")}
    absent = need - seen
    if absent:
        raise SpiceError(f"{path}: records missing: {sorted(map(str, absent))[:4]}")
    data["dac"] = [data["dac"][k] for k in range(DAC_CODES)] if mode == "train" else []
    data["slicer_offset"] = [data["slicer_offset"][s] for s in range(SLICERS)] if mode == "train" else []
    return data
