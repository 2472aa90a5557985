# icdqlink

icdqlink is a DQ slice for the DRAM interface of an accelerator's memory controller, in the
GDDR style: single-ended PAM-3 at 16 GBd, which is 24 Gb/s a pin at three bits in two
symbols, on the ASAP7 predictive FinFET models, with a 0.7 V core and a 0.5 V VDDQ. Its
transmitter is an N-over-N driver of six pull-up and six pull-down legs (each an NMOS in
series with a resistor of about 300 ohm), whose impedance is held at each of the three levels
by a four-point ZQ calibration against one off-die 300 ohm reference, and whose 2-tap FFE is
made of the driver's own slices, so that every level keeps its calibrated impedance at every
FFE code. The receiver (segmented 50 ohm termination, a passive RC equaliser ahead of the
slicers, a 6-bit reference DAC per slicer, four half-rate PMOS-input StrongARM slicers with a
4-bit capacitive trim of their own, TSPC 1:4 deserializers) and the forwarded 8 GHz strobe path
(differential driver, receiver, switched-load delay line, dividers) stay plain.

This is release 0.2 and of release 0.3 the receive half and the driver's part: the logic and
the model, the lane at every corner trained by the logic on the model, the receive side over
the mismatch run (the passive receive equaliser, the slicers trimmed by the logic over 32 seeds
at every corner, the model's noise and jitter from the circuit's own devices, the training
centred on the transistor eye), the ZQ comparator's offset trim (a pre-amplifier whose offset
the ZQ sequencer trims before each step's search), the driver over the mismatch run (a design
bench: rlm misses at ff on one seed of 32), the pad's return loss and capacitance on the whole
slice, and the lane's energy split by block and supply. The logic (SystemVerilog, one byte of eight DQ slices on a 1 GHz word
clock) holds the word paths, the PRBS7 generator and checker, the ZQ sequencer, the strobe-delay
training, the per-slicer reference search, the registers and the idle state. The model
(Python, numpy and scikit-rf) takes every parameter from block simulations made in the same
run at the corner, does peak-distortion analysis with a voltage and timing budget, chooses the
FFE code, and writes the analog views on which the logic, simulated in Verilator, finds the ZQ,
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
                                                            zq_pre, zq_cmp) │ with a 40 ohm via,
 driver: per group (A, B pull-up; C, D pull-down) two full legs and three    │ DRAM package; two
 third-legs (driver_leg3), each third-leg on the present symbol or, by its   │ coupled neighbours
 FFE code bit (ffe_sel), on the complement of the previous one               v
 receiving slice:                                                        pad_esd 200 fF
   pad ─┬─ termination (6 x 300 ohm segments)
        └─ rx_ctle (1.3 kohm || 145 fF in series, 7.4 kohm shunt) ─ sin ─┐
             4 x strongarm (low/high threshold x even/odd, 4-bit trim) <─┘ ─> tspc_deser4 (1:4) ─> q15..q0 @ 2 GHz
               ^ refdac6 each (resistor ladder, 0..VDDQ/2)
 strobe: bench 8 GHz ─> strobe_tx ─pads─> strobe_pair ─pads─> dqs_rx: strobe_rx ─> delay_line
        (64 codes) ─> ck8buf ─> ck8, ck8_b to the slicers; clkdiv2 x2 ─> ck4, ck2

 training (every run, every corner):
   block simulations ──> model/ (PDA, budget, FFE choice) ──> analog view ──> rtl/ in Verilator
   (tb/: behavioural replica, slicers, strobe from the view) ──> ZQ, trim, reference, delay codes ──> lane
```

Each leaf is an xschem schematic in `cells/`, its topology and the reasons for its sizes in its
text; the levels above are SPICE subcircuits in `spice/` (tx_rail, ser8to2, driver, leg_drv,
zq_cal, dq_tx, dq_rx, tspc_deser4, delay_line, dqs_rx, dq_slice); the channel and pads are bench
parts in `spice/` too. Conventions: `docs/conventions.md`.

## Results

Release 0.3's receive half, on main at 0f966ed (2026-12-21). Transistor figures come from the
schematic (xschem leaves netlisted by `make`, the SPICE levels above them, ngspice 45 with the
kit's BSIM-CMG cards); nothing is drawn, so nothing comes from a layout. Model figures come from
the model (block simulations of the schematic at the corner, then peak-distortion analysis);
logic figures from the RTL in Verilator (the reset test in Icarus, which sees unknown values). A run of the lane checks 264 payload bits (PRBS7, 176
PAM-3 symbols) in one transient after a warm-up of 16 symbols, at a largest time step of 2.5 ps
(docs/lane-timestep.md: a finer step opens every eye, so these eyes are the smaller ones): it
shows those bits decoded without error and proves no bit error rate.

Where a figure is marked CI it is from the CI run of `bash .ci/run` on a clean clone of main at
8387d3b with a copy of the shared folder beside it and an empty HOME (8 cores, 2026-12-22: exit 0,
SIGNOFF OPEN, spec 50 of 59 with every failing row pending, faults 3 of 3; every lane, pad and
corner figure the same as in the CI run at 60c5184, to the digits printed here); figures marked with a branch are
from `signoff sim signoff/icdqlink.toml BENCH --corner C` runs made while the parts were built
(their runs are in docs/receive.md, docs/training.md, docs/model.md and docs/lane-timestep.md).
The lane runs on every code that the logic found on the model (ZQ, references, strobe delay,
FFE and the slicers' own trims), its neighbours at the alignment that the model finds worst for
the eye's height (the eye is narrower at others: 31.77 ps against 33.97 ps at ss with the
neighbours at the bench's own launch, docs/training.md, "The lane at ss on the logic's trims").
The lane's strobe path carries this one receive half, where a byte's carries eight; with the
other seven on it the strobe reaches the slicers later and the ss codes in the table below give
bit errors (a lane run with the other seven halves' clock load on the strobe, outside the
project's benches and not repeated here): the codes are this lane's, and a byte trains its own.

| figure (row) | source, run | tt | ss | ff | specification |
|---|---|---|---|---|---|
| lane: bit errors / bits checked (prbs_errors, prbs_bits) | schematic, CI | 0 / 264 | 0 / 264 | 0 / 264 | 0 errors in at least 254 bits |
| lane: worst eye at the slicer input (the receive equaliser's output; eye_height, eye_width at ss) | schematic, CI | 42.9 mV x 36.5 ps | **40.7 mV x 33.7 ps** | 37.8 mV x 36.1 ps | at least 40 mV and 25 ps at ss (met); every corner a stretch row (ff 37.8 mV) |
| lane: model against transistor eye height, eye by eye on the lane's checked symbols (model_agreement) | model and schematic, CI | 12.0 % | 10.1 % | 7.8 % | at most 20 % |
| lane: smallest margin of any slicer to its sub-eye's edges at the trained codes, lane / model (printed, not judged) | schematic / model, CI | 11.9 ps, 15.3 mV / 14.6 ps, 20.7 mV | 7.1 ps, 11.8 mV / 14.1 ps, 18.8 mV | 12.7 ps, 13.1 mV / 14.2 ps, 18.7 mV | |
| lane: ngspice CPU seconds per bit simulated (348 bits a run, one ngspice process) | CI | 3.15 | 2.77 | 7.13 | (the project's benchmark) |
| lane: the slicers' own trims that the logic found on the model, slicers 0..3 (the model's view carries the nominal slicers' trim table at the corner) | logic on the model, CI (the lanes' model stages) | 12 12 2 2 | 12 12 4 5 | 9 9 0 0 | |
| lane: the other codes the logic found on the model: ZQ a b c d; references of slicers 0..3; strobe delay; FFE | logic on the model, CI | 14 13 12 10; 12 12 38 38; 26; 1 | 21 22 20 16; 14 14 41 41; 18; 1 | 9 9 8 7; 13 13 33 33; 17; 1 | |
| lane at ss on PRBS15 (seed 0x6ADB, 432 bits checked; `make lane-long`, outside CI) | schematic; equaliser branch (1.25 ps, two segments) | | 0 errors, 43.3 mV x 29.8 ps | | |
| lane: energy per payload bit (energy; its split by block and supply, printed, in docs/energy.md), of the sending slice's transmit half and the receiving slice's receive half (the idle halves' own blocks, which also draw power, are not in the lane) and of the strobe path carrying one receive half | schematic, CI | 0.161 pJ | 0.132 pJ | 0.195 pJ | at most 0.8 pJ at tt |
| slicer: residual offset after trim, worst slicer of the worst of seeds 1..32 (slicer_offset) | schematic, CI | 2.69 mV | 3.55 mV | 3.43 mV | at most 12 mV |
| slicer: the nominal slicer's own trim, least step between successive codes at the pad, the lesser threshold (slicer_trim_step_min) | schematic, CI | 0.836 mV | 0.872 mV | 0.755 mV | at least 0.5 mV |
| model: timing margin at BER 1e-12 (timing_margin, stretch) | model, CI | -0.166 UI | -0.270 UI | -0.116 UI | at least 0.1 UI (stretch, **unmet**: the slicers' own noise closes both eyes at 1e-12; signoff/pending, slicer_noise) |
| model: input-referred noise, the slicers' own devices and the pad (model_noise) | model, CI | 5.26 mV | 6.27 mV | 5.45 mV | stated (2 mV aimed at: three attempts on a double-tail slicer, not kept, docs/attempts/slicer-noise-1.md) |
| model: random jitter of the strobe path's own stages (model_jitter) | model, CI | 0.49 ps | 0.79 ps | 0.35 ps | stated (a lower bound, docs/model.md) |
| model: word clocks from idle exit to error-free traffic (idle_exit) | model and logic, CI | 19 | 22 | 18 | at most 64 |
| driver: output impedance high / middle / low; rlm (nominal, `--nominal`: the 32-seed run is the design bench `make driver-mismatch`, outside the sign-off, signoff/pending driver_mismatch) | schematic, CI | 47.9 / 48.5 / 50.2 ohm; 97.4 % | 46.8 / 48.0 / 50.5 ohm; 99.4 % | 51.0 / 51.8 / 50.0 ohm; 98.9 % | 45 to 55 ohm; at least 95 % (97 % stretch) |
| driver with the supplies apart: every combination of VDD 0.665 / 0.735 V, VDDQ 0.475 / 0.525 V and 0 / 105 C (zout_high_supply_range, zout_mid_supply_range, zout_low_supply_range, rlm_supply_range; nominal, each calibrated by the logic there): zout high / middle / low ranges; least rlm | schematic, CI (docs/driver.md, "The supplies apart") | 45.9-50.8 / 48.3-51.5 / 49.6-51.4 ohm; 96.8 % | 45.4-49.8 / 47.3-50.2 / 50.0-50.6 ohm; 97.5 % | 47.6-53.3 / 49.3-51.8 / 49.4-51.0 ohm; 95.9 % | 45 to 55 ohm; at least 95 % |
| driver over the 32 seeds (each seed calibrated by the logic on its own view; the worst seed): zout high / middle / low ranges; least rlm | schematic, design runs at d14c704 (0.15 fF) | 46.8-52.0 / 48.4-52.3 / 50.1-51.5 ohm; 95.4 % | 45.8-48.0 / 47.8-48.6 / 49.8-50.6 ohm; 97.9 % | 48.9-53.4 / 49.7-52.0 / 49.9-52.4 ohm; **94.7 %** (one seed) | the same rows (docs/attempts/driver-mismatch-3.md) |
| pad: return loss transmitting the middle level / receiving; capacitance at the pad besides the 200 fF (pad_cap; the termination's value) | schematic, CI | 11.52 / 11.60 dB; 22.2 fF (49.9 ohm) | 11.82 / 10.33 dB; 17.9 fF (61.5 ohm) | 11.28 / 11.65 dB; 22.3 fF (39.9 ohm) | at least 8 dB; at most 65 fF (docs/pad.md) |
| reference DAC: least / greatest step; span; bottom | schematic, CI | 3.90 / 3.97 mV; 98.5 %; 0.0 mV | 3.46 / 3.73 mV; 98.3 %; 0.0 mV | 4.09 / 4.28 mV; 98.5 %; 0.0 mV | 2 to 6 mV; 95 to 101 %; at most 4 mV |
| strobe: delay range; least / greatest step; duty error (stretch) | schematic, CI | 109.1 ps; 1.48 / 2.04 ps; 2.80 ps | 168.8 ps; 1.01 / **3.38** ps; 5.52 ps | 74.2 ps; **0.92** / 1.26 ps; 1.99 ps | at least 70 ps; 1 to 3 ps (**unmet at ss and ff**) |
| channel: loss at 8 GHz; pulse against the IFFT of S21; far-end crosstalk | channel model, CI | 6.00 dB; 0.11 %; -27.2 dB | | | 5.5 to 6.5 dB; at most 5 %; -35 to -20 dB |

With every wire load doubled (the `*_wire2` rows; schematic, CI run at 8387d3b): the lane decodes
without error at every corner, 0 / 264 bits each; its eye at tt 42.2 mV x 35.1 ps (0.166 pJ a
bit), at ff 36.9 mV x 36.0 ps, at ss 34.9 mV x 29.3 ps (**eye_height_wire2 unmet**: 40 mV at ss;
docs/attempts/eye-ss-wire2-1.md); the pad's return loss and capacitance 11.44 / 11.54 dB and
24.4 fF at tt, 11.71 / 10.26 dB and 20.1 fF at ss, 11.21 / 11.61 dB and 24.1 fF at ff; the
driver's figures are those of the nominal load. The model's eye there sits 32.8 % above the
lane's at ss (printed, not judged: model_agreement is a row of the nominal wire load), against
12.6 % at tt and 10.5 % at ff: the model does not yet follow the doubled load at ss.

What this part of the release changed, block by block (each with its notes and runs):
- Receive equaliser (cells/rx_ctle.sch; docs/receive.md): 1.3 kohm in parallel with 145 fF in
  series from the pad to the slicers' input, 7.4 kohm shunt: DC gain 0.851, zero 0.84 GHz at
  tt; chosen on the model's block responses at the three corners; in the model (model/ctle.py).
  It took the ss eye from 37.3 to 44.9 mV.
- Slicer (cells/strongarm.sch, an xschem schematic with no generator; docs/receive.md): the matched
  devices drawn as vectored instances of parallel devices, each with its own draw, and a 4-bit capacitive trim at the
  integrating nodes; the logic searches each slicer's trim before its reference, and again at the
  trained delay with the references at their home codes (rtl/dq_train.sv, docs/logic.md step 4b);
  the slicer bench (benches/slicer.py) runs all 32 seeds' four slicers behind their equalisers on
  successive-approximation sources in two or three transients a corner, trimmed by the logic's
  slicer calibration command. Untrimmed offset sigma at the pad about 18 mV (49 mV before). The
  slicer_trim bench (benches/slicer_trim.py, on the slicer bench's decks) measures the nominal
  slicer's trip point at the pad at every code of its own trim, both thresholds, the reference
  held: the trim is monotonic at every corner, least step 0.76 to 0.87 mV (docs/receive.md,
  "The slicer's own trim"). Its own noise (5.26 to 6.27 mV in the model) closes the eyes at BER
  1e-12: a double-tail slicer drawn in its place brought it to 1.20 to 1.50 mV with slicer_offset
  and the trim's rows met, but the lane at ss decoded 7 bit errors in 264 (its decisions near
  balance take most of the half cycle at ss); three attempts, not kept
  (docs/attempts/slicer-noise-1.md; signoff/pending, slicer_noise).
- Model (docs/model.md): the slicers' noise from their own devices (an impulse-sensitivity
  analysis with each device's .noise at its bias, model/noise.py), the strobe path's jitter from
  its own stages, the strobe's duty and phases read once the path has settled, each slicer's own
  sampling instant, the transmit mux's clock-to-q on its real clock load; model_error_pct eye by
  eye on the lane's own checked symbols.
- Training (docs/training.md): at ss the trained delay is the code with the largest margins to
  the slicers' sub-eyes (the lane at the trained code and +-2 codes).
- The CI's cost (docs/failures/ci-cpu.md, which has where the CPU goes; docs/failures/lane-cost.md,
  docs/failures/ci-slicer-bench-cost.md, docs/model.md "CPU of the model stage", docs/strobe.md,
  docs/logic.md "Simulators"): the logic's runs on views in Verilator (the same codes and
  training traces as Icarus; the reset test stays in Icarus, which sees unknown values), the
  driver's power transient a design option, the slicer bench in decks of one seed with each code
  bit on its own 1 kohm; the lane as one transient at 2.5 ps (its time-step
  check in docs/lane-timestep.md) and its model stage without the budget's noise and jitter runs;
  the model stage's block runs shortened (about 420 to 280-350 ngspice s a corner, every figure
  and code within stated tolerances); the slicer bench on the logic's slicer calibration command
  with fewer decisions (12 to 17 ngspice CPU-minutes a corner, from 22 to 30); the strobe bench in
  one run, with shorter settling holds at tt and ff (0.79 and 0.70 of its iterations; ss as it
  was) and only the vectors it reads kept. The slicer's trim fault is among the sign-off's faults again.
  Then: the reference DAC's fault taken out (four faults in all, as the specification has them),
  the receiver fault's long restart run at 2 ps, the lane's transient stopped 0.2 ns short of
  the last word sent; the strobe pair with its loss lumped was tried and left (0.97x of the
  strobe bench's CPU, its least step at ss past its limit).
- Model accuracy (docs/model.md, "Each level's own source resistance"): each driver level into
  the lane's DC load with its own source resistance (model/responses.py, equation (2)); at ff the
  model's high level had sat 3 mV above the lane's.

![eye at tt](docs/plots/eye_tt.png)
![eye at ss](docs/plots/eye_ss.png)
![eye at ff](docs/plots/eye_ff.png)
![channel loss](docs/plots/channel_loss.png)

The eye plots are at the slicer input (the equaliser's output), from the three nominal lane runs
of the CI run at c20950a (`python3 benches/plot_eye.py RUN/eye.npz docs/plots/eye_C.png` on each
run folder's eye.npz; `make lane LANE_CORNER=C` repeats one); the channel's loss is from
benches/plot_channel.py (`make channel`).

Not met or not built yet, each with its reason: `signoff/pending`. In short: the ss eye with
doubled wire load, the strobe line's step evenness at ss and ff, the driver's mismatch run in
the sign-off (three attempts: docs/attempts/driver-mismatch-1.md to -3.md; the third, the ZQ
comparator's offset trim, which is the design, meets every zout row at every corner and rlm at
tt and ss over the 32 seeds, and misses rlm at ff on one seed of 32, 94.73 % against 95 %),
the strobe's mismatch run, the logic's OpenROAD flow, the layout fault, the datasheet, the slicer's own noise (three attempts
on a double-tail slicer, not kept), idle retention on the lane, the logic closed at its clocks. The CI's CPU is over its 200
CPU-minutes (253.8 at 8387d3b, 272.9 at 5b8cc34, 317.0 at 60c5184) and its wall time over the 30 minutes aimed at (55.4, 58.8 and 67.8; below;
signoff/pending, ci_cpu; docs/failures/ci-cpu.md). Block notes with
their own runs: docs/channel.md, docs/tx_serializer.md, docs/driver.md, docs/receive.md,
docs/strobe.md, docs/model.md, docs/logic.md, docs/training.md, docs/lane-timestep.md, and the
lane's energy split by block and supply (printed, not judged) in docs/energy.md; design
failures met on the way: docs/failures/.

## Two commands

On a fresh machine (the tools below on PATH, Python 3.11 or later, `PDK_ROOT` set to the
folder that holds the asap7 kit: there is no default), these two commands do all the set-up:

    make lane    # netlists the leaves, runs the lane at tt (LANE_CORNER=ss or ff for another), writes docs/plots/eye_tt.png
    make test    # the tests of the project's own code (pytest, 1,056 tests at 8387d3b)

`make lane` takes about 15 to 20 minutes at one corner: the model stage (its block runs, at most
three ngspice processes, and the logic's training in Verilator, under a second), then the
transistor lane, 348 bits sent (the transient stops 0.2 ns short of the last) in one ngspice process at 2.2 to 3.1 CPU seconds a bit
(docs/failures/lane-cost.md). Other targets: `make logic` (the logic bench), `make synth` (the logic's
synthesis check with Yosys), `make txeye CORNER=ss` (the transmitter's eye bench, a design
bench outside the sign-off), `make design BENCH=NAME CORNER=C` (a design bench at one corner),
`make lane-long` (the lane at ss on PRBS15, 432 bits checked, outside CI).

`bash .ci/run` is what CI runs: set-up, netlists, then the tests beside `signoff run
signoff/icdqlink.toml` whole (CI waits for both); it prints `signoff/pending` and the CPU time it
used. Measured on clean clones on 8 cores, the last three runs (all three in one configuration:
each lane's payload as one transient of one segment at a 2.5 ps step, the strobe bench's sweep
in one run, the tests beside the sign-off, one sign-off job a core; the runs before them, in
other configurations, are in docs/failures/ci-lanes-queued-late.md):

| run (main at) | sign-off jobs | wall | CPU (user + sys) | note |
|---|---|---|---|---|
| 8c471ff | one a core, tests beside | **53.0 min** | **274.5 CPU-min** (over the 200 allowed) | aaca3fd and a test helper, a run folder's logic image replaced when its sources change, docs; exit 0, SIGNOFF OPEN; spec OPEN, 37 of 54 in 2,134 s; faults 4 of 4 caught in 962 s; 750 tests passed beside it in 4.1 minutes; every judged figure the same as at aaca3fd; the lanes' transients took 853 to 1,097 ngspice CPU-s (783 to 1,058 at aaca3fd): the same work, a different load on the machine |
| 0f966ed | one a core, tests beside | **42.9 min** | **224.2 CPU-min** (over the 200 allowed) | the slicer bench's search closed on each slicer's own trip point, slicer_trim with the trim fault on it (three faults in all), the logic's trims on the lanes, the model stage's third pass, the lane's shorter tail, no reference DAC fault; exit 0, SIGNOFF OPEN; spec OPEN, 38 of 55 in 2,225 s; faults 3 of 3 caught in 271 s; 856 tests passed beside it in 4.2 minutes; nothing beside the clone (docs/failures/ci-cpu.md; signoff/pending, ci_cpu) |
| d52083c | one a core, tests beside | **40.0 min** | **219.6 CPU-min** (over the 200 allowed) | 0f966ed with the slicer's parallel devices as vectored instances, the slicer bench reading its trip points with the model's function, docs; exit 0, SIGNOFF OPEN; spec OPEN, 38 of 55 in 2,135 s; faults 3 of 3 caught in 182 s; 857 tests passed beside it in 5.0 minutes; every judged figure the same as at 0f966ed; nothing beside the clone |
| 9f51004 | one a core, tests beside | **76.6 min** | **293.3 CPU-min** (over the 200 allowed) | the pad bench, the driver's ZQ references centred and its legs' split segments, the lane's energy split; SIGNOFF OPEN; spec OPEN, 46 of 55 in 4,295 s; faults 3 of 3 caught in 209 s; 934 tests passed beside it in 8.6 minutes; its first 40 minutes beside one design run of four processes; nothing beside the clone; its exit status was not captured |
| 60c5184 | one a core, tests beside | **67.8 min** | **317.0 CPU-min** (over the 200 allowed) | the ZQ comparator's offset trim (its pre-amplifier, the sequencer's trim search, the model's ZQ block), the driver bench on the nominal schematic (`--nominal`) with its 32-seed run a design bench, the drivers' decks from a nominal operating point; exit 0, SIGNOFF OPEN; spec OPEN, 46 of 55 in 3,738 s; faults 3 of 3 caught in 253 s; 1,055 tests passed beside it in 5.2 minutes; the six lanes' transients 965 to 2,480 ngspice CPU-s each (the two at ff 2,136 and 2,480); nothing beside the clone |
| 5b8cc34 | one a core, tests beside | **58.8 min** | **272.9 CPU-min** (over the 200 allowed) | 60c5184 with the trim's design run on the model's servo, the trim's code range from the view's, stray logs removed, docs; exit 0, SIGNOFF OPEN; spec OPEN, 46 of 55 in 3,263 s; faults 3 of 3 caught in 185 s; 1,049 tests passed beside it in 4.9 minutes; every driver and lane figure the same as at 60c5184; the lanes' transients 800 to 2,058 ngspice CPU-s each (the same decks: the spread is the machine's); nothing beside the clone |
| 8387d3b | one a core, tests beside | **55.4 min** | **253.8 CPU-min** (over the 200 allowed) | 5b8cc34 with the driver's rows at every combination of the supplies' ends and both temperature ends (24 more runs of the driver bench: the driver's 30 runs 1,028 bench CPU-s, about 14 CPU-minutes more than its six before) and zq_ref's A and B taps moving with VDD/VDDQ; exit 0, SIGNOFF OPEN; spec OPEN, 50 of 59 in 3,070 s; faults 3 of 3 caught in 183 s; 1,056 tests passed beside it in 4.2 minutes; every lane, pad and corner figure the same as at 60c5184; the lanes' transients 711 to 2,005 ngspice CPU-s each; a copy of the shared folder beside the clone |

In the run at d52083c the six lanes' transients took 733 to 1,074 ngspice CPU-seconds each (2.1
to 3.1 s a bit simulated, one process each): 88.1 of its 219.6 CPU-minutes; the slicer bench
11.1 to 11.7 ngspice CPU-minutes a corner (34.4), the model bench 415 to 435 CPU-s a corner
(21.2), slicer_trim 1.6 to 1.8 ngspice CPU-minutes a corner (5.2, and about as much for its
fault's three reruns). The lanes' model stages, the strobe bench, the receiver fault's reruns
and the rest print no CPU of their own: together the remaining 65 or so, against about 30, 22,
8 and 9 in each bench's own runs (docs/failures/ci-cpu.md). At 0f966ed, the same work: 224.2
CPU-minutes, the lanes' transients 96.1 (the machine's load moves a run's CPU by some 10 %).

## Sign-off

The project needs the machine's sign-off command `signoff` (with ngspice 45 and its OSDI
BSIM-CMG, xschem, Verilator with a C++ compiler, Icarus Verilog, Yosys, and the ASAP7 kit under `$PDK_ROOT`). `signoff run
signoff/icdqlink.toml` runs every bench at the corners of the specification and holds each
figure to its row; its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every row that failed stands in `signoff/pending`, the list of what is not met
or not built yet, each with its reason. The project writes no check of its own for what
`signoff` checks. Its faults: a logic slip (ZQ step B searching with the polarity of C and D)
caught by the logic bench; a circuit slip in a block the model reads (the strobe receiver's
self-bias resistors 10Meg for 10k, which keep the strobe from restarting within the model's
strobe run) caught by the model bench's idle_exit_word_clocks (104, 67 and 91 word clocks against
64 at tt, ss and ff); and a slip in the slicer's trim (its top bit's capacitor and its balancing
twin on each other's integrating node) caught by the slicer_trim bench's least step (-7.5, -9.1
and -6.9 mV at tt, ss and ff against at least 0.5 mV on a patched copy, the trim no longer
monotonic; docs/receive.md), 1.1 to 1.5 ngspice CPU-minutes a corner in place of the 32-seed
slicer bench's 12 to 16. The fourth, in the logic's flow, comes with the flow. A second slip
on the model's rows (the reference DAC's decoupling capacitor 50p for 50f) was taken out of the
sign-off: the specification has four faults, and its reruns cost 1.4 times the receiver's
(docs/model.md, "The circuit fault that moves a model row").

## What is where

| folder | what |
|---|---|
| `cells/` | leaf schematics (xschem) and symbols; `cells/finfet/` the project's FinFET symbols |
| `spice/` | the SPICE levels above the leaves, and the bench parts (channel, strobe pair, pads) |
| `rtl/` | the logic: one byte of eight DQ slices (SystemVerilog), `rtl/sources.f` its files |
| `tb/` | the logic's self-checking bench and the lane's top for the logic (Verilator; the reset test in Icarus) |
| `model/` | the model: block simulations, peak-distortion analysis, budget, analog views (Python, numpy, scikit-rf) |
| `benches/` | the benches (plain ngspice decks and the Python that runs and measures them); `benches/design.toml` the design benches outside the sign-off |
| `icdqlink/` | the project's measurement code and its glue to ngspice, Verilator and Icarus (Python) |
| `tests/` | pytest tests; `tests/cases/` the inputs the project wrote; `tests/faults/` the planted faults |
| `signoff/` | the sign-off configuration, the locked limits' copy, the pending list |
| `docs/` | conventions, block notes, the training hand-off, design failures (`docs/failures/`), the ss eye's attempts (`docs/attempts/`), plots |
