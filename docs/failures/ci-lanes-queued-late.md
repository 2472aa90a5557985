# CI: the lanes with doubled wire load started up to 18 minutes late (fixed)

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

**First fix, and why it was taken back.** The sign-off run with twice as many jobs as cores,
the tests beside it, the strobe bench 28 % cheaper (docs/strobe.md), the model stage and the
driver bench running their independent block simulations side by side, at most three at once
(docs/model.md), and the logic bench's six views as three processes (docs/logic.md). On a clean
clone of main at 38baeb3 (8 cores; for its first 25 minutes one design run of another bench
beside it) every lane started within 4.2 minutes, but some forty processes were runnable at
once in the first minutes: the lanes' model stages took about ten minutes instead of three, the
lanes 36 to 41 minutes of wall time each (ngspice 1,229 to 1,517 CPU-seconds, against about
1,100 in the earlier runs), and the run took 43.8 minutes and 266.1 CPU-minutes, over the 200
allowed (the sign-off's benches 2,471 s, its faults 148 s, the tests beside them 15.7 minutes,
SIGNOFF OPEN, 33 of 54 rows). The fault phase, 7.0 minutes before, took 2.5.

**Where it stands.** The sign-off is back at one job a core, with the other changes kept; that
configuration has not been run whole on this version. What would cut the run further: the six
lanes are about 70 % of its CPU (about 1,100 to 1,500 CPU-seconds each, 2,448 BSIM-CMG devices
at about four Newton iterations a time point, a time point every 1.25 ps over 15.1 ns), so the
cost a bit is what is left to cut.

**Fix.** The lane runs its checked payload as two segments side by side again, with two words
of warm-up each instead of three (docs/failures/lane-cost.md), so a lane that starts late ends
sooner: about 10 minutes alone at tt against 17. The strobe bench sweeps its 64 codes in three
runs side by side (docs/strobe.md), so it frees its slot in the sign-off's queue sooner, and the
lanes behind it start earlier. The sign-off stays at one job a core, the tests beside it.

| run (clean clone of main at) | wall | CPU | the sign-off's benches | its faults | the last lane's start and end |
|---|---|---|---|---|---|
| 003e30f (quiet machine) | 22.0 min | 154.9 CPU-min | 20.6 min (1,236 s) | 81 s | 8.1 and 20.7 min |
| a2ca32e (the redesigned serializer; a design run of two ngspice processes beside it) | 29.5 min | 183.0 CPU-min | 27.4 min (1,641 s) | 121 s | 10.2 and 27.5 min |

In the first, from its folder times: the lanes at tt, ss and ff ran from the start to 17.1 to
17.5 minutes, the strobe benches from 2.7 to 8.1 to 8.6, the logic bench from 2.8 to 4.8, and
the three lanes with doubled wire load started at 4.0, 4.8 and 8.1 minutes and ended at 18.3,
19.4 and 20.7. The second shows how much the run depends on what else the machine does: two
more processes beside it, and every job of the run took longer (the lanes 17 to 24 minutes,
935 to 1,006 ngspice CPU-seconds each in the first run against 1,054 to 1,221 in the second).

## The CI runs before the last three (moved from the README)

Measured on clean clones on 8 cores with `bash .ci/run`, each in the configuration of its
time (its note says what it ran; the sign-off jobs column, how many at once and where the
tests ran). The README keeps the last three runs.

| run (main at) | sign-off jobs | wall | CPU (user + sys) | note |
|---|---|---|---|---|
| b578e5e | one a core, tests first | 39.7 min | 178 CPU-min | release 0.2's first |
| 102fff9 | one a core, tests first | 35.8 min | 157 CPU-min | |
| 89f5a26 | one a core, tests first | 60.9 min | 245.5 CPU-min | other work on the machine beside it; the doubled-load lanes started 5 to 18 minutes late, behind the strobe and logic benches in the sign-off's queue |
| 38baeb3 | twice the cores, tests beside | 43.8 min | 266.1 CPU-min (**over the 200 allowed**) | every lane started within 4.2 minutes, but some forty processes ran at once at first and the lanes took 36 to 41 minutes |
| db12a39 | one a core, tests beside | 41.4 min | not on record | the landing run of that version (lanes of one segment) |
| 003e30f | one a core, tests beside | **22.0 min** | 154.9 CPU-min | quiet machine; the sign-off's benches 20.6 min, its faults 81 s, the tests 3.6 min beside them; the last lane (ff, doubled load) started at 8.1 min and ended at 20.7 |
| a2ca32e | one a core, tests beside | 29.5 min | 183.0 CPU-min | the redesigned serializer (64 more devices in the lane); a design run of two ngspice processes beside it for most of the run: every process of the CI took longer, the lanes 17 to 24 minutes |
| f83cd15 | one a core, tests beside | 21.2 min | 153.5 CPU-min | the receiver's retiming change too; quiet machine; the sign-off's benches 20.0 min, its faults 66 s; exit 1: one test of the strobe bench failed (it assumed that all three runs start before one fails; corrected since) |
| 454b63d | one a core, tests beside | **20.0 min** | 144.6 CPU-min | that test corrected; quiet machine; exit 0, SIGNOFF OPEN 35 of 54, faults 2 of 2 (61 s), 532 tests passed beside it; every judged figure the same as at f83cd15 |
| 333147c | one a core, tests beside | **17.9 min** | 131.9 CPU-min | README only after 454b63d; `time HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone with nothing beside it (so the lock check N/A); exit 0, SIGNOFF OPEN 35 of 54, faults 2 of 2 (62 s), 532 tests passed; every judged figure the same |
| cc540af | one a core, tests beside | over 80 min | over 200 CPU-min (not yet totalled) | this release's receive half: the slicer bench (three corners, two ngspice each) and four faults, the slicer's trim fault among them (taken out of the sign-off after this run: its rerun at ss was still in the logic's trainings at about 80 minutes); about twice as many ngspice processes as cores for the first hour; the sign-off's spec check took 61.5 min (OPEN, 37 of 54), the tests 8.7 min beside it (675 passed); the strobe receiver's fault crashed the model stage (fixed after the run: caught at tt, idle_exit 104); the run was stopped in its faults, so it printed no verdict or CPU total (docs/failures/ci-slicer-bench-cost.md) |
| 344745e | one a core, tests beside | stopped at about 58 min | not totalled | this release's cost cuts (the lanes as one transient at 2.5 ps, the model stage, the slicer and strobe benches); the spec check ERROR, 36 of 54 in 2,343 s: the slicer bench's third transient at ff collapsed at 2.5 ps, and the sign-off takes no figure from a run that reports it; three of four faults caught in 801 s, the slicer's still running when the run was stopped |
