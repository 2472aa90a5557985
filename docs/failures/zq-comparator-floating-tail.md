# ZQ comparator: a floating tail made the offset depend on the reset's length

**Seen.** Design runs of the comparator's successive-approximation deck (model/zq.py) on the
copies of one seed of the mismatch run (seed 7, ss, input pair and latch drawn as parallel
instances): the straight offset at step C read +16.4, +17.9, +18.5 and +18.8 mV with 40, 100,
200 and 500 ps of reset between decisions, and the straight and swapped offsets (+17.9 and -9.5
mV at 100 ps) did not cancel (their sum 8.4 mV, against about 3 mV twice the nominal offset).
At a 60 ps evaluation the decisions at ss disagreed over a bracket of up to 12.6 mV.

**Cause.** In reset the StrongARM's tail node floats (its PMOS off) and discharges through the
input pair into x1 and x2, held at vss, until the pair turns off: slowly (subthreshold) and to a
level that the pair's own draws set. Each evaluation started from wherever the tail had got to,
so the offset carried the reset's length and a part of the draws that did not change sign with
the inputs swapped.

**Fix.** M42, a 2-fin NMOS from the tail to vss gated by ckb, resets the tail with x1, x2, o1
and o2. The same seed then read +3.7 / -2.3 mV (C), +7.7 / -6.3 mV (D), the same within 0.1 mV
at 40, 100 and 500 ps of reset; the evaluation is kept at 100 ps (60 ps did not settle at ss).
