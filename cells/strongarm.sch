v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm: half-rate PMOS-input StrongARM slicer with a NAND SR latch behind two inverters, and a
4-bit capacitive trim of its own offset. Edited in xschem as a schematic (it was once written by
a script from a device table; the script is gone): each matched device is one vectored instance,
M1[3:0] drawing four devices in parallel, each netlisted as its own line (NM1[3] .. NM1[0]).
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
Matched devices as parallel instances: the specification's mismatch model gives every FinFET
instance its own 15 mV threshold draw whatever its size, so one 8-fin device would carry 15 mV
where a real device of that area carries about 15 / sqrt(8). Each matched device is therefore
drawn as several instances in parallel, each with its own draw; together they stand for the
larger device's smaller sigma (15 mV / sqrt(n) for n instances): the input pair as 4 devices
of 2 fins a side (M1[3:0], M2[3:0]: 8 fins a side, as before), the cross-coupled PMOS, whose
threshold moves the trip point most (1.2 mV a mV on one 4-fin device), as 4 one-fin devices a
side (M3[3:0], M4[3:0]), the cross-coupled NMOS as 2 devices of 2 fins a side (M5[1:0], M6[1:0]).
Offset sigma: over the mismatch run (benches/slicer.py, 32 seeds x 4 slicers, every instance its
own 15 mV draw) the untrimmed trip points at the pad spread with an sd of 20.8, 21.3 and 21.8 mV
at tt, ss and ff (-89 to +44 mV over the three corners), about 16 mV at the slicer's own input
(through the receive equaliser's DC gain of 0.77), against 49 mV for the release-0.2 slicer with
one instance a matched device (tt, no equaliser). The trim and the reference DAC together bring
every one of them within 2.69 mV (tt), 3.55 mV (ss) and 3.43 mV (ff) of its target (slicer_offset
in the CI runs of main at 0f966ed and d52083c, before and after the parallel devices were drawn
as vectored instances: the draws fall to parallel devices of one instance in another order, the
same circuit, and every seed's figure is the same).
Trim: trim3..trim0 (binary, MSB first) switch capacitors onto x2, bit k a capacitor of 2^k x
0.04 fF through an NMOS switch to vss (MS0..MS3, 1, 1, 2 and 4 fins; CT0..CT3); x1 carries the
same bank (MD0..MD3, CD0..CD3) with only its top bit's switch on, so the two sides match at the
middle code 8. More capacitance on x2 slows x2 and ap, so the slicer favours an (a 0) and its
trip point rises with the code: at tt, referred to the pad through the receive equaliser, from
about -48 mV (code 0) to +22 mV (code 15) around the middle code for the low threshold and -38
to +17 mV for the high one (benches/slicer.py, nominal trim table). A switch that is off leaves
its capacitor in series with its drain junction, so the bits do not weigh 1, 2, 4, 8 (about 2,
5, 12 and 22 mV near the middle code) and the steps are uneven; the table is monotonic, and the
logic's search, which measures the slicer at every code, needs no more. The logic sets the trim
first and the reference DAC after it (rtl/dq_train.sv, step 0).
Sizes: input pair 8 fins a side in total (the pad capacitance of four slicers stays near that of
release 0.2, about 1.4 fF; strong transconductance at |vgs| near 0.5 V); tail 12 fins (about
0.45 mA fully on); cross-coupled PMOS 4 fins and NMOS 4 fins a side, small so that the loop's
time constant is short; resets 2 fins (they have the whole high phase, 62.5 ps, to discharge a
few fF). The trim's unit, 0.04 fF, keeps the added load of x1 and x2 near 0.3 fF each at the
middle code. The buffer inverters are 2+2 fins (0.2 fF on an and ap); the NANDs 2-fin PMOS and
3-fin series NMOS, enough to drive the next flip-flop and its wire within a few ps.
All devices lvt, l = 21 nm; MB1..MB4 are the two inverters, ML1..ML4 the NAND onto q (ML3, ML4 in
series through m1) and ML5..ML8 the NAND onto q_b (ML7, ML8 through m2).
Wire loads: CW1, CW2, ... put (cwire*cscale) to vss on each internal net (tail, x1, x2, an, ap,
sb, rb, m1, m2 and the eight trim switch nodes); the ports are loaded where the cell is used.
Drawing: the devices stand on a grid with a net label on every pin; the ports are ipin, opin and
iopin.} 0 -1400 0 0 0.3 0.3 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=ck_b}
C {ipin.sym} -300 20 0 0 {name=p4 lab=trim3}
C {ipin.sym} -300 60 0 0 {name=p5 lab=trim2}
C {ipin.sym} -300 100 0 0 {name=p6 lab=trim1}
C {ipin.sym} -300 140 0 0 {name=p7 lab=trim0}
C {opin.sym} -300 180 0 0 {name=p8 lab=q}
C {opin.sym} -300 220 0 0 {name=p9 lab=q_b}
C {iopin.sym} -300 260 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 300 0 0 {name=p11 lab=vss}
C {finfet/pfet.sym} 0 0 0 0 {name=MT model=pmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck_b}
C {lab_pin.sym} 0 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {finfet/pfet.sym} 150 0 0 0 {name=M1[3:0] model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 150 -30 0 0 {name=l5 lab=x1}
C {lab_pin.sym} 130 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 150 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 170 0 0 0 {name=l8 lab=vdd}
C {finfet/pfet.sym} 750 0 0 0 {name=M2[3:0] model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 750 -30 0 0 {name=l21 lab=x2}
C {lab_pin.sym} 730 0 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 750 30 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 770 0 0 0 {name=l24 lab=vdd}
C {finfet/pfet.sym} 1350 0 0 0 {name=M3[3:0] model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1350 -30 0 0 {name=l37 lab=an}
C {lab_pin.sym} 1330 0 0 0 {name=l38 lab=ap}
C {lab_pin.sym} 1350 30 0 0 {name=l39 lab=x1}
C {lab_pin.sym} 1370 0 0 0 {name=l40 lab=vdd}
C {finfet/pfet.sym} 450 150 0 0 {name=M4[3:0] model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 450 120 0 0 {name=l53 lab=ap}
C {lab_pin.sym} 430 150 0 0 {name=l54 lab=an}
C {lab_pin.sym} 450 180 0 0 {name=l55 lab=x2}
C {lab_pin.sym} 470 150 0 0 {name=l56 lab=vdd}
C {finfet/nfet.sym} 1050 150 0 0 {name=M5[1:0] model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1050 120 0 0 {name=l69 lab=an}
C {lab_pin.sym} 1030 150 0 0 {name=l70 lab=ap}
C {lab_pin.sym} 1050 180 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1070 150 0 0 {name=l72 lab=vss}
C {finfet/nfet.sym} 1350 150 0 0 {name=M6[1:0] model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1350 120 0 0 {name=l77 lab=ap}
C {lab_pin.sym} 1330 150 0 0 {name=l78 lab=an}
C {lab_pin.sym} 1350 180 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1370 150 0 0 {name=l80 lab=vss}
C {finfet/nfet.sym} 150 300 0 0 {name=MR1 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 150 270 0 0 {name=l85 lab=an}
C {lab_pin.sym} 130 300 0 0 {name=l86 lab=ck_b}
C {lab_pin.sym} 150 330 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 170 300 0 0 {name=l88 lab=vss}
C {finfet/nfet.sym} 300 300 0 0 {name=MR2 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 300 270 0 0 {name=l89 lab=ap}
C {lab_pin.sym} 280 300 0 0 {name=l90 lab=ck_b}
C {lab_pin.sym} 300 330 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l92 lab=vss}
C {finfet/nfet.sym} 450 300 0 0 {name=MR3 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 450 270 0 0 {name=l93 lab=x1}
C {lab_pin.sym} 430 300 0 0 {name=l94 lab=ck_b}
C {lab_pin.sym} 450 330 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 470 300 0 0 {name=l96 lab=vss}
C {finfet/nfet.sym} 600 300 0 0 {name=MR4 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 600 270 0 0 {name=l97 lab=x2}
C {lab_pin.sym} 580 300 0 0 {name=l98 lab=ck_b}
C {lab_pin.sym} 600 330 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l100 lab=vss}
C {finfet/pfet.sym} 750 300 0 0 {name=MB1 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 750 270 0 0 {name=l101 lab=sb}
C {lab_pin.sym} 730 300 0 0 {name=l102 lab=ap}
C {lab_pin.sym} 750 330 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 770 300 0 0 {name=l104 lab=vdd}
C {finfet/nfet.sym} 900 300 0 0 {name=MB2 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 900 270 0 0 {name=l105 lab=sb}
C {lab_pin.sym} 880 300 0 0 {name=l106 lab=ap}
C {lab_pin.sym} 900 330 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l108 lab=vss}
C {finfet/pfet.sym} 1050 300 0 0 {name=MB3 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1050 270 0 0 {name=l109 lab=rb}
C {lab_pin.sym} 1030 300 0 0 {name=l110 lab=an}
C {lab_pin.sym} 1050 330 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1070 300 0 0 {name=l112 lab=vdd}
C {finfet/nfet.sym} 1200 300 0 0 {name=MB4 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1200 270 0 0 {name=l113 lab=rb}
C {lab_pin.sym} 1180 300 0 0 {name=l114 lab=an}
C {lab_pin.sym} 1200 330 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l116 lab=vss}
C {finfet/pfet.sym} 1350 300 0 0 {name=ML1 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1350 270 0 0 {name=l117 lab=q}
C {lab_pin.sym} 1330 300 0 0 {name=l118 lab=sb}
C {lab_pin.sym} 1350 330 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1370 300 0 0 {name=l120 lab=vdd}
C {finfet/pfet.sym} 0 450 0 0 {name=ML2 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 0 420 0 0 {name=l121 lab=q}
C {lab_pin.sym} -20 450 0 0 {name=l122 lab=q_b}
C {lab_pin.sym} 0 480 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 20 450 0 0 {name=l124 lab=vdd}
C {finfet/nfet.sym} 150 450 0 0 {name=ML3 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 150 420 0 0 {name=l125 lab=q}
C {lab_pin.sym} 130 450 0 0 {name=l126 lab=sb}
C {lab_pin.sym} 150 480 0 0 {name=l127 lab=m1}
C {lab_pin.sym} 170 450 0 0 {name=l128 lab=vss}
C {finfet/nfet.sym} 300 450 0 0 {name=ML4 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 300 420 0 0 {name=l129 lab=m1}
C {lab_pin.sym} 280 450 0 0 {name=l130 lab=q_b}
C {lab_pin.sym} 300 480 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 320 450 0 0 {name=l132 lab=vss}
C {finfet/pfet.sym} 450 450 0 0 {name=ML5 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 450 420 0 0 {name=l133 lab=q_b}
C {lab_pin.sym} 430 450 0 0 {name=l134 lab=rb}
C {lab_pin.sym} 450 480 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 470 450 0 0 {name=l136 lab=vdd}
C {finfet/pfet.sym} 600 450 0 0 {name=ML6 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 600 420 0 0 {name=l137 lab=q_b}
C {lab_pin.sym} 580 450 0 0 {name=l138 lab=q}
C {lab_pin.sym} 600 480 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 620 450 0 0 {name=l140 lab=vdd}
C {finfet/nfet.sym} 750 450 0 0 {name=ML7 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 750 420 0 0 {name=l141 lab=q_b}
C {lab_pin.sym} 730 450 0 0 {name=l142 lab=rb}
C {lab_pin.sym} 750 480 0 0 {name=l143 lab=m2}
C {lab_pin.sym} 770 450 0 0 {name=l144 lab=vss}
C {finfet/nfet.sym} 900 450 0 0 {name=ML8 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 900 420 0 0 {name=l145 lab=m2}
C {lab_pin.sym} 880 450 0 0 {name=l146 lab=q}
C {lab_pin.sym} 900 480 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 920 450 0 0 {name=l148 lab=vss}
C {finfet/nfet.sym} 1050 450 0 0 {name=MS0 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1050 420 0 0 {name=l149 lab=ta0}
C {lab_pin.sym} 1030 450 0 0 {name=l150 lab=trim0}
C {lab_pin.sym} 1050 480 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1070 450 0 0 {name=l152 lab=vss}
C {capa.sym} 1200 450 0 0 {name=CT0 value="\{1*0.04f*cscale\}" m=1}
C {lab_pin.sym} 1200 420 0 0 {name=l153 lab=x2}
C {lab_pin.sym} 1200 480 0 0 {name=l154 lab=ta0}
C {finfet/nfet.sym} 1350 450 0 0 {name=MS1 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1350 420 0 0 {name=l155 lab=ta1}
C {lab_pin.sym} 1330 450 0 0 {name=l156 lab=trim1}
C {lab_pin.sym} 1350 480 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 1370 450 0 0 {name=l158 lab=vss}
C {capa.sym} 0 600 0 0 {name=CT1 value="\{2*0.04f*cscale\}" m=1}
C {lab_pin.sym} 0 570 0 0 {name=l159 lab=x2}
C {lab_pin.sym} 0 630 0 0 {name=l160 lab=ta1}
C {finfet/nfet.sym} 150 600 0 0 {name=MS2 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 150 570 0 0 {name=l161 lab=ta2}
C {lab_pin.sym} 130 600 0 0 {name=l162 lab=trim2}
C {lab_pin.sym} 150 630 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 170 600 0 0 {name=l164 lab=vss}
C {capa.sym} 300 600 0 0 {name=CT2 value="\{4*0.04f*cscale\}" m=1}
C {lab_pin.sym} 300 570 0 0 {name=l165 lab=x2}
C {lab_pin.sym} 300 630 0 0 {name=l166 lab=ta2}
C {finfet/nfet.sym} 450 600 0 0 {name=MS3 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 450 570 0 0 {name=l167 lab=ta3}
C {lab_pin.sym} 430 600 0 0 {name=l168 lab=trim3}
C {lab_pin.sym} 450 630 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 470 600 0 0 {name=l170 lab=vss}
C {capa.sym} 600 600 0 0 {name=CT3 value="\{8*0.04f*cscale\}" m=1}
C {lab_pin.sym} 600 570 0 0 {name=l171 lab=x2}
C {lab_pin.sym} 600 630 0 0 {name=l172 lab=ta3}
C {finfet/nfet.sym} 750 600 0 0 {name=MD0 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 750 570 0 0 {name=l173 lab=td0}
C {lab_pin.sym} 730 600 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 750 630 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 770 600 0 0 {name=l176 lab=vss}
C {capa.sym} 900 600 0 0 {name=CD0 value="\{1*0.04f*cscale\}" m=1}
C {lab_pin.sym} 900 570 0 0 {name=l177 lab=x1}
C {lab_pin.sym} 900 630 0 0 {name=l178 lab=td0}
C {finfet/nfet.sym} 1050 600 0 0 {name=MD1 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1050 570 0 0 {name=l179 lab=td1}
C {lab_pin.sym} 1030 600 0 0 {name=l180 lab=vss}
C {lab_pin.sym} 1050 630 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 1070 600 0 0 {name=l182 lab=vss}
C {capa.sym} 1200 600 0 0 {name=CD1 value="\{2*0.04f*cscale\}" m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l183 lab=x1}
C {lab_pin.sym} 1200 630 0 0 {name=l184 lab=td1}
C {finfet/nfet.sym} 1350 600 0 0 {name=MD2 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1350 570 0 0 {name=l185 lab=td2}
C {lab_pin.sym} 1330 600 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 1350 630 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1370 600 0 0 {name=l188 lab=vss}
C {capa.sym} 0 750 0 0 {name=CD2 value="\{4*0.04f*cscale\}" m=1}
C {lab_pin.sym} 0 720 0 0 {name=l189 lab=x1}
C {lab_pin.sym} 0 780 0 0 {name=l190 lab=td2}
C {finfet/nfet.sym} 150 750 0 0 {name=MD3 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 150 720 0 0 {name=l191 lab=td3}
C {lab_pin.sym} 130 750 0 0 {name=l192 lab=vdd}
C {lab_pin.sym} 150 780 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 170 750 0 0 {name=l194 lab=vss}
C {capa.sym} 300 750 0 0 {name=CD3 value="\{8*0.04f*cscale\}" m=1}
C {lab_pin.sym} 300 720 0 0 {name=l195 lab=x1}
C {lab_pin.sym} 300 780 0 0 {name=l196 lab=td3}
C {capa.sym} 450 750 0 0 {name=CW1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 450 720 0 0 {name=l197 lab=tail}
C {lab_pin.sym} 450 780 0 0 {name=l198 lab=vss}
C {capa.sym} 600 750 0 0 {name=CW2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 600 720 0 0 {name=l199 lab=x1}
C {lab_pin.sym} 600 780 0 0 {name=l200 lab=vss}
C {capa.sym} 750 750 0 0 {name=CW3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 750 720 0 0 {name=l201 lab=x2}
C {lab_pin.sym} 750 780 0 0 {name=l202 lab=vss}
C {capa.sym} 900 750 0 0 {name=CW4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 900 720 0 0 {name=l203 lab=an}
C {lab_pin.sym} 900 780 0 0 {name=l204 lab=vss}
C {capa.sym} 1050 750 0 0 {name=CW5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1050 720 0 0 {name=l205 lab=ap}
C {lab_pin.sym} 1050 780 0 0 {name=l206 lab=vss}
C {capa.sym} 1200 750 0 0 {name=CW6 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1200 720 0 0 {name=l207 lab=sb}
C {lab_pin.sym} 1200 780 0 0 {name=l208 lab=vss}
C {capa.sym} 1350 750 0 0 {name=CW7 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1350 720 0 0 {name=l209 lab=rb}
C {lab_pin.sym} 1350 780 0 0 {name=l210 lab=vss}
C {capa.sym} 0 900 0 0 {name=CW8 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 870 0 0 {name=l211 lab=m1}
C {lab_pin.sym} 0 930 0 0 {name=l212 lab=vss}
C {capa.sym} 150 900 0 0 {name=CW9 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 150 870 0 0 {name=l213 lab=m2}
C {lab_pin.sym} 150 930 0 0 {name=l214 lab=vss}
C {capa.sym} 300 900 0 0 {name=CW10 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 300 870 0 0 {name=l215 lab=ta0}
C {lab_pin.sym} 300 930 0 0 {name=l216 lab=vss}
C {capa.sym} 450 900 0 0 {name=CW11 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 450 870 0 0 {name=l217 lab=td0}
C {lab_pin.sym} 450 930 0 0 {name=l218 lab=vss}
C {capa.sym} 600 900 0 0 {name=CW12 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 600 870 0 0 {name=l219 lab=ta1}
C {lab_pin.sym} 600 930 0 0 {name=l220 lab=vss}
C {capa.sym} 750 900 0 0 {name=CW13 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 750 870 0 0 {name=l221 lab=td1}
C {lab_pin.sym} 750 930 0 0 {name=l222 lab=vss}
C {capa.sym} 900 900 0 0 {name=CW14 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 900 870 0 0 {name=l223 lab=ta2}
C {lab_pin.sym} 900 930 0 0 {name=l224 lab=vss}
C {capa.sym} 1050 900 0 0 {name=CW15 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1050 870 0 0 {name=l225 lab=td2}
C {lab_pin.sym} 1050 930 0 0 {name=l226 lab=vss}
C {capa.sym} 1200 900 0 0 {name=CW16 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1200 870 0 0 {name=l227 lab=ta3}
C {lab_pin.sym} 1200 930 0 0 {name=l228 lab=vss}
C {capa.sym} 1350 900 0 0 {name=CW17 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1350 870 0 0 {name=l229 lab=td3}
C {lab_pin.sym} 1350 930 0 0 {name=l230 lab=vss}
