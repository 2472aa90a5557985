# The slicer noise deck: copies whose output latch fell its own way

Symptom: in the first version of the slicer's noise deck (model/noise.py), copies of the slicer
at input levels 4 mV apart gave outputs that did not rise with the input (at 56 ps: -14.5,
-14.9, -12.2, -10.3 mV ...), and copies at the same input did not agree, so that the ISF and
the gain (the references at +-0.5 mV both decided 0, and the observation fell 5 ps after the
clock) were meaningless (sigma 89 mV). Design runs at tt, 2026-12-20.

Cause: the run started from the operating point with the clock in reset, where each slicer's
NAND output latch sits at its metastable point (q = q_b = 0.32 V); each copy fell one way or
the other in the first picoseconds, and the latch's state reaches the comparator's outputs
through the buffers' load: an offset of several mV that differed from copy to copy.

Fix (the measurement): every copy's latch is given one state, first by .ic (q = 0), then by a
first evaluation at a clear 0 (20 mV below the threshold) before the measured one, from rest
(uic), which also spares the operating point's gmin stepping (6.8 s of that run); the trip
point is found from a comb of inputs in a first run, and the copies sit at it. The first and
the second evaluation then gave 7.47 and 7.35 mV at tt (docs/model.md). The state-dependent
offset itself (the first evaluation's trip point was 5.1 mV above the threshold with the latch
at q = 0) is the slicer's, not the model's: it is left to the slicer's own bench.
