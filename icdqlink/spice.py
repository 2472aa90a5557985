"""Running ngspice from the project's scripts, and reading what it writes.

Every deck is run in batch mode, single-threaded (the sign-off's start-up file, or the
project's own .spiceinit for design runs, sets num_threads=1). A run whose log shows an
error, an aborted analysis or a failed measure raises SpiceError: an aborted ngspice run
can still exit 0, so the log is read every time.
"""
import os
import re
import subprocess
from pathlib import Path

import numpy as np


class SpiceError(RuntimeError):
    """A simulation that failed, or a result that is missing or garbled."""


_ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|no such command|is not a valid .* line|^undefined parameter|"
                    r"unable to open input file|^too (few|many) parameters for subcircuit|"
                    r"\bmeas\w*\b.*\bfailed\b|could not find|unknown subckt|unknown model", re.I | re.M)


def log_errors(text):
    """The lines of an ngspice log that make its results worthless."""
    return [line.strip() for line in text.splitlines() if _ERROR.search(line)]


def run(deck, folder, name, timeout_s=None):
    """Write `deck` to folder/name.sp, run ngspice on it, and return the log text.

    Raises SpiceError when ngspice exits non-zero, times out, or logs an error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        with log.open("w") as stream:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream,
                                  stderr=subprocess.STDOUT, timeout=timeout_s, env=os.environ.copy())
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{name}: ngspice did not finish")
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH")
    text = log.read_text(errors="replace")
    bad = log_errors(text)
    if done.returncode != 0 or bad:
        raise SpiceError(f"{name}: ngspice failed (exit {done.returncode}): {bad[0] if bad else 'see ' + str(log)}")
    return text


def read_wrdata(path, names):
    """Read a file written by ngspice's `wrdata FILE v(a) v(b) ...` (with `set wr_singlescale`
    and `set wr_vecnames`): returns {'time': array, name: array, ...} for the names asked.

    Raises SpiceError on a missing file, a missing column or a garbled line."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: waveform file missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header:
        raise SpiceError(f"{path}: no header line")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise SpiceError(f"{path}:{number}: garbled line")
        if len(row) != len(header):
            raise SpiceError(f"{path}:{number}: {len(row)} columns, header has {len(header)}")
        rows.append(row)
    if len(rows) < 2:
        raise SpiceError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: a value that is not finite")
    columns = {word.lower(): data[:, i] for i, word in enumerate(header)}
    out = {"time": columns.get("time", data[:, 0])}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise SpiceError(f"{path}: no column {name}")
        out[name] = columns[key]
    if np.any(np.diff(out["time"]) < 0):
        raise SpiceError(f"{path}: time goes backwards")
    return out


def design_header(corner="tt"):
    """Model and parameter lines for a design run outside the sign-off, equal in content to what
    the sign-off's header sets at that corner (the sign-off's own header is used by every bench)."""
    table = {"tt": ("TT", 0.7, 0.5, 25, 1.0), "ss": ("SS", 0.665, 0.475, 105, 1.2), "ff": ("FF", 0.735, 0.525, 0, 0.8)}
    if corner not in table:
        raise SpiceError(f"unknown corner {corner}")
    models, vdd, vddq, temp, scale = table[corner]
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return (f".include {root}/asap7/models/ngspice/7nm_{models}.pm\n.temp {temp}\n.param vdd={vdd}\n"
            f".param vddq={vddq} rscale={scale} cscale={scale} cwire=1.5e-16 vt_sigma=0.015\n")
