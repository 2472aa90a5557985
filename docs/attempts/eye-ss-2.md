# Eye at the slow corner, attempt 2: the pull-up legs turned on earlier (predriver output pmos)

Row: the specification's worst PAM-3 eye at the slicer input at the slow corner, at least
40 mV and 25 ps. Figures from the schematic in ngspice (nothing drawn, no layout).

## Why
After attempt 1 (the constant-impedance FFE, code 1, a = 1/9) the eye at ss was 36.7 mV x
28.9 ps with the upper eye the worse (lower 38.1 mV). The fit of its far-pad waveform (see
attempt 1) put the linear part's eye at 40.2 / 39.9 mV (lower / upper): the rest, above all a
high after a low sitting 2.1 mV (worst 4.3 mV) below the linear fit, cost the upper eye about
3 mV. In a driver-only run at ss (50 ohm and 200 fF on the pad, codes 20 20 20 19, FFE code 1)
the pad rose in 15.6 ps (10-90 %, low to high) and fell in 10.9 ps. The pull-up's source is
the pad, so the pad follows its gate to the end of the gate's rise (the predriver's output
pmos charging 48 fins of gate), while a pull-down is fully on early in its gate's rise.

## What was changed
The predriver's output pmos (M5) from 4 to 6 fins (cells/predriver.sch; every full leg, the
replica's too, whose DC operating points do not change). A stronger M5 raises the gate
sooner, and its larger gate makes the NAND's output rise (the gate's fall) a little later:
the legs turn on earlier and off later, so the pad's rising 50 % crossings move ahead of the
falling ones (driver-only run at ss, FFE code 1: 4.0 ps ahead against 2.0 ps with 4 fins).
Tried in the same round: 8 fins (4.9 ps ahead).

## Runs (txeye at ss, FFE code 1, ZQ codes 20 20 20 19; 176 symbols, 264 payload bits)
| predriver M5 | worst eye | lower eye | upper eye |
|---|---|---|---|
| 4 fins (attempt 1) | 36.7 mV x 28.9 ps (upper) | 38.1 mV x 29.9 ps | 36.7 mV x 28.9 ps |
| 6 fins | 37.6 mV x 29.7 ps (lower) | 37.6 mV x 29.7 ps | 37.7 mV x 29.5 ps |
| 8 fins | 37.1 mV x 29.6 ps (lower) | 37.1 mV x 29.6 ps | 37.8 mV x 29.7 ps |
Commands: `signoff sim build/dev/dev_net3.toml tx1 --corner ss` (6 fins) and
`... dev_net2.toml ...` (8 fins): private copies of the sign-off configuration (bench txN =
`python3 benches/txeye.py --save --ffe N`) that point the cells' netlists at a copy of
build/netlist with only predriver.spice's M5 changed; the 6-fin schematic was then committed
and netlisted by `make netlist`.

The same design at the other corners, FFE code 1 (`signoff sim build/dev/dev.toml tx1
--corner tt` and `--corner ff`, the netlists as committed): tt 39.3 mV x 34.9 ps (upper
eye; lower 40.0 mV; ZQ codes 13 12 12 11), ff 34.9 mV x 33.9 ps (upper; lower 38.7 mV; ZQ
codes 9 7 8 7), against release 0.1's lane with the FFE off, tt 32.0 mV x 25.2 ps and ff
29.3 mV x 26.4 ps. Attempts 1 and 3 were run at ss only.

## Result
The two eyes are balanced at ss (37.6 / 37.7 mV): +0.9 mV on the worst eye, still 2.4 mV
short of 40 mV; the width holds (29.7 ps). The fit of this run (tools/eye_isi.py): main cursor 68.4 mV,
pre-cursor 7.6 mV, post-cursors -0.1, 3.4, 2.1, 1.4 mV, ...; linear part alone 40.1 / 40.2 mV.
Re-weighting that fit with a further de-emphasis on either rail (steps of 1/36 of the driver,
finer than the driver can give) predicts no gain on the worst eye beyond 0.6 mV: the tap is at
its best weight, and what is left is the pre-cursor (which a tap on the previous symbol
cannot reach), the long post-cursor tail and the non-linear rest.

## The whole lane at ss with this design
At the time of this attempt the lane bench (benches/lane.py) set the FFE code to 0 and took its
other codes from the project's first method on the transistors; with that one line set to the
design's code 1 (not repeatable from the project as it is now), in a copy run from a private folder through a private copy of the sign-off
configuration that lists the new cells (`signoff sim build/dev/dev_lane.toml lane_ffe1
--corner ss`): 0 bit errors in 264 payload bits checked (PRBS7, 176 symbols), worst eye
37.5 mV x 29.4 ps (the lower eye; upper 37.8 mV), 0.132 pJ a payload bit, ZQ codes 20 20 20
19, reference codes 20 and 39, strobe delay code 43; 2.69 CPU seconds a bit simulated. The
transmitter eye bench's figure above (37.6 mV x 29.7 ps) is within 0.2 mV and 0.3 ps of it.

## Kept
Yes: 6 fins (8 fins gave less).
