v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {predriver_s: the pre-driver of one segment of a third-leg (driver_leg3), g = d and en.
Topology: as predriver: a two-input NAND (M1, M2 in parallel to vdd; M3 with d at the output,
M4 with en at vss, in series) followed by the inverter M5, M6 that drives the segment's gate to
the full vdd. d is the data (16 GBd), en a static ZQ code bit at the bottom of the stack.
Sizes: its heaviest load is a 16-fin segment (a third of predriver's 48 fins, about 1.2 fF
with its wire). The inverter (pmos 2, nmos 1, lvt) has a third of predriver's nmos and half
its pmos, so the gate falls as fast as a full leg's and rises a little faster. The NAND
(pmos 1 each, nmos 2 each in the two-high stack) drives the inverter's 3 fins and the wire on
nb, which at these sizes weighs as much as the gates; its nmos is kept at 2 so that nb falls
about as fast as in predriver. d presents 3 fins to its driver (predriver: 5), so the three
third-legs of an FFE slice load their data net about as one full leg does (15 against 25
predriver fins, with the mux in between).
Wire load: the internal nets nb and x carry cwire (g and the ports are loaded above).} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=d}
C {ipin.sym} -200 -60 0 0 {name=p2 lab=en}
C {opin.sym} 200 -100 0 0 {name=p3 lab=g}
C {iopin.sym} 200 -60 0 0 {name=p4 lab=vdd}
C {iopin.sym} 200 -20 0 0 {name=p5 lab=vss}
C {finfet/pfet.sym} 0 0 0 0 {name=M1 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 0 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {finfet/pfet.sym} 100 0 0 0 {name=M2 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 100 -30 0 0 {name=l5 lab=nb}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 100 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=vdd}
C {finfet/nfet.sym} 0 100 0 0 {name=M3 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 0 70 0 0 {name=l9 lab=nb}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=d}
C {lab_pin.sym} 0 130 0 0 {name=l11 lab=x}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=vss}
C {finfet/nfet.sym} 100 100 0 0 {name=M4 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 100 70 0 0 {name=l13 lab=x}
C {lab_pin.sym} 80 100 0 0 {name=l14 lab=en}
C {lab_pin.sym} 100 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 120 100 0 0 {name=l16 lab=vss}
C {finfet/pfet.sym} 200 0 0 0 {name=M5 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 200 -30 0 0 {name=l17 lab=g}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 200 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l20 lab=vdd}
C {finfet/nfet.sym} 200 100 0 0 {name=M6 model=nmos_lvt nfin=1 l=21n}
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
