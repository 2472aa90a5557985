# lane: at ss with doubled wire load the receiver reads ones that were not sent (open)

**What did not work.** `signoff sim signoff/icdqlink.toml lane --corner ss --out
build/signoff/ser_ss` (schematic netlists, 2026-12-19), the run with cwire = 0.3 fF: 94 bit
errors (70 symbol errors) in 264 bits, though the eye at slice B's pad, measured on the symbols
sent, is open (34.2 mV, 27.8 ps; levels 52, 108 and 163 mV). The run at 0.15 fF beside it had no
error. Codes (the logic on the model): ZQ 20 19 20 19, references 24 23 37 38, delay 16, FFE 3.

**What was seen.** A reading of that run's waveforms outside the bench (lane_seg0/lane_waves.txt,
decoded with icdqlink.lanefig as the bench does, at the bench's latency of 16 symbols): no
output unresolved and no bubble; of the 176 checked symbols, 62 zeros, 46 ones and 68 twos
were sent and 14, 40 and 122 read. Every error is a decision read high: 48 low-threshold
decisions read 1 where 0 was sent, 54 high-threshold decisions read 1 where it was not, spread
over both symbol parities (27 and 32 at even positions, 21 and 22 at odd), and not one
decision read 0 where 1 was sent. The low references (24, 23: 88.9 and 85.2 mV) lie above the
pad's lower eye threshold (78 mV), which would give misses, not false ones, so the references
are not the cause. At 0.3 fF rck8's edges lie about 7.6 ps earlier in the UI of the pad's
symbols than at 0.15 fF (rising edge 4.7 ps against 12.3 ps from the start of the UI), while
the eye's opening moved 3.7 ps earlier (9.0 ps against 12.7 ps).

**Cause.** Not traced. That decisions only ever go to 1 points to receive-side timing at ss with
0.3 fF (a slicer that has not resolved, or a deserializer stage that takes a value before it
has changed) rather than to the signal. Next: the receive benches (benches/rx_pattern.py,
benches/slicer_timing.py) at ss with cwire 0.3 fF, and the strobe delay at that corner.

**Fix.** None yet.
