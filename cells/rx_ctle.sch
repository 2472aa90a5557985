v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_ctle: the passive receive equaliser between the DQ pad and the four slicers' inputs.
Topology: a series arm from the pad to the slicer node sin, the resistor RS in parallel with the
capacitor CS, and a shunt resistor RP from sin to vss. With CL the load on sin (the four slicers'
gates and the wire), sin / pad = a (1 + s/wz) / (1 + s/wp): DC gain a = RP / (RS + RP), zero
wz = 1 / (RS CS), pole wp = 1 / ((RS || RP) (CS + CL)); above the pole the gain returns to
CS / (CS + CL), near 1. So the long, low-frequency tail of the channel's response (skin and
dielectric loss) is taken down by a against the fast part of each edge: a shelf of 1/a between the
zero and the pole. Resistors and capacitors only: no FinFET, no bias, no power.
Sizes: first sizes, those of a trial in the transistor lane (RS 900 ohm, CS 206 fF, RP 3 kohm:
a = 0.77, -2.3 dB; zero 0.86 GHz at tt); the design of the zero and the DC gain from the channel's
and the pads' responses follows in the model.
Corners: every R and C is written (R*rscale) and (C*cscale), so a is the same at every corner and
the zero moves as 1 / (rscale cscale) (0.69x at ss, 1.56x at ff).
Devices: RS the series resistor, CS the series capacitor, RP the shunt resistor.
Wire loads: the cell has no internal net (pad and sin are its ports); sin, which joins it to the
slicers, carries (cwire*cscale) in dq_rx, the pad at the level that joins the slice's halves.
Drawing: the devices stand on a grid with a net label on every pin; the ports are iopin (pad, vss) and opin (sin).} 0 -700 0 0 0.3 0.3 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=pad}
C {opin.sym} -300 -60 0 0 {name=p2 lab=sin}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=vss}
C {res.sym} 0 0 0 0 {name=RS value="\{900*rscale\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=pad}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=sin}
C {capa.sym} 150 0 0 0 {name=CS value="\{206f*cscale\}" m=1}
C {lab_pin.sym} 150 -30 0 0 {name=l3 lab=pad}
C {lab_pin.sym} 150 30 0 0 {name=l4 lab=sin}
C {res.sym} 300 0 0 0 {name=RP value="\{3k*rscale\}" m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=sin}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=vss}
