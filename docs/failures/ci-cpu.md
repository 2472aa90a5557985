# The CI over its 200 CPU-minutes and its 30 minutes

**What was seen.** `time HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of main, 8
cores, ../shared beside it read-only:

| main at | wall | CPU (user + sys, as .ci/run prints it) | sign-off: spec check; faults | tests beside it |
|---|---|---|---|---|
| c20950a | 68.1 min | 367.1 CPU-min | 2,460 s; 1,613 s | 725 passed, 8.5 min |
| aaca3fd | 48.9 min | 264.0 CPU-min | 1,954 s; 902 s | 750 passed, 3.7 min |
| 8c471ff | 53.0 min | 274.5 CPU-min | 2,134 s; 962 s | 750 passed, 4.1 min |

Both exit 0 with SIGNOFF OPEN (37 of 54 rows, every failing row pending) and the four faults
caught (8c471ff changes no bench's work: its lanes took 853 to 1,097 ngspice CPU-s against 783 to
1,058, the machine's load from run to run); every judged figure of aaca3fd and 8c471ff equals c20950a's to the printed digits except strobe_step_min
at ff (0.9161 against 0.9163 ps, the bench on ff's own settling holds). Both are over the 200
CPU-minutes that CI may use (a later machine may have two cores: 264 CPU-minutes there would be
over two hours) and the 30 minutes it aims at.

**Where the CPU goes (CI run at aaca3fd).** From each bench's own figures (ngspice CPU-s as the
bench prints them; the lanes' model stages by their wall time, with about three ngspice runs at
once):

| part | runs a CI | CPU-minutes, about | of it |
|---|---|---|---|
| transistor lanes, the transients | 6 (tt, ss, ff x 0.15 and 0.3 fF) | 90 | 783 to 1,058 ngspice s each (2.25 to 3.04 s a bit, 348 bits simulated for 264 checked) |
| the lanes' model stages | 6 | 20 | 92 to 199 s of wall each |
| slicer bench | 3, and 3 more for its fault | 75 | 12.0 to 12.8 ngspice CPU-minutes a run (32 seeds x 4 slicers, two transients) |
| model bench | 3, and 6 more for its two faults | 47 | 299 to 328 bench CPU-s a run |
| strobe bench | 3 | 23.5 | 452, 524 and 434 ngspice s at tt, ss, ff |
| everything else | | about 8 | drivers 6 x 22 to 24 s, refdac, channel, logic bench and fault (Verilator), the Verilator builds, the tests, netlists |

**What cut it from 367 to 264** (each with its runs in its own note):
- The logic's runs on views in Verilator, the reset test in Icarus (docs/logic.md, "Simulators"):
  a training from 45 to 80 CPU-s to under one; the logic bench from about 13 CPU-minutes to 10 s,
  its fault's rerun the same; the tests from 8.5 to 3.7 minutes. The same codes and training
  traces as Icarus on every view.
- The slicer bench in decks of one seed, its code bits on their own sources, 8 decisions after
  trim, the DAC operating points from a starting guess (docs/failures/ci-slicer-bench-cost.md):
  18.4 to 19.4 to 12.0 to 12.8 ngspice CPU-minutes a run.
- The model stage's second pass (docs/model.md, "CPU of the model stage, second pass") and the
  trainings in Verilator: the model bench from 363 to 463 to 307 to 328 bench CPU-s a run.
- The strobe bench on each corner's own settling holds and only the vectors it reads
  (docs/strobe.md): 0.79 and 0.70 of the iterations at tt and ff.
- The driver bench without its power transient in the sign-off (a design option now; no row
  judges it): from 100 to 115 to 22 to 24 CPU-s a run.

**What was tried and did not cut enough** (docs/lane-timestep.md, "Attempts at a cheaper step"):
the lane at a 3.333 ps step (1.13x less CPU at tt, both eyes 1.5 and 2.7 mV lower, ff collapsed),
under ngspice's truncation-error control with a 5 ps cap (more iterations), with looser
tolerances (4 % fewer iterations); the slicer bench's step under truncation-error control (2.5x
the CPU once its charge floor lets it act), 4 ps (trip points up to 2.3 mV off), the first
decision a cycle sooner (trip points up to 1.2 mV off); the strobe bench's step under
truncation-error control (delays 2.7 to 16 ps off) and looser Newton tolerances (0.095 ps off).
The share of one job's CPU that comes from the machine's load was measured once: one model-stage
deck (the driver's edge run) took 26.7 and 31.1 CPU-s alone (two runs) and 30.5 CPU-s as one of six
copies at once with two other processes on the cores, so fewer jobs at once would save little.

**Cause.** The cost is the evaluation of BSIM-CMG devices (85 to 90 % of every bench's ngspice
CPU, at 3 to 5 Newton iterations a time point and the largest step nearly everywhere): the lane
is 2,709 FinFETs for 14.5 ns, the slicer bench about 85 FinFETs a slicer for some 20 cycles of
125 ps, 128 slicers twice a run; and the sign-off reruns each planted fault's row at every
corner of that row, which doubles the slicer bench and triples the model bench.

**Not fixed.** Nothing tried here reaches 200 CPU-minutes: the lanes alone are about 110, and
the slicer bench with its fault's reruns about 75. Left to try (not done): the slicer bench's
first transient in fewer cycles or at a coarser step (half of each run is that transient, which
only feeds the logic's search; the judged measurement is the second), and the lane's own cost
per time point (every FinFET is evaluated at every point, the idle ones too). Pending: ci_cpu,
slicer_bench_cost.
