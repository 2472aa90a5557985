# Driver and four-point ZQ calibration

The N-over-N PAM-3 driver of one DQ slice, its replica calibration and the driver bench.
Every figure here is from the schematic (xschem leaves and the hand-written SPICE levels
above them) in ngspice 45 with the ASAP7 BSIM-CMG cards; nothing is drawn, so nothing comes from
a layout. The driver bench's ZQ codes come from the logic run on the model at the corner (section
Runs); the figures measured at those codes are the schematic's. The figures are nominal (no
mismatch run yet).

## Blocks and ports
| block | kind | ports (in order) |
|---|---|---|
| predriver | leaf | d en g vdd vss |
| driver_leg | leaf | top bot g4 g3 g2 g1 g0 vss |
| drv_inbuf | leaf | d t c vdd vss |
| driver_leg3 | leaf | top bot g4 g3 g2 g1 g0 vss |
| predriver_s | leaf | d en g vdd vss |
| ffe_sel | leaf | a b s y vdd vss |
| zq_cmp | leaf | inp inn ck out vdd vss |
| zq_ref | leaf | vref_sel1 vref_sel0 vref vdd vddq vss |
| leg_drv | SPICE (spice/leg_drv.sp) | top bot d c4 c3 c2 c1 c0 vdd vss |
| driver | SPICE (spice/driver.sp) | h l h1 l1 zq_a4..zq_a0 zq_b4..zq_b0 zq_c4..zq_c0 zq_d4..zq_d0 ffe2 ffe1 ffe0 pad vdd vddq vss |
| zq_cal | SPICE (spice/zq_cal.sp) | zq vref_sel1 vref_sel0 cal_en pu_a pu_a2 pu_b pd_c2 pd_d zq_a4..zq_a0 zq_b4..zq_b0 zq_c4..zq_c0 zq_d4..zq_d0 ck out vdd vddq vss |

zq_cal takes one-hot step enables (cal_en, pu_a, pu_a2, pu_b, pd_c2, pd_d) in place of a
2-bit step select: the ZQ sequencer sets them per step (icdqlink/zq.py lists them). The off-die
300 ohm reference runs from the pin zq to vddq. out = 1 when zq is above the selected reference.
Every level's topology and the reasons for its sizes are in the comments of its file.

## How the calibration lands at four points
Described in full in spice/zq_cal.sp. In short: C is set first against the 300 ohm alone
(three C legs, zq near VDDQ/4, each C leg at the middle level's point); A against the 300 ohm
and twelve C legs (zq near VDDQ/4, A at its middle-level point); D with C near 0 V (six
pull-down legs against the 300 ohm, zq near VDDQ/7); B with A against 300 ohm and three C legs
(zq near VDDQ/2, the high level's point). The pull-up legs' small-signal resistance is 0.76 to
0.88 of their DC resistance (their source is the pad; from DC sweeps of one leg at each corner,
design runs that the project does not hold, so not repeatable from it), so the references are placed where every
level's small-signal resistance is 50 ohm with equal level steps (see docs/failures/driver-pullup-rho.md);
C's is moved half an LSB so that the search ends at the nearest code, and B's, D's and A's
further, to centre each level's output resistance over the three corners (zq_ref's text;
docs/failures/driver-zout-high-ff.md).

## Runs
The driver bench, `python3 benches/driver.py`, is a command bench of the sign-off (bench
`driver` in signoff/icdqlink.toml). It runs on the codes that the logic finds on the model at
its corner, as the lane and the model do (the specification, Part 2, Conditions): the model
stage's steps 1 and 2 (the training hand-off, section "The sequence in one run"), through the
stage's own jobs (model/stage.py zq_jobs and zq_logic): the model's block simulations of
the ZQ replica (model/zq.py: the four references in one .op, each replica leg's resistance at
its step's operating point at codes 0..31 in one .op of 256 legs, the comparator's offset in one
transient), the zq analog view (model/view.py), and the logic in mode zq in Verilator
(icdqlink/logicsim.py). A raised failure flag, a code at an end of its range (0 or 31) or a
missing or garbled codes record stops the bench with its reason and no figure
(icdqlink/drvmeas.py zq_codes; tests/test_driver_codes.py). It then measures with those codes,
FFE off: one .ac at 1 MHz and 1 GHz (points 0 and 3 of `ac dec 1`, their frequencies read back
and checked) whose own operating point, kept (`set keepopinfo`), gives the levels, solved with
KLU; and the power transient at a 2 ps step. The runs go side by side (model/schedule.py, at most
three ngspice runs, each in its own folder under the run folder): the comparator's offset and
the legs after the references, the logic after them, then the static deck and the power
transient together. The ZQ runs and the power transient are the decks that the bench ran one
after the other; the static deck's 21 values are the same to every digit printed as those of the
.op and .ac before this version (its decks at tt, ss and ff, each at both wire loads, run alone),
so every figure is the same (CPU, below).

The transistor calibration script (icdqlink/zq.py, 20 comparator decisions on the zq_cal
replica, one transient each) is no longer used by the sign-off: after this change nothing in
signoff/icdqlink.toml runs it (benches/lane.py imports it but calls nothing of it). The design
bench benches/txeye.py (benches/design.toml, `make txeye`) still calibrates with it. Its tests
(tests/test_zq.py) check the search logic that the model and the logic mirror.

This version: the ZQ references B, D and A centred over the corners (zq_ref's text) and the
legs' two largest segments drawn as parallel devices (driver_leg's text), from `signoff sim
signoff/icdqlink.toml driver --corner C --out DIR` (2026-12-21, one corner a run, both wire
loads; nominal, no mismatch). Every figure is the same at both wire loads apart from
driver_cap_off (the power transient was not run):

| corner | zout_high | zout_mid | zout_low | rlm | codes a b c d | levels (mV) | driver_cap_off (0.15 / 0.3 fF) |
|---|---|---|---|---|---|---|---|
| tt | 47.93 ohm | 49.67 ohm | 50.20 ohm | 98.61 % | 13 14 12 10 | 0.0 / 110.0 / 223.1 | 14.23 / 15.88 fF |
| ss | 47.42 ohm | 48.56 ohm | 49.90 ohm | 99.16 % | 20 22 20 17 | 0.1 / 105.7 / 213.2 | 13.69 / 15.66 fF |
| ff | 53.34 ohm | 51.77 ohm | 50.01 ohm | 98.66 % | 9 8 8 7 | 0.0 / 113.7 / 224.4 | 14.71 / 16.03 fF |

The split segments change no figure in the table (the same fins between the same nets: the same
bench on a copy of this version with each segment as one device, 2026-12-21, gave every figure
above to the digits printed). Before this version (the references at their half-LSB moves, the rows
below): every row from `signoff sim -j 1 signoff/icdqlink.toml driver --corner C` (2026-12-19,
one corner a run), which runs the bench at the specification's wire load and again with it
doubled (cwire = 0.3 fF, the `*_wire2` rows); nominal, no mismatch; the design with the FFE slices.

| corner | zout_high | zout_mid | zout_low | rlm | codes a b c d | levels (mV) | power (vdd + vddq) | driver_cap_off |
|---|---|---|---|---|---|---|---|---|
| tt | 50.43 ohm | 49.67 ohm | 49.03 ohm | 98.53 % | 13 12 12 11 | 0.0 / 110.0 / 216.8 | 1.576 mW (0.181 + 1.395) | 14.23 fF |
| tt, cwire 0.3 fF | 50.43 ohm | 49.67 ohm | 49.03 ohm | 98.53 % | 13 12 12 11 | 0.0 / 110.0 / 216.8 | 1.617 mW (0.215 + 1.402) | 15.88 fF |
| ss | 49.23 ohm | 48.56 ohm | 48.81 ohm | 98.51 % | 20 19 20 19 | 0.1 / 105.7 / 208.3 | 1.466 mW (0.176 + 1.291) | 13.69 fF |
| ss, cwire 0.3 fF | 49.23 ohm | 48.56 ohm | 48.81 ohm | 98.51 % | 20 19 20 19 | 0.1 / 105.7 / 208.3 | 1.516 mW (0.213 + 1.304) | 15.66 fF |
| ff | 56.15 ohm | 51.77 ohm | 48.08 ohm | 95.82 % | 9 7 8 8 | 0.0 / 113.7 / 218.3 | 1.662 mW (0.178 + 1.484) | 14.71 fF |
| ff, cwire 0.3 fF | 56.15 ohm | 51.77 ohm | 50.01 ohm | 95.82 % | 9 7 8 7 | 0.0 / 113.7 / 218.3 | 1.711 mW (0.224 + 1.487) | 16.03 fF |

At ss the model's B code is 19 where the transistor script found 20 (the table further down,
a private configuration: zout_high 48.6 ohm, rlm 99.3 %); the old bench was not rerun at ss
here, and ss's CPU was not measured before the change (236 s after it). With the
transistor script (the bench as it was before this change, at the project's commit 18387ca, the
same command) tt gave the same codes and every figure above but the power (1.5754 and 1.6161 mW
at the 1 ps step); ff gave codes 9 7 8 7 at both wire loads, so at the specification's wire load
zout_low was 50.01 ohm there against 48.08 ohm on the model's code D 8 (the marginal decision of
step D at ff, below), every other figure the same to its printed digits apart from level0
(0.0090 against 0.0088 mV) and the power (1.6785 mW at 1 ps with D 7). The D code at ff
differs between the wire loads on the model too.

CPU seconds of the bench (both wire loads, one corner; `/usr/bin/time` around the command above;
the parts from the bench's own report on stderr, and for the old bench from its files' times):

| bench | tt | ff | ZQ (tt / ff) | operating points and .ac | power transient |
|---|---|---|---|---|---|
| transistor script, two .ac runs, 1 ps step | 543 s | 914 s | 209 / 559 s | 127 / 143 s | 208 / 214 s |
| model's codes, two .ac runs, 1 ps step | 374 s | 382 s | 32 / 30 s | 133 / 156 s | 207 / 195 s |
| model's codes, one .ac run, 2 ps step (this bench) | 238 s | 237 s | 31 / 30 s | 87 / 87 s | 119 / 119 s |

ZQ on the model is about 14 s a run (the comparator-offset transient 11 to 16 s, the 256 legs'
.op 0.3 s, the references 0.1 s) plus 1.5 to 2 s for the logic in Icarus (compile and run); the
transistor script's 20 transients cost 100 to 400 s (ff the slowest). Each .op of the static
deck and of the transient's start needs dynamic gmin stepping and costs about 20 s; the old deck
made three (the .op and one for each .ac), the new one two, and the levels and .ac figures are
the same to every printed digit (checked on the deck of the tt run with doubled wire load).
Going from the power transient's old step of 1 ps to 2 ps moved the power by +0.03 % at tt and
+0.05 % at ff (each run above against the same codes at 1 ps; the vdd part by up to 0.5 %), so
halving the new step moves it by well under its 1 % allowance; no other figure comes from it.

The runs side by side and the static deck from the .ac's own operating point with KLU (this
version): `signoff sim -j 1 signoff/icdqlink.toml driver --corner tt --out DIR` (both wire loads,
one after the other) under `/usr/bin/time -v`, the code before this version (a copy of the branch
as it was) and then this version, 2026-12-19, on a loaded machine (load average 5 to 7 of the 8
threads, alternating with the model bench's comparison, docs/model.md):

| bench, tt, both wire loads | wall | CPU, user + sys | ZQ and the logic | the static deck | power transient |
|---|---|---|---|---|---|
| before this version | 304.6 s (157 and 145 s a run) | 303.1 s | 40.9 s | 94.7 s | 163.3 s |
| this version | 202.7 s (95 and 106 s a run) | 214.3 s | 37.9 s | 10.6 s | 161.9 s |

Every figure printed is the same at both wire loads, and the same as the sign-off's run of the
code before this version earlier that day. The static deck's .op had cost an operating point
solved twice, each by dynamic gmin stepping on the sparse solver. The power transient (76 to 86
s a run here) now sets the bench's wall time: it waits for the codes (some 18 s) and runs alone
after them. Tried and left: KLU in the power transient, 86.6 s to 76.6 s for the tt deck alone,
the power the same to its six printed digits at tt but the waveform not the same in its last
digits; not done, and not checked at the other corners.

The specification's rows: each zout 45 to 55 ohm, rlm at least 95 % (stretch 97 %), judged
here nominally only (the mismatch run is not written). Before this version zout_high at ff was
56.2 ohm, over the specification's 55 ohm, and rlm 95.8 % under the stretch. The cause, measured
apart in docs/failures/driver-zout-high-ff.md (the bench runs of 2026-12-21 and design runs of
tools/zq_chain.py on them): the search ends at the last code on the weak side, and at ff, where
an LSB in v(zq) is about 1.8 times tt's, the references' half-LSB moves (sized at tt) no longer
centre it (B lost 0.90 of an LSB there, A 0.45); step B passes C's error into the A-B pair about
1.64 times; and step B's C legs, at about VDDQ/2 instead of the VDDQ/4 at which step C set them,
are 2.0 to 5.3 % more resistive there (ss to ff, in the model's zq view), which sets B weakest at
ff. With continuous codes the earlier references gave zout_high 49.1 / 47.9 / 51.7 ohm at tt / ss
/ ff; with an ideal pull-down in step B its corner spread falls from 3.7 to 1.2 ohm. A finer LSB
alone removes neither: the legs' needs span 2.7 times from ff to ss, which leaves the 5-bit code
an LSB at most about 1.33 times finer than 3 fins.

This version moves the references B, D and A to centre the corners (table above: zout_high 47.4
to 53.3 ohm, rlm at least 98.6 % at every corner and both wire loads) and draws the legs' two
largest segments as parallel devices, which narrows how far B's code moves over the mismatch
run. Over 16 seeds of delvtrand on the replica's and the driver's legs (a design check, the
comparator's own mismatch not drawn; docs/failures/driver-zout-high-ff.md) zout_high stayed
within 47.8 to 49.1 ohm at tt, 46.8 to 47.9 at ss and 50.9 to 53.4 at ff
(B's code within one or two codes; with the references moved but the segments whole it reached
56.2 ohm at ff in 2 seeds of 16), and rlm at least 98.1 %. What stays open rests on the replica's step B (one A and one B leg against
three C legs at VDDQ/2), the comparator's offset and the search's rounding; signoff/pending
lists the driver's rows.

The lane with this version (`signoff sim -j 1 signoff/icdqlink.toml lane --corner C --at
cwire=1.5e-16`, 2026-12-21, schematic, the codes that the logic found on the model, ZQ as the
table above): tt 0 errors in 264 bits, worst eye 40.7 mV x 35.2 ps (lower eye; upper 47.3 mV),
0.160 pJ a bit, model_error_pct 10.6 %; ff 0 errors in 264 bits, 38.0 mV x 37.0 ps (lower;
upper 39.2 mV), 0.192 pJ a bit, 8.6 %; ss 0 errors in 264 bits, 40.2 mV x 32.9 ps (lower; upper
44.4 mV), 0.132 pJ a bit, 9.3 %. Before this version the CI runs at 0f966ed and d52083c gave tt
40.9 mV x 36.3 ps and 0.159 pJ, ff 36.4 mV x 34.4 ps, ss 41.1 mV x 34.0 ps: the ss eye is 0.95 mV
smaller, 0.2 mV over the specification's 40 mV (a copy with D's tap as before gave 40.5 mV at
ss, docs/failures/driver-zout-high-ff.md). The lanes with doubled wire load were not run.

Three earlier designs were run at the three corners and left: 4 fins an LSB with one A leg in
step A (coarse, low codes), 3 fins an LSB with one A leg (an error of C doubled into A), and
three A legs with 50 fF on vref (a kick on vref; with doubled wire load rlm fell under 95 %).
Their figures came from runs of those designs, which the project no longer holds, so they
cannot be repeated from it; the failure notes docs/failures/driver-*.md give the causes.

Power is the mean over 56 random PAM-3 symbols at 16 GBd (seed 7) after 8 symbols of warm-up,
into 50 ohm and 200 fF, FFE off, with h1 and l1 driven one UI behind h and l.
driver_cap_off_ff is Im(Y)/w at 1 GHz of a driver with every code at 0 (the receiving slice's
driver); at a driven level the pull-ups act as source followers behind their predrivers and
their part of the admittance is inductive, so Im(Y)/w there (driver_cap_mid_ff) is not a
capacitance and can be negative.

## FFE
A 2-tap FFE (post-cursor de-emphasis) that keeps every level's impedance and the middle level
in place. The driver is six 300 ohm slices, each a pull-up leg and a pull-down leg on
complementary rails (A with D on h, B with C on l), so each slice always pulls one way. In
each group one full leg is three third-legs (driver_leg3: 450 ohm and a third of the fins, so
the group's ZQ code sets it to three times the full leg's resistance at every operating point;
each segment driven by a predriver_s), and each third-leg's data comes through an ffe_sel.
FFE code bit k turns FFE slice k (an A and a D third-leg, a B and a C third-leg) from the
current symbol's rails to the complement of the previous symbol's (A on with not h1, D with
h1, B with not l1, C with l1). With n bits set, the pull-up share is
u = (1 - a) x[n]/2 + a (2 - x[n-1])/2 with x = h + l and a = n/9: the tap weight is set by
the share of calibrated slices given to it, as the SST transmitter reference does its
pre-emphasis with driver slices (section II.A) and its impedance control by the number of
slices (section II.B); the 2-tap form is the tri-mode transmitter reference's (section III.C).
The impedance is six slices' at every code and pattern, and a middle after a middle stays at
VDDQ/4. The FFE of the first design (two legs added on the taps) moved the levels and the
impedance (docs/failures/eye-ffe-additive-legs.md). The design's code is 1 (a = 1/9).
Topology and sizes: spice/driver.sp and the three leaves' text.

The transmitter eye bench, benches/txeye.py (`make txeye CORNER=C`, which is `signoff sim
benches/design.toml txeye --corner C`; FFE code 1 unless `--ffe N` is given), runs slice A's
dq_tx through the channel, both neighbours driven as in the lane, into the far pad's real load
(slice B's dq_rx with the termination on and its slicers clocked by bench clocks at a fixed
phase, its idle driver legs, the 200 fF), and measures both eyes at the far pad with
icdqlink.eye over the lane's 176 checked symbols (264 payload bits). With release 0.1's
driver and FFE off it gave the lane's eye within 0.1 mV and 0.2 ps at ss and tt (below). It
leaves out the strobe path, so its slicers' kickback lands at a fixed place in the UI rather
than where training puts it. Time step 2 ps (1 ps at ff), as the lane; halving it was not run
on this bench.

| design | corner | FFE code | worst eye (txeye, schematic) | lower / upper eye height |
|---|---|---|---|---|
| release 0.1 driver | ss | 0 | 21.2 mV x 21.5 ps | 32.5 / 21.2 mV |
| release 0.1 driver | tt | 0 | 32.0 mV x 25.4 ps | 37.7 / 32.0 mV |
| FFE slices, predriver pmos 4 | ss | 1 | 36.7 mV x 28.9 ps | 38.1 / 36.7 mV |
| FFE slices, predriver pmos 4 | ss | 3 | 35.3 mV x 32.5 ps | 35.5 / 35.3 mV |
| this design | ss | 1 | 37.6 mV x 29.7 ps | 37.6 / 37.7 mV |
| this design | tt | 1 | 39.3 mV x 34.9 ps | 40.0 / 39.3 mV |
| release 0.1 driver (the lane) | ff | 0 | 29.3 mV x 26.4 ps | |
| this design | ff | 1 | 34.9 mV x 33.9 ps | 38.7 / 34.9 mV |
The runs used private copies of the sign-off configuration that add `--ffe N` (and an option
that the bench has since made its default: the waveforms saved to txeye.npz) to the bench's
command (and, for the trials, point the netlists at edited copies); each trial, the
reasons and the analysis of where the eye goes (`python3 tools/eye_isi.py RUN/txeye.npz`,
the symbol-response fit of icdqlink.isi on a run's saved waveform): docs/attempts/eye-ss-1.md
to eye-ss-3.md.
The whole lane at ss with this design and FFE code 1, before the lane took its codes from the
model (a copy of benches/lane.py with its FFE code set to 1 and the first method's codes, run
through a private configuration with the new cells, `signoff sim build/dev/dev_lane.toml
lane_ffe1 --corner ss`; not repeatable from the project): 0 errors in 264 payload bits,
worst eye 37.5 mV x 29.4 ps (lower; upper 37.8 mV), 0.132 pJ a bit.
At ss the width meets the specification's 25 ps and the height misses 40 mV by 2.4 mV; the
pre-cursor (7.6 mV against a main cursor of 68.4 mV at ss), which a tap on the previous symbol
cannot reach, is the largest ISI left.

Driver bench with this design, on the transistor script's codes (FFE off, as the specification
measures it; `signoff sim build/dev/dev.toml driver --corner C`, a private configuration with
the driver bench and the new cells, before the bench took the model's codes; its rows
are superseded by the section Runs): the levels and output resistances are those of the first design within 0.1 ohm,
because three third-legs at a code carry a full leg's current.

| corner | zout_high | zout_mid | zout_low | rlm | codes a b c d | levels (mV) | power (vdd + vddq) | driver_cap_off |
|---|---|---|---|---|---|---|---|---|
| tt | 50.4 ohm | 49.7 ohm | 49.0 ohm | 98.5 % | 13 12 12 11 | 0.0 / 110.0 / 216.8 | 1.58 mW (0.18 + 1.40) | 14.2 fF |
| ss | 48.6 ohm | 48.6 ohm | 48.8 ohm | 99.3 % | 20 20 20 19 | 0.1 / 105.7 / 210.0 | 1.46 mW (0.17 + 1.30) | 13.7 fF |
| ff | 56.2 ohm | 51.8 ohm | 50.0 ohm | 95.8 % | 9 7 8 7 | 0.0 / 113.7 / 218.3 | 1.68 mW (0.20 + 1.48) | 14.7 fF |
With doubled wire load (cwire 0.3 fF, the same runs) the zout and rlm figures did not move;
driver_cap_off rose by 1.3 to 2 fF. At ff the D code came out 7 (the first design's table: 8,
zout_low 48.1 ohm; its doubled-load run gave 50.0 ohm): the replica is unchanged, so this is
the same marginal decision of step D at ff; zout_high at ff, 56.2 ohm, is over the
specification's 55 ohm as before. The power is 5 to 6 % above the first design's (the
stronger predriver pmos and the FFE slices' pre-drivers).

## Not run yet
- The mismatch run (32 seeds, delvtrand per FinFET, recalibrated each seed): not written; the
  figures above are nominal only. A design check on legs only (`python3 tools/zq_chain.py
  mismatch RUN --seeds 1-16`, RUN a driver bench run's folder; every replica and driver leg
  drawn, the four steps searched again on the drawn replica, the comparator's own mismatch not
  drawn) is in docs/failures/driver-zout-high-ff.md.
- The rows with doubled wire load (cwire = 0.3 fF): run nominally with the rows above only.
- The FFE at tt and ff over the mismatch run: not run (nominal txeye runs only, section FFE).
- The skew between the true and complement outputs of drv_inbuf was not measured by itself; the
  pad waveform of the power run at tt settles to within 0.1 mV of each level at mid-UI.
- Return loss and the pad's total capacitance are the pad bench's.
