#!/usr/bin/env python3
"""Where the eye goes: the symbol-response fit of a far-pad waveform (icdqlink.isi).

    python3 tools/eye_isi.py RUN/txeye.npz

RUN/txeye.npz is what `benches/txeye.py --save` writes in its run folder. Prints, at each
eye's best phase, the fitted cursors (mV a symbol step), the rest's rms, the mean and extremes
of the rest by transition, the eyes of the fitted linear part alone, and the eyes predicted
for further de-emphasis shares on rails h and l in steps of 1/36 of the driver (-2 .. +2).
A guide from linear extrapolation, not a simulation.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from icdqlink import eye, isi  # noqa: E402

N_PHASE = 64


def main(path):
    d = np.load(path)
    t, v, ui, start = d["t"], d["pad_b"], float(d["ui"]), float(d["start"])
    s, first, count = d["symbols"], int(d["first"]), int(d["count"])
    f = isi.fit(t, v, ui, start, s, first, count, pre=2, post=11, n_phase=N_PHASE)
    m = eye.measure(t, v, ui, start, s[first:first + count], N_PHASE)
    print(f"measured: lower {m.lower.height_mv:.1f} mV x {m.lower.width_ps:.1f} ps, "
          f"upper {m.upper.height_mv:.1f} mV x {m.upper.width_ps:.1f} ps")
    print(f"rest: {1e3 * f.residual.std(axis=0).mean():.2f} mV rms (mean over phases)")
    for name, e in (("lower", m.lower), ("upper", m.upper)):
        ph = int(round(e.best_phase_ps / (1e12 * ui) * N_PHASE)) % N_PHASE
        print(f"{name} eye's best phase {ph}/{N_PHASE}: cursors (mV a step) " +
              " ".join(f"{j}:{1e3 * f.cursor(j, ph):.1f}" for j in range(-f.pre, f.post + 1)))
    ph = int(round(m.upper.best_phase_ps / (1e12 * ui) * N_PHASE)) % N_PHASE
    k = np.arange(first, first + count)
    for level in (1, 2):
        for prev in (0, 1, 2):
            sel = (s[k] == level) & (s[k - 1] == prev)
            if sel.any():
                r = 1e3 * f.residual[sel, ph]
                print(f"  {level} after {prev} (n = {sel.sum()}): rest at the upper eye's best phase "
                      f"mean {r.mean():+.1f}, min {r.min():+.1f}, max {r.max():+.1f} mV")
    lo, hi = isi.predict(f, 0.0, 0.0, ui, keep_residual=False)
    print(f"linear part alone: lower {lo.height_mv:.1f} mV, upper {hi.height_mv:.1f} mV")
    print("further de-emphasis (lower / upper mV), rows bh, columns bl, in 36ths of the driver:")
    for bh in range(-2, 3):
        cells = []
        for bl in range(-2, 3):
            lo, hi = isi.predict(f, bh / 36, bl / 36, ui)
            cells.append(f"{lo.height_mv:5.1f}/{hi.height_mv:5.1f}")
        print(f"  bh {bh:+d}: " + "  ".join(cells))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    try:
        main(sys.argv[1])
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"eye_isi: {error}")
