* delay_line: the strobe's 6-bit switched-load delay line (hand-written level above the leaves).
*
* Topology: 18 switched-load stages in series, in -> out. Each stage is three inverters whose
* two inner nodes carry a load that the stage's select bit switches in (delay_cell: one unit,
* about 1.7 ps at tt; delay_cell4: four units); each stage inverts, and 18 of them make the
* line non-inverting. Binary weighting by the number of stages:
*   code0: 1 delay_cell     code2: 1 delay_cell4    code4: 4 delay_cell4
*   code1: 2 delay_cell     code3: 2 delay_cell4    code5: 8 delay_cell4
* Why binary stages and not one load a bit: a stage carrying 32 units would add some 60 ps to
* one stage, its edges would be slower than the 62.5 ps half period of the 8 GHz strobe and the
* clock would be lost; no stage here adds more than about 8 ps. Binary weighting needs no
* thermometer decoder (no logic on the code path) and is monotonic where each carry into a
* higher bit is one unit, which delay_cell4's load sets.
* Why this order: code5's stages alternate with the others, so that at each carry (3 to 4,
* 7 to 8, 15 to 16, 31 to 32) neither side has two loaded stages in a row (but for the two light
* unit stages code0 and code1b at the end). With loads on a stage's output node (an earlier
* cut) this mattered much, as a loaded stage slowed the next one's input; the restoring third
* inverter of each stage now keeps stages nearly independent, and the order is kept for what
* remains.
* Duty cycle: each stage loads two nodes of opposite edge, so a load delays rising and falling
* edges alike and the code does not move the duty cycle (see delay_cell).
* Wire load: each net that joins two stages carries {cwire*cscale} here; in, out and the code
* nets are loaded by the level above.
.subckt delay_line in out code5 code4 code3 code2 code1 code0 vdd vss
X4a  in  n1  code4 vdd vss delay_cell4
X5a  n1  n2  code5 vdd vss delay_cell4
X3a  n2  n3  code3 vdd vss delay_cell4
X5b  n3  n4  code5 vdd vss delay_cell4
X4b  n4  n5  code4 vdd vss delay_cell4
X5c  n5  n6  code5 vdd vss delay_cell4
X2   n6  n7  code2 vdd vss delay_cell4
X5d  n7  n8  code5 vdd vss delay_cell4
X4c  n8  n9  code4 vdd vss delay_cell4
X5e  n9  n10 code5 vdd vss delay_cell4
X3b  n10 n11 code3 vdd vss delay_cell4
X5f  n11 n12 code5 vdd vss delay_cell4
X4d  n12 n13 code4 vdd vss delay_cell4
X5g  n13 n14 code5 vdd vss delay_cell4
X1a  n14 n15 code1 vdd vss delay_cell
X5h  n15 n16 code5 vdd vss delay_cell4
X0   n16 n17 code0 vdd vss delay_cell
X1b  n17 out code1 vdd vss delay_cell
Cw1  n1  vss {cwire*cscale}
Cw2  n2  vss {cwire*cscale}
Cw3  n3  vss {cwire*cscale}
Cw4  n4  vss {cwire*cscale}
Cw5  n5  vss {cwire*cscale}
Cw6  n6  vss {cwire*cscale}
Cw7  n7  vss {cwire*cscale}
Cw8  n8  vss {cwire*cscale}
Cw9  n9  vss {cwire*cscale}
Cw10 n10 vss {cwire*cscale}
Cw11 n11 vss {cwire*cscale}
Cw12 n12 vss {cwire*cscale}
Cw13 n13 vss {cwire*cscale}
Cw14 n14 vss {cwire*cscale}
Cw15 n15 vss {cwire*cscale}
Cw16 n16 vss {cwire*cscale}
Cw17 n17 vss {cwire*cscale}
.ends delay_line
