# The double-tail slicer's trim: what its switches expose, and the trims that did not serve

Seen: the resistive trim of the double-tail slicer (cells/strongarm.sch: codes 8 + b leak x2, codes
below 8 leak x1, each bit a switch and a resistor) was monotonic at the specification's wire load
at tt, ss and ff, but with 0.3 fF of wire its lower half's step from code 3 to 4 was 0.30 mV at tt
at the slicer's input (1.13 at ff), and at ss the slicers of codes 3 to 7 no longer decided within
80 ps of their clock near the trip point, so that their successive-approximation brackets
disagreed and the table ran -47.0, -15.9, -24.9 mV at codes 4, 5, 6 (design runs outside the
project: the nominal slicer on successive-approximation inputs behind 25 ohm, every code,
2026-12-21).

Cause: a bit switch that turns on exposes its own node (the wire, {cwire*cscale}, and its
junctions) on the integrating node it leaks, and that capacitance slows the node as the leak
does. From code 3 (binary 011) to 4 (100) of the lower half, which leaks x1 through 8 - code
units, one unit of leak goes, but the bits that are on go from one node to two: the exposed wire
grows while the leak shrinks. At 0.3 fF one node's wire took up almost all of one unit's leak.
At ss the leaks of the lower half (four units and more) held x1 near the latch's threshold, so
that its decisions near the trip point were slow.

Fix: CB1 and CB2 ({1*cwire*cscale} and {3*cwire*cscale}) on the lower half's bit nodes kb1 and kb2,
so that kb0, kb1 and kb2 carry 1, 2 and 4 wires and what each bit exposes scales with its weight
like its leak; every switch's fins already scale with its weight. The table is then monotonic at
every corner, both thresholds and both wire loads, its least step at the pad 3.9, 5.2 and 4.2 mV
at tt, ss and ff with 0.15 fF and 2.2, 3.6 and 2.4 mV with 0.3 fF (always the upper half's step
from 11 to 12, where the upper half's own exposed nodes go from two to one: 1.8 mV at the slicer at
tt with 0.3 fF, the smallest). The upper half's nodes keep their single wire: carrying the
binary wire there would add to the wire that x2 loses at the step from 7 to 8 (its three bit
nodes, exposed at code 7), which the four units of leak that x1 loses at that step (RCX) must
outweigh.

What did not serve, each tried on the same core (design runs, tt, ss and ff):
- Current from the tail into one integrating node, each unit a PMOS with its gate on a trim bit
  (and a twin at the middle code's state on the other node): monotonic and mirror-exact, but its
  units' current does not follow the input pair's: at the low threshold (inputs near 50 mV, the
  pair near moderate inversion) the reach was -52 to +89 mV at the pad, at the high one (the pair
  in weak inversion) past +-140 mV, and the always-on units took a quarter of the pre-amplifier's
  current away from its gain at the middle code.
- The same current as sign and magnitude (no current at the middle code): the units in series
  with a PMOS switch from the tail, at some 0.4 V, delivered a fifth of a lone unit's current, and
  the floating node behind the switch loaded x2; not monotonic from code 7 to 8.
- Capacitors switched onto the integrating nodes, sign and magnitude, units of 0.5 and 0.6 fF: the
  bit 0 steps were a quarter of bit 1's with small switches; with switches in proportion to the
  weights the table was monotonic but for ss with 0.3 fF, where a node carrying up to 4 fF more
  could not be reset and decide within the cycle (decisions unresolved 80 ps after the clock),
  and the exposed sign nodes made the step from 7 to 8 25 to 37 mV.
- The resistive leaks with the sign switch next to the integrating node: a sign node exposed at
  the middle code (x2 with about 0.3 fF more than x1), a nominal offset of +12 to +19 mV there, and
  the model's mirror no longer held (sigma 1.25 mV with it against 1.15 with every node injected,
  at tt).
