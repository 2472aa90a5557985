# Eye at the slow corner, attempt 3: sharper driver edges (faster turn-off in the pre-drivers)

Row: the specification's worst PAM-3 eye at the slicer input at the slow corner, at least
40 mV and 25 ps. Figures from the schematic in ngspice (nothing drawn, no layout).

## Why
After attempt 2 (FFE code 1, predriver output pmos 6 fins) the eye at ss was 37.6 mV x
29.7 ps, both eyes within 0.1 mV. Driver-only runs at ss (50 ohm and 200 fF on the pad,
codes 20 20 20 19; gate timings at FFE code 0, pad edges at FFE code 1) showed where the
pad's edges lose time: each leg turns off late. At a
rising edge the full D legs' gates fell through a third of vdd 13 ps after the full A legs'
gates rose through it, and the D third-legs 6 ps later still (predriver_s's 1-fin NAND pmos
raising its output), so the pull-downs fight the pull-ups through the edge. A predriver's
turn-off is its NAND's output rising through one pmos (2 fins; 1 in predriver_s) into the
output inverter's gate. With that pmos at 3 fins (2 in predriver_s) the same run gave pad
edges of 12.5 ps (10-90 %, low to high) and 9.7 ps (high to low) against 16.5 and 11.0 ps,
and 10.0 / 7.6 ps against 13.5 / 9.1 ps for the upper eye's steps, but the rising edges no
longer led the falling ones (0 ps against 4 ps), which attempt 2 had found to be worth
balancing the eyes; so the output pmos went to 8 fins (3 in predriver_s) as well, which gave
the same sharp edges with the rising ones 1.5 to 2.5 ps ahead.

## What was changed (a private netlist copy; not committed)
predriver: M1 (the NAND's data pmos) 2 -> 3 fins, M5 (output pmos) 6 -> 8 fins;
predriver_s: M1 1 -> 2 fins, M5 2 -> 3 fins. drv_inbuf unchanged. (A first variant of this
round, drv_inbuf's second and third stages 1.5 times larger with predriver_s's M5 at 3 fins,
made the rails 3 ps earlier but the pad's edges slower in the driver-only run, 18.5 / 12.0 ps,
and was not run on the channel.)

## Run (txeye at ss, FFE code 1, ZQ codes 20 20 20 19; 176 symbols, 264 payload bits)
`signoff sim build/dev/dev_net6.toml tx1 --corner ss`: a private copy of the sign-off
configuration (bench txN = `python3 benches/txeye.py --save --ffe N`) that points the cells'
netlists at a copy of build/netlist with the four device lines above changed.

| design | worst eye | lower eye | upper eye |
|---|---|---|---|
| attempt 2 (kept) | 37.6 mV x 29.7 ps (lower) | 37.6 mV x 29.7 ps | 37.7 mV x 29.5 ps |
| attempt 3 | 36.4 mV x 27.9 ps (upper) | 38.4 mV x 29.8 ps | 36.4 mV x 27.9 ps |

The fit of the far-pad waveform (tools/eye_isi.py, as in attempt 1) shows why: the linear response hardly moved
(main cursor 68.8 mV against 68.4, pre-cursor 7.4 against 7.6, post-cursors 0.1, 3.5, 2.1 mV):
the channel, not the driver's edge, sets the far-pad pulse, so sharper edges at the near pad
buy nothing there. The non-linear rest grew (3.26 mV rms against 2.96; a high after a low
2.2 mV below the linear fit, worst 5.2 mV), as the rising edges' lead over the falling ones
shrank: the upper eye lost 1.3 mV.

## Kept
No: the design stays at attempt 2. Failure note: docs/failures/eye-sharper-edges.md.

## Where the row stands after three attempts
Best at ss: 37.6 mV x 29.7 ps on the transmitter eye bench (attempt 2, FFE code 1); the width
meets 25 ps, the height misses 40 mV by 2.4 mV. What is left, from the fits: a pre-cursor of
7.6 mV against a 68.4 mV main cursor, which a 2-tap FFE on the previous symbol cannot reach
(the driver's inputs are the current and the previous symbol only; a pre-cursor tap in place
of the post-cursor one predicted less, 36.4 against 38.3 mV on release 0.1's waveform), a
post-cursor tail of about 10 mV in all from the second cursor on, and 3 mV rms of crosstalk and
non-linear rest. Re-weighting the fit with any tap weights on either rail in steps of 1/36 of
the driver (finer than it can give) predicts at most 38.3 mV. The eye scales with the swing:
40 mV needs about 6 % more of it, which the levels cannot give while each level's impedance
is held at 50 ohm (the high level sits at 210 mV of VDDQ/2 = 237.5 mV at ss, where the
calibration puts the pull-ups' small-signal resistance at 50 ohm; docs/failures/driver-pullup-rho.md).
