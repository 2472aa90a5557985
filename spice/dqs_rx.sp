* dqs_rx: the strobe's receive side (hand-written level above the leaves).
*
* Topology: pad_p/pad_n -> strobe_rx (50 ohm to vss on each pad, AC-coupled self-biased
* inverter receiver) -> rx -> delay_line (6-bit code, MSB first) -> dl -> ck8buf (the slicers'
* complementary clocks ck8, ck8_b) ; ck8 -> clkdiv2 -> ck4 ; ck4 -> clkdiv2 -> ck2.
* rx_b, ck4_b and ck2_b are not used further; each is loaded only by its wire.
* Sizes are the leaves' own (see each schematic); this level adds only the wire loads.
* Loads it is designed for: the receive half puts about 10 fF on each of ck8 and ck8_b and
* about 5 fF on each of ck4 and ck2 (ck8 also drives the first divider). The dividers' outputs
* change after the rising edge of their input (ck4 after ck8, ck2 after ck4): in the lanes ck2
* rises 35.5 ps (ff) to 87.3 ps (ss, 0.3 fF of wire) after ck8 (docs/failures/lane-ss-wire2-receiver.md).
* Start: the dividers have no reset and strobe_rx's keeper pair starts at its threshold; a deck
* that instantiates dqs_rx as X starts them with
*   .ic v(X.xd4.s3)=0 v(X.xd2.s3)=0 v(X.xrx.cp)=0 v(X.xrx.cn)={vdd}
* (an arbitrary power-up state: the phase of ck4 and ck2 against ck8 is one of four, and the
* lane aligns its latency once). Without it ngspice finds no operating point.
* Wire load: one {cwire*cscale} on every net that joins sub-blocks here (rx, rx_b, dl, ck8,
* ck8_b, ck4, ck4_b, ck2_b); pad_p, pad_n, the code nets and ck2 are loaded by the level above.
.subckt dqs_rx pad_p pad_n code5 code4 code3 code2 code1 code0 ck8 ck8_b ck4 ck2 vdd vss
Xrx  pad_p pad_n rx rx_b vdd vss strobe_rx
Xdl  rx dl code5 code4 code3 code2 code1 code0 vdd vss delay_line
Xbuf dl ck8 ck8_b vdd vss ck8buf
Xd4  ck8 ck4 ck4_b vdd vss clkdiv2
Xd2  ck4 ck2 ck2_b vdd vss clkdiv2
Cw1 rx    vss {cwire*cscale}
Cw2 rx_b  vss {cwire*cscale}
Cw3 dl    vss {cwire*cscale}
Cw4 ck8   vss {cwire*cscale}
Cw5 ck8_b vss {cwire*cscale}
Cw6 ck4   vss {cwire*cscale}
Cw7 ck4_b vss {cwire*cscale}
Cw8 ck2_b vss {cwire*cscale}
.ends dqs_rx
