v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_ckbuf: the receive half's clock buffers.
Topology: from the strobe path's 8 GHz pair, the two slicer clocks (one inverter each), the
1:4s' shift clock and the odd slicers' retiming clock (three inverters each) and the clock of
the flip-flop that retimes the 2 GHz clock (one inverter); a two-inverter buffer for the
retimed 2 GHz clock. cke_b = not ck8 (the even slicers' ck_b: they evaluate at ck8's rising
edge); cko_b = not ck8_b (the odd slicers' ck_b: they evaluate at ck8's falling edge);
ckd = not ck8 through three inverters (rises after ck8's falling edge: the shift clock of the
four 1:4, which samples the even slicers half a cycle after they evaluate); ckr = not ck8_b
through three inverters (rises after ck8's rising edge: the retiming flip-flops after the odd
slicers, which it samples half a cycle after they evaluate); ckt = not ck8_b (rises at ck8's
rising edge: the flip-flop in dq_rx that retimes the strobe path's ck2); ck2i = the port ck2
(in dq_rx the retimed 2 GHz clock) through two inverters (the word clock of the four 1:4).
Separate inverters for the slicers and the flops keep the two slicer clocks equally loaded
(two slicers each), so the even and odd phases stay half a cycle apart.
The shift clock ckd goes through three inverters, not one: the 1:4s' shift registers then move
90 to 100 ps after ck8's rising edge at tt (benches/rx_pattern.py), and the even slicers get
about 80 ps from their evaluation to the shift clock (with a single inverter the registers moved about 90 ps after
ck8's rising edge and the word flip-flops failed their hold: docs/failures/rx-deser-hold.md).
ckr is the same chain on ck8_b, half a cycle away, so the odd slicers get the same time as the
even ones: with one inverter (rising at ck8's rising edge, 62 ps after they evaluate) the
retiming flip-flops had 10 to 15 ps of set-up at ss with 0.3 fF of wire, less than they need
when a slicer's output falls (its NAND latch takes two gate delays), and every falling odd
decision was lost (docs/failures/lane-ss-wire2-receiver.md). Its sizes are smaller than ckd's
(two flip-flops, not sixteen) and chosen so that ckr rises within 1 to 4 ps of ckd's phase half
a cycle later at tt, ss and ff (benches/rx_pattern.py prints the margins).
Sizes: slicer clock inverters 6+6 fins (about 2.5 fF of tails, resets and wire: edges near 10 ps);
shift clock 3+3, 6+6, then 12+12 fins (sixteen flops, about 8 fF, fan-out near 2 to 4 a stage);
retiming clock 2+2, 2+2, then 3+3 fins (two flops, about 1.2 fF with wire); ckt 2+2 fins (one
flop); ck2 buffer 2+2 then 10+10 fins (sixteen flops). ck8 sees 6+6 and 3+3 fins, ck8_b 6+6,
2+2 and 2+2 (about 1.2 fF each); the port ck2 sees 2+2 fins.
Devices: each inverter is MP<tag> and MN<tag> (lvt, l = 21 nm): e ck8 -> cke_b, o ck8_b -> cko_b,
d1 d2 d3 ck8 -> ckd1 -> ckd2 -> ckd, r1 r2 r3 ck8_b -> ckr1 -> ckr2 -> ckr, t ck8_b -> ckt,
w1 w2 ck2 -> ck2m -> ck2i.
Wire loads: CW1, CW2, ... put (cwire*cscale) to vss on each internal net (ck2m, ckd1, ckd2,
ckr1, ckr2); the ports are loaded where the cell is used.
Drawing: the devices stand on a grid with a net label on every pin; the ports are ipin, opin and
iopin.} 0 -900 0 0 0.3 0.3 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=ck8}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=ck8_b}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=ck2}
C {opin.sym} -300 20 0 0 {name=p4 lab=cke_b}
C {opin.sym} -300 60 0 0 {name=p5 lab=cko_b}
C {opin.sym} -300 100 0 0 {name=p6 lab=ckd}
C {opin.sym} -300 140 0 0 {name=p7 lab=ckr}
C {opin.sym} -300 180 0 0 {name=p11 lab=ckt}
C {opin.sym} -300 220 0 0 {name=p8 lab=ck2i}
C {iopin.sym} -300 260 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 300 0 0 {name=p10 lab=vss}
C {finfet/pfet.sym} 0 0 0 0 {name=MPe model=pmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=cke_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck8}
C {lab_pin.sym} 0 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {finfet/nfet.sym} 150 0 0 0 {name=MNe model=nmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 150 -30 0 0 {name=l5 lab=cke_b}
C {lab_pin.sym} 130 0 0 0 {name=l6 lab=ck8}
C {lab_pin.sym} 150 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 170 0 0 0 {name=l8 lab=vss}
C {finfet/pfet.sym} 300 0 0 0 {name=MPo model=pmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 300 -30 0 0 {name=l9 lab=cko_b}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=ck8_b}
C {lab_pin.sym} 300 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vdd}
C {finfet/nfet.sym} 450 0 0 0 {name=MNo model=nmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 450 -30 0 0 {name=l13 lab=cko_b}
C {lab_pin.sym} 430 0 0 0 {name=l14 lab=ck8_b}
C {lab_pin.sym} 450 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 470 0 0 0 {name=l16 lab=vss}
C {finfet/pfet.sym} 600 0 0 0 {name=MPd1 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 600 -30 0 0 {name=l17 lab=ckd1}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=ck8}
C {lab_pin.sym} 600 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=vdd}
C {finfet/nfet.sym} 750 0 0 0 {name=MNd1 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 750 -30 0 0 {name=l21 lab=ckd1}
C {lab_pin.sym} 730 0 0 0 {name=l22 lab=ck8}
C {lab_pin.sym} 750 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 770 0 0 0 {name=l24 lab=vss}
C {finfet/pfet.sym} 900 0 0 0 {name=MPd2 model=pmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 900 -30 0 0 {name=l25 lab=ckd2}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=ckd1}
C {lab_pin.sym} 900 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l28 lab=vdd}
C {finfet/nfet.sym} 1050 0 0 0 {name=MNd2 model=nmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 1050 -30 0 0 {name=l29 lab=ckd2}
C {lab_pin.sym} 1030 0 0 0 {name=l30 lab=ckd1}
C {lab_pin.sym} 1050 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1070 0 0 0 {name=l32 lab=vss}
C {finfet/pfet.sym} 0 150 0 0 {name=MPd3 model=pmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 0 120 0 0 {name=l33 lab=ckd}
C {lab_pin.sym} -20 150 0 0 {name=l34 lab=ckd2}
C {lab_pin.sym} 0 180 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 150 0 0 {name=l36 lab=vdd}
C {finfet/nfet.sym} 150 150 0 0 {name=MNd3 model=nmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 150 120 0 0 {name=l37 lab=ckd}
C {lab_pin.sym} 130 150 0 0 {name=l38 lab=ckd2}
C {lab_pin.sym} 150 180 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 170 150 0 0 {name=l40 lab=vss}
C {finfet/pfet.sym} 300 150 0 0 {name=MPr1 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 300 120 0 0 {name=l41 lab=ckr1}
C {lab_pin.sym} 280 150 0 0 {name=l42 lab=ck8_b}
C {lab_pin.sym} 300 180 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 320 150 0 0 {name=l44 lab=vdd}
C {finfet/nfet.sym} 450 150 0 0 {name=MNr1 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 450 120 0 0 {name=l45 lab=ckr1}
C {lab_pin.sym} 430 150 0 0 {name=l46 lab=ck8_b}
C {lab_pin.sym} 450 180 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 470 150 0 0 {name=l48 lab=vss}
C {finfet/pfet.sym} 600 150 0 0 {name=MPw1 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 600 120 0 0 {name=l49 lab=ck2m}
C {lab_pin.sym} 580 150 0 0 {name=l50 lab=ck2}
C {lab_pin.sym} 600 180 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 620 150 0 0 {name=l52 lab=vdd}
C {finfet/nfet.sym} 750 150 0 0 {name=MNw1 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 750 120 0 0 {name=l53 lab=ck2m}
C {lab_pin.sym} 730 150 0 0 {name=l54 lab=ck2}
C {lab_pin.sym} 750 180 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 770 150 0 0 {name=l56 lab=vss}
C {finfet/pfet.sym} 900 150 0 0 {name=MPw2 model=pmos_lvt nfin=10 l=21n}
C {lab_pin.sym} 900 120 0 0 {name=l57 lab=ck2i}
C {lab_pin.sym} 880 150 0 0 {name=l58 lab=ck2m}
C {lab_pin.sym} 900 180 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 920 150 0 0 {name=l60 lab=vdd}
C {finfet/nfet.sym} 1050 150 0 0 {name=MNw2 model=nmos_lvt nfin=10 l=21n}
C {lab_pin.sym} 1050 120 0 0 {name=l61 lab=ck2i}
C {lab_pin.sym} 1030 150 0 0 {name=l62 lab=ck2m}
C {lab_pin.sym} 1050 180 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1070 150 0 0 {name=l64 lab=vss}
C {capa.sym} 0 300 0 0 {name=CW1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 270 0 0 {name=l65 lab=ck2m}
C {lab_pin.sym} 0 330 0 0 {name=l66 lab=vss}
C {capa.sym} 150 300 0 0 {name=CW2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 150 270 0 0 {name=l67 lab=ckd1}
C {lab_pin.sym} 150 330 0 0 {name=l68 lab=vss}
C {capa.sym} 300 300 0 0 {name=CW3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 300 270 0 0 {name=l69 lab=ckd2}
C {lab_pin.sym} 300 330 0 0 {name=l70 lab=vss}
C {finfet/pfet.sym} 450 300 0 0 {name=MPr2 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 450 270 0 0 {name=l71 lab=ckr2}
C {lab_pin.sym} 430 300 0 0 {name=l72 lab=ckr1}
C {lab_pin.sym} 450 330 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 470 300 0 0 {name=l74 lab=vdd}
C {finfet/nfet.sym} 600 300 0 0 {name=MNr2 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 600 270 0 0 {name=l75 lab=ckr2}
C {lab_pin.sym} 580 300 0 0 {name=l76 lab=ckr1}
C {lab_pin.sym} 600 330 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l78 lab=vss}
C {finfet/pfet.sym} 750 300 0 0 {name=MPr3 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 750 270 0 0 {name=l79 lab=ckr}
C {lab_pin.sym} 730 300 0 0 {name=l80 lab=ckr2}
C {lab_pin.sym} 750 330 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 770 300 0 0 {name=l82 lab=vdd}
C {finfet/nfet.sym} 900 300 0 0 {name=MNr3 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 900 270 0 0 {name=l83 lab=ckr}
C {lab_pin.sym} 880 300 0 0 {name=l84 lab=ckr2}
C {lab_pin.sym} 900 330 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l86 lab=vss}
C {finfet/pfet.sym} 1050 300 0 0 {name=MPt model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1050 270 0 0 {name=l87 lab=ckt}
C {lab_pin.sym} 1030 300 0 0 {name=l88 lab=ck8_b}
C {lab_pin.sym} 1050 330 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1070 300 0 0 {name=l90 lab=vdd}
C {finfet/nfet.sym} 0 450 0 0 {name=MNt model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 0 420 0 0 {name=l91 lab=ckt}
C {lab_pin.sym} -20 450 0 0 {name=l92 lab=ck8_b}
C {lab_pin.sym} 0 480 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 20 450 0 0 {name=l94 lab=vss}
C {capa.sym} 150 450 0 0 {name=CW4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 150 420 0 0 {name=l95 lab=ckr1}
C {lab_pin.sym} 150 480 0 0 {name=l96 lab=vss}
C {capa.sym} 300 450 0 0 {name=CW5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 300 420 0 0 {name=l97 lab=ckr2}
C {lab_pin.sym} 300 480 0 0 {name=l98 lab=vss}
