"""The driver bench (benches/driver.py, nominal schematic, its own calibration by the logic) at a
condition with the core supply and VDDQ apart within their ranges (tests/cases/
driver_supplies_apart_tt.toml: typical, 25 C, vdd 0.665 V, vddq 0.525 V), each figure held to the
specification's rows: every level's output impedance 45 to 55 ohm and the level mismatch ratio at
least 95 % (typed in here from the specification). A design run of about ten CPU-seconds; the cells
are the project's own netlist (make netlist) and the logic's image is built by it."""
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "driver_supplies_apart_tt.toml"
ZOUT = (45.0, 55.0)
RLM_MIN = 95.0


def figures(stdout):
    """{name: value} of the bench's `name = number` lines; a line of another form fails."""
    out = {}
    for line in stdout.splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        assert m, f"a line of the bench's output is not `name = number`: {line!r}"
        out[m.group(1)] = float(m.group(2))
    return out


@pytest.fixture(scope="module")
def run():
    case = tomllib.loads(CASE.read_text())
    if not list((ROOT / "build" / "netlist").glob("*.spice")):
        pytest.fail("build/netlist holds no cell: make netlist first")
    cmd = [sys.executable, str(ROOT / "benches" / "driver.py"), "--nominal", "--corner", case["corner"],
           "--vdd", str(case["vdd"]), "--vddq", str(case["vddq"]), "--temp", str(case["temp"])]
    done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    assert done.returncode == 0, f"the driver bench failed: {done.stderr[-2000:]}"
    return case, done


def test_the_bench_ran_at_the_cases_supplies_and_temperature(run):
    case, done = run
    assert f"vdd {case['vdd']} V, vddq {case['vddq']} V, {case['temp']:g} C" in done.stderr
    f = figures(done.stdout)
    assert f["zq_fail"] == 0 and f["zq_fail_seeds"] == 0
    assert all(1 <= f[f"zq_code_{g}"] <= 30 for g in "abcd")       # every search inside its range


@pytest.mark.parametrize("name", ["zout_high_ohm", "zout_mid_ohm", "zout_low_ohm"])
def test_each_levels_output_impedance_holds_with_the_supplies_apart(run, name):
    f = figures(run[1].stdout)
    assert ZOUT[0] <= f[name] <= ZOUT[1], f"{name} = {f[name]:.2f} ohm, outside {ZOUT[0]:g} to {ZOUT[1]:g}"


def test_the_level_mismatch_ratio_holds_with_the_supplies_apart(run):
    f = figures(run[1].stdout)
    assert f["rlm_pct"] >= RLM_MIN, f"rlm_pct = {f['rlm_pct']:.2f} %, under {RLM_MIN:g}"
