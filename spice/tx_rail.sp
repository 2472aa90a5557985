* tx_rail: one transmit rail from the 2 Gb/s word to the 16 Gb/s rail q and its copy q1 one unit
* interval later (the driver's FFE input), on clocks already buffered by clkbuf.
*
* Topology: ser8to2 (8:4 on ck2, 4:2 on ck4) -> s0 s1 (8 Gb/s, changing together) -> retime2 on
* ck8 -> a0 (changes after the falling edge of ck8), a1 (after the rising edge), and the same
* two streams taken again half an 8 GHz period later, b0 (a0's bits, changing after the rising
* edge) and b1 (a1's, after the falling edge) -> two mux2_hr on ck8: the main one with
* (d0, d1) = (a0, a1) gives q, the other with (d0, d1) = (b1, b0), the later pair swapped, gives
* q1 = q one unit interval (62.5 ps) later. Each mux2_hr latch closes at an edge of ck8 half a
* period after its input changed (less its driver's clock-to-output delay) and half a period
* before it changes again: the one-UI-later mux samples each bit half a period after the main
* one does, from its own pair, so neither mux's hold rests on a delay.
*
* Timing contract (bench clocks at the clkbuf inputs, UI = 62.5 ps):
*   - ck2 (2 GHz), ck4 (4 GHz) and ck8 (8 GHz) rise together (at t = 0 and every 500 ps all three
*     rise); ck2_b, ck4_b, ck8_b are their inverses; all pass through equal clkbuf cells.
*   - The word d7..d0 is sampled at the falling edge of ck2 (t = 250 ps, mod 500 ps): the bench
*     changes d7..d0 at the rising edge of ck2 (t = 0 mod 500 ps), which leaves about 250 ps of
*     set-up and of hold.
*   - d0 leaves first, d7 last. The word sampled at t = 250 ps occupies the rail's UIs that start
*     at t = 875, 937.5, ..., 1312.5 ps (d0 .. d7), each edge of q later than these instants by the
*     clkbuf and mux2_hr delays: latency from the sampling edge to the first bit, 625 ps plus that
*     delay; from the word's change at a ck2 rising edge, 875 ps plus that delay, read as 901 ps
*     at the typical corner by the txser bench (schematic netlists). q1 is q one UI later.
*   - Margins: the txser bench prints the set-up and hold of every hand-off (word, tree, sample,
*     retime, main, swap; 50 % crossings, before each element's own set-up or hold);
*     docs/tx_serializer.md has them at every corner and both wire loads.
* Loads: q and q1 each drive the driver's input inverter (4 + 4 fins) and a wire.
* Sizes: those of the cells. Wire load: one {cwire*cscale} on each of s0 s1 a0 a1 b0 b1 (nets
* joining the sub-blocks here); clocks, word bits, q and q1 are loaded in the level above.
.subckt tx_rail d7 d6 d5 d4 d3 d2 d1 d0 ck2 ck2_b ck4 ck4_b ck8 ck8_b q q1 vdd vss
xser d7 d6 d5 d4 d3 d2 d1 d0 ck2 ck2_b ck4 ck4_b s1 s0 vdd vss ser8to2
xrt s0 s1 ck8 ck8_b a0 a1 b0 b1 vdd vss retime2
xm0 a0 a1 ck8 ck8_b q vdd vss mux2_hr
xm1 b1 b0 ck8 ck8_b q1 vdd vss mux2_hr
cs0 s0 vss {cwire*cscale}
cs1 s1 vss {cwire*cscale}
ca0 a0 vss {cwire*cscale}
ca1 a1 vss {cwire*cscale}
cb0 b0 vss {cwire*cscale}
cb1 b1 vss {cwire*cscale}
.ends tx_rail
