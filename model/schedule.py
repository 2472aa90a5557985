"""The model's block simulations run side by side: a job is one block's runs, a function of its
own Context (a folder of its own, so that no two ngspice runs share one) and of the results of
the jobs it needs.

run(jobs, ctx, workers) starts each job once every job it needs has ended, at most `workers`
ngspice jobs at a time (one ngspice process each, one thread each: the sign-off's start-up file
sets num_threads=1); a job that starts no ngspice (spice=False: the logic's run in Verilator) does
not take a place. Among the jobs that are ready, the one listed first starts first: the list's
order is the schedule's priority. Each job runs the decks it would run alone, on the same
inputs, so the results are those of one job after the other (workers = 1 runs them so, in the
list's order as far as the dependencies allow).

A job that fails stops the schedule: no further job starts, the ngspice runs still going are
ended, and once every running job has come back the first failure is raised as it was raised
(its own reason). A job that needs a job not in the list, or a loop of jobs, is refused before
anything runs.
"""
import threading
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from typing import Callable

from icdqlink import spice
from icdqlink.spice import SpiceError


@dataclass
class Job:
    name: str                          # also its folder's name under the run's blocks folder
    work: Callable                     # work(ctx, done) -> result; done: {name: result} of `needs`
    needs: tuple = ()
    spice: bool = True                 # whether it runs ngspice (takes one of the places)


class Processes:
    """The ngspice processes that the jobs have running, to end them when one job fails."""

    def __init__(self):
        self._lock = threading.Lock()
        self._running = []
        self.stopped = False

    def started(self, proc):
        with self._lock:
            self._running.append(proc)
            stop = self.stopped
        if stop:
            spice.end(proc)

    def stop(self):
        with self._lock:
            self.stopped = True
            running = list(self._running)
        for proc in running:
            spice.end(proc)


def check(jobs):
    """Refuses duplicate names, a job that needs one not in the list, and loops (ValueError)."""
    names = [j.name for j in jobs]
    if len(set(names)) != len(names):
        raise ValueError(f"schedule: a job name twice in {names}")
    known = set(names)
    for j in jobs:
        missing = [n for n in j.needs if n not in known]
        if missing:
            raise ValueError(f"schedule: job {j.name} needs {missing}, which are not jobs")
    done, left = set(), list(jobs)
    while left:
        ready = [j for j in left if set(j.needs) <= done]
        if not ready:
            raise ValueError(f"schedule: the jobs {[j.name for j in left]} wait for each other")
        done |= {j.name for j in ready}
        left = [j for j in left if j.name not in done]


def run(jobs, ctx, workers):
    """Run the jobs (see the module's text), each with ctx.sub(job.name) as its context;
    returns {name: result} and adds each job's CPU record to ctx.cpu in the list's order."""
    jobs = list(jobs)
    check(jobs)
    if workers < 1:
        raise ValueError(f"schedule: {workers} workers")
    procs = Processes()
    contexts = {j.name: ctx.sub(j.name, procs.started) for j in jobs}
    results, failures = {}, []
    pending, running = list(jobs), {}
    with ThreadPoolExecutor(max_workers=len(jobs) or 1) as pool:
        while pending or running:
            if not failures:
                for job in list(pending):
                    busy = sum(1 for j in running.values() if j.spice)
                    if set(job.needs) <= set(results) and (not job.spice or busy < workers):
                        done = {n: results[n] for n in job.needs}
                        running[pool.submit(job.work, contexts[job.name], done)] = job
                        pending.remove(job)
            if not running:
                break
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in finished:
                job = running.pop(future)
                error = future.exception()
                if error is None:
                    results[job.name] = future.result()
                elif not failures:
                    failures.append(error)
                    procs.stop()
    for j in jobs:
        for name, seconds in contexts[j.name].cpu.items():
            ctx.cpu[name] = ctx.cpu.get(name, 0.0) + seconds
    if failures:
        raise failures[0]
    if pending:
        raise SpiceError(f"schedule: jobs {[j.name for j in pending]} never started")
    return results
