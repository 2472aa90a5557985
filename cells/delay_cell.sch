v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_cell: one switched-load stage of the strobe delay line (one unit, about 1.7 ps at tt).
Topology: three inverters in series, in -> a (M3, M4) -> b (M5, M6) -> out (M7, M8): an
inverting stage. Each of a and b carries a switched load, a transmission gate (M9, M10 on a;
M11, M12 on b) to a 0.25 fF capacitor, on when sel is high; M1, M2 make sel_b.
Why two loaded nodes: on each edge one loaded node is pulled down by an NMOS and the other up
by a PMOS, so a load delays rising and falling edges alike whatever the P/N strength ratio at
the corner (a load on one node moved the duty cycle by up to 30 ps at ss).
Why a third inverter: the output is restored by an unloaded inverter, so a loaded stage does
not slow the next stage's input; with loads on the output node, loaded stages in a row weighed
more than their sum and the steps grew by a quarter once code5 was set. The stage inverts;
the line has an even number of stages.
Sizes: inverters pmos_slvt 4 / nmos_lvt 4 (near-equal pull-up and pull-down; each drives the
next inverter's 8 fins and a wire within a few ps). The load (0.25 fF with the gates' 1-fin
channels and the 0.15 fF wire on ma, mb) adds about 0.8 ps to each of a and b. Gates of 1 fin:
their on-resistance (about 5 kohm) times 0.4 fF is 2 ps, short against the 10 ps edges.} -200 -640 0 0 0.25 0.25 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=in}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=sel}
C {opin.sym} 900 -100 0 0 {name=p3 lab=out}
C {iopin.sym} 900 -60 0 0 {name=p4 lab=vdd}
C {iopin.sym} 900 -20 0 0 {name=p5 lab=vss}
C {finfet/pfet.sym} 0 0 0 0 {name=M1 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=selb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sel}
C {lab_pin.sym} 0 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {finfet/nfet.sym} 100 0 0 0 {name=M2 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 100 -30 0 0 {name=l5 lab=selb}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=sel}
C {lab_pin.sym} 100 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=vss}
C {finfet/pfet.sym} 200 0 0 0 {name=M3 model=pmos_slvt nfin=4 l=21n}
C {lab_pin.sym} 200 -30 0 0 {name=l9 lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 200 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
C {finfet/nfet.sym} 300 0 0 0 {name=M4 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 300 -30 0 0 {name=l13 lab=a}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=in}
C {lab_pin.sym} 300 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
C {finfet/pfet.sym} 400 0 0 0 {name=M5 model=pmos_slvt nfin=4 l=21n}
C {lab_pin.sym} 400 -30 0 0 {name=l17 lab=b}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=a}
C {lab_pin.sym} 400 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vdd}
C {finfet/nfet.sym} 500 0 0 0 {name=M6 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 500 -30 0 0 {name=l21 lab=b}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=a}
C {lab_pin.sym} 500 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l24 lab=vss}
C {finfet/pfet.sym} 600 0 0 0 {name=M7 model=pmos_slvt nfin=4 l=21n}
C {lab_pin.sym} 600 -30 0 0 {name=l25 lab=out}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=b}
C {lab_pin.sym} 600 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vdd}
C {finfet/nfet.sym} 700 0 0 0 {name=M8 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 700 -30 0 0 {name=l29 lab=out}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=b}
C {lab_pin.sym} 700 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=l32 lab=vss}
C {finfet/nfet.sym} 800 0 0 0 {name=M9 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 800 -30 0 0 {name=l33 lab=a}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=sel}
C {lab_pin.sym} 800 30 0 0 {name=l35 lab=ma}
C {lab_pin.sym} 820 0 0 0 {name=l36 lab=vss}
C {finfet/pfet.sym} 900 0 0 0 {name=M10 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 900 -30 0 0 {name=l37 lab=a}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=selb}
C {lab_pin.sym} 900 30 0 0 {name=l39 lab=ma}
C {lab_pin.sym} 920 0 0 0 {name=l40 lab=vdd}
C {finfet/nfet.sym} 1000 0 0 0 {name=M11 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1000 -30 0 0 {name=l41 lab=b}
C {lab_pin.sym} 980 0 0 0 {name=l42 lab=sel}
C {lab_pin.sym} 1000 30 0 0 {name=l43 lab=mb}
C {lab_pin.sym} 1020 0 0 0 {name=l44 lab=vss}
C {finfet/pfet.sym} 1100 0 0 0 {name=M12 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1100 -30 0 0 {name=l45 lab=b}
C {lab_pin.sym} 1080 0 0 0 {name=l46 lab=selb}
C {lab_pin.sym} 1100 30 0 0 {name=l47 lab=mb}
C {lab_pin.sym} 1120 0 0 0 {name=l48 lab=vdd}
C {capa.sym} 0 200 0 0 {name=C1 value="\{0.25f*cscale\}"}
C {lab_pin.sym} 0 170 0 0 {name=l49 lab=ma}
C {lab_pin.sym} 0 230 0 0 {name=l50 lab=vss}
C {capa.sym} 100 200 0 0 {name=C2 value="\{0.25f*cscale\}"}
C {lab_pin.sym} 100 170 0 0 {name=l51 lab=mb}
C {lab_pin.sym} 100 230 0 0 {name=l52 lab=vss}
C {capa.sym} 200 200 0 0 {name=C3 value="\{cwire*cscale\}"}
C {lab_pin.sym} 200 170 0 0 {name=l53 lab=selb}
C {lab_pin.sym} 200 230 0 0 {name=l54 lab=vss}
C {capa.sym} 300 200 0 0 {name=C4 value="\{cwire*cscale\}"}
C {lab_pin.sym} 300 170 0 0 {name=l55 lab=a}
C {lab_pin.sym} 300 230 0 0 {name=l56 lab=vss}
C {capa.sym} 400 200 0 0 {name=C5 value="\{cwire*cscale\}"}
C {lab_pin.sym} 400 170 0 0 {name=l57 lab=b}
C {lab_pin.sym} 400 230 0 0 {name=l58 lab=vss}
C {capa.sym} 500 200 0 0 {name=C6 value="\{cwire*cscale\}"}
C {lab_pin.sym} 500 170 0 0 {name=l59 lab=ma}
C {lab_pin.sym} 500 230 0 0 {name=l60 lab=vss}
C {capa.sym} 600 200 0 0 {name=C7 value="\{cwire*cscale\}"}
C {lab_pin.sym} 600 170 0 0 {name=l61 lab=mb}
C {lab_pin.sym} 600 230 0 0 {name=l62 lab=vss}
