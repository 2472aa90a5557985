* dq_slice: one DQ slice, the IP: the transmit half (dq_tx) and the receive half (dq_rx) on one
* pad. A controller's slice transmits with its termination off; a slice that stands in for the
* DRAM receives with its driver's codes all zero (every leg off). Either way both halves load
* the pad, so it sees its real capacitance.
*
* The pad joins the two halves here, so it carries this level's {cwire*cscale}; the 200 fF of
* pad and ESD are off-die, in the bench (pad_esd).
.subckt dq_slice dh7 dh6 dh5 dh4 dh3 dh2 dh1 dh0 dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0
+ ck2 ck2_b ck4 ck4_b ck8 ck8_b
+ zq_a4 zq_a3 zq_a2 zq_a1 zq_a0 zq_b4 zq_b3 zq_b2 zq_b1 zq_b0
+ zq_c4 zq_c3 zq_c2 zq_c1 zq_c0 zq_d4 zq_d3 zq_d2 zq_d1 zq_d0 ffe2 ffe1 ffe0
+ rck8 rck8_b rck4 rck2
+ ref0_5 ref0_4 ref0_3 ref0_2 ref0_1 ref0_0 ref1_5 ref1_4 ref1_3 ref1_2 ref1_1 ref1_0
+ ref2_5 ref2_4 ref2_3 ref2_2 ref2_1 ref2_0 ref3_5 ref3_4 ref3_3 ref3_2 ref3_1 ref3_0
+ term5 term4 term3 term2 term1 term0
+ trim0_3 trim0_2 trim0_1 trim0_0 trim1_3 trim1_2 trim1_1 trim1_0 trim2_3 trim2_2 trim2_1 trim2_0 trim3_3 trim3_2 trim3_1 trim3_0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ pad vdd vddq vss
xtx dh7 dh6 dh5 dh4 dh3 dh2 dh1 dh0 dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0
+ ck2 ck2_b ck4 ck4_b ck8 ck8_b
+ zq_a4 zq_a3 zq_a2 zq_a1 zq_a0 zq_b4 zq_b3 zq_b2 zq_b1 zq_b0
+ zq_c4 zq_c3 zq_c2 zq_c1 zq_c0 zq_d4 zq_d3 zq_d2 zq_d1 zq_d0 ffe2 ffe1 ffe0
+ pad vdd vddq vss dq_tx
xrx pad rck8 rck8_b rck4 rck2
+ ref0_5 ref0_4 ref0_3 ref0_2 ref0_1 ref0_0 ref1_5 ref1_4 ref1_3 ref1_2 ref1_1 ref1_0
+ ref2_5 ref2_4 ref2_3 ref2_2 ref2_1 ref2_0 ref3_5 ref3_4 ref3_3 ref3_2 ref3_1 ref3_0
+ term5 term4 term3 term2 term1 term0
+ trim0_3 trim0_2 trim0_1 trim0_0 trim1_3 trim1_2 trim1_1 trim1_0 trim2_3 trim2_2 trim2_1 trim2_0 trim3_3 trim3_2 trim3_1 trim3_0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ vdd vddq vss dq_rx
cwpad pad vss {cwire*cscale}
.ends dq_slice
