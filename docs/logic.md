# The logic: one byte of eight DQ slices (rtl/), its bench (tb/) and the lane's top

Synthesisable SystemVerilog for one byte of icdqlink on a 1 GHz word clock with the 2 GHz
serializer clock: eight DQ word paths (PRBS7 generator, 3b2s coder, 16:8; 8:16, word alignment,
decoder, PRBS7 checker), the ZQ sequencer, the strobe-delay training and per-slicer reference
search, the idle state and the registers. Plain flip-flops with a synchronous reset, no latch
(the synthesis check refuses one), no initial block or delay in rtl/. The figures below come
from RTL simulation (Icarus for the runs recorded before 2026-12-20's change of simulator, below,
Verilator since; the reset test always in Icarus) around behavioural analog blocks, on three typed-in analog
views (figures typed into tb/make_views.py, which writes them) and on the model's three train views (its peak-distortion eyes, written by the model's
runs; not from transistors), and in the tests on the model's view at ss with doubled wire load
and on a view with no window.

## Files

| file | what |
|---|---|
| rtl/dqlink_pkg.sv | PRBS7 (x^7 + x^6 + 1, the project's seed convention), the 3b2s code and its decoder, exactly as the project's PAM-3 coder |
| rtl/dq_tx.sv | per DQ: PRBS7, 24 bits a word to 16 symbols, rails h and l; 16:8 at 2 GHz, d0 first in time; error injection |
| rtl/dq_rx.sv | per DQ: the deserializer's q15..q0 at 2 GHz, 8:16, word alignment, decoder, checker, error counter, per-slicer fail flags |
| rtl/zq_seq.sv | the four 5-bit searches C, A, D, B on the replica, time-out, failure flag |
| rtl/dq_train.sv | lock, strobe-delay sweep, reference sweep, check |
| rtl/dq_byte.sv | the byte: registers, idle entry and exit, the blocks |
| rtl/sources.f | the compile order (read by the synthesis check, logicsim and the bench) |
| rtl/synth.ys | the synthesis check (make synth) |
| tb/lane_env.sv | the logic with behavioural replica, channel and slicers read from an analog view; register and sequence tasks |
| tb/logic_tb.sv | the self-checking bench: reset test, registers, ZQ, training, PRBS, idle, on the views it is given (the bench's seven, over three processes) |
| tb/train_tb.sv | the lane's top: modes `zq` and `train` on one view, writes the codes file |
| tb/make_views.py | writes the three typed-in views (from the figures typed into it) tests/cases/analog_view_{tt,ss,ff}.txt, and the no-window view tests/cases/model_view_train_ss_cwire2_noeye.txt from the ss doubled-load view |
| tests/cases/model_view_train_{ss,tt,ff}.txt | the model's train views, written by the model's runs (their heads say which) |
| tests/cases/model_view_train_ss_cwire2.txt | the model's train view at ss with doubled wire load (windows one delay code wide; the tests train on it) |
| icdqlink/logicsim.py | run(view_path, folder, mode) -> codes, for the model and the lane; the Verilator build (`make logicsim`) and the Icarus compile for the reset test |
| benches/logic.py | the logic bench (command bench `logic` of the sign-off): three processes of the Verilator image at once on the views, and the reset test from power-up with the register test in Icarus; their figures combined as the bench forms them over the views |

## Simulators: Verilator on the views, Icarus for the reset test

The logic's runs on views (the model stage's ZQ and training, the slicer bench's calibration,
the logic bench, the tests) are two-state simulations in Verilator 5 (`verilator --binary
--timing`, icdqlink/logicsim.py), built once into build/logicsim from the sources (a digest of
their contents, the flags and Verilator's version names each build, so a changed source is
always built afresh; `make logicsim` builds both tops, about a CPU minute). The reset test stays
in Icarus: reset_unknown_outputs counts outputs that are X or Z, which only a four-state
simulator shows (the logic bench's reset run, +reset_only, and tests/test_logic_reset.py).

Why: in Icarus a training on one of the model's views took 45 to 80 CPU-s (up to 217 s on the
doubled-load view) and the logic bench about 13 CPU-minutes; with the model stage's trainings at
every corner, the slicer bench's searches, the logic bench, its fault's rerun and the tests, the
logic's Icarus runs were about 50 of the CI's CPU-minutes. In Verilator a training takes 0.1 to
0.7 s and the logic bench 10 CPU-s (2026-12-20, this machine).

Two things in the bench had to change for a second simulator, neither in rtl/:
- The analog view's reader (tb/lane_env.sv) detected a missing field from the count that
  $sscanf returns when the line runs out, which Icarus and Verilator give differently (Icarus
  the fields converted, Verilator -1). Each record is now scanned with a sentinel token appended
  (`{line, " ~"}`) and one more %s than it has fields, so that a well-formed record always
  converts every field and leaves the sentinel in the last; the same views are refused in both
  (tests/test_logicsim.py's refused views ran on both).
- A race within a time step: the bench drove the logic's inputs (reset, register writes) with
  nonblocking assignments at a clock edge from a task, and the channel model read the logic's
  outputs at the same edge. Icarus ran the channel before the logic's updates of that edge;
  Verilator let the logic see the task's reset release at the edge itself, so that every DQ's
  data ran one 2 GHz word earlier, the density scans drew other pseudo-random bits, and on the
  model's ff view the trims came out 15 and 12 for slicers 0 and 1 against Icarus's 8 and 8.
  The tasks now drive the inputs 1 ps after the edge (`<= #1`), and the channel takes the
  logic's outputs as they were half a 2 GHz cycle before the edge (held at the falling edge);
  both keep what Icarus did before (the same values at the same edges), and remove the race.

Comparison (the lane's top, tb/train_tb.sv; Icarus on the bench as it was before these changes,
Icarus on the changed bench, Verilator on the changed bench; 2026-12-20):

| view | mode | codes | training trace |
|---|---|---|---|
| tests/cases/model_view_train_tt.txt | train (ZQ, training, idle exit) | the same in all three | the same, line for line, in all three |
| tests/cases/model_view_train_ss.txt | train (ZQ, training, idle exit) | the same in all three | the same, line for line, in all three |
| tests/cases/model_view_train_ff.txt | train (ZQ, training, idle exit) | the same in all three | the same, line for line, in all three |
| tests/cases/model_view_train_ss_cwire2.txt | train (ZQ, training, idle exit) | the same in all three | the same, line for line, in all three |
| tests/cases/analog_view_tt.txt | train (ZQ, training, idle exit) | the same in all three | the same, line for line, in all three |
| tests/cases/analog_view_ss.txt | train (ZQ, training, idle exit) | the same in all three | the same, line for line, in all three |
| tests/cases/analog_view_ff.txt | train (ZQ, training, idle exit) | the same in all three | the same, line for line, in all three |
| tests/cases/analog_view_trim.txt | train (ZQ, training, idle exit) | the same in all three | the same, line for line, in all three |
| tests/cases/model_view_zq_tt.txt | zq | the same in all three | (none written in mode zq) |
| tests/cases/analog_view_trim.txt | slicer (+ref_low=20 +ref_high=40) | the same in all three | the same, line for line, in all three |

The Verilator image of these rows was built before the loops' unrolling was bounded (the
flags of icdqlink/logicsim.py now); the image with the present flags gave the same codes and
traces on the eight train-mode views.

The logic bench (`python3 benches/logic.py`, 2026-12-20) printed, line for line, the figures of
the sign-off's Icarus run in the CI run at c20950a (every row and every figure for the record).
tests/test_logicsim.py runs the slicer calibration on the trim case in both simulators and
compares codes and trace.

## Architecture

Clocks and reset. clk (1 GHz) and clk2 (2 GHz) have their rising edges together; every
clk-to-clk2 path has 500 ps. rst is synchronous, active high, and changes at rising edges of clk;
the clk2 flip-flops take it directly.

Transmit (dq_tx, per DQ). Each word clock the generator gives 24 PRBS7 bits (bit 0 first in
time), coded three bits to two symbols (b2 first, the 8-pair Gray ring without the pair (1, 1))
into 16 symbols, their rails h = (s >= 1) and l = (s == 2). At 2 GHz the serializer's inputs
dh[7:0], dl[7:0] take symbols 0..7 then 8..15 of the word, bit 0 leaving first (the transmit
rail's word contract). Both halves are taken in one clk2 cycle, so the 2 GHz phase after reset
sets the latency only. Each DQ has its own seed (DQ 0: 0x7F, the lane's).

Receive (dq_rx, per DQ). The 2 GHz word q15..q0 is registered twice; symbol k of a word is low
bit q[7 3 6 2 5 1 4 0][k] and high bit q[15 11 14 10 13 9 12 8][k] (the receive half's order).
Two 2 GHz words make the 16 symbols of a word clock; with the previous 16 they form a window of
32, from which the word is taken at an offset of 0..15 symbols. Decoding: (high, low) = (0, 0)
level 0, (0, 1) level 1, (1, 1) level 2; (1, 0) is a bubble (no valid level) and the pair
(1, 1) is unused: both count as errors, beside the bit errors.
Each word clock the receive path also counts each slicer's 1 decisions among the 16
symbols (8 a slicer, unaligned), for the training's scan by ones-density.

Word alignment and checker. Hunt: skip one word after each change of offset, seed the checker
from the last seven bits of a word (never seven zeros), then two whole words with no bit error
and no invalid symbol lock it; any miss moves the offset by one symbol. PRBS7 has no word
marker, so any offset of the right pair parity is a valid alignment, and the hunt takes the
first it meets: at most two offsets when the eye is open, whatever phase the dividers started
in. Locked, the checker's state runs free, 24 bits a word; bit errors plus invalid symbols add
to a 16-bit saturating counter, and each slicer's bits are compared with the levels expected
(one fail flag per slicer and word, even and odd phase apart), which the training uses even
while its codes are wrong.

ZQ sequencer (zq_seq). Steps C, A, D, B, with the enables, reference select and polarity of the
four-point calibration (C: cal_en, vref_sel 00, zq high = too weak; A: cal_en pd_c2 pu_a pu_a2,
01, zq high = too strong; D: cal_en pd_d, 10, too weak; B: cal_en pu_a pu_b, 11, too strong),
each in three phases. First the comparator's offset trim: zq_short high (the pre-amplifier's
inputs both on vref, zq cut off: zero input), the trim at 0, one decision, whose sign picks the
side (high: a positive offset, zq_trim_p; low: zq_trim_n); then a 6-bit successive approximation
of the magnitude on that side, keeping a bit while the decision keeps the first one's sign, so
that it ends at the largest magnitude whose residual still has the offset's sign, under one
trim step (the trim's shift rises with its signed code and is monotonic: cells/zq_pre.sch).
Then zq_short low, the trim held, one 5-bit successive approximation of the code, MSB first,
ending at the largest code at which the leg is still too weak. The trim goes back to 0 at the
end of each step and outside a search; at most one of zq_trim_p and zq_trim_n is non-zero. A
decision: 16 word clocks for the code, trim or short to settle, then two comparator clocks (2
high, 2 low each), the output read through two flip-flops at the end of each low phase; the two
reads must agree, else the pair is repeated. A step makes 12 decisions (1 + 6 + 5), 288 word
clocks; each step has a time-out of 511 word clocks (fail and time-out set). A code search that
ends at code 0 or 31, or a trim magnitude at 63 (the offset beyond the trim's reach), sets fail
at the end of the sequence, which still runs every step (an open reference pulls zq to ground
and step C ends at 0). The trial code is written into the leg's code register, which drives the
replica and the driver. (Until attempt 3 of the driver's mismatch run each step searched twice,
the comparator straight and then with its inputs crossed and its output inverted, and kept the
two codes' mean rounded down: docs/attempts/driver-mismatch-2.md.)

Training (dq_train). A checker measurement sets a code, waits 6 word clocks, watches 9 words;
a density measurement sets a code, waits 6 word clocks, counts 16 words.
0. The slicers' own trims, before any reference (strongarm's capacitive trim, 4 bits a slicer:
   TRIM_W of rtl/dqlink_pkg.sv, which tests/test_logic_trim_width.py holds equal to the slicer's
   trim inputs; register TRIM): every slicer's trim steps 0..15 together at the present delay and
   references, each slicer judged alone by the ones-density count of step 2. The trim raises a
   slicer's trip point as its code rises, so its count falls: above its band below the eye,
   within it in the eye, under it above. Each slicer's trim goes to (lo + hi + 1)/2, lo the first
   code whose count is not above the band, hi the last whose count is not under it: the middle
   of its eye's run of codes; where the eye is closed at this delay, the code where the count
   crosses the band; 15 where every code leaves the trip point below the eye, 0 where every code
   leaves it above (the references then take the rest). 16 density measurements of 23 word
   clocks. Steps 1 to 4 then run at these trims. This search only brings each eye within its
   reference's reach: the delay in force (d0, the reset code 32 or the last trained one) need
   not lie in the eyes, and where they are closed at d0 its trims are those of a closed eye's
   count crossing the band, on which the references then train (the logic bench's view 7, the
   trim case with its eyes 20 codes earlier, was trained before step 4b to references up to
   4.7 codes from their eyes' centres, with nothing flagged).
1. Lock at the present codes: all eight checkers hunt; if all lock within 20 words, go to
   step 3 (a host that preset good codes, or a training repeated, skips the scan).
2. Scan by ones-density (no lock needed). Each receive path counts each slicer's 1 decisions
   (unaligned, no checker). With the 3b2s code on PRBS7 the levels 0, 1, 2 come with shares
   6/16, 4/16, 6/16 at either symbol of a pair (47, 32 and 48 of the 127 pairs of a period), so
   over 16 words (128 symbols a slicer: a period and one more) a low slicer whose reference sits
   inside its eye counts exactly 80 or 81 ones (the symbols >= 1) and a high one 48 or 49 (the
   symbols = 2), whatever the start; outside its eye the count moves by the part of a level that
   falls on the wrong side. At each delay code of the scan all 32 slicers' codes step up
   together, each slicer judged alone: it passes a code when its count lies within 1 of its band
   (79 to 82, 47 to 50). The count falls as the code rises, so a delay code's scan ends when
   every slicer's count has gone under its band. At the first delay code at which every slicer
   has a passing code, each slicer goes to the middle of its first passing run and the checkers
   hunt as in step 1: a lock goes on to step 3, no lock to the next delay code of the scan.
   - Coarse pass: delay codes d0, d0 - 3, d0 + 3, ..., d0 -+ 33 (modulo 64, 23 codes: every run
     of three delay codes holds one), references 0, 2, ..., 62 (every run of two holds one). It
     finds any window at least three delay codes and two reference codes wide, and on such
     eyes it is all the scan does.
   - Fine pass, only when the coarse pass found no window: every delay code, nearest d0 first
     (d0, d0 - 1, d0 + 1, ..., d0 + 31, d0 - 32: 64 codes), at every reference 0, 1, ..., 63,
     so that every pair of delay and reference codes is tried; the coarse pass's delay codes
     come again, at the odd references as well. After the 64th, fail.
   Why every reference in the fine pass: an eye one delay code wide is narrow in voltage too.
   On the model's view at ss with doubled wire load (below) every slicer has a reference
   inside its eye only at delay codes 16, 37 and 58; at 37 and 58 slicer 1 passes at reference
   22 only and slicer 3 at 37 only, which the even references of the coarse pass miss. Why
   nearest d0 first, as the coarse pass: d0 is the delay in force (the reset code, the middle
   of the range, or the last trained one), and the window is most likely near it. Why not
   skip the coarse codes: the index arithmetic stays that of the coarse pass with a step of
   one, and those codes are untried at the odd references.
3. Delay: codes 0..63 at the present references; a code passes when no slicer of the byte fails
   (even and odd phase); the delay goes to the centre of the longest passing run,
   start + length/2.
4. References: all 32 slicers' codes step 0..63 together, each slicer judged alone by the
   checker; each goes to the middle of its first passing run, (first + last + 1)/2; a slicer
   with none keeps its code and sets fail.
4b. The trims again, at the delay of step 3: every reference back at its home code (its reset
   code, 14 for the low slicers and 40 for the high ones: the DAC codes nearest VDDQ/8 and
   3 VDDQ/8 at the pad through the receive equaliser's DC gain, REF_HOME_LOW and REF_HOME_HIGH
   of the package), then the search of step 0, now on open eyes, then step 4 again at these
   trims (16 density measurements and a reference sweep, about 1,400 word clocks). Each trim so
   found centres its slicer's eye, at the trained delay, on its home code, whatever the delay at
   which the training started: on the logic bench's view 7 the training finds the trims and
   references of view 6 (tests/test_logic_bench.py). Where an eye's centre lies far from its home
   code the trim goes to the end of its reach and the reference takes the rest: on the model's
   views the upper eye's centre lies some 7 to 9 codes below 40 (docs/training.md).
5. Steps 3 and 4 again: the delay at the trained trims and references, then the references at
   the trained delay, which set the final codes.
6. Check: 6 + 16 words at the trained codes, no slicer failing.

Slicer calibration (dq_train, CMD b6; status bits 4 to 6 as for a training). The trims and
references alone, at the present delay, as a memory controller runs its reference training apart
from its strobe training: step 0 as above, then one scan by ones-density at the delay in force
(which it does not write), references 0, 1, ..., 63 as in the fine pass of step 2, ending once
every slicer's count has gone under its band; each slicer's reference goes to the middle of its
first run of codes in band, (first + last + 1)/2, and a slicer with no code in band keeps its
reference and sets fail. No lock, no checker, no delay sweep: it ends within 16 + 64 density
measurements (at most 1,860 word clocks, 23 a measurement) whether it finds the eyes or not, where a training on
eyes that its references cannot reach runs its whole scan (fine pass included: about 56,000
word clocks) before its failure flag. The slicer bench's search uses it (tb/train_tb.sv, mode
slicer): on the bench's views it took 1,463 to 1,578 word clocks at tt, ss and ff, and 1,532
to 1,670 on the slicer trim fault's patched copy at ss, where it ended with its failure flag on
three views of four (`signoff sim signoff/icdqlink.toml slicer --corner C`, 2026-12-20), against
4,503 at tt for the training it replaced there and some 56,000 on the fault's copy. tests/test_slicer_calibration.py runs it in Icarus on two views
(icdqlink.rx.slicer_view): 32 slicers of both signs of offset and unequal trim steps, whose trims
and references must equal an exact search worked out in the test, and a trim that jumps by
100 mV below its middle code (the kind of table the slicer trim fault makes), on which it must
end within its bound with its failure flag, the low slicers keeping the host's references. A
calibration command written together with a training start (b1 and b6) starts the training
alone.

Idle (dq_byte). Entry (only when nothing runs) stops the transmitters (low level) and the
checkers; nothing writes a code while idle, so every trained code is held. Exit restarts the
transmitters on the held codes, restarts every hunt, and counts word clocks until all eight DQs
are locked and a word without error has arrived on each (register EXITW).

Size: `make synth` (Yosys 0.69, read_slang, `synth -top dq_byte`) gives 21,088 generic cells at
6a8424e (2026-12-21) against 20,982 at a44f524, before step 4b: the second trim search and its
reference sweep (a round counter, the home codes, the trim end state) about 40 cells, the runs
of passing codes written once for the scan and the reference sweeps (one block per slicer) about
70 more (written as one block over all 32 slicers in the main process the same logic took
1,040 more, Yosys finding no per-slicer enable through it). Before the slicer calibration
command (which was not synthesised then): 18,970 generic cells,
3,248 of them flip-flops (19,033 and 3,246 before the fine pass of the scan, which adds the
pass flag and a sixth bit of the delay index; the per-slicer count comparisons, now written as
continuous assignments, came out 63 cells smaller in this run; 15,841 and about 2,800 before
the scan by ones-density: its 32 8-bit counters, the ones counts of the receive paths and the
comparisons with the bands). By
block, from an older run with --keep-hierarchy (before the density scan, the lock's reference
scaling since removed and the second sweeps): about 1,050 a receive path, 300 a transmit path,
2,450 the training, 255 the ZQ sequencer, 1,600 the registers and idle logic. The ASAP7
OpenROAD flow has not been run on it here.

## Registers (6-bit address, 16-bit data; read data one word clock after the address)

| addr | name | access | bits |
|---|---|---|---|
| 0x00 | CMD | W | b0 ZQ start, b1 training start, b2 idle entry, b3 idle exit, b4 clear error counters, b5 re-align, b6 slicer calibration start (pulses) |
| 0x01 | CFG | RW | b0 transmit PRBS7, b1 count errors (reset 11) |
| 0x02 | STATUS | R | b0 ZQ busy, b1 ZQ done, b2 ZQ fail, b3 ZQ time-out, b4 training busy, b5 training done, b6 training fail (b4 to b6 also for a slicer calibration), b7 idle, b8 idle exit counting, b9 idle exit done |
| 0x03 | ZQ_CA | RW | [4:0] zq_c, [12:8] zq_a (reset 16, 16) |
| 0x04 | ZQ_DB | RW | [4:0] zq_d, [12:8] zq_b (reset 16, 16) |
| 0x05 | DELAY | RW | [5:0] strobe delay (reset 32) |
| 0x06 | INJECT | W | [7:0] DQs, [12:8] payload bit to flip once |
| 0x07 | EXITW | R | word clocks from the last idle exit to the first error-free word on every DQ |
| 0x08 | LOCK | R | [7:0] word alignment locked, per DQ |
| 0x10 + 2k | REFA k | RW | DQ k: [5:0] slicer 0 (low, even), [13:8] slicer 1 (low, odd) (reset 14, 14) |
| 0x11 + 2k | REFB k | RW | DQ k: [5:0] slicer 2 (high, even), [13:8] slicer 3 (high, odd) (reset 40, 40) |
| 0x20 + k | ERR k | R | DQ k's error counter |
| 0x28 + k | TRIM k | RW | DQ k: [3:0] slicer 0, [7:4] slicer 1, [11:8] slicer 2, [15:12] slicer 3, each slicer's own trim (reset 8, the middle code) |

Every trained code is readable and can be overridden by a write while neither the ZQ sequencer
nor the training runs (a write while one runs is ignored); training starts from the codes in
force, so a host may preset its start.

## The sequence and its time, in word clocks (the logic bench's runs on its eight views at 6a8424e, "The logic bench" below)

| part | word clocks |
|---|---|
| ZQ, four steps of twelve decisions of 24 (the trim's side, its six bits, the code's five; this row and the next from the logic bench at 454b6dc, below; 960 with the two searches of each step before the trim, 480 before those) | 1152 |
| ZQ with the reference open: every step run, fail at the end | 1152 |
| training on the typed-in views (they lock at the reset codes): the trims at d0 (16 density measurements of 23), lock, 64 delay codes of 16, 64 reference codes of 15, the trims again, the references again, the delay and the references again, check | 5903 |
| training on the trim case (view 6): the same, a scan at d0 | 6601 |
| training on the trim case away from the reset delay (view 7): scan at 32, 29, 35, 26, 38, 23, 41, 20, 44, 17, the trims again at 13 | 11200 |
| training on the model's tt view: lock tried, scan at delay codes 32, 29, 26, lock, the sweeps, check | 6900 |
| training on the model's ss view: scan at 32, 29, 35, 26, 38 | 8441 |
| training on the model's ff view: scan at 32, 29, 35, 26, 38, 23 | 8302 |
| idle exit to the first word without error on all eight DQs (logic only) | 14 |

(Before the trims were searched a second time the typed-in views trained in 4,135 word clocks
before the first trim search and 4,503 after it, the model's views of that time in 5,845 to
7,800.)

A coarse pass's scan at one delay code takes up to 32 reference codes of 23 word clocks (736), a
fine pass's up to 64 (1,472); each ends when every slicer's count has gone under its band (13
to 21 codes in the coarse pass on these views). On all six views the coarse pass finds the
window, so the fine pass is never entered (the bench's trace and log before and after the fine
pass were the same, line for line, on the bench as it was then: one process, one pseudo-random
stream through the six views). The model's three views trained in 5822, 6374 and 7728 word
clocks on that bench; with each view's own pseudo-random stream (below) they take 23, 23 and 72
more, with the same codes. At most the training takes
the first lock try, 23 coarse scans and 64 fine ones each followed by a lock try (about
113,600) and the sweeps (about 4,100): about 117,700 word clocks, 118 us at the 1 GHz word
clock; the benches wait up to 150,000 for it.

The lane's top (tb/train_tb.sv, a different pseudo-random stream; vvp on it as
`icdqlink.logicsim.run(view, folder, "train")` runs it for the model stage and the logic's
tests, its log's `training:` line) took, in word clocks of training:

| view | coarse pass | fine pass | training | before the fine pass |
|---|---|---|---|---|
| model's tt | found at 26 (4th code) | not entered | 5,842 | 5,842 |
| model's ss | found at 38 (5th) | not entered | 6,417 | 6,417 |
| model's ff | found at 17 (10th) | not entered | 7,846 | 7,846 |
| model's ss, wire load doubled | none of the 23 (18 to 21 references each) | 32, 31, 33, 30, 34, 29, 35, 28, 36, 27, 37 (35 to 40 references each), lock at 37 | 24,429 | failed (after 23 scans) |
| the same, every eye voltage 0 V | none | none of the 64 (2 references each) | 4,030, failed | failed |

On the doubled-load view the lock at 37 is followed by the delay sweep at the scan's
references, which passes at 16, 37 and 58 alone (three runs of one code; the first is kept),
so the delay goes to 16 and the references to 24 23 37 38 (DQ 0), inside every slicer's eye
there (slicer 0 23 to 24, slicer 1 22 to 23, slicer 2 36 to 37, slicer 3 37 to 38); the
check then passes on all 32 slicers. The codes and the training's word clocks on the tt, ss
and ff views are the same as before the fine pass (tt's trace compared line for line with the
run before it, ss and ff by their codes and word clocks).

The 14 word clocks of the idle exit include the bench's channel latency (37 to 64 symbols,
2.3 to 4 word clocks); the specification's idle exit row adds the analog settling from the
model (the view's settle_word_clocks, which the logic does not use).

## The logic bench

`python3 benches/logic.py` (the sign-off's bench `logic`; `make logic` runs
`signoff sim signoff/icdqlink.toml logic --corner tt`) takes the Verilator image of rtl/ with
tb/lane_env.sv and tb/logic_tb.sv (built once, "Simulators" above; in Icarus, iverilog -g2012,
until 2026-12-20, and the runs recorded below before that date are Icarus's), and runs it on the eight views (0 to 2
the typed-in ss, tt, ff; 3 to 5 the model's ss, tt, ff, each with the nominal slicers' trim
table at its corner; 6 the trim case,
tests/cases/analog_view_trim.txt from tb/make_views.py: the typed-in tt view with offsets
of +75, -70, +60 and -65 mV, two of them beyond what the references alone can reach, and a trim
table of every slicer; 7 the same case with every eye 20 delay codes earlier,
tests/cases/analog_view_trim_early.txt, so that the eyes are closed at the reset delay where
the trims are first searched) as three processes at once (view 6 in p2, view 7 in p1; the
reset from power-up and the register test in a fourth, in Icarus, +reset_only),
each in its own subfolder of the run folder (p0, p1, p2) with its own log (logic_tb.log) and
training trace (logic_trace.txt: view number and corner, kind (delay, ref, scan), code, the 32
slicers' fail flags, the delay code):

With the comparator's offset trim in the ZQ sequencer (the logic at 831066d, the views and
bench of 454b6dc, 2026-12-21, branch p21-zq3a): `signoff sim signoff/icdqlink.toml logic
--corner tt` (its three processes at once, on two cores) printed views 8, zq_open_flagged 1,
zq_code_error_lsb 1, ref_search_error_lsb 0.558, strobe_training_error_steps 0.5,
prbs_missed_errors 0, prbs_false_errors 0, register_errors 0, idle_code_changes 0,
reset_unknown_outputs 0, every row met; zq_nearest_vref_error_lsb 2, zq_timeout_flagged 1,
zq_range_flagged 1, zq_trim_code_error_lsb 1, zq_trim_range_flagged 1, zq_word_clocks 1,152,
training_word_clocks 11,178. The one-LSB misses are on the slow views, where an LSB of the
replica's node is smallest: the typed-in ss view (b 11 against the offset-free search's 10, its
offsets -0.6 to -1.0 mV; with every offset forced to -6 mV, a 18 against 17) and the model's ss
view (b 19 against 20, d 19 against 18, its offset 0.5 mV). The trim leaves a residual of the
offset's own sign under one trim step, 0.26 mV in the typed ss table, and the references sit
half a node LSB past balance, which at ss is about that much; on the typed-in tt and ff views
and the model's tt and ff views every code is the offset-free search's, and with every offset
forced to +6 or 0 mV on the ss view too. The planted step-B polarity slip
(tests/faults/logic_zq_b_polarity.patch) applied to a copy of 454b6dc and the same command:
zq_code_error_lsb 31, row zq_search missed.

With the trims searched again at the trained delay (step 4b) and the eighth view, and the
model's views 3 to 5 of 6a8424e (the logic at 6a8424e, 2026-12-21), benches/logic.py's own code
(its main) run with one process at a time (its PROCESSES set to 1 from outside, this branch's
limit of processes on the shared machine; the figures do not depend on it): views 8,
zq_open_flagged 1, zq_code_error_lsb 1, ref_search_error_lsb 0.558, strobe_training_error_steps
0.500, prbs_missed_errors 0, prbs_false_errors 0, register_errors 0, idle_code_changes 0,
reset_unknown_outputs 0, every row met; training_word_clocks 11,200 (view 7, the worst);
13.8 CPU-s of its processes. `signoff sim signoff/icdqlink.toml logic --corner tt` on fb456f1
(its three processes at once) printed the same figures, every row met (12.8 s of wall time,
19.1 CPU-s with the sign-off's own). DQ 0's trims and references (view: trims; references; delay):
view 6 15 1 15 0; 29 9 49 35; 33 (centres 28.57 9.03 48.77 34.75), view 7 the same trims and
references at delay 13 (behavioural centre 12.5), the model's tt 11 11 1 0; 13 13 37 38; 26,
ss 12 12 4 4; 13 13 40 40; 17, ff 8 9 0 0; 12 12 32 32; 17, the typed-in views 8 8 8 8.

Before step 4b, the logic bench's Verilator image of a44f524 run from a shell on one view
(+view6=, +no_power_up, 2026-12-20) printed ref_search_error_lsb 4.655 with nothing flagged on
the view that tb/make_views.py now writes as view 7 (its eyes centred at 11 and 13; the training
to delay 13), the case the specification's row judges (slicer 1 of DQ 0 at trim 6 and reference
5 against its centre 3.03: its run of passing codes cut off at code 0), and 0.433 on view 6
itself; on copies with the eyes centred at 12 and 13 instead it printed 4.655 too. The image of
this version run the same way prints 0.433 on view 6, on view 7 and on copies with the eyes
centred at 3, 7, 12, 13, 20, 26, 40, 45, 50 and 56 (trims 15 1 15 0 on every one; training
6,555 to 14,305 word clocks).

With the trim step and the seventh view (the logic as it stands, 2026-12-20), benches/logic.py's
own code run with one vvp process at a time (its PROCESSES set to 1 from outside, the helper's
limit of processes on the shared machine; the figures do not depend on it): views 7,
zq_open_flagged 1, zq_code_error_lsb 1, ref_search_error_lsb 0.676, strobe_training_error_steps
0.500, prbs_missed_errors 0, prbs_false_errors 0, register_errors 0, idle_code_changes 0,
reset_unknown_outputs 0, training_word_clocks 8,122 (the worst view); `make synth` 20,994 cells.
The table below is of the run before the trim step.

| process | views | also | wall time (the run below: the image written to the trace closed) |
|---|---|---|---|
| p0 | 0 (typed-in ss), 4 (model's tt) | the reset from power-up and the register test; view 0's ZQ tests with an alternating comparator and a 30 ohm reference | 128.6 s |
| p1 | 1 (typed-in tt), 3 (model's ss) | | 131.4 s |
| p2 | 2 (typed-in ff), 5 (model's ff) | | 141.5 s |

Each process prints the figures over its own views; the script combines them as tb/logic_tb.sv
forms them over the views: the worst (zq_code_error_lsb, ref_search_error_lsb,
strobe_training_error_steps, zq_nearest_vref_error_lsb, idle_exit_words_logic, zq_word_clocks,
training_word_clocks: the largest, printed as the process printed it), a count (prbs_missed_errors,
prbs_false_errors, idle_code_changes, reset_unknown_outputs, prbs_bits_checked,
prbs_injected_errors, prbs_extra_errors, errors_after_idle_exit, views: the sum), the flag
zq_open_flagged (1 only when every process printed 1, that is every view flagged), and the
figures of one run only (register_errors, zq_timeout_flagged, zq_range_flagged,
zq_trim_code_error_lsb, zq_trim_range_flagged: exactly one process must print each). It prints them in the bench's order and writes the three traces
together, in view order, to logic_trace.txt in the run folder. The reset test runs once: the
reset from power-up and the register test in p0, and the reset before each view in its process
(in p1 and p2 the first view's reset is the one from power-up), summed.

Each view starts its own pseudo-random stream (which extreme of each level a slicer sees, the
divider phases) from the seed and its number (the seed itself for view 0), 1 ps after a word
clock once the channel has sent 16 of its 2 GHz words, after which the channel draws 64 bits
every 2 GHz cycle; so a view's run does not depend on which views ran before it in the same
process. The image run as one process on all six views (vvp with +view0= ... +view5=) wrote the
same trace, byte for byte, the same log lines for each view and the same figures as the three
processes of the bench run below. Against the bench before (one process, one stream through
the six views) every row is the same, and every log line but the training's word clocks on the
model's three views (above).

Each process is bounded at 400,000 word clocks (room for one view's longest training, about
117,700, beside its other view's) and ends with ERROR on any failure to run; a process that
exits non-zero, passes the script's backstop of 1800 s, prints an ERROR or FATAL line, gives a
number of views other than its own, misses a figure, prints one twice or garbled, or one the
bench does not combine fails the whole bench: the script exits non-zero with the first failed
process's name and reason (and how many more failed), printing no figure.

Cost, `/usr/bin/time -v signoff sim signoff/icdqlink.toml logic --corner tt` on a shared machine
(load average 4.5 to 8 on 8 cores while they ran):

| bench | wall | CPU (user + system) |
|---|---|---|
| one process on the six views (the version before) | 6:04.6 | 358.6 + 0.6 s |
| three processes at once (this version) | 2:23.5 | 353.2 + 0.4 s |
| the same with the logic fault planted (below) | 2:06.4 | 346.7 + 0.5 s |

The CPU is the same work; the wall time is that of the longest process (p2), 0.39 of the one
process's here. The one process took 289.7 CPU seconds in an earlier run on a quieter machine
(380.7 before the cheaper channel below); how long the three take on a quiet machine was not
measured here: at the same ratio, p2's 141.5 s would be about 114 s.

Behavioural blocks (tb/lane_env.sv), from the analog view: the replica (v(zq) = vddq Gup /
(Gup + Gdn) over the legs on, each at its code and step from the view, the reference from zq to
vddq or open), the comparator (v(zq) + offset > vref of the selected step, at each rising
edge of its clock, held), the channel (per DQ a latency of 37 + 3k + 2 x divider phase symbols,
the phase drawn anew at reset and at each idle exit), the slicers (vin from the eye record at
the delay code in force for the level sent, its least or greatest by a seeded pseudo-random bit
a symbol; decides 1 when vin + offset > dac(code)). The reader refuses a missing, repeated,
unknown or garbled record.

Cost in Icarus. Icarus pays for every load and store of a variable, so the channel works on
whole 2 GHz words: the symbols sent are kept as two bit planes a word (level 2, level 1), and
each slicer's decision on each level's least and greatest value at the codes in force is a
mask over the eight symbols of a word, worked out again whenever a code or the view changes;
the pseudo-random bits are drawn as before, one a symbol in the same order, so every decision
is the one that the comparison made symbol by symbol gave (the lane's top on the tt view wrote
the same trace and codes, line for line, and the logic bench, then one process, the same trace and log). In the
training the per-slicer density counts of rtl/dq_train.sv are continuous assignments, each
worked out only when its own inputs change (the same logic). Together they take the cost of a
word clock of training on the tt view from 36.0 to 25.1 million instructions (callgrind's count,
which does not depend on the machine's load: a run of 300 word clocks from the start of training
less one of 100); the train-mode run of the
lane's top on the tt view (ZQ, training, idle exit: 6,396 word clocks) took 63, 80 and 81 CPU
seconds before and 48, 51 and 50 after (three runs of each, a before and an after at once, on a
shared machine). Most of what is left is the logic itself: the receive paths' decoders and
checkers, the transmit paths' generators, the training's counts.

The three typed-in views (tests/cases/analog_view_{ss,tt,ff}.txt) are written by
tb/make_views.py from typed figures: legs about 300 ohm at mid-code falling with code, the
four-point references, a DAC of 0.6 mV to VDDQ/2 in 64 steps, eyes 31 to 60 mV high and 12 to
14 codes (about 25 ps) wide. The model's train views (tests/cases/model_view_train_{ss,tt,ff}.txt,
copied from its runs `signoff sim signoff/icdqlink.toml model --corner ss|tt|ff`) hold its
peak-distortion eyes: 7.9 to 13.5 mV high, every slicer passing only with the low references
at 17 to 19 and the high ones at 33 to 35 at tt (delay 20 to 26), 19 to 20 and 37 to 38 at ss
(delay 13 to 15), 14 to 16 and 29 to 30 at ff (delay 7 to 20); none is open at the reset
references.

What each row compares is in the head of tb/logic_tb.sv. Two definitions are the bench's own:
- ZQ ideal code: where an exact search ends (a comparator of no offset, the earlier legs at
  their ideal codes): the largest code at which the leg is still too weak against vref. The
  training hand-off's wording ("the code whose v(zq) lies nearest its vref") is printed too,
  as zq_nearest_vref_error_lsb: it reads 2 for these views although the search is exact, because
  each reference sits half an LSB past balance so that the search ends at the code nearest
  balance, not nearest the reference, and a code one off in step C moves the later steps' codes.
- Strobe eye centre: the centre of the longest run of delay codes at which every slicer, at the
  references in force during the last delay sweep (the trained ones), decides both extremes of
  every level right. Reference centre: the mid-voltage between the slicer's two
  levels at the trained delay, plus its offset, as a fractional DAC code.

## What was run, and what it printed

`signoff sim signoff/icdqlink.toml logic --corner tt` (RTL in Icarus, on the six views in three
processes; every row met; the same nine rows as the one-process bench before it, and as before
the scan's fine pass and the cheaper channel; training_word_clocks was 7728 there):

```
views = 6
zq_open_flagged = 1
zq_code_error_lsb = 1
ref_search_error_lsb = 0.676
strobe_training_error_steps = 0.500
prbs_missed_errors = 0
prbs_false_errors = 0
register_errors = 0
idle_code_changes = 0
reset_unknown_outputs = 0
zq_nearest_vref_error_lsb = 2
zq_timeout_flagged = 1
zq_range_flagged = 1
prbs_bits_checked = 73728
prbs_injected_errors = 96
prbs_extra_errors = 0
errors_after_idle_exit = 0
idle_exit_words_logic = 14
zq_word_clocks = 480
training_word_clocks = 7800
```

On the model's views the bench's logs (p0, p1, p2/logic_tb.log) give, for DQ 0 (the same before and after the three processes): tt references 18 18 34
34 (centres 18.04 17.98 33.74 33.68), delay 23 (centre 23.0); ss 19 20 38 38 (19.09 19.32
37.91 37.57), delay 14 (13.5); ff 15 15 30 30 (15.04 15.05 29.59 29.53), delay 14 (13.5); ZQ
within one code of the exact search on each. The bench's own setting is the models'
pseudo-random seed (which extreme of each level a slicer sees, and the divider phases); the
measurement lengths are the logic's. Seeds 7 and 99 (vvp with +seed=7, +seed=99, on the same
six views, on the one-process bench before each view had its own stream; not run again on this
version) printed the same nine rows, with the training taking 4135 word clocks on every
typed-in view and 5822 to 5845 (tt), 6397 to 6443 (ss) and 7754 (ff) on the model's. The
delay and reference figures are the rounding of a centre that falls between codes, inside
their 1-step limits by 0.5 and 0.32 of a step.

`make synth`: 18,970 cells (Yosys generic cells; no latch; `check` clean; 19,033 before the
fine pass).

The logic's tests, tests/test_logicsim.py, tests/test_logic_bench.py and tests/test_logic_reset.py
(103 tests; run within `make test`, below): the reset test counting 0 unknown outputs on the logic and exactly 64 on
a copy whose serializer rail dh has no reset; the codes-file and row
parsers (good, missing, repeated, garbled, out of range), a ZQ run on the tt view against an
exact search worked out in Python on the view (equal codes), the open reference (fail, code c
0), refused views (a record missing, repeated, unknown or garbled; a train-mode record missing
refused in mode train only), and train runs whose delay and references sit within one step of the eye
centres worked out in Python, also with slicer offsets of +-8 and +-10 mV, on the tt view
with every eye voltage 20 % lower (no delay open at the reset references), and on the model's
three train views (codes inside the windows above, every level decided right); the band of the
density scan (80 or 81 and 48 or 49 ones in any 128 symbols of one phase of PRBS7 through the
project's coder, the constants of rtl/dq_train.sv); the combination of the bench's processes
(each rule of the table above against tb/logic_tb.sv's order of printing; the worst, the sum
and the flag on unequal values in both orders, the worst also on 9.500 against 10.000; a figure
of one process taken from whichever prints it, and refused when two or none do; a figure
missing from one process, one not the bench's, a flag other than 0 or 1 and a count that is not
an integer, each refused); the processes (outputs in order; never more than three at once,
five one-second jobs timed; a process that exits non-zero, times out, prints an ERROR or FATAL
line, in each of the three places, fails with its name and reason; the first failed named and
the others counted; a missing tool); the bench's assembly with stand-in processes (each
process's views and +no_power_up, the figures combined, the traces in view order, each log
kept; a process with fewer views or missing a row fails it); the bench's failures past its
bound of word clocks (the bench itself, its three processes each failing with the bound's
ERROR line) and on a missing view; the scan's two passes: on the model's view at ss
with doubled wire load (its every-slicer windows worked out in Python: delay codes 16, 37 and
58, one code each, none a coarse code) the training ends without its failure flag at a delay
of that window with every DQ 0 reference inside its eye, the trace holding the 23 coarse delay
codes in order at the even references, then the fine ones nearest d0 first at every
reference; on tests/cases/model_view_train_ss_cwire2_noeye.txt (the same view with every eye
voltage 0 V, written by tb/make_views.py, which the test checks) it ends with the failure flag
after exactly the 23 coarse and the 64 fine delay codes. The same two runs of the lane's top
on the version before the fine pass: the first ended with the failure flag, the second's trace
held the 23 coarse delay codes only, so both tests fail there.

The train-mode runs of tests/test_logic_bench.py (the tt view, its copies with slicer offsets and
with lower eyes, the model's three views, the doubled-load view and its no-window copy) are
started together by one module fixture, at most three at once, the longest first, each in its
own folder holding a link to one compiled image of the lane's top; each test reads its own
run's codes (or the error it raised) and trace, with every assertion as before. The offsets
test compares with the tt view's run, which it used to run a second time (the same image, view
and seed). `/usr/bin/time -v make test` on the shared machine (load average 4 to 8 on 8 cores):

| version | tests | wall | CPU (user + system) |
|---|---|---|---|
| before (one train run after another) | 446 passed | 10:42.6 | 625.8 + 3.4 s |
| this version | 491 passed | 4:00.5 | 545.0 + 3.8 s |

The logic fault, tests/faults/logic_zq_b_polarity.patch (step B with the polarity of C and
D), applied with patch -p1 to a copy of the project outside it (this version's tracked files),
and `signoff sim signoff/icdqlink.toml logic --corner tt` on that copy (three processes)
printed zq_code_error_lsb = 31 (the B search ended at code 31, at 0 on the model's ss view, and
set fail on all six views, in each of the three processes): "row zq_search, missed: 31 LSB (at
most 1)", every other row met, exit 1.

Not done here: the ASAP7 OpenROAD flow (its own script and rows), and the lane on the codes
that the logic finds. The model and lane benches at ss with doubled wire load
(`signoff sim signoff/icdqlink.toml model --corner ss --at cwire=3e-16`, and `lane`) were not
run on this version: their train view is the one the tests train on, but what the lane's
transistor run then gives there is not known here. The density scan's band was set on the
behavioural slicers, which see one of two extremes of each level; on eyes whose edges are
spread (transistors, noise) a code at the edge of an eye may pass the scan with one or two
wrong decisions in 128, which the checker's sweeps after the lock then judge.
