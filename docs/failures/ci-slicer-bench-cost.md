# The CI run over its aims once the slicer bench is in the sign-off

**What was seen.** The slicer bench (benches/slicer.py: the four slicers of each of seeds 1..32,
each with its reference DAC, next stage, clock buffer share and receive equaliser, about 80
FinFETs a slicer, on successive-approximation sources) took 24.1, 21.8 and 27.1 ngspice
CPU-minutes at tt, ss and ff in single-bench runs (`signoff sim signoff/icdqlink.toml slicer
--corner C`, slicer branch, 2026-12-20), about 16 minutes of wall time each with two ngspice
processes. Its transients are two decks of about 5,500 FinFETs each over 1.1 to 1.6 ns: the
first at the nominal codes, the second at the trimmed codes, and a third (the refine step) for
the seeds left more than 4 mV off. The slicer's trim fault reruns the bench at every corner,
and on the patched copy each of the logic's trainings in Icarus runs through its fine delay
scan before it fails (about 7 minutes each). The first CI run with the bench in the sign-off
(main at cc540af, clean clone, 8 cores) ran the sign-off's jobs with about twice as many ngspice
processes as cores (each lane and each slicer bench runs two at once), and its figures of wall
time and CPU are in the README's CI table.

**Cause.** The cost is device evaluation (BSIM-CMG): 32 x 4 slicers a deck; a try with KLU
(`.options klu`) on the refine deck was slower than the default solver (still running after the
default one finished in 3.5 minutes), so the solver is not the lever.

**Fix (not done yet).** Fewer device-nanoseconds a seed: a first transient that measures each
slicer's trip at two trim codes (so that the logic's search sees each seed's own trim step and
the refine transient goes), shorter successive-approximation runs after the trim (the residual
is known to within the trim's step), and, in the logic, a slicer-calibration mode that skips the
delay scan, so that a fault copy's trainings end in seconds. Until then the CI is over its
30-minute aim and its 200 CPU-minute limit (signoff/pending, slicer_bench_cost).

**Meanwhile.** In that CI run the sign-off's spec check took 61.5 minutes (OPEN, 37 of 54) and its
faults started after it; the slicer fault's rerun at ss was still in the logic's trainings more
than ten minutes each (on the fault copy every training runs its whole delay scan before its
failure flag), so that run would end past 120 minutes. The fault was taken out of the sign-off's
faults (signoff/pending, fault_slicer_trim); it stays a patch that a design run of the bench
catches (docs/receive.md).
