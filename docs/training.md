# Training: how the model, the logic and the lane hand codes to each other

Every code that the lane, its model and the driver bench use comes from the logic (rtl/),
simulated (in Verilator, icdqlink/logicsim.py; docs/logic.md, "Simulators") against
behavioural analog blocks whose figures come from the model (model/), which takes them from
block simulations at the same corner in the same run. No result is shared between benches and
nothing is cached: each run derives its own (the one thing built once and shared is the
logic's Verilator image, named by a digest of its sources, as the netlists are built once).

## The sequence in one run (benches/lane.py; the model bench stops after step 5)

1. Block simulations for the ZQ replica (model): each replica leg's large-signal resistance
   at its operating point in each of the four steps, at every code 0..31, and the
   comparator's offset at each step, straight and swapped.
2. The logic, ZQ only (Verilator, tb in mode `zq`): the four steps' searches on that analog
   view (each the comparator's trim search, then the code search with the trim held) give the
   codes A B C D, each step's trim code and the failure flag.
3. Block simulations at those codes (model): the channel's S-parameters and pulse responses,
   the driver's levels, impedance, edges and FFE tap at each FFE code, the slicers' offset,
   aperture and noise, the nominal slicers' trim table (their trip point at every code of their
   own trim), the reference DAC at every code, the strobe path's delay at every delay code and
   its duty, and the settling after idle exit.
4. The model: peak-distortion analysis at every FFE code; the FFE code that opens the worst
   eye most; at that code, the extreme levels that each slicer sees at its sampling instant
   at every delay code; the view carries the trim table too. The neighbours' alignment that
   peak distortion finds worst for the victim's eye height: each neighbour's worst phase put on the worst
   eye's best instant (docs/model.md, "The lane's neighbours at their worst alignment").
5. The logic, whole (tb in mode `train`): the slicers' own trims, strobe-delay training, the
   per-slicer reference search and the trims again at the trained delay on that view, then idle
   entry and exit with the word clocks counted. The model then gives its eye, margins and budget
   at the trained codes (the budget's slicer offset from the same training on views whose 128
   slicers carry offsets over the trim's reach, docs/model.md), and idle_exit_word_clocks.
6. (lane only) The corner's whole transistor deck on those codes (the trims among them) with
   the neighbours at the model's worst alignment, and model_error_pct. The lane's strobe path
   carries this one receive half, where a byte's carries eight; with the other seven on it the
   strobe reaches the slicers later and the ss codes of the lane give bit errors (a lane run
   with the other seven halves' clock load on the strobe, outside the project's benches and not
   repeated here): the codes are this lane's, and a byte trains its own.

## The training's search and its time (step 5)

The training (rtl/dq_train.sv; the logic's description, section "Architecture", Training, has
every step) first tries a lock at the codes in force; when that fails it scans by
ones-density, which needs no lock: at each delay code of the scan every slicer's reference
steps up, each slicer judged alone by its count of 1 decisions over 16 words, until at one
delay code every slicer has a reference inside its eye. The scan has two passes:
- coarse: delay codes d0, d0 - 3, d0 + 3, ..., d0 + 33 (23 codes; every run of three holds
  one) at references 0, 2, ..., 62; it finds any window three delay codes and two reference
  codes wide;
- fine, only when the coarse pass found none: every delay code, nearest d0 first (d0, d0 - 1,
  d0 + 1, ..., d0 - 32), at every reference 0..63, so that every pair of codes is tried; after
  the 64th, the failure flag.
Then the checker's sweeps: the delay, the references, the slicers' trims again at that delay
with every reference at its home code, the references at those trims, then the delay and the
references again; and the check. The trims found first, at d0, only bring each eye within its
reference's reach: d0 need not lie in the eyes, and the trims that the training leaves are the
second search's, which do not depend on d0 (docs/logic.md, "Architecture", Training, step 4b).

Word clocks of the training on the model's views, from the lane's top in mode train
(`icdqlink.logicsim.run(view, folder, "train")`, which the model stage and the logic's tests
call: tb/train_tb.sv, its log's `training:` line; RTL in Icarus when this table was made,
which Verilator now repeats code for code and trace for trace, on the model's peak-distortion
views, not transistors):

| view (tests/cases/) | scan | word clocks | before the second trim search | before the fine pass |
|---|---|---|---|---|
| model_view_train_tt.txt (this version's run, with its trim table) | coarse, found at delay 26 (3rd code); trims again at 26 | 6,900 | (an earlier view: 5,842) | |
| model_view_train_ss.txt (the same) | coarse, found at 38 (5th); delay 17; trims again at 17 | 8,441 | (6,417) | |
| model_view_train_ff.txt (the same) | coarse, found at 23 (6th); delay 17; trims again at 17 | 8,303 | (7,846) | |
| model_view_train_ss_cwire2.txt (ss, wire load doubled; an earlier model's view, no trim table) | coarse: none; fine: found at 37 (11th code); trims again at 16 | 26,105 (delay 16, references 24 23 37 38) | 24,429 | failed |
| model_view_train_ss_cwire2_noeye.txt (the same, every eye voltage 0 V) | none of 23 + 64 | 4,398, failed | 4,398, failed (the same on the logic at a44f524; the 4,030 of before was the training's before the first trim search, 16 measurements of 23 word clocks) | failed |

(Verilator, the lane's top, `python3` on icdqlink.logicsim.run at 6a8424e, 2026-12-21; the
earlier column from the table's version before the second trim search, on the views of that
time.)

On the doubled-load view every slicer has a reference inside its eye only at delay codes 16,
37 and 58, one code each, none of them a coarse code; at 37 and 58 two slicers pass at one
reference each, one of them odd, so the fine pass steps every reference. The longest the
training can take is about 117,700 word clocks (every scan at every reference; 118 us).

## The analog view (written by model/, read by the bench in tb/)

A text file, one record a line, `KEY` then fields separated by blanks, numbers in SI units
(volts, ohms). Lines may come in any order; a line starting with `#` is a comment. A reader
refuses a missing record, a repeated one or an unknown key.

| record | fields | meaning |
|---|---|---|
| `corner` | name | tt, ss or ff (for the log only) |
| `vddq` | volts | the corner's VDDQ |
| `zq_ref_ohm` | ohms | the off-die reference: 300, or `0` for open (no reference) |
| `zq_vref` | step volts | the reference that the comparator compares v(zq) against in step C, A, D, B |
| `zq_offset` | step volts | the comparator's input offset in step C, A, D, B at trim code 0: it decides high when v(zq) + offset - trim(t) > vref (4 lines) |
| `zq_trim` | step code volts | the comparator trim's input-referred shift trim(t) in step C, A, D, B at every signed trim code t, -63..63 (t > 0: zq_trim_p = t; t < 0: zq_trim_n = -t), zero at 0 and rising with t (127 lines a step) |
| `zq_r` | step leg code ohms | one replica leg of group `leg` (a b c d), at `code` (0..31), at its operating point in `step`: R = V across / I. Steps and legs: C: c; A: a c; D: c d; B: a b c (32 lines each) |
| `dac` | code volts | the reference DAC's settled output at code 0..63, loaded by its slicer |
| `slicer_offset` | slicer volts | slicer 0..3 (0 low threshold even phase, 1 low odd, 2 high even, 3 high odd): it decides 1 when vin + offset > vref |
| `slicer_trim` | slicer code volts | the rise of slicer 0..3's trip point at its own trim code (0..15: the logic's TRIM_W = 4 bits, the slicer's trim3..trim0) over the middle code 8, every code of every slicer: it decides 1 when vin + offset - trim > vref (the model's: the nominal slicers' trim table at the corner, model/slicer.py trim_table; slicers 1 and 3 take the table of 0 and 2) |
| `eye` | code slicer v0min v0max v1min v1max v2min v2max | at strobe-delay code 0..63, the least and greatest slicer-input voltage of each level (0, 1, 2) at that slicer's sampling instant, over every pattern (peak distortion) |
| `ffe` | code | the FFE code the model chose (the logic does not search it) |
| `settle_word_clocks` | count | the settling of the strobe path, reference DACs and driver after idle exit, in word clocks, rounded up |

The `zq`-mode view needs `corner vddq zq_ref_ohm zq_vref zq_offset zq_trim zq_r`; the `train`-mode view
needs every record.

Records that the model's train view does not carry, which the bench in tb/ also reads (optional;
the bench in tb/ also takes a view without slicer_trim, as the typed-in ones (tb/make_views.py) are, its trims
then of no effect):

| record | fields | meaning |
|---|---|---|
| slicer_trim (in a typed-in view) | slicer code volts | all 16 codes of a slicer or none; none: 0 at every code |
| dq_offset, dq_trim, dq_dac | dq slicer volts; dq slicer code volts; dq slicer code volts | the slicer bench's views (one seed a DQ) and the model's residual sweep (model/residual.py: each DQ's slicers with offsets of their own): DQ 0..7's slicer's own offset, trim table (16 codes) and DAC levels (64 codes), all three complete or none; they replace slicer_offset, slicer_trim and dac for that slicer |

The replica as the bench's behavioural model sees it (spice/zq_cal.sp), with R_ref the
reference from zq to vddq, r(step, leg) one leg's resistance at the trial code of the leg
under search and at the found code of the others, and v(zq) = vddq R_dn / (R_up + R_dn):

| step | legs on | R_up | R_dn | v(zq) high means |
|---|---|---|---|---|
| C | 3 C | R_ref | r(C,c)/3 | C too weak: raise the code |
| A | 3 A, 12 C | R_ref ∥ r(A,a)/3 | r(A,c)/12 | A too strong: lower the code |
| D | 3 C, 3 D | R_ref | r(D,c)/3 ∥ r(D,d)/3 | D too weak: raise the code |
| B | 1 A, 1 B, 3 C | R_ref ∥ r(B,a) ∥ r(B,b) | r(B,c)/3 | B too strong: lower the code |

Each search is successive approximation, MSB first, ending at the largest code at which the leg
is still too weak (icdqlink/zq.py does the same on the transistor replica); ahead of each step's
search the sequencer searches the comparator's offset trim with its inputs shorted (the side by
one decision, the magnitude by six), and holds it through the step's code search, which then
sees the offset less the trim, a residual of the offset's sign under one trim step
(docs/logic.md, "ZQ sequencer"). The ideal code of a
step is the code nearest balance: each vref sits half an LSB past its balance point (the zq_cal
level), so it is the largest code at which the leg is still too weak against vref with a
comparator of no offset, the earlier legs at their ideal codes; the logic bench computes it from
the view's tables, apart from the logic.
An open reference (R_ref infinite) or a search ending at code 0 or 31 raises the failure flag.

## The logic's codes (written by the bench in tb/, read by icdqlink/logicsim.py)

One record a line: `zq_a N`, `zq_b N`, `zq_c N`, `zq_d N`, `zq_fail 0|1`, and in mode `train`
also `ref K S N` and `trim K S N` for every DQ K 0..7 and slicer S 0..3 (DQ 0 is the lane's; the
model's residual sweep reads every DQ's), `delay N`, `idle_exit_words N` (word clocks from the
idle-exit command to the first error-free word, counted in the simulation). In mode `slicer` (the
slicer bench's search: the host writes the references, then the calibration runs, with no ZQ)
the file holds the same `ref K S N` and `trim K S N`, `delay N` and `fail 0|1` (the
calibration's failure flag; the codes it leaves stand either way). One parser reads every mode's
(icdqlink/logicsim.py parse_codes); a trim code runs 0..15 (the logic's TRIM_W, 4 bits).

## Training centred on the transistor eye

The lane bench measures where each trained slicer samples against the eye that it alone sees
(icdqlink/margins.py, tests/test_margins.py): slicer s's sub-eye is the eye folded over the
checked symbols that it samples (its clock's 50 % falls plus its sampling instant, each in the
UI of the fold where it lies), of its own eye (lower for slicers 0 and 1, upper for 2 and 3),
on the slicers' input waveform (benches/lane.py EYE_WAVE, named in one place). Its threshold
is the mean of its reference at those instants (v(xb.vrS): the DAC with its kickback) less the
slicer's own offset from the model's slicer run at the corner (codes.txt carries each slicer's
instant and offset). Printed, not judged:
- `slicer_margin_ps`: the least, over the four slicers, of the time from the sampling phase to
  the nearer edge of the sub-eye's open window at the slicer's threshold (negative where it
  samples outside; -UI/2 where no phase is open at that threshold);
- `slicer_margin_mv`: the least of the voltage from the threshold to the nearer edge at the
  sampling phase; `slicer_margin_ps_slicer`, `slicer_margin_mv_slicer`: which slicer;
- `slicerS_early_ps`: how long before the middle of its open window slicer S samples (negative:
  after it); `slicerS_high_mv`: how far its threshold sits above the middle of the opening there;
- beside model_error_pct, the same figures of the model (`model_slicer_*`) at the same codes, on
  the model's waveform over the same symbols, each slicer on the symbols that the lane's same
  slicer sampled, at the model's sampling time and trained threshold.

### Why the training sat off the transistor eye at ss, and the fixes

Measured on the sign-off's lane at ss, specification's wire load, on the model's codes before
the fixes (`signoff sim signoff/icdqlink.toml lane --corner ss --at cwire=1.5e-16 -j 1` on
f2b4f8b with v(xb.cko_b) added to the lane's saved waveforms: ZQ 20 19 20 19, references 21 20
38 38, delay 17, FFE 1; 0 errors in 264 bits; eye 37.32 mV x 29.39 ps, upper). Its margins were
computed afterwards from that run's waveforms with icdqlink.margins and each slicer's own
instant (below); the model's side by replaying the model stage on that run's block waveforms
(no new simulation). Times are modulo the UI after the bench clock's crossings; the model's
from its strobe run, its launch (mux clock-to-q plus driver delay) and its responses.

| at ss, delay 17 (before) | slicer 0 | slicer 1 | slicer 2 | slicer 3 |
|---|---|---|---|---|
| lane: samples before its sub-eye's middle (ps) | 3.93 | 2.71 | 5.15 | 1.56 |
| lane: threshold above the sub-eye's middle (mV) | 3.95 | -3.07 | -1.10 | -2.47 |
| lane: sub-eye's middle (ps after the bench clock, mod UI) | 30.50 | 31.32 | 32.40 | 30.86 |
| model: its pattern sub-eye's middle, same symbols (ps) | 26.98 | 27.22 | 28.95 | 27.97 |
| lane: slicer clock's fall (cke_b / cko_b, ps) | 22.89 | 24.93 | 22.89 | 24.93 |
| model: the same clock's fall (ps) | 20.80 | 25.90 | 20.80 | 25.90 |
| lane: threshold at its instants, kickback in (mV) | 77.16 | 73.43 | 140.13 | 140.12 |
| model: trained threshold, dac - offset (mV) | 76.98 | 73.70 | 139.85 | 140.29 |

Three causes, each corrected in the model:
1. The strobe's phases were read while the path still moved after its restart: the model's duty
   was 5.10 ps, the lane's (cko_b fall less cke_b fall less half a period) 2.04 ps; the model
   had the even clock 2.09 ps early and the odd 0.97 ps late. model/strobe.py now reads the
   duty and phases once the path has settled (merged into this branch; docs/model.md): at ss
   duty 2.92 ps.
2. The sampling instant came from slicer 0's aperture copies alone: each slicer's own copies
   give 3.85, 3.85, 4.53, 4.54 ps after its clock's fall at ss, the high slicers 0.7 ps later
   (docs/failures/model-slicer-instant-one-slicer.md).
3. The transmit mux's clock-to-q was measured on a clock buffer that carried that mux alone:
   29.2 ps at ss, 33.1 ps with the slice's clock load, 34.4 ps in the transmit half itself
   (dq_tx into 50 ohm on the lane's clocks and words, a run of 2.0 CPU-minutes); the model's
   data left some 4 ps early (docs/failures/model-ckq-clock-load.md). The model's waveform at
   the receiving pad, matched against the lane's over the same symbols, was 2.1 ps early
   (1.6 ps at the sending pad).

Not a cause at ss: the reference DACs' kickback. Each lane threshold at its slicer's instants
lies within 0.3 mV of the model's trained threshold (the table's last two rows; after the fixes
within 0.2 mV). The references' distance from their sub-eyes' middles is what the model itself
predicts on the same symbols to within 1.3 mV (3.14, -1.76, -1.28, -2.52 mV before the fixes):
it comes from the code step (3.67 mV at ss), the training's rule (the middle of the references
that pass on the peak-distortion eye at the trained delay, a tie taken upwards: slicer 0 passed
at codes 19 to 22 and got 21), and the peak-distortion eye's middle against the PRBS7 sub-eye's.

After the fixes (`signoff sim signoff/icdqlink.toml lane --corner ss --at cwire=1.5e-16 -j 1`
at fb8e81c, the model stage with two ngspice runs at once, MODEL_PARALLEL=2): ZQ 20 19 20 19, references 20 21 38 39, delay 18, FFE 1; 0 errors in 264 bits;
eye 37.33 mV x 29.39 ps (upper; lower 38.27 mV); model_error_pct 9.70 % (lower 5.36 %: model
40.32 against 38.27 mV; upper 9.70 %: 40.95 against 37.33 mV). The model's clock falls are now
1.14 ps (even) and 0.30 ps (odd) before the lane's, its pattern sub-eyes' middles within 0.12 to
1.11 ps of the lane's (30.74, 31.40, 32.72, 32.02 against 30.58, 31.28, 32.39, 30.91 ps), its
thresholds within 0.2 mV.

| at ss, delay 18 (after) | slicer 0 | slicer 1 | slicer 2 | slicer 3 |
|---|---|---|---|---|
| lane: samples before its sub-eye's middle (ps) | 1.48 | 0.10 | 2.62 | -0.96 |
| model: the same on its waveform (ps) | 2.62 | 0.37 | 3.92 | 0.29 |
| lane: threshold above the sub-eye's middle (mV) | 1.20 | 1.93 | -2.97 | 1.43 |
| model: the same (mV) | -0.22 | 1.28 | -1.50 | 0.55 |
| lane: margin to the nearer edge, time (ps) / voltage (mV) | 15.05 / 19.73 | 16.15 / 18.73 | 14.29 / 19.72 | 13.32 / 17.23 |

What is left is the training's own: it centres the peak-distortion eye, whose middle lies up to
4 ps after the PRBS7 sub-eye's for the even high slicer in the model as in the lane; one delay
code for all four slicers, whose even and odd clocks are 2.1 ps apart; and a delay step of 1.7
to 2.9 ps at ss.

### The lane at ss about the trained delay (schematic, transistor level)

The sign-off's lane above (delay 18) and design runs of the same lane on its codes.txt with
the delay moved (`benches/lane.py --codes CODES --delay-step K`, K = -2, -1, +1, +2, with that
run's header and cells and its start-up file, as docs/lane-timestep.md runs them; references
20 21 38 39, ZQ 20 19 20 19, FFE 1, 1.25 ps step). Each checked 264 payload bits (432
simulated) with no error. Margins are the least over the four slicers (icdqlink.margins), the
worst slicer in brackets; early is each slicer's time before its sub-eye's middle.

| delay code | margin, time (ps) | margin, voltage (mV) | early, slicers 0 1 2 3 (ps) | eye (mV x ps) |
|---|---|---|---|---|
| 16 (-2) | 9.25 (2) | 15.73 (3) | 6.51, 5.12, 7.67, 4.08 | 37.34 x 29.60 |
| 17 (-1) | 11.76 (2) | 17.01 (3) | 4.00, 2.66, 5.15, 1.61 | 37.32 x 29.39 |
| **18 (trained)** | **13.32 (3)** | **17.23 (3)** | 1.48, 0.10, 2.62, -0.96 | 37.33 x 29.39 |
| 19 (+1) | 10.83 (3) | 16.33 (3) | -1.06, -2.40, 0.07, -3.45 | 37.34 x 29.52 |
| 20 (+2) | 7.92 (3) | 13.87 (3) | -4.16, -5.37, -3.02, -6.39 | 37.35 x 29.74 |

The trained code, 18, is the centred one: both margins are largest there, and one code either
side the least slicer loses 1.6 and 2.5 ps. Before the fixes the training set 17 on references
21 20 38 38: there the least margin was 11.76 ps and 15.79 mV, and the same lane at 19 on those
references (a design run, `--delay-step 2`) gave 12.37 ps and 14.73 mV. The eye itself, measured
at each eye's own best time, moves by less than 0.04 mV with the delay (the delay code moves
the slicers' clocks, not the pad's waveform). The runs took 790 to 950 s of wall time
and 1,510 to 1,770 ngspice CPU seconds each, two segments side by side.

### The lane at ss on the logic's trims, its neighbours at their worst alignment

`MODEL_PARALLEL=1 signoff sim signoff/icdqlink.toml lane --corner ss --at cwire=1.5e-16` on
branch p-train at 225e33d (2026-12-21; schematic, one ngspice process at a time): the model stage's codes ZQ 20 19 20 19,
trims 12 12 4 4 (the logic's, on the model's view with its trim table: "The slicers' trims" in
docs/model.md), references 13 13 40 40, delay 17, FFE 1; both neighbours 23.16 ps later than the
bench's own launch (their worst alignment for the victim). 0 errors in 264 bits (348 simulated,
815 ngspice CPU-s, 2.34 a bit; 18:29 of wall time with the model stage); eye 41.15 mV x
33.97 ps (lower; upper 41.28 mV x 33.49 ps); energy 0.131 pJ a bit; model_error_pct 10.82 %
(upper: model 45.75 against 41.28 mV; lower 4.29 %: 42.91 against 41.15). The slicers' margins
(icdqlink.margins): 9.48 ps and 13.62 mV (slicer 3 for both); the slicers sample 2.61, 3.74,
2.58 and 5.90 ps after their sub-eyes' middles and their thresholds sit 1.66, 1.58, 2.00 and
4.81 mV above them (the model, on its own waveform: 2.72 and 2.44 ps before for slicers 0 and 2,
0.45 and 0.37 ps after for 1 and 3; thresholds within 2.6 mV). Against the CI run at aaca3fd
(trims 8 8 8 8 set by the bench, references 16 16 34 34, delay 17, the neighbours at the bench's
own launch: 43.9 mV x 31.8 ps, margins 10.0 ps and 17.4 mV, model_error_pct 8.3 %) the worst eye
is 2.8 mV smaller and still meets the specification's 40 mV at ss.

The same lane on the same codes with both neighbours at the bench's own launch (a design run,
`python3 benches/lane.py --codes FILE` with that run's codes.txt less its neighbour_shift records,
its header and cells and its start-up file, the sign-off's variables set in the command's
environment; 2026-12-21, 944 ngspice CPU-s on a loaded machine): 0 errors in 264 bits, eye
43.90 mV x 31.77 ps (lower; upper 44.70 mV x 32.85 ps), margins 8.93 ps and 15.61 mV (slicer 3).
So the neighbours' worst alignment costs the lane's eyes 2.75 mV (lower) and 3.42 mV (upper),
and the trims 12 12 4 4 against the bench's 8 8 8 8 leave the eye where it was (43.90 against
the CI run's 43.9 mV).

### The lane at ss with the wire load doubled

`signoff sim signoff/icdqlink.toml lane --corner ss --at cwire=3e-16 -j 1` at ff97fa0 (the
aperture steps to 21 ps; before it the model stage stopped there,
docs/failures/model-slicer-instant-one-slicer.md):
ZQ 20 19 20 19, references 23 23 37 38, delay 60, FFE 3; the slicers' instants 4.74, 4.74, 6.01
and 6.01 ps. 0 errors in 264 bits; eye 34.26 mV x 28.01 ps (lower; upper 39.87 mV);
model_error_pct 2.66 % (lower: model 35.17 against 34.26 mV; upper 2.56 %: 38.85 against 39.87).
The lane's margins: 6.46 ps and 4.45 mV (slicer 1 for both); the low slicers sample 4.56 and
6.90 ps after their sub-eyes' middles, the high ones 0.71 ps before and 2.20 ps after, and the low references sit 8.52
and 7.78 mV above their sub-eyes' middles, the high ones -1.94 and 1.02 mV. The model, on its
own waveform at the same codes, has the four slicers 5.43, 2.29, 4.43 and 2.24 ps before the
middles and its thresholds within 2.2 mV of them. So with the doubled load the model's
sampling times for the low slicers are some 9 to 10 ps off the lane's, and the low references
about 8 mV: not yet explained (the delay code 60 lies near the top of the line, where the
model's delay is the sum of its stages' measured steps, and the kickback of the low slicers'
DACs was not compared at this load). Not run: the lane at this load about the trained delay.

With the receive equaliser merged (main at cc540af, the CI run on a clean clone, the same
command inside `signoff run`): references 17 17 34 34, delay 19, FFE 1; 0 errors in 264 bits,
eye 36.54 mV x 32.96 ps; the lane's margins 13.13 ps and 16.58 mV; the slicers sample 3.64,
0.91, 0.67 and -1.07 ps before their sub-eyes' middles and their thresholds sit 0.80, 3.00,
1.44 and -1.02 mV above them (at the specification's load in the same run: 2.05, 0.52, 1.14 and
-1.89 ps; 2.49, 1.38, -0.88 and -0.05 mV). The training is centred there too on that version; the
9 to 10 ps difference above was not seen again, and its cause on ff97fa0 (delay 60, FFE 3) was
not found.
