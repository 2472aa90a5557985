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

RESULTS_TABLE

## Two commands

On a fresh machine (the tools below on PATH), these two commands do all the set-up:

    make lane    # netlists the leaves, runs the lane at the typical corner, writes docs/plots/eye_tt.png
    make test    # the tests of the project's own measurement code (pytest)

`bash .ci/run` is what CI runs: set-up, netlists, the tests, then `signoff run
signoff/icdqlink.toml` whole, and it prints `signoff/pending`.

## Sign-off

The project needs the machine's sign-off command `signoff` (with ngspice 45 and its OSDI
BSIM-CMG, xschem, and the ASAP7 kit under `$PDK_ROOT`). `signoff run signoff/icdqlink.toml`
runs every bench at the corners of the specification and holds each figure to its row; its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
row that failed stands in `signoff/pending`, the list of what is not met or not built yet,
each with its reason. The project writes no check of its own for what `signoff` checks.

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
