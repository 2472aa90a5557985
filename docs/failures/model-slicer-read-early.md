# The slicer offset read before the latch had resolved

Symptom: at ss with every wire load doubled (`signoff sim signoff/icdqlink.toml model --corner
ss --at cwire=3e-16`) the model stopped: "slicer 2: output 0.238 V at overdrive 0.5 mV is
undecided".

Cause: the offset run read each slicer's q 60 ps after its evaluating edge. At 0.5 mV of
overdrive, ss and doubled wire the latch regenerates slowly: q of slicers 0 and 2 was at 0.02 V
and 0.24 V at 60 ps, still rising from the first decision's low, and at 0.61 V by 100 ps (0.59
to 0.65 V by 80 ps). Slicer 2 stopped the run; slicer 0's output would have been read as a 0, a
decision still on its way taken for the one before.

Fix (the measurement only): the decision is read 100 ps after the edge, before the same phase's
next edge at 125 ps (the SR latch holds it through the reset); and an output still between 0.2
and 0.8 vdd at the read is taken as what it is, the latch balanced at that overdrive, so the
offset is minus that overdrive, where it lies between a 0 below and a 1 above (anything else
still stops the run). Tests: tests/test_model_blocks.py (the decision's three outcomes, the
offset with an undecided output in both signs, and undecided outputs out of place, which fail).
With the fix every slicer at ss with the doubled wire decides at the read (none undecided); the
bench then stops later, at the logic's training (docs/model.md, the runs).
