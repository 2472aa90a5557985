v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strobe_rx: the strobe's receiver, from the terminated pad pair to a CMOS clock.
Topology: each pad is terminated by 50 ohm to vss (R1, R2), as the strobe lines are 50 ohm
each and the transmitter swings them above ground. Each pad is AC-coupled (C1, C2, 30 fF) into
an inverter held at its own switching threshold by a 10 kohm feedback resistor (M1, M2, R3;
M3, M4, R4): the pads' common mode near 40 to 80 mV is far below what a CMOS gate or a CML
latch (about 0.3 V of swing on ASAP7) could take, and coupling removes it and any offset, so
each half switches at the middle of its own swing and the duty cycle is kept. A second pair
of inverters (M5 to M8) makes the swing rail to rail; weak cross-coupled inverters (M9 to M12)
on their outputs cp, cn hold the two halves complementary and reject what is common to both
pads. Output inverters (M13 to M16) give out (in phase with in_p) and out_b.
Sizes: 30 fF against about 1 fF of gate is a loss of 3 %, and 10 kohm x 30 fF = 0.3 ns puts
the high-pass corner near 0.5 GHz, far below 8 GHz, while settling from power-up in 1.5 ns.
Stage 1 of 4 fins (lvt) has a small-signal gain of about 4 at 8 GHz on its 1 fF load; the
pads' 40 mV of swing each becomes a few hundred mV and stage 2 completes it. Keepers of 1 fin
are a quarter of stage 2. Output inverters of 4 fins drive the delay line's first stage.
Start: at power-up cp and cn sit at their common threshold; a bench starts them apart (.ic)
and the incoming strobe sets them within a period.} -200 -560 0 0 0.25 0.25 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=in_p}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=in_n}
C {opin.sym} 1900 -100 0 0 {name=p3 lab=out}
C {opin.sym} 1900 -60 0 0 {name=p4 lab=out_b}
C {iopin.sym} 1900 -20 0 0 {name=p5 lab=vdd}
C {iopin.sym} 1900 20 0 0 {name=p6 lab=vss}
C {res.sym} 0 200 0 0 {name=R1 value="\{50*rscale\}"}
C {lab_pin.sym} 0 170 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} 0 230 0 0 {name=l2 lab=vss}
C {res.sym} 100 200 0 0 {name=R2 value="\{50*rscale\}"}
C {lab_pin.sym} 100 170 0 0 {name=l3 lab=in_n}
C {lab_pin.sym} 100 230 0 0 {name=l4 lab=vss}
C {capa.sym} 200 200 0 0 {name=C1 value="\{30f*cscale\}"}
C {lab_pin.sym} 200 170 0 0 {name=l5 lab=in_p}
C {lab_pin.sym} 200 230 0 0 {name=l6 lab=ap}
C {capa.sym} 300 200 0 0 {name=C2 value="\{30f*cscale\}"}
C {lab_pin.sym} 300 170 0 0 {name=l7 lab=in_n}
C {lab_pin.sym} 300 230 0 0 {name=l8 lab=an}
C {res.sym} 400 200 0 0 {name=R3 value="\{10k*rscale\}"}
C {lab_pin.sym} 400 170 0 0 {name=l9 lab=ap}
C {lab_pin.sym} 400 230 0 0 {name=l10 lab=bn}
C {res.sym} 500 200 0 0 {name=R4 value="\{10k*rscale\}"}
C {lab_pin.sym} 500 170 0 0 {name=l11 lab=an}
C {lab_pin.sym} 500 230 0 0 {name=l12 lab=bp}
C {finfet/pfet.sym} 0 0 0 0 {name=M1 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 0 -30 0 0 {name=l13 lab=bn}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=ap}
C {lab_pin.sym} 0 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=vdd}
C {finfet/nfet.sym} 100 0 0 0 {name=M2 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 100 -30 0 0 {name=l17 lab=bn}
C {lab_pin.sym} 80 0 0 0 {name=l18 lab=ap}
C {lab_pin.sym} 100 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l20 lab=vss}
C {finfet/pfet.sym} 200 0 0 0 {name=M3 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 200 -30 0 0 {name=l21 lab=bp}
C {lab_pin.sym} 180 0 0 0 {name=l22 lab=an}
C {lab_pin.sym} 200 30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l24 lab=vdd}
C {finfet/nfet.sym} 300 0 0 0 {name=M4 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 300 -30 0 0 {name=l25 lab=bp}
C {lab_pin.sym} 280 0 0 0 {name=l26 lab=an}
C {lab_pin.sym} 300 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l28 lab=vss}
C {finfet/pfet.sym} 400 0 0 0 {name=M5 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 400 -30 0 0 {name=l29 lab=cp}
C {lab_pin.sym} 380 0 0 0 {name=l30 lab=bn}
C {lab_pin.sym} 400 30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l32 lab=vdd}
C {finfet/nfet.sym} 500 0 0 0 {name=M6 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 500 -30 0 0 {name=l33 lab=cp}
C {lab_pin.sym} 480 0 0 0 {name=l34 lab=bn}
C {lab_pin.sym} 500 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l36 lab=vss}
C {finfet/pfet.sym} 600 0 0 0 {name=M7 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 600 -30 0 0 {name=l37 lab=cn}
C {lab_pin.sym} 580 0 0 0 {name=l38 lab=bp}
C {lab_pin.sym} 600 30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l40 lab=vdd}
C {finfet/nfet.sym} 700 0 0 0 {name=M8 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 700 -30 0 0 {name=l41 lab=cn}
C {lab_pin.sym} 680 0 0 0 {name=l42 lab=bp}
C {lab_pin.sym} 700 30 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=l44 lab=vss}
C {finfet/pfet.sym} 800 0 0 0 {name=M9 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 800 -30 0 0 {name=l45 lab=cp}
C {lab_pin.sym} 780 0 0 0 {name=l46 lab=cn}
C {lab_pin.sym} 800 30 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l48 lab=vdd}
C {finfet/nfet.sym} 900 0 0 0 {name=M10 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 900 -30 0 0 {name=l49 lab=cp}
C {lab_pin.sym} 880 0 0 0 {name=l50 lab=cn}
C {lab_pin.sym} 900 30 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l52 lab=vss}
C {finfet/pfet.sym} 1000 0 0 0 {name=M11 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1000 -30 0 0 {name=l53 lab=cn}
C {lab_pin.sym} 980 0 0 0 {name=l54 lab=cp}
C {lab_pin.sym} 1000 30 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l56 lab=vdd}
C {finfet/nfet.sym} 1100 0 0 0 {name=M12 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1100 -30 0 0 {name=l57 lab=cn}
C {lab_pin.sym} 1080 0 0 0 {name=l58 lab=cp}
C {lab_pin.sym} 1100 30 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1120 0 0 0 {name=l60 lab=vss}
C {finfet/pfet.sym} 1200 0 0 0 {name=M13 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1200 -30 0 0 {name=l61 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l62 lab=cn}
C {lab_pin.sym} 1200 30 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l64 lab=vdd}
C {finfet/nfet.sym} 1300 0 0 0 {name=M14 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1300 -30 0 0 {name=l65 lab=out}
C {lab_pin.sym} 1280 0 0 0 {name=l66 lab=cn}
C {lab_pin.sym} 1300 30 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l68 lab=vss}
C {finfet/pfet.sym} 1400 0 0 0 {name=M15 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1400 -30 0 0 {name=l69 lab=out_b}
C {lab_pin.sym} 1380 0 0 0 {name=l70 lab=cp}
C {lab_pin.sym} 1400 30 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l72 lab=vdd}
C {finfet/nfet.sym} 1500 0 0 0 {name=M16 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1500 -30 0 0 {name=l73 lab=out_b}
C {lab_pin.sym} 1480 0 0 0 {name=l74 lab=cp}
C {lab_pin.sym} 1500 30 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l76 lab=vss}
C {capa.sym} 600 200 0 0 {name=C3 value="\{cwire*cscale\}"}
C {lab_pin.sym} 600 170 0 0 {name=l77 lab=ap}
C {lab_pin.sym} 600 230 0 0 {name=l78 lab=vss}
C {capa.sym} 700 200 0 0 {name=C4 value="\{cwire*cscale\}"}
C {lab_pin.sym} 700 170 0 0 {name=l79 lab=an}
C {lab_pin.sym} 700 230 0 0 {name=l80 lab=vss}
C {capa.sym} 800 200 0 0 {name=C5 value="\{cwire*cscale\}"}
C {lab_pin.sym} 800 170 0 0 {name=l81 lab=bp}
C {lab_pin.sym} 800 230 0 0 {name=l82 lab=vss}
C {capa.sym} 900 200 0 0 {name=C6 value="\{cwire*cscale\}"}
C {lab_pin.sym} 900 170 0 0 {name=l83 lab=bn}
C {lab_pin.sym} 900 230 0 0 {name=l84 lab=vss}
C {capa.sym} 1000 200 0 0 {name=C7 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1000 170 0 0 {name=l85 lab=cp}
C {lab_pin.sym} 1000 230 0 0 {name=l86 lab=vss}
C {capa.sym} 1100 200 0 0 {name=C8 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1100 170 0 0 {name=l87 lab=cn}
C {lab_pin.sym} 1100 230 0 0 {name=l88 lab=vss}
