v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_dff: positive-edge true single-phase-clock flip-flop with an output inverter.
Topology (nine transistors and an inverter): stage 1, M1 (pmos, d) and M2 (pmos, ck) in series from
vdd to x, M3 (nmos, d) from x to vss: x = not d while ck is low, held (or only falling) while high;
stage 2, M4 (pmos, ck) precharges y while ck is low, M5 (nmos, x) and M6 (nmos, ck) discharge it
when ck rises with x high; stage 3, M7 (pmos, y), M8 (nmos, ck) and M9 (nmos, y): z = not y while
ck is high, held while low; output inverter M10, M11: q = not z = d sampled at the rising edge.
Sizes: 2 fins everywhere (one inverter of 2+2 fins at d, about 0.2 fF, and 0.4 fF of clock
gates), aimed at a clock-to-q near 20 ps at 8 GHz into a fan-out of two such flops (the
whole dq_rx decodes at 8 GHz in benches/rx_pattern.py); the output
inverter is 3 fins (pmos) and 2 fins (nmos) to drive a few fF of wire and gates.
All devices lvt, l = 21 nm. The inner nodes of the stacks are a (M1 to M2), b (M5 to M6) and c
(M8 to M9).
Wire loads: CW1, CW2, ... put (cwire*cscale) to vss on each internal net (a, x, y, b, z, c); the ports are
loaded where the cell is used.
Drawing: the devices stand on a grid with a net label on every pin; the ports are ipin, opin and
iopin.} 0 -720 0 0 0.3 0.3 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=ck}
C {opin.sym} -300 -20 0 0 {name=p3 lab=q}
C {iopin.sym} -300 20 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 60 0 0 {name=p5 lab=vss}
C {finfet/pfet.sym} 0 0 0 0 {name=M1 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 0 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {finfet/pfet.sym} 150 0 0 0 {name=M2 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 150 -30 0 0 {name=l5 lab=x}
C {lab_pin.sym} 130 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 150 30 0 0 {name=l7 lab=a}
C {lab_pin.sym} 170 0 0 0 {name=l8 lab=vdd}
C {finfet/nfet.sym} 300 0 0 0 {name=M3 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 300 -30 0 0 {name=l9 lab=x}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=d}
C {lab_pin.sym} 300 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vss}
C {finfet/pfet.sym} 450 0 0 0 {name=M4 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 450 -30 0 0 {name=l13 lab=y}
C {lab_pin.sym} 430 0 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 450 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 470 0 0 0 {name=l16 lab=vdd}
C {finfet/nfet.sym} 600 0 0 0 {name=M5 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 600 -30 0 0 {name=l17 lab=y}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=x}
C {lab_pin.sym} 600 30 0 0 {name=l19 lab=b}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=vss}
C {finfet/nfet.sym} 750 0 0 0 {name=M6 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 750 -30 0 0 {name=l21 lab=b}
C {lab_pin.sym} 730 0 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 750 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 770 0 0 0 {name=l24 lab=vss}
C {finfet/pfet.sym} 900 0 0 0 {name=M7 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 900 -30 0 0 {name=l25 lab=z}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=y}
C {lab_pin.sym} 900 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l28 lab=vdd}
C {finfet/nfet.sym} 1050 0 0 0 {name=M8 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1050 -30 0 0 {name=l29 lab=z}
C {lab_pin.sym} 1030 0 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 1050 30 0 0 {name=l31 lab=c}
C {lab_pin.sym} 1070 0 0 0 {name=l32 lab=vss}
C {finfet/nfet.sym} 0 150 0 0 {name=M9 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 0 120 0 0 {name=l33 lab=c}
C {lab_pin.sym} -20 150 0 0 {name=l34 lab=y}
C {lab_pin.sym} 0 180 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l36 lab=vss}
C {finfet/pfet.sym} 150 150 0 0 {name=M10 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 150 120 0 0 {name=l37 lab=q}
C {lab_pin.sym} 130 150 0 0 {name=l38 lab=z}
C {lab_pin.sym} 150 180 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 170 150 0 0 {name=l40 lab=vdd}
C {finfet/nfet.sym} 300 150 0 0 {name=M11 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 300 120 0 0 {name=l41 lab=q}
C {lab_pin.sym} 280 150 0 0 {name=l42 lab=z}
C {lab_pin.sym} 300 180 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 320 150 0 0 {name=l44 lab=vss}
C {capa.sym} 450 150 0 0 {name=CW1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 450 120 0 0 {name=l45 lab=a}
C {lab_pin.sym} 450 180 0 0 {name=l46 lab=vss}
C {capa.sym} 600 150 0 0 {name=CW2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 600 120 0 0 {name=l47 lab=x}
C {lab_pin.sym} 600 180 0 0 {name=l48 lab=vss}
C {capa.sym} 750 150 0 0 {name=CW3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 750 120 0 0 {name=l49 lab=y}
C {lab_pin.sym} 750 180 0 0 {name=l50 lab=vss}
C {capa.sym} 900 150 0 0 {name=CW4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 900 120 0 0 {name=l51 lab=b}
C {lab_pin.sym} 900 180 0 0 {name=l52 lab=vss}
C {capa.sym} 1050 150 0 0 {name=CW5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1050 120 0 0 {name=l53 lab=z}
C {lab_pin.sym} 1050 180 0 0 {name=l54 lab=vss}
C {capa.sym} 0 300 0 0 {name=CW6 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 270 0 0 {name=l55 lab=c}
C {lab_pin.sym} 0 330 0 0 {name=l56 lab=vss}
