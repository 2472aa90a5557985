* leg_drv: one driver leg with its five pre-drivers (a level above the leaves predriver and
* driver_leg; used 14 times in the driver and 11 times in the ZQ replica).
*
* Topology: the data d and the five code bits c4..c0 meet in five predriver cells,
* g_k = d and c_k, and g4..g0 drive the binary segments of one driver_leg between top and bot.
* Pull-up leg: top = vddq, bot = pad; pull-down leg: top = pad, bot = vss.
* Sizes: each predriver drives one segment gate, at most 48 fins of nmos_slvt (about 3.5 fF);
* one predriver size serves every bit (see the predriver cell). d fans out to five predriver
* inputs, 25 fins in all (about 1.8 fF), driven by the driver's input buffer.
* Wire load: g4..g0 join the predrivers to the leg and carry cwire here; d, the code bits,
* top and bot are joined above and loaded there.
.subckt leg_drv top bot d c4 c3 c2 c1 c0 vdd vss
Xp4 d c4 g4 vdd vss predriver
Xp3 d c3 g3 vdd vss predriver
Xp2 d c2 g2 vdd vss predriver
Xp1 d c1 g1 vdd vss predriver
Xp0 d c0 g0 vdd vss predriver
Xleg top bot g4 g3 g2 g1 g0 vss driver_leg
Cw4 g4 vss {cwire*cscale}
Cw3 g3 vss {cwire*cscale}
Cw2 g2 vss {cwire*cscale}
Cw1 g1 vss {cwire*cscale}
Cw0 g0 vss {cwire*cscale}
.ends leg_drv
