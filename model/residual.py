"""The slicers' residual offset after trim, for the budget: the logic's own training on the
model's view, at this corner, over slicers whose offsets span the trim's whole reach.

The slicer bench measures the residual over the mismatch run (32 seeds' transistor slicers,
each trimmed by the logic); benches share no results, so the model derives its own at its
corner. After trim the residual of a slicer no longer depends on its offset as such, only on
where the offset leaves its eye's centre among the trim's and the reference DAC's codes (the
trim brings the eye within the reference's reach, the reference puts the threshold at the
middle of its run of passing codes): the logic's search leaves each threshold within about a
DAC step of its eye's centre, by an amount that changes with that offset from one code to the
next. So the model trains the logic on views that hold SWEEP_SLICERS slicers (as many as the
mismatch run's 32 seeds of four), each with its own offset: slicer s of every DQ of SWEEP_VIEWS
views, 32 offsets evenly spread over the reach of its own trim table (from its least to its
greatest rise over the middle code), those of the two slicers of an eye interleaved, so that an
eye's 64 slicers meet its thresholds at 64 points of the trim's reach. Every other record is the
model's train view (the eyes at every delay code, the DAC, the trim table, the ZQ records), the
offset of each slicer the model's nominal slicer's plus its own step. Each view is one train-mode
run of the logic (icdqlink.logicsim.run); a slicer's residual is its threshold, dac[its
reference] - offset + trim(its trim code) (it decides 1 when vin + offset - trim > dac), less
its eye's centre at the delay that its run trained, (the least value of the level above + the
greatest of the level below) / 2 (model.stage.trim_residual's measure). The budget takes, for
each eye, the residual of greatest magnitude over its slicers and those of the nominal view.

This bounds the mismatch run's residual for every slicer whose offset the trim can reach (the
slicer bench checks that each seed's is, slicer_offset); a seed's own trim table, whose steps
a big draw moves by up to 1.6 times, is not in it: the trim table here is the nominal slicer's.
A training that fails on any of the views fails the model (SpiceError).
"""
from pathlib import Path

import numpy as np

from icdqlink import logicsim
from icdqlink.spice import SpiceError
from model import view

SWEEP_VIEWS = 4
DQS = 8
SWEEP_SLICERS = SWEEP_VIEWS * DQS * 4      # 128: the mismatch run's 32 seeds of four slicers


def offset_steps(table):
    """The offsets added to each slicer s's nominal one, [SWEEP_VIEWS * DQS] per slicer: evenly
    spread over its trim table's reach (min to max of table[s]), slicer s's j-th at
    lo + (hi - lo) (2 j + s % 2 + 1/2) / (2 n), n = SWEEP_VIEWS * DQS, so that the even and the
    odd slicer of an eye interleave. A table whose reach is empty or not finite raises SpiceError."""
    n = SWEEP_VIEWS * DQS
    out = []
    for s, row in enumerate(table):
        row = np.asarray(row, float)
        if row.size < 2 or not np.all(np.isfinite(row)) or not np.ptp(row) > 0:
            raise SpiceError(f"residual: slicer {s}'s trim table has no reach")
        lo, hi = float(np.min(row)), float(np.max(row))
        out.append([lo + (hi - lo) * (2 * j + s % 2 + 0.5) / (2 * n) for j in range(n)])
    return out


def sweep_views(data, offsets, table, folder):
    """The SWEEP_VIEWS views of the sweep, written in folder from the train view's data (the
    model's records) with each DQ's slicers replaced (view.records' data["dq"]): DQ k of view v
    holds, for each slicer s, offsets[s] + offset_steps(table)[s][DQS v + k]. Returns [(path, the
    added offsets {(k, s): V})]."""
    steps = offset_steps(table)
    out = []
    for v in range(SWEEP_VIEWS):
        dq, added = {}, {}
        for k in range(DQS):
            step = [steps[s][DQS * v + k] for s in range(4)]
            added.update({(k, s): step[s] for s in range(4)})
            dq[k] = {"offset": [offsets[s] + step[s] for s in range(4)], "trim": [list(table[s]) for s in range(4)],
                     "dac": list(data["dac"])}
        path = view.write(Path(folder) / f"view_sweep{v}.txt", dict(data, dq=dq), "train")
        out.append((path, added))
    return out


def residuals(codes, offsets, added, table, dac, lo, hi):
    """Each slicer's residual in one sweep run: {(k, s): threshold - eye centre} (V), from the
    run's codes (dq_ref, dq_trim, delay), the nominal offsets, the added ones {(k, s): V}, the
    trim table, the DAC's levels and the extremes lo[code, s, level], hi[code, s, level]."""
    d = int(codes["delay"])
    out = {}
    for (k, s), step in added.items():
        below, above = (0, 1) if s < 2 else (1, 2)
        thr = dac[codes["dq_ref"][(k, s)]] - (offsets[s] + step) + table[s][codes["dq_trim"][(k, s)]]
        out[(k, s)] = thr - 0.5 * (lo[d, s, above] + hi[d, s, below])
    return out


def worst(found):
    """{eye: the residual of greatest magnitude} over found {(run, k, s): V}, the lower eye's
    slicers 0 and 1, the upper's 2 and 3; a tie keeps the first in sorted order."""
    out = {}
    for name, mine in (("lower", (0, 1)), ("upper", (2, 3))):
        vals = [found[key] for key in sorted(found) if key[-1] in mine]
        if not vals:
            raise SpiceError(f"residual: no slicer of the {name} eye")
        out[name] = max(vals, key=abs)
    return out


def sweep(data, offsets, table, lo, hi, folder, run=logicsim.run):
    """The sweep (the module's text) in folder: {(v, k, s): residual (V)} over its views, and the
    runs' trained delays [v]. run: the logic's train-mode run (icdqlink.logicsim.run)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found, delays = {}, []
    for v, (path, added) in enumerate(sweep_views(data, offsets, table, folder)):
        try:
            codes = run(path, folder / f"logic_sweep{v}", "train")
        except SpiceError as error:
            raise SpiceError(f"residual: the logic's training on {path.name} failed: {error}")
        delays.append(int(codes["delay"]))
        for (k, s), r in residuals(codes, offsets, added, table, data["dac"], lo, hi).items():
            found[(v, k, s)] = r
    return found, delays
