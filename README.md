# icdqlink

icdqlink is a DQ slice for the DRAM interface of an accelerator's memory controller, in the
GDDR style: single-ended PAM-3 at 16 GBd, which is 24 Gb/s a pin at three bits in two
symbols, on the ASAP7 predictive FinFET models, with a 0.7 V core and a 0.5 V VDDQ. Its
transmitter is an N-over-N driver of six pull-up and six pull-down legs (each an NMOS in
series with a resistor of about 300 ohm), whose impedance is held at each of the three levels
by a four-point ZQ calibration against one off-die 300 ohm reference, and whose 2-tap FFE is
made of the driver's own slices, so that every level keeps its calibrated impedance at every
FFE code. The receiver (segmented 50 ohm termination, a 6-bit reference DAC per slicer, four
half-rate PMOS-input StrongARM slicers, TSPC 1:4 deserializers) and the forwarded 8 GHz strobe
path (differential driver, receiver, switched-load delay line, dividers) stay plain.

This is release 0.2: the logic and the model, and the lane at every corner trained by the
logic on the model. The logic (SystemVerilog, one byte of eight DQ slices on a 1 GHz word
clock) holds the word paths, the PRBS7 generator and checker, the ZQ sequencer, the strobe-delay
training, the per-slicer reference search, the registers and the idle state. The model
(Python, numpy and scikit-rf) takes every parameter from block simulations made in the same
run at the corner, does peak-distortion analysis with a voltage and timing budget, chooses the
FFE code, and writes the analog views on which the logic, simulated in Icarus, finds the ZQ,
reference and strobe-delay codes. The lane then runs one slice's transmitter through its pad,
the project's channel model and the far pad into a second slice's own terminated receiver, all
in transistors, on those codes, with no training transient (docs/training.md).

## Block diagram

```
 bench word (2 GHz)                                                      16 GBd PAM-3
 dh7..0, dl7..0 ─> tx_rail x2 ─────────────────────────────> driver ──pad──┐
   (per rail: ser8to2: 8:4 TSPC @2 GHz, 4:2 @4 GHz;            ^ ZQ codes  │ pad_esd 200 fF
    retime2; mux2_hr 2:1 @8 GHz, and a swapped copy            │ FFE code  │
    one UI later for the FFE slices)                       zq_cal ── 300 ohm│ channel: controller
 bench clocks ─> clkbuf (the IP's own buffers)             (replica legs,   │ package, board trace
                                                            zq_cmp)         │ with a 40 ohm via,
 driver: per group (A, B pull-up; C, D pull-down) two full legs and three    │ DRAM package; two
 third-legs (driver_leg3), each third-leg on the present symbol or, by its   │ coupled neighbours
 FFE code bit (ffe_sel), on the complement of the previous one               v
 receiving slice:                                                        pad_esd 200 fF
   pad ─┬─ termination (6 x 300 ohm segments)
        ├─ 4 x strongarm (low/high threshold x even/odd) ─> tspc_deser4 (1:4) ─> q15..q0 @ 2 GHz
        │      ^ refdac6 each (resistor ladder, 0..VDDQ/2)
 strobe: bench 8 GHz ─> strobe_tx ─pads─> strobe_pair ─pads─> dqs_rx: strobe_rx ─> delay_line
        (64 codes) ─> ck8buf ─> ck8, ck8_b to the slicers; clkdiv2 x2 ─> ck4, ck2

 training (every run, every corner):
   block simulations ──> model/ (PDA, budget, FFE choice) ──> analog view ──> rtl/ in Icarus
   (tb/: behavioural replica, slicers, strobe from the view) ──> ZQ, reference, delay codes ──> lane
```

Each leaf is an xschem schematic in `cells/`, its topology and the reasons for its sizes in its
text; the levels above are SPICE subcircuits in `spice/` (tx_rail, ser8to2, driver, leg_drv,
zq_cal, dq_tx, dq_rx, tspc_deser4, delay_line, dqs_rx, dq_slice); the channel and pads are bench
parts in `spice/` too. Conventions: `docs/conventions.md`.

## Results

Every figure below is from the CI run of `bash .ci/run` on a clean clone of main at f83cd15
with nothing but the locked limits beside it and an empty HOME (2026-12-19, 8 cores), that is
`signoff run signoff/icdqlink.toml` whole: it ended SIGNOFF OPEN, 35 of the 54 rows judged
passed, both faults caught, and every row that failed stands in `signoff/pending`. (Its tests
beside it had one failure, a test of the strobe bench that assumed all three of its runs start
before one fails; the test was corrected, and the CI run on the corrected commit, 454b63d,
passed with every judged figure the same.) Transistor
figures come from the schematic (xschem leaves netlisted by `make`, the SPICE levels above
them, ngspice 45 with the kit's BSIM-CMG cards); nothing is drawn, so nothing comes from a
layout. Model figures come from the model (block simulations of the schematic at the corner,
then peak-distortion analysis); logic figures from the RTL in Icarus. A run of the lane checks
264 payload bits (PRBS7, 176 PAM-3 symbols) as two segments of 132 bits side by side, each
after a warm-up of 16 symbols of the stream before it: it shows those bits decoded without
error and proves no bit error rate.

| figure (row) | source | tt | ss | ff | specification |
|---|---|---|---|---|---|
| lane: bit errors / bits checked (prbs_errors_typical, prbs_bits_typical, prbs_errors, prbs_bits) | schematic | 0 / 264 | 0 / 264 | 0 / 264 | 0 errors in at least 254 bits |
| lane: symbol errors (unresolved outputs, bubbles, unused pairs included) | schematic | 0 | 0 | 0 | |
| lane: worst eye height at the slicer input (eye_height at ss; eye_height_every_corner, stretch) | schematic | 40.1 mV | **37.3 mV** | 35.6 mV | at least 40 mV at ss (**unmet**); every corner (stretch, unmet at ss and ff) |
| lane: worst eye width (eye_width at ss) | schematic | 32.8 ps | 29.4 ps | 32.5 ps | at least 25 ps at ss |
| lane: energy per payload bit, both slices and the strobe path (energy) | schematic | 0.158 pJ | 0.130 pJ | 0.191 pJ | at most 0.8 pJ at tt |
| lane: the model's eye height (its responses superposed over the lane's own PRBS7 symbols, same codes; peak distortion is the worst case, far lower) against the transistor eye (model_agreement) | model and schematic | 3.5 % | 8.7 % | 15.7 % | at most 20 % |
| codes the logic found on the model: ZQ A B C D; references of slicers 0..3; strobe delay; FFE (the model's choice) | logic on the model | 13 12 12 11; 18 18 35 35; 27; 1 | 20 19 20 19; 21 20 38 38; 17; 1 | 9 7 8 8; 16 15 31 31; 18; 1 | |
| lane: ngspice CPU seconds per bit simulated (432 bits a run in two segments; six lanes and the other benches on 8 cores) | | 2.24 | 2.18 | 2.34 | (the project's benchmark) |
| model: timing margin at BER 1e-12 (timing_margin, stretch), with the noise and jitter below | model (estimate) | 0.146 UI | 0.080 UI | 0.193 UI | at least 0.1 UI (stretch, unmet at ss) |
| model: input-referred noise, random jitter (model_noise, model_jitter; stretch) | model (estimate) | 0.131 mV, 0.047 ps | 0.146 mV, 0.064 ps | 0.129 mV, 0.039 ps | stated |
| model: word clocks from idle exit to error-free traffic (idle_exit): the logic's 14 plus the settling | model and logic | 19 | 22 | 18 | at most 64 |
| driver: output impedance high / middle / low (zout_high, zout_mid, zout_low), nominal | schematic | 50.4 / 49.7 / 49.0 ohm | 49.2 / 48.6 / 48.8 ohm | **56.2** / 51.8 / 48.1 ohm | 45 to 55 ohm (**zout_high unmet at ff**) |
| driver: level mismatch ratio (rlm; rlm_stretch), nominal | schematic | 98.5 % | 98.5 % | 95.8 % | at least 95 % (97 % stretch, unmet at ff) |
| reference DAC: least / greatest step; span; bottom | schematic | 3.90 / 3.97 mV; 98.5 %; 0.0 mV | 3.46 / 3.73 mV; 98.3 %; 0.0 mV | 4.09 / 4.28 mV; 98.5 %; 0.0 mV | 2 to 6 mV; 95 to 101 %; at most 4 mV |
| strobe: delay range; least / greatest step; duty error (stretch) | schematic | 109.1 ps; 1.48 / 2.05 ps; 2.80 ps | 168.8 ps; 1.00 / **3.38** ps; 5.52 ps | 74.2 ps; **0.92** / 1.26 ps; 1.98 ps | at least 70 ps; 1 to 3 ps (**unmet at ss and ff**); at most 3 ps (stretch, unmet at ss) |
| channel: loss at 8 GHz; pulse against the IFFT of S21; far-end crosstalk at 8 GHz | channel model | 6.00 dB; 0.11 %; -27.2 dB | | | 5.5 to 6.5 dB; at most 5 %; -35 to -20 dB |
| logic bench (zq_open, reset_x, zq_search, ref_search, strobe_training, prbs_missed, prbs_false, registers, idle_hold) | logic | 1; 0; 1 LSB; 0.68 LSB; 0.5 steps; 0 of 96; 0 in 73,728 bits; 0; 0 | | | 1; 0; 1; 1; 1; 0; 0; 0; 0 |

(The ss references, 21 20 38 38, were read again from `signoff sim signoff/icdqlink.toml model
--corner ss` on a copy of main at f2b4f8b, which holds the same model, benches and cells as
f83cd15, on 2026-12-20; this table had 38 39.)

With every wire load doubled (cwire = 0.3 fF; the `*_wire2` rows of release 0.3, run now
because the sign-off runs every row): the lane carries its payload without error at every corner:
at tt 0 / 264 errors, 39.3 mV x 32.3 ps, 0.168 pJ a bit; at ff 0 / 264, 34.9 mV x 32.6 ps; at ss
0 / 264, 34.2 mV x 27.7 ps (**eye_height_wire2 unmet**: 40 mV at ss), on the codes the logic
trains there (its scan tries every delay code and every reference when its coarse pass finds
none, docs/training.md: delay 16, references 24 23 37 38, FFE 3). Two timing faults had made it
fail there. The transmitter sent wrong symbols until the serializer's retiming was redesigned
(five flip-flops in retime2, so that the one-UI-later half-rate mux has its own pair of streams:
at least 28.7 ps of set-up and hold at every hand-off, every corner and both wire loads,
docs/tx_serializer.md, docs/failures/lane-ss-wire2-transmitter.md). Then the receiver read ones
that were not sent: its odd slicers' retiming clock came 62 ps after they evaluate, and the
strobe path's ck2 reached the word flip-flops as the shift registers moved; the retiming clock is
now half a cycle after evaluation like the even slicers', and ck2 is retimed at ck8 before the
word flip-flops (at least 29.5 ps at every receive hand-off, every corner and both wire loads,
docs/receive.md, docs/failures/lane-ss-wire2-receiver.md). The driver with doubled wire load:
the same impedances and ratios, but zout_low at ff 50.0 ohm (D code 7). The channel is off-die
and the same at every corner, so its rows stand at tt only. The logic bench has no corner.

### Where the eye goes at ss: the model's budget

The upper eye at ss, FFE code 1 (tap weight 1/9), from the model's budget at the trained codes
(the lane's own run at ss, `model/budget.md` in its run folder): each row is the opening that
one more effect closes, under peak distortion (the worst pattern), so its remainder is far
below the transistor eye over the lane's PRBS7 pattern (37.3 mV); the model's eye on the
lane's own pattern at those codes is 40.6 mV.

| closure | vertical (mV) | horizontal (ps) |
|---|---|---|
| ideal opening (DC gain times the level step; one UI) | 95.3 | 62.4 |
| levels and FFE tap | 24.5 | 0.0 |
| ISI | 35.3 | 34.5 |
| reflection (the 40 ohm via and the package ends) | 2.4 | 1.2 |
| crosstalk of both neighbours at their worst alignment | 19.6 | 11.8 |
| slicer offset after the logic's trim | 3.2 | -0.9 |
| noise at Q(1e-12) = 7.03 | 2.1 | 1.8 |
| random jitter | 0.0 | 0.9 |
| duty of the strobe (odd against even slicers) | 0.0 | 5.1 |
| delay-step quantisation | 0.0 | 2.9 |
| left at BER 1e-12 | 8.2 | 5.0 |

(The slicer offset's horizontal entry is negative: after the trim the thresholds sit where this
eye is a little wider than at its centre.)

The ISI left after the FFE is mostly the post-cursor tail beyond its one tap: a linear fit
(icdqlink.lane.fit_taps, one pre-cursor and eleven post-cursors, on the run's eye.npz and the
lane's stream) of the lane's pad waveform at ss at the upper eye's best phase (`signoff sim
signoff/icdqlink.toml lane --corner ss --at cwire=1.5e-16` on 2026-12-20, with the receiving
pad's idle driver legs as the driver has them: 37.3 mV x 29.7 ps, 0 errors in 264 bits) gives a
main cursor of 68.0 mV a level step, a pre-cursor of 7.6 mV, a first post-cursor of 0.2 mV (the
FFE takes it) and 9.1 mV in cursors 2 to 11 (docs/attempts/eye-ss-1.md to eye-ss-3.md: three
recorded attempts at the ss eye, from 21.2 mV in release 0.1 to 36.9 mV after them, 37.3 mV
with the redesigned serializer); the duty and the delay step, both of the strobe path, take
most of the timing.

![eye at tt](docs/plots/eye_tt.png)
![eye at ss](docs/plots/eye_ss.png)
![eye at ff](docs/plots/eye_ff.png)
![channel loss](docs/plots/channel_loss.png)

The eye plots are from the three lane runs of that CI run (`python3 benches/plot_eye.py
RUN/eye.npz docs/plots/eye_C.png` on each run folder's eye.npz; `make lane LANE_CORNER=C`
repeats one); the channel's loss is from benches/plot_channel.py (`make channel`).

Not met or not built yet, each with its reason: `signoff/pending`. In short: the eye height at
ss (37.3 mV against 40), the driver's high level at ff (56.2 ohm against 55,
docs/failures/driver-zout-high-ff.md), the strobe line's step evenness at ss and ff, the lane
at ss with doubled wire load (no error, but its eye 34.2 mV against 40), the slicer bench outside the sign-off, the driver's and the slicer's mismatch runs, the pad bench, the
logic's OpenROAD flow, the second circuit fault and the layout fault, the datasheet. Block
notes with their own runs: docs/channel.md, docs/tx_serializer.md, docs/driver.md,
docs/receive.md, docs/strobe.md, docs/model.md, docs/logic.md, docs/training.md,
docs/lane-timestep.md; design failures met on the way: docs/failures/.

## Two commands

On a fresh machine (the tools below on PATH, Python 3.11 or later, `PDK_ROOT` set to the
folder that holds the asap7 kit: there is no default), these two commands do all the set-up:

    make lane    # netlists the leaves, runs the lane at tt (LANE_CORNER=ss or ff for another), writes docs/plots/eye_tt.png
    make test    # the tests of the project's own code (pytest; about 4 minutes alone, mostly the logic's Icarus runs)

`make lane` takes about 10 minutes at one corner on a quiet machine: the model stage (block
simulations, at most three at once, and the logic in Icarus) about a minute, then the transistor
lane, 432 bits simulated in two segments side by side at about 2.5 CPU seconds a bit (the
tt run of both wire loads at once, `signoff sim signoff/icdqlink.toml lane --corner tt`, took 10.0
minutes, docs/failures/lane-cost.md). Other targets: `make logic` (the logic bench), `make synth` (the logic's
synthesis check with Yosys), `make txeye CORNER=ss` (the transmitter's eye bench, a design
bench outside the sign-off), `make design BENCH=NAME CORNER=C` (a design bench at one corner).

`bash .ci/run` is what CI runs: set-up, netlists, then the tests beside `signoff run
signoff/icdqlink.toml` whole (CI waits for both); it prints `signoff/pending` and the CPU time it
used. Measured on clean clones on 8 cores (the last six rows are this configuration: the
lane's payload in two segments side by side, the strobe bench's sweep in three runs side by side,
the tests beside the sign-off, one sign-off job a core):

| run (main at) | sign-off jobs | wall | CPU (user + sys) | note |
|---|---|---|---|---|
| b578e5e | one a core, tests first | 39.7 min | 178 CPU-min | release 0.2's first |
| 102fff9 | one a core, tests first | 35.8 min | 157 CPU-min | |
| 89f5a26 | one a core, tests first | 60.9 min | 245.5 CPU-min | other work on the machine beside it; the doubled-load lanes started 5 to 18 minutes late, behind the strobe and logic benches in the sign-off's queue |
| 38baeb3 | twice the cores, tests beside | 43.8 min | 266.1 CPU-min (**over the 200 allowed**) | every lane started within 4.2 minutes, but some forty processes ran at once at first and the lanes took 36 to 41 minutes |
| db12a39 | one a core, tests beside | 41.4 min | not on record | the landing run of that version (lanes of one segment) |
| 003e30f | one a core, tests beside | **22.0 min** | 154.9 CPU-min | quiet machine; the sign-off's benches 20.6 min, its faults 81 s, the tests 3.6 min beside them; the last lane (ff, doubled load) started at 8.1 min and ended at 20.7 |
| a2ca32e | one a core, tests beside | 29.5 min | 183.0 CPU-min | the redesigned serializer (64 more devices in the lane); a design run of two ngspice processes beside it for most of the run: every process of the CI took longer, the lanes 17 to 24 minutes |
| f83cd15 | one a core, tests beside | 21.2 min | 153.5 CPU-min | the receiver's retiming change too; quiet machine; the sign-off's benches 20.0 min, its faults 66 s; exit 1: one test of the strobe bench failed (it assumed that all three runs start before one fails; corrected since) |
| 454b63d | one a core, tests beside | **20.0 min** | 144.6 CPU-min | that test corrected; quiet machine; exit 0, SIGNOFF OPEN 35 of 54, faults 2 of 2 (61 s), 532 tests passed beside it; every judged figure the same as at f83cd15 |
| 333147c | one a core, tests beside | **17.9 min** | 131.9 CPU-min | README only after 454b63d; `time HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone with nothing beside it (so the lock check N/A); exit 0, SIGNOFF OPEN 35 of 54, faults 2 of 2 (62 s), 532 tests passed; every judged figure the same |

The runs are in docs/failures/ci-lanes-queued-late.md. The six lanes are about 70 % of the run's
CPU, 935 to 1,221 ngspice CPU-seconds each; what one of them costs grows with what else runs on
the machine (about 20 % more with two design processes beside the CI at a2ca32e), so its margin
to the 30 minutes shrinks on a machine that runs other work beside it (29.5 minutes there,
against 20 to 22 quiet).

## Sign-off

The project needs the machine's sign-off command `signoff` (with ngspice 45 and its OSDI
BSIM-CMG, xschem, Icarus Verilog, Yosys, and the ASAP7 kit under `$PDK_ROOT`). `signoff run
signoff/icdqlink.toml` runs every bench at the corners of the specification and holds each
figure to its row; its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every row that failed stands in `signoff/pending`, the list of what is not met
or not built yet, each with its reason. The project writes no check of its own for what
`signoff` checks. Its faults: a logic slip (ZQ step B searching with the polarity of C and D)
caught by the logic bench, and two circuit slips in blocks the model reads (the reference DAC's
decoupling capacitor 50p for 50f; the strobe receiver's self-bias resistors 10Meg for 10k, which
keep the strobe from restarting within the model's strobe run) caught by the model bench's
idle_exit_word_clocks.

## What is where

| folder | what |
|---|---|
| `cells/` | leaf schematics (xschem) and symbols; `cells/finfet/` the project's FinFET symbols |
| `spice/` | the SPICE levels above the leaves, and the bench parts (channel, strobe pair, pads) |
| `rtl/` | the logic: one byte of eight DQ slices (SystemVerilog), `rtl/sources.f` its files |
| `tb/` | the logic's self-checking bench and the lane's top for the logic (Icarus) |
| `model/` | the model: block simulations, peak-distortion analysis, budget, analog views (Python, numpy, scikit-rf) |
| `benches/` | the benches (plain ngspice decks and the Python that runs and measures them); `benches/design.toml` the design benches outside the sign-off |
| `icdqlink/` | the project's measurement code and its glue to ngspice and Icarus (Python) |
| `tests/` | pytest tests; `tests/cases/` the inputs the project wrote; `tests/faults/` the planted faults |
| `signoff/` | the sign-off configuration, the locked limits' copy, the pending list |
| `docs/` | conventions, block notes, the training hand-off, design failures (`docs/failures/`), the ss eye's attempts (`docs/attempts/`), plots |
