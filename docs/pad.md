# The DQ pad: return loss and capacitance (rows return_loss_tx, return_loss_rx, pad_cap)

The pad bench, benches/pad.py (bench `pad` of the sign-off), measures the specification's pad
rows (section "How each row is measured", row pad) at the DQ pad of the whole slice: two
instances of the top level dq_slice, both halves present in each, the channel removed, the
200 fF of pad and ESD (spice/pad_esd.sp) on each pad. Every figure here is from the schematic
(xschem leaves netlisted by `make`, the SPICE levels above them, ngspice 45 with the kit's
BSIM-CMG cards); nothing is drawn, so nothing comes from a layout. The ZQ codes are those that
the logic finds on the model at the corner (model.stage.zq_jobs, as the driver bench takes them).

## What the bench simulates

- **Slice A transmits the middle level.** Its ZQ codes are the logic's; its serializer's word
  is h = 1, l = 0 in every bit, so the driver's rails h and h1 sit high and l and l1 low (a
  middle level after a middle level); its termination is off and its receive half (equaliser,
  reference DACs, slicers, deserializers) is present. Its port is 50 ohm to ground at DC, the
  line's far end, which holds the pad at the middle level (about VDDQ/4).
- **Slice B receives.** Its driver's codes are all 0 (every leg segment's gate held at vss by
  its predriver), its termination on at its code (every segment: the code the lane's receiving
  slice runs at; the termination has no register in the logic), its equaliser, references at
  VDDQ/8 and 3 VDDQ/8 on the DAC's ideal steps, the slicers' own trims at the middle code. Its
  port's open-circuit level is 0, VDDQ/2 or VDDQ (the Thevenin source of each level sent), so
  the pad sits at each of the three levels that it receives.
- **FFE as in the lane.** The lane runs on the FFE code that the model chooses at the corner,
  which needs the model's whole set of block simulations. At the middle level after a middle
  level a code's bits only choose which third-legs of each FFE slice are on, and the three FFE
  slices are identical, so the pad's state depends only on how many bits are set: the bench
  measures codes 0, 1, 3 and 7 (every count) and takes the worst, which holds the lane's code.
- **The slicers' state.** In operation, at any instant two slicers evaluate and two are in
  reset (the even slicers evaluate while ck8 is high). The bench holds the receive clocks of
  both slices in that state ("even") and, as the bounds of the slicers' input capacitance, with
  all four in reset ("reset": ck8 and ck8_b low) and all four evaluating ("evaluate": both
  high); every figure is the worst over the three. The fourth held state, ck8 low and ck8_b
  high ("odd"), is the mirror of "even": in the first tt run below (four states) it gave the same
  return loss within 0.001 dB and capacitances within 0.03 fF of "even", and it was dropped to
  save a quarter of the .ac stages. **The state that gives the larger capacitance is
  "evaluate"** at every corner and both loads, on both pads: 0.6 to 0.7 fF above "even" and
  1.1 to 1.3 fF above "reset" (tables below).
- **An operating point of the clocked blocks.** The slice's TSPC and C2MOS stages have no DC
  operating point (docs/failures/rx-tspc-operating-point.md, tx-operating-point.md), so a plain
  .ac cannot run (a first deck's operating point failed: docs/failures/pad-operating-point.md).
  Each slice's state is made as in operation and frozen: a transient from rest in which slice
  A's bench clocks (50 ohm, 15 ps edges, through the IP's own clock buffers) run two periods of
  ck2 and stop, ck low and ck_b high, with the state taken 200 ps later (slice B's clocks are
  held from the start); then, for each stage, every source at its held value, every node started
  at its kept voltage (.ic) and ngspice's transient operating point (100 ps, 2 ps steps) settles
  what the stage changes (the FFE selects, the slicers' clocks, the pad's level) while every
  charge-held node keeps its charge; the .ac runs at that point, 100 MHz to 8 GHz in 100 MHz
  steps (1 GHz one of them). Each stage's operating point is read back and checked: the rails at
  the middle level and the FFE selects as the code sets them, the pad at its level, every leg
  gate of the receiving slice off, the slicers' clocks in the stage's state.

The figures: return_loss_tx_db and return_loss_rx_db, the least -20 log10 |Gamma| against
50 ohm over the band and over the pad's stages (FFE codes and slicer states; received levels
and slicer states); pad_cap_ff, Im(Y)/(2 pi 1 GHz) less the 200 fF, the greater over both pads'
stages. For the record: termination_ohm (the termination cell alone at its code, the pad at the
middle level, 1 / Re(Y) at 100 MHz), rx_pad_ohm and tx_pad_ohm (each whole pad's 1 / Re(Y) at
100 MHz at the middle level), each stage's figures on stderr, each state's, FFE code's and
level's worst, and the ZQ codes. The measurements are icdqlink.padmeas (tests/test_pad_meas.py);
the bench's assembly is tested in tests/test_pad_bench.py.

## Figures (schematic)

RESULTS_TABLE

## Checks of the figures against the bench's own settings

CHECKS

## The termination: not trimmed

TRIM

## Runs

RUNS
