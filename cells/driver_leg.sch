v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver_leg: one leg of the N-over-N driver (and of the ZQ replica).
Topology: the leg resistor R1 from top to node m, then five NMOS segments in parallel from m
to bot, binary weighted (g4 = 16, g3 = 8, g2 = 4, g1 = 2, g0 = 1 units of 3 fins, nmos_slvt).
The two largest segments are drawn as parallel devices of 12 fins: g4 as M4[3:0], g3 as
M3[1:0] (the same fins between the same nets as one 48-fin and one 24-fin device).
Pull-up: top = vddq, bot = pad. Pull-down: top = pad, bot = vss. The NMOS source is always at
bot, so a pull-up segment's gate drive is vdd - V(pad) (0.45 V at the high level, 0.575 V at
the middle) and a pull-down's is the full vdd.
Sizes: R1 = 150 ohm nominal is half of the 300 ohm target; the other half is the segments.
A pull-up segment at the high level measures about 8.5 kohm per fin at tt (25 C) and about
12.5 kohm per fin at ss (105 C, 0.43 V of gate drive); a pull-down about 5.2 kohm per fin at
tt and 4.3 kohm at ff. The range is set by the two ends: at ss (R1 x1.2) the pull-up must
reach its target with the slowest devices, at ff (R1 x0.8) the pull-down must not overshoot
with the fastest. With 3 fins an LSB (93 fins at code 31) the driver bench's codes (schematic,
nominal) are 17 to 22 at ss, 10 to 14 at tt and 7 to 9 at ff; codes 0 to 6 and 23 to 31 serve
no corner. Why not finer: the legs' needs span about 2.7 times from ff to ss (as a continuous
leg, 23 fins for D at ff to 63 for A at ss), so a binary code that keeps ss under about 28 of 31
allows an LSB at most about 1.33 times finer (2.25 fin-equivalents), which below 3 fins needs
stacked devices, since the third-leg's LSB is one fin; a segment on at every code is not
possible, as code 0 must turn the leg off (the receiving slice holds its driver off by its
codes). The high level's error at ff comes mostly from the ZQ search's rounding and the
replica's step B (the driver's failure note for the high level at ff), not from the LSB.
Why M4 and M3 are split: over the mismatch run every device carries its own 15 mV draw whatever
its fins, and a device drawn as parallel instances, each with its own draw, stands for the
larger device's smaller sigma. The leg's threshold sigma at a code, the current-weighted draws
of its on devices, is 8.7 mV at code 12 (M3[1:0], M2) against 11.2 mV with M3 as one device,
6.7 mV at code 20 against 12.4, 10.6 mV at code 8 against 15; codes 7 and below are as before.
Step B of the replica rests on one A leg and one B leg, so this sigma sets how far B's code
moves over the seeds (the driver documentation's mismatch check). Splitting further (every
segment in 3-fin devices) would cost 26 devices a leg; these two splits cost 4 a leg, 160 in the
lane's two drivers. A first cut had 4 fins an LSB: codes 14-16 at ss, 8-10 at tt and
5-7 at ff, coarser at ff and low at tt. slvt is used for its smaller spread between
0.45 V and 0.7 V of drive than lvt. A code of 0 turns the leg fully off. An off segment adds
about 0.011 fF per fin of source capacitance at bot (1 fF a pull-up leg on the pad).
Wire load: node m carries cwire (the ports are loaded above).} -200 -560 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=top}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=bot}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=g4}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=g3}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=g2}
C {ipin.sym} -300 0 0 0 {name=p6 lab=g1}
C {ipin.sym} -300 40 0 0 {name=p7 lab=g0}
C {iopin.sym} -300 80 0 0 {name=p8 lab=vss}
C {res.sym} -100 -200 0 0 {name=R1 value="\{150*rscale\}" m=1}
C {lab_pin.sym} -100 -230 0 0 {name=l1 lab=top}
C {lab_pin.sym} -100 -170 0 0 {name=l2 lab=m}
C {finfet/nfet.sym} 0 0 0 0 {name=M4[3:0] model=nmos_slvt nfin=12 l=21n}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=m}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=g4}
C {lab_pin.sym} 0 30 0 0 {name=l5 lab=bot}
C {lab_pin.sym} 20 0 0 0 {name=l6 lab=vss}
C {finfet/nfet.sym} 100 0 0 0 {name=M3[1:0] model=nmos_slvt nfin=12 l=21n}
C {lab_pin.sym} 100 -30 0 0 {name=l7 lab=m}
C {lab_pin.sym} 80 0 0 0 {name=l8 lab=g3}
C {lab_pin.sym} 100 30 0 0 {name=l9 lab=bot}
C {lab_pin.sym} 120 0 0 0 {name=l10 lab=vss}
C {finfet/nfet.sym} 200 0 0 0 {name=M2 model=nmos_slvt nfin=12 l=21n}
C {lab_pin.sym} 200 -30 0 0 {name=l11 lab=m}
C {lab_pin.sym} 180 0 0 0 {name=l12 lab=g2}
C {lab_pin.sym} 200 30 0 0 {name=l13 lab=bot}
C {lab_pin.sym} 220 0 0 0 {name=l14 lab=vss}
C {finfet/nfet.sym} 300 0 0 0 {name=M1 model=nmos_slvt nfin=6 l=21n}
C {lab_pin.sym} 300 -30 0 0 {name=l15 lab=m}
C {lab_pin.sym} 280 0 0 0 {name=l16 lab=g1}
C {lab_pin.sym} 300 30 0 0 {name=l17 lab=bot}
C {lab_pin.sym} 320 0 0 0 {name=l18 lab=vss}
C {finfet/nfet.sym} 400 0 0 0 {name=M0 model=nmos_slvt nfin=3 l=21n}
C {lab_pin.sym} 400 -30 0 0 {name=l19 lab=m}
C {lab_pin.sym} 380 0 0 0 {name=l20 lab=g0}
C {lab_pin.sym} 400 30 0 0 {name=l21 lab=bot}
C {lab_pin.sym} 420 0 0 0 {name=l22 lab=vss}
C {capa.sym} 500 0 0 0 {name=C1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 500 -30 0 0 {name=l23 lab=m}
C {lab_pin.sym} 500 30 0 0 {name=l24 lab=vss}
