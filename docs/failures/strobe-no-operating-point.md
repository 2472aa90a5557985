# strobe: ngspice found no operating point

Seen: "Transient op failed, timestep too small" on every deck with two dividers in series, or
with the receiver, the delay line and the clock buffer together.
Cause: the TSPC divider's output stage is a dynamic node with no DC state while its clock is
low, and the receiver's self-biased halves hold its keeper pair exactly at its threshold, a
metastable point with 40 inverters of gain behind it.
Fix: no change to the circuit (both are as intended); decks start the dividers' s3 nets and
the keeper pair with `.ic`, an arbitrary power-up state (see spice/dqs_rx.sp). The lane aligns
its latency once, as the dividers' phase is not reset.
