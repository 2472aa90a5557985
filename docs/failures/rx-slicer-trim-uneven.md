# strongarm: the capacitive trim's bits do not weigh 1, 2, 4, 8, and its range is lopsided

**Seen:** the nominal trim table of the first trimmed strongarm (slicer bench, nominal slicer at
tt, every trim code, referred to the pad): around the middle code 8 the trip point moves from
-48.5 mV (code 0) to +21.6 mV (code 15) for the low threshold; the steps of the bits near the
middle are about 2, 5, 12 and 22 mV, and from code 0 about 2, 7, 20 and 49 mV.

**Cause:** a switch that is off leaves its capacitor in series with the switch's drain junction,
whose capacitance is comparable with the small units (0.04 to 0.32 fF), so an off bit still
loads its node; and the trip point's shift does not grow in proportion to the capacitance added.

**Fix (kept as it is):** the trim is monotonic, which is all that the logic's search needs (it
measures each code); the slicer bench measures the nominal table at every even code and the
last one (an odd code adds the lowest bit's step), and the logic searches on that table. The
range is lopsided, -48 to +22 mV, but with the references it covers the offsets of the mismatch
run (docs/receive.md). Weighting the units to the measured steps was not tried.
