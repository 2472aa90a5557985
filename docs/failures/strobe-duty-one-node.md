# strobe: the code moved the duty cycle (load on one node of a stage)

Seen: with the switched load on the middle node of each stage only, the slicers' clock's high
time moved with the code by up to 22 ps at tt, and at ss the clock was lost at high codes
(design runs of the delay line with its clock buffer, codes 0 to 63 in steps, tt and ss).
Cause: on a rising input edge the loaded node is pulled down by the NMOS, on a falling one up
by the PMOS (and its transmission gate passes one direction better than the other), so each
unit delayed one edge more than the other; the ratio moves with the corner (hot, the PMOS
loses more), so no P/N sizing balanced it everywhere.
Fix: each stage loads both of its nodes (delay_cell, delay_cell4): every edge crosses one
node pulled down and one pulled up, and a load delays rising and falling edges alike.

Runs: the figures here are from design runs of the delay line as it was before the fix, which
the project no longer holds: they are not repeatable from it. The delay line as it stands is
measured by `signoff sim signoff/icdqlink.toml strobe --corner C` (docs/strobe.md).
