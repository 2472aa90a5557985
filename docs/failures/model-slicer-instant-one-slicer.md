# The slicers' sampling instant measured at one slicer and given to all four

Symptom: in the lane at ss (the sign-off's `lane` bench at f2b4f8b, codes ZQ 20 19 20 19,
references 21 20 38 38, delay 17, FFE 1) the slicers sampled 1.6 to 5.1 ps before the middle of
their own sub-eyes' open windows, the high slicers' odd and even apart by more than the low ones'.

Cause (one of three; docs/training.md, "Training centred on the transistor eye"): the model's
aperture copies were slicer 0's alone, the low threshold on the even clock, and its sampling
instant (3.85 ps after the clock's fall at ss) was used for every slicer. The instant follows
the input pair's operating point: at the high threshold (3 VDDQ/8) the PMOS pair has less
overdrive and integrates longer. Each slicer's own copies, on its own clock and about its own
threshold, give 3.85, 3.85, 4.53 and 4.54 ps at ss (slicers 0 to 3), apertures 3.27, 3.25, 4.14
and 4.14 ps: the high slicers sample 0.7 ps later than the model had them.

Fix (the measurement): model/slicer.py has a set of aperture copies for every slicer
(aperture_copies, aperture_of); model/stage.py sampling_times adds each slicer's own instant
less slicer 0's (the strobe run's phases hold slicer 0's). The slicer run grew from 24 to 48
copies (26.9 s to about 43 s of ngspice CPU at ss). Tests: tests/test_model_aperture.py (each
slicer's copies on its own phase and threshold; each instant from its own copies and clock on a
known window; the per-slicer term in both signs).

Then: the lane at ss with the wire load doubled (`signoff sim signoff/icdqlink.toml lane
--corner ss --at cwire=3e-16`) stopped in its model stage at "slicer aperture: the sensitivity
window is not inside the steps tried (1.00 .. 0.24)": a high slicer's window, now measured, had
24 % of its weight after the last step (15 ps after the bench edge). The steps go on to 21 ps
(eight steps and two references a slicer, 40 aperture copies, 56 copies in the run); where the window lies inside the old steps the
added ones sit at F = 0 and leave the instant and the aperture as they were.
