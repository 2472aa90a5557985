# Slicer bench: with an ideal, wide eye the logic's reference search left a slicer 30 mV off its target

**Seen:** the logic's search (rtl/, train_tb in mode slicer, Icarus) on a test view of eight DQs
with offsets drawn at 30 mV sigma, a trim of 4 mV a code and the ideal PAM-3 eye (each level
1 mV wide): one low slicer with an offset of +80 mV ended at trim 2 and reference 7, 30 mV above
its target (the others within 4 mV).

**Cause:** the reference search sets each slicer to the middle of its first run of passing
codes. With an eye as tall as a whole level step (125 mV at the pad), a low slicer's run reaches
the DAC's code 0 (the level-0 eye edge is at 0 V), so the run is cut at the DAC's end and its
middle is not the eye's. For the same reason the trim search, which centres a slicer in the run
of trim codes that keep it in its eye, saw every code in the eye and kept the middle code.

**Fix:** the slicer bench's view (icdqlink.rx.slicer_view) gives eyes of about the lane's
height, centred on the targets, 16 mV either side at the pad. Both searches then see both edges
of the eye: on the same test view every slicer ended within 4.1 mV of its target.
