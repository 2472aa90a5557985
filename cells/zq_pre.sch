v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zq_pre: the ZQ comparator's continuous-time pre-amplifier, ahead of the clocked sampler zq_cmp
(the zq_cal level joins them). op - on follows inp - inn in either state of the pin swap, with the
pre-amplifier's own offset turned into minus itself when swap is high.
Topology: swap -> INV (M1/M2) -> swb. Input cross switches, NMOS pass devices: swap = 0, gp = inp
(M3), gn = inn (M5); swap = 1, gp = inn (M4), gn = inp (M6). Four differential stages, each a PMOS
pair on its own PMOS tail with a resistor load to vss on each side: stage 1 M50 (gate gp, drain
a1n) and M51 (gn, a1p) on tail M60; stage 2 M52 (a1p, a2n) and M53 (a1n, a2p) on M61; stage 3
M54 (a2p, a3n) and M55 (a2n, a3p) on M62; stage 4 M56 (a3p, a4n) and M57 (a3n, a4p) on M63; loads
R1..R8. So a4p rises with gp. Output cross switches (NMOS pass): swap = 0, op = a4p (M7), on = a4n
(M9); swap = 1, op = a4n (M8), on = a4p (M10).
Bias and enable: M64 (PMOS, diode-connected at pb) with R9 to nb and M65 (NMOS, gate en) to vss
sets about 8 uA at tt; the four tails mirror it 4:1 (about 33 uA each). With en low M65 cuts the
bias and M66 pulls pb to vdd, so that every tail is off: the cell draws no static current
outside calibration (zq_cal gives en its cal_en).
Gain and offset: each stage gives gm R, about 5 at tt (its devices in weak inversion, gm/I near
its limit, R x I/2 = 0.17 V), about 600 from the pins to op - on. The stage-1 pair sets the offset:
drawn as 256 1-fin instances a side (M50[255:0], M51[255:0]), each its own draw, it stands for a
pair of 15 mV x sqrt(2/256) = 1.33 mV sigma; stage 2 as 32 a side (3.75 mV, divided by the first
stage's gain: 0.75 mV), stage 3 as 16 a side (5.3 mV / 25: 0.21 mV), stage 4 as 8 a side (7.5 mV /
125: 0.06 mV). Resistors are ideal on this kit and carry no draw; the tails' and the bias' draws
move the common mode only. In all about 1.6 mV sigma at the pins, and the sampler behind it
(zq_cmp, about 17 mV sigma) divided by some 600: 0.03 mV. What the mismatch run gives: docs/driver.md.
Sizes: stage-1 pair rvt, the rest lvt: the inputs sit at 70 to 250 mV; with lvt at the slow corner
the first pair's tail sat only 32 mV above its drains at step D (a triode pair); rvt raises it to
about 80 mV there. Output common mode about 0.15 to 0.18 V, where zq_cmp's PMOS pair works as
before. Switches 2 fins (they carry only gate leakage; several kohm do not matter at DC).
Speed: each stage's node is 10 kohm on a few fF of gate and wire, some 30 ps; the sequencer waits
16 word clocks after each code or swap change.
Wire load: swb, gp, gn, pb, nb, t1..t4, a1p..a4n carry cwire (the ports are loaded above).} -200 -1300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=swap}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=en}
C {opin.sym} -400 -140 0 0 {name=p5 lab=op}
C {opin.sym} -400 -100 0 0 {name=p6 lab=on}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vss}
C {finfet/pfet.sym} 0 0 0 0 {name=M1 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=swb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=swap}
C {lab_pin.sym} 0 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {finfet/nfet.sym} 100 0 0 0 {name=M2 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 100 -30 0 0 {name=l5 lab=swb}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=swap}
C {lab_pin.sym} 100 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=vss}
C {finfet/nfet.sym} 200 0 0 0 {name=M3 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 200 -30 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=swb}
C {lab_pin.sym} 200 30 0 0 {name=l11 lab=gp}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
C {finfet/nfet.sym} 300 0 0 0 {name=M4 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 300 -30 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=swap}
C {lab_pin.sym} 300 30 0 0 {name=l15 lab=gp}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
C {finfet/nfet.sym} 400 0 0 0 {name=M5 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 400 -30 0 0 {name=l17 lab=inn}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=swb}
C {lab_pin.sym} 400 30 0 0 {name=l19 lab=gn}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vss}
C {finfet/nfet.sym} 500 0 0 0 {name=M6 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 500 -30 0 0 {name=l21 lab=inp}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=swap}
C {lab_pin.sym} 500 30 0 0 {name=l23 lab=gn}
C {lab_pin.sym} 520 0 0 0 {name=l24 lab=vss}
C {finfet/nfet.sym} 0 150 0 0 {name=M7 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 0 120 0 0 {name=l25 lab=a4p}
C {lab_pin.sym} -20 150 0 0 {name=l26 lab=swb}
C {lab_pin.sym} 0 180 0 0 {name=l27 lab=op}
C {lab_pin.sym} 20 150 0 0 {name=l28 lab=vss}
C {finfet/nfet.sym} 100 150 0 0 {name=M8 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 100 120 0 0 {name=l29 lab=a4n}
C {lab_pin.sym} 80 150 0 0 {name=l30 lab=swap}
C {lab_pin.sym} 100 180 0 0 {name=l31 lab=op}
C {lab_pin.sym} 120 150 0 0 {name=l32 lab=vss}
C {finfet/nfet.sym} 200 150 0 0 {name=M9 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 200 120 0 0 {name=l33 lab=a4n}
C {lab_pin.sym} 180 150 0 0 {name=l34 lab=swb}
C {lab_pin.sym} 200 180 0 0 {name=l35 lab=on}
C {lab_pin.sym} 220 150 0 0 {name=l36 lab=vss}
C {finfet/nfet.sym} 300 150 0 0 {name=M10 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 300 120 0 0 {name=l37 lab=a4p}
C {lab_pin.sym} 280 150 0 0 {name=l38 lab=swap}
C {lab_pin.sym} 300 180 0 0 {name=l39 lab=on}
C {lab_pin.sym} 320 150 0 0 {name=l40 lab=vss}
C {capa.sym} 400 150 0 0 {name=C1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 400 120 0 0 {name=l41 lab=swb}
C {lab_pin.sym} 400 180 0 0 {name=l42 lab=vss}
C {capa.sym} 500 150 0 0 {name=C2 value="\{cwire*cscale\}"}
C {lab_pin.sym} 500 120 0 0 {name=l43 lab=gp}
C {lab_pin.sym} 500 180 0 0 {name=l44 lab=vss}
C {capa.sym} 600 150 0 0 {name=C3 value="\{cwire*cscale\}"}
C {lab_pin.sym} 600 120 0 0 {name=l45 lab=gn}
C {lab_pin.sym} 600 180 0 0 {name=l46 lab=vss}
C {finfet/pfet.sym} 0 1000 0 0 {name=M64 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 0 970 0 0 {name=l201 lab=pb}
C {lab_pin.sym} -20 1000 0 0 {name=l202 lab=pb}
C {lab_pin.sym} 0 1030 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l204 lab=vdd}
C {res.sym} 100 1000 0 0 {name=R9 value="\{40000*rscale\}" m=1}
C {lab_pin.sym} 100 970 0 0 {name=l205 lab=pb}
C {lab_pin.sym} 100 1030 0 0 {name=l206 lab=nb}
C {finfet/nfet.sym} 200 1000 0 0 {name=M65 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 200 970 0 0 {name=l207 lab=nb}
C {lab_pin.sym} 180 1000 0 0 {name=l208 lab=en}
C {lab_pin.sym} 200 1030 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 220 1000 0 0 {name=l210 lab=vss}
C {finfet/pfet.sym} 300 1000 0 0 {name=M66 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 300 970 0 0 {name=l211 lab=pb}
C {lab_pin.sym} 280 1000 0 0 {name=l212 lab=en}
C {lab_pin.sym} 300 1030 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 320 1000 0 0 {name=l214 lab=vdd}
C {finfet/pfet.sym} 400 1000 0 0 {name=M60 model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 400 970 0 0 {name=l215 lab=t1}
C {lab_pin.sym} 380 1000 0 0 {name=l216 lab=pb}
C {lab_pin.sym} 400 1030 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 420 1000 0 0 {name=l218 lab=vdd}
C {finfet/pfet.sym} 500 1000 0 0 {name=M61 model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 500 970 0 0 {name=l219 lab=t2}
C {lab_pin.sym} 480 1000 0 0 {name=l220 lab=pb}
C {lab_pin.sym} 500 1030 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 520 1000 0 0 {name=l222 lab=vdd}
C {finfet/pfet.sym} 600 1000 0 0 {name=M62 model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 600 970 0 0 {name=l223 lab=t3}
C {lab_pin.sym} 580 1000 0 0 {name=l224 lab=pb}
C {lab_pin.sym} 600 1030 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 620 1000 0 0 {name=l226 lab=vdd}
C {finfet/pfet.sym} 700 1000 0 0 {name=M63 model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 700 970 0 0 {name=l227 lab=t4}
C {lab_pin.sym} 680 1000 0 0 {name=l228 lab=pb}
C {lab_pin.sym} 700 1030 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 720 1000 0 0 {name=l230 lab=vdd}
C {finfet/pfet.sym} 0 1150 0 0 {name=M50[255:0] model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 0 1120 0 0 {name=l231 lab=a1n}
C {lab_pin.sym} -20 1150 0 0 {name=l232 lab=gp}
C {lab_pin.sym} 0 1180 0 0 {name=l233 lab=t1}
C {lab_pin.sym} 20 1150 0 0 {name=l234 lab=vdd}
C {finfet/pfet.sym} 100 1150 0 0 {name=M51[255:0] model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 100 1120 0 0 {name=l235 lab=a1p}
C {lab_pin.sym} 80 1150 0 0 {name=l236 lab=gn}
C {lab_pin.sym} 100 1180 0 0 {name=l237 lab=t1}
C {lab_pin.sym} 120 1150 0 0 {name=l238 lab=vdd}
C {finfet/pfet.sym} 200 1150 0 0 {name=M52[31:0] model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 200 1120 0 0 {name=l239 lab=a2n}
C {lab_pin.sym} 180 1150 0 0 {name=l240 lab=a1p}
C {lab_pin.sym} 200 1180 0 0 {name=l241 lab=t2}
C {lab_pin.sym} 220 1150 0 0 {name=l242 lab=vdd}
C {finfet/pfet.sym} 300 1150 0 0 {name=M53[31:0] model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 300 1120 0 0 {name=l243 lab=a2p}
C {lab_pin.sym} 280 1150 0 0 {name=l244 lab=a1n}
C {lab_pin.sym} 300 1180 0 0 {name=l245 lab=t2}
C {lab_pin.sym} 320 1150 0 0 {name=l246 lab=vdd}
C {finfet/pfet.sym} 400 1150 0 0 {name=M54[15:0] model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 400 1120 0 0 {name=l247 lab=a3n}
C {lab_pin.sym} 380 1150 0 0 {name=l248 lab=a2p}
C {lab_pin.sym} 400 1180 0 0 {name=l249 lab=t3}
C {lab_pin.sym} 420 1150 0 0 {name=l250 lab=vdd}
C {finfet/pfet.sym} 500 1150 0 0 {name=M55[15:0] model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 500 1120 0 0 {name=l251 lab=a3p}
C {lab_pin.sym} 480 1150 0 0 {name=l252 lab=a2n}
C {lab_pin.sym} 500 1180 0 0 {name=l253 lab=t3}
C {lab_pin.sym} 520 1150 0 0 {name=l254 lab=vdd}
C {finfet/pfet.sym} 600 1150 0 0 {name=M56[7:0] model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 600 1120 0 0 {name=l255 lab=a4n}
C {lab_pin.sym} 580 1150 0 0 {name=l256 lab=a3p}
C {lab_pin.sym} 600 1180 0 0 {name=l257 lab=t4}
C {lab_pin.sym} 620 1150 0 0 {name=l258 lab=vdd}
C {finfet/pfet.sym} 700 1150 0 0 {name=M57[7:0] model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 700 1120 0 0 {name=l259 lab=a4p}
C {lab_pin.sym} 680 1150 0 0 {name=l260 lab=a3n}
C {lab_pin.sym} 700 1180 0 0 {name=l261 lab=t4}
C {lab_pin.sym} 720 1150 0 0 {name=l262 lab=vdd}
C {res.sym} 0 1300 0 0 {name=R1 value="\{10000*rscale\}" m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l263 lab=a1p}
C {lab_pin.sym} 0 1330 0 0 {name=l264 lab=vss}
C {res.sym} 100 1300 0 0 {name=R2 value="\{10000*rscale\}" m=1}
C {lab_pin.sym} 100 1270 0 0 {name=l265 lab=a1n}
C {lab_pin.sym} 100 1330 0 0 {name=l266 lab=vss}
C {res.sym} 200 1300 0 0 {name=R3 value="\{10000*rscale\}" m=1}
C {lab_pin.sym} 200 1270 0 0 {name=l267 lab=a2p}
C {lab_pin.sym} 200 1330 0 0 {name=l268 lab=vss}
C {res.sym} 300 1300 0 0 {name=R4 value="\{10000*rscale\}" m=1}
C {lab_pin.sym} 300 1270 0 0 {name=l269 lab=a2n}
C {lab_pin.sym} 300 1330 0 0 {name=l270 lab=vss}
C {res.sym} 400 1300 0 0 {name=R5 value="\{10000*rscale\}" m=1}
C {lab_pin.sym} 400 1270 0 0 {name=l271 lab=a3p}
C {lab_pin.sym} 400 1330 0 0 {name=l272 lab=vss}
C {res.sym} 500 1300 0 0 {name=R6 value="\{10000*rscale\}" m=1}
C {lab_pin.sym} 500 1270 0 0 {name=l273 lab=a3n}
C {lab_pin.sym} 500 1330 0 0 {name=l274 lab=vss}
C {res.sym} 600 1300 0 0 {name=R7 value="\{10000*rscale\}" m=1}
C {lab_pin.sym} 600 1270 0 0 {name=l275 lab=a4p}
C {lab_pin.sym} 600 1330 0 0 {name=l276 lab=vss}
C {res.sym} 700 1300 0 0 {name=R8 value="\{10000*rscale\}" m=1}
C {lab_pin.sym} 700 1270 0 0 {name=l277 lab=a4n}
C {lab_pin.sym} 700 1330 0 0 {name=l278 lab=vss}
C {capa.sym} 0 1450 0 0 {name=C17 value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 1420 0 0 {name=l279 lab=pb}
C {lab_pin.sym} 0 1480 0 0 {name=l280 lab=vss}
C {capa.sym} 100 1450 0 0 {name=C18 value="\{cwire*cscale\}"}
C {lab_pin.sym} 100 1420 0 0 {name=l281 lab=nb}
C {lab_pin.sym} 100 1480 0 0 {name=l282 lab=vss}
C {capa.sym} 200 1450 0 0 {name=C19 value="\{cwire*cscale\}"}
C {lab_pin.sym} 200 1420 0 0 {name=l283 lab=t1}
C {lab_pin.sym} 200 1480 0 0 {name=l284 lab=vss}
C {capa.sym} 300 1450 0 0 {name=C20 value="\{cwire*cscale\}"}
C {lab_pin.sym} 300 1420 0 0 {name=l285 lab=t2}
C {lab_pin.sym} 300 1480 0 0 {name=l286 lab=vss}
C {capa.sym} 400 1450 0 0 {name=C21 value="\{cwire*cscale\}"}
C {lab_pin.sym} 400 1420 0 0 {name=l287 lab=t3}
C {lab_pin.sym} 400 1480 0 0 {name=l288 lab=vss}
C {capa.sym} 500 1450 0 0 {name=C22 value="\{cwire*cscale\}"}
C {lab_pin.sym} 500 1420 0 0 {name=l289 lab=t4}
C {lab_pin.sym} 500 1480 0 0 {name=l290 lab=vss}
C {capa.sym} 600 1450 0 0 {name=C23 value="\{cwire*cscale\}"}
C {lab_pin.sym} 600 1420 0 0 {name=l291 lab=a1p}
C {lab_pin.sym} 600 1480 0 0 {name=l292 lab=vss}
C {capa.sym} 700 1450 0 0 {name=C24 value="\{cwire*cscale\}"}
C {lab_pin.sym} 700 1420 0 0 {name=l293 lab=a1n}
C {lab_pin.sym} 700 1480 0 0 {name=l294 lab=vss}
C {capa.sym} 0 1600 0 0 {name=C25 value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 1570 0 0 {name=l295 lab=a2p}
C {lab_pin.sym} 0 1630 0 0 {name=l296 lab=vss}
C {capa.sym} 100 1600 0 0 {name=C26 value="\{cwire*cscale\}"}
C {lab_pin.sym} 100 1570 0 0 {name=l297 lab=a2n}
C {lab_pin.sym} 100 1630 0 0 {name=l298 lab=vss}
C {capa.sym} 200 1600 0 0 {name=C27 value="\{cwire*cscale\}"}
C {lab_pin.sym} 200 1570 0 0 {name=l299 lab=a3p}
C {lab_pin.sym} 200 1630 0 0 {name=l300 lab=vss}
C {capa.sym} 300 1600 0 0 {name=C28 value="\{cwire*cscale\}"}
C {lab_pin.sym} 300 1570 0 0 {name=l301 lab=a3n}
C {lab_pin.sym} 300 1630 0 0 {name=l302 lab=vss}
C {capa.sym} 400 1600 0 0 {name=C29 value="\{cwire*cscale\}"}
C {lab_pin.sym} 400 1570 0 0 {name=l303 lab=a4p}
C {lab_pin.sym} 400 1630 0 0 {name=l304 lab=vss}
C {capa.sym} 500 1600 0 0 {name=C30 value="\{cwire*cscale\}"}
C {lab_pin.sym} 500 1570 0 0 {name=l305 lab=a4n}
C {lab_pin.sym} 500 1630 0 0 {name=l306 lab=vss}
