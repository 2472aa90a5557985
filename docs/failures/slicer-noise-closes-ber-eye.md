# The slicer's own noise closes both eyes at BER 1e-12 (open)

Seen: with the slicer's noise from its own devices (model/noise.py), the model gave 7.38 mV rms
at the low threshold and 4.05 mV at the high one at tt for the first slicer it took (release
0.2's StrongARM, one device for each matched transistor, no trim); the StrongARM that followed it
(its matched devices as parallel instances, a capacitive trim; the slicer of the cells now) gives
5.26 mV at tt, 6.27 at ss and 5.45 at ff (the CI run at aaca3fd). At Q(1e-12) = 7.03 each side
5.26 mV is 74 mV of an eye whose peak-distortion opening is some 27 mV, so both eyes close and
timing_margin_ui is -0.17, -0.27 and -0.12 UI at tt, ss and ff (docs/model.md). The lane's
transistor runs (0 errors in 264 bits) do not show it: ngspice's devices are silent in a
transient.

Cause: the StrongARM's resets' channel noise on an and ap, sampled when they release (the
nodes' kT/C), referred to the input through the little gain that the input has to those nodes
before the latch regenerates. The model's parts for release 0.2's slicer (the resets on an and ap
3.6 mV each, the PMOS latch pair 2.5 and the input pair 2.4 mV each, a reading of the analysis's
parts) are of that earlier slicer and not of the one the cells hold now; the model bench prints
the present slicer's total, not its parts.

Not fixed: a double-tail slicer (an integrating pre-amplifier whose outputs switch a latch on)
brought the model's noise to 1.20, 1.50 and 1.18 mV, but at ss its decisions near balance took
most of the half cycle and the lane at ss decoded 7 bit errors in 264; three attempts, none kept
(docs/attempts/slicer-noise-1.md). Pending: slicer_noise.
