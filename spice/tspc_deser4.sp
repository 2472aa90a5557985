* tspc_deser4: 1:4 deserializer after one slicer, from its 8 Gb/s latch output to four bits at 2 GHz.
*
* Topology: a four-stage shift register of tspc_dff flip-flops on ck8 (s0 <- d, s1 <- s0,
* s2 <- s1, s3 <- s2 at each rising edge of ck8), then four tspc_dff on ck2 that take s3..s0
* at once (q3 <- s3, q2 <- s2, q1 <- s1, q0 <- s0). After each rising edge of ck2, q3 holds the
* earliest bit in time and q0 the latest (q3, q2, q1, q0 are four successive samples of d,
* 125 ps apart, oldest first).
*
* Clocks and timing: in dq_rx, the ck8 port is the shift clock (rx_ckbuf's ckd, three inverters
* from the 8 GHz clock), which rises a little after the falling edge of the 8 GHz clock, about
* 80 ps after an even slicer evaluates. The shift register's outputs change one clock-to-q
* (about 20 to 35 ps) after that edge, about 85 to 125 ps after the 8 GHz clock's rising edge,
* and stay still for the rest of the cycle. The ck2 port is dq_rx's ck2i: the strobe path's
* 2 GHz clock retimed by a flip-flop at a rising edge of the 8 GHz clock and buffered, so it
* rises a fixed time (a flip-flop and two inverters, about 25 to 50 ps) after that edge, midway
* between two moves of the shift register, whatever the dividers' delay (set-up and hold of
* 52 to 60 ps at every corner and wire load: docs/receive.md, "Hand-off margins"). The port ck4
* is not used: a shift register needs no 4 GHz stage; it is kept so that the port list stays
* that of the shared interface, and carries no load.
*
* Sizes: the flip-flops are the tspc_dff leaf (2-fin devices); each shift stage drives one
* flip-flop's d and the next stage's d (about 0.4 fF plus wire).
*
* Wire load: the four nets s3..s0 join the flip-flops here and carry {cwire*cscale} each; the
* ports are loaded at the level above.
.subckt tspc_deser4 d ck8 ck4 ck2 q3 q2 q1 q0 vdd vss
xs0 d ck8 s0 vdd vss tspc_dff
xs1 s0 ck8 s1 vdd vss tspc_dff
xs2 s1 ck8 s2 vdd vss tspc_dff
xs3 s2 ck8 s3 vdd vss tspc_dff
xq3 s3 ck2 q3 vdd vss tspc_dff
xq2 s2 ck2 q2 vdd vss tspc_dff
xq1 s1 ck2 q1 vdd vss tspc_dff
xq0 s0 ck2 q0 vdd vss tspc_dff
cws0 s0 vss {cwire*cscale}
cws1 s1 vss {cwire*cscale}
cws2 s2 vss {cwire*cscale}
cws3 s3 vss {cwire*cscale}
.ends tspc_deser4
