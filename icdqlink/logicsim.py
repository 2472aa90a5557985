"""Running the logic (rtl/) on an analog view, and reading the codes it found.

The logic's runs on views are two-state simulations in Verilator: built_image(top) builds a
bench's top (tb/train_tb.sv, or tb/logic_tb.sv for the logic bench, with tb/lane_env.sv and the
sources that rtl/sources.f lists, in that order) with `verilator --binary --timing` once into
build/logicsim/TOP-KEY/, KEY a digest of the sources' names and contents, the flags and
Verilator's version, so that a changed source (a planted fault's patch in a copy, say) is
always built afresh, and an image is never taken from other sources. Builds are one at a time
(a lock file), so benches that start together build once. `make logicsim` builds both tops.
The same image on the same view gives the same codes and training trace as Icarus (the bench
drives the logic's inputs 1 ps after each clock edge and samples its outputs half a cycle
before the edge, so that no result rests on how a simulator orders events within a time
step). Icarus stays for what needs four states: the reset test, whose unknown outputs a
two-state simulation cannot see (compile_icarus, tests/test_logic_reset.py, the logic bench).

run(view_path, folder, mode) runs the lane's top for the logic on the view in mode `zq` (the
four ZQ searches) or `train`
(ZQ, strobe-delay training, reference search, idle entry and exit), and parses the codes file
it writes (the training hand-off's codes format):

    zq_a N  zq_b N  zq_c N  zq_d N  (0..31)   zq_fail 0|1
    zq_trim_a T  zq_trim_b T  zq_trim_c T  zq_trim_d T  (-63..63: each step's signed trim code of
                 the comparator, +tp or -tn, as its code search used it)
    train mode also: ref K S N (DQ K 0..7, slicer S 0..3, N 0..63)  trim K S N (N 0..TRIM_LAST)
                     delay N (0..63)  idle_exit_words N (>= 0)

Returns {"zq_a": n, "zq_b": n, "zq_c": n, "zq_d": n, "zq_fail": 0|1, "zq_trim_a": t, ...} and, in mode train, also
"ref": [r0, r1, r2, r3] and "trim": [t0, t1, t2, t3] (DQ 0's, the lane's DQ), "dq_ref" and
"dq_trim" ({(k, s): n}, every DQ's), "delay": n, "idle_exit_words": n.

run_slicer(view_path, folder, ref_low, ref_high) runs the same image in mode slicer (the
references written by the host, then the slicer calibration command: the trims and the
references at the present delay, no ZQ, no delay scan) and
parses its codes file, ref K S N and trim K S N for the eight DQs K, delay N and fail 0|1 (the
calibration's failure flag; its codes stand either way): returns {"ref": {(k, s): n},
"trim": {(k, s): n}, "delay": n, "fail": 0|1}, with the same refusals. One parser reads every
mode's codes (parse_codes). The trim's width, TRIM_W, is the logic's (trim_width: rtl/dqlink_pkg.sv).
Raises SpiceError when a tool is
missing, the compile or the run fails (a non-zero exit, an ERROR or FATAL line in its output,
a run past its bound) or writes no codes file; ValueError when the codes file misses a record,
repeats one, holds an unknown one, or a garbled or out-of-range value.
"""
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from icdqlink.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
MODES = ("zq", "train", "slicer")
TB_FILES = ("tb/lane_env.sv", "tb/train_tb.sv")
LOGIC_TB_FILES = ("tb/lane_env.sv", "tb/logic_tb.sv")     # the logic bench's top (benches/logic.py)
IMAGE = "Vtrain_tb"
# a bound on the run by wall time, far above its length (under a second in Verilator on the
# model's views; 40 to 70 s in Icarus): the run's own bound is by count of word clocks (the
# bench stops itself past it)
RUN_TIMEOUT_S = 900
# Verilator: a whole executable with its own main (--binary), the benches' delays (--timing);
# lint warnings are not errors (the RTL is linted on its own); loops unrolled only when short
# (at Verilator's default bounds the logic bench's loops over slicers and codes grew into 59 MB
# of C++ and 167 s of build, against 2.4 MB and 30 s); the generated C++ compiled at -O0, which
# still runs a training in under a second (never -march=native: gcc 12 miscompiles under it on
# some hosts)
VERILATOR_FLAGS = ("--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                   "--unroll-count", "4", "--unroll-stmts", "100", "-CFLAGS", "-O0")
BUILD_TIMEOUT_S = 900

_BAD_LINE = re.compile(r"^\s*(ERROR|FATAL)\b|\berror:|syntax error", re.I | re.M)


def sources(root=ROOT, tb_files=TB_FILES):
    """The logic's sources in compile order (rtl/sources.f), then the bench's files."""
    listing = Path(root) / "rtl" / "sources.f"
    if not listing.is_file():
        raise SpiceError(f"{listing}: missing")
    names = [line.strip() for line in listing.read_text().splitlines()
             if line.strip() and not line.strip().startswith("#")]
    paths = [Path(root) / name for name in [*names, *tb_files]]
    for p in paths:
        if not p.is_file():
            raise SpiceError(f"{p}: missing")
    return paths


def run_tool(args, cwd, what, timeout):
    """Run a tool; raise SpiceError when it is missing, times out, exits non-zero or prints an
    ERROR, FATAL or error: line. Returns its output."""
    try:
        done = subprocess.run(args, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError(f"{args[0]} is not on PATH")
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{what}: did not finish within {timeout} s")
    text = done.stdout + done.stderr
    bad = [line.strip() for line in text.splitlines() if _BAD_LINE.search(line)]
    if done.returncode != 0 or bad:
        raise SpiceError(f"{what} failed (exit {done.returncode}): {bad[0] if bad else text.strip()[-300:]}")
    return text


def compile_icarus(folder, root=ROOT, tb_files=TB_FILES, image_name="train_tb.vvp"):
    """Compile the bench in Icarus (iverilog -g2012) into folder/image_name unless it is there:
    for the four-state runs (the reset test)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / image_name
    if not image.is_file():
        log = run_tool(["iverilog", "-g2012", "-o", str(image.resolve()), *[str(p) for p in sources(root, tb_files)]],
                       root, "iverilog", 300)
        (folder / f"{Path(image_name).stem}.compile.log").write_text(log)
        if not image.is_file():
            raise SpiceError("iverilog wrote no image")
    return image


def verilator_version():
    """Verilator's own version line; SpiceError when it is not on PATH or fails."""
    return run_tool(["verilator", "--version"], ROOT, "verilator --version", 60).strip()


def build_key(root=ROOT, tb_files=TB_FILES, version=None):
    """The digest that names a build: every source's path (relative to root) and contents, in
    compile order, the flags and Verilator's version."""
    root = Path(root)
    digest = hashlib.sha256()
    digest.update((version if version is not None else verilator_version()).encode() + b"\0")
    digest.update(" ".join(VERILATOR_FLAGS).encode() + b"\0")
    for path in sources(root, tb_files):
        digest.update(str(Path(path).relative_to(root)).encode() + b"\0")
        digest.update(Path(path).read_bytes() + b"\0")
    return digest.hexdigest()[:16]


def built_image(root=ROOT, tb_files=TB_FILES):
    """The Verilator image of the bench whose top is the last of tb_files (its module has the
    file's name), built into root/build/logicsim/TOP-KEY/ unless it is there: see the module's
    description. Raises SpiceError when Verilator is missing or the build fails."""
    root = Path(root).resolve()
    top = Path(tb_files[-1]).stem
    key = build_key(root, tb_files)
    base = root / "build" / "logicsim"
    where = base / f"{top}-{key}"
    image = where / f"V{top}"
    if image.is_file():
        return image
    base.mkdir(parents=True, exist_ok=True)
    with open(base / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)          # one build at a time; the others then find it
        if image.is_file():
            return image
        work = base / f".{top}-{key}.{os.getpid()}"
        shutil.rmtree(work, ignore_errors=True)
        args = ["verilator", *VERILATOR_FLAGS, "--top-module", top, "-Mdir", str(work),
                *[str(p) for p in sources(root, tb_files)]]
        log = run_tool(args, root, f"verilator ({top})", BUILD_TIMEOUT_S)
        if not (work / f"V{top}").is_file():
            raise SpiceError(f"verilator ({top}) wrote no image")
        (work / "build.log").write_text(log)
        # keep the image and its log only: the objects and headers (hundreds of MB) are of no
        # later use, and the sign-off copies the build folder into each fault's copy
        for entry in work.iterdir():
            if entry.name not in (f"V{top}", "build.log"):
                shutil.rmtree(entry) if entry.is_dir() else entry.unlink()
        shutil.rmtree(where, ignore_errors=True)
        work.rename(where)
    return image


def compile_tb(folder, root=ROOT, tb_files=TB_FILES, image_name=IMAGE):
    """The bench's Verilator image (built_image, of the sources as they are now) as
    folder/image_name, a hard link (a copy across file systems); an image left there from other
    sources is replaced."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / image_name
    built = built_image(root, tb_files)
    if image.is_file() and (os.path.samefile(image, built) or image.read_bytes() == built.read_bytes()):
        return image
    image.unlink(missing_ok=True)
    try:
        os.link(built, image)
    except OSError:
        shutil.copy2(built, image)
    return image


def run(view_path, folder, mode, extra=()):
    """The logic on one analog view: see the module's description."""
    if mode not in MODES:
        raise ValueError(f"mode must be one of {MODES}, not {mode!r}")
    view = Path(view_path).resolve()
    if not view.is_file():
        raise SpiceError(f"{view}: analog view missing")
    folder = Path(folder).resolve()
    image = compile_tb(folder)
    codes = folder / f"codes_{mode}.txt"
    if codes.exists():
        codes.unlink()
    args = [str(image), f"+view={view}", f"+mode={mode}", f"+codes={codes}",
            f"+trace={folder / f'trace_{mode}.txt'}", *extra]
    log = run_tool(args, folder, f"{image.name} ({mode} on {view.name})", RUN_TIMEOUT_S)
    (folder / f"train_tb_{mode}.log").write_text(log)
    if not codes.is_file():
        raise SpiceError(f"the {mode} run wrote no codes file")
    return parse_codes(codes.read_text(), mode)


_INT = re.compile(r"^[0-9]+$")
_SIGNED = re.compile(r"^-?[0-9]+$")
ZQ_TRIMS = ("zq_trim_a", "zq_trim_b", "zq_trim_c", "zq_trim_d")   # signed records, -63..63


def trim_width(root=ROOT):
    """The width of each slicer's own trim code in the logic: TRIM_W of rtl/dqlink_pkg.sv (the
    slicer's trim inputs, cells/strongarm.sym; tests/test_logic_trim_width.py holds the two
    equal). SpiceError when the package is missing or does not give it."""
    pkg = Path(root) / "rtl" / "dqlink_pkg.sv"
    if not pkg.is_file():
        raise SpiceError(f"{pkg}: missing")
    found = re.findall(r"^\s*localparam\s+int\s+TRIM_W\s*=\s*([0-9]+)\s*;", pkg.read_text(), re.M)
    if len(found) != 1 or not 1 <= int(found[0]) <= 4:
        raise SpiceError(f"{pkg}: no single TRIM_W of 1 to 4 bits")
    return int(found[0])


TRIM_W = trim_width()
TRIM_LAST = (1 << TRIM_W) - 1     # a trim code's range, 0..TRIM_LAST
TRIM_MID = 1 << (TRIM_W - 1)      # its middle code, the logic's reset value
DQS, SLICERS = 8, 4
_TOP = {"ref": 63, "trim": TRIM_LAST}


def run_slicer(view_path, folder, ref_low, ref_high):
    """The logic's trim and reference search on a slicer bench view: see the module's description."""
    for code in (ref_low, ref_high):
        if not isinstance(code, int) or not 0 <= code <= 63:
            raise ValueError(f"reference code {code!r} is not 0..63")
    return run(view_path, folder, "slicer", (f"+ref_low={ref_low}", f"+ref_high={ref_high}"))


def _slicer_code(words, line, number):
    """One `ref K S N` or `trim K S N` record: ((k, s), n); ValueError when it is garbled or out of
    range (DQ 0..7, slicer 0..3, a reference 0..63 or a trim 0..TRIM_LAST)."""
    kind = words[0]
    if len(words) != 4 or not all(_INT.match(w) for w in words[1:]):
        raise ValueError(f"codes line {number}: '{kind} K S N' expected, got {line.strip()!r}")
    k, s, n = (int(w) for w in words[1:])
    if k >= DQS or s >= SLICERS or n > _TOP[kind]:
        raise ValueError(f"codes line {number}: DQ 0..{DQS - 1}, slicer 0..{SLICERS - 1} and {kind} "
                         f"0..{_TOP[kind]} expected, got {line.strip()!r}")
    return (k, s), n


def parse_codes(text, mode):
    """The codes of one run from the text of its codes file (see the module's description): one
    parser for every mode, the slicers' `ref K S N` and `trim K S N` records (every DQ K, every
    slicer S) in modes train and slicer, and the scalar records of the mode."""
    if mode not in MODES:
        raise ValueError(f"mode must be one of {MODES}, not {mode!r}")
    zq = {"zq_a": 31, "zq_b": 31, "zq_c": 31, "zq_d": 31, "zq_fail": 1,
          **{key: 63 for key in ZQ_TRIMS}}
    ranges = {"zq": zq, "train": {**zq, "delay": 63, "idle_exit_words": None},
              "slicer": {"delay": 63, "fail": 1}}[mode]
    found = {}
    codes = {"ref": {}, "trim": {}}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        key = words[0]
        if key in codes and mode != "zq":
            where, n = _slicer_code(words, line, number)
            if where in codes[key]:
                raise ValueError(f"codes line {number}: {key} {where[0]} {where[1]} repeated")
            codes[key][where] = n
            continue
        if key not in ranges:
            raise ValueError(f"codes line {number}: unknown record {key!r}")
        signed = key in ZQ_TRIMS
        if len(words) != 2 or not (_SIGNED if signed else _INT).match(words[1]):
            raise ValueError(f"codes line {number}: '{key} N' expected, got {line.strip()!r}")
        n = int(words[1])
        top = ranges[key]
        if top is not None and (n > top or n < -top):
            raise ValueError(f"codes line {number}: {key} {n} out of range {-top if signed else 0}..{top}")
        if key in found:
            raise ValueError(f"codes line {number}: {key} repeated")
        found[key] = n
    missing = [k for k in ranges if k not in found]
    if mode != "zq":
        missing += [f"{kind} {k} {s}" for kind in codes for k in range(DQS) for s in range(SLICERS)
                    if (k, s) not in codes[kind]]
    if missing:
        raise ValueError(f"codes file: missing {', '.join(missing[:3])}{' ...' if len(missing) > 3 else ''}")
    if mode == "slicer":
        return {"ref": codes["ref"], "trim": codes["trim"], "delay": found["delay"], "fail": found["fail"]}
    if mode == "train":
        # DQ 0's four slicers (the lane's DQ), and every DQ's
        found["ref"] = [codes["ref"][(0, s)] for s in range(SLICERS)]
        found["trim"] = [codes["trim"][(0, s)] for s in range(SLICERS)]
        found["dq_ref"], found["dq_trim"] = codes["ref"], codes["trim"]
    return found


def main(argv):
    """`python3 -m icdqlink.logicsim`: build the Verilator images of both tops (make logicsim)."""
    if argv:
        print("usage: python3 -m icdqlink.logicsim", file=sys.stderr)
        return 2
    try:
        for tb in (TB_FILES, LOGIC_TB_FILES):
            print(built_image(ROOT, tb).relative_to(ROOT))
    except SpiceError as error:
        print(f"logicsim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
