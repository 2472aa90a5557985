v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strobe_tx: the forwarded differential 8 GHz strobe driver.
Topology: two buffer chains of four inverters, ck -> a1 -> a2 -> a3 -> ga and ck_b -> b1 -> b2
-> b3 -> gb (M1 to M16), with weak cross-coupled inverters between a2 and b2 (M17 to M20) that
hold the chains complementary. They are the strobe's own clock buffers: the bench's clock
enters the IP here. Each pad has an N-over-N output stage from vddq like the data driver's legs:
pad_p is pulled up by M21 (on with ga) through R1 and pulled down by M22 (on with gb) through
R2; pad_n the other way round (M23, R3 on with gb; M24, R4 on with ga).
Swing and impedance: into the receiver's 50 ohm to ground each pad swings from 0 to about
0.15 V at the driver (a source of about 120 ohm on the pull-up, mostly the NMOS, whose gate
overdrive is vdd less the pad voltage); after the lines' 6 dB at 8 GHz each receiver input
still swings some 80 mV, a differential 160 mV, ample for the AC-coupled receiver. A
50 ohm source would double the power for no use: the receiver end is terminated, so little
returns to the driver.
Sizes: pull-ups nmos_slvt 96 fins (slvt for the low overdrive), pull-downs nmos_lvt 48 fins
with 20 ohm each (the pull-down sees the full vdd on its gate). The legs present 144 fins of
gate to each chain; the chain grows by about 2.5 to 4 a stage (2, 6, 16, 32 fins) so each edge
is 10 ps or less; keepers of 1 fin. Power: about 1.5 mA from vddq and 0.4 mA from vdd at 8 GHz.} -200 -620 0 0 0.25 0.25 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=ck}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=ck_b}
C {iopin.sym} 2300 -100 0 0 {name=p3 lab=pad_p}
C {iopin.sym} 2300 -60 0 0 {name=p4 lab=pad_n}
C {iopin.sym} 2300 -20 0 0 {name=p5 lab=vdd}
C {iopin.sym} 2300 20 0 0 {name=p6 lab=vddq}
C {iopin.sym} 2300 60 0 0 {name=p7 lab=vss}
C {finfet/pfet.sym} 0 0 0 0 {name=M1 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=a1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 0 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {finfet/nfet.sym} 100 0 0 0 {name=M2 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 100 -30 0 0 {name=l5 lab=a1}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 100 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=vss}
C {finfet/pfet.sym} 200 0 0 0 {name=M3 model=pmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 200 -30 0 0 {name=l9 lab=a2}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=a1}
C {lab_pin.sym} 200 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
C {finfet/nfet.sym} 300 0 0 0 {name=M4 model=nmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 300 -30 0 0 {name=l13 lab=a2}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=a1}
C {lab_pin.sym} 300 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
C {finfet/pfet.sym} 400 0 0 0 {name=M5 model=pmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 400 -30 0 0 {name=l17 lab=a3}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=a2}
C {lab_pin.sym} 400 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vdd}
C {finfet/nfet.sym} 500 0 0 0 {name=M6 model=nmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 500 -30 0 0 {name=l21 lab=a3}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=a2}
C {lab_pin.sym} 500 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l24 lab=vss}
C {finfet/pfet.sym} 600 0 0 0 {name=M7 model=pmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 600 -30 0 0 {name=l25 lab=ga}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=a3}
C {lab_pin.sym} 600 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vdd}
C {finfet/nfet.sym} 700 0 0 0 {name=M8 model=nmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 700 -30 0 0 {name=l29 lab=ga}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=a3}
C {lab_pin.sym} 700 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=l32 lab=vss}
C {finfet/pfet.sym} 800 0 0 0 {name=M9 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 800 -30 0 0 {name=l33 lab=b1}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=ck_b}
C {lab_pin.sym} 800 30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l36 lab=vdd}
C {finfet/nfet.sym} 900 0 0 0 {name=M10 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 900 -30 0 0 {name=l37 lab=b1}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=ck_b}
C {lab_pin.sym} 900 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l40 lab=vss}
C {finfet/pfet.sym} 1000 0 0 0 {name=M11 model=pmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 1000 -30 0 0 {name=l41 lab=b2}
C {lab_pin.sym} 980 0 0 0 {name=l42 lab=b1}
C {lab_pin.sym} 1000 30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l44 lab=vdd}
C {finfet/nfet.sym} 1100 0 0 0 {name=M12 model=nmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 1100 -30 0 0 {name=l45 lab=b2}
C {lab_pin.sym} 1080 0 0 0 {name=l46 lab=b1}
C {lab_pin.sym} 1100 30 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1120 0 0 0 {name=l48 lab=vss}
C {finfet/pfet.sym} 1200 0 0 0 {name=M13 model=pmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 1200 -30 0 0 {name=l49 lab=b3}
C {lab_pin.sym} 1180 0 0 0 {name=l50 lab=b2}
C {lab_pin.sym} 1200 30 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l52 lab=vdd}
C {finfet/nfet.sym} 1300 0 0 0 {name=M14 model=nmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 1300 -30 0 0 {name=l53 lab=b3}
C {lab_pin.sym} 1280 0 0 0 {name=l54 lab=b2}
C {lab_pin.sym} 1300 30 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l56 lab=vss}
C {finfet/pfet.sym} 1400 0 0 0 {name=M15 model=pmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 1400 -30 0 0 {name=l57 lab=gb}
C {lab_pin.sym} 1380 0 0 0 {name=l58 lab=b3}
C {lab_pin.sym} 1400 30 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l60 lab=vdd}
C {finfet/nfet.sym} 1500 0 0 0 {name=M16 model=nmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 1500 -30 0 0 {name=l61 lab=gb}
C {lab_pin.sym} 1480 0 0 0 {name=l62 lab=b3}
C {lab_pin.sym} 1500 30 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l64 lab=vss}
C {finfet/pfet.sym} 1600 0 0 0 {name=M17 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1600 -30 0 0 {name=l65 lab=a2}
C {lab_pin.sym} 1580 0 0 0 {name=l66 lab=b2}
C {lab_pin.sym} 1600 30 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l68 lab=vdd}
C {finfet/nfet.sym} 1700 0 0 0 {name=M18 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1700 -30 0 0 {name=l69 lab=a2}
C {lab_pin.sym} 1680 0 0 0 {name=l70 lab=b2}
C {lab_pin.sym} 1700 30 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1720 0 0 0 {name=l72 lab=vss}
C {finfet/pfet.sym} 1800 0 0 0 {name=M19 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1800 -30 0 0 {name=l73 lab=b2}
C {lab_pin.sym} 1780 0 0 0 {name=l74 lab=a2}
C {lab_pin.sym} 1800 30 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l76 lab=vdd}
C {finfet/nfet.sym} 1900 0 0 0 {name=M20 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1900 -30 0 0 {name=l77 lab=b2}
C {lab_pin.sym} 1880 0 0 0 {name=l78 lab=a2}
C {lab_pin.sym} 1900 30 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1920 0 0 0 {name=l80 lab=vss}
C {finfet/nfet.sym} 2000 0 0 0 {name=M21 model=nmos_slvt nfin=96 l=21n}
C {lab_pin.sym} 2000 -30 0 0 {name=l81 lab=vddq}
C {lab_pin.sym} 1980 0 0 0 {name=l82 lab=ga}
C {lab_pin.sym} 2000 30 0 0 {name=l83 lab=up}
C {lab_pin.sym} 2020 0 0 0 {name=l84 lab=vss}
C {finfet/nfet.sym} 2100 0 0 0 {name=M22 model=nmos_lvt nfin=48 l=21n}
C {lab_pin.sym} 2100 -30 0 0 {name=l85 lab=dp}
C {lab_pin.sym} 2080 0 0 0 {name=l86 lab=gb}
C {lab_pin.sym} 2100 30 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l88 lab=vss}
C {finfet/nfet.sym} 2200 0 0 0 {name=M23 model=nmos_slvt nfin=96 l=21n}
C {lab_pin.sym} 2200 -30 0 0 {name=l89 lab=vddq}
C {lab_pin.sym} 2180 0 0 0 {name=l90 lab=gb}
C {lab_pin.sym} 2200 30 0 0 {name=l91 lab=un}
C {lab_pin.sym} 2220 0 0 0 {name=l92 lab=vss}
C {finfet/nfet.sym} 2300 0 0 0 {name=M24 model=nmos_lvt nfin=48 l=21n}
C {lab_pin.sym} 2300 -30 0 0 {name=l93 lab=dn}
C {lab_pin.sym} 2280 0 0 0 {name=l94 lab=ga}
C {lab_pin.sym} 2300 30 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2320 0 0 0 {name=l96 lab=vss}
C {res.sym} 0 200 0 0 {name=R1 value="\{20*rscale\}"}
C {lab_pin.sym} 0 170 0 0 {name=l97 lab=up}
C {lab_pin.sym} 0 230 0 0 {name=l98 lab=pad_p}
C {res.sym} 100 200 0 0 {name=R2 value="\{20*rscale\}"}
C {lab_pin.sym} 100 170 0 0 {name=l99 lab=pad_p}
C {lab_pin.sym} 100 230 0 0 {name=l100 lab=dp}
C {res.sym} 200 200 0 0 {name=R3 value="\{20*rscale\}"}
C {lab_pin.sym} 200 170 0 0 {name=l101 lab=un}
C {lab_pin.sym} 200 230 0 0 {name=l102 lab=pad_n}
C {res.sym} 300 200 0 0 {name=R4 value="\{20*rscale\}"}
C {lab_pin.sym} 300 170 0 0 {name=l103 lab=pad_n}
C {lab_pin.sym} 300 230 0 0 {name=l104 lab=dn}
C {capa.sym} 400 200 0 0 {name=C1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 400 170 0 0 {name=l105 lab=a1}
C {lab_pin.sym} 400 230 0 0 {name=l106 lab=vss}
C {capa.sym} 500 200 0 0 {name=C2 value="\{cwire*cscale\}"}
C {lab_pin.sym} 500 170 0 0 {name=l107 lab=a2}
C {lab_pin.sym} 500 230 0 0 {name=l108 lab=vss}
C {capa.sym} 600 200 0 0 {name=C3 value="\{cwire*cscale\}"}
C {lab_pin.sym} 600 170 0 0 {name=l109 lab=a3}
C {lab_pin.sym} 600 230 0 0 {name=l110 lab=vss}
C {capa.sym} 700 200 0 0 {name=C4 value="\{cwire*cscale\}"}
C {lab_pin.sym} 700 170 0 0 {name=l111 lab=ga}
C {lab_pin.sym} 700 230 0 0 {name=l112 lab=vss}
C {capa.sym} 800 200 0 0 {name=C5 value="\{cwire*cscale\}"}
C {lab_pin.sym} 800 170 0 0 {name=l113 lab=b1}
C {lab_pin.sym} 800 230 0 0 {name=l114 lab=vss}
C {capa.sym} 900 200 0 0 {name=C6 value="\{cwire*cscale\}"}
C {lab_pin.sym} 900 170 0 0 {name=l115 lab=b2}
C {lab_pin.sym} 900 230 0 0 {name=l116 lab=vss}
C {capa.sym} 1000 200 0 0 {name=C7 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1000 170 0 0 {name=l117 lab=b3}
C {lab_pin.sym} 1000 230 0 0 {name=l118 lab=vss}
C {capa.sym} 1100 200 0 0 {name=C8 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1100 170 0 0 {name=l119 lab=gb}
C {lab_pin.sym} 1100 230 0 0 {name=l120 lab=vss}
C {capa.sym} 1200 200 0 0 {name=C9 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1200 170 0 0 {name=l121 lab=up}
C {lab_pin.sym} 1200 230 0 0 {name=l122 lab=vss}
C {capa.sym} 1300 200 0 0 {name=C10 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1300 170 0 0 {name=l123 lab=dp}
C {lab_pin.sym} 1300 230 0 0 {name=l124 lab=vss}
C {capa.sym} 1400 200 0 0 {name=C11 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1400 170 0 0 {name=l125 lab=un}
C {lab_pin.sym} 1400 230 0 0 {name=l126 lab=vss}
C {capa.sym} 1500 200 0 0 {name=C12 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1500 170 0 0 {name=l127 lab=dn}
C {lab_pin.sym} 1500 230 0 0 {name=l128 lab=vss}
