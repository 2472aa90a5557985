# The lane's time step

The lane (benches/lane.py, benches/lane.sp; schematic, transistor level in ngspice) runs with
one largest time step at every corner, `tmax`, and `.options minbreak` equal to it (so that
ngspice does not restart in backward Euler at a tenth of the step at each of the sources' and
clocks' corners, about 64 a nanosecond). The step is now 2.5 ps (section "2.5 ps, one segment";
the attempts at a cheaper step are in the last section): a judged figure holds against its own
simulation settings when halving the step leaves its verdict as it is, and at this step every
judged figure of the lane moves, with a finer step, only away from its limit. Until then the
step was 1.25 ps, chosen so that halving it moved the eye by less than 1 mV in height and 0.5 ps
in width (the sections below, kept as they were run).

## How the comparison is run

A lane run through the sign-off derives its codes and writes them to codes.txt in its run
folder. The same lane, at the same codes and the same header and cells, is then run again outside
the sign-off with another step (a design run of benches/lane.py; the sign-off never passes these
options):

    signoff sim signoff/icdqlink.toml lane --corner ff --at cwire=1.5e-16 -j 1 --out build/signoff/lane_ff
    R=build/signoff/lane_ff/spec/lane/ff_cwire_1.5e-16
    env SIGNOFF_DIR=$PWD/build/step/ff_STEP SIGNOFF_HEADER=$PWD/$R/header.spice \
        SIGNOFF_NETLIST=$PWD/$R/cells.spice SIGNOFF_VDD=0.735 SIGNOFF_VDDQ=0.525 SIGNOFF_CORNER=ff \
        SPICE_USERINIT_DIR=$PWD/build/signoff/lane_ff/spice \
        python3 benches/lane.py --max-step STEP --codes $R/codes.txt

(SPICE_USERINIT_DIR points ngspice at the sign-off's start-up file: one thread, the BSIM-CMG
OSDI model. LANE_PARALLEL=1 runs the two segments one after the other.) Every run checks the
same 264 payload bits in two segments; the eye is measured on the pad waveform stitched from
both segments' checked windows (icdqlink.lanefig).

## Results

ff, cwire = 0.15 fF, codes of the sign-off run at 2 ps (zq 9 7 8 8, references 17 17 32 32,
delay 15, FFE 7):

| largest step | bit errors | eye height (mV) | eye width (ps) | lower / upper height (mV) | ngspice CPU per bit simulated |
|---|---|---|---|---|---|
| 2 ps (sign-off run) | 0 / 264 | 33.27 | 37.28 | 33.27 / 38.38 | 2.05 s |
| 1.25 ps | 0 / 264 | 34.39 | 37.04 | 34.39 / 39.58 | 2.77 s |
| 1 ps | 0 / 264 | 34.69 | 36.92 | 34.69 / 39.83 | 3.77 s |
| 0.625 ps | 0 / 264 | 35.07 | 36.78 | 35.07 / 40.18 | 5.09 s |

2 ps against 1 ps moved the height by 1.42 mV, more than 1 mV: 2 ps is not a step the eye
holds at. (The pad waveforms differ by 1.15 mV rms and 3.6 mV at most; most of it is a delay:
the 2 ps waveform lags the 1 ps one by about 0.7 ps, and shifted by that, 0.58 mV rms remain.)
The lane's step is therefore 1.25 ps: against 0.625 ps it moved the ff eye by 0.68 mV in
height and 0.26 ps in width, within 1 mV and 0.5 ps (the pad waveforms differ by 0.45 mV rms,
1.42 mV at most, against 1.37 mV rms and 4.26 mV at most for 2 ps). The height still grows as the
step shrinks (33.27, 34.39, 34.69, 35.07 mV): the 1.25 ps figure is low by about 1 mV against
the finest step tried, which is on the safe side of the eye's limit.

tt, cwire = 0.15 fF, codes of the sign-off run at 1.25 ps (`signoff sim signoff/icdqlink.toml
lane --corner tt --at cwire=1.5e-16 -j 1 --out build/signoff/lane_tt`, the project's first
method: zq 13 12 12 11, references 19 19 37 37, delay 28, FFE 6), and the design run above at
0.625 ps on those codes (SIGNOFF_VDD=0.7 SIGNOFF_VDDQ=0.5 SIGNOFF_CORNER=tt):

| largest step | bit errors | eye height (mV) | eye width (ps) | lower / upper height (mV) | ngspice CPU per bit simulated |
|---|---|---|---|---|---|
| 1.25 ps (sign-off run) | 0 / 264 | 40.79 | 32.69 | 40.79 / 41.53 | 3.19 s |
| 0.625 ps | 0 / 264 | 41.02 | 32.56 | 41.02 / 41.82 | 5.36 s |

At tt, 1.25 ps against 0.625 ps moved the height by 0.23 mV and the width by 0.13 ps.

ss, cwire = 0.15 fF, the lane as it runs now (two segments of 11 checked words, each after 2
words of warm-up; the redesigned serializer): the CI run of main at a2ca32e at 1.25 ps (`bash
.ci/run` on a clean clone; its lane run folder spec/lane/ss, codes zq 20 19 20 19, references 21
20 38 39, delay 17, FFE 1), and the design run above at 0.625 ps on that folder's header, cells
and codes (SIGNOFF_VDD=0.665 SIGNOFF_VDDQ=0.475 SIGNOFF_CORNER=ss, `--max-step 6.25e-13 --codes
codes.txt`):

| largest step | bit errors | eye height (mV) | eye width (ps) | lower / upper height (mV) | energy (pJ/bit) | ngspice CPU per bit simulated |
|---|---|---|---|---|---|---|
| 1.25 ps (CI run) | 0 / 264 | 37.32 | 29.39 | 38.17 / 37.32 | 0.12970 | 2.64 s |
| 0.625 ps | 0 / 264 | 37.47 | 29.59 | 38.51 / 37.47 | 0.12968 | 4.30 s |

At ss, 1.25 ps against 0.625 ps moved the height by 0.16 mV and the width by 0.20 ps (the width
passes its 25 ps by 4.4 ps; the height misses its 40 mV either way).

**Verdict.** The lane's step, 1.25 ps with minbreak 1.25 ps at every corner, holds the eye
within 1 mV and 0.5 ps against a step half as long at tt (0.23 mV, 0.13 ps), ss (0.16 mV, 0.20
ps) and ff (0.68 mV, 0.26 ps); at each corner the finer step gives the larger eye, so the judged
figure errs on the safe side of its limit. The tt and ff checks were run on earlier versions of
the lane (other codes, three words of warm-up). The CPU figures were taken on a machine shared with
other runs, so they compare only roughly.

## With the receive equaliser: the eye at the slicer input, ss

ss, cwire = 0.15 fF, the eye measured on the receiving slice's sin (the equaliser's output),
codes of the run `signoff sim signoff/icdqlink.toml lane --corner ss --at cwire=1.5e-16`
(2026-12-20: zq 20 19 20 19, references 16 16 34 34, delay 17, FFE 1), and the design run above
at 0.625 ps on those codes (SIGNOFF_VDD=0.665 SIGNOFF_VDDQ=0.475 SIGNOFF_CORNER=ss):

| largest step | bit errors | eye height (mV) | eye width (ps) | lower / upper height (mV) | ngspice CPU per bit simulated |
|---|---|---|---|---|---|
| 1.25 ps (sign-off run) | 0 / 264 | 44.88 | 33.76 | 44.88 / 46.29 | 3.59 s |
| 0.625 ps | 0 / 264 | 45.12 | 34.22 | 45.12 / 46.52 | 5.73 s |

Halving the step moved the height by 0.24 mV and the width by 0.46 ps, within 1 mV and 0.5 ps,
and far less than the height's 4.9 mV above the specification's 40 mV; the 1.25 ps figure is
the lower one. (Both runs with other work on the machine, so the CPU figures are high.)

## 2.5 ps, one segment (the lane as it runs now)

Why: the six lanes of the sign-off were most of the CI's CPU (at 1.25 ps and two segments, about
1,700 ngspice CPU-seconds each under the CI's load), over the CI's limit of 200 CPU-minutes with
everything else; one segment (benches/lane.py) and a 2.5 ps step together take a lane to about
0.45 of that. Runs: the codes of `signoff sim signoff/icdqlink.toml lane --corner C --at
cwire=1.5e-16` on main at 9ce4fe5 (2026-12-20; tt from `--corner tt` with both wire loads), then
design runs of benches/lane.py on that run's header, cells and codes (`--codes codes.txt
--max-step S`, one segment of 22 words, schematic), with other runs on the machine (so the CPU
figures are high and compare only roughly). tt's rows: its sign-off run (two segments, 1.25 ps)
and two-segment design runs at 2 and 2.5 ps.

| corner | segments, largest step | bit errors | lower / upper eye height (mV) | eye width (ps) | energy (pJ/bit) | ngspice CPU (s) |
|---|---|---|---|---|---|---|
| tt | 2, 1.25 ps (sign-off run) | 0 / 264 | 42.43 / 45.39 | 34.38 | 0.1585 | 1,705 |
| tt | 2, 2 ps | 0 / 264 | 41.30 / 44.59 | 35.77 | | 1,188 |
| tt | 2, 2.5 ps | 0 / 264 | 40.87 / 43.93 | 36.21 | | 985 |
| ss | 2, 1.25 ps (sign-off run) | 0 / 264 | 45.50 / 45.87 | 34.37 | 0.1307 | 1,667 |
| ss | 1, 1.25 ps | 0 / 264 | 45.50 / 45.87 | 34.39 | 0.1307 | 1,333 |
| ss | 1, 2.5 ps | 0 / 264 | 43.90 / 44.70 | 31.77 | 0.1308 | 704 |
| ff | 2, 1.25 ps (sign-off run) | 0 / 264 | 38.96 / 37.61 | 34.99 | 0.1915 | 1,800 |
| ff | 1, 1.25 ps | 0 / 264 | 38.96 / 37.63 | 34.98 | 0.1914 | 1,440 |
| ff | 1, 2.5 ps | 0 / 264 | 37.49 / 37.13 | 33.92 | 0.1915 | 917 |

One segment against two at 1.25 ps: the same eyes within 0.02 mV and 0.02 ps and the same
energy (the stitch of two segments hid nothing). 2.5 ps against 1.25 ps, one segment: the worst
eye 1.6 mV lower at ss (43.90 against 45.50 mV; the row's limit is 40), 0.5 mV lower at ff, its
width 2.6 ps narrower at ss (31.8 against 34.4 ps; the row's 25), no bit error and the energy
within 0.1 %. At every corner the coarser step gives the smaller eye: the 2.5 ps figures are
below what a finer step gives, so the eye rows keep their verdict at the finer step (ss's 3.9 mV
and 6.8 ps above the limits at 2.5 ps grow at 1.25 ps). model_error_pct compares the model's eye,
which sits above the lane's at every corner in these runs, with the lane's: a finer step raises
the lane's eye toward the model's and lowers the error, so the 2.5 ps figure is the larger one
(at ff, on the model as it now stands, about 17 % against 13 % at 1.25 ps, docs/model.md). The
wire2 rows (bits and errors at every corner, the eye at ss) are run at the same step; their ss
eye is pending either way. Not run: 0.625 ps on this version; the doubled-load lanes at 1.25 ps.

## Attempts at a cheaper step (none adopted; the lane keeps 2.5 ps)

Why: the six lanes were about 90 of the CI's CPU-minutes (lane_sim_cpu_s 750 to 1,060 a lane in
the CI run at c20950a), against a limit of 200 for the whole run. The aim was at least 1.3x less
ngspice CPU at tt and at ff, every judged figure moving by less than its margin against a halved
step or a tighter tolerance, and no bit error: the eye at ss (43.9 mV against 40, 31.8 ps against
25), model_error_pct at ff (17.3 % against 20 %: the lane's lower eye there may lose no more than
0.86 mV), the energy. Nothing tried met it, so benches/lane.py and benches/lane.sp are unchanged.

**Runs** (2026-12-20, main at 8405dca, schematic, cwire = 0.15 fF). Codes and baselines:
`signoff sim signoff/icdqlink.toml lane --corner C --at cwire=1.5e-16 -j 1 --out RUN` at tt and at
ff, the two side by side (MODEL_PARALLEL=1). tt: zq 13 12 12 11, references 14 14 30 31, delay 26,
FFE 1; ff: zq 9 7 8 8, references 12 12 26 26, delay 17, FFE 1. Then design runs of
benches/lane.py on each run's header, cells and codes.txt (`--codes codes.txt --max-step S`, as in
"How the comparison is run", with SIGNOFF_CWIRE=1.5e-16), through a small script kept outside the
project that changes the codes.spice that the bench writes (the minbreak value, one added
`.options` line, and for the short runs tstop) and adds `rusage all` after `run`, so that each log
gives ngspice's own count of time points, rejected points and Newton iterations. Those counts do
not depend on the machine's load; the CPU figures (user + system of the ngspice process) do: they
were taken with other projects' runs on the machine (load average 6 to 7.5 on 8 cores) and vary
by about 15 % in CPU per iteration between runs, so they compare only side by side.

Short runs at tt (the first 3.1 ns of the deck: the start from zero, the two words of warm-up
and the first four checked words; the bench prints no figures on so short a run). The waveform
columns compare v(pad_b) with the 1.25 ps run over 1.1 to 3.05 ns on a 0.1 ps grid, and the
strobe path's rck8 rises (0.35 V) with the same run's:

| setting (largest step, minbreak, options) | time points | of them rejected | Newton iterations | ngspice CPU (s) | v(pad_b) against 1.25 ps: rms / max (mV) | rck8 against 1.25 ps (ps) |
|---|---|---|---|---|---|---|
| 1.25 ps, 1.25 ps (the reference) | 2,489 | 0 | 9,920 | 318 | | |
| 2.5 ps, 2.5 ps (the lane now) | 1,260 | 7 | 5,974 | 169 | 1.29 / 4.54 | +6.1 later |
| 2.5 ps, 2.5 ps, reltol=2e-3 vntol=1e-5 abstol=1e-10 | 1,250 | 0 | 5,699 | 182 | 1.26 / 4.29 | +6.2 later |
| 3.333 ps, 3.333 ps | 1,054 | 79 | 5,236 | 160 | 2.16 / 7.24 | +11.4 later |
| 3.333 ps, 3.333 ps, itl4=40 | 1,054 | 79 | 5,236 | 172 | | |
| 5 ps, 2.5 ps (the truncation error sets the step) | 1,336 | 296 | 6,644 | 217 | 2.59 / 9.14 | +12.8 later |
| 5 ps, 2.5 ps, itl4=40 | 1,336 | 296 | 6,644 | 224 | | |
| 5 ps, 5 ps | collapsed at 1.51 ns ("Timestep too small", node ck8) | | | | | |
| 5 ps, 5 ps, method=gear maxord=2 | collapsed at 52.8 ps (node ck8) | | | | | |
| 5 ps, 2.5 ps, method=gear maxord=2 | collapsed at 52.8 ps (node ck8) | | | | | |
| 2.5 ps, 2.5 ps, to 1.1 ns only | 450 | 0 | 2,050 | 70 | | |
| 2.5 ps, 2.5 ps, newtrunc, to 1.1 ns only | 450 | 0 | 2,050 | 72 | | |

Whole runs (one segment, 264 checked bits, 348 simulated). tt's 2.5 ps design run ran beside its
3.333 ps run, ff's beside its own; the sign-off rows ran beside each other:

| corner | largest step, minbreak, options | bit errors | lower / upper eye height (mV) | eye width (ps) | energy (pJ/bit) | ngspice CPU (s) | time points (rejected) | Newton iterations |
|---|---|---|---|---|---|---|---|---|
| tt | 2.5 ps, 2.5 ps (sign-off run) | 0 / 264 | 40.65 / 43.90 | 36.38 | 0.15863 | 976 | | |
| tt | 2.5 ps, 2.5 ps (design run) | 0 / 264 | 40.65 / 43.90 | 36.38 | 0.15863 | 955 | 5,896 (32) | 28,390 |
| tt | 3.333 ps, 3.333 ps | 0 / 264 | 39.10 / 41.17 | 36.36 | 0.15863 | 844 | 4,880 (331) | 24,733 |
| tt | 2.5 ps, 2.5 ps, reltol=2e-3 vntol=1e-5 abstol=1e-10 (beside ff's 2.5 ps run) | 0 / 264 | 40.79 / 44.09 | 36.03 | 0.15860 | 906 | 5,851 (1) | 27,244 |
| ff | 2.5 ps, 2.5 ps (sign-off run) | 0 / 264 | 37.49 / 37.13 | 33.93 | 0.19136 | 1,101 | | |
| ff | 2.5 ps, 2.5 ps (design run) | 0 / 264 | 37.49 / 37.13 | 33.93 | 0.19136 | 1,055 | 5,889 (27) | 31,353 |
| ff | 3.333 ps, 3.333 ps | collapsed at 0.756 ns ("Timestep too small", node da0) | | | | | 263 (23) | 5,372 |

The design runs at 2.5 ps gave the sign-off runs' figures to the last digit printed (the same
deck on the same codes). Against the 2.5 ps run at tt the tolerance run moved v(pad_b) by 0.17 mV
rms (0.96 mV at most) and rck8 by 0.1 ps; the 3.333 ps run moved v(pad_b) by 1.34 mV rms (5.3 mV
at most) and rck8 by 5.2 ps on average (8.2 ps at most), later.

**What they show.**
- At the default trtol (7) the truncation-error estimate itself asks for a step of about 2.5 to 3
  ps in this deck. With the largest step at 3.333 ps it rejected 7.5 % of the points (itl4=40
  changed no count, so none of them was a Newton failure); with 5 ps and the truncation error
  choosing, 22 %, for 6 % more points and 1.1x the iterations of the 2.5 ps deck, and a pad
  waveform twice as far from the 1.25 ps run. A tighter trtol or chgtol only asks for smaller steps
  still: not run, since at the default it already gave no saving.
- A coarser fixed step saves little: 3.333 ps cost 1.13x less CPU at tt (1.15x fewer iterations),
  far from 1.3x; it lowered both eyes toward the limits (1.5 and 2.7 mV), and at ff it collapsed
  before the first checked word (the corner whose step collapsed before,
  docs/failures/lane-ff-timestep.md). At 5 ps with minbreak 5 ps the step collapsed at tt too, and
  gear (maxord 2) collapsed at 5 ps at the end of the supply ramp, with either minbreak.
- The cost of a point: looser tolerances (reltol 2e-3, vntol 10 uV, abstol 0.1 nA) took 4.0 % of
  the iterations off the whole run at tt (about 1.05x of CPU, not side by side), with the eyes
  within 0.2 mV and 0.4 ps; too little to adopt. `.options newtrunc` (a truncation estimate from a
  predictor of the node voltages, which ngspice has only where it is built with one) changed no
  count, and no option tried here changed Newton's start. The start from zero (uic, the supplies'
  50 ps ramp) with the warm-up, to 1.1 ns, is 450 points and 2,050 iterations, 70 of the run's 955
  CPU-seconds at tt: about 7 %, the most that any change to the start could save.
- Beside these, a figure to keep in mind: the strobe path's rck8 at 2.5 ps is about 6 ps later than
  at 1.25 ps in the first 3 ns at tt (11 ps at 3.333 ps), about a tenth of a UI. The eye rows do
  not see it (they are measured on the slicer input's waveform at its own best phase); the bit
  errors and the slicers' margins do.

So the step stays at 2.5 ps with minbreak 2.5 ps and the default tolerances: the points per
simulated nanosecond are set by the truncation error, and the iterations per point by the
circuit and the Newton start of this ngspice build, in every setting tried here.
