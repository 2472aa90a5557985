v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zq_cmp: the ZQ comparator's clocked sampler, a PMOS-input StrongARM with a NOR set-reset latch,
behind the continuous-time pre-amplifier zq_pre (the zq_cal level joins them; zq_pre's text gives
the gain, about 600, that divides this cell's offset at the pins, and the offset trim that
cancels what is left at the pins).
out = 1 when inp > inn at the last rising edge of ck (held while ck is low).
Topology: ck -> INV (M1/M2) -> ckb, the comparator's own clock buffer. Evaluation while ck is
high (ckb low): tail PMOS M3 from vdd; input pair M4 (gate inp, drain x1), M5 (inn, drain x2);
cross-coupled PMOS M6 (x1 -> o1, gate o2), M7 (x2 -> o2, gate o1); cross-coupled NMOS M8 (o1,
gate o2), M9 (o2, gate o1) to vss. Reset while ck is low (ckb high): M10-M13 pull o1, o2, x1, x2
to vss, and M42 pulls the tail to vss, so that every evaluation starts from the same state.
Without M42 the tail floats in reset and discharges through the input pair until it turns off,
slowly (subthreshold) and by an amount that depends on the pair's own draws: in a successive-
approximation run at ss the offset of one seed (seed 7 of the mismatch run) moved from +16.4
to +18.8 mV as the reset grew from 40 ps to 500 ps; with M42 it stayed within 0.1 mV at a reset
of 40, 100 or 500 ps (design runs of the first design, the StrongARM alone, docs/driver.md).
The gate with the lower voltage carries more current, so o1 wins when inp < inn and o2 when
inp > inn. Latch: q = NOR(o1, qb) (M14-M17), qb = NOR(o2, q) (M18-M21); both o low during reset
hold it. Output: a = INV(qb) (M22/M23) and ab = INV(q) (M24/M25), one inverter on each latch
node so that both carry the same load (a drives nothing else); out = INV(ab) (M40/M41) = q, which
is 1 when o2 won, that is when inp > inn. Checked on the nominal cell (a transient design run,
its deck not kept, 2026-12-21: inputs at 0.165 V common mode, inp - inn +1, -1, +1 mV in turn,
ck at 1 GHz, 1 ps step): out 1, 0, 1 at tt, ss and ff.
Offset: the core's own offset (the draws of M4 to M9 above all) adds to inp - inn; ahead of it
zq_pre's gain divides it by some 600 at the pins, and the trim search, which the ZQ sequencer
runs with zq_pre's inputs shorted, cancels the whole chain's offset, this cell's share included.
Matching: the specification's 15 mV is drawn for every device whatever its fins, so the matched
devices are drawn as parallel instances (vectored names M4[7:0]: eight devices of 2 fins a side,
each with its own draw): an instance carries an eighth of its side's current, so the input pair
stands for a pair of about 15 mV x sqrt(2/8) = 7.5 mV sigma; the cross-coupled PMOS and NMOS as
two 1-fin devices a side (M6[1:0] .. M9[1:0]: 10.6 mV a pair of devices). What the first design
(this cell alone on the pins) gave over the specification's mismatch run (32 seeds, the driver
bench, 2026-12-21): an offset of about 17 to 19 mV sigma at every corner (-40 to +69 mV), the
latch's draws weighing more than the input pair's (seed 4 at tt: 12.4 mV with the latch's draws
alone, 4.4 mV with the pair's): far beyond the replica's range
(docs/failures/driver-zq-offset-range.md), hence zq_pre ahead of it.
Sizes: PMOS inputs; the inputs are zq_pre's outputs, at about 0.15 to 0.18 V of common mode,
leaving some 0.5 V of source-gate drive under a tail near vdd. Input pair 16 fins a side (lvt) in
eight instances; tail nfin 6; latch PMOS and NMOS 2 fins a side in two instances; resets nfin 2.
Speed matters little: the calibration clock runs at 1 GHz or slower.
Wire load: ckb, tail, x1, x2, o1, o2, q, qb, m1, m2, a, ab carry cwire (the ports are loaded
above).} -200 -1100 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=ck}
C {opin.sym} -400 -140 0 0 {name=p4 lab=out}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p6 lab=vss}
C {finfet/pfet.sym} 0 0 0 0 {name=M1 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 0 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {finfet/nfet.sym} 100 0 0 0 {name=M2 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 100 -30 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 100 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=vss}
C {finfet/pfet.sym} 200 0 0 0 {name=M3 model=pmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 200 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 200 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
C {finfet/pfet.sym} 300 0 0 0 {name=M4[7:0] model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 300 -30 0 0 {name=l13 lab=x1}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 300 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vdd}
C {finfet/pfet.sym} 400 0 0 0 {name=M5[7:0] model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 400 -30 0 0 {name=l17 lab=x2}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 400 30 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vdd}
C {finfet/pfet.sym} 500 0 0 0 {name=M6[1:0] model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 500 -30 0 0 {name=l21 lab=o1}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=o2}
C {lab_pin.sym} 500 30 0 0 {name=l23 lab=x1}
C {lab_pin.sym} 520 0 0 0 {name=l24 lab=vdd}
C {finfet/pfet.sym} 600 0 0 0 {name=M7[1:0] model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 600 -30 0 0 {name=l25 lab=o2}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=o1}
C {lab_pin.sym} 600 30 0 0 {name=l27 lab=x2}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vdd}
C {finfet/nfet.sym} 700 0 0 0 {name=M8[1:0] model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 700 -30 0 0 {name=l29 lab=o1}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=o2}
C {lab_pin.sym} 700 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=l32 lab=vss}
C {finfet/nfet.sym} 800 0 0 0 {name=M9[1:0] model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 800 -30 0 0 {name=l33 lab=o2}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=o1}
C {lab_pin.sym} 800 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l36 lab=vss}
C {finfet/nfet.sym} 900 0 0 0 {name=M10 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 900 -30 0 0 {name=l37 lab=o1}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=ckb}
C {lab_pin.sym} 900 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l40 lab=vss}
C {finfet/nfet.sym} 0 150 0 0 {name=M11 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 0 120 0 0 {name=l41 lab=o2}
C {lab_pin.sym} -20 150 0 0 {name=l42 lab=ckb}
C {lab_pin.sym} 0 180 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l44 lab=vss}
C {finfet/nfet.sym} 100 150 0 0 {name=M12 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 100 120 0 0 {name=l45 lab=x1}
C {lab_pin.sym} 80 150 0 0 {name=l46 lab=ckb}
C {lab_pin.sym} 100 180 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 120 150 0 0 {name=l48 lab=vss}
C {finfet/nfet.sym} 200 150 0 0 {name=M13 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 200 120 0 0 {name=l49 lab=x2}
C {lab_pin.sym} 180 150 0 0 {name=l50 lab=ckb}
C {lab_pin.sym} 200 180 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 220 150 0 0 {name=l52 lab=vss}
C {finfet/pfet.sym} 300 150 0 0 {name=M14 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 300 120 0 0 {name=l53 lab=m1}
C {lab_pin.sym} 280 150 0 0 {name=l54 lab=o1}
C {lab_pin.sym} 300 180 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 320 150 0 0 {name=l56 lab=vdd}
C {finfet/pfet.sym} 400 150 0 0 {name=M15 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 400 120 0 0 {name=l57 lab=q}
C {lab_pin.sym} 380 150 0 0 {name=l58 lab=qb}
C {lab_pin.sym} 400 180 0 0 {name=l59 lab=m1}
C {lab_pin.sym} 420 150 0 0 {name=l60 lab=vdd}
C {finfet/nfet.sym} 500 150 0 0 {name=M16 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 500 120 0 0 {name=l61 lab=q}
C {lab_pin.sym} 480 150 0 0 {name=l62 lab=o1}
C {lab_pin.sym} 500 180 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 520 150 0 0 {name=l64 lab=vss}
C {finfet/nfet.sym} 600 150 0 0 {name=M17 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 600 120 0 0 {name=l65 lab=q}
C {lab_pin.sym} 580 150 0 0 {name=l66 lab=qb}
C {lab_pin.sym} 600 180 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 620 150 0 0 {name=l68 lab=vss}
C {finfet/pfet.sym} 700 150 0 0 {name=M18 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 700 120 0 0 {name=l69 lab=m2}
C {lab_pin.sym} 680 150 0 0 {name=l70 lab=o2}
C {lab_pin.sym} 700 180 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 720 150 0 0 {name=l72 lab=vdd}
C {finfet/pfet.sym} 800 150 0 0 {name=M19 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 800 120 0 0 {name=l73 lab=qb}
C {lab_pin.sym} 780 150 0 0 {name=l74 lab=q}
C {lab_pin.sym} 800 180 0 0 {name=l75 lab=m2}
C {lab_pin.sym} 820 150 0 0 {name=l76 lab=vdd}
C {finfet/nfet.sym} 900 150 0 0 {name=M20 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 900 120 0 0 {name=l77 lab=qb}
C {lab_pin.sym} 880 150 0 0 {name=l78 lab=o2}
C {lab_pin.sym} 900 180 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 920 150 0 0 {name=l80 lab=vss}
C {finfet/nfet.sym} 0 300 0 0 {name=M21 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 0 270 0 0 {name=l81 lab=qb}
C {lab_pin.sym} -20 300 0 0 {name=l82 lab=q}
C {lab_pin.sym} 0 330 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l84 lab=vss}
C {finfet/pfet.sym} 100 300 0 0 {name=M22 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 100 270 0 0 {name=l85 lab=a}
C {lab_pin.sym} 80 300 0 0 {name=l86 lab=qb}
C {lab_pin.sym} 100 330 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 120 300 0 0 {name=l88 lab=vdd}
C {finfet/nfet.sym} 200 300 0 0 {name=M23 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 200 270 0 0 {name=l89 lab=a}
C {lab_pin.sym} 180 300 0 0 {name=l90 lab=qb}
C {lab_pin.sym} 200 330 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l92 lab=vss}
C {finfet/pfet.sym} 300 300 0 0 {name=M24 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 300 270 0 0 {name=l113 lab=ab}
C {lab_pin.sym} 280 300 0 0 {name=l114 lab=q}
C {lab_pin.sym} 300 330 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 320 300 0 0 {name=l116 lab=vdd}
C {finfet/nfet.sym} 400 300 0 0 {name=M25 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 400 270 0 0 {name=l117 lab=ab}
C {lab_pin.sym} 380 300 0 0 {name=l118 lab=q}
C {lab_pin.sym} 400 330 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l120 lab=vss}
C {finfet/pfet.sym} 900 450 0 0 {name=M40 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 900 420 0 0 {name=l177 lab=out}
C {lab_pin.sym} 880 450 0 0 {name=l178 lab=ab}
C {lab_pin.sym} 900 480 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 920 450 0 0 {name=l180 lab=vdd}
C {finfet/nfet.sym} 100 600 0 0 {name=M42 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 100 570 0 0 {name=l197 lab=tail}
C {lab_pin.sym} 80 600 0 0 {name=l198 lab=ckb}
C {lab_pin.sym} 100 630 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 120 600 0 0 {name=l200 lab=vss}
C {finfet/nfet.sym} 0 600 0 0 {name=M41 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 0 570 0 0 {name=l181 lab=out}
C {lab_pin.sym} -20 600 0 0 {name=l182 lab=ab}
C {lab_pin.sym} 0 630 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l184 lab=vss}
C {capa.sym} 0 700 0 0 {name=C1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 670 0 0 {name=l93 lab=ckb}
C {lab_pin.sym} 0 730 0 0 {name=l94 lab=vss}
C {capa.sym} 100 700 0 0 {name=C2 value="\{cwire*cscale\}"}
C {lab_pin.sym} 100 670 0 0 {name=l95 lab=tail}
C {lab_pin.sym} 100 730 0 0 {name=l96 lab=vss}
C {capa.sym} 200 700 0 0 {name=C3 value="\{cwire*cscale\}"}
C {lab_pin.sym} 200 670 0 0 {name=l97 lab=x1}
C {lab_pin.sym} 200 730 0 0 {name=l98 lab=vss}
C {capa.sym} 300 700 0 0 {name=C4 value="\{cwire*cscale\}"}
C {lab_pin.sym} 300 670 0 0 {name=l99 lab=x2}
C {lab_pin.sym} 300 730 0 0 {name=l100 lab=vss}
C {capa.sym} 400 700 0 0 {name=C5 value="\{cwire*cscale\}"}
C {lab_pin.sym} 400 670 0 0 {name=l101 lab=o1}
C {lab_pin.sym} 400 730 0 0 {name=l102 lab=vss}
C {capa.sym} 500 700 0 0 {name=C6 value="\{cwire*cscale\}"}
C {lab_pin.sym} 500 670 0 0 {name=l103 lab=o2}
C {lab_pin.sym} 500 730 0 0 {name=l104 lab=vss}
C {capa.sym} 600 700 0 0 {name=C7 value="\{cwire*cscale\}"}
C {lab_pin.sym} 600 670 0 0 {name=l105 lab=q}
C {lab_pin.sym} 600 730 0 0 {name=l106 lab=vss}
C {capa.sym} 700 700 0 0 {name=C8 value="\{cwire*cscale\}"}
C {lab_pin.sym} 700 670 0 0 {name=l107 lab=qb}
C {lab_pin.sym} 700 730 0 0 {name=l108 lab=vss}
C {capa.sym} 800 700 0 0 {name=C9 value="\{cwire*cscale\}"}
C {lab_pin.sym} 800 670 0 0 {name=l109 lab=m1}
C {lab_pin.sym} 800 730 0 0 {name=l110 lab=vss}
C {capa.sym} 900 700 0 0 {name=C10 value="\{cwire*cscale\}"}
C {lab_pin.sym} 900 670 0 0 {name=l111 lab=m2}
C {lab_pin.sym} 900 730 0 0 {name=l112 lab=vss}
C {capa.sym} 300 850 0 0 {name=C14 value="\{cwire*cscale\}"}
C {lab_pin.sym} 300 820 0 0 {name=l191 lab=a}
C {lab_pin.sym} 300 880 0 0 {name=l192 lab=vss}
C {capa.sym} 400 850 0 0 {name=C15 value="\{cwire*cscale\}"}
C {lab_pin.sym} 400 820 0 0 {name=l193 lab=ab}
C {lab_pin.sym} 400 880 0 0 {name=l194 lab=vss}
