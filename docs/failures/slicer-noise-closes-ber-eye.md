# The slicer's own noise closes both eyes at BER 1e-12 (open)

Seen: with the slicer's noise from its own devices (model/noise.py), the model gives 7.38 mV rms
at the low threshold and 4.05 mV at the high one at tt; at Q(1e-12) = 7.03 each side that is
104 and 57 mV of an eye whose peak-distortion opening is some 17 mV, so both eyes close and
timing_margin_ui is negative at every corner (docs/model.md, the model bench before and
after). The lane's transistor runs (0 errors in 264 bits) do not show it: ngspice's devices are
silent in a transient.

Cause (the analysis's parts at tt, low threshold): the resets' channel noise on an and ap,
sampled when they release (the nodes' kT/C), referred to the input through the little gain that
the input has to those nodes before the latch regenerates: 3.6 mV for each reset; the PMOS latch
pair 2.5 mV and the input pair 2.4 mV each (a reading of the analysis's parts, not a separate
measurement).

Not fixed here (the slicer is another part's): more gain ahead of the latch (a double-tail
stage, or a longer integration), or more capacitance on an and ap, would lower the referred
reset noise; the noise figure moves with the slicer's design and the model measures whatever
slicer the cells hold.
