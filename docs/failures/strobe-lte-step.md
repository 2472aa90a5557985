# strobe: a step set by ngspice's truncation error, under a larger cap, gives wrong delays or costs more

Tried: to cut the strobe bench's CPU, the transient's step left to ngspice's local truncation
error (trapezoidal, as the bench), capped at 4 ps instead of fixed at 1 ps (`.tran 1p STOP 0 4p`,
minbreak 1 ps, the bench's Newton tolerances), in design runs of codes 28 to 35 at tt (32
periods of warm-up, the bench's holds, 8.375 ns; sign-off header and netlist of the tt run of
2026-12-20), 2026-12-20, from the schematic:

| step | time points (rejected) | iterations | ngspice CPU (s) | mean step | delays against the fixed 1 ps step | steps between codes |
|---|---|---|---|---|---|---|
| fixed 1 ps (the bench) | 8,383 (0) | 27,013 | 84.7 | 1.00 ps | | |
| fixed 0.5 ps | 16,758 (0) | 49,707 | 222.7 | 0.50 ps | -0.95 to -0.84 ps | within 0.032 ps |
| truncation error, ngspice's trtol and chgtol | 2,825 (0) | 13,558 | 38.2 | 2.97 ps | +12.3 to +16.2 ps | up to 1.11 ps off |
| the same, chgtol=1e-16 | 3,008 (203) | 13,460 | 63.3 | 2.99 ps | +12.5 to +15.1 ps | up to 2.06 ps off |
| the same, chgtol=1e-17 | 6,376 (1,416) | 23,589 | 107.4 | 1.69 ps | +2.7 to +3.5 ps | up to 0.49 ps off |
| the same, trtol=1 chgtol=1e-18 | 29,149 (8,497) | 85,408 | 326.0 | 0.41 ps | -1.05 to -0.84 ps (within 0.09 ps of the 0.5 ps step) | within 0.081 ps (0.054 of the 0.5 ps step) |

Cause: the estimate does not follow the error that a coarse step makes in this chain of clocked
inverters. In ngspice's estimate (CKTterr) a charge's tolerance is reltol times the larger of
the charge and chgtol, over the step; at ngspice's chgtol (1e-14 C, far above the FinFETs'
charges of a few fF times a volt or less) no charge limits the step, which ran at 3 to 4 ps
for 1,875 of the 2,825 points (the sources' corners cut the others). Tighter, the estimate
rejects many steps (1,416 of 6,376 at chgtol=1e-17, still 2.7 to 3.5 ps off) and only comes to
the delays of the 0.5 ps step at 0.41 ps mean, 3.9 times the CPU of the bench. No setting tried
gave the bench's delays (to the 0.02 ps that its step figures are read to) for less CPU than
the fixed step. (The CPU in this table moved with the machine's load, about 7 on 8 threads;
the iterations compare the runs.)

Fix: none; the bench keeps its fixed 1 ps step with minbreak 1 ps (benches/strobe.py, MAX_STEP).
