v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_mux2: one TSPC 2:1 stage of the 8:4:2 tree, one rail (clock ck, period T; ck_b its inverse).
Topology: d0 -> positive-edge TSPC flip-flop on ck_b -> qb0 -> inverter -> a;
d1 -> negative-edge TSPC flip-flop on ck -> qb1 -> C2MOS latch open while ck is high -> b;
both flip-flops sample at the falling edge of ck. a -> clocked inverter on while ck is high,
b -> clocked inverter on while ck is low, both onto m; m -> inverter -> q. q shows d0 during the
next high phase of ck and d1 during the low phase after it (d0 leaves first). Each branch is
selected only while its input is still (a changes after the falling edge, b after the rising
edge), so every edge of q follows a clock edge; the TSPC output glitch at the sampling edge
falls in the phase where its branch is off and never reaches q.
Timing: q changes about 14 ps after each clock edge at the typical corner, 20 ps slow, 11 ps
fast (txser bench; ck to q through one clocked inverter and the output inverter); d0, d1 are sampled at the falling edge of ck, which in the tree comes
half a period of ck after the inputs change (the stage before changes on the edges of a clock
of half the rate, rising with ck).
Sizes: flip-flop stages of 2 fins, the PMOS-evaluating stages of the negative-edge flip-flop 3
fins (holes in the kit's lvt devices are a little slower; these stages have half a period, 125
ps at 4 GHz, to resolve); latch and select branches 2 fins; the output inverter 3n/4p drives the
wire and the next stage's flip-flop input (2 + 2 fins) with edges of a few ps. One flip-flop on
each clock phase keeps the load of ck and ck_b near equal (17 and 14 fins of clocked gates).
Devices: f0 positive-edge TSPC flip-flop (d0, clock ck_b, qb0; 2, 2, 2 fins a stage); ia inverter
qb0 -> a (2n/2p); f1 negative-edge TSPC flip-flop (d1, clock ck, qb1; 2, 3, 3 fins); lb C2MOS
latch qb1 -> b, on while ck is high (2n/2p); sa clocked inverter a -> m, on while ck is high, and
sb clocked inverter b -> m, on while ck is low (2n/2p each); io inverter m -> q (3n/4p).
Building blocks (every device lvt, l = 21 nm; each device's name carries its block's prefix X):
- inverter X: MXp and MXn.
- clocked (C2MOS) inverter X: input PMOS MXpa and NMOS MXna on the supplies, clock PMOS MXpc and
  NMOS MXnc next to the output (inner nodes X_u, X_d). It drives its output with the inverse of
  its input while its NMOS clock is high and its PMOS clock low; otherwise the output floats and
  holds its charge. Used as a latch and as the tri-state branch of a clocked 2:1 select.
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
iopin.} 0 -1260 0 0 0.3 0.3 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=d0}
C {ipin.sym} -300 -140 0 0 {name=p2 lab=d1}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=ck}
C {ipin.sym} -300 -220 0 0 {name=p4 lab=ck_b}
C {opin.sym} 300 -260 0 0 {name=p5 lab=q}
C {iopin.sym} 300 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} 300 -340 0 0 {name=p7 lab=vss}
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
C {finfet/pfet.sym} 900 0 0 0 {name=Miap model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 900 -30 0 0 {name=l37 lab=a}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=qb0}
C {lab_pin.sym} 900 30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l40 lab=vdd}
C {finfet/nfet.sym} 0 100 0 0 {name=Mian model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 0 70 0 0 {name=l41 lab=a}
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
C {finfet/pfet.sym} 0 200 0 0 {name=Mlbpa model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 0 170 0 0 {name=l81 lab=lb_u}
C {lab_pin.sym} -20 200 0 0 {name=l82 lab=qb1}
C {lab_pin.sym} 0 230 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l84 lab=vdd}
C {finfet/pfet.sym} 100 200 0 0 {name=Mlbpc model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 100 170 0 0 {name=l85 lab=b}
C {lab_pin.sym} 80 200 0 0 {name=l86 lab=ck_b}
C {lab_pin.sym} 100 230 0 0 {name=l87 lab=lb_u}
C {lab_pin.sym} 120 200 0 0 {name=l88 lab=vdd}
C {finfet/nfet.sym} 200 200 0 0 {name=Mlbnc model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 200 170 0 0 {name=l89 lab=b}
C {lab_pin.sym} 180 200 0 0 {name=l90 lab=ck}
C {lab_pin.sym} 200 230 0 0 {name=l91 lab=lb_d}
C {lab_pin.sym} 220 200 0 0 {name=l92 lab=vss}
C {finfet/nfet.sym} 300 200 0 0 {name=Mlbna model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 300 170 0 0 {name=l93 lab=lb_d}
C {lab_pin.sym} 280 200 0 0 {name=l94 lab=qb1}
C {lab_pin.sym} 300 230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l96 lab=vss}
C {finfet/pfet.sym} 400 200 0 0 {name=Msapa model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 400 170 0 0 {name=l97 lab=sa_u}
C {lab_pin.sym} 380 200 0 0 {name=l98 lab=a}
C {lab_pin.sym} 400 230 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l100 lab=vdd}
C {finfet/pfet.sym} 500 200 0 0 {name=Msapc model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 500 170 0 0 {name=l101 lab=m}
C {lab_pin.sym} 480 200 0 0 {name=l102 lab=ck_b}
C {lab_pin.sym} 500 230 0 0 {name=l103 lab=sa_u}
C {lab_pin.sym} 520 200 0 0 {name=l104 lab=vdd}
C {finfet/nfet.sym} 600 200 0 0 {name=Msanc model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 600 170 0 0 {name=l105 lab=m}
C {lab_pin.sym} 580 200 0 0 {name=l106 lab=ck}
C {lab_pin.sym} 600 230 0 0 {name=l107 lab=sa_d}
C {lab_pin.sym} 620 200 0 0 {name=l108 lab=vss}
C {finfet/nfet.sym} 700 200 0 0 {name=Msana model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 700 170 0 0 {name=l109 lab=sa_d}
C {lab_pin.sym} 680 200 0 0 {name=l110 lab=a}
C {lab_pin.sym} 700 230 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 720 200 0 0 {name=l112 lab=vss}
C {finfet/pfet.sym} 800 200 0 0 {name=Msbpa model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 800 170 0 0 {name=l113 lab=sb_u}
C {lab_pin.sym} 780 200 0 0 {name=l114 lab=b}
C {lab_pin.sym} 800 230 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l116 lab=vdd}
C {finfet/pfet.sym} 900 200 0 0 {name=Msbpc model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 900 170 0 0 {name=l117 lab=m}
C {lab_pin.sym} 880 200 0 0 {name=l118 lab=ck}
C {lab_pin.sym} 900 230 0 0 {name=l119 lab=sb_u}
C {lab_pin.sym} 920 200 0 0 {name=l120 lab=vdd}
C {finfet/nfet.sym} 0 300 0 0 {name=Msbnc model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 0 270 0 0 {name=l121 lab=m}
C {lab_pin.sym} -20 300 0 0 {name=l122 lab=ck_b}
C {lab_pin.sym} 0 330 0 0 {name=l123 lab=sb_d}
C {lab_pin.sym} 20 300 0 0 {name=l124 lab=vss}
C {finfet/nfet.sym} 100 300 0 0 {name=Msbna model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 100 270 0 0 {name=l125 lab=sb_d}
C {lab_pin.sym} 80 300 0 0 {name=l126 lab=b}
C {lab_pin.sym} 100 330 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 120 300 0 0 {name=l128 lab=vss}
C {finfet/pfet.sym} 200 300 0 0 {name=Miop model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 200 270 0 0 {name=l129 lab=q}
C {lab_pin.sym} 180 300 0 0 {name=l130 lab=m}
C {lab_pin.sym} 200 330 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 220 300 0 0 {name=l132 lab=vdd}
C {finfet/nfet.sym} 300 300 0 0 {name=Mion model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 300 270 0 0 {name=l133 lab=q}
C {lab_pin.sym} 280 300 0 0 {name=l134 lab=m}
C {lab_pin.sym} 300 330 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l136 lab=vss}
C {capa.sym} 0 500 0 0 {name=C1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 470 0 0 {name=l137 lab=f0_a}
C {lab_pin.sym} 0 530 0 0 {name=l138 lab=vss}
C {capa.sym} 100 500 0 0 {name=C2 value="\{cwire*cscale\}"}
C {lab_pin.sym} 100 470 0 0 {name=l139 lab=f0_s1}
C {lab_pin.sym} 100 530 0 0 {name=l140 lab=vss}
C {capa.sym} 200 500 0 0 {name=C3 value="\{cwire*cscale\}"}
C {lab_pin.sym} 200 470 0 0 {name=l141 lab=f0_s2}
C {lab_pin.sym} 200 530 0 0 {name=l142 lab=vss}
C {capa.sym} 300 500 0 0 {name=C4 value="\{cwire*cscale\}"}
C {lab_pin.sym} 300 470 0 0 {name=l143 lab=f0_b}
C {lab_pin.sym} 300 530 0 0 {name=l144 lab=vss}
C {capa.sym} 400 500 0 0 {name=C5 value="\{cwire*cscale\}"}
C {lab_pin.sym} 400 470 0 0 {name=l145 lab=qb0}
C {lab_pin.sym} 400 530 0 0 {name=l146 lab=vss}
C {capa.sym} 500 500 0 0 {name=C6 value="\{cwire*cscale\}"}
C {lab_pin.sym} 500 470 0 0 {name=l147 lab=f0_c}
C {lab_pin.sym} 500 530 0 0 {name=l148 lab=vss}
C {capa.sym} 600 500 0 0 {name=C7 value="\{cwire*cscale\}"}
C {lab_pin.sym} 600 470 0 0 {name=l149 lab=a}
C {lab_pin.sym} 600 530 0 0 {name=l150 lab=vss}
C {capa.sym} 700 500 0 0 {name=C8 value="\{cwire*cscale\}"}
C {lab_pin.sym} 700 470 0 0 {name=l151 lab=f1_a}
C {lab_pin.sym} 700 530 0 0 {name=l152 lab=vss}
C {capa.sym} 800 500 0 0 {name=C9 value="\{cwire*cscale\}"}
C {lab_pin.sym} 800 470 0 0 {name=l153 lab=f1_s1}
C {lab_pin.sym} 800 530 0 0 {name=l154 lab=vss}
C {capa.sym} 900 500 0 0 {name=C10 value="\{cwire*cscale\}"}
C {lab_pin.sym} 900 470 0 0 {name=l155 lab=f1_s2}
C {lab_pin.sym} 900 530 0 0 {name=l156 lab=vss}
C {capa.sym} 1000 500 0 0 {name=C11 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1000 470 0 0 {name=l157 lab=f1_b}
C {lab_pin.sym} 1000 530 0 0 {name=l158 lab=vss}
C {capa.sym} 1100 500 0 0 {name=C12 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1100 470 0 0 {name=l159 lab=qb1}
C {lab_pin.sym} 1100 530 0 0 {name=l160 lab=vss}
C {capa.sym} 1200 500 0 0 {name=C13 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1200 470 0 0 {name=l161 lab=f1_c}
C {lab_pin.sym} 1200 530 0 0 {name=l162 lab=vss}
C {capa.sym} 1300 500 0 0 {name=C14 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1300 470 0 0 {name=l163 lab=lb_u}
C {lab_pin.sym} 1300 530 0 0 {name=l164 lab=vss}
C {capa.sym} 1400 500 0 0 {name=C15 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1400 470 0 0 {name=l165 lab=b}
C {lab_pin.sym} 1400 530 0 0 {name=l166 lab=vss}
C {capa.sym} 1500 500 0 0 {name=C16 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1500 470 0 0 {name=l167 lab=lb_d}
C {lab_pin.sym} 1500 530 0 0 {name=l168 lab=vss}
C {capa.sym} 1600 500 0 0 {name=C17 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1600 470 0 0 {name=l169 lab=sa_u}
C {lab_pin.sym} 1600 530 0 0 {name=l170 lab=vss}
C {capa.sym} 1700 500 0 0 {name=C18 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1700 470 0 0 {name=l171 lab=m}
C {lab_pin.sym} 1700 530 0 0 {name=l172 lab=vss}
C {capa.sym} 1800 500 0 0 {name=C19 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1800 470 0 0 {name=l173 lab=sa_d}
C {lab_pin.sym} 1800 530 0 0 {name=l174 lab=vss}
C {capa.sym} 1900 500 0 0 {name=C20 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1900 470 0 0 {name=l175 lab=sb_u}
C {lab_pin.sym} 1900 530 0 0 {name=l176 lab=vss}
C {capa.sym} 2000 500 0 0 {name=C21 value="\{cwire*cscale\}"}
C {lab_pin.sym} 2000 470 0 0 {name=l177 lab=sb_d}
C {lab_pin.sym} 2000 530 0 0 {name=l178 lab=vss}
