* driver: the N-over-N PAM-3 driver of one DQ slice, six pull-up and six pull-down legs and
* two 2-tap FFE legs (a level above the leaves drv_inbuf, predriver, driver_leg; includes
* spice/leg_drv.sp, which the deck must .include first).
*
* Topology. Each leg (leg_drv) is a 150 ohm resistor in series with five binary NMOS segments
* (3 to 48 fins, nmos_slvt), each segment's gate driven to vdd by its own predriver.
*   group A, 3 pull-up legs (vddq -> pad), on with h, code zq_a4..zq_a0
*   group B, 3 pull-up legs (vddq -> pad), on with l, code zq_b4..zq_b0
*   group C, 3 pull-down legs (pad -> vss), on with not l, code zq_c4..zq_c0
*   group D, 3 pull-down legs (pad -> vss), on with not h, code zq_d4..zq_d0
* Levels into 50 ohm to ground (thermometer rails h, l): (1,1) A+B, six 300 ohm pull-ups = 50
* ohm from vddq: VDDQ/2. (1,0) A+C, 100 ohm up and 100 ohm down: VDDQ/2 behind 50 ohm into
* 50 ohm: VDDQ/4. (0,0) C+D, 50 ohm down: 0 V. Every level shows 50 ohm to the line.
* FFE (post-cursor de-emphasis, on the previous symbol h1, l1): one pull-down leg on with h1
* (previous symbol middle or high) and one pull-up leg on with not l1 (previous symbol middle
* or low), each with segments g2..g0 = ffe2..ffe0 (4, 2 and 1 units; g4, g3 held off), so
* ffe = 0 turns both off. A previous high pulls the pad down a step, a previous low pulls it
* up a step; after a middle both are on and only add a weak Thevenin pair at VDDQ/2.
* At ffe = 7 (21 fins) an FFE leg is about 400 ohm (pull-down) to 550 ohm (pull-up) at tt,
* a tap near 1/10 of the swing; its strength was not measured on the channel yet.
* Input buffers: each of h, l, h1, l1 enters one drv_inbuf, whose first inverter (nfin 4/4,
* lvt) is the whole load the serializer sees; it makes the true and complement rails with equal
* delay (three stages each). hA (= h) feeds A, hD (= not h) feeds D, lB (= l) feeds B,
* lC (= not l) feeds C, h1t (= h1) the FFE pull-down and l1c (= not l1) the FFE pull-up.
* Sizes and reasons: the legs are sized in driver_leg (code range at every corner); the
* predriver in predriver. The pad sees the sources of 6 x 93 pull-up fins (about 0.011 fF
* a fin off, more when on) and, behind 150 ohm, the drains of the pull-down segments and the
* FFE legs; the pad capacitance of the driver is measured by the driver bench.
* Wire load: the rails hA hD lB lC h1t h1c l1t l1c join blocks here and carry cwire; the
* ports (pad, codes, inputs) are loaded above.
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
XA1 vddq pad hA zq_a4 zq_a3 zq_a2 zq_a1 zq_a0 vdd vss leg_drv
XA2 vddq pad hA zq_a4 zq_a3 zq_a2 zq_a1 zq_a0 vdd vss leg_drv
XA3 vddq pad hA zq_a4 zq_a3 zq_a2 zq_a1 zq_a0 vdd vss leg_drv
XB1 vddq pad lB zq_b4 zq_b3 zq_b2 zq_b1 zq_b0 vdd vss leg_drv
XB2 vddq pad lB zq_b4 zq_b3 zq_b2 zq_b1 zq_b0 vdd vss leg_drv
XB3 vddq pad lB zq_b4 zq_b3 zq_b2 zq_b1 zq_b0 vdd vss leg_drv
XC1 pad vss lC zq_c4 zq_c3 zq_c2 zq_c1 zq_c0 vdd vss leg_drv
XC2 pad vss lC zq_c4 zq_c3 zq_c2 zq_c1 zq_c0 vdd vss leg_drv
XC3 pad vss lC zq_c4 zq_c3 zq_c2 zq_c1 zq_c0 vdd vss leg_drv
XD1 pad vss hD zq_d4 zq_d3 zq_d2 zq_d1 zq_d0 vdd vss leg_drv
XD2 pad vss hD zq_d4 zq_d3 zq_d2 zq_d1 zq_d0 vdd vss leg_drv
XD3 pad vss hD zq_d4 zq_d3 zq_d2 zq_d1 zq_d0 vdd vss leg_drv
XFU vddq pad l1c vss vss ffe2 ffe1 ffe0 vdd vss leg_drv
XFD pad vss h1t vss vss ffe2 ffe1 ffe0 vdd vss leg_drv
.ends driver
