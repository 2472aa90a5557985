icdqlink lane: one slice's transmitter through pads and channel into a second slice's receiver
* A plain ngspice deck. benches/lane.py runs it in the sign-off's run folder, where it writes
* the files included below: the sign-off's header and cells, the SPICE levels, this run's codes,
* times and step (codes.spice, codebits.spice), the bench's data sources (stimulus.spice) and the
* start values of the slow nodes (start.spice: .ic lines).
*
* Slice A (the controller's) transmits; slice B (the DRAM's stand-in) receives. Of each
* slice's idle half, what touches its pad is present, so that each pad sees its real load:
* slice A's termination (off) and its receive equaliser with the slicers' inputs behind it,
* slice B's driver legs (off). The two
* neighbours carry PAM-3 PRBS of other seeds from 50 ohm bench sources with real edges, in the
* same direction, terminated in 50 ohm at the far end. The strobe runs from slice A's side
* (strobe_tx) through its own pair of lines and pads into slice B's strobe receiver (dqs_rx).
* Supplies: each slice, the strobe transmitter and the strobe receiver have their own vdd and
* vddq sources, so that lane.py can add every supply's power.
*
* The energy split (icdqlink.lanefig: PARTS, PAD_PARTS; printed, judged by no row): behind each
* supply source, every group of blocks that draws from it is fed through a 0 V sense source
* vs_PART from the supply's net to the group's net s_PART, so that the parts of each source add up
* to it. A 0 V source changes no node voltage. The instances xa (dq_tx), xb (dq_rx) and xsr
* (dqs_rx) below are written out one level down by benches/lane.py (split_deck: each level's own
* body, read from spice/NAME.sp at run time, its nodes and blocks named as ngspice names them
* inside the instance), so that each of their blocks' supply pins can be sensed: ngspice 45's
* .probe reaches only the pins of a top-level instance. The parts that this deck senses itself:
* slice A's idle slicers (vs_a_slicers), slice B's idle pull-up legs (vs_b_legs_q), and at slice
* A's pad its idle termination and equaliser (vs_a_termination, vs_a_equaliser: pad parts, whose
* power is what they dissipate). A supply whose net feeds one block alone (vddqa: slice A's
* driver legs; vddst, vddqst: the strobe transmitter) is that part, measured at its source: a
* sense source in series with a supply source alone cost the lane 3.4 % more Newton iterations.
.include header.spice
.include cells.spice
.include levels.spice
.include codes.spice
.include stimulus.spice
.include start.spice

* ---- supplies (ideal sources are the bench's; the IP sees them through its own nets)
* The supplies ramp from 0 in 50 ps and the transient starts from all nodes at 0 V (uic): the
* TSPC stages and dividers have no reset, and an operating point of the whole lane is slow to
* find; starting from zero gives every run the same power-up state.
vdda   vdd_a   0 pwl(0 0 50p {vdd})
vddqa  vddq_a  0 pwl(0 0 50p {vddq})
vddb   vdd_b   0 pwl(0 0 50p {vdd})
vddqb  vddq_b  0 pwl(0 0 50p {vddq})
vddst  vdd_st  0 pwl(0 0 50p {vdd})
vddqst vddq_st 0 pwl(0 0 50p {vddq})
vddsr  vdd_sr  0 pwl(0 0 50p {vdd})

* ---- bench clocks: 8, 4 and 2 GHz, full swing, real edges, behind 50 ohm (phases: tx_rail's contract)
vck8   ck8_s   0 pulse(0 {vdd} {t8}           {tedge} {tedge} {62.5p-tedge}  125p)
vck8b  ck8b_s  0 pulse({vdd} 0 {t8}           {tedge} {tedge} {62.5p-tedge}  125p)
vck4   ck4_s   0 pulse(0 {vdd} {t4}           {tedge} {tedge} {125p-tedge}   250p)
vck4b  ck4b_s  0 pulse({vdd} 0 {t4}           {tedge} {tedge} {125p-tedge}   250p)
vck2   ck2_s   0 pulse(0 {vdd} {t2}           {tedge} {tedge} {250p-tedge}   500p)
vck2b  ck2b_s  0 pulse({vdd} 0 {t2}           {tedge} {tedge} {250p-tedge}   500p)
vstk   stk_s   0 pulse(0 {vdd} {tst}          {tedge} {tedge} {62.5p-tedge}  125p)
vstkb  stkb_s  0 pulse({vdd} 0 {tst}          {tedge} {tedge} {62.5p-tedge}  125p)
rck8   ck8_s  ck8   50
rck8b  ck8b_s ck8_b 50
rck4   ck4_s  ck4   50
rck4b  ck4b_s ck4_b 50
rck2   ck2_s  ck2   50
rck2b  ck2b_s ck2_b 50
rstk   stk_s  stk   50
rstkb  stkb_s stk_b 50

* ---- static code and bias inputs, each from its own source behind 1 kohm (codes.spice sets the values)
.include codebits.spice

* ---- slice A: transmits. Its transmit half whole (dq_tx); of its idle receive half, what
* touches the pad: the termination, off, and the receive equaliser (rx_ctle, as in dq_rx) with
* the four slicers' inputs on its output, held in reset (clock high) with their references at
* vss and their trims at the middle code. Their outputs go nowhere.
xa da7 da6 da5 da4 da3 da2 da1 da0 la7 la6 la5 la4 la3 la2 la1 la0
+ ck2 ck2_b ck4 ck4_b ck8 ck8_b
+ za4 za3 za2 za1 za0 zb4 zb3 zb2 zb1 zb0 zc4 zc3 zc2 zc1 zc0 zd4 zd3 zd2 zd1 zd0 fe2 fe1 fe0
+ pad_a vdd_a vddq_a 0 dq_tx
vs_a_termination pad_a s_a_termination 0
vs_a_equaliser pad_a s_a_equaliser 0
xat s_a_termination lo lo lo lo lo lo 0 termination
xae s_a_equaliser sin_a 0 rx_ctle
cwsa sin_a 0 {cwire*cscale}
vs_a_slicers vdd_a s_a_slicers 0
xas0 sin_a lo hi hi lo lo lo ia0 ia0b s_a_slicers 0 strongarm
xas1 sin_a lo hi hi lo lo lo ia1 ia1b s_a_slicers 0 strongarm
xas2 sin_a lo hi hi lo lo lo ia2 ia2b s_a_slicers 0 strongarm
xas3 sin_a lo hi hi lo lo lo ia3 ia3b s_a_slicers 0 strongarm
cwpa pad_a 0 {cwire*cscale}
xpa pad_a 0 pad_esd

* ---- slice B: receives. Its receive half whole (dq_rx, termination on); of its idle transmit
* half, what touches the pad: the driver's legs as spice/driver.sp has them, every segment off.
* Each group (A, B pull-up; C, D pull-down) has two full legs (driver_leg) and three third-legs
* (driver_leg3), six full legs' worth on each side (release 0.1's driver had seven full legs a
* side, and this deck kept seven through release 0.2). Every gate is tied to vss, where the
* predriver of a segment whose code bit is 0 holds it through its on 3-fin output NMOS (whose
* resistance is left out here). The pad sees the pull-up legs' sources and, behind the leg
* resistors, the pull-down legs' drains, as in the driver.
xb pad_b rck8 rck8_b rck4 rck2
+ r05 r04 r03 r02 r01 r00 r15 r14 r13 r12 r11 r10
+ r25 r24 r23 r22 r21 r20 r35 r34 r33 r32 r31 r30
+ t5 t4 t3 t2 t1 t0
+ k03 k02 k01 k00 k13 k12 k11 k10 k23 k22 k21 k20 k33 k32 k31 k30
+ qb15 qb14 qb13 qb12 qb11 qb10 qb9 qb8 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0
+ vdd_b vddq_b 0 dq_rx
vs_b_legs_q vddq_b s_b_legs_q 0
xbu1 s_b_legs_q pad_b 0 0 0 0 0 0 driver_leg
xbu2 s_b_legs_q pad_b 0 0 0 0 0 0 driver_leg
xbu3 s_b_legs_q pad_b 0 0 0 0 0 0 driver_leg
xbu4 s_b_legs_q pad_b 0 0 0 0 0 0 driver_leg
xbu5 s_b_legs_q pad_b 0 0 0 0 0 0 driver_leg3
xbu6 s_b_legs_q pad_b 0 0 0 0 0 0 driver_leg3
xbu7 s_b_legs_q pad_b 0 0 0 0 0 0 driver_leg3
xbu8 s_b_legs_q pad_b 0 0 0 0 0 0 driver_leg3
xbu9 s_b_legs_q pad_b 0 0 0 0 0 0 driver_leg3
xbu10 s_b_legs_q pad_b 0 0 0 0 0 0 driver_leg3
xbd1 pad_b 0 0 0 0 0 0 0 driver_leg
xbd2 pad_b 0 0 0 0 0 0 0 driver_leg
xbd3 pad_b 0 0 0 0 0 0 0 driver_leg
xbd4 pad_b 0 0 0 0 0 0 0 driver_leg
xbd5 pad_b 0 0 0 0 0 0 0 driver_leg3
xbd6 pad_b 0 0 0 0 0 0 0 driver_leg3
xbd7 pad_b 0 0 0 0 0 0 0 driver_leg3
xbd8 pad_b 0 0 0 0 0 0 0 driver_leg3
xbd9 pad_b 0 0 0 0 0 0 0 driver_leg3
xbd10 pad_b 0 0 0 0 0 0 0 driver_leg3
cwpb pad_b 0 {cwire*cscale}
xpb pad_b 0 pad_esd
* slice B's deserializer outputs go to the logic: each is loaded as the logic's input would load
* it, a flip-flop's D pin (0.56 fF: DFFHQNx1 of the kit's RVT standard cells at TT, the largest
* of its rise and fall values) and its wire. Unloaded, a changing q overshot vdd at ff and the
* solver's step collapsed (docs/failures/lane-ff-timestep.md).
.param cdpin=0.56f
cq15 qb15 0 {(cwire+cdpin)*cscale}
cq14 qb14 0 {(cwire+cdpin)*cscale}
cq13 qb13 0 {(cwire+cdpin)*cscale}
cq12 qb12 0 {(cwire+cdpin)*cscale}
cq11 qb11 0 {(cwire+cdpin)*cscale}
cq10 qb10 0 {(cwire+cdpin)*cscale}
cq9  qb9  0 {(cwire+cdpin)*cscale}
cq8  qb8  0 {(cwire+cdpin)*cscale}
cq7  qb7  0 {(cwire+cdpin)*cscale}
cq6  qb6  0 {(cwire+cdpin)*cscale}
cq5  qb5  0 {(cwire+cdpin)*cscale}
cq4  qb4  0 {(cwire+cdpin)*cscale}
cq3  qb3  0 {(cwire+cdpin)*cscale}
cq2  qb2  0 {(cwire+cdpin)*cscale}
cq1  qb1  0 {(cwire+cdpin)*cscale}
cq0  qb0  0 {(cwire+cdpin)*cscale}

* ---- the channel, with the two neighbours (50 ohm bench sources, 50 ohm far ends)
xch pad_a pad_b n1_tx n1_rx n2_tx n2_rx 0 channel
rn1s n1_s n1_tx 50
rn2s n2_s n2_tx 50
rn1t n1_rx 0 50
rn2t n2_rx 0 50

* ---- the strobe: transmitter on slice A's side, its own pair of lines, receiver on slice B's
xst stk stk_b spad_p spad_n vdd_st vddq_st 0 strobe_tx
xsp1 spad_p 0 pad_esd
xsp2 spad_n 0 pad_esd
xsl spad_p spad_n srx_p srx_n 0 strobe_pair
xsp3 srx_p 0 pad_esd
xsp4 srx_n 0 pad_esd
xsr srx_p srx_n sd5 sd4 sd3 sd2 sd1 sd0 rck8 rck8_b rck4 rck2 vdd_sr 0 dqs_rx

* ---- wire load on the nets that join the IP's blocks at this level (strobe path to slice B)
cw1 rck8 0 {cwire*cscale}
cw2 rck8_b 0 {cwire*cscale}
cw3 rck4 0 {cwire*cscale}
cw4 rck2 0 {cwire*cscale}

* klu: the sparse solver. minbreak (codes.spice) keeps ngspice from restarting at a tenth of
* the step at each of the clocks' and sources' corners (about 64 a ns).
.options klu
.save v(pad_a) v(pad_b) v(xb.sin) v(rck8) v(rck8_b) v(rck2) v(xb.ck2i) v(xb.cke_b) v(xb.cko_b)
+ v(qb15) v(qb14) v(qb13) v(qb12) v(qb11) v(qb10) v(qb9) v(qb8)
+ v(qb7) v(qb6) v(qb5) v(qb4) v(qb3) v(qb2) v(qb1) v(qb0)
+ v(xb.vr0) v(xb.vr1) v(xb.vr2) v(xb.vr3) v(xsr.xrx.ap) v(xsr.xrx.an)
+ i(vdda) i(vddqa) i(vddb) i(vddqb) i(vddst) i(vddqst) i(vddsr)
+ i(vs_a_clkbuf) i(vs_a_serializer) i(vs_a_driver) i(vs_a_slicers) i(vs_b_dac) i(vs_b_slicers)
+ i(vs_b_deser) i(vs_b_ckbuf) i(vs_b_dac_q) i(vs_b_legs_q) i(vs_st_rx) i(vs_st_delay)
+ i(vs_st_ck8buf) i(vs_st_div) i(vs_a_driver_pad) i(vs_a_termination) i(vs_a_equaliser) i(vs_b_termination)
+ i(vs_b_equaliser)
.tran 1p {tstop} {tsave} {tmax} uic
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata lane_waves.txt v(pad_a) v(pad_b) v(xb.sin) v(rck8) v(rck8_b) v(rck2) v(xb.ck2i) v(xb.cke_b) v(xb.cko_b)
+ v(qb15) v(qb14) v(qb13) v(qb12) v(qb11) v(qb10) v(qb9) v(qb8)
+ v(qb7) v(qb6) v(qb5) v(qb4) v(qb3) v(qb2) v(qb1) v(qb0)
+ v(xb.vr0) v(xb.vr1) v(xb.vr2) v(xb.vr3) v(xsr.xrx.ap) v(xsr.xrx.an)
+ i(vdda) i(vddqa) i(vddb) i(vddqb) i(vddst) i(vddqst) i(vddsr)
+ i(vs_a_clkbuf) i(vs_a_serializer) i(vs_a_driver) i(vs_a_slicers) i(vs_b_dac) i(vs_b_slicers)
+ i(vs_b_deser) i(vs_b_ckbuf) i(vs_b_dac_q) i(vs_b_legs_q) i(vs_st_rx) i(vs_st_delay)
+ i(vs_st_ck8buf) i(vs_st_div) i(vs_a_driver_pad) i(vs_a_termination) i(vs_a_equaliser) i(vs_b_termination)
+ i(vs_b_equaliser)
.endc
.end
