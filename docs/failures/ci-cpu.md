# The CI over its 200 CPU-minutes and its 30 minutes

**What was seen.** `time HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of main, 8
cores, ../shared beside it read-only:

| main at | wall | CPU (user + sys, as .ci/run prints it) | sign-off: spec check; faults | tests beside it |
|---|---|---|---|---|
| c20950a | 68.1 min | 367.1 CPU-min | 2,460 s; 1,613 s | 725 passed, 8.5 min |
| aaca3fd | 48.9 min | 264.0 CPU-min | 1,954 s; 902 s | 750 passed, 3.7 min |
| 8c471ff | 53.0 min | 274.5 CPU-min | 2,134 s; 962 s | 750 passed, 4.1 min |
| 0f966ed | 42.9 min | 224.2 CPU-min | 2,225 s; 271 s | 856 passed, 4.2 min |
| d52083c | 40.0 min | 219.6 CPU-min | 2,135 s; 182 s | 857 passed, 5.0 min |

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

## Each bench's CPU by corner, and what the next cuts took (2026-12-20 and 21)

**The runs.** Each bench alone through the sign-off's simulation, `signoff sim
signoff/icdqlink.toml BENCH --corner C -j 1` (the lanes `-j 2`: both wire loads at once), with
`MODEL_PARALLEL=1` (the model stage one ngspice at a time), under `/usr/bin/time`, on this machine
with other work on it (a load of 4 to 8 on its 8 threads, which moves a run's CPU by up to some
16 %), from the schematic. The project at f4a7d05 (every deck as at main's a44f524) for the lanes
(2026-12-20 23:59 to 2026-12-21 00:58); at 5d96e06 for the model, strobe (tt, ff), channel,
reference DAC and driver benches (01:33 to 01:57); the strobe bench at ss on an export of a44f524
(23:23). CPU is user + sys of the command (everything it started), in CPU-seconds:

| bench (runs a CI) | tt | ss | ff | a CI, CPU-minutes | of it |
|---|---|---|---|---|---|
| lane, both wire loads (6) | 2,386.2 | 2,084.1 | 2,348.0 | 113.6 | the transients (lane_sim_cpu_s) 1,018.5, 841.7, 1,045.2 s at 0.15 fF and 932.6, 820.8, 947.1 s at 0.3 fF (93.4 CPU-minutes); each lane's model stage to its training 166.9 to 217.7 s (19.8); 21:07, 17:45 and 20:40 of wall for the pair |
| model (3) | 299.3 | 313.0 | 285.4 | 15.0 | every row as before (idle_exit 19, 22, 18 word clocks) |
| strobe (3) | 462.1 | 390.6 | 446.8 | 21.7 | ngspice 458.4, 387.2, 443.4 s; every figure as in docs/strobe.md |
| driver, both wire loads (3 commands, 6 runs) | 39.4 | 51.7 | 46.5 | 2.3 | |
| reference DAC (3) | 23.1 | 26.6 | 33.7 | 1.4 | |
| channel (1) | 36.3 | | | 0.6 | |
| the receiver fault's reruns of the model bench (3) | 151.1 | 142.6 | 174.7 | 7.8 | with the long restart run at 2 ps (below); 237.7, 218.3 and 244.7 s at 1 ps |
| the reference DAC fault's reruns (taken out, below) | 340.5 | 320.2 | 333.2 | (16.6) | |
| slicer (3) and its fault's reruns (3) | not run here | | | about 75 | the CI run at aaca3fd (12.0 to 12.8 ngspice CPU-minutes a run); the whole command 14.6, 13.8 and 13.4 CPU-minutes, the fault's 18.4 at ss and 15.4 at ff, on 2026-12-20 (docs/receive.md) |
| logic bench and its fault (1 + 1) | not run here | | | about 0.4 | 10 CPU-s each in Verilator (docs/logic.md) |
| the tests, the netlists, the logic's two Verilator images | | | | about 3 | `python3 -m pytest -q tests`: 755 passed, 113.6 CPU-s (1:39 wall) alone; `make logicsim` 61.5 CPU-s; `make netlist` 4.2 s |

**The estimate of the whole CI's CPU**, from these figures: the sum of the rows, with the lanes'
transients at 0.973 of their CPU (the shorter tail, below), is about 238 CPU-minutes (lanes 111.1,
slicer and its fault 75, strobe 21.7, model 15.0, the receiver fault's reruns 7.8, the rest about
7.5). The same sum for main as it stands (the reference DAC's fault in, the long restart run at
1 ps, the full tail) is about 261, against the 264.0 and 274.5 that `.ci/run` measured at aaca3fd
and 8c471ff: so the sum of the benches' own runs stands for the CI's CPU to within some 5 %, the
machine's load. It is an estimate: no CI run was made on this branch. The sign-off's own work
(its spec check, the copies and builds of the fault runs) is in none of these rows but the fault
copies' `make netlist`.

**What each cut took** (each against a run beside it, the same machine at the same time):
- The reference DAC's decoupling fault taken out of the sign-off (the specification has four
  faults, two in circuits, one of them moving a model row: the strobe receiver's stays):
  -993.9 CPU-s, 16.6 CPU-minutes, at three corners; its runs and the choice are in docs/model.md,
  "The circuit fault that moves a model row".
- The long restart run, which only the receiver fault's copies run, at 2 ps (model/strobe.py,
  RESTART_STEP): its reruns from 700.7 to 468.4 CPU-s at three corners (-3.9 CPU-minutes; at tt
  side by side 238.3 against 155.8 CPU-s); idle_exit 105, 67 and 93 word clocks against 104, 67
  and 91 at 1 ps, the fault caught at every corner (docs/model.md, the same section).
- The lane's transient stopped 0.2 ns short of the last word sent (benches/lane.py, STOP_EARLY;
  14.4 ns instead of 14.6): the word holding the last checked symbol was sampled 333 (tt),
  366 (ss) and 410 (ff) ps before the end at 0.15 fF and 696, 656 and 594 ps at 0.3 fF in the
  six lanes above (latencies 26, 27, 27 and 24, 24, 22 symbols), and on every one of their
  records cut 300 ps short every figure the lane prints was the same; the bench now prints the
  slack it leaves (tail_slack_ps, 133 ps at tt with 0.15 fF). At tt, 0.15 fF, design runs of
  benches/lane.py on that lane's codes (`--codes`, its header, cells and start-up file, as in
  docs/lane-timestep.md), the bench as it was beside the bench with the earlier stop: every
  figure the same to the digits printed (0 / 264, 40.6461 mV, 36.3755 ps, 0.15863 pJ/bit, the
  margins, the settling), ngspice 1,092.45 against 1,062.55 CPU-s (0.973x; 20:55 and 20:24 of
  wall): about -2.5 CPU-minutes over the six lanes. The energy window and the eye are measured
  over the checked symbols, which end some 0.9 ns before the stop.
- The strobe pair with its loss lumped (tried, not taken). A version of spice/strobe_pair.sp
  whose every part keeps the DQ channel's sections, impedances, delays and coupling and its
  total rs and tand, with the loss branches in a third of the trace's sections (sections 2, 5
  and 8 of each nine with three sections' rs and tand), in half of each package's (2 and 4 of
  4, two sections' each) and in the via's second, the other sections L and C alone: 330 nodes
  and 194 inductors against 736 and 368. Its AC (a design deck outside the project: line p
  driven from 50 ohm, every other end 50 ohm; and the pair driven differentially; 2,000 points
  to 20 GHz) against the pair as it is and the DQ channel's victim: loss at 8 GHz 6.027 dB
  against 5.982 dB (the pair) and 6.002 dB (the victim); within 0.045 dB of the pair up to 8 GHz
  and 0.16 dB up to 12 GHz, but 0.76 dB less loss at 16 GHz (the lossy sections, 30 ps apart,
  reflect near 16.7 GHz: S11 -8.5 dB there against -11.6 dB); phase delay 0.033 ps longer at
  8 GHz. The strobe bench at ss, the lumped pair beside the pair as it is (`signoff sim
  signoff/icdqlink.toml strobe --corner ss -j 1`, 2026-12-20 23:23 to 23:30 UTC, a load of about
  3.8): ngspice 375.7 against 387.2 CPU-s (0.97x: the pair is a share of the matrix's factor and
  solve, 26.5 against 31.7 s, not of the device load, 327.96 against 328.82 s); every delay 0.160
  to 0.194 ps later, the steps within 0.012 ps, and delay_step_min_ps 0.9940 against 1.0060 ps:
  the row, met by 0.006 ps, would then be missed; duty_error_ps 5.646 against 5.519 ps. Not taken:
  3 % of the bench's CPU, it moves a met row past its limit, and the lumped pair is no longer
  the DQ channel's line above 12 GHz. ff was not run. (An earlier trial, not on record in the project,
  had given 0.78x of the bench's CPU; beside its baseline here it gave 0.97x.)

**What stands in the way of 150 CPU-minutes** (for what stands today; Part 2's 200 must also hold
the driver's mismatch run, the pad bench and the logic's flow with its fault): after these cuts
about 238; with the slicer fault moved to a short bench of its own and the slicer bench made
cheaper (about 35 and 20 CPU-minutes, estimates not measured here) about 183. The
six transistor lanes are 111 of it: 2,709 FinFETs each, 820 to 1,045 ngspice CPU-s a transient
at 2.5 ps over 14.6 ns (14.4 ns now) (4.8 Newton iterations a time point, the device evaluation about 90 % of
the CPU), and 167 to 218 CPU-s of model stage each. Measured on the deck, not done: the sending
slice's four parked slicers are 180 of the lane's FinFETs (6.6 %, about 7 CPU-minutes over the
six lanes at the 0.037 % a FinFET that the lane's CPU follows), where the specification asks
for their inputs; a stand-in of their input devices alone is a cell of its own that would have
to follow the slicer, which is being redesigned (and which adds devices to the receiving
slice). The channel's four-port AC in each model stage (14 to 16 CPU-s) could drop its fourth
copy by reciprocity and the neighbours' symmetry (about 4 s a stage, 0.6 CPU-minutes a CI): not
done then (done since: "The model stage on the double-tail slicer, and its third pass", below).
Pending: ci_cpu.

**The wall time.** Not measured on this branch (no CI run). The last runs took 48.9 and 53.0
minutes against the 30 aimed at: a lane is one ngspice process of 14 to 18 minutes after its
model stage of 3 to 4, and the doubled-load lanes start behind the other jobs; the fault phase
after the benches (902 and 962 s) is set by the slicer fault's reruns. With three faults in the
sign-off now (the flow's is to come) each fault's reruns get a third of the cores instead of a
quarter, and the receiver fault's three reruns take about 3 minutes of wall each at 2 ps.

## The model stage on the double-tail slicer, and its third pass (2026-12-21)

The double-tail slicer was not kept (docs/attempts/slicer-noise-1.md): the StrongARM is back.
The cuts below stand on either slicer; the CPU of the sign-off as it stands is the CI run's
(README, "CI").

**What was seen.** With the double-tail slicer and the trim table, the model bench took 541.3 and
561.2 CPU-s at tt and ss (`MODEL_PARALLEL=1 signoff sim signoff/icdqlink.toml model --corner C
--out build/h2/base_C` under `/usr/bin/time -v`, branch p-cost at 9a25a21, main as it stood,
2026-12-21 05:11 to 05:21 UTC, tt and ss at once, a load of 4 to 7 of the 8 threads; ff later,
below), against 299.3 and 313.0 in the table above; bench_cpu_s 538.0 and 557.9, ngspice 510.8 and
528.4 s. The lanes' model stage runs the same decks but the noise and jitter runs (BUDGET_ONLY):
367.8 and 352.1 ngspice CPU-s of these runs at tt and ss, against 167 to 218 s for a lane's
whole stage in the table above. Each run's CPU (model_pretrain.md of the same runs; the model
bench's runs, of which "lane" marks those that the lanes' stage runs too; schematic):

| run | lane | tt before | tt after | ss before | ss after |
|---|---|---|---|---|---|
| slicer_trim (after: slicer_trim_0 .. _7) | yes | 128.2 | 109.8 | 118.9 | 108.4 |
| strobe | yes | 69.4 | 66.7 | 67.5 | 65.3 |
| jitter_line_isf | no | 56.3 | 55.6 | 57.3 | 60.0 |
| slicer_ap_pre, slicer_ap (after: slicer_ap_even_pre, _even, _odd_pre, _odd) | yes | 50.8 | 34.5 | 45.0 | 32.8 |
| driver_edges | yes | 32.2 | 31.9 | 33.6 | 32.2 |
| slicer | yes | 24.7 | 25.9 | 22.9 | 23.2 |
| zq_offset | yes | 18.8 | 18.8 | 17.5 | 18.1 |
| slicer_isf_0 | no | 17.2 | 18.8 | 28.6 | 34.9 |
| jitter_rx_isf | no | 17.0 | 23.6 | 18.7 | 21.7 |
| slicer_isf_1 | no | 16.7 | 20.7 | 35.8 | 38.1 |
| channel_ac | yes | 13.7 | 10.7 | 15.1 | 10.8 |
| slicer_isf0_0 | no | 11.6 | 12.0 | 9.8 | 12.8 |
| strobe_receiver | yes | 11.4 | 12.7 | 12.5 | 11.7 |
| slicer_isf0_1 | no | 10.8 | 12.3 | 11.3 | 11.1 |
| driver_ckq | yes | 9.2 | 8.9 | 9.3 | 9.2 |
| driver_levels | yes | 4.7 | 4.4 | 5.0 | 4.2 |
| jitter_devnoise | no | 3.7 | 4.0 | 3.6 | 3.9 |
| ctle | yes | 1.9 | 2.3 | 1.9 | 1.9 |
| refdac | yes | 1.6 | 1.5 | 1.8 | 2.2 |
| slicer_isf_obs_0 | no | 1.6 | 1.8 | 1.8 | 1.8 |
| slicer_isf_obs_1 | no | 1.6 | 1.7 | 1.4 | 1.7 |
| slicer_devnoise_0 | no | 1.4 | 1.3 | 2.2 | 2.0 |
| slicer_isf_pre_1 | no | 1.4 | 1.4 | 1.0 | 1.4 |
| slicer_isf_pre_0 | no | 1.3 | 1.4 | 1.0 | 1.5 |
| slicer_devnoise_1 | no | 1.1 | 1.5 | 2.3 | 2.8 |
| jitter_line_ref | no | 0.8 | 0.8 | 0.8 | 0.8 |
| zq_legs | yes | 0.4 | 0.3 | 0.4 | 0.4 |
| refdac_z | yes | 0.3 | 0.3 | 0.2 | 0.3 |
| slicer_noise | yes | 0.3 | 0.5 | 0.3 | 0.3 |
| slicer_cin | no | 0.3 | 0.4 | 0.2 | 0.5 |
| jitter_rx_ref | no | 0.2 | 0.2 | 0.3 | 0.3 |
| zq_vref | yes | 0.1 | 0.1 | 0.1 | 0.1 |
| pads | yes | 0.1 | 0.1 | 0.1 | 0.1 |
| strobe_rx | yes | 0.0 | 0.0 | 0.0 | 0.0 |
| **in all** (the rows' sum; model_cpu_s to 0.2 s) |  | 510.8 | 486.9 | 528.2 | 516.5 |
| of it the runs of the lanes' stage |  | 367.8 | 329.4 | 352.1 | 321.2 |

**Cause.** The trim table is new since the table above (32 copies of the slicer with their DACs
over ten periods, 119 to 128 s, the stage's largest run), and the double-tail slicer made the
aperture run dearer (72 copies of a slicer of 55 FinFETs, 45 to 51 s, against 14 s on the
StrongARM) and the slicer noise's runs too (the model bench's only).

**Fix** (docs/model.md, "CPU of the model stage, third pass"): the trim table in decks of four
copies, each ending 10 ps after its last read; the aperture copies in one deck for each clock
phase, each from its own snapshot; the channel's .ac in three copies (reciprocity and the
neighbours' symmetry). The decks that changed, before and after, re-run side by side on the same
machine at the same time (`ngspice -b` on the decks of the base runs and of the same command on
p-cost at 7649e61, one set beside the other, 2026-12-21 05:52 to 06:01 UTC), CPU-s:

| decks | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| the trim table | 140.5 | 109.8 | 126.2 | 104.0 |
| the aperture | 52.7 | 33.5 | 48.5 | 31.1 |
| the channel's .ac | 14.7 | 10.9 | 14.9 | 9.5 |
| in all | 207.9 | 154.1 | 189.6 | 144.6 |

All three are in the lanes' stages as well as the model bench's. Every code the logic found, the
idle exit, noise_mv_rms and rj_ps_rms stayed the same at tt, ss and ff; timing_margin_ui moved by
+0.0032 and +0.0037 UI at tt and ss (the trim table's rises, within its bracket; the row is missed
by 0.14 and 0.29 UI) and not at ff, the odd slicers' sampling instants by up to 0.088 ps
(docs/model.md, the same section).

**The estimate of the whole CI's CPU**, from these runs and the table above, not from a CI run:
the model bench at three corners about 27 CPU-minutes (541, 561 and 496 CPU-s at tt, ss and ff;
15.0 in the table above), the lanes' six model stages about 38 (the lane's runs of the
model bench's records, 352 to 368 s, and about 20 s besides: the model bench's bench_cpu_s less
its model_cpu_s, 27 and 30 s, less its residual's trainings, 7 to 8 s; 19.8 above), every other row
as in the table above (the lanes' transients, the slicer bench and its fault's reruns on the
StrongARM: not rerun on the double-tail slicer here): about 268 CPU-minutes for main at 9a25a21.
The cut, 53.8 CPU-s a stage at tt, 45.0 at ss and 52.6 at ff (the three decks of the ff runs),
counts in the model bench's three runs and the six lanes' stages, the lanes at 0.3 fF taken as
at 0.15 fF (the receiver fault's reruns, not run here, end the stage's other runs once the strobe
run finds no restart, some 15 s in, before most of these decks would end): about 7.5
CPU-minutes, to about 260. At ff the model bench took 495.8 and 453.5 CPU-s before and after,
run side by side (docs/model.md, the same section), the lanes' share of its runs 352.6 and
302.2 s. It is an estimate: no lane and no CI run was made on this branch. Pending: ci_cpu
(still over the 200 CPU-minutes).

## The CI run at 0f966ed (2026-12-21)

`time HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of main at 0f966ed with nothing
beside it, 8 cores, no other work on the machine but the run: exit 0, SIGNOFF OPEN (spec 38 of
55, every failing row pending; faults 3 of 3 caught in 271 s), 856 tests passed beside the
sign-off in 4.2 minutes; 224.2 CPU-minutes (13,371 s user, 83 s system) and 42.9 minutes of wall.
The parts that print their own CPU: the six lanes' transients 1,008.1, 855.2 and 1,108.2 ngspice
CPU-s at tt, ss and ff with 0.15 fF and 952.2, 850.0 and 992.4 with 0.3 fF (96.1 CPU-minutes);
the slicer bench 10.0, 10.4 and 10.9 ngspice CPU-minutes at tt, ss and ff (31.3); the model bench
370.6, 377.2 and 355.0 bench CPU-s (18.7); slicer_trim about 1.6 ngspice CPU-minutes a corner.
The rest (the lanes' model stages, the strobe bench, the three faults' reruns, the drivers, the
reference DAC, the channel, the logic, the tests and the builds) is some 73 CPU-minutes, against
about 30 + 22 + 13 + 9 from each bench's own runs above (the faults' 13: slicer_trim's three
reruns about 5, the receiver fault's three about 8, the logic fault's under 1). Against 150: the lanes with their model
stages are over 120 by themselves; the slicer bench at 5 CPU-minutes a corner would save some 16;
nothing measured here brings the lanes down without moving a figure (this note, above). Pending:
ci_cpu.

The run at d52083c (the same work with the slicer's parallel devices as vectored instances; every
judged figure the same as at 0f966ed): 219.6 CPU-minutes, 40.0 minutes of wall; the lanes'
transients 941.6, 838.9 and 1,073.9 ngspice CPU-s at tt, ss and ff with 0.15 fF and 817.8, 733.4
and 883.2 with 0.3 fF (88.1 CPU-minutes), the slicer bench 11.1, 11.7 and 11.6 (34.4), the model
bench 422.3, 435.1 and 415.3 bench CPU-s (21.2), slicer_trim 1.6 to 1.8 a corner. The two runs'
differences (the lanes 8 % less, the slicer and model benches 10 to 17 % more) are the machine's
load from run to run, not the work.

