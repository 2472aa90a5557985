# Eye at the slow corner, attempt 1: a constant-impedance 2-tap FFE from the driver's own slices

Row: the specification's worst PAM-3 eye at the slicer input at the slow corner, at least
40 mV and 25 ps (icdqlink:spec:eye_height, icdqlink:spec:eye_width). Every figure here is from
the schematic (xschem leaves, the SPICE levels above them, ngspice 45 with the kit's BSIM-CMG
cards): nothing is drawn, so nothing comes from a layout.

## The bench, and the starting point
`make txeye CORNER=ss` (= `signoff sim benches/design.toml txeye --corner ss`) runs
benches/txeye.py: ZQ calibration on the replica at the corner, then one transient of slice
A's dq_tx through the channel (both neighbours driven as in the lane) into the far pad's real
load (slice B's dq_rx with the termination on, its idle driver legs, the 200 fF), PRBS7 coded
three bits to two symbols as the lane codes it, and both eyes measured at the far pad with
icdqlink.eye over the lane's own 176 checked symbols (264 payload bits). The runs below used a
private copy of the sign-off configuration that adds `--save --ffe N` to the same command
(the waveforms kept for the analysis below); the bench and its figures are the same.

Release 0.1's driver, FFE off, txeye: ss 21.2 mV x 21.5 ps (upper eye; lower 32.5 mV),
tt 32.0 mV x 25.4 ps (upper; lower 37.7 mV). The lane gave ss 21.2 mV x 21.4 ps, lower
32.4 mV, and tt 32.0 mV x 25.2 ps: the bench stands for the lane's eye within 0.1 mV and
0.2 ps at both corners, at about a third of its cost (about 18 minutes a run at ss on one
core, with the ZQ calibration).

## Where the eye went (ss, release 0.1's driver, FFE off)
A least-squares fit of the far-pad waveform, at each of 64 phases of the UI, to a constant
plus the symbol values (0, 1, 2) at cursors -2 .. +11 (`python3 tools/eye_isi.py
RUN/txeye.npz`, icdqlink.isi, on the waveform that the bench saves in its run folder RUN)
gives, at the upper eye's best phase, per symbol step:
main cursor 79.0 mV; pre-cursor 9.2 mV; post-cursors 9.1, 4.2, 2.7, 1.8, 1.0, 1.1 mV, ... .
The rest of the waveform (neighbours' crosstalk and everything non-linear) is 3.0 mV rms.
The eye of the fitted linear part alone is 31.1 / 26.5 mV (lower / upper) against 32.4 /
21.2 mV measured: the non-linear part costs the upper eye about 5 mV. It shows by transition:
a high after a low sits 1.8 mV (worst 4.9 mV) below the linear fit, a middle after a middle
2.8 mV (worst 7.0) above it: the pull-up legs' slower rising edges (pad 10-90 % rise 20 ps
against a 14 ps fall, from a driver-only run at ss into 50 ohm and 200 fF; the pull-up's
source is the pad, so the pad follows its gate to the end of the gate's edge, while a
pull-down is fully on early in its gate's edge).
So the eye is mostly linear ISI: the first post-cursor alone is as large as the pre-cursor,
and 79 mV of main cursor carries about 32 mV of ISI in all (sum of the cursors' magnitudes).
Re-weighting the fitted response with an ideal constant-impedance de-emphasis of weight a,
x' = (1 - a) x[n] + a (2 - x[n-1]) (icdqlink.isi.predict with bh = bl = a/2; a first
version of that script, with the same fit, gave these figures), predicts at ss (worst eye, the
non-linear rest kept):
a = 0.05: 28.9 mV; 0.111: 38.3 mV (lower 41.3); 0.15: 39.7 mV; 0.222: 33.6 mV; 0.333: 16.2 mV.
A pre-cursor tap in its place (x[n+1], the same first script) predicted less (36.4 mV at 0.111).

## What was changed
The FFE of release 0.1 (two extra legs on the previous symbol, additive, uncalibrated; see
docs/failures/eye-ffe-additive-legs.md) was replaced by a segment split of the main legs, as
the SST transmitter reference does its pre-emphasis with driver slices (section II.A) and its
impedance control by the number of slices (section II.B):
- In each group (A, B, C, D) the third full leg is replaced by three third-legs: new leaf
  driver_leg3 (450 ohm, segments 16/8/4/2/1 fins: at any code a third of a full leg's
  current, so the group's ZQ code sets it), each with five new predriver_s (a pre-driver sized
  for a third of the load) and a new ffe_sel (two pass gates on a static select).
- FFE code bit k turns FFE slice k (an A and a D third-leg on h, a B and a C third-leg on l)
  from the current symbol's rails to the complement of the previous symbol's: A on with not
  h1, D with h1, B with not l1, C with l1. Every slice still pulls up or down, so the output
  impedance is the six calibrated slices' whatever the code, a middle after a middle stays at
  VDDQ/4, and a = n/9 for n bits set (0.111, 0.222, 0.333).
- The ports of the driver and of dq_tx are as they were; the ZQ replica is unchanged (full
  legs); the pad sees 12 legs' worth of devices where it saw 14.
Files: spice/driver.sp, cells/driver_leg3.sch, cells/predriver_s.sch, cells/ffe_sel.sch
(and their symbols).

## Runs (txeye, schematic; 176 symbols, 264 payload bits in the eye)
| corner | FFE code (a) | worst eye | lower eye | upper eye | ZQ codes a b c d |
|---|---|---|---|---|---|
| ss | 1 (0.111) | 36.7 mV x 28.9 ps (upper) | 38.1 mV x 29.9 ps | 36.7 mV x 28.9 ps | 20 20 20 19 |
| ss | 3 (0.222) | 35.3 mV x 32.5 ps (upper) | 35.5 mV x 28.6 ps | 35.3 mV x 32.5 ps | 20 20 20 19 |
Commands: `signoff sim build/dev/dev.toml tx1 --corner ss` and `... tx3 ...`, where build/dev/dev.toml is
the private copy described above (bench txN = `python3 benches/txeye.py --save --ffe N`).

The width now meets the specification's 25 ps at ss; the height misses 40 mV by 3.3 mV. The
fit of the FFE run (code 1) shows the first post-cursor gone (0.2 mV), the pre-cursor at
7.4 mV against a main cursor of 68.4 mV, the later post-cursors 3.4, 2.1, 1.4 mV, and the
non-linear rest still costing the upper eye about 3 mV (linear part alone 40.2 / 39.9 mV).

## Kept
Yes: the FFE structure is kept (the width is met at ss, the height is up by 15.5 mV), with
code 1 as the design's FFE code. The height is still short: attempt 2.
