v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {retime2: the 8 GHz retiming between the serializer tree and the two half-rate muxes of one rail.
Topology (five TSPC flip-flops, each with the edge at which it samples):
d0 -> f0 (falling edge of ck) -> qb0 -> inverter o0 -> q0;
d1 -> f1 (falling edge) -> qb1 -> inverter i1 -> t1 -> f2 (rising edge) -> qb2 -> inverter o1 -> q1;
q0 -> f3 (rising edge) -> qb3 -> inverter o2 -> r0;
q1 -> f4 (falling edge) -> qb4 -> inverter o3 -> r1.
d0 and d1 change together (the tree's 4:2 stage, just after each rising edge of ck) and are both
taken at the falling edge. q0 changes just after each falling edge and q1 just after each rising
edge, half a period (one 16 Gb/s unit interval) apart: the main mux2_hr, (d0, d1) = (q0, q1),
closes its d0 latch at the rising edge and its d1 latch at the falling edge, each half a period
after its input changed. r0 is q0 taken again at the rising edge and r1 is q1 taken again at
the falling edge: the same bits half a period later, for the one-UI-later mux2_hr with
(d0, d1) = (r1, r0), whose d0 latch closes at the rising edge with r1 changed after the falling
edge before it, and its d1 latch at the falling edge with r0 changed after the rising edge. So
every latch of both muxes closes half a period after its input changed and half a period
before it changes again, less or more one flip-flop's clock-to-output delay; no hold rests on a
delay. The earlier cell fed the second mux the same q0, q1 swapped: its latches closed on the
edge that launched their next input, so its hold was the cell's own delay, made long with slow
inverters, and the main mux's set-up was half a period less that delay, which follows the wire
load (4.7 ps of set-up at the slow corner with doubled wire load).
Every flip-flop's input changes half a period before its sampling edge: d0, d1 after the rising
edge for f0, f1; t1, q0 after the falling edge for f2, f3; q1 after the rising edge for f4.
Clock phases: a flip-flop sampling at the falling edge of ck is a positive-edge one on ck_b (f0,
f4) or a negative-edge one on ck (f1); one sampling at the rising edge is a positive-edge one on
ck (f2) or a negative-edge one on ck_b (f3). Each phase then carries one flip-flop of each kind
and ck_b one positive-edge flip-flop more: 19 fins of clocked gates on ck and 27 on ck_b.
Sizes: flip-flop stages of 2 fins (half period 62.5 ps), the PMOS-evaluating stages of the
negative-edge flip-flops 3 fins; i1 2n/2p into f2's first stage; the output inverters 3n/4p:
o0 and o1 each drive one mux2_hr latch input (3 + 3 fins), one flip-flop's first stage (2 + 2
fins) and the wire, o2 and o3 one latch input and the wire, with edges of a few ps, the four
alike so that the four outputs leave their clock edges at about the same delay.
Devices: f0 positive-edge TSPC flip-flop (d0, clock ck_b, qb0; 2, 2, 2 fins a stage); o0 inverter
qb0 -> q0 (3n/4p); f1 negative-edge TSPC flip-flop (d1, clock ck, qb1; 2, 3, 3 fins); i1
inverter qb1 -> t1 (2n/2p); f2 positive-edge TSPC flip-flop (t1, clock ck, qb2; 2, 2, 2 fins);
o1 inverter qb2 -> q1 (3n/4p); f3 negative-edge TSPC flip-flop (q0, clock ck_b, qb3; 2, 3, 3
fins); o2 inverter qb3 -> r0 (3n/4p); f4 positive-edge TSPC flip-flop (q1, clock ck_b, qb4; 2, 2,
2 fins); o3 inverter qb4 -> r1 (3n/4p).
Building blocks (every device lvt, l = 21 nm; each device's name carries its block's prefix X):
- inverter X: MXp and MXn.
- positive-edge TSPC flip-flop X (true single-phase clock, Yuan and Svensson, nine devices):
  stage 1 a precharged p-latch (MXp1 on d and MXp2 on the clock in series from vdd through X_a to
  X_s1, MXn1 on d from X_s1 to vss); stage 2 a precharged n-stage (MXp3 precharges X_s2 while the
  clock is low, MXn2 on X_s1 and MXn3 on the clock discharge it through X_b); stage 3 a clocked
  n-latch (MXp4 on X_s2, MXn4 on the clock and MXn5 on X_s2 through X_c) drives qb, the inverse
  of d sampled at the clock's rising edge.
- negative-edge TSPC flip-flop X, the dual (NMOS and PMOS, vdd and vss exchanged): stage 1 an
  n-latch transparent while the clock is high (MXn1 on d and MXn2 on the clock through X_a, MXp1 on
  d); stage 2 discharged while the clock is high and evaluating through PMOS when it falls (MXn3,
  MXp2 on X_s1, MXp3 on the clock through X_b); stage 3 a clocked p-latch (MXn4 on X_s2, MXp4 on
  the clock and MXp5 on X_s2 through X_c): qb is the inverse of d sampled at the falling edge.
Wire loads: C1, C2, ... put (cwire*cscale) to vss on every net of the cell that is not a port or
a supply (the ports are loaded where the cell is used).
Drawing: the devices stand on a grid with a net label on every pin; the ports are ipin, opin and
iopin.} 0 -1400 0 0 0.3 0.3 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=d0}
C {ipin.sym} -300 -140 0 0 {name=p2 lab=d1}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=ck}
C {ipin.sym} -300 -220 0 0 {name=p4 lab=ck_b}
C {opin.sym} 300 -260 0 0 {name=p5 lab=q0}
C {opin.sym} 300 -300 0 0 {name=p6 lab=q1}
C {opin.sym} 300 -340 0 0 {name=p7 lab=r0}
C {opin.sym} 300 -380 0 0 {name=p8 lab=r1}
C {iopin.sym} 300 -420 0 0 {name=p9 lab=vdd}
C {iopin.sym} 300 -460 0 0 {name=p10 lab=vss}
C {finfet/pfet.sym} 0 0 0 0 {name=Mf0p1 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=f0_a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d0}
C {lab_pin.sym} 0 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {finfet/pfet.sym} 100 0 0 0 {name=Mf0p2 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 100 -30 0 0 {name=l5 lab=f0_s1}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=ck_b}
C {lab_pin.sym} 100 30 0 0 {name=l7 lab=f0_a}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=vdd}
C {finfet/nfet.sym} 200 0 0 0 {name=Mf0n1 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 200 -30 0 0 {name=l9 lab=f0_s1}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=d0}
C {lab_pin.sym} 200 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
C {finfet/pfet.sym} 300 0 0 0 {name=Mf0p3 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 300 -30 0 0 {name=l13 lab=f0_s2}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=ck_b}
C {lab_pin.sym} 300 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vdd}
C {finfet/nfet.sym} 400 0 0 0 {name=Mf0n2 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 400 -30 0 0 {name=l17 lab=f0_s2}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=f0_s1}
C {lab_pin.sym} 400 30 0 0 {name=l19 lab=f0_b}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vss}
C {finfet/nfet.sym} 500 0 0 0 {name=Mf0n3 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 500 -30 0 0 {name=l21 lab=f0_b}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=ck_b}
C {lab_pin.sym} 500 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l24 lab=vss}
C {finfet/pfet.sym} 600 0 0 0 {name=Mf0p4 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 600 -30 0 0 {name=l25 lab=qb0}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=f0_s2}
C {lab_pin.sym} 600 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vdd}
C {finfet/nfet.sym} 700 0 0 0 {name=Mf0n4 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 700 -30 0 0 {name=l29 lab=qb0}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=ck_b}
C {lab_pin.sym} 700 30 0 0 {name=l31 lab=f0_c}
C {lab_pin.sym} 720 0 0 0 {name=l32 lab=vss}
C {finfet/nfet.sym} 800 0 0 0 {name=Mf0n5 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 800 -30 0 0 {name=l33 lab=f0_c}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=f0_s2}
C {lab_pin.sym} 800 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l36 lab=vss}
C {finfet/pfet.sym} 900 0 0 0 {name=Mo0p model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 900 -30 0 0 {name=l37 lab=q0}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=qb0}
C {lab_pin.sym} 900 30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l40 lab=vdd}
C {finfet/nfet.sym} 0 100 0 0 {name=Mo0n model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 0 70 0 0 {name=l41 lab=q0}
C {lab_pin.sym} -20 100 0 0 {name=l42 lab=qb0}
C {lab_pin.sym} 0 130 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l44 lab=vss}
C {finfet/nfet.sym} 100 100 0 0 {name=Mf1n1 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 100 70 0 0 {name=l45 lab=f1_a}
C {lab_pin.sym} 80 100 0 0 {name=l46 lab=d1}
C {lab_pin.sym} 100 130 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 120 100 0 0 {name=l48 lab=vss}
C {finfet/nfet.sym} 200 100 0 0 {name=Mf1n2 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 200 70 0 0 {name=l49 lab=f1_s1}
C {lab_pin.sym} 180 100 0 0 {name=l50 lab=ck}
C {lab_pin.sym} 200 130 0 0 {name=l51 lab=f1_a}
C {lab_pin.sym} 220 100 0 0 {name=l52 lab=vss}
C {finfet/pfet.sym} 300 100 0 0 {name=Mf1p1 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 300 70 0 0 {name=l53 lab=f1_s1}
C {lab_pin.sym} 280 100 0 0 {name=l54 lab=d1}
C {lab_pin.sym} 300 130 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 320 100 0 0 {name=l56 lab=vdd}
C {finfet/nfet.sym} 400 100 0 0 {name=Mf1n3 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 400 70 0 0 {name=l57 lab=f1_s2}
C {lab_pin.sym} 380 100 0 0 {name=l58 lab=ck}
C {lab_pin.sym} 400 130 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l60 lab=vss}
C {finfet/pfet.sym} 500 100 0 0 {name=Mf1p2 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 500 70 0 0 {name=l61 lab=f1_s2}
C {lab_pin.sym} 480 100 0 0 {name=l62 lab=f1_s1}
C {lab_pin.sym} 500 130 0 0 {name=l63 lab=f1_b}
C {lab_pin.sym} 520 100 0 0 {name=l64 lab=vdd}
C {finfet/pfet.sym} 600 100 0 0 {name=Mf1p3 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 600 70 0 0 {name=l65 lab=f1_b}
C {lab_pin.sym} 580 100 0 0 {name=l66 lab=ck}
C {lab_pin.sym} 600 130 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 620 100 0 0 {name=l68 lab=vdd}
C {finfet/nfet.sym} 700 100 0 0 {name=Mf1n4 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 700 70 0 0 {name=l69 lab=qb1}
C {lab_pin.sym} 680 100 0 0 {name=l70 lab=f1_s2}
C {lab_pin.sym} 700 130 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 720 100 0 0 {name=l72 lab=vss}
C {finfet/pfet.sym} 800 100 0 0 {name=Mf1p4 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 800 70 0 0 {name=l73 lab=qb1}
C {lab_pin.sym} 780 100 0 0 {name=l74 lab=ck}
C {lab_pin.sym} 800 130 0 0 {name=l75 lab=f1_c}
C {lab_pin.sym} 820 100 0 0 {name=l76 lab=vdd}
C {finfet/pfet.sym} 900 100 0 0 {name=Mf1p5 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 900 70 0 0 {name=l77 lab=f1_c}
C {lab_pin.sym} 880 100 0 0 {name=l78 lab=f1_s2}
C {lab_pin.sym} 900 130 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 920 100 0 0 {name=l80 lab=vdd}
C {finfet/pfet.sym} 0 200 0 0 {name=Mi1p model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 0 170 0 0 {name=l81 lab=t1}
C {lab_pin.sym} -20 200 0 0 {name=l82 lab=qb1}
C {lab_pin.sym} 0 230 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l84 lab=vdd}
C {finfet/nfet.sym} 100 200 0 0 {name=Mi1n model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 100 170 0 0 {name=l85 lab=t1}
C {lab_pin.sym} 80 200 0 0 {name=l86 lab=qb1}
C {lab_pin.sym} 100 230 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 120 200 0 0 {name=l88 lab=vss}
C {finfet/pfet.sym} 200 200 0 0 {name=Mf2p1 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 200 170 0 0 {name=l89 lab=f2_a}
C {lab_pin.sym} 180 200 0 0 {name=l90 lab=t1}
C {lab_pin.sym} 200 230 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l92 lab=vdd}
C {finfet/pfet.sym} 300 200 0 0 {name=Mf2p2 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 300 170 0 0 {name=l93 lab=f2_s1}
C {lab_pin.sym} 280 200 0 0 {name=l94 lab=ck}
C {lab_pin.sym} 300 230 0 0 {name=l95 lab=f2_a}
C {lab_pin.sym} 320 200 0 0 {name=l96 lab=vdd}
C {finfet/nfet.sym} 400 200 0 0 {name=Mf2n1 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 400 170 0 0 {name=l97 lab=f2_s1}
C {lab_pin.sym} 380 200 0 0 {name=l98 lab=t1}
C {lab_pin.sym} 400 230 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l100 lab=vss}
C {finfet/pfet.sym} 500 200 0 0 {name=Mf2p3 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 500 170 0 0 {name=l101 lab=f2_s2}
C {lab_pin.sym} 480 200 0 0 {name=l102 lab=ck}
C {lab_pin.sym} 500 230 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 520 200 0 0 {name=l104 lab=vdd}
C {finfet/nfet.sym} 600 200 0 0 {name=Mf2n2 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 600 170 0 0 {name=l105 lab=f2_s2}
C {lab_pin.sym} 580 200 0 0 {name=l106 lab=f2_s1}
C {lab_pin.sym} 600 230 0 0 {name=l107 lab=f2_b}
C {lab_pin.sym} 620 200 0 0 {name=l108 lab=vss}
C {finfet/nfet.sym} 700 200 0 0 {name=Mf2n3 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 700 170 0 0 {name=l109 lab=f2_b}
C {lab_pin.sym} 680 200 0 0 {name=l110 lab=ck}
C {lab_pin.sym} 700 230 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 720 200 0 0 {name=l112 lab=vss}
C {finfet/pfet.sym} 800 200 0 0 {name=Mf2p4 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 800 170 0 0 {name=l113 lab=qb2}
C {lab_pin.sym} 780 200 0 0 {name=l114 lab=f2_s2}
C {lab_pin.sym} 800 230 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l116 lab=vdd}
C {finfet/nfet.sym} 900 200 0 0 {name=Mf2n4 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 900 170 0 0 {name=l117 lab=qb2}
C {lab_pin.sym} 880 200 0 0 {name=l118 lab=ck}
C {lab_pin.sym} 900 230 0 0 {name=l119 lab=f2_c}
C {lab_pin.sym} 920 200 0 0 {name=l120 lab=vss}
C {finfet/nfet.sym} 0 300 0 0 {name=Mf2n5 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 0 270 0 0 {name=l121 lab=f2_c}
C {lab_pin.sym} -20 300 0 0 {name=l122 lab=f2_s2}
C {lab_pin.sym} 0 330 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l124 lab=vss}
C {finfet/pfet.sym} 100 300 0 0 {name=Mo1p model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 100 270 0 0 {name=l125 lab=q1}
C {lab_pin.sym} 80 300 0 0 {name=l126 lab=qb2}
C {lab_pin.sym} 100 330 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 120 300 0 0 {name=l128 lab=vdd}
C {finfet/nfet.sym} 200 300 0 0 {name=Mo1n model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 200 270 0 0 {name=l129 lab=q1}
C {lab_pin.sym} 180 300 0 0 {name=l130 lab=qb2}
C {lab_pin.sym} 200 330 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l132 lab=vss}
C {finfet/nfet.sym} 300 300 0 0 {name=Mf3n1 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 300 270 0 0 {name=l133 lab=f3_a}
C {lab_pin.sym} 280 300 0 0 {name=l134 lab=q0}
C {lab_pin.sym} 300 330 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l136 lab=vss}
C {finfet/nfet.sym} 400 300 0 0 {name=Mf3n2 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 400 270 0 0 {name=l137 lab=f3_s1}
C {lab_pin.sym} 380 300 0 0 {name=l138 lab=ck_b}
C {lab_pin.sym} 400 330 0 0 {name=l139 lab=f3_a}
C {lab_pin.sym} 420 300 0 0 {name=l140 lab=vss}
C {finfet/pfet.sym} 500 300 0 0 {name=Mf3p1 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 500 270 0 0 {name=l141 lab=f3_s1}
C {lab_pin.sym} 480 300 0 0 {name=l142 lab=q0}
C {lab_pin.sym} 500 330 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 520 300 0 0 {name=l144 lab=vdd}
C {finfet/nfet.sym} 600 300 0 0 {name=Mf3n3 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 600 270 0 0 {name=l145 lab=f3_s2}
C {lab_pin.sym} 580 300 0 0 {name=l146 lab=ck_b}
C {lab_pin.sym} 600 330 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l148 lab=vss}
C {finfet/pfet.sym} 700 300 0 0 {name=Mf3p2 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 700 270 0 0 {name=l149 lab=f3_s2}
C {lab_pin.sym} 680 300 0 0 {name=l150 lab=f3_s1}
C {lab_pin.sym} 700 330 0 0 {name=l151 lab=f3_b}
C {lab_pin.sym} 720 300 0 0 {name=l152 lab=vdd}
C {finfet/pfet.sym} 800 300 0 0 {name=Mf3p3 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 800 270 0 0 {name=l153 lab=f3_b}
C {lab_pin.sym} 780 300 0 0 {name=l154 lab=ck_b}
C {lab_pin.sym} 800 330 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 820 300 0 0 {name=l156 lab=vdd}
C {finfet/nfet.sym} 900 300 0 0 {name=Mf3n4 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 900 270 0 0 {name=l157 lab=qb3}
C {lab_pin.sym} 880 300 0 0 {name=l158 lab=f3_s2}
C {lab_pin.sym} 900 330 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l160 lab=vss}
C {finfet/pfet.sym} 0 400 0 0 {name=Mf3p4 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 0 370 0 0 {name=l161 lab=qb3}
C {lab_pin.sym} -20 400 0 0 {name=l162 lab=ck_b}
C {lab_pin.sym} 0 430 0 0 {name=l163 lab=f3_c}
C {lab_pin.sym} 20 400 0 0 {name=l164 lab=vdd}
C {finfet/pfet.sym} 100 400 0 0 {name=Mf3p5 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 100 370 0 0 {name=l165 lab=f3_c}
C {lab_pin.sym} 80 400 0 0 {name=l166 lab=f3_s2}
C {lab_pin.sym} 100 430 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 120 400 0 0 {name=l168 lab=vdd}
C {finfet/pfet.sym} 200 400 0 0 {name=Mo2p model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 200 370 0 0 {name=l169 lab=r0}
C {lab_pin.sym} 180 400 0 0 {name=l170 lab=qb3}
C {lab_pin.sym} 200 430 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 220 400 0 0 {name=l172 lab=vdd}
C {finfet/nfet.sym} 300 400 0 0 {name=Mo2n model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 300 370 0 0 {name=l173 lab=r0}
C {lab_pin.sym} 280 400 0 0 {name=l174 lab=qb3}
C {lab_pin.sym} 300 430 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l176 lab=vss}
C {finfet/pfet.sym} 400 400 0 0 {name=Mf4p1 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 400 370 0 0 {name=l177 lab=f4_a}
C {lab_pin.sym} 380 400 0 0 {name=l178 lab=q1}
C {lab_pin.sym} 400 430 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 420 400 0 0 {name=l180 lab=vdd}
C {finfet/pfet.sym} 500 400 0 0 {name=Mf4p2 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 500 370 0 0 {name=l181 lab=f4_s1}
C {lab_pin.sym} 480 400 0 0 {name=l182 lab=ck_b}
C {lab_pin.sym} 500 430 0 0 {name=l183 lab=f4_a}
C {lab_pin.sym} 520 400 0 0 {name=l184 lab=vdd}
C {finfet/nfet.sym} 600 400 0 0 {name=Mf4n1 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 600 370 0 0 {name=l185 lab=f4_s1}
C {lab_pin.sym} 580 400 0 0 {name=l186 lab=q1}
C {lab_pin.sym} 600 430 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l188 lab=vss}
C {finfet/pfet.sym} 700 400 0 0 {name=Mf4p3 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 700 370 0 0 {name=l189 lab=f4_s2}
C {lab_pin.sym} 680 400 0 0 {name=l190 lab=ck_b}
C {lab_pin.sym} 700 430 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 720 400 0 0 {name=l192 lab=vdd}
C {finfet/nfet.sym} 800 400 0 0 {name=Mf4n2 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 800 370 0 0 {name=l193 lab=f4_s2}
C {lab_pin.sym} 780 400 0 0 {name=l194 lab=f4_s1}
C {lab_pin.sym} 800 430 0 0 {name=l195 lab=f4_b}
C {lab_pin.sym} 820 400 0 0 {name=l196 lab=vss}
C {finfet/nfet.sym} 900 400 0 0 {name=Mf4n3 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 900 370 0 0 {name=l197 lab=f4_b}
C {lab_pin.sym} 880 400 0 0 {name=l198 lab=ck_b}
C {lab_pin.sym} 900 430 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l200 lab=vss}
C {finfet/pfet.sym} 0 500 0 0 {name=Mf4p4 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 0 470 0 0 {name=l201 lab=qb4}
C {lab_pin.sym} -20 500 0 0 {name=l202 lab=f4_s2}
C {lab_pin.sym} 0 530 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 20 500 0 0 {name=l204 lab=vdd}
C {finfet/nfet.sym} 100 500 0 0 {name=Mf4n4 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 100 470 0 0 {name=l205 lab=qb4}
C {lab_pin.sym} 80 500 0 0 {name=l206 lab=ck_b}
C {lab_pin.sym} 100 530 0 0 {name=l207 lab=f4_c}
C {lab_pin.sym} 120 500 0 0 {name=l208 lab=vss}
C {finfet/nfet.sym} 200 500 0 0 {name=Mf4n5 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 200 470 0 0 {name=l209 lab=f4_c}
C {lab_pin.sym} 180 500 0 0 {name=l210 lab=f4_s2}
C {lab_pin.sym} 200 530 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l212 lab=vss}
C {finfet/pfet.sym} 300 500 0 0 {name=Mo3p model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 300 470 0 0 {name=l213 lab=r1}
C {lab_pin.sym} 280 500 0 0 {name=l214 lab=qb4}
C {lab_pin.sym} 300 530 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 320 500 0 0 {name=l216 lab=vdd}
C {finfet/nfet.sym} 400 500 0 0 {name=Mo3n model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 400 470 0 0 {name=l217 lab=r1}
C {lab_pin.sym} 380 500 0 0 {name=l218 lab=qb4}
C {lab_pin.sym} 400 530 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 420 500 0 0 {name=l220 lab=vss}
C {capa.sym} 0 800 0 0 {name=C1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 770 0 0 {name=l221 lab=f0_a}
C {lab_pin.sym} 0 830 0 0 {name=l222 lab=vss}
C {capa.sym} 100 800 0 0 {name=C2 value="\{cwire*cscale\}"}
C {lab_pin.sym} 100 770 0 0 {name=l223 lab=f0_s1}
C {lab_pin.sym} 100 830 0 0 {name=l224 lab=vss}
C {capa.sym} 200 800 0 0 {name=C3 value="\{cwire*cscale\}"}
C {lab_pin.sym} 200 770 0 0 {name=l225 lab=f0_s2}
C {lab_pin.sym} 200 830 0 0 {name=l226 lab=vss}
C {capa.sym} 300 800 0 0 {name=C4 value="\{cwire*cscale\}"}
C {lab_pin.sym} 300 770 0 0 {name=l227 lab=f0_b}
C {lab_pin.sym} 300 830 0 0 {name=l228 lab=vss}
C {capa.sym} 400 800 0 0 {name=C5 value="\{cwire*cscale\}"}
C {lab_pin.sym} 400 770 0 0 {name=l229 lab=qb0}
C {lab_pin.sym} 400 830 0 0 {name=l230 lab=vss}
C {capa.sym} 500 800 0 0 {name=C6 value="\{cwire*cscale\}"}
C {lab_pin.sym} 500 770 0 0 {name=l231 lab=f0_c}
C {lab_pin.sym} 500 830 0 0 {name=l232 lab=vss}
C {capa.sym} 600 800 0 0 {name=C7 value="\{cwire*cscale\}"}
C {lab_pin.sym} 600 770 0 0 {name=l233 lab=f1_a}
C {lab_pin.sym} 600 830 0 0 {name=l234 lab=vss}
C {capa.sym} 700 800 0 0 {name=C8 value="\{cwire*cscale\}"}
C {lab_pin.sym} 700 770 0 0 {name=l235 lab=f1_s1}
C {lab_pin.sym} 700 830 0 0 {name=l236 lab=vss}
C {capa.sym} 800 800 0 0 {name=C9 value="\{cwire*cscale\}"}
C {lab_pin.sym} 800 770 0 0 {name=l237 lab=f1_s2}
C {lab_pin.sym} 800 830 0 0 {name=l238 lab=vss}
C {capa.sym} 900 800 0 0 {name=C10 value="\{cwire*cscale\}"}
C {lab_pin.sym} 900 770 0 0 {name=l239 lab=f1_b}
C {lab_pin.sym} 900 830 0 0 {name=l240 lab=vss}
C {capa.sym} 1000 800 0 0 {name=C11 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1000 770 0 0 {name=l241 lab=qb1}
C {lab_pin.sym} 1000 830 0 0 {name=l242 lab=vss}
C {capa.sym} 1100 800 0 0 {name=C12 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1100 770 0 0 {name=l243 lab=f1_c}
C {lab_pin.sym} 1100 830 0 0 {name=l244 lab=vss}
C {capa.sym} 1200 800 0 0 {name=C13 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1200 770 0 0 {name=l245 lab=t1}
C {lab_pin.sym} 1200 830 0 0 {name=l246 lab=vss}
C {capa.sym} 1300 800 0 0 {name=C14 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1300 770 0 0 {name=l247 lab=f2_a}
C {lab_pin.sym} 1300 830 0 0 {name=l248 lab=vss}
C {capa.sym} 1400 800 0 0 {name=C15 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1400 770 0 0 {name=l249 lab=f2_s1}
C {lab_pin.sym} 1400 830 0 0 {name=l250 lab=vss}
C {capa.sym} 1500 800 0 0 {name=C16 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1500 770 0 0 {name=l251 lab=f2_s2}
C {lab_pin.sym} 1500 830 0 0 {name=l252 lab=vss}
C {capa.sym} 0 900 0 0 {name=C17 value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 870 0 0 {name=l253 lab=f2_b}
C {lab_pin.sym} 0 930 0 0 {name=l254 lab=vss}
C {capa.sym} 100 900 0 0 {name=C18 value="\{cwire*cscale\}"}
C {lab_pin.sym} 100 870 0 0 {name=l255 lab=qb2}
C {lab_pin.sym} 100 930 0 0 {name=l256 lab=vss}
C {capa.sym} 200 900 0 0 {name=C19 value="\{cwire*cscale\}"}
C {lab_pin.sym} 200 870 0 0 {name=l257 lab=f2_c}
C {lab_pin.sym} 200 930 0 0 {name=l258 lab=vss}
C {capa.sym} 300 900 0 0 {name=C20 value="\{cwire*cscale\}"}
C {lab_pin.sym} 300 870 0 0 {name=l259 lab=f3_a}
C {lab_pin.sym} 300 930 0 0 {name=l260 lab=vss}
C {capa.sym} 400 900 0 0 {name=C21 value="\{cwire*cscale\}"}
C {lab_pin.sym} 400 870 0 0 {name=l261 lab=f3_s1}
C {lab_pin.sym} 400 930 0 0 {name=l262 lab=vss}
C {capa.sym} 500 900 0 0 {name=C22 value="\{cwire*cscale\}"}
C {lab_pin.sym} 500 870 0 0 {name=l263 lab=f3_s2}
C {lab_pin.sym} 500 930 0 0 {name=l264 lab=vss}
C {capa.sym} 600 900 0 0 {name=C23 value="\{cwire*cscale\}"}
C {lab_pin.sym} 600 870 0 0 {name=l265 lab=f3_b}
C {lab_pin.sym} 600 930 0 0 {name=l266 lab=vss}
C {capa.sym} 700 900 0 0 {name=C24 value="\{cwire*cscale\}"}
C {lab_pin.sym} 700 870 0 0 {name=l267 lab=qb3}
C {lab_pin.sym} 700 930 0 0 {name=l268 lab=vss}
C {capa.sym} 800 900 0 0 {name=C25 value="\{cwire*cscale\}"}
C {lab_pin.sym} 800 870 0 0 {name=l269 lab=f3_c}
C {lab_pin.sym} 800 930 0 0 {name=l270 lab=vss}
C {capa.sym} 900 900 0 0 {name=C26 value="\{cwire*cscale\}"}
C {lab_pin.sym} 900 870 0 0 {name=l271 lab=f4_a}
C {lab_pin.sym} 900 930 0 0 {name=l272 lab=vss}
C {capa.sym} 1000 900 0 0 {name=C27 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1000 870 0 0 {name=l273 lab=f4_s1}
C {lab_pin.sym} 1000 930 0 0 {name=l274 lab=vss}
C {capa.sym} 1100 900 0 0 {name=C28 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1100 870 0 0 {name=l275 lab=f4_s2}
C {lab_pin.sym} 1100 930 0 0 {name=l276 lab=vss}
C {capa.sym} 1200 900 0 0 {name=C29 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1200 870 0 0 {name=l277 lab=f4_b}
C {lab_pin.sym} 1200 930 0 0 {name=l278 lab=vss}
C {capa.sym} 1300 900 0 0 {name=C30 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1300 870 0 0 {name=l279 lab=qb4}
C {lab_pin.sym} 1300 930 0 0 {name=l280 lab=vss}
C {capa.sym} 1400 900 0 0 {name=C31 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1400 870 0 0 {name=l281 lab=f4_c}
C {lab_pin.sym} 1400 930 0 0 {name=l282 lab=vss}
