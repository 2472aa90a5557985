# strobe: delay steps of 6 ps and a lost clock (stage loads too heavy)

Seen: in the first cut of the delay line (each stage two 2-fin inverters, a switched load of
0.5 fF on each node, four-unit stages with 2 fF), one unit was 6.3 ps at tt, not 2, and the
slicers' clock stopped toggling once codes near 31 were set (design runs of the strobe bench
at tt, codes 0 to 5, 31, 32, 63).
Cause: the load's own transmission gate and the 0.15 fF wire on its far net already add some
3 ps to a 2-fin stage, and a stage of 2 fins with four units' load had edges so slow that the
pulse shrank in every stage until it vanished.
Fix: stage inverters of 4 fins (pmos_slvt 4 / nmos_lvt 4), 1-fin gates and 0.3 fF (delay_cell)
or 4-fin gates and 1.11 fF (delay_cell4); a unit is now about 2 ps and no stage adds more than
about 8 ps. The bench also holds each code for six periods, so that no measured edge entered
the line before the code changed.

Runs: the figures here are from design runs of the delay line as it was before the fix, which
the project no longer holds: they are not repeatable from it. The delay line as it stands is
measured by `signoff sim signoff/icdqlink.toml strobe --corner C` (docs/strobe.md).
