# Driver and four-point ZQ calibration

The N-over-N PAM-3 driver of one DQ slice, its replica calibration and the driver bench.
Every figure here is from the schematic (xschem leaves and the hand-written SPICE levels
above them) in ngspice 45 with the ASAP7 BSIM-CMG cards; nothing is drawn, so nothing comes from
a layout. The figures are nominal (no mismatch run yet).

## Blocks and ports
| block | kind | ports (in order) |
|---|---|---|
| predriver | leaf | d en g vdd vss |
| driver_leg | leaf | top bot g4 g3 g2 g1 g0 vss |
| drv_inbuf | leaf | d t c vdd vss |
| driver_leg3 | leaf | top bot g4 g3 g2 g1 g0 vss |
| predriver_s | leaf | d en g vdd vss |
| ffe_sel | leaf | a b s y vdd vss |
| zq_cmp | leaf | inp inn ck out vdd vss |
| zq_ref | leaf | vref_sel1 vref_sel0 vref vdd vddq vss |
| leg_drv | SPICE (spice/leg_drv.sp) | top bot d c4 c3 c2 c1 c0 vdd vss |
| driver | SPICE (spice/driver.sp) | h l h1 l1 zq_a4..zq_a0 zq_b4..zq_b0 zq_c4..zq_c0 zq_d4..zq_d0 ffe2 ffe1 ffe0 pad vdd vddq vss |
| zq_cal | SPICE (spice/zq_cal.sp) | zq vref_sel1 vref_sel0 cal_en pu_a pu_a2 pu_b pd_c2 pd_d zq_a4..zq_a0 zq_b4..zq_b0 zq_c4..zq_c0 zq_d4..zq_d0 ck out vdd vddq vss |

zq_cal takes one-hot step enables (cal_en, pu_a, pu_a2, pu_b, pd_c2, pd_d) in place of a
2-bit step select: the ZQ sequencer sets them per step (icdqlink/zq.py lists them). The off-die
300 ohm reference runs from the pin zq to vddq. out = 1 when zq is above the selected reference.
Every level's topology and the reasons for its sizes are in the comments of its file.

## How the calibration lands at four points
Described in full in spice/zq_cal.sp. In short: C is set first against the 300 ohm alone
(three C legs, zq near VDDQ/4, each C leg at the middle level's point); A against the 300 ohm
and twelve C legs (zq near VDDQ/4, A at its middle-level point); D with C near 0 V (six
pull-down legs against the 300 ohm, zq near VDDQ/7); B with A against 300 ohm and three C legs
(zq near VDDQ/2, the high level's point). The pull-up legs' small-signal resistance is 0.76 to
0.88 of their DC resistance (their source is the pad), so the references are placed where every
level's small-signal resistance is 50 ohm with equal level steps (see docs/failures/driver-pullup-rho.md);
each is moved half an LSB so that the search ends at the nearest code.

## Runs
The driver bench, `python3 benches/driver.py`, is a command bench; it was run through a
private sign-off configuration (`signoff sim build/dev/driver.toml driver --corner tt`) and,
for the corner runs, outside the sign-off with a header equal to the sign-off's
(icdqlink.spice.design_header) and the same environment variables. Each run calibrates
(20 comparator decisions, one transient each) and then measures; FFE off.

Driver bench, nominal, final design (3 fins an LSB, three A legs in step A, 1 pF on vref).
Every row is from `signoff sim build/dev/dev.toml driver --corner C` (a private configuration
that adds the driver bench to the project's own; each such run also ran the doubled wire load,
cwire = 0.3 fF, whose figures moved by less than 0.1 ohm but for zout_low at ff, 50.0 ohm).

| corner | zout_high | zout_mid | zout_low | rlm | codes a b c d | levels (mV) | power (vdd + vddq) | driver_cap_off |
|---|---|---|---|---|---|---|---|---|
| tt | 50.4 ohm | 49.7 ohm | 49.0 ohm | 98.5 % | 13 12 12 11 | 0.0 / 110.0 / 216.8 | 1.50 mW (0.14 + 1.36) | 15.9 fF |
| tt, cwire 0.3 fF | 50.4 ohm | 49.7 ohm | 49.0 ohm | 98.5 % | 13 12 12 11 | 0.0 / 110.0 / 216.8 | 1.52 mW (0.16 + 1.36) | 17.1 fF |
| ss | 48.6 ohm | 48.6 ohm | 48.7 ohm | 99.4 % | 20 20 20 19 | 0.1 / 105.7 / 210.0 | 1.38 mW (0.13 + 1.25) | 15.1 fF |
| ff | 56.2 ohm | 51.8 ohm | 48.1 ohm | 95.8 % | 9 7 8 8 | 0.0 / 113.7 / 218.3 | 1.60 mW (0.14 + 1.46) | 16.6 fF |

The specification's rows: each zout 45 to 55 ohm, rlm at least 95 % (stretch 97 %), judged
here nominally only (the mismatch run is not written). At ff, zout_high is 56.2 ohm, over the
specification's 55 ohm, with the pull-up codes at ff low in their range (9 and 7 of 31), where
one LSB is a large step; the cause has not been analysed further. Not fixed in this release;
signoff/pending lists the driver's rows. Earlier designs, each run at the three
corners, and why each was left:

| design | tt: zout h / m / l, rlm | ss | ff | left because |
|---|---|---|---|---|
| 4 fins an LSB, one A leg in step A, 50 fF on vref | 50.0 / 49.3 / 49.4, 97.6 % | 48.6 / 47.8 / 48.8, 96.4 % | 52.6 / 51.0 / 50.7, 97.2 % | codes 5 to 7 at ff, 8 to 10 at tt: coarse, low |
| 3 fins an LSB, one A leg in step A, 50 fF on vref | 49.2 / 48.5 / 50.2, 95.9 % | 48.6 / 48.0 / 49.8, 97.1 % | 53.3 / 51.8 / 50.0, 98.7 % | an error of C doubled into A |
| 3 fins an LSB, three A legs, 50 fF on vref | 53.4 / 52.3 / 50.1, 98.6 % | 50.0 / 49.1 / 49.7, 97.1 % | 53.3 / 51.8 / 50.0, 98.7 % | 4 mV kick on vref; with doubled wire load rlm 93.8 % |

Input to pad at tt (power run with codes 12 11 11 11, the same legs): 32.5 to 34.5 ps from the middle of an input edge to the pad's crossing of
the middle between the two levels, over every kind of transition in the power run (the true and
complement paths of drv_inbuf land within 2 ps of each other).

Power is the mean over 56 random PAM-3 symbols at 16 GBd (seed 7) after 8 symbols of warm-up,
into 50 ohm and 200 fF, FFE off, with h1 and l1 driven one UI behind h and l.
driver_cap_off_ff is Im(Y)/w at 1 GHz of a driver with every code at 0 (the receiving slice's
driver); at a driven level the pull-ups act as source followers behind their predrivers and
their part of the admittance is inductive, so Im(Y)/w there (driver_cap_mid_ff) is not a
capacitance and can be negative.

## Not run yet
- The mismatch run (32 seeds, delvtrand per FinFET, recalibrated each seed): not written; the
  figures above are nominal only.
- The rows with doubled wire load (cwire = 0.3 fF): run nominally with the rows above only.
- The FFE at tt and ff over the mismatch run: not run (nominal txeye runs only, section FFE).
- The skew between the true and complement outputs of drv_inbuf was not measured by itself; the
  pad waveform of the power run at tt settles to within 0.1 mV of each level at mid-UI.
- Return loss and the pad's total capacitance are the pad bench's.
