* zq_cal: four-point ZQ calibration of the driver, replica legs, references and comparator
* (a level above the leaves driver_leg, predriver, zq_ref, zq_pre, zq_cmp; includes spice/leg_drv.sp,
* which the deck must .include first). The search itself runs outside (the ZQ sequencer; on
* transistors, the project's calibration script): it sets the step enables, the reference
* select and the codes, clocks the comparator and reads out.
*
* The off-die precision 300 ohm reference runs from the pin zq to vddq. Every replica leg is
* the driver's own leg (leg_drv: the same predrivers, the same driver_leg) on the node zq:
*   3 C legs, on with cal_en (the base of every step); 9 more C legs, on with pd_c2;
*   3 D legs, on with pd_d; 1 A leg, on with pu_a; 2 more A legs, on with pu_a2;
*   1 B leg, on with pu_b.
* out = 1 when zq > vref. The four steps, in order, each a 5-bit binary search:
*   1  C at the middle level: cal_en; vref_sel 00. 300 ohm from vddq over three C legs lands
*      at VDDQ/4 when each C leg is 300 ohm with VDDQ/4 across it, a pull-down leg's point at
*      the middle level. zq high: C too weak.
*   2  A at the middle level: cal_en, pd_c2, pu_a, pu_a2; vref_sel 01. 300 ohm and three A
*      legs pull up, twelve calibrated C legs pull down; zq sits near VDDQ/4, so each A leg
*      has about 3VDDQ/4 across it and its source near VDDQ/4: A's own point at the middle
*      level, with C at its calibrated point. zq high: A too strong. Three A legs rather than
*      one: an error of C passes into A multiplied by 1 + (A legs' share of the pull-up
*      resistance against 300 ohm), 1.67 with one leg and 1.33 with three; with one leg a
*      half-LSB error of C moved A by two codes and the level mismatch ratio by 2.5 points
*      (tt run, 95.9 %).
*   3  D with C near 0 V: cal_en, pd_d; vref_sel 10. 300 ohm over six pull-down legs lands at
*      VDDQ/7 (71 mV at tt) when C and D together are the low level's 50 ohm, near 0 V where
*      the low level sits. zq high: D too weak.
*   4  B with A at the high level: cal_en, pu_a, pu_b; vref_sel 11. 300 ohm, A and B pull up,
*      three C legs (100 ohm) pull down; zq sits near VDDQ/2, so A and B have about VDDQ/2
*      across them and their sources near VDDQ/2, the high level's point. The C legs here sit
*      at VDDQ/2 instead of VDDQ/4; a C leg there is 3.7 % (tt), 2.0 % (ss) and 5.3 % (ff)
*      more resistive than at step C's point (the model's zq view at each corner: each leg's
*      resistance at its step's operating point), which this step passes to B, with the gain of
*      about 1.6 that an error of C has in the A-B pair (docs/failures/driver-zout-high-ff.md).
*      zq high: A, B too strong.
* With one reference and legs that only pull one way, a step can only measure a leg against
* the reference or against legs already calibrated: hence C first (only 300 ohm above it),
* then A against C, then D against C, then B against A and C.
* Targets (why the references are not simply VDDQ/4 and VDDQ/2). The specification's output
* impedance is the small-signal resistance at each level, and the level mismatch ratio comes
* from the settled (large-signal) levels. A pull-down leg is driven with its source at vss
* and is nearly linear: small-signal and large-signal agree within 1 %. A pull-up leg's source
* is the pad: when the pad rises its gate drive falls, so its incremental resistance is below
* its DC resistance. At its calibrated code the ratio rho = r_small / R_large of one pull-up
* leg is 0.79 at the high level and 0.85 at the middle (tt; 0.76 and 0.82 at ss, 0.81 and
* 0.88 at ff; DC sweeps of the leg at each corner). Calibrating every leg to 300 ohm of DC
* resistance left the high level at 44 ohm small-signal (tt run, see the failure note
* driver-pullup-rho). The targets are therefore: the small-signal resistance of every level
* 50 ohm, and equal level steps (V1 = V2 / 2). Solved with the rho above this gives, per leg
* in DC resistance: C 299, A 354, C with D 150 the pair, A with B 191 the pair (tt; the same
* within 1 to 3 % at ss and ff), and the high level at 220 mV instead of 250 mV. The replica
* balances for these targets at zq = 0.2494, 0.2273, 0.1429 and 0.4608 of VDDQ for steps C, A,
* D and B; in zq_ref, C's reference is this moved by half an LSB so that the search ends at the
* nearest code, and A's, D's and B's are moved further, so that each level's output resistance
* is centred over the three corners (cells/zq_ref.sch gives the moves and their reasons).
* The ratios above hold where VDD = 1.4 VDDQ, as at the three corners. A pull-up leg's rho follows
* its gate drive, vdd less the pad, which no step senses against VDDQ; so zq_ref's A and B taps
* move with VDD/VDDQ (their fractions above where VDD = 1.4 VDDQ), setting A and B weaker where
* VDD is low against VDDQ: the high level keeps its small-signal 50 ohm and the middle level half
* the high level's swing over both supplies' ranges (cells/zq_ref.sch gives the slopes and their
* reasons). C and D (pull-down legs, source at vss, gate at the whole vdd) keep fixed fractions.
* Sizes: the replica legs are the driver's; the currents are the driver's own per leg (1.25 mA
* in A at the middle point, 0.83 mA per leg at the high point; 5 mA into the twelve C legs
* in step A). The references draw 18 uA from vddq in the C-D string and 10 to 13 uA from vdd
* and 6 to 10 uA from vddq at each of A and B. The enables and codes are static; only ck moves.
* Comparator: zq_pre, a continuous-time pre-amplifier (four resistor-loaded PMOS stages, about
* 600 V/V) with an offset trim on its first stage's outputs, then zq_cmp, the clocked StrongARM
* that samples its outputs cp, cn at ck; out = 1 when v(zq) + offset - trim(t) > vref, with t
* the signed trim code (+tp5..tp0, or -tn5..tn0; the logic drives at most one side non-zero) and
* trim(t) rising with t, zero at t = 0 (zq_pre's text has the convention and the measured table).
* The ZQ sequencer (rtl/zq_seq.sv) runs each step in three parts, the enables and the reference
* select of the step on throughout:
*   a  the trim search: short = 1 (zq_pre's two inputs both on vref, zq cut off, so the
*      comparator sees zero input and decides the sign of its own offset), the trim at 0, one
*      decision, whose sign picks the side (out = 1: the offset is positive, tp; else tn); then
*      a 6-bit successive-approximation search of the magnitude on that side, keeping a bit
*      while the decision keeps the first decision's sign. It ends at the largest magnitude that
*      leaves the residual of the offset's own sign, under one trim LSB (about 0.16 to 0.27 mV
*      at the pins, against some 0.4 to 1.6 mV of node voltage an LSB of the leg codes);
*   b  short = 0, the trim held: the step's 5-bit code search, once;
*   c  the trims back to 0 before the next step.
* A trim magnitude that ends at 63 (the offset beyond the trim's reach, about 10 to 14 mV at the
* pins) sets the sequencer's failure flag. zq_pre's enable is cal_en: outside calibration it
* draws no static current. The offset that the trim must reach: zq_pre's own, about 2.8 mV sigma
* by design (its text), and zq_cmp's some 17 mV divided by zq_pre's gain.
* Wire load: vref joins zq_ref to zq_pre, cp and cn join zq_pre to zq_cmp, and carry cwire; zq,
* the enables, short, the trim and the codes are ports and are loaded above.
.subckt zq_cal zq vref_sel1 vref_sel0 cal_en pu_a pu_a2 pu_b pd_c2 pd_d
+ zq_a4 zq_a3 zq_a2 zq_a1 zq_a0 zq_b4 zq_b3 zq_b2 zq_b1 zq_b0
+ zq_c4 zq_c3 zq_c2 zq_c1 zq_c0 zq_d4 zq_d3 zq_d2 zq_d1 zq_d0 ck short
+ tp5 tp4 tp3 tp2 tp1 tp0 tn5 tn4 tn3 tn2 tn1 tn0 out vdd vddq vss
XC11 zq vss cal_en zq_c4 zq_c3 zq_c2 zq_c1 zq_c0 vdd vss leg_drv
XC12 zq vss cal_en zq_c4 zq_c3 zq_c2 zq_c1 zq_c0 vdd vss leg_drv
XC13 zq vss cal_en zq_c4 zq_c3 zq_c2 zq_c1 zq_c0 vdd vss leg_drv
XC21 zq vss pd_c2 zq_c4 zq_c3 zq_c2 zq_c1 zq_c0 vdd vss leg_drv
XC22 zq vss pd_c2 zq_c4 zq_c3 zq_c2 zq_c1 zq_c0 vdd vss leg_drv
XC23 zq vss pd_c2 zq_c4 zq_c3 zq_c2 zq_c1 zq_c0 vdd vss leg_drv
XC24 zq vss pd_c2 zq_c4 zq_c3 zq_c2 zq_c1 zq_c0 vdd vss leg_drv
XC25 zq vss pd_c2 zq_c4 zq_c3 zq_c2 zq_c1 zq_c0 vdd vss leg_drv
XC26 zq vss pd_c2 zq_c4 zq_c3 zq_c2 zq_c1 zq_c0 vdd vss leg_drv
XC27 zq vss pd_c2 zq_c4 zq_c3 zq_c2 zq_c1 zq_c0 vdd vss leg_drv
XC28 zq vss pd_c2 zq_c4 zq_c3 zq_c2 zq_c1 zq_c0 vdd vss leg_drv
XC29 zq vss pd_c2 zq_c4 zq_c3 zq_c2 zq_c1 zq_c0 vdd vss leg_drv
XD1 zq vss pd_d zq_d4 zq_d3 zq_d2 zq_d1 zq_d0 vdd vss leg_drv
XD2 zq vss pd_d zq_d4 zq_d3 zq_d2 zq_d1 zq_d0 vdd vss leg_drv
XD3 zq vss pd_d zq_d4 zq_d3 zq_d2 zq_d1 zq_d0 vdd vss leg_drv
XA vddq zq pu_a zq_a4 zq_a3 zq_a2 zq_a1 zq_a0 vdd vss leg_drv
XA2 vddq zq pu_a2 zq_a4 zq_a3 zq_a2 zq_a1 zq_a0 vdd vss leg_drv
XA3 vddq zq pu_a2 zq_a4 zq_a3 zq_a2 zq_a1 zq_a0 vdd vss leg_drv
XB vddq zq pu_b zq_b4 zq_b3 zq_b2 zq_b1 zq_b0 vdd vss leg_drv
Xref vref_sel1 vref_sel0 vref vdd vddq vss zq_ref
Xpre zq vref short tp5 tp4 tp3 tp2 tp1 tp0 tn5 tn4 tn3 tn2 tn1 tn0 cal_en cp cn vdd vss zq_pre
Xcmp cp cn ck out vdd vss zq_cmp
Cwcp cp vss {cwire*cscale}
Cwcn cn vss {cwire*cscale}
Cwvref vref vss {cwire*cscale}
.ends zq_cal
