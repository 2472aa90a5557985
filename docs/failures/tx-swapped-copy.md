# tx: the one-UI-later copy from a swapped half-rate mux

**What did not work.** The plan for the driver's FFE input was a second mux2_hr per rail with
its two inputs swapped, fed by the same two 8 Gb/s streams q0, q1 that ser8to2 gives, which
change at the same instant (both come from the 4:2 stage on ck4). No circuit can do that: the copy must
show each bit one UI (half an 8 GHz period) after the main mux shows it, so the main mux and
the copy sample every bit at two instants half a period apart, and the bit the copy shows
first in a period (q1's, from the period before) must still be there a full period after the
main mux took the first bit (q0's) of that period. With q0 and q1 changing at the same instant,
each bit lasts exactly one period, and one of those instants always falls on an edge. Found by
 working the sampling instants through before any simulation.

**Cause.** The two streams need to be offset by half an 8 GHz period (one 16 Gb/s UI), a quarter
of a ck4 period, and the 4:2 stage has ck4 edges only every half period.

**Fix.** A retiming leaf, retime2, between ser8to2 and the two mux2_hr of a rail, on ck8: s0 is
sampled at the falling edge of ck8 and leaves as a0 after it; s1 is sampled at the same edge
and passes a latch open while ck8 is high, so a1 leaves after the next rising edge. mux2_hr is
a latch-mux (each input held by a latch while its branch is selected); with a0, a1 offset by
half a period the same cell, inputs swapped, gives q one UI later. The swapped copy's latches
close the retiming delay (16 to 21 ps in the txser runs) before their new input arrives: that delay is its hold
margin, printed by the bench as txser_latch_margin_ps. tx_rail holds the change; the shared
interface (one ser8to2, two mux2_hr a rail) gains this one leaf.

Runs: the retiming delay quoted is the bench's txser_latch_margin_ps, 20.8, 20.7 and 15.9 ps at
tt, ss and ff from `make design BENCH=txser CORNER=C` on 2026-12-19 (docs/tx_serializer.md).

**Later change.** Feeding the copy the same two streams swapped made its hold retime2's own
delay and the main mux's set-up half a period less that delay; at the slow corner with doubled
wire load the set-up fell to 4.7 ps and the serializer sent wrong bits. retime2 now gives the
copy a pair of its own, the same bits taken again half a period later, so that every latch of
both muxes closes half a period from its input's changes (docs/failures/lane-ss-wire2-transmitter.md,
with the runs). The UI offset between the two streams of a pair, the point of this note, stands.
