# driver: high level at 56.2 ohm at ff after calibration

Every figure here is from the schematic (xschem leaves, the SPICE levels above them, ngspice 45
with the kit's BSIM-CMG cards); nothing is drawn, so nothing comes from a layout. The runs are
listed at the end (R1 to R6).

**Seen.** The driver bench (R1; nominal, no mismatch draw) calibrated and measured:

| corner | codes A B C D | zout_high | zout_mid | zout_low | rlm |
|---|---|---|---|---|---|
| tt (both wire loads) | 13 12 12 11 | 50.43 ohm | 49.67 ohm | 49.03 ohm | 98.53 % |
| ss (both wire loads) | 20 19 20 19 | 49.23 ohm | 48.56 ohm | 48.81 ohm | 98.51 % |
| ff | 9 7 8 8 | **56.15 ohm** | 51.77 ohm | 48.08 ohm | 95.82 % |
| ff, cwire 0.3 fF | 9 7 8 7 | **56.15 ohm** | 51.77 ohm | 50.01 ohm | 95.82 % |

zout_high at ff is over the specification's 55 ohm at both wire loads; rlm at ff is under the
97 % stretch. (An earlier version of this note gave ss codes 20 20 20 19 and ss figures of 48.6 /
48.6 / 48.7 ohm: those came from the transistor calibration script that the bench no longer
uses; the bench's codes at ss are 20 19 20 19, as above.)

**Cause.** Three things, measured apart (R2 to R4).

1. *The search's rounding at ff.* The ZQ search ends at the last code on the weak side of its
   threshold (vref less the comparator's offset). Where each threshold falls between two codes,
   from the zq view of the ff run (v(zq) from the view's leg resistances, as the logic's
   behavioural replica computes it, each step at the codes the earlier steps found): C at 8.32,
   A at 9.45, D at 8.02, B at 7.90. B lost 0.90 of an LSB and A 0.45. At tt the same reading
   gives C 12.29, A 13.56, D 11.69, B 12.37, and at ss 20.65, 20.46, 19.79, 19.72. The references'
   half-LSB moves (zq_ref) are sized at tt; an LSB in v(zq) is about 1.8 times tt's at ff (C
   6.8 mV against 3.6 mV), so at ff the moves no longer centre the result. At the ff codes one LSB
   is a large share: the same drivers measured at neighbouring codes (R2) give zout_high 53.34 ohm
   at 9 8 8 8 (rlm 98.66 %), and 10 7 9 8 gives 53.67 / 47.88 / 46.47 ohm (one code more in A and
   C moves zout_mid by 3.9 ohm).
2. *Step B amplifies C's error.* Step B balances one A and one B leg and the 300 ohm reference
   (pulling up) against three C legs, so the pair's conductance takes C's relative error times
   (1/300 + G_pair) / G_pair, about 1.64; step A passes C's error into A times about 1.39. A C leg
   weak by a share x of an LSB at ff (one LSB of C there is 7.3 % of the leg: 296.5 ohm at code
   8, 276.3 at 9, in the view) therefore raises zout_high by about 1.64 x 7.3 % x x; the low
   level, 3 C and 3 D calibrated together, keeps none of it.
3. *Step B's C legs sit at VDDQ/2.* In step B the C legs carry about VDDQ/2, not the VDDQ/4 at
   which step C set them, and a C leg's DC resistance rises with its voltage: in the model's own
   zq view, a C leg at the calibrated code is 3.7 % (tt, code 12), 2.0 % (ss, code 20) and 5.3 %
   (ff, code 8) more resistive at step B's point than at step C's (zq_r B c k against zq_r C c k).
   The transistor's share of the leg is largest at ff (the resistors are 0.8 times nominal), so
   the effect is largest there, and B is set weakest there. With continuous codes (R3: each leg
   a resistor and one device of a real number of fins, each step's fins where v(zq) + offset =
   vref) the present references give zout_high 49.08 / 47.92 / 51.65 ohm and zout_mid 48.35 /
   47.63 / 49.50 ohm at tt / ss / ff (rlm 96.9 / 98.2 / 95.7 %); with step B's C legs replaced
   by an ideal resistor equal to their resistance at step C's point, zout_high becomes 46.71 /
   46.80 / 47.86 ohm: the corner spread of the high level falls from 3.7 to 1.15 ohm, so step B's
   C legs make most of it (the references would then be moved to centre it).

A finer LSB alone does not remove these. The legs need from 23.2 fins-worth (D at ff) to 63.1 (A
at ss) (R3), a ratio of 2.7, which the 5-bit binary code must span with margin; with the ss
codes kept under about 28 of 31, the LSB can shrink from 3 fins to about 2.25 fin-equivalents
(1.33 times finer; below 3 fins the third-legs need stacked devices to stay an exact third), and
the references' half-LSB moves must then be sized again. The search's rounding and step B's gain
on C remain.

**Over the mismatch run (a design check, R4).** With a 15 mV delvtrand on every FinFET of every
replica leg and every driver leg, seeds 1 to 16, each seed searched again on its drawn replica
(the comparator's own mismatch not drawn):

| corner | zout_high, calibrated per seed | at the nominal codes | rlm per seed | rlm at the nominal codes | B codes found |
|---|---|---|---|---|---|
| tt | 49.11 to 53.52 ohm | 50.26 to 50.53 ohm | 94.93 to 99.92 % | 97.72 to 99.19 % | 10 to 13 |
| ss | 47.78 to 51.64 ohm | 49.07 to 49.31 ohm | 95.86 to 99.95 % | 97.90 to 99.04 % | 16 to 21 |
| ff | 50.91 to 56.23 ohm | 56.01 to 56.23 ohm | 94.73 to 99.11 % | 94.73 to 96.59 % | 7 to 9 |

zout_mid and zout_low moved by 0.7 ohm or less from their nominal figures, apart from zout_low
at ff, where D's marginal decision (its threshold at 8.02) moved it by up to 2.0 ohm. The
driver's own mismatch at fixed codes moves the output resistances by 0.3 ohm or less but rlm by
up to 1.1 points (ff). The spread of zout_high comes
from B's code, which moves by up to 3 codes: step B rests on one A leg and one B leg of the
replica, each carrying its segments' whole draws (a leg at code 12 is two devices, 15 mV each,
about 11 mV of threshold for the leg).

**Fix, in part.** Two changes, each within the driver's leg and its references; what stays
open rests on the replica's structure (spice/zq_cal.sp), its comparator and its search.
- The references B, D and A moved to centre each level over the corners (zq_ref's text: B at
  plus 1.85 % of its base value instead of 0.34 %, D plus 0.93 % instead of less 1.05 %, A plus
  1.93 % instead of 1.1 %; C as it was). R5: zout_high 47.93 / 47.42 / 53.34 ohm at tt / ss / ff,
  zout_mid 49.67 / 48.56 / 51.77, zout_low 50.20 / 49.90 / 50.01, rlm 98.61 / 99.16 / 98.66 %,
  codes 13 14 12 10 / 20 22 20 17 / 9 8 8 7, the same at both wire loads. The high level at ff is
  3.3 ohm above 50 and ss's 2.6 below: the corners' spread from step B (item 3) and ff's coarse
  B step (2.8 ohm a code) leave no better centre for one set of taps. With these references alone
  the same 16-seed check (R4 on R5's runs) still reached 56.23 ohm at ff (B at 7 in 2 seeds of 16).
- The legs' two largest segments drawn as parallel devices (driver_leg's text: M4 as four 12-fin
  devices, M3 as two; the third-leg likewise), each with its own draw, for the smaller sigma of
  the larger device: the leg's threshold sigma at code 12 falls from 11.2 to 8.7 mV, at code 20
  from 12.4 to 6.7 mV, at code 8 from 15 to 10.6 mV; no nominal figure moves. With both changes
  the 16-seed check (R6) gave:

| corner | zout_high, calibrated per seed | zout_mid | zout_low | rlm | B codes found |
|---|---|---|---|---|---|
| tt | 47.84 to 49.13 ohm | 49.59 to 49.76 ohm | 50.13 to 50.25 ohm | 98.14 to 99.92 % | 13 to 14 |
| ss | 46.77 to 47.90 ohm | 47.89 to 48.62 ohm | 49.78 to 50.00 ohm | 98.11 to 99.90 % | 21 to 23 |
| ff | 50.90 to 53.43 ohm | 51.68 to 51.98 ohm | 49.93 to 50.08 ohm | 98.22 to 99.22 % | 8 to 9 |

  (the comparator's own mismatch not drawn; 16 seeds, not the specification's 32). Cost: 4 more
  FinFETs a leg, 160 more in the lane's two drivers (2,709 before), whose CPU follows its FinFET
  count. Splitting every segment into 3-fin devices (26 more a leg) narrowed the spread further
  in the same check on the earlier references (zout_high 50.38 to 51.97 ohm at tt, 48.58 to 49.27
  ohm at ss over 16 seeds, against 49.11 to 53.52 and 47.78 to 51.64 unsplit); not taken, for its
  cost in the lane.

What would close the rest, none tried here: step B on more A and B legs of the replica (the
pair's mismatch averaged, C's gain below 1.64) with pull-downs whose resistance at VDDQ/2 is
known (R3: an ideal pull-down in step B leaves 1.15 ohm of corner spread); a search that ends at
the nearest code, or references sized again once the comparator's offset (0.5 to 1 mV in the
model now) is settled: these references are sized on the present comparator, and a change of
its offset moves results by up to an LSB. A finer LSB (2.25 fin-equivalents with stacked LSBs)
would take about a quarter off each rounding step and needs the references sized again with it.

**Runs** (2026-12-21; the design of the project's commit f5e0432):
- R1: `signoff sim signoff/icdqlink.toml driver --corner C --out DIR` for C = tt, ss, ff (each
  runs both wire loads); the zq view of each run is DIR/spec/driver/C/zq/view_zq.txt.
- R2: `python3 tools/zq_chain.py mismatch RUN --seeds 0 --codes A,B,C,D`, RUN =
  DIR/spec/driver/C: the driver's legs alone at fixed codes (gates at their rails; seed 0 draws
  nothing and gives the bench's figures at its codes: 56.155 / 51.768 / 48.081 ohm and 95.822 %
  at ff).
- R3: `python3 tools/zq_chain.py continuous RUN` and the same with `--ideal-step-b-pulldown`.
- R4: `python3 tools/zq_chain.py mismatch RUN --seeds 1-16 --codes A,B,C,D` (the corner's
  nominal codes); the parallel-instance variants under "Fix, in part" ran the same
  command on copies of RUN whose cells.spice had driver_leg and driver_leg3 rewritten with split
  segments (not held by the project).
- R5: R1 on the references of this fix (a copy of the project with the new zq_ref and the legs
  unsplit; every figure of R6's bench runs within 0.01 %).
- R6: R1 and R4 on the project with both changes (R4 with the new nominal codes 13,14,12,10 /
  20,22,20,17 / 9,8,8,7).
- The lane with both changes: `signoff sim -j 1 signoff/icdqlink.toml lane --corner C --at
  cwire=1.5e-16` at ff and ss: 0 errors in 264 bits at both; worst eye 38.0 mV x 37.0 ps at ff
  and 40.2 mV x 32.9 ps at ss (36.4 mV x 34.4 ps and 41.1 mV x 34.0 ps before, CI runs at
  0f966ed and d52083c). A copy with D's tap at its earlier value (the rest as here) gave 40.5 mV
  x 33.0 ps at ss: D's move costs 0.3 mV of the ss eye, and the rest is B's by elimination (A's
move changed no code, and the split segments leave the driver bench's figures as they were).
