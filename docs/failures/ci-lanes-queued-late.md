# CI: the lanes with doubled wire load started up to 18 minutes late

**What did not work.** A clean-clone run of `bash .ci/run` (main at 89f5a26, 8 cores, with one
other process of a design run beside it for part of the time) took 60.9 minutes of wall time
and 245.5 CPU-minutes: the tests 7.0 minutes, the sign-off's benches 46.7 minutes (2,804 s),
its faults 7.0 minutes (417 s). Two earlier clean-clone runs of nearly the same code took 39.7
and 35.8 minutes.

**Cause.** The sign-off runs at most `-j` jobs at once and takes them in the order of the
specification's rows: the channel, the lane at tt, ss and ff, the model, the driver, the
reference DAC, the strobe path, the logic, and only then the lanes with doubled wire load and the
driver with doubled wire load. With `-j 8` the three doubled-load lanes waited for slots: the
folder times of that run's sign-off show the one at tt starting 5.4 minutes after the first
jobs, the one at ss 13.5 minutes after (when the logic bench, 8.3 minutes, ended) and the one at
ff 18.3 minutes after (when the strobe bench at ss, 13.5 minutes, ended). A lane is a single
ngspice process of about 20 CPU-minutes after its model stage, so the last lane alone set the
benches' wall time. The tests ran before the sign-off, one process, while the sign-off's jobs
waited; the logic bench was one process of about 6 minutes, and in the fault phase, which
starts once every bench has ended, it was the long pole beside three model runs.

**Fix.** The sign-off runs with twice as many jobs as cores (.ci/run), so that every lane starts
within the first minutes; the tests run beside the sign-off (CI waits for both); the strobe
bench holds each code only as long as its change needs (docs/strobe.md); the model stage and
the driver bench run their independent block simulations side by side, at most three at once
(docs/model.md); the logic bench runs its six views as three processes (docs/logic.md). The
figures of the CI run after the fix are in the README.
