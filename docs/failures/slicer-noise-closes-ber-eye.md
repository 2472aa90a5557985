# The slicer's own noise closed both eyes at BER 1e-12 (fixed: a double-tail slicer)

Seen: with the slicer's noise from its own devices (model/noise.py), the model gave 7.38 mV rms
at the low threshold and 4.05 mV at the high one at tt for the first slicer it took (release
0.2's StrongARM, one device for each matched transistor, no trim); the StrongARM that followed it
(its matched devices as parallel instances, a capacitive trim) gave 5.26 mV at tt, 6.27 at ss
and 5.45 at ff (the CI run at aaca3fd). At Q(1e-12) = 7.03 each side 5.26 mV is 74 mV of an eye
whose peak-distortion opening is some 27 mV, so both eyes closed and timing_margin_ui was -0.17,
-0.27 and -0.12 UI at tt, ss and ff (docs/model.md). The lane's transistor runs (0 errors in 264
bits) do not show it: ngspice's devices are silent in a transient.

Cause: the StrongARM's resets' channel noise on an and ap, sampled when they release (the
nodes' kT/C), referred to the input through the little gain that the input has to those nodes
before the latch regenerates (2.2 V/V 10 ps after the clock, the integrating nodes falling 0.5 V
within 6 ps). The parts, for the StrongARM with parallel devices, by a second method (a current
source across each device sized from its own .noise density along the noiseless trajectory, 960
decisions near the trip point, the probability of a one fitted: 5.03 mV, 95 % 4.50 to 5.67): the
reset devices 3.0 to 3.8 mV, the latch pairs with the trim switches 2.35 to 2.40, the input pair
and tail 2.07. (The model's parts for release 0.2's slicer, the resets on an and ap 3.6 mV each,
the PMOS latch pair 2.5 and the input pair 2.4 mV each, are of that earlier slicer and not of
this one.)

Fix: a double-tail slicer (cells/strongarm.sch): an integrating PMOS pre-amplifier whose outputs
switch an NMOS-input latch on, a gain of about 3 ahead of the latch and the integrating nodes'
reset noise held on 2 fF. The model's noise_mv_rms: 1.20, 1.50 and 1.18 mV at tt, ss and ff
(`signoff sim signoff/icdqlink.toml model --corner C`, 2026-12-21; docs/model.md, "The model
bench with the double-tail slicer"), the input pair now its largest part (61 % of sigma^2 at tt).
The noise closes 17 to 21 mV of the lower eye at 1e-12; timing_margin_ui is +0.002, -0.268 and
-0.115 UI, still short of the stretch row's 0.1 UI for the horizontal budget's other terms (ISI,
crosstalk and the strobe path's random jitter).
