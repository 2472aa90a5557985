# The model's successive approximation stepped before it read the decision

**Seen.** On the double-tail slicer tried in release 0.3 (docs/attempts/slicer-noise-1.md), the
lane at ss with 0.3 fF stopped in its model stage: "slicer trip point k2_3: ... its bracket 5.48
mV wide" (`signoff sim signoff/icdqlink.toml lane --corner ss`, main at 9a25a21, 2026-12-21). In
the run's waveforms a decision near balance flipped the slicer's output about 90 ps after its
clock; the input's step (82 to 92 ps after the clock) had followed the output as it stood before
the flip, and the read (100 ps) took the flipped decision: the input stepped up after a decision
read as a 1, and the search no longer closed in on the trip point.

**Cause.** model/slicer.py ramped each step before the instant at which it read the decision, so a
decision that came between the two steered the search one way and counted the other.

**Fix.** The step's ramp follows the read (SAR_RAMP = SAR_READ + 1 to 11 ps, ending 14 ps before
the phase's next evaluation). With the StrongARM, whose decisions come well before either instant,
the model bench's rows are as before to the digits the README prints (the CI run of main at
0f966ed against the one at aaca3fd: noise 5.26, 6.27 and 5.45 mV, timing_margin -0.166, -0.267 and
-0.116 UI, idle_exit 19, 22 and 18 word clocks at tt, ss and ff).

**Met with it.** At ff the trim table's first deck of that slicer collapsed ("Timestep too small",
77 ps from rest) at its 2 ps step and ran at 1 ps; the model now runs such a deck once more at half
the step and lets a second collapse fail (model/slicer.py, run_collapsing_once; tests in
tests/test_model_trim.py), as the slicer bench's transients do.
