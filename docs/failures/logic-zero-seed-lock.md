# logic: the checker locked onto the idle line's zeros

What failed: in the first train-mode run of the lane's top for the logic (tt view), the idle
exit never completed: no DQ reported a word without error within 1000 word clocks, although
the training before idle had passed.

Cause: during idle the transmitters send the low level, which decodes to all-zero payload
bits. After the exit command the receivers hunted, seeded their PRBS7 state from the last seven
bits of a word of that idle stream (all zero), and the all-zero state predicts zeros forever:
two "clean" words later the checker called itself locked, then the PRBS7 traffic arrived and
every word failed, with no way back to hunting.

Fix: the hunt never seeds from seven zero bits (the state 0 is outside the PRBS7 sequence); it
moves on to the next word. The idle exit now completes in 14 word clocks on each of the three
views (logic bench, `signoff sim signoff/icdqlink.toml logic --corner tt`).
