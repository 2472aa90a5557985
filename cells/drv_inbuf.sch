v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drv_inbuf: the driver's input buffer for one data rail, true and complement with equal delay.
Topology: d -> INV1 (M1/M2) -> n1. True side: n1 -> INV2t (M3/M4) -> n2 -> transmission gate
(M5/M6, always on) -> t = d. Complement side: n1 -> INV2c (M7/M8) -> n3 -> INV3c (M9/M10)
-> c = not d. Both sides are three stages from d, the always-on transmission gate standing in
for the inverter that the complement side needs, so that the pull-up and pull-down groups of
the driver switch together (a skew would crowbar vddq for its duration and bend the edges).
Sizes: INV1 is nfin 4/4 lvt, the input load the driver presents to the serializer. t and c
each drive up to 15 predriver d inputs (5 fins each, about 0.35 fF) and their wire: about
6 fF. INV3c (pmos 8, nmos 6) drives it directly; INV2t (pmos 8, nmos 6) drives it through the
transmission gate (nmos 8, pmos 8, about 1 kohm), so both sides reach it in about the same time;
the skew left at tt is given in the driver's documentation. INV2c (pmos 3, nmos 2) only drives INV3c.
Wire load: n1, n2, n3 carry cwire (t, c and the ports are loaded above).} -200 -700 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=d}
C {opin.sym} -400 -260 0 0 {name=p2 lab=t}
C {opin.sym} -400 -220 0 0 {name=p3 lab=c}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
C {finfet/pfet.sym} 0 0 0 0 {name=M1 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 0 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {finfet/nfet.sym} 100 0 0 0 {name=M2 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 100 -30 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=d}
C {lab_pin.sym} 100 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=vss}
C {finfet/pfet.sym} 200 0 0 0 {name=M3 model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 200 -30 0 0 {name=l9 lab=n2}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 200 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
C {finfet/nfet.sym} 300 0 0 0 {name=M4 model=nmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 300 -30 0 0 {name=l13 lab=n2}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 300 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
C {finfet/nfet.sym} 400 0 0 0 {name=M5 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 400 -30 0 0 {name=l17 lab=n2}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 400 30 0 0 {name=l19 lab=t}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vss}
C {finfet/pfet.sym} 500 0 0 0 {name=M6 model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 500 -30 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 500 30 0 0 {name=l23 lab=t}
C {lab_pin.sym} 520 0 0 0 {name=l24 lab=vdd}
C {finfet/pfet.sym} 600 0 0 0 {name=M7 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 600 -30 0 0 {name=l25 lab=n3}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=n1}
C {lab_pin.sym} 600 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vdd}
C {finfet/nfet.sym} 700 0 0 0 {name=M8 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 700 -30 0 0 {name=l29 lab=n3}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=n1}
C {lab_pin.sym} 700 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=l32 lab=vss}
C {finfet/pfet.sym} 800 0 0 0 {name=M9 model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 800 -30 0 0 {name=l33 lab=c}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=n3}
C {lab_pin.sym} 800 30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l36 lab=vdd}
C {finfet/nfet.sym} 900 0 0 0 {name=M10 model=nmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 900 -30 0 0 {name=l37 lab=c}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=n3}
C {lab_pin.sym} 900 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l40 lab=vss}
C {capa.sym} 0 400 0 0 {name=C1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 370 0 0 {name=l41 lab=n1}
C {lab_pin.sym} 0 430 0 0 {name=l42 lab=vss}
C {capa.sym} 100 400 0 0 {name=C2 value="\{cwire*cscale\}"}
C {lab_pin.sym} 100 370 0 0 {name=l43 lab=n2}
C {lab_pin.sym} 100 430 0 0 {name=l44 lab=vss}
C {capa.sym} 200 400 0 0 {name=C3 value="\{cwire*cscale\}"}
C {lab_pin.sym} 200 370 0 0 {name=l45 lab=n3}
C {lab_pin.sym} 200 430 0 0 {name=l46 lab=vss}
