v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {termination: segmented 50 ohm termination of the DQ pad to vss.
Topology: six equal segments, each a resistor R from the pad to a node t_k and an NMOS switch from
t_k to vss whose gate is en_k (static, at vdd when on). The switch sits on the vss side so that,
off, the pad sees only the resistor in series with the switch's small drain capacitance.
Sizes: a segment is 300 ohm when on (six in parallel make 50 ohm). nmos_lvt conducts about 9 uA a
fin at 50 mV with vgs = 0.7 V (5.5 kohm a fin), so 110 fins give about 50 ohm, and R = 250 ohm makes
up the rest (all six on: 49.8 ohm at a 125 mV pad, tt); the switch carries at most 40 mV at a 250 mV pad, so the segment stays linear. The
resistor sets 5/6 of each segment, so the segments follow rscale; trim is by segment count
(all six 50 ohm, five 60 ohm, four 75 ohm): equal weights, coarse steps, meant for corner trim.
Devices: R5..R0 the segments' resistors (250 ohm, written (R*rscale)), M5..M0 their switches
(nmos_lvt 110 fins, l = 21 nm), segment k on en_k.
Wire loads: CW1, CW2, ... put (cwire*cscale) to vss on each internal net (t5..t0); the ports are
loaded where the cell is used.
Drawing: the devices stand on a grid with a net label on every pin; the ports are ipin, opin and
iopin.} 0 -700 0 0 0.3 0.3 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=pad}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=en5}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=en4}
C {ipin.sym} -300 20 0 0 {name=p4 lab=en3}
C {ipin.sym} -300 60 0 0 {name=p5 lab=en2}
C {ipin.sym} -300 100 0 0 {name=p6 lab=en1}
C {ipin.sym} -300 140 0 0 {name=p7 lab=en0}
C {iopin.sym} -300 180 0 0 {name=p8 lab=vss}
C {res.sym} 0 0 0 0 {name=R5 value="\{250*rscale\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=pad}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=t5}
C {finfet/nfet.sym} 150 0 0 0 {name=M5 model=nmos_lvt nfin=110 l=21n}
C {lab_pin.sym} 150 -30 0 0 {name=l3 lab=t5}
C {lab_pin.sym} 130 0 0 0 {name=l4 lab=en5}
C {lab_pin.sym} 150 30 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 170 0 0 0 {name=l6 lab=vss}
C {res.sym} 300 0 0 0 {name=R4 value="\{250*rscale\}" m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=pad}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=t4}
C {finfet/nfet.sym} 450 0 0 0 {name=M4 model=nmos_lvt nfin=110 l=21n}
C {lab_pin.sym} 450 -30 0 0 {name=l9 lab=t4}
C {lab_pin.sym} 430 0 0 0 {name=l10 lab=en4}
C {lab_pin.sym} 450 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 470 0 0 0 {name=l12 lab=vss}
C {res.sym} 600 0 0 0 {name=R3 value="\{250*rscale\}" m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=pad}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=t3}
C {finfet/nfet.sym} 750 0 0 0 {name=M3 model=nmos_lvt nfin=110 l=21n}
C {lab_pin.sym} 750 -30 0 0 {name=l15 lab=t3}
C {lab_pin.sym} 730 0 0 0 {name=l16 lab=en3}
C {lab_pin.sym} 750 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 770 0 0 0 {name=l18 lab=vss}
C {res.sym} 900 0 0 0 {name=R2 value="\{250*rscale\}" m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l19 lab=pad}
C {lab_pin.sym} 900 30 0 0 {name=l20 lab=t2}
C {finfet/nfet.sym} 1050 0 0 0 {name=M2 model=nmos_lvt nfin=110 l=21n}
C {lab_pin.sym} 1050 -30 0 0 {name=l21 lab=t2}
C {lab_pin.sym} 1030 0 0 0 {name=l22 lab=en2}
C {lab_pin.sym} 1050 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1070 0 0 0 {name=l24 lab=vss}
C {res.sym} 0 150 0 0 {name=R1 value="\{250*rscale\}" m=1}
C {lab_pin.sym} 0 120 0 0 {name=l25 lab=pad}
C {lab_pin.sym} 0 180 0 0 {name=l26 lab=t1}
C {finfet/nfet.sym} 150 150 0 0 {name=M1 model=nmos_lvt nfin=110 l=21n}
C {lab_pin.sym} 150 120 0 0 {name=l27 lab=t1}
C {lab_pin.sym} 130 150 0 0 {name=l28 lab=en1}
C {lab_pin.sym} 150 180 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 170 150 0 0 {name=l30 lab=vss}
C {res.sym} 300 150 0 0 {name=R0 value="\{250*rscale\}" m=1}
C {lab_pin.sym} 300 120 0 0 {name=l31 lab=pad}
C {lab_pin.sym} 300 180 0 0 {name=l32 lab=t0}
C {finfet/nfet.sym} 450 150 0 0 {name=M0 model=nmos_lvt nfin=110 l=21n}
C {lab_pin.sym} 450 120 0 0 {name=l33 lab=t0}
C {lab_pin.sym} 430 150 0 0 {name=l34 lab=en0}
C {lab_pin.sym} 450 180 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 470 150 0 0 {name=l36 lab=vss}
C {capa.sym} 600 150 0 0 {name=CW1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 600 120 0 0 {name=l37 lab=t5}
C {lab_pin.sym} 600 180 0 0 {name=l38 lab=vss}
C {capa.sym} 750 150 0 0 {name=CW2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 750 120 0 0 {name=l39 lab=t4}
C {lab_pin.sym} 750 180 0 0 {name=l40 lab=vss}
C {capa.sym} 900 150 0 0 {name=CW3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 900 120 0 0 {name=l41 lab=t3}
C {lab_pin.sym} 900 180 0 0 {name=l42 lab=vss}
C {capa.sym} 1050 150 0 0 {name=CW4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1050 120 0 0 {name=l43 lab=t2}
C {lab_pin.sym} 1050 180 0 0 {name=l44 lab=vss}
C {capa.sym} 0 300 0 0 {name=CW5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 270 0 0 {name=l45 lab=t1}
C {lab_pin.sym} 0 330 0 0 {name=l46 lab=vss}
C {capa.sym} 150 300 0 0 {name=CW6 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 150 270 0 0 {name=l47 lab=t0}
C {lab_pin.sym} 150 330 0 0 {name=l48 lab=vss}
