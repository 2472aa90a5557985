# The model's noise and jitter were the pad's, not the slicer's and the strobe path's

Symptom: the model bench printed noise_mv_rms 0.131, 0.146 and 0.129 mV and rj_ps_rms 0.047,
0.064 and 0.039 ps at tt, ss and ff (`signoff sim signoff/icdqlink.toml model --corner C` on
this branch before the change, 2026-12-20), and timing_margin_ui 0.146, 0.080 and 0.193 UI on
them.

Cause: the noise was a .noise of the pad with one slicer on it at a DC operating point (the
clock held): the pad's 25 ohm and 200 fF, sqrt(kT/C). A DC point shows none of a clocked
latch's own noise (its integrating and regenerating nodes move through a trajectory each
period), and the jitter was that pad noise over the strobe's slope, none of the strobe path's
stages in it.

Fix: both from the circuit's own devices by a linear periodically time-varying analysis
(model/noise.py; docs/model.md, "Noise, jitter and the strobe's duty from the circuit"). The
slicer of that time (release 0.2's StrongARM, one device for each matched transistor) had 7.38
mV rms of its own at the low threshold and 4.05 mV at the high one at tt (design runs and the
model bench), most of it the resets' noise on an and ap sampled at their release; with it, both
eyes closed at BER 1e-12 at every corner (docs/failures/slicer-noise-closes-ber-eye.md, which
has the StrongARM that followed it, 5.26 mV at tt).
Tests: tests/test_model_noise.py.
