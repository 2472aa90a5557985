# lane: the training run could not time the received symbols

**What did not work.** The first lane run at tt stopped after its training transient with
"the waveform does not cover the symbols to be timed".

**Cause.** A slip in benches/lane.py: the window searched for the time of symbol 0 at the far
pad already added the first checked symbol's offset (48 UI), which the search adds again for
each symbol, so every candidate time put the last symbols past the end of the run. A second
slip behind it: the eye's start search returns a time only, and the bench unpacked it as a pair.

**Fix.** The step now lives in icdqlink/lane.py (symbol_eye), where its tests put a synthetic
PAM-3 waveform of known delay through it (start, opening, and a window 3 ns late, which must be
refused: find_symbol_timing now refuses a best correlation at either end of its window). The search window for symbol 0 is now 0.2 to 1.0 ns after the transmitter's latency
(the channel's 452 ps and half a UI lie inside it), and the eye is measured once at the start
that the search returns. Rerun at tt on the saved training waveform before the next full run:
the training eye was 40.7 mV and 28.9 ps, and the low-threshold slicers' decisions matched the
pad waveform at their clock edges bit for bit.
