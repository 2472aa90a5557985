"""The lane's longer design pattern: the stream that benches/lane.py builds for --pattern prbs15,
and the design bench that runs it (benches/design.toml, lane_long) with the options the docs
give; the sign-off's lane keeps PRBS7 from seed 0x7F."""
import re
import shlex
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from icdqlink import pam3, prbs

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))


def test_the_default_stream_is_the_sign_offs_prbs7():
    import lane as bench
    s = bench.Stream(6)
    assert np.array_equal(s.bits, prbs.prbs7(72, seed=0x7F))
    assert np.array_equal(s.symbols, pam3.encode(prbs.prbs7(72, seed=0x7F)))
    assert np.array_equal(s.neighbours[1], pam3.encode(prbs.prbs7(72, seed=bench.NEIGHBOUR_SEEDS[1])))


def test_the_long_stream_is_prbs15_from_its_seed_with_its_neighbours():
    import lane as bench
    s = bench.Stream(50, "prbs15", 0x6ADB)
    assert np.array_equal(s.bits, prbs.prbs15(600, seed=0x6ADB))
    assert len(s.symbols) == 400
    for n, seed in zip(s.neighbours, bench.NEIGHBOUR_SEEDS):
        assert np.array_equal(n, pam3.encode(prbs.prbs15(600, seed=seed)))
    # the checked bits (after two words of warm-up, 36 words) hold PRBS15's longest run, fifteen
    # equal bits, where PRBS7 holds at most seven
    checked = s.bits[24:24 + 432]
    runs = np.diff(np.flatnonzero(np.diff(checked)))
    assert runs.max() == 15
    with pytest.raises(KeyError):
        bench.Stream(6, "prbs9", 1)
    with pytest.raises(ValueError):
        bench.Stream(6, "prbs15", 0)


def test_the_design_bench_runs_the_long_pattern_and_the_sign_off_does_not():
    design = tomllib.loads((ROOT / "benches" / "design.toml").read_text())
    bench = {b["name"]: b for b in design["bench"]}["lane_long"]
    words = shlex.split(bench["command"])
    assert words[:2] == ["python3", "benches/lane.py"]
    opts = dict(zip(words[2::2], words[3::2]))
    assert opts == {"--pattern": "prbs15", "--seed": "0x6ADB", "--segment-words": "36"}
    assert "rx_ctle" in bench["cell"] and "rx_ctle" in design["library"]["cells"]
    signoff = tomllib.loads((ROOT / "signoff" / "icdqlink.toml").read_text())
    lane = {b["name"]: b for b in signoff["bench"]}["lane"]
    assert lane["command"] == "python3 benches/lane.py"
    # 1 segment x 36 words x 12 bits
    import lane as lanebench
    assert lanebench.SEGMENTS * int(opts["--segment-words"]) * 12 == 432


def test_every_bench_with_the_cells_lists_the_equaliser():
    signoff = tomllib.loads((ROOT / "signoff" / "icdqlink.toml").read_text())
    assert "rx_ctle" in signoff["library"]["cells"]
    for b in signoff["bench"]:
        if "strongarm" in b.get("cell", []):
            assert "rx_ctle" in b["cell"], b["name"]
