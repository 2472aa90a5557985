"""The model bench's refusals (python3 -m model): outside the sign-off, or with a missing header
or netlist, it prints no figure, exits non-zero and says why in one line."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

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


@pytest.mark.parametrize("settle, settled, words", [(72.4e-9, True, 73), (66.125e-9, False, 67)])
def test_a_strobe_that_does_not_restart_prints_a_failing_idle_exit_figure(tmp_path, monkeypatch, capsys,
                                                                         settle, settled, words):
    """The strobe path stopped past its run (model.strobe.NoRestart with the long run's settling):
    the bench prints idle_exit_word_clocks from it, in whole word clocks (1 ns), and exits 0."""
    from model import __main__ as bench
    from model import stage, strobe

    def stopped(*args, **kwargs):
        raise strobe.NoRestart("strobe: cke_b does not fall in the code-0 window", settle, settled)

    monkeypatch.setattr(stage, "run", stopped)
    for k, v in dict(DIR=str(tmp_path), HEADER="h", NETLIST="n", CORNER="tt", VDD="0.7", VDDQ="0.5").items():
        monkeypatch.setenv(f"SIGNOFF_{k}", v)
    assert bench.main() == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(out["idle_exit_word_clocks"]) == words > 64
    assert out["strobe_restarted"] == "0" and out["strobe_restart_settled"] == str(int(settled))
    assert float(out["settle_strobe_ps"]) == pytest.approx(1e12 * settle)
    assert "timing_margin_ui" not in out


def test_any_other_failure_of_the_stage_prints_no_figure(tmp_path, monkeypatch, capsys):
    from model import __main__ as bench
    from model import stage
    from icdqlink.spice import SpiceError

    def broken(*args, **kwargs):
        raise SpiceError("strobe: cke_b does not fall, which its input coupling pole does not explain")

    monkeypatch.setattr(stage, "run", broken)
    for k, v in dict(DIR=str(tmp_path), HEADER="h", NETLIST="n", CORNER="tt", VDD="0.7", VDDQ="0.5").items():
        monkeypatch.setenv(f"SIGNOFF_{k}", v)
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "does not explain" in captured.err
