# The driver over the mismatch run, attempt 1: the ZQ comparator's inputs swapped, each step searched twice

Not kept on main: the work stands on branch p21-zq (commits 8599e4e to b238970, from main at
f5e0432), with its own notes there (docs/driver.md, docs/failures/driver-zq-offset-range.md,
zq-comparator-floating-tail.md, zq-comparator-switch-mismatch.md, driver-bench-cost.md of that
branch). All figures below are from the schematic, ngspice, runs of 2026-12-21 on that branch.

## What was built

- **The comparator** (cells/zq_cmp.sch, 56 FinFETs): the StrongARM with a swap pin (NMOS input
  cross switches, the output's sense inverted, so that out = 1 means zq above vref in both
  states), its input pair drawn as eight 2-fin instances a side, its latch pairs as two 1-fin
  instances a side, and a reset of its tail node. Transmission-gate switches were tried first:
  their own mismatch gave the swapped state an offset of its own (seed 4 with the switches'
  draws only: +1.7 mV straight, +6.4 mV swapped), so NMOS pass devices replaced them. Without
  the tail reset the offset moved with the length of the reset (seed 7 at ss: +16.4 to +18.8 mV).
- **The sequencer** (rtl/zq_seq.sv): each step searched straight, then swapped, the mean code
  kept (a half rounded down); a search that ends at code 0 or 31 sets fail at the end, and the
  sequence still runs every step; 511 word clocks a step before the time-out, 960 word clocks
  for the whole sequence. The zq view held the offset per step and swap state (8 records).
- **The driver bench over the mismatch run** (benches/driver.py): seeds 1 to 32, every FinFET
  of the replica (737) and of the driver (812) with its own delvtrand at SIGNOFF_VT_SIGMA
  (15 mV), copied per instance; the replica's legs at every code in one operating point, the
  references by .op, each seed's comparator at each step and state by a successive-
  approximation transient, the logic in mode zq on each seed's view in Verilator, then the
  seed's driver at its codes (levels and output resistance at 1 MHz).

## What it gave (`signoff sim signoff/icdqlink.toml driver --corner C`, both wire loads)

| corner, wire load | worst seed zout_high (highest) | zout_mid | zout_low | rlm | seeds flagged (a search at 0 or 31) | comparator offset straight, range (sd) | straight + swapped, largest | bench CPU |
|---|---|---|---|---|---|---|---|---|
| tt, 0.15 fF | 37.47 (52.03) ohm | 39.27 ohm | 41.31 ohm | 93.63 % | 21 of 32 | -34.8 to +57.3 mV (17.5) | 19.0 mV | 602 s |
| tt, 0.3 fF | 37.47 ohm | 39.27 ohm | 41.31 ohm | 93.63 % | 22 | -33.3 to +52.7 mV (16.8) | 16.0 mV | 548 s |
| ss, 0.15 fF | 45.24 (52.35) ohm | 45.40 ohm | 46.61 ohm | 95.99 % | 30 | -39.6 to +60.9 mV (18.9) | 19.7 mV | 700 s |
| ss, 0.3 fF | 45.24 (51.50) ohm | 45.54 ohm | 47.40 ohm | 95.91 % | 27 | -38.8 to +59.4 mV (18.7) | 17.7 mV | 739 s |
| ff, 0.15 fF | 32.79 (59.59) ohm | 34.47 ohm | 34.99 ohm | 87.91 % | 16 | -39.3 to +69.4 mV (18.3) | 28.1 mV | 717 s |
| ff, 0.3 fF | 32.79 (59.58) ohm | 35.04 ohm | 35.52 ohm | 91.91 % | 14 | -37.8 to +55.8 mV (17.8) | 17.5 mV | 715 s |

Every row holds at ss; at tt and ff zout_high, zout_mid, zout_low and rlm miss (45 to 55 ohm,
at least 95 %). The searches ran off the range most often at step D (tt: C 5, A 7, D 21, B 5
seeds). A check at half the comparator transient's step (1 ps, seeds 1 to 8 at tt) moved the
offsets by up to 3.9 mV and the figures by up to 1.9 ohm and 2.5 points of rlm (every seed that
moved was out of its rows at both steps).

## Why

- The raw offset, about 18 mV sigma, is set more by the latch pairs' draws than by the input
  pair's (seed 4 at tt: 12.4 mV with only the latch's draws, 4.4 mV with only the input pair's).
  Doubling the latch instances cut it by only a quarter.
- The replica's code range leaves little room at the node: from the nominal code to code 31 the
  node moves about 12 mV at step D at tt, 25 to 31 mV at A, B and C, and about 5 mV at D at ss.
  Swapping and taking the mean cancels the offset only while both searches stay within the
  range; a search cut off at 0 or 31 biases the mean by the part cut off, and the later steps
  calibrate against the biased step.
- The straight and swapped offsets do not cancel exactly (their sum reached 15 to 28 mV): the two
  states see the inputs at common modes an offset apart, and the residual grows with the offset.
- The cost: 0.2 CPU-s a comparator and decision, eight comparators a seed, some ten decisions.

## What comes next

An offset that a DC run measures and that is small against the room: a continuous-time pre-
amplifier ahead of the sampler, its input pair drawn as many parallel instances (each with its
own draw), resistor loads (ideal on this kit, no mismatch), enough gain that the latch's offset
is negligible referred to the input; each seed's offset found by operating points rather than a
transient. Where the room cannot hold it, an offset trim searched ahead of the steps.
