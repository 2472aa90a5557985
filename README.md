# icdqlink

icdqlink is a DQ slice for the DRAM interface of an accelerator's memory controller, in the
GDDR style: single-ended PAM-3 at 16 GBd, which is 24 Gb/s a pin at three bits in two
symbols, on the ASAP7 predictive FinFET models, with a 0.7 V core and a 0.5 V VDDQ. Its
transmitter is an N-over-N driver of six pull-up and six pull-down legs (each an NMOS in
series with a resistor of about 300 ohm) plus 2-tap FFE legs, whose impedance is held at each
of the three levels by a four-point ZQ calibration against one off-die 300 ohm reference. The
receiver (segmented 50 ohm termination, a 6-bit reference DAC per slicer, four half-rate
PMOS-input StrongARM slicers, TSPC 1:4 deserializers) and the forwarded 8 GHz strobe path
(differential driver, receiver, switched-load delay line, dividers) stay plain.

This is release 0.1: the whole lane in transistors at the typical corner. One slice's
transmitter sends PRBS7 through its pad, the project's channel model and the far pad into a
second slice's own terminated receiver, which stands in for the DRAM's.

## Block diagram

```
 bench word (2 GHz)                                                    16 GBd PAM-3
 dh7..0, dl7..0 ─> tx_rail x2 ──────────────────────────> driver ──pad──┐
   (per rail: ser8to2: 8:4 TSPC @2 GHz, 4:2 @4 GHz;         ^ ZQ codes   │ pad_esd 200 fF
    retime2; mux2_hr 2:1 @8 GHz, and a swapped copy        │             │
    one UI later for the FFE legs)                     zq_cal ── 300 ohm │ channel: controller
 bench clocks ─> clkbuf (the IP's own buffers)          (replica legs,   │ package, board trace
                                                         zq_cmp)         │ with a 40 ohm via,
                                                                         │ DRAM package; two
                                                                         │ coupled neighbours
 receiving slice:                                                        v
   pad ─┬─ termination (6 x 300 ohm segments)                        pad_esd 200 fF
        ├─ 4 x strongarm (low/high threshold x even/odd) ─> tspc_deser4 (1:4) ─> q15..q0 @ 2 GHz
        │      ^ refdac6 each (resistor ladder, 0..VDDQ/2)
 strobe: bench 8 GHz ─> strobe_tx ─pads─> strobe_pair ─pads─> dqs_rx: strobe_rx ─> delay_line
        (64 codes, 1.5 to 2.1 ps a step at tt) ─> ck8buf ─> ck8, ck8_b to the slicers; clkdiv2 x2 ─> ck4, ck2
```

Each leaf is an xschem schematic in `cells/`; the levels above are SPICE subcircuits in
`spice/` (tx_rail, ser8to2, driver, leg_drv, zq_cal, dq_tx, dq_rx, tspc_deser4, delay_line,
dqs_rx, dq_slice); the channel and pads are bench parts in `spice/` too. Conventions:
`docs/conventions.md`.

## Results

Every figure below comes from the schematic (xschem leaves netlisted by `make`, the SPICE
levels above them, ngspice 45 with the kit's BSIM-CMG cards; nothing is drawn, so nothing
comes from a layout, and the model is not built yet). They are the figures of `signoff run
signoff/icdqlink.toml` as `.ci/run` ran it on a clean clone on 2026-12-19 (the last of two such
runs; every judged figure was the same in both): the channel, lane, refdac and strobe benches
at the three corners, and the lane again with doubled wire load. A
run of the lane checks 264 payload bits (PRBS7, 176 PAM-3 symbols) after a warm-up of 48
symbols: it shows those bits decoded without error, and proves no bit error rate. The lane
runs with the FFE legs off.

| figure (row) | tt | ss | ff | specification |
|---|---|---|---|---|
| lane: bit errors / bits checked (prbs_errors_typical, prbs_bits_typical, prbs_errors, prbs_bits) | 0 / 264 | 0 / 264 | 0 / 264 | 0 errors in at least 254 bits |
| lane: worst eye height at the slicer input (eye_height at ss) | 32.0 mV | 21.2 mV | 29.3 mV | at least 40 mV at ss (unmet) |
| lane: worst eye width (eye_width at ss) | 25.2 ps | 21.4 ps | 26.4 ps | at least 25 ps at ss (unmet) |
| lane: energy per payload bit, both slices and the strobe path (energy) | 0.150 pJ | 0.126 pJ | 0.184 pJ | at most 0.8 pJ at tt |
| lane: ZQ codes A B C D found by the calibration script | 13 12 12 11 | 20 20 20 19 | 9 7 8 8 | |
| lane: reference codes (low, high) and strobe delay code chosen | 17, 36; 27 | 19, 40; 41 | 15, 31; 21 | |
| lane: ngspice CPU seconds per payload bit simulated (sim_cpu_s_per_bit; with six lanes and other benches sharing 8 cores) | 2.77 | 2.56 | 4.51 (1 ps step) | (the project's benchmark) |
| lane, doubled wire load: bit errors / bits checked (the *_wire2 rows) | 0 / 264 | 100 / 264 | 0 / 264 | 0 errors (unmet at ss) |
| channel: loss at 8 GHz (channel_loss) | 6.00 dB | | | 5.5 to 6.5 dB |
| channel: pulse response against the IFFT of S21 (channel_pulse) | 0.14 % | | | at most 5 % |
| channel: far-end crosstalk of both neighbours at 8 GHz (channel_crosstalk) | -27.2 dB | | | -35 to -20 dB |
| reference DAC: least / greatest step (refdac_step_min, refdac_step_max) | 3.90 / 3.97 mV | 3.46 / 3.73 mV | 4.09 / 4.28 mV | at least 2 / at most 6 mV |
| reference DAC: span, bottom (refdac_span, refdac_bottom) | 98.5 %, 0.0 mV | 98.3 %, 0.0 mV | 98.5 %, 0.0 mV | 95 to 101 %, at most 4 mV |
| strobe: delay range (strobe_range) | 109.2 ps | 169.9 ps | 74.3 ps | at least 70 ps |
| strobe: least / greatest step (strobe_step_min, strobe_step_max) | 1.48 / 2.05 ps | 1.03 / 3.66 ps | 0.91 / 1.28 ps | at least 1 / at most 3 ps (unmet at ss and ff) |
| strobe: duty error (strobe_duty, stretch) | 2.78 ps | 5.54 ps | 1.89 ps | at most 3 ps |

The channel is off-die and the same at every corner, so its rows stand at tt only. The typical
eye (docs/plots/eye_tt.png) is from `signoff sim signoff/icdqlink.toml lane --corner tt`, what
`make lane` runs, whose figures are those of the tt column; the channel's loss is
docs/plots/channel_loss.png (benches/plot_channel.py).

![typical eye](docs/plots/eye_tt.png)
![channel loss](docs/plots/channel_loss.png)

Not met or not built yet, each with its reason: `signoff/pending`. In short: the eye at ss (the
lane runs with its FFE legs off so far), the strobe line's step evenness at ss and ff, the lane
at ss with doubled wire load (docs/failures/lane-ss-wire2-transmitter.md), the driver's and the
slicer's mismatch runs, the pad bench, the model, the logic and its flow, and the four faults.
Block notes with their own runs: docs/channel.md, docs/tx_serializer.md, docs/driver.md,
docs/receive.md, docs/strobe.md; design failures met on the way: docs/failures/.

## Two commands

On a fresh machine (the tools below on PATH), these two commands do all the set-up:

    make lane    # netlists the leaves, runs the lane at the typical corner, writes docs/plots/eye_tt.png
    make test    # the tests of the project's own measurement code (pytest)

`make lane` takes about half an hour: the sign-off's simulation runs the lane at tt twice at
once, with the specification's wire load and with it doubled.

`bash .ci/run` is what CI runs: set-up, netlists, the tests, then `signoff run
signoff/icdqlink.toml` whole, and it prints `signoff/pending`. On a clean clone on 8 cores it
took about an hour on 2026-12-19 (the sign-off's benches 3,584 s, of which the lane at ff,
with its 1 ps time step, is the longest run at about 50 minutes): over the 30 minutes that CI
aims at.

## Sign-off

The project needs the machine's sign-off command `signoff` (with ngspice 45 and its OSDI
BSIM-CMG, xschem, and the ASAP7 kit under `$PDK_ROOT`). `signoff run signoff/icdqlink.toml`
runs every bench at the corners of the specification and holds each figure to its row; its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
row that failed stands in `signoff/pending`, the list of what is not met or not built yet,
each with its reason. The project writes no check of its own for what `signoff` checks. The
CI run above ended SIGNOFF OPEN: 15 of the 54 rows judged passed, and every row that failed
stands in `signoff/pending`.

## What is where

| folder | what |
|---|---|
| `cells/` | leaf schematics (xschem) and symbols; `cells/finfet/` the project's FinFET symbols |
| `spice/` | the SPICE levels above the leaves, and the bench parts (channel, strobe pair, pads) |
| `benches/` | the benches (plain ngspice decks and the Python that runs and measures them) |
| `icdqlink/` | the project's measurement code, calibration script and lane pieces (Python) |
| `tests/` | pytest tests of that code; `tests/cases/` the inputs the project wrote |
| `signoff/` | the sign-off configuration, the locked limits' copy, the pending list |
| `docs/` | conventions, block notes, design failures (`docs/failures/`), plots |
