#!/usr/bin/env python3
"""Plot the lane's eye at the slicer input from a lane run's eye.npz (written by benches/lane.py).

    python3 benches/plot_eye.py RUN_FOLDER/eye.npz docs/plots/eye_tt.png

The traces are the checked symbols of that run, folded into two UIs; the title names the run
and says that the figure comes from the schematic (transistor-level lane in ngspice)."""
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from icdqlink import eye  # noqa: E402


def main(source, target):
    data = np.load(source)
    t, v, start, ui = data["t"], data["v"], float(data["start"]), float(data["ui"])
    symbols = data["symbols"]
    corner = str(data["corner"])
    pam = eye.measure(t, v, ui, start, symbols)
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    phase = np.linspace(0, 2 * ui, 257)
    for k in range(len(symbols) - 1):
        when = start + k * ui - ui / 2 + phase
        if when[-1] > t[-1]:
            break
        ax.plot((phase - ui / 2) * 1e12, np.interp(when, t, v) * 1e3, color="tab:blue", lw=0.4, alpha=0.5)
    ax.set_xlabel("time in the UI (ps)")
    ax.set_ylabel("slicer input, the receive equaliser's output (mV)")
    ax.set_title(f"lane eye, corner {corner}: {len(symbols)} symbols, schematic (ngspice)\n"
                 f"worst eye {pam.eye_height_mv:.1f} mV x {pam.eye_width_ps:.1f} ps "
                 f"(signoff sim signoff/icdqlink.toml lane --corner {corner})", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.canvas.draw()
    # a 32-colour palette keeps the committed plot small
    image = Image.fromarray(np.asarray(fig.canvas.buffer_rgba())[:, :, :3])
    image.quantize(colors=32).save(target, optimize=True)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
