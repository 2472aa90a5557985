# Training: how the model, the logic and the lane hand codes to each other

Every code that the lane, its model and the driver bench use comes from the logic (rtl/),
simulated in Icarus against behavioural analog blocks whose figures come from the model
(model/), which takes them from block simulations at the same corner in the same run. No
result is shared between benches and nothing is cached: each run derives its own.

## The sequence in one run (benches/lane.py; the model bench stops after step 5)

1. Block simulations for the ZQ replica (model): each replica leg's large-signal resistance
   at its operating point in each of the four steps, at every code 0..31, and the
   comparator's offset.
2. The logic, ZQ only (Icarus, tb in mode `zq`): the four searches on that analog view give
   the codes A B C D, or the failure flag.
3. Block simulations at those codes (model): the channel's S-parameters and pulse responses,
   the driver's levels, impedance, edges and FFE tap at each FFE code, the slicers' offset,
   aperture and noise, the reference DAC at every code, the strobe path's delay at every
   delay code and its duty, and the settling after idle exit.
4. The model: peak-distortion analysis at every FFE code; the FFE code that opens the worst
   eye most; at that code, the extreme levels that each slicer sees at its sampling instant
   at every delay code.
5. The logic, whole (tb in mode `train`): strobe-delay training and the per-slicer reference
   search on that view, then idle entry and exit with the word clocks counted. The model then
   gives its eye, margins and budget at the trained codes, and idle_exit_word_clocks.
6. (lane only) The corner's whole transistor deck on those codes, and model_error_pct.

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
Then the checker's sweeps (delay, references, both again) and the check, as before.

Word clocks of the training on the model's views, from the lane's top in mode train
(`icdqlink.logicsim.run(view, folder, "train")`, which the model stage and the logic's tests
call: vvp on tb/train_tb.sv, its log's `training:` line; RTL in Icarus on the model's
peak-distortion views, not transistors):

| view (tests/cases/) | scan | word clocks | before the fine pass |
|---|---|---|---|
| model_view_train_tt.txt | coarse, found at delay 26 | 5,842 | 5,842 |
| model_view_train_ss.txt | coarse, found at 38 | 6,417 | 6,417 |
| model_view_train_ff.txt | coarse, found at 17 | 7,846 | 7,846 |
| model_view_train_ss_cwire2.txt (ss, wire load doubled) | coarse: none; fine: found at 37 (11th code) | 24,429 (delay 16, references 24 23 37 38) | failed |
| model_view_train_ss_cwire2_noeye.txt (the same, every eye voltage 0 V) | none of 23 + 64 | 4,030, failed | failed |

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
| `zq_offset` | volts | the comparator's input offset: it decides high when v(zq) + offset > vref |
| `zq_r` | step leg code ohms | one replica leg of group `leg` (a b c d), at `code` (0..31), at its operating point in `step`: R = V across / I. Steps and legs: C: c; A: a c; D: c d; B: a b c (32 lines each) |
| `dac` | code volts | the reference DAC's settled output at code 0..63, loaded by its slicer |
| `slicer_offset` | slicer volts | slicer 0..3 (0 low threshold even phase, 1 low odd, 2 high even, 3 high odd): it decides 1 when vin + offset > vref |
| `eye` | code slicer v0min v0max v1min v1max v2min v2max | at strobe-delay code 0..63, the least and greatest slicer-input voltage of each level (0, 1, 2) at that slicer's sampling instant, over every pattern (peak distortion) |
| `ffe` | code | the FFE code the model chose (the logic does not search it) |
| `settle_word_clocks` | count | the settling of the strobe path, reference DACs and driver after idle exit, in word clocks, rounded up |

The `zq`-mode view needs `corner vddq zq_ref_ohm zq_vref zq_offset zq_r`; the `train`-mode view
needs every record.

Records that the model does not write, which the bench in tb/ also reads (optional):

| record | fields | meaning |
|---|---|---|
| slicer_trim | slicer code volts | all 16 codes of a slicer or none: the rise of slicer 0..3's trip point at its own trim code 0..15 over the middle code 8 (it decides 1 when vin + offset - trim > vref); none: 0 at every code (the model's views: its nominal slicer has no offset to trim) |
| dq_offset, dq_trim, dq_dac | dq slicer volts; dq slicer code volts; dq slicer code volts | the slicer bench's views (one seed a DQ): DQ 0..7's slicer's own offset, trim table (16 codes) and DAC levels (64 codes), all three complete or none; they replace slicer_offset, slicer_trim and dac for that slicer |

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
is still too weak (icdqlink/zq.py does the same on the transistor replica). The ideal code of a
step is the code nearest balance: each vref sits half an LSB past its balance point (the zq_cal
level), so it is the largest code at which the leg is still too weak against vref with a
comparator of no offset, the earlier legs at their ideal codes; the logic bench computes it from
the view's tables, apart from the logic.
An open reference (R_ref infinite) or a search ending at code 0 or 31 raises the failure flag.

## The logic's codes (written by the bench in tb/, read by icdqlink/logicsim.py)

One record a line: `zq_a N`, `zq_b N`, `zq_c N`, `zq_d N`, `zq_fail 0|1`, and in mode `train`
also `ref S N` and `trim S N` for slicers 0..3, `delay N`, `idle_exit_words N` (word clocks from the idle-exit
command to the first error-free word, counted in the simulation). In mode `slicer` (the slicer
bench's search: the host writes the references, then the training runs, with no ZQ) the file
holds `ref K S N` and `trim K S N` for every DQ K 0..7 and slicer S, `delay N` and `fail 0|1`
(the training's failure flag; the codes it leaves stand either way).
