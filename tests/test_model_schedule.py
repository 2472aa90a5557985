"""model/schedule.py, the block simulations side by side: a job starts only once the jobs it
needs have ended and gets their results; no more than `workers` ngspice jobs run at once (and
more than one do); one worker runs the list's order; a failing job is raised with its own
reason, nothing starts after it, and the ngspice runs beside it are ended; a job that needs one
not listed, or a loop, is refused. With ngspice: a garbled deck and cells that are missing fail
the stage's block simulations instead of hanging. icdqlink.spice.run_counted: the CPU of its
own process, and a process ended through its hook fails."""
import shutil
import threading
import time
from pathlib import Path

import pytest

from icdqlink import spice
from icdqlink.spice import SpiceError
from model import decks, schedule, stage


class FakeContext:
    """What schedule.run needs of a context: sub() and a CPU record."""

    def __init__(self, folder="/nowhere", started=None):
        self.folder, self.started, self.cpu = Path(folder), started, {}

    def sub(self, name, started=None):
        return FakeContext(self.folder / name, started)


class Log:
    def __init__(self):
        self.lock, self.events, self.running, self.most = threading.Lock(), [], 0, 0

    def job(self, name, result, spice=True, needs=(), hold=0.02, barrier=None, fail=None):
        def work(ctx, done):
            with self.lock:
                self.events.append(("start", name, dict(done)))
                self.running += spice
                self.most = max(self.most, self.running)
            try:
                if barrier is not None:
                    barrier.wait(timeout=20)
                time.sleep(hold)
                if fail:
                    raise SpiceError(fail)
                ctx.cpu[name] = 1.0
                return result
            finally:
                with self.lock:
                    self.running -= spice
                    self.events.append(("end", name, None))
        return schedule.Job(name, work, tuple(needs), spice)

    def index(self, kind, name):
        return next(i for i, (k, n, _) in enumerate(self.events) if k == kind and n == name)


def test_a_job_starts_after_the_jobs_it_needs_and_gets_their_results():
    log = Log()
    jobs = [log.job("c", 30, needs=("a", "b")), log.job("a", 10), log.job("b", 20, needs=("a",)),
            log.job("d", 40, spice=False, needs=("c",))]
    ctx = FakeContext()
    out = schedule.run(jobs, ctx, workers=3)
    assert out == {"a": 10, "b": 20, "c": 30, "d": 40}
    assert log.index("end", "a") < log.index("start", "b")
    assert log.index("end", "b") < log.index("start", "c") and log.index("end", "c") < log.index("start", "d")
    starts = {n: done for k, n, done in log.events if k == "start"}
    assert starts["c"] == {"a": 10, "b": 20} and starts["b"] == {"a": 10} and starts["a"] == {}
    # every job's CPU record, in the list's order
    assert list(ctx.cpu) == ["c", "a", "b", "d"]


def test_no_more_than_the_workers_run_at_once_and_more_than_one_do():
    log = Log()
    two = threading.Barrier(2)          # breaks (and the run fails) unless two run at once
    jobs = [log.job("a", 1, barrier=two), log.job("b", 2, barrier=two)] + \
           [log.job(f"j{k}", k) for k in range(6)] + [log.job("logic", 0, spice=False)]
    schedule.run(jobs, FakeContext(), workers=2)
    assert log.most == 2


def test_one_worker_runs_the_list_in_its_order_as_the_needs_allow():
    log = Log()
    jobs = [log.job("x", 1, needs=("z",)), log.job("y", 2), log.job("z", 3)]
    schedule.run(jobs, FakeContext(), workers=1)
    assert [n for k, n, _ in log.events if k == "start"] == ["y", "z", "x"]
    assert log.most == 1


def test_a_failure_is_raised_with_its_reason_and_nothing_starts_after_it():
    log = Log()
    jobs = [log.job("a", 1, fail="a: ngspice failed (exit 1): garbled"), log.job("b", 2, needs=("a",)),
            log.job("c", 3)]
    with pytest.raises(SpiceError, match="a: ngspice failed .* garbled"):
        schedule.run(jobs, FakeContext(), workers=1)
    assert [n for k, n, _ in log.events if k == "start"] == ["a"]


def test_a_job_that_raises_another_error_is_raised_as_it_is():
    log = Log()
    with pytest.raises(KeyError):
        schedule.run([schedule.Job("k", lambda ctx, done: done["missing"])], FakeContext(), workers=2)


@pytest.mark.parametrize("jobs, what", [
    ([("a", ("nothing",))], "not jobs"),
    ([("a", ("b",)), ("b", ("a",))], "wait for each other"),
    ([("a", ()), ("a", ())], "twice"),
])
def test_unknown_needs_loops_and_twice_named_jobs_are_refused_before_anything_runs(jobs, what):
    ran = []
    listed = [schedule.Job(n, lambda ctx, done: ran.append(1), needs) for n, needs in jobs]
    with pytest.raises(ValueError, match=what):
        schedule.run(listed, FakeContext(), workers=2)
    assert ran == []


def test_no_worker_is_refused():
    with pytest.raises(ValueError):
        schedule.run([], FakeContext(), workers=0)


def test_the_stage_jobs_need_only_what_their_decks_hold():
    jobs = {j.name: j for j in stage.block_jobs(Path("/nowhere"), 0.5)}
    schedule.check(list(jobs.values()))
    assert set(jobs["codes"].needs) == {"zq_vref", "zq_offset", "zq_legs"} and not jobs["codes"].spice
    for name in ("driver_levels", "pads"):
        assert jobs[name].needs == ("codes",)
    assert set(jobs["driver_edges"].needs) == {"codes", "driver_ckq"}
    for name in ("strobe", "slicer", "refdac_z"):
        assert jobs[name].needs == ("refdac",)
    for name in ("zq_vref", "refdac", "driver_ckq", "channel_ac", "slicer_noise", "slicer_devnoise", "strobe_rx"):
        assert jobs[name].needs == ()
    # every run of the sequence is a job, and its CPU record keeps the sequence's order
    assert set(stage.CPU_ORDER) == set(jobs) - {"codes"}


# ---------------------------------------------------------------- with ngspice

@pytest.fixture
def spiceinit(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: these tests cannot run")
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    return tmp_path


# an RC ladder stepped far longer than any test waits for it: it ends only when ended
LONG = """long run
v1 a 0 pulse(0 1 0 1p 1p 1n 2n)
r1 a b 1k
c1 b 0 1p
.tran 1f 1
.control
run
.endc
.end
"""
GARBLED = """garbled
v1 a 0 1
x1 a 0 nosuchcell
.op
.end
"""


def contexts(tmp_path):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* no models\n")
    cells.write_text("* no cells\n")
    return decks.Context(tmp_path / "blocks", header, cells, "tt", 0.7, 0.5)


def test_a_garbled_deck_fails_and_ends_the_run_beside_it(spiceinit):
    ctx = contexts(spiceinit)
    jobs = [schedule.Job("long", lambda c, d: c.run(LONG, "long")),
            schedule.Job("garbled", lambda c, d: (time.sleep(0.5), c.run(GARBLED, "garbled")))]
    with pytest.raises(SpiceError, match="garbled: ngspice failed"):
        schedule.run(jobs, ctx, workers=2)
    # the long run was ended, not waited for: its log never reached the end of its analysis
    log = (ctx.folder / "long" / "long.log").read_text()
    assert "No. of Data Rows" not in log


def test_the_stage_fails_on_missing_cells_in_the_parallel_path(spiceinit):
    ctx = contexts(spiceinit)
    with pytest.raises(SpiceError, match="ngspice failed"):
        stage.blocks(ctx, spiceinit / "run", workers=3)


def test_the_stage_refuses_a_missing_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(SpiceError, match="missing"):
        stage.run(tmp_path / "run", header, tmp_path / "none.spice", "tt", 0.7, 0.5)


def test_run_counted_gives_its_own_cpu_and_a_run_ended_through_its_hook_fails(spiceinit):
    folder = spiceinit / "one"
    _, seconds = spice.run_counted(GARBLED.replace("x1 a 0 nosuchcell", "r1 a 0 1k"), folder, "short")
    assert 0 <= seconds < 60
    with pytest.raises(SpiceError, match="exit -15"):
        spice.run_counted(LONG, folder, "ended", started=spice.end)
