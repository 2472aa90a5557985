v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ck8buf: the slicers' clock buffer, from the delay line's output to complementary ck and ck_b.
Topology: an input inverter (M1, M2) gives x; path A: x -> inverter (M3, M4) -> a -> driver
(M11, M12) -> ck_b; path B: x -> always-on transmission gate (M5, M6) -> b -> driver (M13, M14)
-> ck. The gate stands in for the inverter of path A so that a and b change together (the
same number of stages, about the same delay), and two weak cross-coupled inverters (M7 to M10)
between a and b pull their crossings together, so ck and ck_b cross with small skew.
Sizes: M1, M2 are a delay stage's input (pmos_slvt 4 / nmos_lvt 4), so the line's last stage
sees its usual load and weighs what the others weigh. Drivers pmos_slvt 8 / nmos_lvt 8 put
edges of about 10 ps on the receive half's 10 fF per clock and the divider's input; M3, M4 and
the gate (3 fins) drive the 16 fins of one driver; keepers of 1 fin are a fifth of that, enough
to align and too weak to slow the edges.} -200 -520 0 0 0.25 0.25 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=in}
C {opin.sym} 900 -100 0 0 {name=p2 lab=ck}
C {opin.sym} 900 -60 0 0 {name=p3 lab=ck_b}
C {iopin.sym} 900 -20 0 0 {name=p4 lab=vdd}
C {iopin.sym} 900 20 0 0 {name=p5 lab=vss}
C {finfet/pfet.sym} 0 0 0 0 {name=M1 model=pmos_slvt nfin=4 l=21n}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {finfet/nfet.sym} 100 0 0 0 {name=M2 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 100 -30 0 0 {name=l5 lab=x}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 100 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=vss}
C {finfet/pfet.sym} 200 0 0 0 {name=M3 model=pmos_slvt nfin=3 l=21n}
C {lab_pin.sym} 200 -30 0 0 {name=l9 lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=x}
C {lab_pin.sym} 200 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
C {finfet/nfet.sym} 300 0 0 0 {name=M4 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 300 -30 0 0 {name=l13 lab=a}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=x}
C {lab_pin.sym} 300 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
C {finfet/nfet.sym} 400 0 0 0 {name=M5 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 400 -30 0 0 {name=l17 lab=x}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 400 30 0 0 {name=l19 lab=b}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vss}
C {finfet/pfet.sym} 500 0 0 0 {name=M6 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 500 -30 0 0 {name=l21 lab=x}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 500 30 0 0 {name=l23 lab=b}
C {lab_pin.sym} 520 0 0 0 {name=l24 lab=vdd}
C {finfet/pfet.sym} 600 0 0 0 {name=M7 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 600 -30 0 0 {name=l25 lab=a}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=b}
C {lab_pin.sym} 600 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vdd}
C {finfet/nfet.sym} 700 0 0 0 {name=M8 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 700 -30 0 0 {name=l29 lab=a}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=b}
C {lab_pin.sym} 700 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=l32 lab=vss}
C {finfet/pfet.sym} 800 0 0 0 {name=M9 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 800 -30 0 0 {name=l33 lab=b}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=a}
C {lab_pin.sym} 800 30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l36 lab=vdd}
C {finfet/nfet.sym} 900 0 0 0 {name=M10 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 900 -30 0 0 {name=l37 lab=b}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=a}
C {lab_pin.sym} 900 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l40 lab=vss}
C {finfet/pfet.sym} 1000 0 0 0 {name=M11 model=pmos_slvt nfin=8 l=21n}
C {lab_pin.sym} 1000 -30 0 0 {name=l41 lab=ck_b}
C {lab_pin.sym} 980 0 0 0 {name=l42 lab=a}
C {lab_pin.sym} 1000 30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l44 lab=vdd}
C {finfet/nfet.sym} 1100 0 0 0 {name=M12 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1100 -30 0 0 {name=l45 lab=ck_b}
C {lab_pin.sym} 1080 0 0 0 {name=l46 lab=a}
C {lab_pin.sym} 1100 30 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1120 0 0 0 {name=l48 lab=vss}
C {finfet/pfet.sym} 1200 0 0 0 {name=M13 model=pmos_slvt nfin=8 l=21n}
C {lab_pin.sym} 1200 -30 0 0 {name=l49 lab=ck}
C {lab_pin.sym} 1180 0 0 0 {name=l50 lab=b}
C {lab_pin.sym} 1200 30 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l52 lab=vdd}
C {finfet/nfet.sym} 1300 0 0 0 {name=M14 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1300 -30 0 0 {name=l53 lab=ck}
C {lab_pin.sym} 1280 0 0 0 {name=l54 lab=b}
C {lab_pin.sym} 1300 30 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l56 lab=vss}
C {capa.sym} 1400 200 0 0 {name=C1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1400 170 0 0 {name=l57 lab=x}
C {lab_pin.sym} 1400 230 0 0 {name=l58 lab=vss}
C {capa.sym} 1500 200 0 0 {name=C2 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1500 170 0 0 {name=l59 lab=a}
C {lab_pin.sym} 1500 230 0 0 {name=l60 lab=vss}
C {capa.sym} 1600 200 0 0 {name=C3 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1600 170 0 0 {name=l61 lab=b}
C {lab_pin.sym} 1600 230 0 0 {name=l62 lab=vss}
