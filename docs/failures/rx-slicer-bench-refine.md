# Slicer bench: the worst seed at ss ended 14.4 mV off its target on the nominal trim table

**Seen:** `signoff sim signoff/icdqlink.toml slicer --corner ss` (schematic, 32 seeds, first run
with the trimmed strongarm): residual_offset_mv 1.8 to 14.4 mV, two seeds above the
specification's 12 mV: seed 26's slicer 0 (63 mV below its target untrimmed) at 14.2 mV after
trim 15 and reference 21, seed 29's slicer 0 (84 mV below) at 12.0 mV after trim 15 and
reference 25. Every other slicer was within 7.3 mV.

**Cause:** the logic searched on a view whose trim table was the nominal slicer's; a large
mismatch draw unbalances the latch, and its trim moved the trip point about 1.5 times as far as
the nominal table said (the second measurement against the first: scale 1.52 and 1.49), so the
reference that the logic chose for the predicted trip point left the real one high.

**Fix:** a seed with a slicer more than 4 mV from its target after the search is searched again
by the logic on the same view, with that slicer's trim table scaled so that it meets the second
measurement (benches/slicer.py refine), and its four slicers are measured a third time at the
new codes. At ss the rerun gave 1.1 to 4.4 mV (worst seed 4.37 mV); 13 seeds (16 slicers) were searched
again, with scales 0.88 to 1.52.

**Since:** the refine is folded into the bench's closing (benches/slicer.py, close): every slicer
whose view is more than 0.5 mV off its measured trip point at the codes chosen, not only those
more than 4 mV off their target, gets a view that meets the measurement and its seed is searched
again, twice at the most (docs/receive.md, "The search closed on each slicer's own trip point";
worst seed 2.7, 3.6 and 3.4 mV at tt, ss and ff in design runs of 2026-12-21).
