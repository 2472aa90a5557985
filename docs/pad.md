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
  "evaluate"** at every corner and both loads, on both pads: 0.47 to 0.79 fF above "even" and
  0.93 to 1.64 fF above "reset" (tables below).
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

From `signoff sim signoff/icdqlink.toml pad --corner C --at cwire=W -j 2 --out DIR`
(C = tt, ss, ff; W = 1.5e-16 and 3e-16, the rows and their `*_wire2` rows), 2026-12-21, branch
p21-pad at 9d13096 (MODEL_PARALLEL=2), one run after the other on a machine shared with other work.
Schematic, ngspice. The ZQ codes are those that the logic found on the model in each run. The
bench CPU is the bench's own children (ngspice and the logic) as it prints it (bench_cpu_s),
and in brackets the user and system time of the whole `signoff sim` command.

| corner | wire | return_loss_tx_db | return_loss_rx_db | pad_cap_ff (tx / rx) | termination_ohm | rx_pad_ohm, tx_pad_ohm | ZQ codes A B C D | bench CPU s (signoff sim user+sys) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.15 fF | 11.48 | 11.60 | 21.62 (21.62 / 18.69) | 49.90 | 49.61, 49.39 | 13 12 12 11 | 189 (191) |
| ss | 0.15 fF | 11.85 | 10.33 | 17.93 (13.26 / 17.93) | 61.45 | 61.07, 48.33 | 20 19 20 19 | 209 (211) |
| ff | 0.15 fF | 11.16 | 11.65 | 23.35 (23.35 / 19.75) | 39.86 | 39.63, 51.38 | 9 7 8 8 | 178 (181) |
| tt | 0.3 fF | 11.39 | 11.54 | 23.84 (23.84 / 20.49) | 49.90 | 49.61, 49.39 | 13 12 12 11 | 190 (193) |
| ss | 0.3 fF | 11.74 | 10.26 | 20.11 (15.95 / 20.11) | 61.45 | 61.07, 48.33 | 20 19 20 19 | 182 (184) |
| ff | 0.3 fF | 11.01 | 11.61 | 25.17 (25.17 / 21.18) | 39.86 | 39.63, 51.38 | 9 7 8 7 | 176 (178) |

Every row is met at every corner and both wire loads: return loss at least 8 dB (least margin
2.26 dB: receiving at ss with 0.3 fF, where the termination is 61.5 ohm), capacitance at most
65 fF (least margin 39.8 fF: transmitting at ff with 0.3 fF). The least return loss sits at 8 GHz,
the top of the band, in every stage: the pad's 200 fF dominate it. termination_ohm is the
termination cell alone (all six segments on, the pad at VDDQ/4 through the 50 ohm port) at
100 MHz; rx_pad_ohm and tx_pad_ohm are the whole pads at 100 MHz at the middle level (the
receiving pad with the equaliser's DC path and the idle legs beside the termination; the
transmitting pad with FFE code 0, the driver with its idle termination and equaliser).

Each state's, FFE code's and level's worst (the bench prints them; "even" is the operating
state of the slicers, "reset" and "evaluate" its bounds):

| corner | wire | state: return loss tx / rx (dB), cap tx / rx (fF) even | reset | evaluate | FFE 0 / 1 / 3 / 7: return loss tx (dB) | level 0 / 1 / 2: return loss rx (dB) |
|---|---|---|---|---|---|---|
| tt | 0.15 fF | 11.50 / 11.63, 20.99 / 18.11 | 11.53 / 11.65, 20.31 / 17.54 | 11.48 / 11.60, 21.62 / 18.69 | 11.535 / 11.517 / 11.497 / 11.477 | 11.659 / 11.633 / 11.604 |
| ss | 0.15 fF | 11.87 / 10.35, 12.74 / 17.45 | 11.89 / 10.37, 12.18 / 16.99 | 11.85 / 10.33, 13.26 / 17.93 | 11.871 / 11.864 / 11.857 / 11.850 | 10.566 / 10.424 / 10.332 |
| ff | 0.15 fF | 11.19 / 11.68, 22.56 / 19.00 | 11.23 / 11.71, 21.71 / 18.27 | 11.16 / 11.65, 23.35 / 19.75 | 11.346 / 11.286 / 11.223 / 11.158 | 11.651 / 11.658 / 11.669 |
| tt | 0.3 fF | 11.42 / 11.56, 23.21 / 19.92 | 11.45 / 11.59, 22.54 / 19.35 | 11.39 / 11.54, 23.84 / 20.49 | 11.453 / 11.435 / 11.415 / 11.395 | 11.592 / 11.567 / 11.537 |
| ss | 0.3 fF | 11.76 / 10.28, 15.43 / 19.64 | 11.78 / 10.30, 14.88 / 19.18 | 11.74 / 10.26, 15.95 / 20.11 | 11.762 / 11.755 / 11.748 / 11.741 | 10.495 / 10.353 / 10.263 |
| ff | 0.3 fF | 11.05 / 11.64, 24.38 / 20.44 | 11.08 / 11.67, 23.54 / 19.71 | 11.01 / 11.61, 25.17 / 21.18 | 11.280 / 11.196 / 11.107 / 11.011 | 11.608 / 11.615 / 11.625 |

The worst stage of every figure is the slicers evaluating: return_loss_tx at FFE code 7 (every
FFE slice on the tap: its B and D third-legs on in place of A and C), return_loss_rx at the high
received level (level 2) at tt and ss and at the low one (level 0) at ff, pad_cap on the
transmitting pad at tt and ff and on the receiving pad at ss. The FFE code moves the
transmitting return loss by 0.02 (ss) to 0.19 dB (ff), the received level the receiving one by
up to 0.23 dB (ss), the slicers' state either by at most 0.07 dB and the capacitance by at most
1.6 fF.

Against what the blocks give alone (design and sign-off runs of 2026-12-21 on this branch): the
driver bench (`signoff sim signoff/icdqlink.toml driver --corner C`, cwire 1.5e-16) gave
driver_cap_mid_ff 9.71 and driver_cap_off_ff 14.23 fF at tt, 2.17 and 13.69 at ss, 9.60 and
14.71 at ff, with ZQ codes 13 12 12 11, 20 19 20 19 and 9 7 8 8, the same codes as this bench's
runs (the driver at the middle level, net of its pull-up legs' inductive source-follower part,
is what makes the transmitting pad at ss 8.4 fF smaller than at tt); the
receive half's design bench `python3 benches/rx_padcap.py --corner tt` gave 9.74 fF with the
termination off and 2.02 fF on, of which the four slicers on the pad 1.40 fF, and 49.89 ohm.
The transmitting pad at tt (21.0 fF in the operating state) is about the driver at the middle
level (9.7), the idle termination off with its slicers taken out (8.3), the equaliser with the
slicers behind it and the pad's wire; the receiving pad (18.1 fF) about the idle driver (14.2),
the termination on (about 0.6), the equaliser and the wire. The sums are estimates from
figures measured apart, not a run.

## Checks of the figures against the bench's own settings

- **A finer frequency grid.** The same bench at ss (the least margin), 317 points in place of 80
  (25 MHz steps, 1 GHz still a grid point), as a design run on the sign-off run's header and
  cells (`env MODEL_PARALLEL=1 SIGNOFF_DIR=DIR SIGNOFF_HEADER=$R/header.spice
  SIGNOFF_NETLIST=$R/cells.spice SIGNOFF_VDD=0.665 SIGNOFF_VDDQ=0.475 SIGNOFF_CORNER=ss
  SPICE_USERINIT_DIR=$OUT/spice python3 benches/pad.py --points 317`, OUT the ss run's
  --out folder and R its run folder under it, 2026-12-21, the bench as at 881301d): return_loss_tx_db 11.8497, return_loss_rx_db
  10.3325, pad_cap_ff 17.9307, every figure the same to the six digits printed as on the
  100 MHz grid (the least return loss stays at 8 GHz, and nothing dips between the points).
- **A halved time step.** The same design run with `--max-step 1.25e-12 --optran-step 1e-12`
  (the state's transient at 1.25 ps in place of 2.5 ps, each stage's operating point at 1 ps in
  place of 2 ps): the same three figures to the six digits printed (201.8 against 301.9 CPU
  seconds for the run). An operating point taken 200 ps after the stage's change in place of
  100 ps moved no stage's .ac response at tt by more than 3.5e-6 of the 1 V source (a design run
  on the bench's tt deck).
- **The slicers' fourth state.** In the first tt run (with "odd" as a fourth state,
  `signoff sim ... pad --corner tt --at cwire=1.5e-16 -j 2 --out DIR`, the bench at
  1d78c49), "odd" gave the transmitting return loss 11.5037 dB against 11.5038 for "even" and
  capacitances 20.96 / 18.12 fF against 20.99 / 18.11; every judged figure of that run was within
  0.0003 dB and 0.01 fF of the three-state run above.

## The termination: not trimmed

The termination is not trimmed: no row needs it, and the one eye that it would move is not
brought to its limit by it.

- **The return loss.** termination_ohm is 49.90 ohm at tt, 61.45 ohm at ss and 39.86 ohm at ff
  (the same at both wire loads), and every return loss row is met with at least 2.26 dB to spare
  (the receiving pad at ss). The least return loss sits at 8 GHz, where the pad's 200 fF and the
  slice's 18 to 25 fF dominate: with five segments at ff (about 47.8 ohm, 6/5 of 39.86) the
  receiving pad's return loss at 8 GHz would be about 11.6 dB, as with six (an estimate from a
  resistor in parallel with the measured capacitance, not a run).
- **What a trim can reach.** The termination is trimmed by its count of segments (six: about
  50 ohm at tt; five: 60; four: 75), so a code can only raise its resistance. At ss, where it is
  23 % high, every segment is on already: no code brings it nearer 50 ohm (a higher one, five
  segments, is tried on the lane at ss below). At tt six segments are nearest 50 ohm. Only at ff
  does a code (five segments) come nearer 50 ohm.
- **The eye at ff.** The lane at ff (`signoff sim signoff/icdqlink.toml lane --corner ff
  --at cwire=1.5e-16 -j 2 --out DIR`, 2026-12-21, branch p21-pad, schematic):
  0 errors in 264 bits, worst eye 36.35 mV x 34.43 ps (the upper eye; lower 38.34 mV), as on
  main (36.35 mV), 1,069 CPU seconds. The same lane on its codes (`--codes` of that run) with
  the receiving slice's termination at five segments (a design run of a copy of the lane bench
  whose only change set the termination's lowest bit to 0; the copy is not kept in the project,
  so the run is not repeatable from it): 0 errors in 264 bits, worst eye 39.66 mV x 34.44 ps
  (the upper eye; lower 42.43 mV), 941 CPU seconds; the smallest slicer margin fell from
  12.4 mV to 3.6 mV, since the references were trained on the model with six segments (a trim
  would be trained with it). The ff eye is a stretch row (eye_height_every_corner, 40 mV), and
  five segments leave it 0.34 mV short; no binding row is at ff.
- **The eye at ss with doubled wire load** (eye_height_wire2, unmet). The lane (`signoff sim
  signoff/icdqlink.toml lane --corner ss --at cwire=3e-16 -j 2 --out DIR`,
  2026-12-21, branch p21-pad, the lane bench as on f5e0432, schematic): 0 errors in 264 bits,
  worst eye 35.41 mV x 30.27 ps (the lower eye; upper 37.14 mV), model_error_pct 28.6, 911 CPU
  seconds. The same copy of the lane bench on that run's codes, five segments (about 74 ohm at
  ss, further from 50 ohm): 0 errors in 264 bits, 37.02 mV x 29.46 ps (lower eye; upper
  37.60 mV), 750 CPU seconds: 1.6 mV higher and 0.8 ps narrower, still short of 40 mV.

So no trim and no termination register were added: no row is met by one, and the return loss
rows need none.

## Runs

All on 2026-12-21, branch p21-pad, schematic, ngspice 45; the worktree's own `make netlist` and
`python3 -m icdqlink.logicsim` first.

| run | what | commit | CPU |
|---|---|---|---|
| `signoff sim signoff/icdqlink.toml pad --corner tt --at cwire=1.5e-16 -j 2 --out DIR` (then ss, ff; and `--at cwire=3e-16`), each with a folder of its own, MODEL_PARALLEL=2 | the figures above | 9d13096 | 176 to 209 s a run (bench_cpu_s) |
| the same at tt, four slicer states, T_RX 1.5 ns, operating points of 200 ps | the fourth state's check | 1d78c49 | 248 s |
| design runs at ss with `--points 317`, and with `--max-step 1.25e-12 --optran-step 1e-12` | the finer grid, the halved step | 881301d | 202 s, 302 s |
| `signoff sim signoff/icdqlink.toml driver --corner tt`, `ss` and `ff` (cwire 1.5e-16) | the driver's own capacitance and codes | the driver bench as on f5e0432 (this branch changes none of its files) | |
| `python3 benches/rx_padcap.py --corner tt` | the receive half's capacitance and termination alone | as on f5e0432 | |
| `signoff sim signoff/icdqlink.toml pad --corner tt --at cwire=1.5e-16 -j 1 --out DIR`, MODEL_PARALLEL=1 | the bench after its decks took their includes from model.decks: 11.477 / 11.6035 dB, 21.6207 fF, as at 9d13096 | 4a76187 | 195 s |
| `signoff sim signoff/icdqlink.toml lane --corner ff --at cwire=1.5e-16 -j 2 --out DIR`, and its five-segment copy on its codes | the eye at ff with six and five segments (section above) | the lane bench as on f5e0432 | 1,069 s, 941 s (ngspice 875 s, 941 s) |
| `signoff sim signoff/icdqlink.toml lane --corner ss --at cwire=3e-16 -j 2 --out DIR`, and its five-segment copy on its codes | the eye at ss with 0.3 fF, six and five segments | the lane bench as on f5e0432 | 911 s, 750 s (ngspice 683 s, 749 s) |

The bench's CPU at every corner and both loads, 176 to 209 s (the ZQ codes' runs and the logic
about 12 to 15 s, slice A's start about 44 s, slice B's about 20 s, the twelve stages of slice A
52 to 74 s and the nine of slice B 43 to 52 s: each stage about 4 to 6 s, set by its operating
point's transient, not by the .ac: four stages with 2 points in place of 80 took the same 15.6 s). Six such runs
in the sign-off's run are about 19 CPU-minutes.
