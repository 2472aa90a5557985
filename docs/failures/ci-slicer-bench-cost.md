# The CI run over its aims once the slicer bench is in the sign-off

**What was seen.** The slicer bench (benches/slicer.py: the four slicers of each of seeds 1..32,
each with its reference DAC, next stage, clock buffer share and receive equaliser, about 80
FinFETs a slicer, on successive-approximation sources) took 24.1, 21.8 and 27.1 ngspice
CPU-minutes at tt, ss and ff in single-bench runs (`signoff sim signoff/icdqlink.toml slicer
--corner C`, slicer branch, 2026-12-20), about 16 minutes of wall time each with two ngspice
processes. Its transients were two decks of about 5,500 FinFETs each over 1.4 to 1.9 ns: the
first at the nominal codes (9 decisions from 96 mV), the second at the trimmed codes (13
decisions from 96 mV), and a third (the refine step) for every slicer of the seeds left more
than 4 mV off. The slicer's trim fault reruns the bench at every corner, and on the patched copy
each of the logic's trainings in Icarus ran through its fine delay scan before it failed (about
7 minutes each). The first CI run with the bench in the sign-off (main at cc540af, clean clone,
8 cores) ran the sign-off's jobs with about twice as many ngspice processes as cores (each lane
and each slicer bench runs two at once), and its figures of wall time and CPU are in the
README's CI table.

**Cause.** The cost is device evaluation (BSIM-CMG): each slicer with its DAC, next stage and
share of a clock buffer is about 85 FinFETs, and a cycle of 125 ps costs about 0.25 CPU-s a slicer
(the first transient's deck of the nominal slicers, 18 slicers over 11 cycles at tt: 48.8 CPU-s
with the sources below at a 2.5 ps step, 67.0 as the bench had it, pwl and pulse sources at 2 ps;
single runs on this machine while other work ran on it, so a few per cent apart from run to run). KLU (`.options klu`) on the
refine deck was slower than the default solver, so the solver is not the lever; the successive-
approximation sources themselves cost about 5 % (the same deck with the pad held by a plain
source: 46.5 against 48.8 CPU-s).

**Fix.**
- Fewer decision cycles. After the search each trip point lies within the trim and DAC steps of
  its target, so the second and third transients start at the target with a first step of 8 mV
  (the steps reach 17.8 mV either side, so that a trip point beyond them gives a figure above the
  specification's 12 mV) and take 9 decisions (a bracket of 0.13 mV on an ideal slicer) in place
  of 13 from 96 mV; the first transient takes 8 decisions from 48 mV (106 mV either side, a
  bracket of 1.4 mV) in place of 9 from 96 mV. Each run stops after the last odd-phase decision
  is read (50 ps sooner).
- The third transient measures only the slicers whose codes the refine search changed (5 of the
  128 at tt), not every slicer of their seeds.
- The steps' rates are behavioural functions of time (a B source's pwl of time) in place of pwl
  sources, whose 16 corners a cycle each restarted the integration at a small step; the largest
  step is 2.5 ps (it was 2 ps). The bench pair's pulses keep their breakpoints: with smooth
  clocks (tanh of a sine) at 3 ps, a clock buffer carrying two slicers collapsed the step
  ("Timestep too small", node xck0.ckd1); with pulses, 4 ps collapsed it at the first edge on
  the same deck (node ck8b_0) and 3 ps ran. At 2.5 ps the fault's patched copy at ff collapsed
  in its third transient (node xs13.an, a slicer's internal node, 9 ps after the first clock
  edge) and the same deck ran at 1.25 ps: a transient whose step collapses is now run once more
  at half the step, and a second collapse fails the bench.
- In the logic, a slicer calibration command (CMD b6, docs/logic.md) runs the trims and a
  reference scan by ones-density at the present delay, without the lock, the delay scan or the
  checker sweeps; the bench's search uses it. It ends within 1,860 word clocks whether it finds
  the eyes or not (1,463 to 1,555 on the bench's tt views, against 4,503 for the training), so
  that on the fault's copy the search ends in seconds.

**Result.** `signoff sim signoff/icdqlink.toml slicer --corner C` (schematic, 2026-12-20, on a
loaded machine): 16.0, 12.4 and 16.1 ngspice CPU-minutes at tt, ss and ff (17.0, 13.4 and 17.2
for the whole command, Icarus and Python included), 9:15, 7:16 and 9:35 of wall time, against
24.1, 21.8 and 27.1 before; the worst residuals 3.904, 4.004 and 4.396 mV (docs/receive.md,
section "The slicers over the mismatch run"). The fault's rerun on a patched copy at ss: 16.1
ngspice CPU-minutes, 9:52 wall, its calibrations seconds each; it is among the sign-off's faults
again. At ff its third transient collapsed its step at 2.5 ps; run again at 1.25 ps it gave
17.8 mV (15.1 ngspice CPU-minutes, 9:39 wall), in a run that the sign-off refuses for the
collapse it reports (then the pending row fault_slicer_trim, removed once the CI run of main at
c20950a, at 2 ps, caught the fault at every corner). A first ff run of the shorter schedule left one slicer beyond the after-trim range and
unrefined (17.83 mV, the row missed): such a slicer is now measured again on the wide schedule
before the refine.

**Still open.** The bench is above the 5 ngspice CPU-minutes a corner aimed at (signoff/pending,
slicer_bench_cost): two measurements of 128 slicers of 9.6 and 10.6 cycles each, at about 0.25
CPU-s a slicer-cycle, are about 10 CPU-minutes before any refine, and the cycle's cost is set by
the devices of the circuit that the specification's row names (the slicers with their reference
DACs, clock buffers and next stages). Tried and not taken: a largest step of 3 ps with smooth
clocks (collapsed at a lightly loaded clock buffer) and 4 or 5 ps with pulses (collapsed at the
first clock edge, with 20 ps edges too, and with `.options xmu` 0.45 and 0.4, which ngspice
took without a warning); gear with smooth clocks at 3 ps (collapsed, node lo); reltol 2e-3 (10 % fewer iterations, not worth a looser tolerance). Not tried: a radix of 2
(one decision fewer in each schedule, no room to recover from a decision on an unsettled level),
a first transient without the DACs' transistors (its trip points only feed the search), and
starting the first decision one cycle sooner.
The deck whose step collapsed on the fault's copy at ff ran at 2 ps (71 CPU-s, against 112 at
1.25 ps): a largest step of 2 ps would likely spare the rerun that the sign-off refuses, for
some 15 % more CPU, but the corners were not rerun at it.

**Then: 2 ps.** In the CI run of main at 344745e (clean clone, 8 cores, 2026-12-20) the design's
own third transient at ff collapsed its step at 2.5 ps (slicer_sar3_1, "trouble with node lo",
185 ps into the run) and, run again at 1.25 ps, gave its figures (worst 3.95 mV), but the
sign-off took no figure from a run whose output reports a collapse: slicer_offset at ff "gave no
value", the spec check failed (ERROR, 36 of 54) and the run was stopped in its faults (three of
four caught, the slicer's own still running). The bench's largest step is now 2 ps; its figures
at 2 ps are those of the CI run that followed (README).

**Then: a profile, and one seed a deck.** In the CI run of main at c20950a (clean clone, 8 cores)
the bench printed 19.0, 18.4 and 19.4 ngspice CPU-minutes at tt, ss and ff, and its fault reruns
it at all three corners: about 115 of that run's 367 CPU-minutes. A profile (ngspice's
`rusage all` on copies of the bench's decks: an 8-slicer deck of a 4-seed design run at tt, and a
64-slicer deck of the sign-off run tt_2; schematic, 2026-12-20):
- Every step is the largest step. The 8-slicer deck of the second transient (1.33 ns) took 738
  time points at 2 ps (664 full steps and those after the pulses' corners), none rejected, 3.9 to
  4.3 Newton iterations each; 91 % of its CPU is device evaluation (load), 5 % factor and solve.
  ngspice's truncation-error control does not act on it: its charge floor chgtol (1e-14 C) lies
  far above the FinFETs' charges, so trtol 1 gave the same 454 time points at 4 ps as trtol 7. An
  inverter chain of the kit's FinFETs with a 50 ps limit doubled its step straight through its
  edges and rang by 30 mV (trapezoidal); with chgtol 1e-18 it took steps below 1 ps on the edges
  and 50 ps between them. On the bench's deck, with a 10 ps limit: chgtol 1e-17 took 1,731 time
  points (2.5 times the CPU of the 2 ps grid), its trip points within 0.21 mV of a 0.5 ps run,
  where the 2 ps grid's lay within 0.55 mV; chgtol 1e-18 took 3,136; chgtol 1e-16 or 1e-15, and
  1e-17 with trtol 30, collapsed ("Timestep too small", Newton failing down to 1e-23 s, on nodes
  hi, ck8_0 and cke0), and so did gear with chgtol 1e-16 (node ck8b_0); gear with 1e-17 and trtol
  30 ran, with 1,143 time points at about twice the CPU of the 2 ps grid. Fixed steps: 6, 8 and
  10 ps collapsed within the first 13 ps of the uic start (6 ps from an operating point too, at
  the first clock edge); 4 ps ran the 64-slicer deck for 0.78 times the CPU of 2 ps but moved
  its trip points by up to 2.28 mV (0.66 on average); gear at 2 and 3 ps lay further from the 0.5 ps run than trapezoidal
  at 2 ps (up to 1.25 mV), and collapsed at 4 ps. The step stays a fixed 2 ps.
- The deck's size. Side by side on this machine, the 64-slicer deck cost 3.85 CPU-s a slicer
  over its run and eleven runs of the 8-slicer deck 2.69 (8 % more Newton iterations in the large
  deck, 18 % more load time a slicer and iteration, and factor and solve 17 % of its time against
  5 %). The bench now runs decks of one seed's four slicers (two of the nominal table's clock
  buffers a deck), two at a time (benches/slicer.py, deck_parts).
- The shared tie-offs. The trim and reference bits of every slicer of a deck were held through one
  1 kohm resistor to vdd and one to ground, so each slicer's kickback through its switches' gates
  reached every other slicer's bits. Splitting 8 seeds at tt into decks of 8 in place of 16 and
  26 moved an untrimmed trip point by 1.3 mV and changed a search result (seed 8: 2.595 to
  3.005 mV); with ideal sources for hi and lo the two splits gave the same 32 figures, and the
  cost of a deck did not change (2,985 against 3,003 iterations). Over the 32 seeds at tt the
  tie-offs of the 73-slicer decks had moved the untrimmed trip points by 0.55 mV on average (up to
  2.40 mV, below). The collapse of the CI run at 344745e named node lo. The bits now each have
  their own net behind their own 1 kohm from the rail of their value (the lane's code bits have
  the same), so that the IP's inputs see a real source impedance and no slicer's kickback reaches
  another's bits: the worst figures at tt, ss and ff equal the ideal sources' (docs/receive.md).
- The operating points (each seed's four DACs, all seeds in one deck, and the nominal DAC at its
  64 codes) met a singular matrix at Newton's start and fell back to gmin stepping: 33 and 37
  CPU-s for the two of all seeds at tt. A .nodeset of every DAC switch at its logic level
  (dac_nodeset) gives the same levels (within 1e-8 V) without it: 0.33 against 2.42 CPU-s for
  the refine's deck, 1.24 against 7.64 for the nominal DAC.
- Cycles. The measurements after trim take 8 decisions from 8 mV in place of 9 (a bracket of
  0.24 mV on an ideal slicer, 0.13 before). Tried and not taken: the first decision one cycle
  sooner (SETTLE_CYCLES 1). On 4 seeds at tt it moved untrimmed trip points by up to 1.2 mV and
  trimmed ones by up to 0.55 mV: a trip point still depends on how many cycles its slicer has
  run, likely its DAC's output (50 fF, about 1 ns) still taking up the slicer's kickback from the
  settled level that the deck's .ic gives it (not measured further).

**Result** (`signoff sim signoff/icdqlink.toml slicer --corner C --out build/signoff/...`,
schematic, 2026-12-20, this machine with other work on it, load average 5 to 7 on 8 cores; the
bench before is main at 8405dca, run folder base_tt, run just after new_tt):

| corner | bench | ngspice CPU-minutes | whole command, user + sys (minutes) | wall | worst residual (mV) |
|---|---|---|---|---|---|
| tt | before (8405dca) | 17.5 | 18.6 | 10:06 | 3.866 (seed 23) |
| tt | decks of one seed, ideal tie-offs, 8 decisions (2ccbd60, new_tt) | 13.4 | 14.6 | 8:27 | 4.011 (seed 13) |
| ss | the bench as it stands (164d475, new_ss) | 12.3 | 13.8 | 7:16 | 4.038 (seed 14) |
| ff | the bench as it stands (164d475, new_ff) | 11.9 | 13.4 | 7:00 | 3.928 (seed 2) |
| ss, ff | before, the CI run of main at c20950a (README) | 18.4, 19.4 | | | 4.04, 3.99 |
| tt, ss, ff | the bench as it stands at half the largest step, 1 ps (design runs `python3 benches/slicer.py --corner C --max-step 1e-12`, half_tt, half_ss, half_ff) | 22.2, 20.5, 20.0 | 23.4, 21.9, 21.5 | 12:07, 11:07, 11:10 | 4.080, 4.076, 4.193 |
| ss | the fault's patched copy of 164d475 (fault_ss) | 16.2 | 18.4 | 9:39 | 17.703: the row missed, as it must |
| ff | the same copy (fault_ff) | 13.3 | 15.4 | 8:00 | 17.432: missed, as it must (no collapse; at 2.5 ps it had collapsed) |

Halving the step moved the worst figure by 0.07, 0.04 and 0.27 mV at tt, ss and ff, against
margins of about 8 mV; seed by seed and slicer by slicer in docs/receive.md (section "Not run, or
not met"). No step collapsed in any of these runs.

new_tt's CPU holds the two slow operating points (70 CPU-s; 13.6 and 14.8 for all three at ss and
ff with the .nodeset): the bench as it stands would be about 12.4 at tt. The two transients of
128 slicers are now 0.27 CPU-s a slicer and cycle against 0.34 before (base_tt, the same hour).
Seed by seed at tt (docs/receive.md): the worst moved from 3.866 to 4.011 mV, each seed by at
most 1.23 mV; the untrimmed trip points by +0.55 mV on average, the shared tie-offs' share.

**Still open.** The bench is still above the 5 ngspice CPU-minutes a corner aimed at (11.9 to
13.4 on this machine, signoff/pending, slicer_bench_cost), and the fault's three reruns cost as
much again (16.2 at ss on the patched copy, more slicers searched again). Of a run, the first
transient (146 slicers, 9.6 cycles) is about half, the second (128 slicers, 9.6 cycles) most of
the rest; each cycle is about 69 time points (2 ps, and those after the pulses' corners) at about 4 Newton iterations, each evaluating
some 85 FinFETs a slicer. Not done, each about a tenth of a run: the first decision one cycle
sooner (it moved trip points by up to 1.2 mV on 4 seeds, above; a DAC output's .ic at its
level under the slicer's kickback might make it sound, not tried), 7 decisions after trim (a
bracket of 0.42 mV on an ideal slicer, little room under 0.5 mV), 7 decisions before the search
at a radix of 2 (no room to recover from a decision on an unsettled level).

**Then: the DACs where they stand, shorter schedules, and the search closed (2026-12-21).** What
the note above left untried, measured on the bench and made sound first (benches/slicer.py;
docs/receive.md, sections "The slicers over the mismatch run" and "The slicer's own trim"):
- The DACs started where they stand under their slicers' kickback. Each trip point depended on
  how many cycles its slicer had run because the DAC output (20 kohm and 50 fF, about 1 ns) was
  started at its operating point and drifted from there under the kickback: 3.1 mV at the slicer
  (3.6 mV at the pad) over ten cycles at ff, on the nominal slicer, so a run's early and late
  decisions disagreed about its trip point. A short transient of the nominal slicers (2.5
  cycles, about 3 CPU-s) now gives each slicer position's steady level just before its
  evaluating edge (the level less its mean over a period less the operating point: no DC
  current flows into the slicer's gate), and every transient starts its DACs there: the drift
  over the same ten cycles fell to 0.25 mV. With that, the first decision comes at the first
  evaluating edge (one cycle sooner in every transient): on 4 seeds at tt the trip points at the
  same codes moved by 0.4 mV or less (design runs, branch p-trim).
- Shorter schedules, each with a wide one for what lies beyond it: before the search 6
  decisions from 16 mV (35 mV either side, 1.5 mV), beyond them again from 48 mV; after it 6
  decisions from 3 mV starting at the trip point that the search's view gives at the codes
  chosen (6.5 mV either side, 0.29 mV on an ideal slicer), beyond them again from 32 mV (72 mV,
  0.29 mV), which then gives the figure. At tt 9 of the first transient's 146 slicers and 2 of
  the second's 128 lay beyond (12 and 2 at ff).
- The search closed on each slicer's own trip point (in place of the refine, which searched
  again only slicers more than 4 mV off): where the view is more than 0.5 mV off a slicer's
  measured trip point at its codes, the view meets it, the seed is searched again and the
  slicers that move are measured again, twice at the most: 23 + 5 slicers measured again at tt,
  36 + 11 at ss, 31 + 8 at ff, 53 to 95 ngspice CPU-s (the refine's 20 to 49).

Measured beside the bench before, one ngspice process each at the same time (`python3
benches/slicer.py --corner C`, design runs of 32 seeds, the bench at main a44f524 in a copy and
this branch's; schematic; load average 6 to 7 on the 8 cores):

| corner | ngspice CPU-minutes, before / after | whole command, user + sys (minutes) | wall, one process | worst residual (mV), before / after |
|---|---|---|---|---|
| tt | 12.06 / 9.99 (0.83) | 12.1 / 10.1 | 12:22 / 10:18 | 4.011 / 2.692 |
| ss | 12.02 / 10.04 (0.84) | 12.1 / 10.15 | 12:20 / 10:15 | 4.038 / 3.553 |
| ff | 14.90 / 12.37 (0.83) | 15.0 / 12.5 | 17:45 / 15:10 | 3.928 / 3.429 |

The time-step check on the bench as it stands (the same design runs at a largest step of 1 ps,
2026-12-21): the worst figure 2.912, 3.714 and 3.401 mV at tt, ss and ff (2.692, 3.553 and 3.429
at 2 ps), each seed's figure within 2.2 mV, no step collapsed (docs/receive.md, "Not run, or not
met"). At tt, ngspice CPU-s after / before: the first transient 245 + 26 (its wide one) / 357, the
second 248 + 5 / 325, the closing's 53 / the refine's 20, the operating points 18 / 19. Every
figure stays within the row (at most 12 mV; the worst is now 2.7 to 3.6 mV). The slicer's trim
fault no longer reruns this bench: it is on the slicer_trim bench, so its three reruns (about
38 CPU-minutes of this bench in the CI run at aaca3fd) become three of slicer_trim's (1.1 to 1.5
ngspice CPU-minutes each on the patched copy), and slicer_trim itself adds three runs of 1.1 to
1.3 (docs/receive.md, "The slicer's own trim").

**Still open.** The bench is still above the 5 ngspice CPU-minutes a corner aimed at (10.0 to
12.4 on this machine under load, signoff/pending, slicer_bench_cost). Its cost is two
measurements of 128 slicers, 6.6 cycles of 125 ps each (six decisions, the first edge 50 ps in,
the odd phase's half cycle and the last decision's read: 1.6 cycles of each run are that
overhead), at 0.25 to 0.33 CPU-s a slicer and cycle at the 2 ps step (85 FinFETs: the slicer 45,
its DAC 24, its next stage 11, its share of a clock buffer 5.5), and the closing's few dozen.
Not done: fewer decisions (six already reach 0.29 mV from the view's trip point; five would
leave brackets of about 0.5 mV), a first transient without the DACs' transistors (an ideal
source would stand in the IP's DAC), a larger step (2.5 ps collapsed in the CI once; 4 ps moved
trip points by up to 2.3 mV), the nominal table's odd codes left out (the table's error at the
chosen codes is what the closing already corrects, so it would move cost into the closing).
