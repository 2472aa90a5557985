v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ffe_sel: the data select of one FFE slice's leg, y = a when s is low, b when s is high.
Topology: an inverter (M1, M2) makes sb from the static select s (an FFE code bit); two
transmission gates join y to a (M3 nmos on sb, M4 pmos on s) or to b (M5 nmos on s, M6 pmos
on sb). a is the current symbol's rail (the slice then drives as a main slice), b the previous
symbol's complementary rail (the slice then drives the post-cursor tap). Only one gate is on,
and s never moves while data flows, so the pass gates carry the data rail as a wire with some
resistance and add no switching of their own.
Sizes: y drives one third-leg's five predriver_s inputs (15 fins, about 1.1 fF) and its wire;
each gate (nmos 4, pmos 4, lvt) is about 1 kohm at mid-rail, so it adds about 1.5 ps to the
rail's edge, the skew of an FFE slice behind the main legs. The inverter (pmos 1, nmos 1) only
holds the gates.
Wire load: sb carries cwire (y and the ports are loaded above).} -200 -500 0 0 0.3 0.3 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=a}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=b}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=s}
C {opin.sym} -300 -80 0 0 {name=p4 lab=y}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vss}
C {finfet/pfet.sym} 0 0 0 0 {name=M1 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=sb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=s}
C {lab_pin.sym} 0 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {finfet/nfet.sym} 100 0 0 0 {name=M2 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 100 -30 0 0 {name=l5 lab=sb}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=s}
C {lab_pin.sym} 100 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=vss}
C {finfet/nfet.sym} 200 0 0 0 {name=M3 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 200 -30 0 0 {name=l9 lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=sb}
C {lab_pin.sym} 200 30 0 0 {name=l11 lab=y}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
C {finfet/pfet.sym} 300 0 0 0 {name=M4 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 300 -30 0 0 {name=l13 lab=a}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=s}
C {lab_pin.sym} 300 30 0 0 {name=l15 lab=y}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vdd}
C {finfet/nfet.sym} 400 0 0 0 {name=M5 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 400 -30 0 0 {name=l17 lab=b}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=s}
C {lab_pin.sym} 400 30 0 0 {name=l19 lab=y}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vss}
C {finfet/pfet.sym} 500 0 0 0 {name=M6 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 500 -30 0 0 {name=l21 lab=b}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=sb}
C {lab_pin.sym} 500 30 0 0 {name=l23 lab=y}
C {lab_pin.sym} 520 0 0 0 {name=l24 lab=vdd}
C {capa.sym} 600 0 0 0 {name=C1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 600 -30 0 0 {name=l25 lab=sb}
C {lab_pin.sym} 600 30 0 0 {name=l26 lab=vss}
