v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {predriver: inverter pre-driver of one driver-leg segment, g = d and en.
Topology: a two-input NAND (M1, M2 in parallel to vdd; M3 with d at the output, M4 with en
at vss, in series) followed by the inverter M5, M6 that drives the segment's gate to the full
vdd (0.7 V): the N-over-N point, where a pull-up gate reaches vdd while its drain sits at vddq.
d is the data (16 GBd, UI 62.5 ps); en is a static ZQ code bit, so it sits at the bottom of
the stack and d switches only the top device, next to the output.
Sizes: the heaviest load is a 16-unit segment, 48 fins of nmos_slvt at about 0.07 fF a fin,
3.5 fF with its wire. M5/M6 (pmos 6, nmos 3 fins, lvt) drive it. The gate's rise is the one
that matters most: a pull-up leg's source is the pad, so the pad follows its gate up to the
end of the gate's edge, while a pull-down leg is fully on early in its gate's rise. With pmos
4 (the first design) the pad rose in 20 ps (10-90 %) and fell in 14 ps at ss, and the slow
rise cost the upper eye at the far pad. pmos 6 turns the legs on earlier and off a little
later (the NAND output carries 2 fins more): at ss, into 50 ohm and 200 fF, the pad's rising
50 % crossings come 4 ps ahead of its falling ones, against 2 ps with pmos 4, which makes up
for the rise's slower tail and balanced the two eyes at the far pad at ss (transmitter eye
bench; docs/attempts, attempt 2). pmos 8 (4.9 ps) cost the lower eye more than it gave the
upper. The NAND (pmos
2 each, nmos 3 each for the two-high stack) sees the inverter's 9 fins. One size serves all five bits: the small segments then switch a little
earlier, which is well inside the gate edge. d presents 5 fins to its buffer.
Wire load: the internal nets nb and x carry cwire (g and the ports are loaded above).} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=d}
C {ipin.sym} -200 -60 0 0 {name=p2 lab=en}
C {opin.sym} 200 -100 0 0 {name=p3 lab=g}
C {iopin.sym} 200 -60 0 0 {name=p4 lab=vdd}
C {iopin.sym} 200 -20 0 0 {name=p5 lab=vss}
C {finfet/pfet.sym} 0 0 0 0 {name=M1 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 0 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {finfet/pfet.sym} 100 0 0 0 {name=M2 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 100 -30 0 0 {name=l5 lab=nb}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 100 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=vdd}
C {finfet/nfet.sym} 0 100 0 0 {name=M3 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 0 70 0 0 {name=l9 lab=nb}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=d}
C {lab_pin.sym} 0 130 0 0 {name=l11 lab=x}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=vss}
C {finfet/nfet.sym} 100 100 0 0 {name=M4 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 100 70 0 0 {name=l13 lab=x}
C {lab_pin.sym} 80 100 0 0 {name=l14 lab=en}
C {lab_pin.sym} 100 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 120 100 0 0 {name=l16 lab=vss}
C {finfet/pfet.sym} 200 0 0 0 {name=M5 model=pmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 200 -30 0 0 {name=l17 lab=g}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 200 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l20 lab=vdd}
C {finfet/nfet.sym} 200 100 0 0 {name=M6 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 200 70 0 0 {name=l21 lab=g}
C {lab_pin.sym} 180 100 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 200 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l24 lab=vss}
C {capa.sym} 300 100 0 0 {name=C1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 300 70 0 0 {name=l25 lab=nb}
C {lab_pin.sym} 300 130 0 0 {name=l26 lab=vss}
C {capa.sym} 400 100 0 0 {name=C2 value="\{cwire*cscale\}"}
C {lab_pin.sym} 400 70 0 0 {name=l27 lab=x}
C {lab_pin.sym} 400 130 0 0 {name=l28 lab=vss}
