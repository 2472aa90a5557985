v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm: half-rate PMOS-input StrongARM slicer with a NAND SR latch behind two inverters.
Topology: PMOS tail MT (gate ck_b) from vdd; PMOS input pair M1 (inp) and M2 (inn) into x1, x2;
cross-coupled PMOS M3, M4 (sources x1, x2) onto the outputs an, ap; cross-coupled NMOS M5, M6
from an, ap to vss. While ck_b is high, MR1..MR4 hold an, ap, x1, x2 at vss (both outputs low).
When ck_b falls the tail turns on; the input with the lower voltage steers more current, so ap
rises (and an stays low) when inp > inn. Two equal inverters give sb = not ap, rb = not an, and
a NAND SR latch takes them: q = NAND(sb, q_b), q_b = NAND(rb, q); sb low sets q, rb low resets
it, both high (reset phase) hold it for the whole 125 ps cycle.
The inverters keep the latch's state off the slicer's outputs: with the latch's gates on an and
ap directly, their load depended on which way the latch stood, and the slicer favoured the
opposite decision by more than 10 mV at ff (docs/failures/rx-slicer-latch-hysteresis.md).
PMOS input because inp and inn sit at 0 to 250 mV, where an NMOS pair would be off.
Sizes: input pair 8 fins each (0.35 fF a slicer at the pad in benches/rx_padcap.py at tt, below
the 3 fF aimed for, with strong transconductance at |vgs| near 0.5 V); tail 12 fins (about
0.45 mA when fully on, from 38 uA a fin), so that x and the outputs charge within a few ps;
regeneration pairs 4 fins (PMOS) and 4 fins (NMOS), small so that the loop's time constant is
short; resets 2 fins (they have the whole high phase, 62.5 ps, to discharge a few fF). The
buffer inverters are 2+2 fins (0.2 fF on an and ap); the NANDs 2-fin PMOS and 3-fin series
NMOS, enough to drive the next flip-flop and its wire within a few ps.
All devices lvt, l = 21 nm; MB1..MB4 are the two inverters, ML1..ML4 the NAND onto q (ML3, ML4 in
series through m1) and ML5..ML8 the NAND onto q_b (ML7, ML8 through m2).
Wire loads: CW1, CW2, ... put (cwire*cscale) to vss on each internal net (tail, x1, x2, an, ap, sb, rb, m1, m2); the ports are
loaded where the cell is used.
Drawing: the devices stand on a grid with a net label on every pin; the ports are ipin, opin and
iopin.} 0 -900 0 0 0.3 0.3 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=ck_b}
C {opin.sym} -300 20 0 0 {name=p4 lab=q}
C {opin.sym} -300 60 0 0 {name=p5 lab=q_b}
C {iopin.sym} -300 100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 140 0 0 {name=p7 lab=vss}
C {finfet/pfet.sym} 0 0 0 0 {name=MT model=pmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck_b}
C {lab_pin.sym} 0 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {finfet/pfet.sym} 150 0 0 0 {name=M1 model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 150 -30 0 0 {name=l5 lab=x1}
C {lab_pin.sym} 130 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 150 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 170 0 0 0 {name=l8 lab=vdd}
C {finfet/pfet.sym} 300 0 0 0 {name=M2 model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 300 -30 0 0 {name=l9 lab=x2}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 300 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vdd}
C {finfet/pfet.sym} 450 0 0 0 {name=M3 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 450 -30 0 0 {name=l13 lab=an}
C {lab_pin.sym} 430 0 0 0 {name=l14 lab=ap}
C {lab_pin.sym} 450 30 0 0 {name=l15 lab=x1}
C {lab_pin.sym} 470 0 0 0 {name=l16 lab=vdd}
C {finfet/pfet.sym} 600 0 0 0 {name=M4 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 600 -30 0 0 {name=l17 lab=ap}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=an}
C {lab_pin.sym} 600 30 0 0 {name=l19 lab=x2}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=vdd}
C {finfet/nfet.sym} 750 0 0 0 {name=M5 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 750 -30 0 0 {name=l21 lab=an}
C {lab_pin.sym} 730 0 0 0 {name=l22 lab=ap}
C {lab_pin.sym} 750 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 770 0 0 0 {name=l24 lab=vss}
C {finfet/nfet.sym} 900 0 0 0 {name=M6 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 900 -30 0 0 {name=l25 lab=ap}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=an}
C {lab_pin.sym} 900 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l28 lab=vss}
C {finfet/nfet.sym} 1050 0 0 0 {name=MR1 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1050 -30 0 0 {name=l29 lab=an}
C {lab_pin.sym} 1030 0 0 0 {name=l30 lab=ck_b}
C {lab_pin.sym} 1050 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1070 0 0 0 {name=l32 lab=vss}
C {finfet/nfet.sym} 0 150 0 0 {name=MR2 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 0 120 0 0 {name=l33 lab=ap}
C {lab_pin.sym} -20 150 0 0 {name=l34 lab=ck_b}
C {lab_pin.sym} 0 180 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l36 lab=vss}
C {finfet/nfet.sym} 150 150 0 0 {name=MR3 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 150 120 0 0 {name=l37 lab=x1}
C {lab_pin.sym} 130 150 0 0 {name=l38 lab=ck_b}
C {lab_pin.sym} 150 180 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 170 150 0 0 {name=l40 lab=vss}
C {finfet/nfet.sym} 300 150 0 0 {name=MR4 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 300 120 0 0 {name=l41 lab=x2}
C {lab_pin.sym} 280 150 0 0 {name=l42 lab=ck_b}
C {lab_pin.sym} 300 180 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 320 150 0 0 {name=l44 lab=vss}
C {finfet/pfet.sym} 450 150 0 0 {name=MB1 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 450 120 0 0 {name=l45 lab=sb}
C {lab_pin.sym} 430 150 0 0 {name=l46 lab=ap}
C {lab_pin.sym} 450 180 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 470 150 0 0 {name=l48 lab=vdd}
C {finfet/nfet.sym} 600 150 0 0 {name=MB2 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 600 120 0 0 {name=l49 lab=sb}
C {lab_pin.sym} 580 150 0 0 {name=l50 lab=ap}
C {lab_pin.sym} 600 180 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 620 150 0 0 {name=l52 lab=vss}
C {finfet/pfet.sym} 750 150 0 0 {name=MB3 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 750 120 0 0 {name=l53 lab=rb}
C {lab_pin.sym} 730 150 0 0 {name=l54 lab=an}
C {lab_pin.sym} 750 180 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 770 150 0 0 {name=l56 lab=vdd}
C {finfet/nfet.sym} 900 150 0 0 {name=MB4 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 900 120 0 0 {name=l57 lab=rb}
C {lab_pin.sym} 880 150 0 0 {name=l58 lab=an}
C {lab_pin.sym} 900 180 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 920 150 0 0 {name=l60 lab=vss}
C {finfet/pfet.sym} 1050 150 0 0 {name=ML1 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1050 120 0 0 {name=l61 lab=q}
C {lab_pin.sym} 1030 150 0 0 {name=l62 lab=sb}
C {lab_pin.sym} 1050 180 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1070 150 0 0 {name=l64 lab=vdd}
C {finfet/pfet.sym} 0 300 0 0 {name=ML2 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 0 270 0 0 {name=l65 lab=q}
C {lab_pin.sym} -20 300 0 0 {name=l66 lab=q_b}
C {lab_pin.sym} 0 330 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l68 lab=vdd}
C {finfet/nfet.sym} 150 300 0 0 {name=ML3 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 150 270 0 0 {name=l69 lab=q}
C {lab_pin.sym} 130 300 0 0 {name=l70 lab=sb}
C {lab_pin.sym} 150 330 0 0 {name=l71 lab=m1}
C {lab_pin.sym} 170 300 0 0 {name=l72 lab=vss}
C {finfet/nfet.sym} 300 300 0 0 {name=ML4 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 300 270 0 0 {name=l73 lab=m1}
C {lab_pin.sym} 280 300 0 0 {name=l74 lab=q_b}
C {lab_pin.sym} 300 330 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l76 lab=vss}
C {finfet/pfet.sym} 450 300 0 0 {name=ML5 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 450 270 0 0 {name=l77 lab=q_b}
C {lab_pin.sym} 430 300 0 0 {name=l78 lab=rb}
C {lab_pin.sym} 450 330 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 470 300 0 0 {name=l80 lab=vdd}
C {finfet/pfet.sym} 600 300 0 0 {name=ML6 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 600 270 0 0 {name=l81 lab=q_b}
C {lab_pin.sym} 580 300 0 0 {name=l82 lab=q}
C {lab_pin.sym} 600 330 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l84 lab=vdd}
C {finfet/nfet.sym} 750 300 0 0 {name=ML7 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 750 270 0 0 {name=l85 lab=q_b}
C {lab_pin.sym} 730 300 0 0 {name=l86 lab=rb}
C {lab_pin.sym} 750 330 0 0 {name=l87 lab=m2}
C {lab_pin.sym} 770 300 0 0 {name=l88 lab=vss}
C {finfet/nfet.sym} 900 300 0 0 {name=ML8 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 900 270 0 0 {name=l89 lab=m2}
C {lab_pin.sym} 880 300 0 0 {name=l90 lab=q}
C {lab_pin.sym} 900 330 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l92 lab=vss}
C {capa.sym} 1050 300 0 0 {name=CW1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1050 270 0 0 {name=l93 lab=tail}
C {lab_pin.sym} 1050 330 0 0 {name=l94 lab=vss}
C {capa.sym} 0 450 0 0 {name=CW2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 420 0 0 {name=l95 lab=x1}
C {lab_pin.sym} 0 480 0 0 {name=l96 lab=vss}
C {capa.sym} 150 450 0 0 {name=CW3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 150 420 0 0 {name=l97 lab=x2}
C {lab_pin.sym} 150 480 0 0 {name=l98 lab=vss}
C {capa.sym} 300 450 0 0 {name=CW4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 300 420 0 0 {name=l99 lab=an}
C {lab_pin.sym} 300 480 0 0 {name=l100 lab=vss}
C {capa.sym} 450 450 0 0 {name=CW5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 450 420 0 0 {name=l101 lab=ap}
C {lab_pin.sym} 450 480 0 0 {name=l102 lab=vss}
C {capa.sym} 600 450 0 0 {name=CW6 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 600 420 0 0 {name=l103 lab=sb}
C {lab_pin.sym} 600 480 0 0 {name=l104 lab=vss}
C {capa.sym} 750 450 0 0 {name=CW7 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 750 420 0 0 {name=l105 lab=rb}
C {lab_pin.sym} 750 480 0 0 {name=l106 lab=vss}
C {capa.sym} 900 450 0 0 {name=CW8 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 900 420 0 0 {name=l107 lab=m1}
C {lab_pin.sym} 900 480 0 0 {name=l108 lab=vss}
C {capa.sym} 1050 450 0 0 {name=CW9 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1050 420 0 0 {name=l109 lab=m2}
C {lab_pin.sym} 1050 480 0 0 {name=l110 lab=vss}
