"""The lane bench's model stage without the budget's noise and jitter runs (model.stage
BUDGET_ONLY): which runs it leaves out, that the codes' and the lane eye's runs stay, and that the
lane bench asks for it while the model bench does not."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import stage  # noqa: E402


def _names(with_budget):
    return [j.name for j in stage.block_jobs(Path("/nonexistent"), 0.5, with_budget)]


def test_without_the_budget_only_the_noise_and_jitter_runs_go():
    full, lane = _names(True), _names(False)
    assert set(full) - set(lane) == {"slicer_devnoise", "strobe_jitter"} == set(stage.BUDGET_ONLY)
    # the order of what stays is the full sequence's
    assert lane == [n for n in full if n not in stage.BUDGET_ONLY]
    # what the codes, the train view and the lane's eye need stays
    for need in ("zq_vref", "zq_offset", "zq_legs", "codes", "channel_ac", "pads", "ctle", "driver_levels",
                 "driver_edges", "driver_ckq", "refdac", "refdac_z", "slicer", "strobe", "strobe_rx", "slicer_noise"):
        assert need in lane, need


def test_no_run_left_in_needs_a_run_left_out():
    lane = stage.block_jobs(Path("/nonexistent"), 0.5, False)
    names = {j.name for j in lane}
    for job in lane:
        assert not set(job.needs) - names, (job.name, job.needs)


def test_the_lane_bench_runs_the_stage_without_the_budget_and_the_model_bench_with_it(monkeypatch, tmp_path):
    import lane as bench
    seen = {}

    def fake_run(folder, header, netlist, corner, vdd, vddq, workers=None, with_budget=True):
        seen.update(folder=folder, corner=corner, vdd=vdd, vddq=vddq, with_budget=with_budget)
        return "result"

    monkeypatch.setattr(stage, "run", fake_run)

    class Ctx:
        folder, header, netlist, corner, vdd, vddq = tmp_path, "h.spice", "n.spice", "ss", 0.665, 0.475

    assert bench.run_model(Ctx()) == "result"
    assert seen == {"folder": tmp_path / "model", "corner": "ss", "vdd": 0.665, "vddq": 0.475, "with_budget": False}
    text = (ROOT / "model" / "__main__.py").read_text()
    assert "with_budget=False" not in text and "stage.run(" in text
