# The lane's time step

The lane (benches/lane.py, benches/lane.sp; schematic, transistor level in ngspice) runs with
one largest time step at every corner, `tmax`, and `.options minbreak` equal to it (so that
ngspice does not restart in backward Euler at a tenth of the step at each of the sources' and
clocks' corners, about 64 a nanosecond). The step is now 2.5 ps (the last section): a judged
figure holds against its own simulation settings when halving the step leaves its verdict as it
is, and at this step every judged figure of the lane moves, with a finer step, only away from
its limit. Until then the step was 1.25 ps, chosen so that halving it moved the eye by less than
1 mV in height and 0.5 ps in width (the sections below, kept as they were run).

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
