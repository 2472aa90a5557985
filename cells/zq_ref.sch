v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zq_ref: the on-die references of the ZQ calibration and their selector.
Topology: three resistor networks, each a ratio of on-die resistors, so that every tap is the
same function of the supplies at every corner.
  C and D: a string from vddq to vss, 28 kohm in three resistors, two taps (fractions of VDDQ):
    tD = 0.14419 (R1 4037.3 ohm to vss)      step D, VDDQ/7 plus 0.93 %
    tC = 0.24563 (R2 2840.3 ohm, tD -> tC)   step C, VDDQ/4 less 1.75 %
    (R3 21122.4 ohm, tC -> vddq)
  A and B (the pull-up steps): each tap a node with one resistor to vss, one to vddq and one to
  vdd, so that tap = (VDDQ/Rq + VDD/Rd) / (1/Rs + 1/Rq + 1/Rd): a fraction of VDDQ that moves
  with VDD/VDDQ,
    tX = VDDQ (fX + bX (VDD/VDDQ - 1.4))
    tA: fA = 0.23168, bA = 0.105 (R4 6170.39 to vss, R5 59046.82 to vddq, R6 47619.05 to vdd)
        step A, 0.2273 VDDQ plus 1.93 % where VDD = 1.4 VDDQ
    tB: fB = 0.46931, bB = 0.1625 (R7 11751.02 to vss, R8 28948.69 to vddq, R9 43076.92 to vdd)
        step B, 0.4608 VDDQ plus 1.85 % where VDD = 1.4 VDDQ
  The three corners of the specification have VDD = 1.4 VDDQ exactly (0.7 / 0.5, 0.665 / 0.475,
  0.735 / 0.525), where tA and tB are the fractions above (those of the string that stood before,
  to 1e-7 of VDDQ), so the corners' codes are as they were.
Why tA and tB follow VDD. The specification's output impedance is the small-signal resistance
at each level, and a calibration by resistor ratios holds the DC resistance. A pull-up leg's
NMOS has its source on the pad, so its incremental resistance follows its gate drive, vdd less
the pad, against its drain-source voltage, a share of VDDQ: at the high level the driver's
small-signal resistance over the pull-up side's DC resistance (VDDQ - V2) / I2 was 0.77 at
typical, 25 C, nominal supplies, 0.65 with VDD at 0.665 V and VDDQ at 0.525 V (25 C), 0.86 with
VDD at 0.735 V and VDDQ at 0.475 V (0 C), and with every tap a fixed fraction of VDDQ the high
level's output resistance ran from 40.0 to 57.2 ohm over the supplies' ranges (the driver
bench on the nominal schematic; failure note driver-zout-high-supplies-apart). The C and D steps set
pull-down legs, whose source is at vss and whose gate drive is the whole vdd: nearly linear,
so their taps need no VDD term. With the supplies apart each level must keep its small-signal
50 ohm and the equal level steps, so the pull-up steps' DC targets follow rho: with VDD low
against VDDQ, rho falls and B (the high level's pair) and A (the middle's pull-up, whose level
must follow half the high level) are set weaker, with a lower tap.
The slopes bA and bB: the driver bench's logic and legs at every combination of VDD 0.665 /
0.735 V, VDDQ 0.475 / 0.525 V and 0 / 105 C at typical, slow and fast (the comparator taken as
offset-free, the taps moved by bX (VDD/VDDQ - 1.4)), over bA 0 to 0.18 and bB 0.08 to 0.24: every
level within 45 to 55 ohm and rlm at least 95 % at all twelve conditions with the supplies apart
for bA 0.07 to 0.11 with bB 0.16 to 0.17; 0.105 and 0.1625 sit inside that region. The
least margin is that of the high level at the slow corner, 0 C, VDD 0.665 V, VDDQ 0.525 V
(about 45.4 ohm): the ratio's effect is not linear (VDD low against VDDQ needs a steeper slope
than VDD high), and one slope serves both ends. Design runs of 2026-12-22, not kept; the
sign-off's driver rows at every combination give the result (the driver's documentation,
"The supplies apart").
The base values of fX (VDDQ/4, 0.2273, VDDQ/7, 0.4608) are where each step's replica balances
at the calibration targets worked out in the zq_cal level (a small-signal 50 ohm at each level
with equal level steps). The search ends at the last code that is too weak. C's shift moves
that to the nearest code: half an LSB of the replica node's step at tt (with 3-fin LSBs about
C 3.5 % of the tap per LSB at tt; an LSB is smaller at ss and larger at ff). The other three
are moved further, to centre each level's output resistance over the three corners on the
driver bench (schematic, nominal; 2026-12-21), with the comparator's offset as the model
measured it then (0.5 to 1 mV at these taps):
  B: step B's three C legs sit at about VDDQ/2, where a C leg is 2.0 to 5.3 % more resistive
  than at step C's VDDQ/4 (ss to ff, the model's zq view), so at the base value B comes out weak
  at every corner and weakest at ff. With B at plus 0.34 % zout_high was 49.2 / 50.4 / 56.2 ohm
  at ss / tt / ff (codes B 19 / 12 / 7); at plus 1.85 % it is 47.4 / 47.9 / 53.3 ohm (B 22 / 14
  / 8) and rlm 99.2 / 98.6 / 98.7 %. One B code moves zout_high by about 0.7 / 1.3 / 2.8 ohm,
  so the corners' spread (about 3.7 ohm with continuous codes) and ff's coarse step leave it
  there; the replica's step B sets the rest.
  D: plus 0.93 % (from less 1.05 %) took zout_low from 48.8 / 49.0 / 48.1 ohm to 49.9 / 50.2 /
  50.0 ohm (D 17 / 10 / 7), the same at both wire loads at ff (D 7; it was 8 or 7).
  A: plus 1.93 % (from 1.1 %) centres zout_mid over the corners with continuous codes (the
  design analysis tools/zq_chain.py); it moved no code at the three corners.
These moves are sized on the comparator of their day and its offset: a change of either moves
the results by up to an LSB, and the moves are to be sized again then.
A transmission-gate tree selects vref: vref_sel0 picks tA (1) or tC (0) onto node a and tB (1)
or tD (0) onto node b (M5-M12); vref_sel1 picks b (1) or a (0) onto vref (M13-M16); the
inverters M1-M4 make the complements. Code 00 = tC, 01 = tA, 10 = tD, 11 = tB.
Sizes: the C-D string draws 18 uA from vddq (9 uW); the A and B nodes draw 10 to 13 uA each
from vdd and 6 to 10 uA each from vddq over the supplies' ranges (about 25 uW at typical). The
resistances are chosen for the taps' Thevenin resistance, the same as the single string's
before: tD 3.5 kohm, tC 5.2 kohm, tA 5.0 kohm, tB 7.0 kohm; the comparator input is a gate, so
no current flows through the gates and the taps are exact.
C1-C4 (1 pF each) hold the taps and C5 (1 pF) holds vref itself
against the comparator's kickback: the transmission gates (nfin 2/2 lvt, several kohm) isolate
vref from the tap capacitors, and with 50 fF on vref the tail's rise at each decision kicked
vref up by about 4 mV (more with doubled wire load), an offset of 3 % at the middle point that
moved codes (failure note driver-zq-kickback). With 1 pF on vref the kick is near 0.2 mV.
The taps and vref settle with time constants of 3 to 8 ns: 25 ns once at start-up, and after
each change of vref_sel, when C5 shares its charge with the new tap (the ZQ sequencer waits
at least 50 ns after a change of vref_sel before it clocks the comparator).
A tap with a resistor to vdd also carries vdd's noise, divided by Rd over the tap's Thevenin
resistance (bA 0.105, bB 0.1625 of it, before the 1 pF hold filters it at some 20 to 30 MHz):
the calibration is a DC measure, and the sequencer's decisions are made on the settled tap.
Wire load: a, b and the inverter outputs carry cwire; the taps carry their hold capacitors.} -200 -700 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=vref_sel1}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=vref_sel0}
C {opin.sym} -400 -220 0 0 {name=p3 lab=vref}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vddq}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
C {finfet/pfet.sym} 0 0 0 0 {name=M1 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=s0b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vref_sel0}
C {lab_pin.sym} 0 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {finfet/nfet.sym} 100 0 0 0 {name=M2 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 100 -30 0 0 {name=l5 lab=s0b}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=vref_sel0}
C {lab_pin.sym} 100 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=vss}
C {finfet/pfet.sym} 200 0 0 0 {name=M3 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 200 -30 0 0 {name=l9 lab=s1b}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=vref_sel1}
C {lab_pin.sym} 200 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
C {finfet/nfet.sym} 300 0 0 0 {name=M4 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 300 -30 0 0 {name=l13 lab=s1b}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=vref_sel1}
C {lab_pin.sym} 300 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
C {finfet/nfet.sym} 400 0 0 0 {name=M5 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 400 -30 0 0 {name=l17 lab=tA}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=vref_sel0}
C {lab_pin.sym} 400 30 0 0 {name=l19 lab=a}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vss}
C {finfet/pfet.sym} 500 0 0 0 {name=M6 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 500 -30 0 0 {name=l21 lab=tA}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=s0b}
C {lab_pin.sym} 500 30 0 0 {name=l23 lab=a}
C {lab_pin.sym} 520 0 0 0 {name=l24 lab=vdd}
C {finfet/nfet.sym} 600 0 0 0 {name=M7 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 600 -30 0 0 {name=l25 lab=tC}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=s0b}
C {lab_pin.sym} 600 30 0 0 {name=l27 lab=a}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vss}
C {finfet/pfet.sym} 700 0 0 0 {name=M8 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 700 -30 0 0 {name=l29 lab=tC}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=vref_sel0}
C {lab_pin.sym} 700 30 0 0 {name=l31 lab=a}
C {lab_pin.sym} 720 0 0 0 {name=l32 lab=vdd}
C {finfet/nfet.sym} 800 0 0 0 {name=M9 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 800 -30 0 0 {name=l33 lab=tB}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=vref_sel0}
C {lab_pin.sym} 800 30 0 0 {name=l35 lab=b}
C {lab_pin.sym} 820 0 0 0 {name=l36 lab=vss}
C {finfet/pfet.sym} 900 0 0 0 {name=M10 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 900 -30 0 0 {name=l37 lab=tB}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=s0b}
C {lab_pin.sym} 900 30 0 0 {name=l39 lab=b}
C {lab_pin.sym} 920 0 0 0 {name=l40 lab=vdd}
C {finfet/nfet.sym} 0 150 0 0 {name=M11 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 0 120 0 0 {name=l41 lab=tD}
C {lab_pin.sym} -20 150 0 0 {name=l42 lab=s0b}
C {lab_pin.sym} 0 180 0 0 {name=l43 lab=b}
C {lab_pin.sym} 20 150 0 0 {name=l44 lab=vss}
C {finfet/pfet.sym} 100 150 0 0 {name=M12 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 100 120 0 0 {name=l45 lab=tD}
C {lab_pin.sym} 80 150 0 0 {name=l46 lab=vref_sel0}
C {lab_pin.sym} 100 180 0 0 {name=l47 lab=b}
C {lab_pin.sym} 120 150 0 0 {name=l48 lab=vdd}
C {finfet/nfet.sym} 200 150 0 0 {name=M13 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 200 120 0 0 {name=l49 lab=b}
C {lab_pin.sym} 180 150 0 0 {name=l50 lab=vref_sel1}
C {lab_pin.sym} 200 180 0 0 {name=l51 lab=vref}
C {lab_pin.sym} 220 150 0 0 {name=l52 lab=vss}
C {finfet/pfet.sym} 300 150 0 0 {name=M14 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 300 120 0 0 {name=l53 lab=b}
C {lab_pin.sym} 280 150 0 0 {name=l54 lab=s1b}
C {lab_pin.sym} 300 180 0 0 {name=l55 lab=vref}
C {lab_pin.sym} 320 150 0 0 {name=l56 lab=vdd}
C {finfet/nfet.sym} 400 150 0 0 {name=M15 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 400 120 0 0 {name=l57 lab=a}
C {lab_pin.sym} 380 150 0 0 {name=l58 lab=s1b}
C {lab_pin.sym} 400 180 0 0 {name=l59 lab=vref}
C {lab_pin.sym} 420 150 0 0 {name=l60 lab=vss}
C {finfet/pfet.sym} 500 150 0 0 {name=M16 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 500 120 0 0 {name=l61 lab=a}
C {lab_pin.sym} 480 150 0 0 {name=l62 lab=vref_sel1}
C {lab_pin.sym} 500 180 0 0 {name=l63 lab=vref}
C {lab_pin.sym} 520 150 0 0 {name=l64 lab=vdd}
C {res.sym} 0 400 0 0 {name=R1 value="\{4037.3*rscale\}" m=1}
C {lab_pin.sym} 0 370 0 0 {name=l65 lab=tD}
C {lab_pin.sym} 0 430 0 0 {name=l66 lab=vss}
C {res.sym} 100 400 0 0 {name=R2 value="\{2840.3*rscale\}" m=1}
C {lab_pin.sym} 100 370 0 0 {name=l67 lab=tC}
C {lab_pin.sym} 100 430 0 0 {name=l68 lab=tD}
C {res.sym} 200 400 0 0 {name=R3 value="\{21122.4*rscale\}" m=1}
C {lab_pin.sym} 200 370 0 0 {name=l69 lab=vddq}
C {lab_pin.sym} 200 430 0 0 {name=l70 lab=tC}
C {res.sym} 400 400 0 0 {name=R4 value="\{6170.39*rscale\}" m=1}
C {lab_pin.sym} 400 370 0 0 {name=l71 lab=tA}
C {lab_pin.sym} 400 430 0 0 {name=l72 lab=vss}
C {res.sym} 500 400 0 0 {name=R5 value="\{59046.82*rscale\}" m=1}
C {lab_pin.sym} 500 370 0 0 {name=l73 lab=vddq}
C {lab_pin.sym} 500 430 0 0 {name=l74 lab=tA}
C {res.sym} 600 400 0 0 {name=R6 value="\{47619.05*rscale\}" m=1}
C {lab_pin.sym} 600 370 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 600 430 0 0 {name=l94 lab=tA}
C {res.sym} 800 400 0 0 {name=R7 value="\{11751.02*rscale\}" m=1}
C {lab_pin.sym} 800 370 0 0 {name=l95 lab=tB}
C {lab_pin.sym} 800 430 0 0 {name=l96 lab=vss}
C {res.sym} 900 400 0 0 {name=R8 value="\{28948.69*rscale\}" m=1}
C {lab_pin.sym} 900 370 0 0 {name=l97 lab=vddq}
C {lab_pin.sym} 900 430 0 0 {name=l98 lab=tB}
C {res.sym} 1000 400 0 0 {name=R9 value="\{43076.92*rscale\}" m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1000 430 0 0 {name=l100 lab=tB}
C {capa.sym} 0 550 0 0 {name=C1 value="\{1e-12*cscale\}"}
C {lab_pin.sym} 0 520 0 0 {name=l75 lab=tD}
C {lab_pin.sym} 0 580 0 0 {name=l76 lab=vss}
C {capa.sym} 100 550 0 0 {name=C2 value="\{1e-12*cscale\}"}
C {lab_pin.sym} 100 520 0 0 {name=l77 lab=tA}
C {lab_pin.sym} 100 580 0 0 {name=l78 lab=vss}
C {capa.sym} 200 550 0 0 {name=C3 value="\{1e-12*cscale\}"}
C {lab_pin.sym} 200 520 0 0 {name=l79 lab=tC}
C {lab_pin.sym} 200 580 0 0 {name=l80 lab=vss}
C {capa.sym} 300 550 0 0 {name=C4 value="\{1e-12*cscale\}"}
C {lab_pin.sym} 300 520 0 0 {name=l81 lab=tB}
C {lab_pin.sym} 300 580 0 0 {name=l82 lab=vss}
C {capa.sym} 400 550 0 0 {name=C5 value="\{1e-12*cscale\}"}
C {lab_pin.sym} 400 520 0 0 {name=l83 lab=vref}
C {lab_pin.sym} 400 580 0 0 {name=l84 lab=vss}
C {capa.sym} 500 550 0 0 {name=C6 value="\{cwire*cscale\}"}
C {lab_pin.sym} 500 520 0 0 {name=l85 lab=a}
C {lab_pin.sym} 500 580 0 0 {name=l86 lab=vss}
C {capa.sym} 600 550 0 0 {name=C7 value="\{cwire*cscale\}"}
C {lab_pin.sym} 600 520 0 0 {name=l87 lab=b}
C {lab_pin.sym} 600 580 0 0 {name=l88 lab=vss}
C {capa.sym} 700 550 0 0 {name=C8 value="\{cwire*cscale\}"}
C {lab_pin.sym} 700 520 0 0 {name=l89 lab=s0b}
C {lab_pin.sym} 700 580 0 0 {name=l90 lab=vss}
C {capa.sym} 800 550 0 0 {name=C9 value="\{cwire*cscale\}"}
C {lab_pin.sym} 800 520 0 0 {name=l91 lab=s1b}
C {lab_pin.sym} 800 580 0 0 {name=l92 lab=vss}
