v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zq_cmp: the ZQ comparator's clocked sampler, a PMOS-input StrongARM with a NOR set-reset latch,
behind the continuous-time pre-amplifier zq_pre (the zq_cal level joins them; zq_pre's text gives
the gain, about 600, that divides this cell's offset at the pins), its inputs and its output sense
swapped by the pin swap so that the ZQ sequencer can cancel what offset is left.
out = 1 when inp > inn at the last rising edge of ck (held while ck is low), for either swap.
Topology: ck -> INV (M1/M2) -> ckb, the comparator's own clock buffer. swap -> INV (M26/M27)
-> swb. Input cross switches, NMOS pass devices: swap = 0, gp = inp (M28), gn = inn (M32);
swap = 1, gp = inn (M30), gn = inp (M34). Evaluation while ck is high (ckb
low): tail PMOS M3 from vdd; input pair M4 (gp, drain x1), M5 (gn, drain x2); cross-coupled
PMOS M6 (x1 -> o1, gate o2), M7 (x2 -> o2, gate o1); cross-coupled NMOS M8 (o1, gate o2), M9
(o2, gate o1) to vss. Reset while ck is low (ckb high): M10-M13 pull o1, o2, x1, x2 to vss,
and M42 pulls the tail to vss, so that every evaluation starts from the same state. Without
M42 the tail floats in reset and discharges through the input pair until it turns off, slowly
(subthreshold) and by an amount that depends on the pair's own draws: in a successive-
approximation run at ss the offset of one seed (seed 7 of the mismatch run) moved from +16.4
to +18.8 mV as the reset grew from 40 ps to 500 ps, and its straight and swapped offsets
(+17.9 and -9.5 mV at a 100 ps reset) did not cancel; with M42, +3.7 and -2.3 mV, the same
within 0.1 mV at a reset of 40, 100 or 500 ps (design runs, docs/driver.md).
The gate with the lower voltage carries more current, so o1 wins when gp < gn and o2 when
gp > gn. Latch: q = NOR(o1, qb) (M14-M17), qb = NOR(o2, q) (M18-M21); both o low during reset
hold it. Output: a = INV(qb) (M22/M23) and ab = INV(q) (M24/M25), one inverter on each latch
node so that both carry the same load; a transmission-gate mux gives y = ab when swap = 0
(M38/M39) and y = a when swap = 1 (M36/M37); out = INV(y) (M40/M41). So out = q (gp > gn, that
is inp > inn) when straight and out = not q (gn > gp, again inp > inn) when swapped.
Offset and its cancellation: the core's own offset (the draws of M4 to M9 above all) adds to
gp - gn; swapping the inputs and inverting the output turns it into minus itself at the pins,
while the switches, which carry no DC current into the gates, add none. The ZQ sequencer runs
each search once straight and once swapped and keeps the mean code. What does not change sign
with the swap (the pins' different source impedances and the kickback onto vref) stays.
Matching: the specification's 15 mV is drawn for every device whatever its fins, so the matched
devices are drawn as parallel instances (vectored names M4[7:0]: eight devices of 2 fins a side,
each with its own draw): an instance carries an eighth of its side's current, so the input pair
stands for a pair of about 15 mV x sqrt(2/8) = 7.5 mV sigma; the cross-coupled PMOS and NMOS as
two 1-fin devices a side (M6[1:0] .. M9[1:0]: 10.6 mV a pair of devices). What results over the
specification's mismatch run (32 seeds, the driver bench, 2026-12-21): an offset of about 17 to
19 mV sigma at every corner (-40 to +69 mV), the latch's draws weighing more than the input
pair's (seed 4 at tt: 12.4 mV with the latch's draws alone, 4.4 mV with the pair's). That is not
small enough: the replica's range leaves 5 to 30 mV between the nominal code and code 31, so one
of a step's two searches often meets the end of the range (docs/failures/driver-zq-offset-range.md);
an offset trim ahead of the searches is still to be drawn.
Sizes: PMOS inputs because the inputs sit at 70 to 250 mV (VDDQ/7, VDDQ/4, VDDQ/2), leaving
0.45 to 0.63 V of source-gate drive under a tail near vdd. Input pair 16 fins a side (lvt) in
eight instances; tail nfin 6; latch PMOS and NMOS 2 fins a side in two instances; resets nfin 2;
switches nfin 2 n and p (a gate load: several kohm do not matter at word-clock rates). Speed
matters little: the calibration clock runs at 1 GHz or slower.
Wire load: ckb, tail, x1, x2, o1, o2, q, qb, m1, m2, swb, gp, gn, a, ab, y carry cwire (the ports
are loaded above).} -200 -1100 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=ck}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=swap}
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
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=gp}
C {lab_pin.sym} 300 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vdd}
C {finfet/pfet.sym} 400 0 0 0 {name=M5[7:0] model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 400 -30 0 0 {name=l17 lab=x2}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=gn}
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
C {finfet/pfet.sym} 500 300 0 0 {name=M26 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 500 270 0 0 {name=l121 lab=swb}
C {lab_pin.sym} 480 300 0 0 {name=l122 lab=swap}
C {lab_pin.sym} 500 330 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 520 300 0 0 {name=l124 lab=vdd}
C {finfet/nfet.sym} 600 300 0 0 {name=M27 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 600 270 0 0 {name=l125 lab=swb}
C {lab_pin.sym} 580 300 0 0 {name=l126 lab=swap}
C {lab_pin.sym} 600 330 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l128 lab=vss}
C {finfet/nfet.sym} 700 300 0 0 {name=M28 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 700 270 0 0 {name=l129 lab=inp}
C {lab_pin.sym} 680 300 0 0 {name=l130 lab=swb}
C {lab_pin.sym} 700 330 0 0 {name=l131 lab=gp}
C {lab_pin.sym} 720 300 0 0 {name=l132 lab=vss}
C {finfet/nfet.sym} 900 300 0 0 {name=M30 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 900 270 0 0 {name=l137 lab=inn}
C {lab_pin.sym} 880 300 0 0 {name=l138 lab=swap}
C {lab_pin.sym} 900 330 0 0 {name=l139 lab=gp}
C {lab_pin.sym} 920 300 0 0 {name=l140 lab=vss}
C {finfet/nfet.sym} 100 450 0 0 {name=M32 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 100 420 0 0 {name=l145 lab=inn}
C {lab_pin.sym} 80 450 0 0 {name=l146 lab=swb}
C {lab_pin.sym} 100 480 0 0 {name=l147 lab=gn}
C {lab_pin.sym} 120 450 0 0 {name=l148 lab=vss}
C {finfet/nfet.sym} 300 450 0 0 {name=M34 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 300 420 0 0 {name=l153 lab=inp}
C {lab_pin.sym} 280 450 0 0 {name=l154 lab=swap}
C {lab_pin.sym} 300 480 0 0 {name=l155 lab=gn}
C {lab_pin.sym} 320 450 0 0 {name=l156 lab=vss}
C {finfet/nfet.sym} 500 450 0 0 {name=M36 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 500 420 0 0 {name=l161 lab=a}
C {lab_pin.sym} 480 450 0 0 {name=l162 lab=swap}
C {lab_pin.sym} 500 480 0 0 {name=l163 lab=y}
C {lab_pin.sym} 520 450 0 0 {name=l164 lab=vss}
C {finfet/pfet.sym} 600 450 0 0 {name=M37 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 600 420 0 0 {name=l165 lab=a}
C {lab_pin.sym} 580 450 0 0 {name=l166 lab=swb}
C {lab_pin.sym} 600 480 0 0 {name=l167 lab=y}
C {lab_pin.sym} 620 450 0 0 {name=l168 lab=vdd}
C {finfet/nfet.sym} 700 450 0 0 {name=M38 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 700 420 0 0 {name=l169 lab=ab}
C {lab_pin.sym} 680 450 0 0 {name=l170 lab=swb}
C {lab_pin.sym} 700 480 0 0 {name=l171 lab=y}
C {lab_pin.sym} 720 450 0 0 {name=l172 lab=vss}
C {finfet/pfet.sym} 800 450 0 0 {name=M39 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 800 420 0 0 {name=l173 lab=ab}
C {lab_pin.sym} 780 450 0 0 {name=l174 lab=swap}
C {lab_pin.sym} 800 480 0 0 {name=l175 lab=y}
C {lab_pin.sym} 820 450 0 0 {name=l176 lab=vdd}
C {finfet/pfet.sym} 900 450 0 0 {name=M40 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 900 420 0 0 {name=l177 lab=out}
C {lab_pin.sym} 880 450 0 0 {name=l178 lab=y}
C {lab_pin.sym} 900 480 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 920 450 0 0 {name=l180 lab=vdd}
C {finfet/nfet.sym} 100 600 0 0 {name=M42 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 100 570 0 0 {name=l197 lab=tail}
C {lab_pin.sym} 80 600 0 0 {name=l198 lab=ckb}
C {lab_pin.sym} 100 630 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 120 600 0 0 {name=l200 lab=vss}
C {finfet/nfet.sym} 0 600 0 0 {name=M41 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 0 570 0 0 {name=l181 lab=out}
C {lab_pin.sym} -20 600 0 0 {name=l182 lab=y}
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
C {capa.sym} 0 850 0 0 {name=C11 value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 820 0 0 {name=l185 lab=swb}
C {lab_pin.sym} 0 880 0 0 {name=l186 lab=vss}
C {capa.sym} 100 850 0 0 {name=C12 value="\{cwire*cscale\}"}
C {lab_pin.sym} 100 820 0 0 {name=l187 lab=gp}
C {lab_pin.sym} 100 880 0 0 {name=l188 lab=vss}
C {capa.sym} 200 850 0 0 {name=C13 value="\{cwire*cscale\}"}
C {lab_pin.sym} 200 820 0 0 {name=l189 lab=gn}
C {lab_pin.sym} 200 880 0 0 {name=l190 lab=vss}
C {capa.sym} 300 850 0 0 {name=C14 value="\{cwire*cscale\}"}
C {lab_pin.sym} 300 820 0 0 {name=l191 lab=a}
C {lab_pin.sym} 300 880 0 0 {name=l192 lab=vss}
C {capa.sym} 400 850 0 0 {name=C15 value="\{cwire*cscale\}"}
C {lab_pin.sym} 400 820 0 0 {name=l193 lab=ab}
C {lab_pin.sym} 400 880 0 0 {name=l194 lab=vss}
C {capa.sym} 500 850 0 0 {name=C16 value="\{cwire*cscale\}"}
C {lab_pin.sym} 500 820 0 0 {name=l195 lab=y}
C {lab_pin.sym} 500 880 0 0 {name=l196 lab=vss}
