v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_ctle: the passive receive equaliser between the DQ pad and the four slicers' inputs.
Topology: a series arm from the pad to the slicer node sin, the resistor RS in parallel with the
capacitor CS, and a shunt resistor RP from sin to vss. With CL the load on sin (the four slicers'
gates and the wire, about 0.8 fF), sin / pad = a (1 + s/wz) / (1 + s/wp): DC gain
a = RP / (RS + RP), zero wz = 1 / (RS CS), pole wp = 1 / ((RS || RP) (CS + CL)); above the pole
the gain returns to CS / (CS + CL) = 0.995. So the long, low-frequency tail of the channel's
response (skin and dielectric loss: at ss the tail after the first post-cursor is some 14 % of the
main cursor) is taken down by a against the fast part of each edge, which passes CS whole.
Resistors and capacitors only: no FinFET, no bias, no power, no setting (a setting would need a
switch).
Sizes: chosen on the model's responses of the channel and both pads (the lane's block
simulations at tt, ss and ff, an ideal equaliser of these equations swept over RS 0.6 to
1.8 kohm, the zero 0.45 to 1.3 GHz at tt and a 0.65 to 0.9), for the largest worst-case
(peak-distortion) eye at the FFE code the model then picks: a = 0.85 and a zero near 0.85 GHz at
tt gave 28.1 mV at ss against 13.4 without an equaliser and 24.6 for a = 0.77 with the zero at
0.86 GHz; a of 0.75 or 0.9 lost 3 to 4 mV, the zero at 0.65 or 1.3 GHz 1 to 2 mV. A DC gain near
1 also keeps the slicers' thresholds high in the reference DAC's range (the lower one at
0.85 VDDQ/8 at the slicer). RS itself scarcely moves the eye; 1.3 kohm keeps CS at 145 fF, so
the pad sees about 2.3 fF at 1 GHz (the slicers behind CS included), and the resistors' thermal
noise at sin is held by its capacitance to kT/C. RS 1.3 kohm, CS 145 fF, RP 7.4 kohm: a = 0.851
(-1.4 dB), zero 0.84 GHz, pole 0.99 GHz at tt.
Corners: every R and C is written (R*rscale) and (C*cscale), so a is the same at every corner and
the zero and pole move as 1 / (rscale cscale): zero 0.59 GHz at ss, 1.32 GHz at ff.
Devices: RS the series resistor, CS the series capacitor, RP the shunt resistor.
Wire loads: the cell has no internal net (pad and sin are its ports); sin, which joins it to the
slicers, carries (cwire*cscale) in dq_rx, the pad at the level that joins the slice's halves.
Drawing: the devices stand on a grid with a net label on every pin; the ports are iopin (pad,
vss) and opin (sin).} 0 -700 0 0 0.3 0.3 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=pad}
C {opin.sym} -300 -60 0 0 {name=p2 lab=sin}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=vss}
C {res.sym} 0 0 0 0 {name=RS value="\{1.3k*rscale\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=pad}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=sin}
C {capa.sym} 150 0 0 0 {name=CS value="\{145f*cscale\}" m=1}
C {lab_pin.sym} 150 -30 0 0 {name=l3 lab=pad}
C {lab_pin.sym} 150 30 0 0 {name=l4 lab=sin}
C {res.sym} 300 0 0 0 {name=RP value="\{7.4k*rscale\}" m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=sin}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=vss}
