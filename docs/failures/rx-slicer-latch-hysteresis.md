# strongarm: the slicer favoured the decision opposite to its latch's state (NOR latch load)

**Seen:** `python3 benches/slicer_timing.py --corner ff` (schematic) with the first strongarm,
whose NOR SR latch took the slicer's outputs an and ap on its gates directly: with the input
10 mV below the threshold (3 VDDQ/8) for two cycles, the even slicer decided 0 in the first cycle
and 1 in the second, and the odd one the same; the bench stopped, finding no rising edge where
one was due. At tt and ss the same bench passed, and the whole dq_rx still decoded a PAM-3
pattern at ff with no error (its eyes are 60 mV wide on each side), but a trim bench reading
such a slicer measures a trip point that depends on its last decision.

**Cause:** each output of the slicer loaded the gates of one NOR of the latch, and the NOR's
gate-to-drain capacitance (Miller) and the state of its series PMOS node depended on which way
the latch stood, so the two outputs carried unequal loads that swapped with the latch's state:
a state-dependent offset of more than 10 mV at ff.

**Fix:** two equal 2+2-fin inverters buffer an and ap (sb = not ap, rb = not an) into a NAND SR
latch; the slicer's outputs now see only the inverters, whose load follows their own input and
not the latch. After the fix, benches/slicer_timing.py follows a 1 mV input in both directions
at tt, ss and ff (decision times in docs/receive.md).

Runs: the figures under "Seen" are from the NOR-latch strongarm, which the project no longer
holds: not repeatable from it. After the fix, `make design BENCH=slicer_timing CORNER=C`
(C = tt, ss, ff) decided every input in both directions on 2026-12-19.
