v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkdiv2: TSPC divide-by-2 for the deserializers' clocks (ck4 from ck8, ck2 from ck4).
Topology: a true-single-phase-clock flip-flop of three stages whose output s3 is fed back to
its input, so it toggles on every rising edge of ck: stage 1 (M1, M2, M3) is transparent while
ck is low (a = not s3); stage 2 (M4, M5, M6) precharges b while ck is low and evaluates b =
not a on the rising edge; stage 3 (M7, M8, M9) gives s3 = not b while ck is high and holds
while ck is low. Then x = not s3 (M10, M11), q = not x (M12, M13), q_b = not q (M14, M15).
Timing: q changes about three gate delays after the rising edge of ck plus its own load, within
the 10 to 30 ps that the receive half's deserializer is designed for (checked at tt, ss, ff
with 5 fF and the next divider on q). q_b lags q by one inverter.
Start: there is no reset. s3 and b are dynamic nodes whose state at power-up is arbitrary, so
the phase of q against ck is one of two; a bench starts the cell by setting s3 (`.ic` on its s3
net) and the lane aligns its latency once.
Sizes: 2 fins throughout the flip-flop (its loads are its own gates and a wire; it runs at up
to 8 GHz with margin at ss); q of 4 fins drives 5 fF and the next divider within a few ps.} -200 -560 0 0 0.25 0.25 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=ck}
C {opin.sym} 900 -100 0 0 {name=p2 lab=q}
C {opin.sym} 900 -60 0 0 {name=p3 lab=q_b}
C {iopin.sym} 900 -20 0 0 {name=p4 lab=vdd}
C {iopin.sym} 900 20 0 0 {name=p5 lab=vss}
C {finfet/pfet.sym} 0 0 0 0 {name=M1 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=s3}
C {lab_pin.sym} 0 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {finfet/pfet.sym} 0 100 0 0 {name=M2 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 0 70 0 0 {name=l5 lab=a}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 0 130 0 0 {name=l7 lab=n1}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vdd}
C {finfet/nfet.sym} 0 200 0 0 {name=M3 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 0 170 0 0 {name=l9 lab=a}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=s3}
C {lab_pin.sym} 0 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
C {finfet/pfet.sym} 100 0 0 0 {name=M4 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 100 -30 0 0 {name=l13 lab=b}
C {lab_pin.sym} 80 0 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 100 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 120 0 0 0 {name=l16 lab=vdd}
C {finfet/nfet.sym} 100 100 0 0 {name=M5 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 100 70 0 0 {name=l17 lab=b}
C {lab_pin.sym} 80 100 0 0 {name=l18 lab=a}
C {lab_pin.sym} 100 130 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 120 100 0 0 {name=l20 lab=vss}
C {finfet/nfet.sym} 100 200 0 0 {name=M6 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 100 170 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 80 200 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 100 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 120 200 0 0 {name=l24 lab=vss}
C {finfet/pfet.sym} 200 0 0 0 {name=M7 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 200 -30 0 0 {name=l25 lab=s3}
C {lab_pin.sym} 180 0 0 0 {name=l26 lab=b}
C {lab_pin.sym} 200 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l28 lab=vdd}
C {finfet/nfet.sym} 200 100 0 0 {name=M8 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 200 70 0 0 {name=l29 lab=s3}
C {lab_pin.sym} 180 100 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 200 130 0 0 {name=l31 lab=n3}
C {lab_pin.sym} 220 100 0 0 {name=l32 lab=vss}
C {finfet/nfet.sym} 200 200 0 0 {name=M9 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 200 170 0 0 {name=l33 lab=n3}
C {lab_pin.sym} 180 200 0 0 {name=l34 lab=b}
C {lab_pin.sym} 200 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l36 lab=vss}
C {finfet/pfet.sym} 300 0 0 0 {name=M10 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 300 -30 0 0 {name=l37 lab=x}
C {lab_pin.sym} 280 0 0 0 {name=l38 lab=s3}
C {lab_pin.sym} 300 30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l40 lab=vdd}
C {finfet/nfet.sym} 300 100 0 0 {name=M11 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 300 70 0 0 {name=l41 lab=x}
C {lab_pin.sym} 280 100 0 0 {name=l42 lab=s3}
C {lab_pin.sym} 300 130 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l44 lab=vss}
C {finfet/pfet.sym} 400 0 0 0 {name=M12 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 400 -30 0 0 {name=l45 lab=q}
C {lab_pin.sym} 380 0 0 0 {name=l46 lab=x}
C {lab_pin.sym} 400 30 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l48 lab=vdd}
C {finfet/nfet.sym} 400 100 0 0 {name=M13 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 400 70 0 0 {name=l49 lab=q}
C {lab_pin.sym} 380 100 0 0 {name=l50 lab=x}
C {lab_pin.sym} 400 130 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l52 lab=vss}
C {finfet/pfet.sym} 500 0 0 0 {name=M14 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 500 -30 0 0 {name=l53 lab=q_b}
C {lab_pin.sym} 480 0 0 0 {name=l54 lab=q}
C {lab_pin.sym} 500 30 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l56 lab=vdd}
C {finfet/nfet.sym} 500 100 0 0 {name=M15 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 500 70 0 0 {name=l57 lab=q_b}
C {lab_pin.sym} 480 100 0 0 {name=l58 lab=q}
C {lab_pin.sym} 500 130 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 520 100 0 0 {name=l60 lab=vss}
C {capa.sym} 0 300 0 0 {name=C1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 270 0 0 {name=l61 lab=n1}
C {lab_pin.sym} 0 330 0 0 {name=l62 lab=vss}
C {capa.sym} 100 300 0 0 {name=C2 value="\{cwire*cscale\}"}
C {lab_pin.sym} 100 270 0 0 {name=l63 lab=a}
C {lab_pin.sym} 100 330 0 0 {name=l64 lab=vss}
C {capa.sym} 200 300 0 0 {name=C3 value="\{cwire*cscale\}"}
C {lab_pin.sym} 200 270 0 0 {name=l65 lab=b}
C {lab_pin.sym} 200 330 0 0 {name=l66 lab=vss}
C {capa.sym} 300 300 0 0 {name=C4 value="\{cwire*cscale\}"}
C {lab_pin.sym} 300 270 0 0 {name=l67 lab=n2}
C {lab_pin.sym} 300 330 0 0 {name=l68 lab=vss}
C {capa.sym} 400 300 0 0 {name=C5 value="\{cwire*cscale\}"}
C {lab_pin.sym} 400 270 0 0 {name=l69 lab=s3}
C {lab_pin.sym} 400 330 0 0 {name=l70 lab=vss}
C {capa.sym} 500 300 0 0 {name=C6 value="\{cwire*cscale\}"}
C {lab_pin.sym} 500 270 0 0 {name=l71 lab=n3}
C {lab_pin.sym} 500 330 0 0 {name=l72 lab=vss}
C {capa.sym} 600 300 0 0 {name=C7 value="\{cwire*cscale\}"}
C {lab_pin.sym} 600 270 0 0 {name=l73 lab=x}
C {lab_pin.sym} 600 330 0 0 {name=l74 lab=vss}
