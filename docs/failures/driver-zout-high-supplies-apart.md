# driver: high level at 40 to 57 ohm with VDD and VDDQ apart within their ranges

Every figure here is from the schematic (xschem leaves, the SPICE levels above them, ngspice 45
with the kit's BSIM-CMG cards), nominal devices, on the driver bench with the codes that the
logic finds at each condition; nothing is drawn, so nothing comes from a layout. The runs are
listed at the end (R1 to R4).

**Seen.** The specification lets each supply move 5 % either way on its own (the core 0.7 V,
VDDQ 0.5 V) from 0 to 105 C, and the driver's rows hold at every combination of VDD 0.665 /
0.735 V, VDDQ 0.475 / 0.525 V and both temperature ends, at typical, slow and fast. The three
corners tie the supplies together (VDD = 1.4 VDDQ at each), and no bench had set them apart.
With them apart (R1), zout_high left 45 to 55 ohm at 8 of the 24 combinations:

| condition | codes a b c d | zout_high | zout_mid | zout_low | rlm |
|---|---|---|---|---|---|
| typical, 25 C, 0.700 / 0.500 V (the corner) | 14 13 12 10 | 47.93 | 48.46 | 50.20 | 97.41 % |
| typical, 25 C, 0.665 / 0.525 V | 15 17 12 10 | **41.22** | 46.82 | 50.76 | 98.51 % |
| typical, 0 C, 0.665 / 0.525 V | 15 17 12 9 | **40.03** | 45.98 | 51.27 | 98.23 % |
| typical, 105 C, 0.665 / 0.525 V | 16 17 13 12 | **43.99** | 47.43 | 49.58 | 97.95 % |
| typical, 105 C, 0.735 / 0.475 V | 12 11 12 11 | **57.16** | 53.42 | 50.59 | 99.49 % |
| slow, 0 C, 0.665 / 0.525 V | 20 24 17 15 | **40.11** | 46.61 | 50.25 | 98.84 % |
| slow, 105 C, 0.665 / 0.525 V | 22 26 20 16 | **42.69** | 46.80 | 50.51 | 99.81 % |
| fast, 0 C, 0.665 / 0.525 V | 10 12 8 7 | **42.25** | 48.98 | 51.03 | 98.90 % |
| fast, 0 C, 0.735 / 0.475 V | 9 7 8 7 | **56.55** | 51.62 | 50.01 | 96.29 % |
| fast, 105 C, 0.735 / 0.475 V | 10 8 9 8 | **56.03** | 51.07 | 49.40 | 96.68 % |

(VDD / VDDQ; ohm.) Over the 24, zout_mid stayed within 45.98 to 53.42 ohm, zout_low 49.38 to
51.37, rlm at 95.93 % or more, and no ZQ step flagged a failure. Where VDD = 1.4 VDDQ (the
other twelve combinations) every row held.

**Cause.** The calibration holds each level's DC resistance, by resistor ratios against the
300 ohm reference, while the specification's output impedance is the small-signal resistance.
The pull-up legs are NMOS whose source is the pad, so their incremental resistance follows the
gate drive vdd - V(pad) against their drain-source voltage, a share of VDDQ. At the high level
the driver's small-signal resistance over the pull-up side's DC resistance (VDDQ - V2) / I2 was
0.77 at typical, 25 C, nominal supplies; 0.65 with VDD 0.665 V and VDDQ 0.525 V (25 C); 0.86 with
VDD 0.735 V and VDDQ 0.475 V (0 C) (R1's levels and resistances). The references of steps A and
B (zq_ref) were fixed fractions of VDDQ, placed for the ratio where VDD = 1.4 VDDQ, and no step
sensed VDD against VDDQ.

**Fix.** zq_ref's A and B taps each became a node with a resistor to vss, one to vddq and one to
vdd, so that each is a fraction of VDDQ that moves with VDD/VDDQ: tX = VDDQ (fX + bX (VDD/VDDQ -
1.4)), fX the fraction of the string before (so that the three corners' taps, codes and figures
are as they were), bA = 0.105 and bB = 0.1625. C's and D's taps stay fixed fractions (their legs
pull down from vss with the whole vdd on the gate). Both A and B move: B alone would hold the
high level's small-signal 50 ohm but leave the middle level where it was, and the level steps
unequal (R2: with B's tap 2 % of VDDQ lower at typical, 25 C, 0.665 / 0.525 V, zout_high 47.6
ohm and rlm 90.0 %). The slopes come from a sweep (R3) of bA over 0 to 0.18 and bB over 0.08 to
0.24 at the twelve combinations with the supplies apart: every row held for bA 0.07 to 0.11 with
bB 0.16 to 0.17. After the fix (R4) every row holds at all 24 combinations: zout_high 45.36 to
53.31 ohm, zout_mid 47.31 to 51.77, zout_low 49.38 to 51.37, rlm at least 95.93 %; the least
margin is the high level at slow, 0 C, 0.665 / 0.525 V (45.36 ohm), and the next slow, 105 C,
0.735 / 0.475 V (45.58 ohm). One slope serves both ends of VDD/VDDQ, while the ratio's effect is
steeper where VDD is low against VDDQ: that, and the slow corner's high level at 45.8 to 46.8 ohm
where VDD = 1.4 VDDQ, set the margin.

**Runs** (2026-12-22):
- R1: `signoff sim signoff/icdqlink.toml driver --corner tt,ss,ff -j 3 --out DIR` at 831d373 with
  the new rows copied into the locked limits' copy (each corner's own run, its doubled wire load
  and its eight combinations); at typical, 25 C, 0.665 / 0.525 V `signoff sim ... driver --corner
  tt --at vdd=0.665 --at vddq=0.525`.
- R2: the driver bench's Bench (benches/driver.py, nominal) in a design script, not kept, with the
  step references read from zq_ref and then moved by a given share of VDDQ.
- R3: the same script with the comparator taken as offset-free (1 nV, a linear trim table), the
  taps moved by bX (VDD/VDDQ - 1.4), 1,560 runs.
- R4: R1 on the fixed zq_ref (the next commit after 91b653f); every corner's own figures and codes
  the same as in R1 to every printed digit.
