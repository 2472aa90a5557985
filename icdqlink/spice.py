"""Running ngspice from the project's scripts, and reading what it writes.

Every deck is run in batch mode, single-threaded (the sign-off's start-up file, or the
project's own .spiceinit for design runs, sets num_threads=1). A run whose log shows an
error, an aborted analysis or a failed measure raises SpiceError: an aborted ngspice run
can still exit 0, so the log is read every time.
"""
import os
import re
import signal
import subprocess
import threading
import time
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
    return run_counted(deck, folder, name, timeout_s)[0]


def run_counted(deck, folder, name, timeout_s=None, started=None):
    """run(), returning (log text, CPU seconds of that ngspice process): user + system time from
    its own exit record (os.wait4), which stays its own when other processes run and end beside
    it. `started`, if given, is called with the process once it runs (so that a caller running
    several at once can end it); a process ended that way exits non-zero and raises SpiceError
    like any other failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        with log.open("w") as stream:
            proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=stream,
                                    stderr=subprocess.STDOUT, env=os.environ.copy())
            if started is not None:
                started(proc)
            status, usage = _wait(proc, timeout_s)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH")
    if status is None:
        raise SpiceError(f"{name}: ngspice did not finish")
    text = log.read_text(errors="replace")
    bad = log_errors(text)
    if status != 0 or bad:
        raise SpiceError(f"{name}: ngspice failed (exit {status}): {bad[0] if bad else 'see ' + str(log)}")
    return text, usage.ru_utime + usage.ru_stime


# A process is reaped (os.wait4) and ended (end()) only under this lock, so that end() never
# signals a process that has been reaped (whose number may belong to another by then).
_REAP = threading.Lock()


def _wait(proc, timeout_s):
    """Wait for proc's exit: (exit code, its resource usage), or (None, None) after timeout_s
    seconds, when the process is killed. The exit is waited for without reaping (WNOWAIT), then
    reaped under the lock."""
    deadline = None if timeout_s is None else time.monotonic() + timeout_s
    flags = os.WEXITED | os.WNOWAIT
    while os.waitid(os.P_PID, proc.pid, flags | (0 if deadline is None else os.WNOHANG)) is None:
        if time.monotonic() > deadline:
            end(proc, signal.SIGKILL)
            os.waitid(os.P_PID, proc.pid, flags)
            with _REAP:
                os.wait4(proc.pid, 0)
                proc.returncode = -signal.SIGKILL
            return None, None
        time.sleep(0.05)
    with _REAP:
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    return proc.returncode, usage


def end(proc, sig=signal.SIGTERM):
    """End a process that run_counted started (its `started` hook gives it), unless it has ended
    and been reaped already."""
    with _REAP:
        if proc.returncode is None:
            os.kill(proc.pid, sig)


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


LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "icdqlink.limits.toml"


def corners(limits=LIMITS):
    """The project's one corner table: {name: {"process", "vdd", "temp", and each parameter}}, read
    from the [[corner]] entries of the locked limits (the specification's conditions), which the
    sign-off's header also follows. Raises SpiceError on a missing or garbled file."""
    import tomllib
    try:
        with open(limits, "rb") as stream:
            table = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{limits}: corners unreadable: {error}")
    out = {}
    for entry in table.get("corner", []):
        try:
            row = {"process": str(entry["process"]), "vdd": float(entry["vdd"]), "temp": float(entry["temp"])}
            row.update({k: float(v) for k, v in entry["params"].items()})
            out[str(entry["name"])] = row
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise SpiceError(f"{limits}: a corner without name, process, vdd, temp or params: {error}")
    if not out:
        raise SpiceError(f"{limits}: no corner")
    return out


def corner(name, limits=LIMITS):
    """One corner of the table (see corners); an unknown name raises SpiceError."""
    table = corners(limits)
    if name not in table:
        raise SpiceError(f"unknown corner {name} (the corners are {', '.join(table)})")
    return table[name]


def signoff_env(name):
    """The value of the sign-off's variable `name` (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_CORNER,
    ...), which a command bench is given; raises SpiceError where it is unset or empty (a design
    run outside the sign-off sets them in its environment)."""
    value = os.environ.get(name)
    if not value:
        raise SpiceError(f"{name} is not set (the sign-off runs this bench)")
    return value


def pdk_file(*parts):
    """A file of the kit, under $PDK_ROOT: raises SpiceError when PDK_ROOT is not set (there is
    no default) or the file is not there."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set: the kit's models and OSDI library are found under it")
    path = Path(root, *parts)
    if not path.is_file():
        raise SpiceError(f"{path}: not in the kit under $PDK_ROOT")
    return path


def design_spiceinit(folder):
    """Write folder/.spiceinit for a design run outside the sign-off: one thread, and the kit's
    BSIM-CMG OSDI library ($PDK_ROOT/asap7/models/osdi/bsimcmg.osdi)."""
    osdi = pdk_file("asap7", "models", "osdi", "bsimcmg.osdi")
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")


def design_header(name="tt", limits=LIMITS, params=None, vdd=None, temp=None):
    """Model and parameter lines for a design run outside the sign-off at a corner of the table
    (see corners): the kit's model card of the corner's process, .temp, vdd and every corner
    parameter, as the sign-off's header sets them. params: {name: value} replacing corner
    parameters for the run (as a row's `at` does under the sign-off, for example cwire or vddq); a
    name that is not a corner parameter, or a value that is not a finite number, raises
    SpiceError. vdd, temp: the core supply and the temperature in place of the corner's (as a
    row's `at` sets them), each a finite number or None."""
    c = dict(corner(name, limits))
    given = dict(params or {})
    for key in given:
        if key in ("process", "vdd", "temp") or key not in c:
            raise SpiceError(f"design_header: {key} is not a parameter of corner {name}")
    given.update({k: v for k, v in (("vdd", vdd), ("temp", temp)) if v is not None})
    for key, value in given.items():
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise SpiceError(f"design_header: {key}={value!r} is not a number")
        if not np.isfinite(value):
            raise SpiceError(f"design_header: {key}={value!r} is not finite")
        c[key] = value
    models = pdk_file("asap7", "models", "ngspice", f"7nm_{c['process'].upper()}.pm")
    params = " ".join(f"{k}={v:g}" for k, v in c.items() if k not in ("process", "vdd", "temp"))
    return f".include {models}\n.temp {c['temp']:g}\n.param vdd={c['vdd']:g}\n.param {params}\n"
