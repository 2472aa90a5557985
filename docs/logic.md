# The logic: one byte of eight DQ slices (rtl/), its bench (tb/) and the lane's top

Synthesisable SystemVerilog for one byte of icdqlink on a 1 GHz word clock with the 2 GHz
serializer clock: eight DQ word paths (PRBS7 generator, 3b2s coder, 16:8; 8:16, word alignment,
decoder, PRBS7 checker), the ZQ sequencer, the strobe-delay training and per-slicer reference
search, the idle state and the registers. Plain flip-flops with a synchronous reset, no latch
(the synthesis check refuses one), no initial block or delay in rtl/. The figures below come
from RTL simulation in Icarus around behavioural analog blocks, on hand-written analog views
(not from the model, and not from transistors).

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
| tb/logic_tb.sv | the self-checking bench: reset test, registers, ZQ, training, PRBS, idle, on three views |
| tb/train_tb.sv | the lane's top: modes `zq` and `train` on one view, writes the codes file |
| tb/make_views.py | writes the three hand-written views tests/cases/analog_view_{tt,ss,ff}.txt |
| icdqlink/logicsim.py | run(view_path, folder, mode) -> codes, for the model and the lane |
| benches/logic.py | the logic bench (command bench `logic` of the sign-off) |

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

Word alignment and checker. Hunt: skip one word after each change of offset, seed the checker
from the last seven bits of a word (never seven zeros), then two whole words with no bit error
and no invalid symbol lock it; any miss moves the offset by one symbol. PRBS7 has no word
marker, so any offset of the right pair parity is a valid alignment, and the hunt takes the
first it meets: at most two offsets when the eye is open, whatever phase the dividers started
in. Locked, the checker's state runs free, 24 bits a word; bit errors plus invalid symbols add
to a 16-bit saturating counter, and each slicer's bits are compared with the levels expected
(one fail flag per slicer and word, even and odd phase apart), which the training uses even
while its codes are wrong.

ZQ sequencer (zq_seq). Steps C, A, D, B, each a 5-bit successive approximation, MSB first,
ending at the largest code at which the leg is still too weak, with the enables, reference
select and polarity of the four-point calibration (C: cal_en, vref_sel 00, zq high = too weak;
A: cal_en pd_c2 pu_a pu_a2, 01, zq high = too strong; D: cal_en pd_d, 10, too weak; B: cal_en
pu_a pu_b, 11, too strong). A decision: 16 word clocks for the code to settle, then two
comparator clocks (2 high, 2 low each), the output read through two flip-flops at the end of
each low phase; the two reads must agree, else the pair is repeated. Each step has a time-out of
255 word clocks (fail and time-out set); a search that ends at code 0 or 31 sets fail (an open
reference pulls zq to ground and step C ends at 0). The trial code is written into the leg's
code register, which drives the replica and the driver.

Training (dq_train). A checker measurement sets a code, waits 6 word clocks, watches 9 words;
a density measurement sets a code, waits 6 word clocks, counts 16 words.
1. Lock at the present codes: all eight checkers hunt; if all lock within 20 words, go to
   step 3 (a host that preset good codes, or a training repeated, skips the scan).
2. Scan by ones-density (no lock needed). Each receive path counts each slicer's 1 decisions
   (unaligned, no checker). With the 3b2s code on PRBS7 the levels 0, 1, 2 come with shares
   6/16, 4/16, 6/16 at either symbol of a pair (47, 32 and 48 of the 127 pairs of a period), so
   over 16 words (128 symbols a slicer: a period and one more) a low slicer whose reference sits
   inside its eye counts exactly 80 or 81 ones (the symbols >= 1) and a high one 48 or 49 (the
   symbols = 2), whatever the start; outside its eye the count moves by the part of a level that
   falls on the wrong side. At delay codes d0, d0 - 3, d0 + 3, ..., d0 -+ 33 (modulo 64, 23
   codes: every run of three delay codes holds one) all 32 slicers' codes step 0, 2, ..., 62
   together (every run of two reference codes holds one), each slicer judged alone: it passes a
   code when its count lies within 1 of its band (79 to 82, 47 to 50). The count falls as the
   code rises, so a delay code's scan ends when every slicer's count has gone under its band.
   At the first delay code at which every slicer has a passing code, each slicer goes to the
   middle of its first passing run and the checkers hunt as in step 1: a lock goes on to step
   3, no lock to the next delay code; after the 23rd, fail.
3. Delay: codes 0..63 at the present references; a code passes when no slicer of the byte fails
   (even and odd phase); the delay goes to the centre of the longest passing run,
   start + length/2.
4. References: all 32 slicers' codes step 0..63 together, each slicer judged alone by the
   checker; each goes to the middle of its first passing run, (first + last + 1)/2; a slicer
   with none keeps its code and sets fail.
5. Steps 3 and 4 again: the delay at the trained references, then the references at the
   trained delay, which set the final codes.
6. Check: 6 + 16 words at the trained codes, no slicer failing.

Idle (dq_byte). Entry (only when nothing runs) stops the transmitters (low level) and the
checkers; nothing writes a code while idle, so every trained code is held. Exit restarts the
transmitters on the held codes, restarts every hunt, and counts word clocks until all eight DQs
are locked and a word without error has arrived on each (register EXITW).

Size. `make synth` (Yosys 0.69, read_slang, `synth -top dq_byte`): 15,841 generic cells,
about 2,800 of them flip-flops; by block (a run with --keep-hierarchy, before the lock's
reference scaling and the second delay sweep were added) about 1,050 a receive path, 300 a transmit path, 2,450 the
training, 255 the ZQ sequencer, 1,600 the registers and idle logic. The ASAP7 OpenROAD flow has
not been run on it here.

## Registers (6-bit address, 16-bit data; read data one word clock after the address)

| addr | name | access | bits |
|---|---|---|---|
| 0x00 | CMD | W | b0 ZQ start, b1 training start, b2 idle entry, b3 idle exit, b4 clear error counters, b5 re-align (pulses) |
| 0x01 | CFG | RW | b0 transmit PRBS7, b1 count errors (reset 11) |
| 0x02 | STATUS | R | b0 ZQ busy, b1 ZQ done, b2 ZQ fail, b3 ZQ time-out, b4 training busy, b5 training done, b6 training fail, b7 idle, b8 idle exit counting, b9 idle exit done |
| 0x03 | ZQ_CA | RW | [4:0] zq_c, [12:8] zq_a (reset 16, 16) |
| 0x04 | ZQ_DB | RW | [4:0] zq_d, [12:8] zq_b (reset 16, 16) |
| 0x05 | DELAY | RW | [5:0] strobe delay (reset 32) |
| 0x06 | INJECT | W | [7:0] DQs, [12:8] payload bit to flip once |
| 0x07 | EXITW | R | word clocks from the last idle exit to the first error-free word on every DQ |
| 0x08 | LOCK | R | [7:0] word alignment locked, per DQ |
| 0x10 + 2k | REFA k | RW | DQ k: [5:0] slicer 0 (low, even), [13:8] slicer 1 (low, odd) (reset 14, 14) |
| 0x11 + 2k | REFB k | RW | DQ k: [5:0] slicer 2 (high, even), [13:8] slicer 3 (high, odd) (reset 40, 40) |
| 0x20 + k | ERR k | R | DQ k's error counter |

Every trained code is readable and can be overridden by a write while neither the ZQ sequencer
nor the training runs (a write while one runs is ignored); training starts from the codes in
force, so a host may preset its start.

## The sequence and its time, in word clocks (the logic bench's runs on the three views)

| part | word clocks |
|---|---|
| ZQ, four steps of five decisions of 24 | 480 |
| ZQ with the reference open: fail at the end of step C | 120 |
| training: lock, 64 delay codes of 16, 64 reference codes of 15, 64 delay codes again, check | 3110 |
| training on the tt view with every eye voltage 20 % lower (the lock moves the references; train_tb in mode train, as tests/test_logic_bench.py runs it) | 4009 |
| idle exit to the first word without error on all eight DQs (logic only) | 14 |

The 14 word clocks of the idle exit include the bench's channel latency (37 to 64 symbols,
2.3 to 4 word clocks); the specification's idle exit row adds the analog settling from the
model (the view's settle_word_clocks, which the logic does not use).

## The logic bench

`python3 benches/logic.py` (the sign-off's bench `logic`; `make logic` runs
`signoff sim signoff/icdqlink.toml logic --corner tt`) compiles rtl/ with tb/lane_env.sv and
tb/logic_tb.sv in Icarus (iverilog -g2012), runs it on the three views, prints the rows and
keeps the training trace (logic_trace.txt: corner, kind, code, the 32 slicers' fail flags) in
its folder. The bench bounds itself at 60,000 word clocks and ends with ERROR on any failure to
run; the script then exits non-zero with the reason.

Behavioural blocks (tb/lane_env.sv), from the analog view: the replica (v(zq) = vddq Gup /
(Gup + Gdn) over the legs on, each at its code and step from the view, the reference from zq to
vddq or open), the comparator (v(zq) + offset > vref of the selected step, at each rising
edge of its clock, held), the channel (per DQ a latency of 37 + 3k + 2 x divider phase symbols,
the phase drawn anew at reset and at each idle exit), the slicers (vin from the eye record at
the delay code in force for the level sent, its least or greatest by a seeded pseudo-random bit
a symbol; decides 1 when vin + offset > dac(code)). The reader refuses a missing, repeated,
unknown or garbled record.

The three views (tests/cases/analog_view_{ss,tt,ff}.txt) are hand-written, written by
tb/make_views.py from typed figures: legs about 300 ohm at mid-code falling with code, the
four-point references, a DAC of 0.6 mV to VDDQ/2 in 64 steps, eyes 31 to 60 mV high and 12 to
14 codes (about 25 ps) wide. They stand until the model writes views of its own.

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

`signoff sim signoff/icdqlink.toml logic --corner tt` (RTL in Icarus; every row met):

```
zq_open_flagged = 1
zq_code_error_lsb = 1
ref_search_error_lsb = 0.529
strobe_training_error_steps = 0.500
prbs_missed_errors = 0
prbs_false_errors = 0
register_errors = 0
idle_code_changes = 0
reset_unknown_outputs = 0
zq_nearest_vref_error_lsb = 2
zq_timeout_flagged = 1
zq_range_flagged = 1
prbs_bits_checked = 36864
prbs_injected_errors = 48
prbs_extra_errors = 0
errors_after_idle_exit = 0
idle_exit_words_logic = 14
zq_word_clocks = 480
training_word_clocks = 3110
```

The bench's own setting is the models' pseudo-random seed (which extreme of each level a slicer
sees); the measurement lengths are the logic's. Seeds 7 and 99 (vvp with +seed=7, +seed=99)
printed the same nine rows. The delay and reference figures are the rounding of a centre that
falls between codes (0.5 and 0.53 of a step), inside their 1-step limits by about half a step.

`make synth`: 15,841 cells (Yosys generic cells; no latch; `check` clean).

`python3 -m pytest tests/test_logicsim.py tests/test_logic_bench.py tests/test_logic_reset.py`
(50 tests, passed): the reset test counting 0 unknown outputs on the logic and exactly 64 on
a copy whose serializer rail dh has no reset; the codes-file and row
parsers (good, missing, repeated, garbled, out of range), a ZQ run on the tt view against an
exact search worked out in Python on the view (equal codes), the open reference (fail, code c
0), refused views (a record missing, repeated, unknown or garbled; a train-mode record missing
refused in mode train only), and train runs whose delay and references sit within one step of the eye
centres worked out in Python, also with slicer offsets of +-8 and +-10 mV, and on the tt view
with every eye voltage 20 % lower (no delay open at the reset references): the trained codes
decide every level right and sit within one code of the centres; the bench's failures past its
bound of word clocks and on a missing view.

The logic fault, tests/faults/logic_zq_b_polarity.patch (step B with the polarity of C and
D), applied to a copy of the project: the logic bench printed zq_code_error_lsb = 31 (the B
search climbed to code 31 and set fail on every view); `signoff sim signoff/icdqlink.toml logic
--corner tt` on that copy: "row zq_search, missed: 31 LSB (at most 1)", every other row met.

Not done here: the ASAP7 OpenROAD flow (its own script and rows), the model's views (the three
views are hand-written), and the lane on the codes that the logic finds.
