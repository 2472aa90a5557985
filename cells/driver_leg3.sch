v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver_leg3: one third of a driver leg, for the driver's FFE slices.
Topology: as driver_leg, scaled by one third: the leg resistor R1 from top to node m, then five
NMOS segments in parallel from m to bot, binary weighted (g4 = 16, g3 = 8, g2 = 4, g1 = 2,
g0 = 1 fin, nmos_slvt), driven by the same 5-bit ZQ code as the full legs of its group.
Pull-up: top = vddq, bot = pad. Pull-down: top = pad, bot = vss.
Sizes: R1 = 450 ohm is three times driver_leg's 150 ohm and each segment has a third of the
fins (driver_leg: 48, 24, 12, 6, 3), so at any code and any voltage across it the leg carries
a third of a full leg's current: three of them in parallel are one full leg, and the ZQ code
that the replica (full legs) finds sets them to three times the full leg's resistance at
every level's operating point. M4 and M3 are drawn as parallel devices as in driver_leg
(M4[3:0] and M3[1:0], 4 fins each), so that the third-leg's devices are the full leg's divided
by three one for one. The segment current per fin and the gate drive are those of
the full leg, so its small-signal to large-signal ratio is the full leg's as well. One fin is
the smallest device, which is why the full leg's LSB of 3 fins allows thirds and nothing finer.
Wire load: node m carries cwire (the ports are loaded above).} -200 -560 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=top}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=bot}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=g4}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=g3}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=g2}
C {ipin.sym} -300 0 0 0 {name=p6 lab=g1}
C {ipin.sym} -300 40 0 0 {name=p7 lab=g0}
C {iopin.sym} -300 80 0 0 {name=p8 lab=vss}
C {res.sym} -100 -200 0 0 {name=R1 value="\{450*rscale\}" m=1}
C {lab_pin.sym} -100 -230 0 0 {name=l1 lab=top}
C {lab_pin.sym} -100 -170 0 0 {name=l2 lab=m}
C {finfet/nfet.sym} 0 0 0 0 {name=M4[3:0] model=nmos_slvt nfin=4 l=21n}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=m}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=g4}
C {lab_pin.sym} 0 30 0 0 {name=l5 lab=bot}
C {lab_pin.sym} 20 0 0 0 {name=l6 lab=vss}
C {finfet/nfet.sym} 100 0 0 0 {name=M3[1:0] model=nmos_slvt nfin=4 l=21n}
C {lab_pin.sym} 100 -30 0 0 {name=l7 lab=m}
C {lab_pin.sym} 80 0 0 0 {name=l8 lab=g3}
C {lab_pin.sym} 100 30 0 0 {name=l9 lab=bot}
C {lab_pin.sym} 120 0 0 0 {name=l10 lab=vss}
C {finfet/nfet.sym} 200 0 0 0 {name=M2 model=nmos_slvt nfin=4 l=21n}
C {lab_pin.sym} 200 -30 0 0 {name=l11 lab=m}
C {lab_pin.sym} 180 0 0 0 {name=l12 lab=g2}
C {lab_pin.sym} 200 30 0 0 {name=l13 lab=bot}
C {lab_pin.sym} 220 0 0 0 {name=l14 lab=vss}
C {finfet/nfet.sym} 300 0 0 0 {name=M1 model=nmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 300 -30 0 0 {name=l15 lab=m}
C {lab_pin.sym} 280 0 0 0 {name=l16 lab=g1}
C {lab_pin.sym} 300 30 0 0 {name=l17 lab=bot}
C {lab_pin.sym} 320 0 0 0 {name=l18 lab=vss}
C {finfet/nfet.sym} 400 0 0 0 {name=M0 model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 400 -30 0 0 {name=l19 lab=m}
C {lab_pin.sym} 380 0 0 0 {name=l20 lab=g0}
C {lab_pin.sym} 400 30 0 0 {name=l21 lab=bot}
C {lab_pin.sym} 420 0 0 0 {name=l22 lab=vss}
C {capa.sym} 500 0 0 0 {name=C1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 500 -30 0 0 {name=l23 lab=m}
C {lab_pin.sym} 500 30 0 0 {name=l24 lab=vss}
