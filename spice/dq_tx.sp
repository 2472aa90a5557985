* dq_tx: the transmit half of one DQ slice.
*
* Topology: the six bench clocks (ck2, ck4, ck8 and their complements) enter through the
* IP's own clock buffers (clkbuf); each rail of the PAM-3 symbol (h and l, two rails per
* symbol, thermometer coded) has its own tx_rail (8:4 TSPC at 2 GHz, 4:2 at 4 GHz, half-rate
* 2:1 at 8 GHz), which also gives the rail one UI later (h1, l1) for the FFE legs; the
* N-over-N driver (pre-drivers, six pull-up and six pull-down legs, FFE legs) drives the pad.
* Sizes are the blocks' own; this level only joins them. Every net that joins two blocks
* here carries one {cwire*cscale}; the ports are loaded at the level above.
.subckt dq_tx dh7 dh6 dh5 dh4 dh3 dh2 dh1 dh0 dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0
+ ck2 ck2_b ck4 ck4_b ck8 ck8_b
+ zq_a4 zq_a3 zq_a2 zq_a1 zq_a0 zq_b4 zq_b3 zq_b2 zq_b1 zq_b0
+ zq_c4 zq_c3 zq_c2 zq_c1 zq_c0 zq_d4 zq_d3 zq_d2 zq_d1 zq_d0 ffe2 ffe1 ffe0
+ pad vdd vddq vss
* clock buffers: one per bench clock, shared by both rails
xb2  ck2   c2   vdd vss clkbuf
xb2b ck2_b c2_b vdd vss clkbuf
xb4  ck4   c4   vdd vss clkbuf
xb4b ck4_b c4_b vdd vss clkbuf
xb8  ck8   c8   vdd vss clkbuf
xb8b ck8_b c8_b vdd vss clkbuf
* the two rails
xrh dh7 dh6 dh5 dh4 dh3 dh2 dh1 dh0 c2 c2_b c4 c4_b c8 c8_b h h1 vdd vss tx_rail
xrl dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0 c2 c2_b c4 c4_b c8 c8_b l l1 vdd vss tx_rail
* the driver
xdrv h l h1 l1 zq_a4 zq_a3 zq_a2 zq_a1 zq_a0 zq_b4 zq_b3 zq_b2 zq_b1 zq_b0
+ zq_c4 zq_c3 zq_c2 zq_c1 zq_c0 zq_d4 zq_d3 zq_d2 zq_d1 zq_d0 ffe2 ffe1 ffe0
+ pad vdd vddq vss driver
* wire load on the nets this level joins
cw1 c2 vss {cwire*cscale}
cw2 c2_b vss {cwire*cscale}
cw3 c4 vss {cwire*cscale}
cw4 c4_b vss {cwire*cscale}
cw5 c8 vss {cwire*cscale}
cw6 c8_b vss {cwire*cscale}
cw7 h vss {cwire*cscale}
cw8 h1 vss {cwire*cscale}
cw9 l vss {cwire*cscale}
cw10 l1 vss {cwire*cscale}
.ends dq_tx
