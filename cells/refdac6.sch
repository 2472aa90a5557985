v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {refdac6: 6-bit R-2R reference, 0 to VDDQ/2 in 64 steps of VDDQ/128 (3.9 mV).
Topology: each code bit k drives a vdd inverter (cb_k = not code_k) and then a vddq inverter
(s_k = vddq when code_k = 1, vss when 0) into the 2R leg of an R-2R ladder; ladder nodes n0 (LSB,
terminated by 2R to vss) to n5 (MSB). Unloaded, n5 = vddq*code/64 behind R; a shunt R from n5 to
vss halves it to vddq*code/128 (code 63: 98.4% of VDDQ/2, code 0: 0 V) behind R/2.
A decoupling capacitor holds out against the slicer's kickback.
Sizes: R = 40 kohm keeps the static current from vddq near 10 uA. The vddq switches have equal
pull-up and pull-down resistance (pmos_lvt 8 fins at vgs = -0.5 V, nmos_lvt 4 fins at 0.7 V, each
near 1.4 kohm, 1.8% of 2R) so that every leg is the same 2R + 1.4 kohm in either state and the
binary weights hold: the leg resistors are 78.6 kohm, so that resistor and switch make 2R = 80 kohm
(uncompensated, the MSB step fell to 2.7 mV: see docs/failures/rx-dac-switch-resistance.md). The output resistance is 20 kohm; with 50 fF the time
constant is 1 ns, so a code change settles to 1/10 LSB within about 5 ns, and a 0.1 fC kickback
moves out by about 2 mV for a moment. The vdd inverters are 2 fins each: they only drive the
switches' gates.
Devices: for bit k, MPka/MNka the vdd inverter (2 fins each), MPkb/MNkb the vddq inverter (pmos 8,
nmos 4 fins), RLk its 2R leg (78.6 kohm); RS0..RS4 the ladder's series R (40 kohm) from n0 to
out, RT the 2R terminator at n0, RSH the shunt R at out, CD the 50 fF decoupling capacitor. Every
resistor is written (R*rscale) and the capacitor (C*cscale); all devices lvt, l = 21 nm.
Wire loads: CW1, CW2, ... put (cwire*cscale) to vss on each internal net (cb0..cb5, s0..s5, n0..n4); the ports are
loaded where the cell is used.
Drawing: the devices stand on a grid with a net label on every pin; the ports are ipin, opin and
iopin.} 0 -840 0 0 0.3 0.3 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=code5}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=code4}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=code3}
C {ipin.sym} -300 20 0 0 {name=p4 lab=code2}
C {ipin.sym} -300 60 0 0 {name=p5 lab=code1}
C {ipin.sym} -300 100 0 0 {name=p6 lab=code0}
C {opin.sym} -300 140 0 0 {name=p7 lab=out}
C {iopin.sym} -300 180 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 220 0 0 {name=p9 lab=vddq}
C {iopin.sym} -300 260 0 0 {name=p10 lab=vss}
C {finfet/pfet.sym} 0 0 0 0 {name=MP0a model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=cb0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=code0}
C {lab_pin.sym} 0 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {finfet/nfet.sym} 150 0 0 0 {name=MN0a model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 150 -30 0 0 {name=l5 lab=cb0}
C {lab_pin.sym} 130 0 0 0 {name=l6 lab=code0}
C {lab_pin.sym} 150 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 170 0 0 0 {name=l8 lab=vss}
C {finfet/pfet.sym} 300 0 0 0 {name=MP0b model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 300 -30 0 0 {name=l9 lab=s0}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=cb0}
C {lab_pin.sym} 300 30 0 0 {name=l11 lab=vddq}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vddq}
C {finfet/nfet.sym} 450 0 0 0 {name=MN0b model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 450 -30 0 0 {name=l13 lab=s0}
C {lab_pin.sym} 430 0 0 0 {name=l14 lab=cb0}
C {lab_pin.sym} 450 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 470 0 0 0 {name=l16 lab=vss}
C {res.sym} 600 0 0 0 {name=RL0 value="\{78.6k*rscale\}" m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l17 lab=s0}
C {lab_pin.sym} 600 30 0 0 {name=l18 lab=n0}
C {finfet/pfet.sym} 750 0 0 0 {name=MP1a model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 750 -30 0 0 {name=l19 lab=cb1}
C {lab_pin.sym} 730 0 0 0 {name=l20 lab=code1}
C {lab_pin.sym} 750 30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 770 0 0 0 {name=l22 lab=vdd}
C {finfet/nfet.sym} 900 0 0 0 {name=MN1a model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 900 -30 0 0 {name=l23 lab=cb1}
C {lab_pin.sym} 880 0 0 0 {name=l24 lab=code1}
C {lab_pin.sym} 900 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l26 lab=vss}
C {finfet/pfet.sym} 1050 0 0 0 {name=MP1b model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1050 -30 0 0 {name=l27 lab=s1}
C {lab_pin.sym} 1030 0 0 0 {name=l28 lab=cb1}
C {lab_pin.sym} 1050 30 0 0 {name=l29 lab=vddq}
C {lab_pin.sym} 1070 0 0 0 {name=l30 lab=vddq}
C {finfet/nfet.sym} 0 150 0 0 {name=MN1b model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 0 120 0 0 {name=l31 lab=s1}
C {lab_pin.sym} -20 150 0 0 {name=l32 lab=cb1}
C {lab_pin.sym} 0 180 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l34 lab=vss}
C {res.sym} 150 150 0 0 {name=RL1 value="\{78.6k*rscale\}" m=1}
C {lab_pin.sym} 150 120 0 0 {name=l35 lab=s1}
C {lab_pin.sym} 150 180 0 0 {name=l36 lab=n1}
C {finfet/pfet.sym} 300 150 0 0 {name=MP2a model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 300 120 0 0 {name=l37 lab=cb2}
C {lab_pin.sym} 280 150 0 0 {name=l38 lab=code2}
C {lab_pin.sym} 300 180 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 320 150 0 0 {name=l40 lab=vdd}
C {finfet/nfet.sym} 450 150 0 0 {name=MN2a model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 450 120 0 0 {name=l41 lab=cb2}
C {lab_pin.sym} 430 150 0 0 {name=l42 lab=code2}
C {lab_pin.sym} 450 180 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 470 150 0 0 {name=l44 lab=vss}
C {finfet/pfet.sym} 600 150 0 0 {name=MP2b model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 600 120 0 0 {name=l45 lab=s2}
C {lab_pin.sym} 580 150 0 0 {name=l46 lab=cb2}
C {lab_pin.sym} 600 180 0 0 {name=l47 lab=vddq}
C {lab_pin.sym} 620 150 0 0 {name=l48 lab=vddq}
C {finfet/nfet.sym} 750 150 0 0 {name=MN2b model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 750 120 0 0 {name=l49 lab=s2}
C {lab_pin.sym} 730 150 0 0 {name=l50 lab=cb2}
C {lab_pin.sym} 750 180 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 770 150 0 0 {name=l52 lab=vss}
C {res.sym} 900 150 0 0 {name=RL2 value="\{78.6k*rscale\}" m=1}
C {lab_pin.sym} 900 120 0 0 {name=l53 lab=s2}
C {lab_pin.sym} 900 180 0 0 {name=l54 lab=n2}
C {finfet/pfet.sym} 1050 150 0 0 {name=MP3a model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1050 120 0 0 {name=l55 lab=cb3}
C {lab_pin.sym} 1030 150 0 0 {name=l56 lab=code3}
C {lab_pin.sym} 1050 180 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1070 150 0 0 {name=l58 lab=vdd}
C {finfet/nfet.sym} 0 300 0 0 {name=MN3a model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 0 270 0 0 {name=l59 lab=cb3}
C {lab_pin.sym} -20 300 0 0 {name=l60 lab=code3}
C {lab_pin.sym} 0 330 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l62 lab=vss}
C {finfet/pfet.sym} 150 300 0 0 {name=MP3b model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 150 270 0 0 {name=l63 lab=s3}
C {lab_pin.sym} 130 300 0 0 {name=l64 lab=cb3}
C {lab_pin.sym} 150 330 0 0 {name=l65 lab=vddq}
C {lab_pin.sym} 170 300 0 0 {name=l66 lab=vddq}
C {finfet/nfet.sym} 300 300 0 0 {name=MN3b model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 300 270 0 0 {name=l67 lab=s3}
C {lab_pin.sym} 280 300 0 0 {name=l68 lab=cb3}
C {lab_pin.sym} 300 330 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l70 lab=vss}
C {res.sym} 450 300 0 0 {name=RL3 value="\{78.6k*rscale\}" m=1}
C {lab_pin.sym} 450 270 0 0 {name=l71 lab=s3}
C {lab_pin.sym} 450 330 0 0 {name=l72 lab=n3}
C {finfet/pfet.sym} 600 300 0 0 {name=MP4a model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 600 270 0 0 {name=l73 lab=cb4}
C {lab_pin.sym} 580 300 0 0 {name=l74 lab=code4}
C {lab_pin.sym} 600 330 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l76 lab=vdd}
C {finfet/nfet.sym} 750 300 0 0 {name=MN4a model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 750 270 0 0 {name=l77 lab=cb4}
C {lab_pin.sym} 730 300 0 0 {name=l78 lab=code4}
C {lab_pin.sym} 750 330 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 770 300 0 0 {name=l80 lab=vss}
C {finfet/pfet.sym} 900 300 0 0 {name=MP4b model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 900 270 0 0 {name=l81 lab=s4}
C {lab_pin.sym} 880 300 0 0 {name=l82 lab=cb4}
C {lab_pin.sym} 900 330 0 0 {name=l83 lab=vddq}
C {lab_pin.sym} 920 300 0 0 {name=l84 lab=vddq}
C {finfet/nfet.sym} 1050 300 0 0 {name=MN4b model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1050 270 0 0 {name=l85 lab=s4}
C {lab_pin.sym} 1030 300 0 0 {name=l86 lab=cb4}
C {lab_pin.sym} 1050 330 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1070 300 0 0 {name=l88 lab=vss}
C {res.sym} 0 450 0 0 {name=RL4 value="\{78.6k*rscale\}" m=1}
C {lab_pin.sym} 0 420 0 0 {name=l89 lab=s4}
C {lab_pin.sym} 0 480 0 0 {name=l90 lab=n4}
C {finfet/pfet.sym} 150 450 0 0 {name=MP5a model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 150 420 0 0 {name=l91 lab=cb5}
C {lab_pin.sym} 130 450 0 0 {name=l92 lab=code5}
C {lab_pin.sym} 150 480 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 170 450 0 0 {name=l94 lab=vdd}
C {finfet/nfet.sym} 300 450 0 0 {name=MN5a model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 300 420 0 0 {name=l95 lab=cb5}
C {lab_pin.sym} 280 450 0 0 {name=l96 lab=code5}
C {lab_pin.sym} 300 480 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 320 450 0 0 {name=l98 lab=vss}
C {finfet/pfet.sym} 450 450 0 0 {name=MP5b model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 450 420 0 0 {name=l99 lab=s5}
C {lab_pin.sym} 430 450 0 0 {name=l100 lab=cb5}
C {lab_pin.sym} 450 480 0 0 {name=l101 lab=vddq}
C {lab_pin.sym} 470 450 0 0 {name=l102 lab=vddq}
C {finfet/nfet.sym} 600 450 0 0 {name=MN5b model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 600 420 0 0 {name=l103 lab=s5}
C {lab_pin.sym} 580 450 0 0 {name=l104 lab=cb5}
C {lab_pin.sym} 600 480 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 620 450 0 0 {name=l106 lab=vss}
C {res.sym} 750 450 0 0 {name=RL5 value="\{78.6k*rscale\}" m=1}
C {lab_pin.sym} 750 420 0 0 {name=l107 lab=s5}
C {lab_pin.sym} 750 480 0 0 {name=l108 lab=out}
C {res.sym} 900 450 0 0 {name=RT value="\{80k*rscale\}" m=1}
C {lab_pin.sym} 900 420 0 0 {name=l109 lab=n0}
C {lab_pin.sym} 900 480 0 0 {name=l110 lab=vss}
C {res.sym} 1050 450 0 0 {name=RS0 value="\{40k*rscale\}" m=1}
C {lab_pin.sym} 1050 420 0 0 {name=l111 lab=n0}
C {lab_pin.sym} 1050 480 0 0 {name=l112 lab=n1}
C {res.sym} 0 600 0 0 {name=RS1 value="\{40k*rscale\}" m=1}
C {lab_pin.sym} 0 570 0 0 {name=l113 lab=n1}
C {lab_pin.sym} 0 630 0 0 {name=l114 lab=n2}
C {res.sym} 150 600 0 0 {name=RS2 value="\{40k*rscale\}" m=1}
C {lab_pin.sym} 150 570 0 0 {name=l115 lab=n2}
C {lab_pin.sym} 150 630 0 0 {name=l116 lab=n3}
C {res.sym} 300 600 0 0 {name=RS3 value="\{40k*rscale\}" m=1}
C {lab_pin.sym} 300 570 0 0 {name=l117 lab=n3}
C {lab_pin.sym} 300 630 0 0 {name=l118 lab=n4}
C {res.sym} 450 600 0 0 {name=RS4 value="\{40k*rscale\}" m=1}
C {lab_pin.sym} 450 570 0 0 {name=l119 lab=n4}
C {lab_pin.sym} 450 630 0 0 {name=l120 lab=out}
C {res.sym} 600 600 0 0 {name=RSH value="\{40k*rscale\}" m=1}
C {lab_pin.sym} 600 570 0 0 {name=l121 lab=out}
C {lab_pin.sym} 600 630 0 0 {name=l122 lab=vss}
C {capa.sym} 750 600 0 0 {name=CD value="\{50f*cscale\}" m=1}
C {lab_pin.sym} 750 570 0 0 {name=l123 lab=out}
C {lab_pin.sym} 750 630 0 0 {name=l124 lab=vss}
C {capa.sym} 900 600 0 0 {name=CW1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 900 570 0 0 {name=l125 lab=cb0}
C {lab_pin.sym} 900 630 0 0 {name=l126 lab=vss}
C {capa.sym} 1050 600 0 0 {name=CW2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1050 570 0 0 {name=l127 lab=cb1}
C {lab_pin.sym} 1050 630 0 0 {name=l128 lab=vss}
C {capa.sym} 0 750 0 0 {name=CW3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 720 0 0 {name=l129 lab=cb2}
C {lab_pin.sym} 0 780 0 0 {name=l130 lab=vss}
C {capa.sym} 150 750 0 0 {name=CW4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 150 720 0 0 {name=l131 lab=cb3}
C {lab_pin.sym} 150 780 0 0 {name=l132 lab=vss}
C {capa.sym} 300 750 0 0 {name=CW5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 300 720 0 0 {name=l133 lab=cb4}
C {lab_pin.sym} 300 780 0 0 {name=l134 lab=vss}
C {capa.sym} 450 750 0 0 {name=CW6 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 450 720 0 0 {name=l135 lab=cb5}
C {lab_pin.sym} 450 780 0 0 {name=l136 lab=vss}
C {capa.sym} 600 750 0 0 {name=CW7 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 600 720 0 0 {name=l137 lab=s0}
C {lab_pin.sym} 600 780 0 0 {name=l138 lab=vss}
C {capa.sym} 750 750 0 0 {name=CW8 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 750 720 0 0 {name=l139 lab=s1}
C {lab_pin.sym} 750 780 0 0 {name=l140 lab=vss}
C {capa.sym} 900 750 0 0 {name=CW9 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 900 720 0 0 {name=l141 lab=s2}
C {lab_pin.sym} 900 780 0 0 {name=l142 lab=vss}
C {capa.sym} 1050 750 0 0 {name=CW10 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1050 720 0 0 {name=l143 lab=s3}
C {lab_pin.sym} 1050 780 0 0 {name=l144 lab=vss}
C {capa.sym} 0 900 0 0 {name=CW11 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 870 0 0 {name=l145 lab=s4}
C {lab_pin.sym} 0 930 0 0 {name=l146 lab=vss}
C {capa.sym} 150 900 0 0 {name=CW12 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 150 870 0 0 {name=l147 lab=s5}
C {lab_pin.sym} 150 930 0 0 {name=l148 lab=vss}
C {capa.sym} 300 900 0 0 {name=CW13 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 300 870 0 0 {name=l149 lab=n0}
C {lab_pin.sym} 300 930 0 0 {name=l150 lab=vss}
C {capa.sym} 450 900 0 0 {name=CW14 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 450 870 0 0 {name=l151 lab=n1}
C {lab_pin.sym} 450 930 0 0 {name=l152 lab=vss}
C {capa.sym} 600 900 0 0 {name=CW15 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 600 870 0 0 {name=l153 lab=n2}
C {lab_pin.sym} 600 930 0 0 {name=l154 lab=vss}
C {capa.sym} 750 900 0 0 {name=CW16 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 750 870 0 0 {name=l155 lab=n3}
C {lab_pin.sym} 750 930 0 0 {name=l156 lab=vss}
C {capa.sym} 900 900 0 0 {name=CW17 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 900 870 0 0 {name=l157 lab=n4}
C {lab_pin.sym} 900 930 0 0 {name=l158 lab=vss}
