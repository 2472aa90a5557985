* driver: the N-over-N PAM-3 driver of one DQ slice: six pull-up and six pull-down legs' worth,
* of which one leg a group is split into three FFE slices for a constant-impedance 2-tap FFE
* (a level above the leaves drv_inbuf, predriver, driver_leg, ffe_sel, predriver_s,
* driver_leg3; includes spice/leg_drv.sp, which the deck must .include first).
*
* Topology. A full leg (leg_drv) is a 150 ohm resistor in series with five binary NMOS
* segments (3 to 48 fins, nmos_slvt), each segment's gate driven to vdd by its own predriver.
* A third-leg (driver_leg3 with five predriver_s) is the same leg scaled by one third (450 ohm,
* 1 to 16 fins): at any code it carries a third of a full leg's current, so three of them are
* one full leg, set by the same ZQ code.
*   group A, pull-up (vddq -> pad), code zq_a: full legs A1, A2 on with h; third-legs A30..A32
*   group B, pull-up (vddq -> pad), code zq_b: full legs B1, B2 on with l; third-legs B30..B32
*   group C, pull-down (pad -> vss), code zq_c: full legs C1, C2 on with not l; third-legs C30..C32
*   group D, pull-down (pad -> vss), code zq_d: full legs D1, D2 on with not h; third-legs D30..D32
* Slices. A and D are driven by complementary rails, so each A leg and a D leg form one slice
* that always either pulls up or pulls down (an SST slice); B and C likewise on l. The driver is
* six slices of 300 ohm: three on h (A with D) and three on l (B with C). Levels into 50 ohm to
* ground (thermometer rails h, l): (1,1) six slices up, 50 ohm from vddq: VDDQ/2. (1,0) three
* up and three down: VDDQ/2 behind 50 ohm into 50 ohm: VDDQ/4. (0,0) six down: 0 V. Every level
* shows 50 ohm to the line, because every slice is always on one way or the other.
* FFE (post-cursor de-emphasis from the previous symbol's rails h1, l1; the pre-emphasis of
* the SST transmitter reference, section II.A, done as in its hybrid impedance control,
* section II.B, by giving driver slices to the tap rather than adding legs). The third slice of
* each rail type is three FFE slices k = 0, 1, 2, each an A and a D third-leg (on h) and a B and
* a C third-leg (on l). Code bit ffek sets FFE slice k's data select (ffe_sel, one for each
* third-leg): ffek = 0, the slice drives the current symbol like the full legs; ffek = 1, it
* drives the complement of the previous symbol's rail: its A third-leg is on with not h1, its D
* with h1, its B with not l1, its C with l1. Every slice stays on one way or the other, so the
* output impedance stays that of six calibrated slices whatever the code and the pattern, and a
* tap slice pulls towards the level opposite the previous symbol.
* With the pull-up fraction u = (number of slices up) / 6, the pad's open-circuit voltage is
* u VDDQ and into 50 ohm u VDDQ/2. With n = ffe2 + ffe1 + ffe0 FFE slices on the tap, each
* rail type gives n/18 of the total, and with x = h + l (0, 1, 2; u = x/2 without FFE):
*   u = (1 - a) x[n]/2 + a (2 - x[n-1])/2,  a = n/9 (0, 0.111, 0.222, 0.333),
* the 2-tap FFE y = (1 - a) x[n] - a x[n-1] of the tri-mode transmitter reference (section
* III.C) shifted by a constant a, so that a middle after a middle stays at VDDQ/4 exactly, a
* high after a low reaches the full VDDQ/2 (a low after a high 0 V), and a steady high or low
* sits a VDDQ/2 inside it.
* (The rail pair of the unused pair (h, l) = (0, 1) is never sent.)
* Input buffers: each of h, l, h1, l1 enters one drv_inbuf, whose first inverter (nfin 4/4,
* lvt) is the whole load the serializer sees; it makes the true and complement rails with equal
* delay (three stages each). hA (= h) feeds A, hD (= not h) feeds D, lB (= l) feeds B,
* lC (= not l) feeds C; h1c (= not h1) and h1t (= h1) the taps of the A and D third-legs,
* l1c (= not l1) and l1t (= l1) those of the B and C third-legs.
* Sizes and reasons. The full legs are sized in driver_leg (code range at every corner), their
* predrivers in predriver. Each group's three third-legs put 45 predriver_s fins behind pass
* gates (ffe_sel) on hA, hD, lB, lC where one full leg put 25 fins directly: in a driver-only
* run at ss the rails cross a third of vdd about 5 ps later than in the first design and the
* full legs' gates 7 to 8 ps later, a delay common to every leg of the rail; the third-legs'
* gates rise within 2 ps of the full legs' and fall up to 6 ps after them (predriver_s's
* 1-fin NAND pmos), which the transmitter eye bench runs include.
* Why thirds: the FFE's tap weight is set by the share of the driver given to the tap, and a
* third of a leg (1 fin for the 3-fin LSB) is the finest scaled copy; a whole slice a rail type
* would give a = 1/3, too strong for this channel: at the slow corner the far-pad eye from the
* transmitter design bench's waveform, re-weighted with the fitted symbol response, is best
* near a = 0.11 to 0.15 and closes again past 0.25.
* The replica in zq_cal is made of full legs; the third-legs follow the code by their scaling.
* The pad sees the sources of the pull-up legs (4 full and 6 third: 6 full legs' fins, about
* 1 fF a full leg off) and, behind the leg resistors, the drains of the pull-down legs; the
* 2-leg FFE of the first design (extra legs added on the taps) is gone, so the pad sees 12
* legs' worth where it saw 14.
* Wire load: the rails hA hD lB lC h1t h1c l1t l1c, each third-leg's data net d and gate nets g
* join blocks here and carry cwire; the ports (pad, codes, inputs) are loaded above.
.subckt driver h l h1 l1 zq_a4 zq_a3 zq_a2 zq_a1 zq_a0 zq_b4 zq_b3 zq_b2 zq_b1 zq_b0
+ zq_c4 zq_c3 zq_c2 zq_c1 zq_c0 zq_d4 zq_d3 zq_d2 zq_d1 zq_d0 ffe2 ffe1 ffe0 pad vdd vddq vss
Xbh h hA hD vdd vss drv_inbuf
Xbl l lB lC vdd vss drv_inbuf
Xbh1 h1 h1t h1c vdd vss drv_inbuf
Xbl1 l1 l1t l1c vdd vss drv_inbuf
CwhA hA vss {cwire*cscale}
CwhD hD vss {cwire*cscale}
CwlB lB vss {cwire*cscale}
CwlC lC vss {cwire*cscale}
Cwh1t h1t vss {cwire*cscale}
Cwh1c h1c vss {cwire*cscale}
Cwl1t l1t vss {cwire*cscale}
Cwl1c l1c vss {cwire*cscale}
* full legs
XA1 vddq pad hA zq_a4 zq_a3 zq_a2 zq_a1 zq_a0 vdd vss leg_drv
XA2 vddq pad hA zq_a4 zq_a3 zq_a2 zq_a1 zq_a0 vdd vss leg_drv
XB1 vddq pad lB zq_b4 zq_b3 zq_b2 zq_b1 zq_b0 vdd vss leg_drv
XB2 vddq pad lB zq_b4 zq_b3 zq_b2 zq_b1 zq_b0 vdd vss leg_drv
XC1 pad vss lC zq_c4 zq_c3 zq_c2 zq_c1 zq_c0 vdd vss leg_drv
XC2 pad vss lC zq_c4 zq_c3 zq_c2 zq_c1 zq_c0 vdd vss leg_drv
XD1 pad vss hD zq_d4 zq_d3 zq_d2 zq_d1 zq_d0 vdd vss leg_drv
XD2 pad vss hD zq_d4 zq_d3 zq_d2 zq_d1 zq_d0 vdd vss leg_drv
* FFE slices, group A: third-legs A3k (k = 0, 1, 2), main rail hA, tap rail h1c, select ffek
Xsa0 hA h1c ffe0 da0 vdd vss ffe_sel
Xpa0_4 da0 zq_a4 ga0_4 vdd vss predriver_s
Xpa0_3 da0 zq_a3 ga0_3 vdd vss predriver_s
Xpa0_2 da0 zq_a2 ga0_2 vdd vss predriver_s
Xpa0_1 da0 zq_a1 ga0_1 vdd vss predriver_s
Xpa0_0 da0 zq_a0 ga0_0 vdd vss predriver_s
XA30 vddq pad ga0_4 ga0_3 ga0_2 ga0_1 ga0_0 vss driver_leg3
Cwda0 da0 vss {cwire*cscale}
Cwga0_4 ga0_4 vss {cwire*cscale}
Cwga0_3 ga0_3 vss {cwire*cscale}
Cwga0_2 ga0_2 vss {cwire*cscale}
Cwga0_1 ga0_1 vss {cwire*cscale}
Cwga0_0 ga0_0 vss {cwire*cscale}
Xsa1 hA h1c ffe1 da1 vdd vss ffe_sel
Xpa1_4 da1 zq_a4 ga1_4 vdd vss predriver_s
Xpa1_3 da1 zq_a3 ga1_3 vdd vss predriver_s
Xpa1_2 da1 zq_a2 ga1_2 vdd vss predriver_s
Xpa1_1 da1 zq_a1 ga1_1 vdd vss predriver_s
Xpa1_0 da1 zq_a0 ga1_0 vdd vss predriver_s
XA31 vddq pad ga1_4 ga1_3 ga1_2 ga1_1 ga1_0 vss driver_leg3
Cwda1 da1 vss {cwire*cscale}
Cwga1_4 ga1_4 vss {cwire*cscale}
Cwga1_3 ga1_3 vss {cwire*cscale}
Cwga1_2 ga1_2 vss {cwire*cscale}
Cwga1_1 ga1_1 vss {cwire*cscale}
Cwga1_0 ga1_0 vss {cwire*cscale}
Xsa2 hA h1c ffe2 da2 vdd vss ffe_sel
Xpa2_4 da2 zq_a4 ga2_4 vdd vss predriver_s
Xpa2_3 da2 zq_a3 ga2_3 vdd vss predriver_s
Xpa2_2 da2 zq_a2 ga2_2 vdd vss predriver_s
Xpa2_1 da2 zq_a1 ga2_1 vdd vss predriver_s
Xpa2_0 da2 zq_a0 ga2_0 vdd vss predriver_s
XA32 vddq pad ga2_4 ga2_3 ga2_2 ga2_1 ga2_0 vss driver_leg3
Cwda2 da2 vss {cwire*cscale}
Cwga2_4 ga2_4 vss {cwire*cscale}
Cwga2_3 ga2_3 vss {cwire*cscale}
Cwga2_2 ga2_2 vss {cwire*cscale}
Cwga2_1 ga2_1 vss {cwire*cscale}
Cwga2_0 ga2_0 vss {cwire*cscale}
* FFE slices, group D: third-legs D3k (k = 0, 1, 2), main rail hD, tap rail h1t, select ffek
Xsd0 hD h1t ffe0 dd0 vdd vss ffe_sel
Xpd0_4 dd0 zq_d4 gd0_4 vdd vss predriver_s
Xpd0_3 dd0 zq_d3 gd0_3 vdd vss predriver_s
Xpd0_2 dd0 zq_d2 gd0_2 vdd vss predriver_s
Xpd0_1 dd0 zq_d1 gd0_1 vdd vss predriver_s
Xpd0_0 dd0 zq_d0 gd0_0 vdd vss predriver_s
XD30 pad vss gd0_4 gd0_3 gd0_2 gd0_1 gd0_0 vss driver_leg3
Cwdd0 dd0 vss {cwire*cscale}
Cwgd0_4 gd0_4 vss {cwire*cscale}
Cwgd0_3 gd0_3 vss {cwire*cscale}
Cwgd0_2 gd0_2 vss {cwire*cscale}
Cwgd0_1 gd0_1 vss {cwire*cscale}
Cwgd0_0 gd0_0 vss {cwire*cscale}
Xsd1 hD h1t ffe1 dd1 vdd vss ffe_sel
Xpd1_4 dd1 zq_d4 gd1_4 vdd vss predriver_s
Xpd1_3 dd1 zq_d3 gd1_3 vdd vss predriver_s
Xpd1_2 dd1 zq_d2 gd1_2 vdd vss predriver_s
Xpd1_1 dd1 zq_d1 gd1_1 vdd vss predriver_s
Xpd1_0 dd1 zq_d0 gd1_0 vdd vss predriver_s
XD31 pad vss gd1_4 gd1_3 gd1_2 gd1_1 gd1_0 vss driver_leg3
Cwdd1 dd1 vss {cwire*cscale}
Cwgd1_4 gd1_4 vss {cwire*cscale}
Cwgd1_3 gd1_3 vss {cwire*cscale}
Cwgd1_2 gd1_2 vss {cwire*cscale}
Cwgd1_1 gd1_1 vss {cwire*cscale}
Cwgd1_0 gd1_0 vss {cwire*cscale}
Xsd2 hD h1t ffe2 dd2 vdd vss ffe_sel
Xpd2_4 dd2 zq_d4 gd2_4 vdd vss predriver_s
Xpd2_3 dd2 zq_d3 gd2_3 vdd vss predriver_s
Xpd2_2 dd2 zq_d2 gd2_2 vdd vss predriver_s
Xpd2_1 dd2 zq_d1 gd2_1 vdd vss predriver_s
Xpd2_0 dd2 zq_d0 gd2_0 vdd vss predriver_s
XD32 pad vss gd2_4 gd2_3 gd2_2 gd2_1 gd2_0 vss driver_leg3
Cwdd2 dd2 vss {cwire*cscale}
Cwgd2_4 gd2_4 vss {cwire*cscale}
Cwgd2_3 gd2_3 vss {cwire*cscale}
Cwgd2_2 gd2_2 vss {cwire*cscale}
Cwgd2_1 gd2_1 vss {cwire*cscale}
Cwgd2_0 gd2_0 vss {cwire*cscale}
* FFE slices, group B: third-legs B3k (k = 0, 1, 2), main rail lB, tap rail l1c, select ffek
Xsb0 lB l1c ffe0 db0 vdd vss ffe_sel
Xpb0_4 db0 zq_b4 gb0_4 vdd vss predriver_s
Xpb0_3 db0 zq_b3 gb0_3 vdd vss predriver_s
Xpb0_2 db0 zq_b2 gb0_2 vdd vss predriver_s
Xpb0_1 db0 zq_b1 gb0_1 vdd vss predriver_s
Xpb0_0 db0 zq_b0 gb0_0 vdd vss predriver_s
XB30 vddq pad gb0_4 gb0_3 gb0_2 gb0_1 gb0_0 vss driver_leg3
Cwdb0 db0 vss {cwire*cscale}
Cwgb0_4 gb0_4 vss {cwire*cscale}
Cwgb0_3 gb0_3 vss {cwire*cscale}
Cwgb0_2 gb0_2 vss {cwire*cscale}
Cwgb0_1 gb0_1 vss {cwire*cscale}
Cwgb0_0 gb0_0 vss {cwire*cscale}
Xsb1 lB l1c ffe1 db1 vdd vss ffe_sel
Xpb1_4 db1 zq_b4 gb1_4 vdd vss predriver_s
Xpb1_3 db1 zq_b3 gb1_3 vdd vss predriver_s
Xpb1_2 db1 zq_b2 gb1_2 vdd vss predriver_s
Xpb1_1 db1 zq_b1 gb1_1 vdd vss predriver_s
Xpb1_0 db1 zq_b0 gb1_0 vdd vss predriver_s
XB31 vddq pad gb1_4 gb1_3 gb1_2 gb1_1 gb1_0 vss driver_leg3
Cwdb1 db1 vss {cwire*cscale}
Cwgb1_4 gb1_4 vss {cwire*cscale}
Cwgb1_3 gb1_3 vss {cwire*cscale}
Cwgb1_2 gb1_2 vss {cwire*cscale}
Cwgb1_1 gb1_1 vss {cwire*cscale}
Cwgb1_0 gb1_0 vss {cwire*cscale}
Xsb2 lB l1c ffe2 db2 vdd vss ffe_sel
Xpb2_4 db2 zq_b4 gb2_4 vdd vss predriver_s
Xpb2_3 db2 zq_b3 gb2_3 vdd vss predriver_s
Xpb2_2 db2 zq_b2 gb2_2 vdd vss predriver_s
Xpb2_1 db2 zq_b1 gb2_1 vdd vss predriver_s
Xpb2_0 db2 zq_b0 gb2_0 vdd vss predriver_s
XB32 vddq pad gb2_4 gb2_3 gb2_2 gb2_1 gb2_0 vss driver_leg3
Cwdb2 db2 vss {cwire*cscale}
Cwgb2_4 gb2_4 vss {cwire*cscale}
Cwgb2_3 gb2_3 vss {cwire*cscale}
Cwgb2_2 gb2_2 vss {cwire*cscale}
Cwgb2_1 gb2_1 vss {cwire*cscale}
Cwgb2_0 gb2_0 vss {cwire*cscale}
* FFE slices, group C: third-legs C3k (k = 0, 1, 2), main rail lC, tap rail l1t, select ffek
Xsc0 lC l1t ffe0 dc0 vdd vss ffe_sel
Xpc0_4 dc0 zq_c4 gc0_4 vdd vss predriver_s
Xpc0_3 dc0 zq_c3 gc0_3 vdd vss predriver_s
Xpc0_2 dc0 zq_c2 gc0_2 vdd vss predriver_s
Xpc0_1 dc0 zq_c1 gc0_1 vdd vss predriver_s
Xpc0_0 dc0 zq_c0 gc0_0 vdd vss predriver_s
XC30 pad vss gc0_4 gc0_3 gc0_2 gc0_1 gc0_0 vss driver_leg3
Cwdc0 dc0 vss {cwire*cscale}
Cwgc0_4 gc0_4 vss {cwire*cscale}
Cwgc0_3 gc0_3 vss {cwire*cscale}
Cwgc0_2 gc0_2 vss {cwire*cscale}
Cwgc0_1 gc0_1 vss {cwire*cscale}
Cwgc0_0 gc0_0 vss {cwire*cscale}
Xsc1 lC l1t ffe1 dc1 vdd vss ffe_sel
Xpc1_4 dc1 zq_c4 gc1_4 vdd vss predriver_s
Xpc1_3 dc1 zq_c3 gc1_3 vdd vss predriver_s
Xpc1_2 dc1 zq_c2 gc1_2 vdd vss predriver_s
Xpc1_1 dc1 zq_c1 gc1_1 vdd vss predriver_s
Xpc1_0 dc1 zq_c0 gc1_0 vdd vss predriver_s
XC31 pad vss gc1_4 gc1_3 gc1_2 gc1_1 gc1_0 vss driver_leg3
Cwdc1 dc1 vss {cwire*cscale}
Cwgc1_4 gc1_4 vss {cwire*cscale}
Cwgc1_3 gc1_3 vss {cwire*cscale}
Cwgc1_2 gc1_2 vss {cwire*cscale}
Cwgc1_1 gc1_1 vss {cwire*cscale}
Cwgc1_0 gc1_0 vss {cwire*cscale}
Xsc2 lC l1t ffe2 dc2 vdd vss ffe_sel
Xpc2_4 dc2 zq_c4 gc2_4 vdd vss predriver_s
Xpc2_3 dc2 zq_c3 gc2_3 vdd vss predriver_s
Xpc2_2 dc2 zq_c2 gc2_2 vdd vss predriver_s
Xpc2_1 dc2 zq_c1 gc2_1 vdd vss predriver_s
Xpc2_0 dc2 zq_c0 gc2_0 vdd vss predriver_s
XC32 pad vss gc2_4 gc2_3 gc2_2 gc2_1 gc2_0 vss driver_leg3
Cwdc2 dc2 vss {cwire*cscale}
Cwgc2_4 gc2_4 vss {cwire*cscale}
Cwgc2_3 gc2_3 vss {cwire*cscale}
Cwgc2_2 gc2_2 vss {cwire*cscale}
Cwgc2_1 gc2_1 vss {cwire*cscale}
Cwgc2_0 gc2_0 vss {cwire*cscale}
.ends driver
