"""The circuit faults that move a model row (tests/faults/circuit_model_refdac_decap.patch and
circuit_model_strobe_rx_bias.patch): the first lines of each say that it is a deliberate test bug,
and each applies with patch -p1 to a copy of the project's cell, changing only the values it
names: the reference DAC's decoupling capacitor, the strobe receiver's two self-bias resistors.
(What they do to the model bench is shown in docs/model.md; the sign-off's fault entries rerun
the bench with them.)"""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
# patch, cell, {name: (value before, value after)}
CASES = [("circuit_model_refdac_decap.patch", "refdac6", {"CD": ("200f*cscale", "200p*cscale")}),
         ("circuit_model_strobe_rx_bias.patch", "strobe_rx", {"R3": ("10k*rscale", "10Meg*rscale"),
                                                              "R4": ("10k*rscale", "10Meg*rscale")})]


@pytest.mark.parametrize("patch, cell, values", CASES)
def test_the_patch_says_what_it_is(patch, cell, values):
    head = (FAULTS / patch).read_text().splitlines()[0]
    assert head.startswith("Deliberate test bug")


@pytest.mark.parametrize("patch, cell, values", CASES)
def test_the_patch_applies_to_a_copy_and_changes_only_its_values(tmp_path, patch, cell, values):
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / f"{cell}.sch", tmp_path / "cells" / f"{cell}.sch")
    before = (tmp_path / "cells" / f"{cell}.sch").read_text().splitlines()
    done = subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    after = (tmp_path / "cells" / f"{cell}.sch").read_text().splitlines()
    changed = [(a, b) for a, b in zip(before, after) if a != b]
    assert len(before) == len(after) and len(changed) == len(values)
    for a, b in changed:
        name = next(n for n in values if f"name={n} " in a)
        assert values[name][0] in a and values[name][1] in b

