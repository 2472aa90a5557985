v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zq_pre: the ZQ comparator's continuous-time pre-amplifier, ahead of the clocked sampler zq_cmp
(the zq_cal level joins them), with the comparator's offset trim. op - on follows inp - inn.
Pins: short = 0: stage 1's gate gp on inp (zq), gn on inn (vref). short = 1: both gates on inn,
inp cut off: the cell sees zero input, so the comparator decides the sign of its own offset (the
ZQ sequencer's trim search). tp5..tp0 and tn5..tn0: the trim's magnitude on one side and on the
other; the logic drives at most one of them non-zero. Signed trim code t = +tp, or -tn.
Convention: out = 1 when v(zq) + offset - trim(t) > vref, with trim(0) = 0 and trim rising with t
(tp); a positive offset (out = 1 with short = 1 and t = 0) is cancelled by tp.
Topology: short -> INV (M1/M2) -> shb. Input switches, NMOS pass devices: gp = inp through M3
(gate shb), gp = inn through M4 (gate short), gn = inn through M5 (gate vdd: always on, so that gn
sees the same switch as gp). Four differential stages, each a PMOS pair on its own PMOS tail with
a resistor load to vss on each side: stage 1 M50 (gate gp, drain a1n) and M51 (gn, a1p) on tail
M60; stage 2 M52 (a1p, a2n) and M53 (a1n, a2p) on M61; stage 3 M54 (a2p, a3n) and M55 (a2n, a3p)
on M62; stage 4 M56 (a3p, on) and M57 (a3n, op) on M63; loads R1..R8. So op rises with gp, and
op and on are stage 4's drains themselves. Trim: on a1p, six binary resistors R10..R15 (50k,
100k, 200k, 400k, 800k, 1.6M) each to vss through its NMOS switch M70..M75 (gates tp5..tp0); on
a1n the same, R20..R25 and M80..M85 (gates tn5..tn0). A switch on pulls its resistor's conductance
onto a1p (a1n), which lowers that node: tp lowers a1p - a1n, which the input then has to raise, so
trim(t) rises with tp.
Bias and enable: M64 (PMOS, diode-connected at pb) with R9 to nb and M65 (NMOS, gate en) to vss
sets about 8 uA at tt; the four tails mirror it 4:1 (about 33 uA each). With en low M65 cuts the
bias and M66 pulls pb to vdd, so that every tail is off: the cell draws no static current
outside calibration (zq_cal gives en its cal_en).
Gain and offset: each stage gives gm R, about 5 at tt (its devices in weak inversion, R x I/2 =
0.16 V), about 600 from the pins to op - on. The stage-1 pair sets the offset: drawn as 64 1-fin
instances a side (M50[63:0], M51[63:0]), each its own draw, it stands for a pair of 15 mV x
sqrt(2/64) = 2.65 mV sigma; stage 2 as 32 a side (3.75 mV divided by stage 1's gain, 0.75 mV),
stage 3 as 16 (0.21 mV), stage 4 as 8 (0.06 mV): about 2.8 mV sigma at the pins, and the sampler
behind (zq_cmp, about 17 mV sigma) divided by some 600, 0.03 mV. The trim cancels it, so stage 1
is 64 a side rather than the 256 a side that stood for 1.33 mV without a trim: the cell's
simulation cost follows its FinFET count (264 FinFETs, against 641).
Trim sizes: the resistors are ideal on this kit (no draw). Full scale about 4 sigma of the
offset: the conductance G added to a 10 kohm node of current I moves it by I R x / (1 + x), x =
G R; the top code adds 63 / 1.6M = 39 uS (x = 0.39). LSB 1.6 Mohm, 0.625 uS. The switches' fins
follow their bits' conductance (1, 2, 4, 8, 16, 32), so that each switch's on-resistance is the
same small share of its resistor and the steps stay binary. Switches rvt: an off switch leaks
from a1p through its resistor, and rvt leaks less than lvt; the two sides' leaks match at t = 0.
Measured (benches/zq_trim.py, the nominal cell on a DC servo, inn at each step's reference behind
the replica's source resistance, 2026-12-21), trim(t) input-referred at t = 1, 32, 63 (the same
within 0.02 mV at -t, negative, at tt and ff, within 0.07 mV at ss): tt step C 0.209, 6.10, 11.09 mV (A 0.209, 6.11, 11.10; D 0.210,
6.14, 11.16; B 0.206, 6.02, 10.95); ss step C 0.261, 7.59, 13.79 mV (D 0.265, 7.70, 13.95; B
0.256, 7.47, 13.57); ff step C 0.195, 5.71, 10.37 mV (D 0.197, 5.74, 10.44; B 0.192, 5.63, 10.24).
Least and greatest step between successive codes over -4..4 and 31..33 (the carry into the top
bit): tt 0.171 to 0.210 mV, ss 0.212 to 0.265, ff 0.161 to 0.197, monotonic at every step. The
nominal cell's offset at t = 0: 0.000 mV at every step and corner (within 1 uV). With reltol 1e-5,
vntol 1e-8 (against ngspice's 1e-3 and 1e-6) the tt step C table moved by 3 uV or less.
The short state with the sampler behind (a transient design run, its deck not kept, 2026-12-21:
the nominal zq_pre and zq_cmp, short high, inp at 0 V, inn at step C's reference, ck at 1 GHz,
2 ps step): at t = +1 every decision 0, at t = -1 every decision 1, at tt, ss and ff, so the
chain resolves one trim step (0.16 to 0.27 mV) with zq cut off.
Sizes: stage-1 pair rvt, the rest lvt: the inputs sit at 70 to 250 mV; with lvt at the slow corner
the first pair's tail sat only 32 mV above its drains at step D (a triode pair); rvt raises it.
With 64 fins a side the pair needs more gate drive: its tail node t1 sits at 0.35 (D) to 0.50 V
(B) at tt, 0.30 to 0.44 at ss, 0.37 to 0.53 at ff, leaving the tail 0.20 V or more (the same
run). Output common mode about 0.15 to 0.18 V, where zq_cmp's PMOS pair works as before. Input
switches 2 fins (they carry only gate leakage; several kohm do not matter at DC).
Speed: each stage's node is 10 kohm on a few fF of gate and wire, some 30 ps; the sequencer waits
16 word clocks after each code, trim or short change.
Wire load: shb, gp, gn, pb, nb, t1..t4, a1p..a3n, xp5..xp0, xn5..xn0 carry cwire (the ports,
op and on among them, are loaded above).} -200 -1500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=short}
C {ipin.sym} -400 -180 0 0 {name=p9 lab=tp5}
C {ipin.sym} -400 -140 0 0 {name=p10 lab=tp4}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=tp3}
C {ipin.sym} -400 -60 0 0 {name=p12 lab=tp2}
C {ipin.sym} -400 -20 0 0 {name=p13 lab=tp1}
C {ipin.sym} -400 20 0 0 {name=p14 lab=tp0}
C {ipin.sym} -400 60 0 0 {name=p15 lab=tn5}
C {ipin.sym} -400 100 0 0 {name=p16 lab=tn4}
C {ipin.sym} -400 140 0 0 {name=p17 lab=tn3}
C {ipin.sym} -400 180 0 0 {name=p18 lab=tn2}
C {ipin.sym} -400 220 0 0 {name=p19 lab=tn1}
C {ipin.sym} -400 260 0 0 {name=p20 lab=tn0}
C {ipin.sym} -400 300 0 0 {name=p4 lab=en}
C {opin.sym} -400 340 0 0 {name=p5 lab=op}
C {opin.sym} -400 380 0 0 {name=p6 lab=on}
C {iopin.sym} -400 420 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 460 0 0 {name=p8 lab=vss}
C {finfet/pfet.sym} 0 0 0 0 {name=M1 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=shb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=short}
C {lab_pin.sym} 0 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {finfet/nfet.sym} 100 0 0 0 {name=M2 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 100 -30 0 0 {name=l5 lab=shb}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=short}
C {lab_pin.sym} 100 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=vss}
C {finfet/nfet.sym} 200 0 0 0 {name=M3 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 200 -30 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=shb}
C {lab_pin.sym} 200 30 0 0 {name=l11 lab=gp}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
C {finfet/nfet.sym} 300 0 0 0 {name=M4 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 300 -30 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=short}
C {lab_pin.sym} 300 30 0 0 {name=l15 lab=gp}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
C {finfet/nfet.sym} 400 0 0 0 {name=M5 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 400 -30 0 0 {name=l17 lab=inn}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 400 30 0 0 {name=l19 lab=gn}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vss}
C {capa.sym} 500 0 0 0 {name=C1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 500 -30 0 0 {name=l41 lab=shb}
C {lab_pin.sym} 500 30 0 0 {name=l42 lab=vss}
C {capa.sym} 600 0 0 0 {name=C2 value="\{cwire*cscale\}"}
C {lab_pin.sym} 600 -30 0 0 {name=l43 lab=gp}
C {lab_pin.sym} 600 30 0 0 {name=l44 lab=vss}
C {capa.sym} 700 0 0 0 {name=C3 value="\{cwire*cscale\}"}
C {lab_pin.sym} 700 -30 0 0 {name=l45 lab=gn}
C {lab_pin.sym} 700 30 0 0 {name=l46 lab=vss}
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
C {finfet/pfet.sym} 0 1150 0 0 {name=M50[63:0] model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 0 1120 0 0 {name=l231 lab=a1n}
C {lab_pin.sym} -20 1150 0 0 {name=l232 lab=gp}
C {lab_pin.sym} 0 1180 0 0 {name=l233 lab=t1}
C {lab_pin.sym} 20 1150 0 0 {name=l234 lab=vdd}
C {finfet/pfet.sym} 100 1150 0 0 {name=M51[63:0] model=pmos_rvt nfin=1 l=21n}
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
C {lab_pin.sym} 600 1120 0 0 {name=l255 lab=on}
C {lab_pin.sym} 580 1150 0 0 {name=l256 lab=a3p}
C {lab_pin.sym} 600 1180 0 0 {name=l257 lab=t4}
C {lab_pin.sym} 620 1150 0 0 {name=l258 lab=vdd}
C {finfet/pfet.sym} 700 1150 0 0 {name=M57[7:0] model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 700 1120 0 0 {name=l259 lab=op}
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
C {lab_pin.sym} 600 1270 0 0 {name=l275 lab=op}
C {lab_pin.sym} 600 1330 0 0 {name=l276 lab=vss}
C {res.sym} 700 1300 0 0 {name=R8 value="\{10000*rscale\}" m=1}
C {lab_pin.sym} 700 1270 0 0 {name=l277 lab=on}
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
C {res.sym} 0 1800 0 0 {name=R10 value="\{50000*rscale\}" m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l401 lab=a1p}
C {lab_pin.sym} 0 1830 0 0 {name=l402 lab=xp5}
C {res.sym} 100 1800 0 0 {name=R11 value="\{100000*rscale\}" m=1}
C {lab_pin.sym} 100 1770 0 0 {name=l403 lab=a1p}
C {lab_pin.sym} 100 1830 0 0 {name=l404 lab=xp4}
C {res.sym} 200 1800 0 0 {name=R12 value="\{200000*rscale\}" m=1}
C {lab_pin.sym} 200 1770 0 0 {name=l405 lab=a1p}
C {lab_pin.sym} 200 1830 0 0 {name=l406 lab=xp3}
C {res.sym} 300 1800 0 0 {name=R13 value="\{400000*rscale\}" m=1}
C {lab_pin.sym} 300 1770 0 0 {name=l407 lab=a1p}
C {lab_pin.sym} 300 1830 0 0 {name=l408 lab=xp2}
C {res.sym} 400 1800 0 0 {name=R14 value="\{800000*rscale\}" m=1}
C {lab_pin.sym} 400 1770 0 0 {name=l409 lab=a1p}
C {lab_pin.sym} 400 1830 0 0 {name=l410 lab=xp1}
C {res.sym} 500 1800 0 0 {name=R15 value="\{1600000*rscale\}" m=1}
C {lab_pin.sym} 500 1770 0 0 {name=l411 lab=a1p}
C {lab_pin.sym} 500 1830 0 0 {name=l412 lab=xp0}
C {finfet/nfet.sym} 0 1950 0 0 {name=M70 model=nmos_rvt nfin=32 l=21n}
C {lab_pin.sym} 0 1920 0 0 {name=l413 lab=xp5}
C {lab_pin.sym} -20 1950 0 0 {name=l414 lab=tp5}
C {lab_pin.sym} 0 1980 0 0 {name=l415 lab=vss}
C {lab_pin.sym} 20 1950 0 0 {name=l416 lab=vss}
C {finfet/nfet.sym} 100 1950 0 0 {name=M71 model=nmos_rvt nfin=16 l=21n}
C {lab_pin.sym} 100 1920 0 0 {name=l417 lab=xp4}
C {lab_pin.sym} 80 1950 0 0 {name=l418 lab=tp4}
C {lab_pin.sym} 100 1980 0 0 {name=l419 lab=vss}
C {lab_pin.sym} 120 1950 0 0 {name=l420 lab=vss}
C {finfet/nfet.sym} 200 1950 0 0 {name=M72 model=nmos_rvt nfin=8 l=21n}
C {lab_pin.sym} 200 1920 0 0 {name=l421 lab=xp3}
C {lab_pin.sym} 180 1950 0 0 {name=l422 lab=tp3}
C {lab_pin.sym} 200 1980 0 0 {name=l423 lab=vss}
C {lab_pin.sym} 220 1950 0 0 {name=l424 lab=vss}
C {finfet/nfet.sym} 300 1950 0 0 {name=M73 model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 300 1920 0 0 {name=l425 lab=xp2}
C {lab_pin.sym} 280 1950 0 0 {name=l426 lab=tp2}
C {lab_pin.sym} 300 1980 0 0 {name=l427 lab=vss}
C {lab_pin.sym} 320 1950 0 0 {name=l428 lab=vss}
C {finfet/nfet.sym} 400 1950 0 0 {name=M74 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 400 1920 0 0 {name=l429 lab=xp1}
C {lab_pin.sym} 380 1950 0 0 {name=l430 lab=tp1}
C {lab_pin.sym} 400 1980 0 0 {name=l431 lab=vss}
C {lab_pin.sym} 420 1950 0 0 {name=l432 lab=vss}
C {finfet/nfet.sym} 500 1950 0 0 {name=M75 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 500 1920 0 0 {name=l433 lab=xp0}
C {lab_pin.sym} 480 1950 0 0 {name=l434 lab=tp0}
C {lab_pin.sym} 500 1980 0 0 {name=l435 lab=vss}
C {lab_pin.sym} 520 1950 0 0 {name=l436 lab=vss}
C {res.sym} 0 2100 0 0 {name=R20 value="\{50000*rscale\}" m=1}
C {lab_pin.sym} 0 2070 0 0 {name=l441 lab=a1n}
C {lab_pin.sym} 0 2130 0 0 {name=l442 lab=xn5}
C {res.sym} 100 2100 0 0 {name=R21 value="\{100000*rscale\}" m=1}
C {lab_pin.sym} 100 2070 0 0 {name=l443 lab=a1n}
C {lab_pin.sym} 100 2130 0 0 {name=l444 lab=xn4}
C {res.sym} 200 2100 0 0 {name=R22 value="\{200000*rscale\}" m=1}
C {lab_pin.sym} 200 2070 0 0 {name=l445 lab=a1n}
C {lab_pin.sym} 200 2130 0 0 {name=l446 lab=xn3}
C {res.sym} 300 2100 0 0 {name=R23 value="\{400000*rscale\}" m=1}
C {lab_pin.sym} 300 2070 0 0 {name=l447 lab=a1n}
C {lab_pin.sym} 300 2130 0 0 {name=l448 lab=xn2}
C {res.sym} 400 2100 0 0 {name=R24 value="\{800000*rscale\}" m=1}
C {lab_pin.sym} 400 2070 0 0 {name=l449 lab=a1n}
C {lab_pin.sym} 400 2130 0 0 {name=l450 lab=xn1}
C {res.sym} 500 2100 0 0 {name=R25 value="\{1600000*rscale\}" m=1}
C {lab_pin.sym} 500 2070 0 0 {name=l451 lab=a1n}
C {lab_pin.sym} 500 2130 0 0 {name=l452 lab=xn0}
C {finfet/nfet.sym} 0 2250 0 0 {name=M80 model=nmos_rvt nfin=32 l=21n}
C {lab_pin.sym} 0 2220 0 0 {name=l453 lab=xn5}
C {lab_pin.sym} -20 2250 0 0 {name=l454 lab=tn5}
C {lab_pin.sym} 0 2280 0 0 {name=l455 lab=vss}
C {lab_pin.sym} 20 2250 0 0 {name=l456 lab=vss}
C {finfet/nfet.sym} 100 2250 0 0 {name=M81 model=nmos_rvt nfin=16 l=21n}
C {lab_pin.sym} 100 2220 0 0 {name=l457 lab=xn4}
C {lab_pin.sym} 80 2250 0 0 {name=l458 lab=tn4}
C {lab_pin.sym} 100 2280 0 0 {name=l459 lab=vss}
C {lab_pin.sym} 120 2250 0 0 {name=l460 lab=vss}
C {finfet/nfet.sym} 200 2250 0 0 {name=M82 model=nmos_rvt nfin=8 l=21n}
C {lab_pin.sym} 200 2220 0 0 {name=l461 lab=xn3}
C {lab_pin.sym} 180 2250 0 0 {name=l462 lab=tn3}
C {lab_pin.sym} 200 2280 0 0 {name=l463 lab=vss}
C {lab_pin.sym} 220 2250 0 0 {name=l464 lab=vss}
C {finfet/nfet.sym} 300 2250 0 0 {name=M83 model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 300 2220 0 0 {name=l465 lab=xn2}
C {lab_pin.sym} 280 2250 0 0 {name=l466 lab=tn2}
C {lab_pin.sym} 300 2280 0 0 {name=l467 lab=vss}
C {lab_pin.sym} 320 2250 0 0 {name=l468 lab=vss}
C {finfet/nfet.sym} 400 2250 0 0 {name=M84 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 400 2220 0 0 {name=l469 lab=xn1}
C {lab_pin.sym} 380 2250 0 0 {name=l470 lab=tn1}
C {lab_pin.sym} 400 2280 0 0 {name=l471 lab=vss}
C {lab_pin.sym} 420 2250 0 0 {name=l472 lab=vss}
C {finfet/nfet.sym} 500 2250 0 0 {name=M85 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 500 2220 0 0 {name=l473 lab=xn0}
C {lab_pin.sym} 480 2250 0 0 {name=l474 lab=tn0}
C {lab_pin.sym} 500 2280 0 0 {name=l475 lab=vss}
C {lab_pin.sym} 520 2250 0 0 {name=l476 lab=vss}
C {capa.sym} 0 2400 0 0 {name=C40 value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 2370 0 0 {name=l481 lab=xp5}
C {lab_pin.sym} 0 2430 0 0 {name=l482 lab=vss}
C {capa.sym} 100 2400 0 0 {name=C41 value="\{cwire*cscale\}"}
C {lab_pin.sym} 100 2370 0 0 {name=l483 lab=xp4}
C {lab_pin.sym} 100 2430 0 0 {name=l484 lab=vss}
C {capa.sym} 200 2400 0 0 {name=C42 value="\{cwire*cscale\}"}
C {lab_pin.sym} 200 2370 0 0 {name=l485 lab=xp3}
C {lab_pin.sym} 200 2430 0 0 {name=l486 lab=vss}
C {capa.sym} 300 2400 0 0 {name=C43 value="\{cwire*cscale\}"}
C {lab_pin.sym} 300 2370 0 0 {name=l487 lab=xp2}
C {lab_pin.sym} 300 2430 0 0 {name=l488 lab=vss}
C {capa.sym} 400 2400 0 0 {name=C44 value="\{cwire*cscale\}"}
C {lab_pin.sym} 400 2370 0 0 {name=l489 lab=xp1}
C {lab_pin.sym} 400 2430 0 0 {name=l490 lab=vss}
C {capa.sym} 500 2400 0 0 {name=C45 value="\{cwire*cscale\}"}
C {lab_pin.sym} 500 2370 0 0 {name=l491 lab=xp0}
C {lab_pin.sym} 500 2430 0 0 {name=l492 lab=vss}
C {capa.sym} 0 2550 0 0 {name=C50 value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 2520 0 0 {name=l493 lab=xn5}
C {lab_pin.sym} 0 2580 0 0 {name=l494 lab=vss}
C {capa.sym} 100 2550 0 0 {name=C51 value="\{cwire*cscale\}"}
C {lab_pin.sym} 100 2520 0 0 {name=l495 lab=xn4}
C {lab_pin.sym} 100 2580 0 0 {name=l496 lab=vss}
C {capa.sym} 200 2550 0 0 {name=C52 value="\{cwire*cscale\}"}
C {lab_pin.sym} 200 2520 0 0 {name=l497 lab=xn3}
C {lab_pin.sym} 200 2580 0 0 {name=l498 lab=vss}
C {capa.sym} 300 2550 0 0 {name=C53 value="\{cwire*cscale\}"}
C {lab_pin.sym} 300 2520 0 0 {name=l499 lab=xn2}
C {lab_pin.sym} 300 2580 0 0 {name=l500 lab=vss}
C {capa.sym} 400 2550 0 0 {name=C54 value="\{cwire*cscale\}"}
C {lab_pin.sym} 400 2520 0 0 {name=l501 lab=xn1}
C {lab_pin.sym} 400 2580 0 0 {name=l502 lab=vss}
C {capa.sym} 500 2550 0 0 {name=C55 value="\{cwire*cscale\}"}
C {lab_pin.sym} 500 2520 0 0 {name=l503 lab=xn0}
C {lab_pin.sym} 500 2580 0 0 {name=l504 lab=vss}
