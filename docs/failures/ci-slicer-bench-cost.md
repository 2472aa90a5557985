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
collapse it reports (signoff/pending, fault_slicer_trim). A first ff run of the shorter schedule left one slicer beyond the after-trim range and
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
