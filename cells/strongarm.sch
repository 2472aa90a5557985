v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm: half-rate PMOS-input slicer in a double-tail form: an integrating PMOS pre-amplifier
whose own outputs switch an NMOS-input latch on (one clock, ck_b, and no second phase), set/reset
pull-downs and keepers at its output, and a 4-bit resistive trim of its own offset.
Topology.
Pre-amplifier: MT (PMOS, gate ck_b) from vdd to tail; the input pair M1 (gate inp, drain x1) and
M2 (gate inn, drain x2) from tail; CX1, CX2 integrate on x1, x2; MR1, MR2 (gate ck_b) hold x1, x2
at vss while ck_b is high. When ck_b falls both nodes rise, the one on the lower input faster, and
their difference grows as they integrate.
Latch: MN1 (gate x1) and MN2 (gate x2) are its split tails la and lb, off while x1 and x2 are low
and switched on as they pass their threshold, some 0.3 V (so the latch needs no clock of its own);
MN5, MN6 (sources la, lb) and MP3, MP4 are cross-coupled on ap and an; MP5 (gate x1) and MP6 (gate
x2) hold ap and an at vdd while x1, x2 are low and release them as they rise. x1 rising first pulls
ap down: inp below inn decides 0 (ap low), above it 1 (an low). Decided, it is a CMOS latch on its
tails and holds until ck_b rises.
Output: MV1, MV2 give s = not an and MV3, MV4 r = not ap (the inverters keep the latch's state off
ap and an: docs/failures/rx-slicer-latch-hysteresis.md); s high pulls q_b down through MS1, r high
pulls q down through MS2; the keepers MK1 to MK4 (two inverters between q and q_b) hold the decision
through the reset, when s = r = 0. q = 1 when inp > inn.
Trim (trim3..trim0, MSB first; offset binary, 8 the middle code, where the trip point is the
untrimmed slicer's): resistive leaks on the integrating nodes. A leak slows the node it drains, so
leaking x2 (the inn side) favours 0 and the trip point rises with the code. Codes 8 + b (trim3 = 1)
leak x2 through b units: MA0, MA1, MA2 (gates trim0..2; 1, 2, 4 fins) from x2 to RA0, RA1, RA2 (30,
15, 7.5 kohm), whose common end kam goes to vss through MA3 (gate trim3). Codes b = 0 to 7 (trim3 =
0) leak x1 through (7 - b) + 4 units: MC3 (gate tn3 = not trim3) from x1 to kbs, and from kbs RCX
(7.5 kohm, four units) and MC0, MC1, MC2 (gates tn0..2 = not trim0..2) with RC0, RC1, RC2 to vss.
MI0..MI3 with MJ0..MJ3 are the inverters that give tn0..tn3. One unit is 30 kohm with its 1-fin
switch; each bit's switch has fins in proportion to its weight, so that switch and resistor keep
the same ratio and the weights stay binary at every corner. At the middle code every trim switch
on x1 and x2 is off: the trim draws no current and adds no noise, and x1 and x2 carry the same
drain junctions (MA0..MA2: 7 fins on x2; MC3: 7 fins on x1), so that the cell is mirror-symmetric
there (the model's noise analysis takes it so, docs/model.md).
Why four units from RCX: at the step from code 7 to 8, x2 loses the nodes ka0..ka2 that its bit
switches expose at code 7 (their wire, a favour to 0 that the step takes away); four units of leak
that x1 loses at the same step outweigh it at both wire loads. Why CB1 and CB2 (1 and 3 times
cwire): in the lower half a bit switch that turns on exposes its node's wire on x1 as well as its
leak, both favouring 1; with CB1, CB2 the nodes kb0, kb1, kb2 carry 1, 2 and 4 wires, so that what
a bit exposes scales with its weight like its leak. Without them the lower half's step from code
3 to 4 (one bit on, two off) was 0.3 mV at 0.3 fF at tt, and at ss its decisions no longer settled.
Trim table (design runs, the nominal slicer on successive-approximation inputs behind 25 ohm, each
code, referred to the pad through the receive equaliser's DC gain 0.851; 2026-12-21; the slicer
bench's nominal table gives the same): code 0 to 15 from -86 to +54 mV about code 8 at tt for the
low threshold (-85 to +59 for the high), -104 to +64 at ss, -83 to +51 at ff; monotonic at every corner, both thresholds and both wire loads; the least step at the
pad 3.9 mV at tt, 5.2 at ss, 4.2 at ff (2.2, 3.6 and 2.4 mV with 0.3 fF of wire), always the step
from 11 to 12 (two bits off, one on); the step from 7 to 8 is the largest, 13 to 25 mV. The reach either way, some 50 mV up and 80 mV down at the pad, covers the
untrimmed offsets of the mismatch run (-21 to +34 mV at the pad at ss, below).
Sizes and reasons.
Input pair: 16 fins a side, pmos_rvt, drawn as M1[7:0] and M2[7:0], eight instances of 2 fins a
side, each its own threshold draw: together they stand for a 16-fin device's smaller sigma, 15 mV /
sqrt(8) = 5.3 mV a side (7.5 mV for the pair). rvt rather than lvt: for the same current the tail
node sits higher, so the pair keeps its headroom while x1, x2 rise to the latch's threshold at the
low threshold's input level (near 50 mV at the slicer): the gain ahead of the latch rose from 3.0
to 3.6 at tt. 16 fins a side rather than 32: 32 gave 1.29 mV of noise at ss against 1.50 but twice
the kickback (on a DAC with 50 fF, -6.6 to +9.7 mV against -3.4 to +4.9 at tt).
CX1, CX2: 2 fF each ((2f*cscale)): the integrating capacitance sets how much of each node's kT/C
noise and of the pair's noise the decision sees; with 3 fF the decision at ss took 6 ps more.
MT: 8 fins: the integration's current; on an earlier version, 12 fins made the decision at ss 7 ps
faster and the noise 0.2 mV higher (less gain: the pair works at a higher current density).
MR1, MR2: 6 fins: x1 and x2 must be back at vss within the 62.5 ps reset at ss with CX and the pair's
drains on them (2 fins left 0.14 V on x at the next evaluation at ss).
MN1, MN2: 12 fins each, drawn as MN1[1:0], MN2[1:0], two instances of 6 fins: more gm makes the
latch's own noise, referred through the pre-amplifier's gain, smaller (on an earlier version with
32 input fins a side, 2 fins gave 3.2 mV at tt and 6 gave 1.9); two instances each stand for 10.6 mV
a side, and each instance moves the trip point by 0.15 mV a mV.
MN5, MN6: 6 fins, MP3, MP4: 4 fins, MP5, MP6: 3 fins: the latch's regeneration and its outputs'
reset within the reset phase; each drawn once (15 mV each), each moving the trip point by 0.1 mV
a mV or less.
Output: inverters 3 + 3 fins; MS1, MS2 6 fins; keepers 2 + 2 fins (the pull-downs overpower the
keepers' PMOS by 3 to 1); q and q_b drive the next flip-flop and its wire.
Trim: 30 kohm a unit gives 4 to 10 mV a step at the pad; the inverters 1 + 1 fins (static).
Noise (the model's analysis, model/noise.py; docs/model.md): at the low threshold 1.20 mV rms at
tt and 1.50 at ss (the model bench: 1.20, 1.50, 1.18 at tt, ss, ff; 1.0, 1.2, 1.0 at the high
threshold). Its parts at tt (ss): the input pair 61 % (55 %) of sigma^2, MN1 and MN2 15 % (18 %),
MR1 and MR2 13 % (13 %), MP5 and MP6 7 % (9 %), MN5 and MN6 4 % (4 %), MP3 and MP4 under 1 % (1 %),
the trim's switches, the tail and the output stage nothing.
Offset: one-instance sensitivities (+15 mV on one instance, tt, low threshold): each input
instance 1.7 to 2.0 mV, each MN1, MN2 instance 2.1 to 2.3, MN5, MN6 0.8 to 1.1, MP5, MP6 0.5 to 0.7,
MP3, MP4 0.2 to 0.6, the rest 0.3 or less: a linear sigma of 8.7 mV at the slicer's input. Over the
mismatch run (benches/slicer.py, 32 seeds, the four slicers of each) the untrimmed trip points at
the pad spread with an sd of 9.4, 10.1 and 9.2 mV at tt, ss and ff (-21 to +34 mV), and the trim
and the reference DAC bring every slicer within 3.8, 4.0 and 5.4 mV of its target.
Decision time (benches/slicer_timing.py, 1 mV): 42 ps at tt, 60 ps at ss, 30 ps at ff.
All devices l = 21 nm.
Wire loads: CW1 to CW21 put (cwire*cscale) on each internal net (tail, x1, x2, la, lb, ap, an, s, r,
tn0..tn3, ka0..ka2, kam, kbs, kb0..kb2); the ports are loaded where the cell is used.
Drawing: the devices stand on a grid with a net label on every pin; vectored instances draw the
parallel devices; the ports are ipin, opin and iopin.} 0 -2600 0 0 0.3 0.3 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=ck_b}
C {ipin.sym} -300 20 0 0 {name=p4 lab=trim3}
C {ipin.sym} -300 60 0 0 {name=p5 lab=trim2}
C {ipin.sym} -300 100 0 0 {name=p6 lab=trim1}
C {ipin.sym} -300 140 0 0 {name=p7 lab=trim0}
C {opin.sym} -300 180 0 0 {name=p8 lab=q}
C {opin.sym} -300 220 0 0 {name=p9 lab=q_b}
C {iopin.sym} -300 260 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 300 0 0 {name=p11 lab=vss}
C {finfet/pfet.sym} 0 0 0 0 {name=MT model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck_b}
C {lab_pin.sym} 0 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {finfet/pfet.sym} 150 0 0 0 {name=M1[7:0] model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 150 -30 0 0 {name=l5 lab=x1}
C {lab_pin.sym} 130 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 150 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 170 0 0 0 {name=l8 lab=vdd}
C {finfet/pfet.sym} 300 0 0 0 {name=M2[7:0] model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 300 -30 0 0 {name=l9 lab=x2}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 300 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vdd}
C {capa.sym} 450 0 0 0 {name=CX1 value="\{2f*cscale\}" m=1}
C {lab_pin.sym} 450 -30 0 0 {name=l13 lab=x1}
C {lab_pin.sym} 450 30 0 0 {name=l14 lab=vss}
C {capa.sym} 600 0 0 0 {name=CX2 value="\{2f*cscale\}" m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l15 lab=x2}
C {lab_pin.sym} 600 30 0 0 {name=l16 lab=vss}
C {finfet/nfet.sym} 750 0 0 0 {name=MR1 model=nmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 750 -30 0 0 {name=l17 lab=x1}
C {lab_pin.sym} 730 0 0 0 {name=l18 lab=ck_b}
C {lab_pin.sym} 750 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 770 0 0 0 {name=l20 lab=vss}
C {finfet/nfet.sym} 900 0 0 0 {name=MR2 model=nmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 900 -30 0 0 {name=l21 lab=x2}
C {lab_pin.sym} 880 0 0 0 {name=l22 lab=ck_b}
C {lab_pin.sym} 900 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l24 lab=vss}
C {finfet/nfet.sym} 0 200 0 0 {name=MN1[1:0] model=nmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 0 170 0 0 {name=l25 lab=la}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=x1}
C {lab_pin.sym} 0 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
C {finfet/nfet.sym} 150 200 0 0 {name=MN2[1:0] model=nmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 150 170 0 0 {name=l29 lab=lb}
C {lab_pin.sym} 130 200 0 0 {name=l30 lab=x2}
C {lab_pin.sym} 150 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 170 200 0 0 {name=l32 lab=vss}
C {finfet/nfet.sym} 300 200 0 0 {name=MN5 model=nmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 300 170 0 0 {name=l33 lab=ap}
C {lab_pin.sym} 280 200 0 0 {name=l34 lab=an}
C {lab_pin.sym} 300 230 0 0 {name=l35 lab=la}
C {lab_pin.sym} 320 200 0 0 {name=l36 lab=vss}
C {finfet/nfet.sym} 450 200 0 0 {name=MN6 model=nmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 450 170 0 0 {name=l37 lab=an}
C {lab_pin.sym} 430 200 0 0 {name=l38 lab=ap}
C {lab_pin.sym} 450 230 0 0 {name=l39 lab=lb}
C {lab_pin.sym} 470 200 0 0 {name=l40 lab=vss}
C {finfet/pfet.sym} 600 200 0 0 {name=MP3 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 600 170 0 0 {name=l41 lab=ap}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=an}
C {lab_pin.sym} 600 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=vdd}
C {finfet/pfet.sym} 750 200 0 0 {name=MP4 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 750 170 0 0 {name=l45 lab=an}
C {lab_pin.sym} 730 200 0 0 {name=l46 lab=ap}
C {lab_pin.sym} 750 230 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 770 200 0 0 {name=l48 lab=vdd}
C {finfet/pfet.sym} 900 200 0 0 {name=MP5 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 900 170 0 0 {name=l49 lab=ap}
C {lab_pin.sym} 880 200 0 0 {name=l50 lab=x1}
C {lab_pin.sym} 900 230 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 920 200 0 0 {name=l52 lab=vdd}
C {finfet/pfet.sym} 1050 200 0 0 {name=MP6 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 1050 170 0 0 {name=l53 lab=an}
C {lab_pin.sym} 1030 200 0 0 {name=l54 lab=x2}
C {lab_pin.sym} 1050 230 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1070 200 0 0 {name=l56 lab=vdd}
C {finfet/pfet.sym} 0 400 0 0 {name=MV1 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 0 370 0 0 {name=l57 lab=s}
C {lab_pin.sym} -20 400 0 0 {name=l58 lab=an}
C {lab_pin.sym} 0 430 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l60 lab=vdd}
C {finfet/nfet.sym} 150 400 0 0 {name=MV2 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 150 370 0 0 {name=l61 lab=s}
C {lab_pin.sym} 130 400 0 0 {name=l62 lab=an}
C {lab_pin.sym} 150 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 170 400 0 0 {name=l64 lab=vss}
C {finfet/pfet.sym} 300 400 0 0 {name=MV3 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 300 370 0 0 {name=l65 lab=r}
C {lab_pin.sym} 280 400 0 0 {name=l66 lab=ap}
C {lab_pin.sym} 300 430 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 320 400 0 0 {name=l68 lab=vdd}
C {finfet/nfet.sym} 450 400 0 0 {name=MV4 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 450 370 0 0 {name=l69 lab=r}
C {lab_pin.sym} 430 400 0 0 {name=l70 lab=ap}
C {lab_pin.sym} 450 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 470 400 0 0 {name=l72 lab=vss}
C {finfet/nfet.sym} 600 400 0 0 {name=MS1 model=nmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 600 370 0 0 {name=l73 lab=q_b}
C {lab_pin.sym} 580 400 0 0 {name=l74 lab=s}
C {lab_pin.sym} 600 430 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l76 lab=vss}
C {finfet/nfet.sym} 750 400 0 0 {name=MS2 model=nmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 750 370 0 0 {name=l77 lab=q}
C {lab_pin.sym} 730 400 0 0 {name=l78 lab=r}
C {lab_pin.sym} 750 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 770 400 0 0 {name=l80 lab=vss}
C {finfet/pfet.sym} 900 400 0 0 {name=MK1 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 900 370 0 0 {name=l81 lab=q}
C {lab_pin.sym} 880 400 0 0 {name=l82 lab=q_b}
C {lab_pin.sym} 900 430 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 920 400 0 0 {name=l84 lab=vdd}
C {finfet/nfet.sym} 1050 400 0 0 {name=MK2 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1050 370 0 0 {name=l85 lab=q}
C {lab_pin.sym} 1030 400 0 0 {name=l86 lab=q_b}
C {lab_pin.sym} 1050 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1070 400 0 0 {name=l88 lab=vss}
C {finfet/pfet.sym} 1200 400 0 0 {name=MK3 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1200 370 0 0 {name=l89 lab=q_b}
C {lab_pin.sym} 1180 400 0 0 {name=l90 lab=q}
C {lab_pin.sym} 1200 430 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l92 lab=vdd}
C {finfet/nfet.sym} 1350 400 0 0 {name=MK4 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1350 370 0 0 {name=l93 lab=q_b}
C {lab_pin.sym} 1330 400 0 0 {name=l94 lab=q}
C {lab_pin.sym} 1350 430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1370 400 0 0 {name=l96 lab=vss}
C {finfet/pfet.sym} 0 600 0 0 {name=MI0 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 0 570 0 0 {name=l97 lab=tn0}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=trim0}
C {lab_pin.sym} 0 630 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vdd}
C {finfet/nfet.sym} 150 600 0 0 {name=MJ0 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 150 570 0 0 {name=l101 lab=tn0}
C {lab_pin.sym} 130 600 0 0 {name=l102 lab=trim0}
C {lab_pin.sym} 150 630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 170 600 0 0 {name=l104 lab=vss}
C {finfet/pfet.sym} 300 600 0 0 {name=MI1 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 300 570 0 0 {name=l105 lab=tn1}
C {lab_pin.sym} 280 600 0 0 {name=l106 lab=trim1}
C {lab_pin.sym} 300 630 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 320 600 0 0 {name=l108 lab=vdd}
C {finfet/nfet.sym} 450 600 0 0 {name=MJ1 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 450 570 0 0 {name=l109 lab=tn1}
C {lab_pin.sym} 430 600 0 0 {name=l110 lab=trim1}
C {lab_pin.sym} 450 630 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 470 600 0 0 {name=l112 lab=vss}
C {finfet/pfet.sym} 600 600 0 0 {name=MI2 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 600 570 0 0 {name=l113 lab=tn2}
C {lab_pin.sym} 580 600 0 0 {name=l114 lab=trim2}
C {lab_pin.sym} 600 630 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l116 lab=vdd}
C {finfet/nfet.sym} 750 600 0 0 {name=MJ2 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 750 570 0 0 {name=l117 lab=tn2}
C {lab_pin.sym} 730 600 0 0 {name=l118 lab=trim2}
C {lab_pin.sym} 750 630 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 770 600 0 0 {name=l120 lab=vss}
C {finfet/pfet.sym} 900 600 0 0 {name=MI3 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 900 570 0 0 {name=l121 lab=tn3}
C {lab_pin.sym} 880 600 0 0 {name=l122 lab=trim3}
C {lab_pin.sym} 900 630 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 920 600 0 0 {name=l124 lab=vdd}
C {finfet/nfet.sym} 1050 600 0 0 {name=MJ3 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1050 570 0 0 {name=l125 lab=tn3}
C {lab_pin.sym} 1030 600 0 0 {name=l126 lab=trim3}
C {lab_pin.sym} 1050 630 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1070 600 0 0 {name=l128 lab=vss}
C {finfet/nfet.sym} 0 800 0 0 {name=MA0 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 0 770 0 0 {name=l129 lab=x2}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=trim0}
C {lab_pin.sym} 0 830 0 0 {name=l131 lab=ka0}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=vss}
C {res.sym} 150 800 0 0 {name=RA0 value="\{30k*rscale\}" m=1}
C {lab_pin.sym} 150 770 0 0 {name=l133 lab=ka0}
C {lab_pin.sym} 150 830 0 0 {name=l134 lab=kam}
C {finfet/nfet.sym} 300 800 0 0 {name=MA1 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 300 770 0 0 {name=l135 lab=x2}
C {lab_pin.sym} 280 800 0 0 {name=l136 lab=trim1}
C {lab_pin.sym} 300 830 0 0 {name=l137 lab=ka1}
C {lab_pin.sym} 320 800 0 0 {name=l138 lab=vss}
C {res.sym} 450 800 0 0 {name=RA1 value="\{15k*rscale\}" m=1}
C {lab_pin.sym} 450 770 0 0 {name=l139 lab=ka1}
C {lab_pin.sym} 450 830 0 0 {name=l140 lab=kam}
C {finfet/nfet.sym} 600 800 0 0 {name=MA2 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 600 770 0 0 {name=l141 lab=x2}
C {lab_pin.sym} 580 800 0 0 {name=l142 lab=trim2}
C {lab_pin.sym} 600 830 0 0 {name=l143 lab=ka2}
C {lab_pin.sym} 620 800 0 0 {name=l144 lab=vss}
C {res.sym} 750 800 0 0 {name=RA2 value="\{7.5k*rscale\}" m=1}
C {lab_pin.sym} 750 770 0 0 {name=l145 lab=ka2}
C {lab_pin.sym} 750 830 0 0 {name=l146 lab=kam}
C {finfet/nfet.sym} 900 800 0 0 {name=MA3 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 900 770 0 0 {name=l147 lab=kam}
C {lab_pin.sym} 880 800 0 0 {name=l148 lab=trim3}
C {lab_pin.sym} 900 830 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 920 800 0 0 {name=l150 lab=vss}
C {finfet/nfet.sym} 0 1000 0 0 {name=MC3 model=nmos_lvt nfin=7 l=21n}
C {lab_pin.sym} 0 970 0 0 {name=l151 lab=x1}
C {lab_pin.sym} -20 1000 0 0 {name=l152 lab=tn3}
C {lab_pin.sym} 0 1030 0 0 {name=l153 lab=kbs}
C {lab_pin.sym} 20 1000 0 0 {name=l154 lab=vss}
C {finfet/nfet.sym} 150 1000 0 0 {name=MC0 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 150 970 0 0 {name=l155 lab=kbs}
C {lab_pin.sym} 130 1000 0 0 {name=l156 lab=tn0}
C {lab_pin.sym} 150 1030 0 0 {name=l157 lab=kb0}
C {lab_pin.sym} 170 1000 0 0 {name=l158 lab=vss}
C {res.sym} 300 1000 0 0 {name=RC0 value="\{30k*rscale\}" m=1}
C {lab_pin.sym} 300 970 0 0 {name=l159 lab=kb0}
C {lab_pin.sym} 300 1030 0 0 {name=l160 lab=vss}
C {finfet/nfet.sym} 450 1000 0 0 {name=MC1 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 450 970 0 0 {name=l161 lab=kbs}
C {lab_pin.sym} 430 1000 0 0 {name=l162 lab=tn1}
C {lab_pin.sym} 450 1030 0 0 {name=l163 lab=kb1}
C {lab_pin.sym} 470 1000 0 0 {name=l164 lab=vss}
C {res.sym} 600 1000 0 0 {name=RC1 value="\{15k*rscale\}" m=1}
C {lab_pin.sym} 600 970 0 0 {name=l165 lab=kb1}
C {lab_pin.sym} 600 1030 0 0 {name=l166 lab=vss}
C {finfet/nfet.sym} 750 1000 0 0 {name=MC2 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 750 970 0 0 {name=l167 lab=kbs}
C {lab_pin.sym} 730 1000 0 0 {name=l168 lab=tn2}
C {lab_pin.sym} 750 1030 0 0 {name=l169 lab=kb2}
C {lab_pin.sym} 770 1000 0 0 {name=l170 lab=vss}
C {res.sym} 900 1000 0 0 {name=RC2 value="\{7.5k*rscale\}" m=1}
C {lab_pin.sym} 900 970 0 0 {name=l171 lab=kb2}
C {lab_pin.sym} 900 1030 0 0 {name=l172 lab=vss}
C {res.sym} 1050 1000 0 0 {name=RCX value="\{7.5k*rscale\}" m=1}
C {lab_pin.sym} 1050 970 0 0 {name=l173 lab=kbs}
C {lab_pin.sym} 1050 1030 0 0 {name=l174 lab=vss}
C {capa.sym} 1200 1000 0 0 {name=CB1 value="\{1*cwire*cscale\}" m=1}
C {lab_pin.sym} 1200 970 0 0 {name=l217 lab=kb1}
C {lab_pin.sym} 1200 1030 0 0 {name=l218 lab=vss}
C {capa.sym} 1350 1000 0 0 {name=CB2 value="\{3*cwire*cscale\}" m=1}
C {lab_pin.sym} 1350 970 0 0 {name=l219 lab=kb2}
C {lab_pin.sym} 1350 1030 0 0 {name=l220 lab=vss}
C {capa.sym} 0 1200 0 0 {name=CW1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l175 lab=tail}
C {lab_pin.sym} 0 1230 0 0 {name=l176 lab=vss}
C {capa.sym} 100 1200 0 0 {name=CW2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 100 1170 0 0 {name=l177 lab=x1}
C {lab_pin.sym} 100 1230 0 0 {name=l178 lab=vss}
C {capa.sym} 200 1200 0 0 {name=CW3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 200 1170 0 0 {name=l179 lab=x2}
C {lab_pin.sym} 200 1230 0 0 {name=l180 lab=vss}
C {capa.sym} 300 1200 0 0 {name=CW4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 300 1170 0 0 {name=l181 lab=la}
C {lab_pin.sym} 300 1230 0 0 {name=l182 lab=vss}
C {capa.sym} 400 1200 0 0 {name=CW5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l183 lab=lb}
C {lab_pin.sym} 400 1230 0 0 {name=l184 lab=vss}
C {capa.sym} 500 1200 0 0 {name=CW6 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 500 1170 0 0 {name=l185 lab=ap}
C {lab_pin.sym} 500 1230 0 0 {name=l186 lab=vss}
C {capa.sym} 600 1200 0 0 {name=CW7 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l187 lab=an}
C {lab_pin.sym} 600 1230 0 0 {name=l188 lab=vss}
C {capa.sym} 700 1200 0 0 {name=CW8 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 700 1170 0 0 {name=l189 lab=s}
C {lab_pin.sym} 700 1230 0 0 {name=l190 lab=vss}
C {capa.sym} 800 1200 0 0 {name=CW9 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 800 1170 0 0 {name=l191 lab=r}
C {lab_pin.sym} 800 1230 0 0 {name=l192 lab=vss}
C {capa.sym} 900 1200 0 0 {name=CW10 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 900 1170 0 0 {name=l193 lab=tn0}
C {lab_pin.sym} 900 1230 0 0 {name=l194 lab=vss}
C {capa.sym} 1000 1200 0 0 {name=CW11 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1000 1170 0 0 {name=l195 lab=tn1}
C {lab_pin.sym} 1000 1230 0 0 {name=l196 lab=vss}
C {capa.sym} 1100 1200 0 0 {name=CW12 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1100 1170 0 0 {name=l197 lab=tn2}
C {lab_pin.sym} 1100 1230 0 0 {name=l198 lab=vss}
C {capa.sym} 1200 1200 0 0 {name=CW13 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l199 lab=tn3}
C {lab_pin.sym} 1200 1230 0 0 {name=l200 lab=vss}
C {capa.sym} 0 1350 0 0 {name=CW14 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 1320 0 0 {name=l201 lab=ka0}
C {lab_pin.sym} 0 1380 0 0 {name=l202 lab=vss}
C {capa.sym} 100 1350 0 0 {name=CW15 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 100 1320 0 0 {name=l203 lab=ka1}
C {lab_pin.sym} 100 1380 0 0 {name=l204 lab=vss}
C {capa.sym} 200 1350 0 0 {name=CW16 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 200 1320 0 0 {name=l205 lab=ka2}
C {lab_pin.sym} 200 1380 0 0 {name=l206 lab=vss}
C {capa.sym} 300 1350 0 0 {name=CW17 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 300 1320 0 0 {name=l207 lab=kam}
C {lab_pin.sym} 300 1380 0 0 {name=l208 lab=vss}
C {capa.sym} 400 1350 0 0 {name=CW18 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 400 1320 0 0 {name=l209 lab=kbs}
C {lab_pin.sym} 400 1380 0 0 {name=l210 lab=vss}
C {capa.sym} 500 1350 0 0 {name=CW19 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 500 1320 0 0 {name=l211 lab=kb0}
C {lab_pin.sym} 500 1380 0 0 {name=l212 lab=vss}
C {capa.sym} 600 1350 0 0 {name=CW20 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 600 1320 0 0 {name=l213 lab=kb1}
C {lab_pin.sym} 600 1380 0 0 {name=l214 lab=vss}
C {capa.sym} 700 1350 0 0 {name=CW21 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 700 1320 0 0 {name=l215 lab=kb2}
C {lab_pin.sym} 700 1380 0 0 {name=l216 lab=vss}
