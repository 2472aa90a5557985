"""The circuit fault that moves a model row (tests/faults/circuit_model_refdac_decap.patch): its
first lines say that it is a deliberate test bug, and it applies with patch -p1 to a copy of the
project's reference DAC, changing only the value of its decoupling capacitor. (What it does to
the model bench is shown in docs/model.md; the sign-off's fault entry reruns the bench with it.)"""
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "circuit_model_refdac_decap.patch"


def test_the_patch_says_what_it_is():
    head = PATCH.read_text().splitlines()[0]
    assert head.startswith("Deliberate test bug")


def test_the_patch_applies_to_a_copy_and_changes_only_the_decoupling_capacitor(tmp_path):
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "refdac6.sch", tmp_path / "cells" / "refdac6.sch")
    before = (tmp_path / "cells" / "refdac6.sch").read_text().splitlines()
    done = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    after = (tmp_path / "cells" / "refdac6.sch").read_text().splitlines()
    changed = [(a, b) for a, b in zip(before, after) if a != b]
    assert len(before) == len(after) and len(changed) == 1
    a, b = changed[0]
    assert "name=CD" in a and "50f*cscale" in a and "50p*cscale" in b
