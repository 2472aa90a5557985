v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mux2_hr: the half-rate 2:1 at 8 GHz, one rail, into the driver's input inverter.
Topology (latch-mux): d0 -> C2MOS latch transparent while ck is low (holds d0 from the rising edge
of ck) -> x0 -> clocked inverter on while ck is high -> m; d1 -> C2MOS latch transparent while ck
is high (holds d1 from the falling edge) -> x1 -> clocked inverter on while ck is low -> m;
m -> inverter -> n -> inverter -> q. q shows d0 (taken at the rising edge) during the high phase
of ck and d1 (taken at the falling edge) during the low phase: each latch is closed while its
branch is selected, so every edge of q follows a clock edge. Fed by retime2 (d0 changing after the
falling edge, d1 after the rising edge) each latch closes half a period after its input changed.
The rail's second mux2_hr, which gives q one unit interval (62.5 ps) later, is fed the same way by
retime2's second pair (the same bits taken again half a period later, inputs swapped).
Sizes: latches 3 fins; select branches 3 fins NMOS, 4 fins PMOS (8 GHz, 62.5 ps phases; the two-PMOS
stack is the slower, and q's rising and falling edges then leave at the same delay);
the two-stage output (3n/4p then 6n/8p) drives the driver's input inverter (4 + 4 fins) and
the wire with 20-80 % edges of 2.8 ps (typical) to 3.9 ps (slow) in the txser bench, sharper
than the driver needs; a steep edge keeps the rail's timing from following the load.
Devices: l0 C2MOS latch d0 -> x0, on while ck is low (3n/3p); l1 C2MOS latch d1 -> x1, on while ck
is high (3n/3p); s0 clocked inverter x0 -> m, on while ck is high, and s1 clocked inverter x1 -> m,
on while ck is low (3n/4p each); i1 inverter m -> n (3n/4p); i2 inverter n -> q (6n/8p).
Building blocks (every device lvt, l = 21 nm; each device's name carries its block's prefix X):
- inverter X: MXp and MXn.
- clocked (C2MOS) inverter X: input PMOS MXpa and NMOS MXna on the supplies, clock PMOS MXpc and
  NMOS MXnc next to the output (inner nodes X_u, X_d). It drives its output with the inverse of
  its input while its NMOS clock is high and its PMOS clock low; otherwise the output floats and
  holds its charge. Used as a latch and as the tri-state branch of a clocked 2:1 select.
Wire loads: C1, C2, ... put (cwire*cscale) to vss on every net of the cell that is not a port or
a supply (the ports are loaded where the cell is used).
Drawing: the devices stand on a grid with a net label on every pin; the ports are ipin, opin and
iopin.} 0 -960 0 0 0.3 0.3 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=d0}
C {ipin.sym} -300 -140 0 0 {name=p2 lab=d1}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=ck}
C {ipin.sym} -300 -220 0 0 {name=p4 lab=ck_b}
C {opin.sym} 300 -260 0 0 {name=p5 lab=q}
C {iopin.sym} 300 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} 300 -340 0 0 {name=p7 lab=vss}
C {finfet/pfet.sym} 0 0 0 0 {name=Ml0pa model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=l0_u}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d0}
C {lab_pin.sym} 0 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {finfet/pfet.sym} 100 0 0 0 {name=Ml0pc model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 100 -30 0 0 {name=l5 lab=x0}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 100 30 0 0 {name=l7 lab=l0_u}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=vdd}
C {finfet/nfet.sym} 200 0 0 0 {name=Ml0nc model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 200 -30 0 0 {name=l9 lab=x0}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=ck_b}
C {lab_pin.sym} 200 30 0 0 {name=l11 lab=l0_d}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
C {finfet/nfet.sym} 300 0 0 0 {name=Ml0na model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 300 -30 0 0 {name=l13 lab=l0_d}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=d0}
C {lab_pin.sym} 300 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
C {finfet/pfet.sym} 400 0 0 0 {name=Ml1pa model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 400 -30 0 0 {name=l17 lab=l1_u}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 400 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vdd}
C {finfet/pfet.sym} 500 0 0 0 {name=Ml1pc model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 500 -30 0 0 {name=l21 lab=x1}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=ck_b}
C {lab_pin.sym} 500 30 0 0 {name=l23 lab=l1_u}
C {lab_pin.sym} 520 0 0 0 {name=l24 lab=vdd}
C {finfet/nfet.sym} 600 0 0 0 {name=Ml1nc model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 600 -30 0 0 {name=l25 lab=x1}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 600 30 0 0 {name=l27 lab=l1_d}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vss}
C {finfet/nfet.sym} 700 0 0 0 {name=Ml1na model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 700 -30 0 0 {name=l29 lab=l1_d}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=d1}
C {lab_pin.sym} 700 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=l32 lab=vss}
C {finfet/pfet.sym} 800 0 0 0 {name=Ms0pa model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 800 -30 0 0 {name=l33 lab=s0_u}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=x0}
C {lab_pin.sym} 800 30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l36 lab=vdd}
C {finfet/pfet.sym} 900 0 0 0 {name=Ms0pc model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 900 -30 0 0 {name=l37 lab=m}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=ck_b}
C {lab_pin.sym} 900 30 0 0 {name=l39 lab=s0_u}
C {lab_pin.sym} 920 0 0 0 {name=l40 lab=vdd}
C {finfet/nfet.sym} 0 100 0 0 {name=Ms0nc model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 0 70 0 0 {name=l41 lab=m}
C {lab_pin.sym} -20 100 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 0 130 0 0 {name=l43 lab=s0_d}
C {lab_pin.sym} 20 100 0 0 {name=l44 lab=vss}
C {finfet/nfet.sym} 100 100 0 0 {name=Ms0na model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 100 70 0 0 {name=l45 lab=s0_d}
C {lab_pin.sym} 80 100 0 0 {name=l46 lab=x0}
C {lab_pin.sym} 100 130 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 120 100 0 0 {name=l48 lab=vss}
C {finfet/pfet.sym} 200 100 0 0 {name=Ms1pa model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 200 70 0 0 {name=l49 lab=s1_u}
C {lab_pin.sym} 180 100 0 0 {name=l50 lab=x1}
C {lab_pin.sym} 200 130 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l52 lab=vdd}
C {finfet/pfet.sym} 300 100 0 0 {name=Ms1pc model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 300 70 0 0 {name=l53 lab=m}
C {lab_pin.sym} 280 100 0 0 {name=l54 lab=ck}
C {lab_pin.sym} 300 130 0 0 {name=l55 lab=s1_u}
C {lab_pin.sym} 320 100 0 0 {name=l56 lab=vdd}
C {finfet/nfet.sym} 400 100 0 0 {name=Ms1nc model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 400 70 0 0 {name=l57 lab=m}
C {lab_pin.sym} 380 100 0 0 {name=l58 lab=ck_b}
C {lab_pin.sym} 400 130 0 0 {name=l59 lab=s1_d}
C {lab_pin.sym} 420 100 0 0 {name=l60 lab=vss}
C {finfet/nfet.sym} 500 100 0 0 {name=Ms1na model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 500 70 0 0 {name=l61 lab=s1_d}
C {lab_pin.sym} 480 100 0 0 {name=l62 lab=x1}
C {lab_pin.sym} 500 130 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 520 100 0 0 {name=l64 lab=vss}
C {finfet/pfet.sym} 600 100 0 0 {name=Mi1p model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 600 70 0 0 {name=l65 lab=n}
C {lab_pin.sym} 580 100 0 0 {name=l66 lab=m}
C {lab_pin.sym} 600 130 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 620 100 0 0 {name=l68 lab=vdd}
C {finfet/nfet.sym} 700 100 0 0 {name=Mi1n model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 700 70 0 0 {name=l69 lab=n}
C {lab_pin.sym} 680 100 0 0 {name=l70 lab=m}
C {lab_pin.sym} 700 130 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 720 100 0 0 {name=l72 lab=vss}
C {finfet/pfet.sym} 800 100 0 0 {name=Mi2p model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 800 70 0 0 {name=l73 lab=q}
C {lab_pin.sym} 780 100 0 0 {name=l74 lab=n}
C {lab_pin.sym} 800 130 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 820 100 0 0 {name=l76 lab=vdd}
C {finfet/nfet.sym} 900 100 0 0 {name=Mi2n model=nmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 900 70 0 0 {name=l77 lab=q}
C {lab_pin.sym} 880 100 0 0 {name=l78 lab=n}
C {lab_pin.sym} 900 130 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 920 100 0 0 {name=l80 lab=vss}
C {capa.sym} 0 400 0 0 {name=C1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 370 0 0 {name=l81 lab=l0_u}
C {lab_pin.sym} 0 430 0 0 {name=l82 lab=vss}
C {capa.sym} 100 400 0 0 {name=C2 value="\{cwire*cscale\}"}
C {lab_pin.sym} 100 370 0 0 {name=l83 lab=x0}
C {lab_pin.sym} 100 430 0 0 {name=l84 lab=vss}
C {capa.sym} 200 400 0 0 {name=C3 value="\{cwire*cscale\}"}
C {lab_pin.sym} 200 370 0 0 {name=l85 lab=l0_d}
C {lab_pin.sym} 200 430 0 0 {name=l86 lab=vss}
C {capa.sym} 300 400 0 0 {name=C4 value="\{cwire*cscale\}"}
C {lab_pin.sym} 300 370 0 0 {name=l87 lab=l1_u}
C {lab_pin.sym} 300 430 0 0 {name=l88 lab=vss}
C {capa.sym} 400 400 0 0 {name=C5 value="\{cwire*cscale\}"}
C {lab_pin.sym} 400 370 0 0 {name=l89 lab=x1}
C {lab_pin.sym} 400 430 0 0 {name=l90 lab=vss}
C {capa.sym} 500 400 0 0 {name=C6 value="\{cwire*cscale\}"}
C {lab_pin.sym} 500 370 0 0 {name=l91 lab=l1_d}
C {lab_pin.sym} 500 430 0 0 {name=l92 lab=vss}
C {capa.sym} 600 400 0 0 {name=C7 value="\{cwire*cscale\}"}
C {lab_pin.sym} 600 370 0 0 {name=l93 lab=s0_u}
C {lab_pin.sym} 600 430 0 0 {name=l94 lab=vss}
C {capa.sym} 700 400 0 0 {name=C8 value="\{cwire*cscale\}"}
C {lab_pin.sym} 700 370 0 0 {name=l95 lab=m}
C {lab_pin.sym} 700 430 0 0 {name=l96 lab=vss}
C {capa.sym} 800 400 0 0 {name=C9 value="\{cwire*cscale\}"}
C {lab_pin.sym} 800 370 0 0 {name=l97 lab=s0_d}
C {lab_pin.sym} 800 430 0 0 {name=l98 lab=vss}
C {capa.sym} 900 400 0 0 {name=C10 value="\{cwire*cscale\}"}
C {lab_pin.sym} 900 370 0 0 {name=l99 lab=s1_u}
C {lab_pin.sym} 900 430 0 0 {name=l100 lab=vss}
C {capa.sym} 1000 400 0 0 {name=C11 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1000 370 0 0 {name=l101 lab=s1_d}
C {lab_pin.sym} 1000 430 0 0 {name=l102 lab=vss}
C {capa.sym} 1100 400 0 0 {name=C12 value="\{cwire*cscale\}"}
C {lab_pin.sym} 1100 370 0 0 {name=l103 lab=n}
C {lab_pin.sym} 1100 430 0 0 {name=l104 lab=vss}
