# lane: the lane deck is too slow for CI

**What did not work.** With a 1 ps largest time step, the first lane deck (about 2,100
FinFETs) cost about 100 s of ngspice per nanosecond simulated at the typical corner: about 40
minutes for the training run and the checked run together, too long for three corners and two
wire loads in a CI that aims at 30 minutes. Later, with a 2 ps step, one lane still took about
50 minutes of wall time at ff (ZQ, a training transient and one 33-word transient at 1 ps).

**Cause.** The step limit and the length of one serial transient: ngspice solves every device
at every step, and the whole payload ran in one process after the training transient.

**Fix, in steps.**
- Of each slice's idle half only what touches its pad is in the deck, as the specification's
  lane asks (slice A's termination, off, and its four slicers' inputs, held in reset; slice B's
  fourteen driver legs, off), so no idle serializer or deserializer is simulated. `.save` keeps
  only the vectors that the bench reads, and KLU solves the matrix.
- `.options minbreak` equal to the step limit, and one step limit at every corner (the ff
  collapse that had forced 1 ps there came from unloaded deserializer outputs:
  docs/failures/lane-ff-timestep.md).
- The checked payload runs as two segments in parallel, one ngspice process each, each sending
  the PRBS7 stream from three words before its first checked word (so every checked bit has its
  true history) and five words after its last; the reference DAC outputs and the strobe
  receiver's coupled inputs start at their settled values (.ic), so three words of warm-up
  suffice (the bench prints how far they still are from their mean over the checked window at
  the first checked symbol: ref_settle_mv, strobe_rx_settle_mv).
- The bench prints the lane's cost: sim_cpu_s_per_bit (ngspice CPU of the segments over the
  bits they simulate) and bits_simulated.

**Where it stands.** At the 1.25 ps step that the eye holds at (docs/lane-timestep.md), the
two segments cost 2.8 to 3.2 s of ngspice CPU per bit simulated (456 bits simulated for 264
checked; 1,263 s at ff, 1,358 s at tt, on a machine shared with other runs). On the model's
codes (`signoff sim signoff/icdqlink.toml lane --corner C --at cwire=1.5e-16 -j 1`), one corner
at a time:

| corner | wall (s) | of it, the model stage (s) | ngspice CPU of the segments (s) | CPU per bit simulated (s) |
|---|---|---|---|---|
| tt | 893 | 160 | 1,358 | 2.98 |
| ss | 765 | 141 | 1,244 | 2.73 |
| ff | 847 | 160 | 1,352 | 2.96 |
 That is above the
20 CPU-minutes a lane that the CI's budget allows at ff: the cost per bit is what is left to cut.

**Then: one segment.** With two segments the whole CI run was estimated over its 200 CPU-minutes
(six lanes at about 25 CPU-minutes each, with the model stage), and the six lanes at once kept
every core busy, so a second segment bought no wall time. The checked payload now runs as one
segment of 22 words after 3 of warm-up and before 5 of tail (360 bits simulated for 264
checked). In the CI run of release 0.2 (`bash .ci/run` on a clean clone, 8 cores, all benches at
once) each lane took 1,017 to 1,138 s of ngspice CPU (2.83 to 3.16 s a bit simulated) and 20 to
23 minutes of wall time, the model stage about 3 of them; the whole run took 178 CPU-minutes and
39.7 minutes of wall time, over the 30 minutes that CI aims at: the lanes, each one ngspice
process, set the wall time. What is left to cut is still the cost per bit.

**Then: two segments again, two words of warm-up.** The sign-off takes its jobs in the
specification's row order, one a core, so the lanes with doubled wire load start only when
earlier jobs free a slot (docs/failures/ci-lanes-queued-late.md), and a lane of one segment
(about 17 minutes alone, 20 to 25 under the sign-off's load) that starts late sets the CI's
length. The tail cannot shrink: in a one-segment run at tt (`signoff sim signoff/icdqlink.toml
lane --corner tt`) the last checked word was the last word sampled, 0.45 ns before the end (0.24
ns with doubled wire load). The warm-up can: two words give the first checked symbol 16 symbols
(1 ns) of true history on the pad, past the channel's 0.9 ns round trip, with the slow nodes
started settled. So the checked payload runs again as two segments of 11 words side by side,
each after 2 words of warm-up and before 5 of tail: 432 bits simulated against 360.

Runs of `signoff sim signoff/icdqlink.toml lane --corner C` (each runs both wire loads; the
model's codes were the same in both versions at every corner). One segment: tt alone on a quiet
machine (two lanes at once). Two segments: tt with four other ngspice runs beside it, ss and ff
together with about twelve ngspice runs on the 8 cores. The two versions check different
stretches of the same PRBS7 stream (the warm-up moved by one word), so the eyes differ by the
pattern too:

| corner, wire load | segments | bit errors / checked | eye height (mV) | eye width (ps) | energy (pJ/bit) | ngspice CPU (s) | lane wall (s) |
|---|---|---|---|---|---|---|---|
| tt, 0.15 fF | 1 | 0 / 264 | 40.11 | 35.01 | 0.1562 | 968 | 1,026 |
| tt, 0.15 fF | 2 | 0 / 264 | 40.09 | 34.01 | 0.1565 | 1,068 | 596 |
| tt, 0.3 fF | 1 | 0 / 264 | 39.34 | 33.94 | 0.1662 | 948 | 1,010 |
| tt, 0.3 fF | 2 | 0 / 264 | 39.34 | 33.42 | 0.1664 | 1,040 | 583 |
| ss, 0.15 fF | 2 | 0 / 264 | 36.91 | 29.64 | 0.1288 | 1,160 | 954 |
| ss, 0.3 fF | 2 | 107 / 264 | closed | 0 | 0.1448 | 1,113 | 987 |
| ff, 0.15 fF | 2 | 0 / 264 | 35.74 | 33.72 | 0.1889 | 1,247 | 1,006 |
| ff, 0.3 fF | 2 | 0 / 264 | 34.99 | 33.82 | 0.2008 | 1,208 | 980 |

At tt two segments cost 10 % more ngspice CPU than one for 0.58x the lane's wall time; the ss
and ff runs' CPU and wall are those of a loaded machine. The CI's run with two segments is in the
README.

**Then: one segment at 2.5 ps.** With this release's receive half (the slicers' parallel
devices and trims, the equaliser, 2,709 FinFETs in the deck) the two segments at 1.25 ps cost
1,667 to 1,800 ngspice CPU-seconds a lane under the CI's load (`signoff sim
signoff/icdqlink.toml lane --corner C`, main at 9ce4fe5, 2026-12-20: 3.9 to 4.2 s a bit
simulated), and each lane's model stage about 400 more: six lanes alone were over the CI's 200
CPU-minutes. A profile of the deck (`rusage all` on 1.5 ns of it at tt) gives 90 % of the CPU to
device evaluation, 3.9 Newton iterations a time point, no step rejected: the cost follows the
simulated time, the step and the devices. Tolerances (reltol 2e-3, abstol 1e-10) and gear
changed the iterations by 1 % or less; taking the sending slice's parked slicers out, or their
trims, or the equaliser, changed none (the iterations are set by the whole circuit). So the lane
runs one segment of 22 words again (348 bits simulated against 432) at a 2.5 ps step (0.53 to
0.64 of the CPU of 1.25 ps, the eyes 0.5 to 1.6 mV smaller, always on the safe side of their
rows: docs/lane-timestep.md), and its model stage leaves out the runs that only the model
bench's budget needs (model.stage BUDGET_ONLY). One segment at 2.5 ps cost 704 (ss) to 917 (ff)
ngspice CPU-seconds on a machine with ten processes on its eight cores (2.0 to 2.6 s a bit
simulated).

**Then: a cheaper step, tried and not taken.** A larger largest step with ngspice's truncation
error choosing the step (5 ps), coarser fixed steps (3.333 ps, 5 ps), gear, looser tolerances
and the start were measured on the codes of sign-off runs at tt and ff (2026-12-20, main at
8405dca; docs/lane-timestep.md, "Attempts at a cheaper step"). The truncation estimate itself
holds the step near 2.5 ps (at 5 ps it rejected 22 % of the points and took 1.1x the iterations
of the 2.5 ps deck), 3.333 ps saved 1.13x at tt with both eyes 1.5 to 2.7 mV lower and collapsed
at ff, and looser tolerances took 4 % of the iterations: no setting reached the 1.3x aimed at
with the judged figures held, so the lane keeps 2.5 ps. What is left to cut is not in the step.

**Then: the tail 0.2 ns shorter.** The tail keeps its five words of stream, and the transient
stops 0.2 ns before their end (benches/lane.py, STOP_EARLY): in the six sign-off lanes of
2026-12-20/21 the word holding the last checked symbol was sampled 333 to 696 ps before the end
(the least at tt with 0.15 fF), and the bench now prints what its stop leaves (tail_slack_ps).
Beside the bench as it was, at tt on the same codes: every figure the same, 0.973 of the ngspice
CPU (docs/failures/ci-cpu.md). Four words would still lose the last checked word.
