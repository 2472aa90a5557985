# Receive benches: no operating point with TSPC flip-flops in a chain

**Seen:** a transient deck of two strongarm slicers and three tspc_dff (two in a chain) at tt
stopped at its operating point ("Transient op failed, timestep too small", every node NaN),
although the same deck converged at ss, and with either the chain or one slicer removed. A
deck of three tspc_dff alone failed at every DC clock and data level but one (ck and d both low
failed, ck high with d low converged).

**Cause:** a TSPC flip-flop has nodes that are held only by charge at some clock levels (with ck
low, z sees two off transistors; with ck high and d high, y does). At DC those nodes are fixed
only by sub-nanoampere leakage, and Newton's iterations on the BSIM-CMG model diverge there;
gmin and source stepping did not help, nor did rshunt (1e12 ohm), nodesets or other start-up
clock levels. gmin = 1e-10 S made one deck converge, but that conductance is a large part of a
2-fin device's leakage (about 0.3 nA at tt), so it would change the flip-flops' hold behaviour.

**Fix:** the receive benches start from rest (`uic`: every node at 0 V, supplies on at t = 0)
and set each DAC output, the one slow node (50 fF behind 20 kohm), to its settled level with
`.ic` (the slicer bench takes that level from an operating point of the DACs with the slicers
in reset, which converges). The circuit is unchanged. A deck that holds dq_rx (the lane) needs
the same start, or 5 ns for the DACs to settle from 0 V.

Runs: the decks described under "Seen" and the leakage figure were design runs outside the
project, which does not hold them: not repeatable from it. The receive benches that start from
rest as described (`make design BENCH=rx_pattern CORNER=tt`, `make design BENCH=slicer
CORNER=tt`) are.
