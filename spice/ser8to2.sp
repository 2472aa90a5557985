* ser8to2: the 8:4 (2 GHz) and 4:2 (4 GHz) TSPC serializer of one transmit rail.
*
* Topology: four tspc_mux2 on ck2 take the 2 Gb/s word bits in pairs (d0 d4), (d2 d6), (d1 d5),
* (d3 d7) and give four 4 Gb/s streams ua ub uc ud; two tspc_mux2 on ck4 take (ua ub) and (uc ud)
* and give the two 8 Gb/s streams q0 and q1. Each tspc_mux2 samples both inputs at the falling
* edge of its clock and shows d0 in the next high phase, d1 in the low phase after it, so with
* ck2 and ck4 rising together the 4:2 stage samples the 8:4 outputs a quarter of a ck2 period
* (125 ps) after they change, and q0 and q1 change together after each edge of ck4, about 14 ps
* later at the typical corner (20 ps slow, 11 ps fast: half an 8 GHz period less the txser
* bench's sample margin).
* In 125 ps slots q0 carries d0 d2 d4 d6 and q1 carries d1 d3 d5 d7 (d0 and d1 in the same slot):
* the half-rate stage after it (tx_rail) sends d0 first and d7 last.
*
* Sizes: the cells' own (see their schematics). Wire load: one {cwire*cscale} on each of ua ub
* uc ud, the nets that join the two stages; the word inputs, clocks and q0 q1 pass through to the
* ports and are loaded in the level above.
.subckt ser8to2 d7 d6 d5 d4 d3 d2 d1 d0 ck2 ck2_b ck4 ck4_b q1 q0 vdd vss
xma d0 d4 ck2 ck2_b ua vdd vss tspc_mux2
xmb d2 d6 ck2 ck2_b ub vdd vss tspc_mux2
xmc d1 d5 ck2 ck2_b uc vdd vss tspc_mux2
xmd d3 d7 ck2 ck2_b ud vdd vss tspc_mux2
xx0 ua ub ck4 ck4_b q0 vdd vss tspc_mux2
xx1 uc ud ck4 ck4_b q1 vdd vss tspc_mux2
cua ua vss {cwire*cscale}
cub ub vss {cwire*cscale}
cuc uc vss {cwire*cscale}
cud ud vss {cwire*cscale}
.ends ser8to2
