# lane: the whole lane deck found no operating point

**What did not work.** The first lane deck (two slices, the channel, the strobe path) started
with a DC operating point. ngspice's gmin stepping and source stepping both failed, and the run
stopped before the transient.

**Cause.** The same as in the serializer and the receiver on their own: TSPC stages, the
dividers' dynamic nodes and the stacks between two off devices have no DC path, so the DC
matrix is singular wherever such a node floats. With about 2,100 FinFETs in the deck, no
stepping found a way through.

**Fix.** The deck starts its transient from rest (`uic`): the supplies ramp from 0 V in 50 ps,
then the bench clocks start at 100 ps. Every run starts from the same power-up state, and the
warm-up (six 2 GHz words, 3 ns) lets the strobe receiver's AC coupling settle and clocks every
pipeline stage many times before the first checked symbol. No circuit was changed.
