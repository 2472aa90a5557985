"""The model bench's refusals (python3 -m model): outside the sign-off, or with a missing header
or netlist, it prints no figure, exits non-zero and says why in one line."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def bench(env):
    return subprocess.run([sys.executable, "-m", "model"], cwd=ROOT, env=env, capture_output=True, text=True)


def test_refuses_to_run_outside_the_signoff():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = bench(env)
    assert done.returncode != 0 and done.stdout == ""
    assert "SIGNOFF_" in done.stderr and len(done.stderr.strip().splitlines()) == 1


def test_fails_on_a_missing_header(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "none.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "none.spice"), SIGNOFF_CORNER="tt", SIGNOFF_VDD="0.7",
               SIGNOFF_VDDQ="0.5")
    done = bench(env)
    assert done.returncode != 0 and done.stdout == ""
    assert "missing" in done.stderr


def test_fails_on_a_garbled_supply(tmp_path):
    (tmp_path / "h.spice").write_text("* header\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "h.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "h.spice"), SIGNOFF_CORNER="tt", SIGNOFF_VDD="zero",
               SIGNOFF_VDDQ="0.5")
    done = bench(env)
    assert done.returncode != 0 and done.stdout == ""
