* dq_rx: the receive half of a DQ slice: termination, the passive receive equaliser, four
* reference DACs, four slicers, the receive clock buffers, three retiming flip-flops and four 1:4
* deserializers.
*
* Topology:
* - xterm: the segmented 50 ohm termination from the pad to vss (term5..term0 at vdd: all on).
* - xctle (rx_ctle): the passive equaliser from the pad to sin, the four slicers' input (resistors
*   and capacitors only; its DC gain, zero and pole in cells/rx_ctle.sch). Each slicer's trip
*   point, referred to the pad, is its DAC's level over the equaliser's DC gain.
* - xdac0..xdac3: one refdac6 for each slicer (codes ref0..ref3, MSB first), outputs vr0..vr3.
* - Each slicer's own trim, trimS_3..trimS_0 for slicer S (MSB first; 8, the middle code, at
*   nominal): the code that the logic's search sets before the references (strongarm's comment).
* - xck (rx_ckbuf): cke_b = not ck8 and cko_b = not ck8_b clock the slicers; ckd = not ck8
*   (three inverters) is the shift clock of the 1:4s; ckr = not ck8_b (three inverters, the
*   same phase half a cycle later) clocks the odd slicers' retiming flip-flops; ckt = not ck8_b
*   (one inverter) clocks the flip-flop that retimes ck2; ck2i is that flip-flop's output through
*   two inverters. ck8 and ck8_b each see about 1.2 fF of gates, ck2 about 0.2 fF, ck4 nothing
*   (rx_padcap and rx_ckbuf's comment).
* - Slicers (strongarm, inp on sin, inn on its DAC): slicer 0 low threshold, even phase;
*   1 low, odd; 2 high, even; 3 high, odd. The even phase evaluates at the rising edge of ck8
*   (its ck_b, cke_b, falls then), the odd phase at the falling edge of ck8 (rising edge of
*   ck8_b). Each slicer's latch holds its decision for the whole 125 ps cycle.
* - The even slicers' decisions go straight to their 1:4, whose shift clock ckd rises about 20 ps
*   after ck8's falling edge, about 80 ps after they evaluate. The odd slicers decide at ck8's
*   falling edge, so a tspc_dff on ckr (about 20 ps after ck8's rising edge, again about 80 ps
*   after they evaluate) retimes them first; their 1:4 then shifts on the same ckd as the even
*   ones (the retimed bit has about 60 ps, half a cycle less its flip-flop's clock-to-q), and
*   all four 1:4s share one set of clocks. The odd retiming clock was one inverter from ck8_b
*   before (62 ps after the odd slicers evaluate), too little at ss with 0.3 fF of wire
*   (docs/failures/lane-ss-wire2-receiver.md).
* - The word clock: the strobe path's ck2 rises 35 to 90 ps after ck8's rising edge (its two
*   dividers' delay, about 35 ps at ff and 87 ps at ss with 0.3 fF in the lane), a spread as
*   wide as the 1:4s' still window, and taken directly it reached the word flip-flops within a
*   few ps of the shift registers' move at ss with 0.3 fF. xrk, a tspc_dff on ckt, retimes it at
*   the next rising edge of ck8 (in benches/rx_pattern.py at the lanes' delays: 45.9 ps or more
*   of set-up, 31.3 ps or more of hold), so the word clock ck2i keeps one phase against the
*   shift clock: it rises 25 to 50 ps after ck8's rising edge (a flip-flop and two inverters;
*   ff to ss with 0.3 fF in benches/rx_pattern.py), between two moves of the shift registers
*   (85 to 125 ps after it), at every corner and for every divider delay in that range.
* - Outputs: q15..q12 = slicer 3's 1:4 (q3..q0 of tspc_deser4), q11..q8 = slicer 2's,
*   q7..q4 = slicer 1's, q3..q0 = slicer 0's. All sixteen change together, one clock-to-q after
*   the rising edge of ck2i, which follows the first rising edge of ck8 after ck2's: with ck2
*   D ps after ck8's rising edge, about 125 - D + 45 to 85 ps after ck2 rises (120 to 140 ps at
*   the lanes' divider delays), and hold for the rest of the 2 GHz cycle. Order in time: with t
*   the rising edge of ck8 that precedes that edge of ck2i, the eight symbols of a word were
*   sampled at t - 562.5 ps
*   (q7 low, q15 high, odd phase), t - 500 (q3, q11, even), t - 437.5 (q6, q14), t - 375
*   (q2, q10), t - 312.5 (q5, q13), t - 250 (q1, q9), t - 187.5 (q4, q12), t - 125 (q0, q8):
*   symbol k of a word (k = 0 earliest) is low bit [q7 q3 q6 q2 q5 q1 q4 q0][k] and high bit
*   [q15 q11 q14 q10 q13 q9 q12 q8][k]; (high, low) = (0,0) level 0, (0,1) level 1, (1,1) level 2.
*   Which ck8 cycle ck2 rises in is set by the dividers' start: the logic aligns the word.
*
* Timing that the strobe path must meet: ck8 and ck8_b complementary, full swing, edges near
* 10 ps; ck2 rising 35 to 100 ps after ck8's rising edge (xrk's window: at 100 ps, ss with
* 0.3 fF, 32.9 ps of set-up before the next rising edge of ck8; at 36 ps, ff, 31.3 ps of hold
* after the previous one; at 20 ps the hold is 14.5 to 15.3 ps at tt and ff, decoded without
* error but below a quarter UI).
*
* Sizes: in the leaves (rx_ckbuf's comment gives the clock loads). Wire load: every net that
* joins blocks here (sin, vr0..vr3, the six internal clocks, the retimed ck2r, the slicers' outputs
* d0..d3 and d0_b..d3_b, the retimed r1, r3) carries {cwire*cscale}; the ports are loaded above.
.subckt dq_rx pad ck8 ck8_b ck4 ck2
+ ref0_5 ref0_4 ref0_3 ref0_2 ref0_1 ref0_0 ref1_5 ref1_4 ref1_3 ref1_2 ref1_1 ref1_0
+ ref2_5 ref2_4 ref2_3 ref2_2 ref2_1 ref2_0 ref3_5 ref3_4 ref3_3 ref3_2 ref3_1 ref3_0
+ term5 term4 term3 term2 term1 term0
+ trim0_3 trim0_2 trim0_1 trim0_0 trim1_3 trim1_2 trim1_1 trim1_0 trim2_3 trim2_2 trim2_1 trim2_0 trim3_3 trim3_2 trim3_1 trim3_0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ vdd vddq vss
xterm pad term5 term4 term3 term2 term1 term0 vss termination
xctle pad sin vss rx_ctle
xdac0 ref0_5 ref0_4 ref0_3 ref0_2 ref0_1 ref0_0 vr0 vdd vddq vss refdac6
xdac1 ref1_5 ref1_4 ref1_3 ref1_2 ref1_1 ref1_0 vr1 vdd vddq vss refdac6
xdac2 ref2_5 ref2_4 ref2_3 ref2_2 ref2_1 ref2_0 vr2 vdd vddq vss refdac6
xdac3 ref3_5 ref3_4 ref3_3 ref3_2 ref3_1 ref3_0 vr3 vdd vddq vss refdac6
xck ck8 ck8_b ck2r cke_b cko_b ckd ckr ckt ck2i vdd vss rx_ckbuf
xrk ck2 ckt ck2r vdd vss tspc_dff
xsa0 sin vr0 cke_b trim0_3 trim0_2 trim0_1 trim0_0 d0 d0_b vdd vss strongarm
xsa1 sin vr1 cko_b trim1_3 trim1_2 trim1_1 trim1_0 d1 d1_b vdd vss strongarm
xsa2 sin vr2 cke_b trim2_3 trim2_2 trim2_1 trim2_0 d2 d2_b vdd vss strongarm
xsa3 sin vr3 cko_b trim3_3 trim3_2 trim3_1 trim3_0 d3 d3_b vdd vss strongarm
xrt1 d1 ckr r1 vdd vss tspc_dff
xrt3 d3 ckr r3 vdd vss tspc_dff
xds0 d0 ckd ck4 ck2i q3 q2 q1 q0 vdd vss tspc_deser4
xds1 r1 ckd ck4 ck2i q7 q6 q5 q4 vdd vss tspc_deser4
xds2 d2 ckd ck4 ck2i q11 q10 q9 q8 vdd vss tspc_deser4
xds3 r3 ckd ck4 ck2i q15 q14 q13 q12 vdd vss tspc_deser4
cwsin sin vss {cwire*cscale}
cwvr0 vr0 vss {cwire*cscale}
cwvr1 vr1 vss {cwire*cscale}
cwvr2 vr2 vss {cwire*cscale}
cwvr3 vr3 vss {cwire*cscale}
cwcke cke_b vss {cwire*cscale}
cwcko cko_b vss {cwire*cscale}
cwckd ckd vss {cwire*cscale}
cwckr ckr vss {cwire*cscale}
cwckt ckt vss {cwire*cscale}
cwck2r ck2r vss {cwire*cscale}
cwck2 ck2i vss {cwire*cscale}
cwd0 d0 vss {cwire*cscale}
cwd1 d1 vss {cwire*cscale}
cwd2 d2 vss {cwire*cscale}
cwd3 d3 vss {cwire*cscale}
cwd0b d0_b vss {cwire*cscale}
cwd1b d1_b vss {cwire*cscale}
cwd2b d2_b vss {cwire*cscale}
cwd3b d3_b vss {cwire*cscale}
cwr1 r1 vss {cwire*cscale}
cwr3 r3 vss {cwire*cscale}
.ends dq_rx
