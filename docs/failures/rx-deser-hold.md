# tspc_deser4: words lost with ck2 late (hold of the word flip-flops)

**Seen:** `python3 benches/rx_pattern.py` (whole dq_rx, schematic, tt) decoded 80 symbols with no
error with ck2 rising 20 ps and 40 ps after ck8's rising edge, but with ck2 at 60 ps (the late
end of the strobe path's two dividers, 10 to 30 ps each) half the symbols of every word were
wrong.

**Cause:** the 1:4s' shift registers were clocked by a single inverter from ck8 (rising at ck8's
falling edge), so their outputs moved about 90 ps after ck8's rising edge. ck2, 60 ps late and
then two inverters in rx_ckbuf, reached the word flip-flops only some 15 ps before that: less
than a TSPC flip-flop's hold time with its clock-to-q spread.

**Fix:** the shift clock ckd goes through three inverters (3, 6, then 12 fins a side), which
moves the shift registers to about 110 ps after ck8's rising edge and leaves the word
flip-flops' window open from about 20 to 80 ps after it. The even slicers gain the same time
to decide. Result after the fix: docs/receive.md (the rx_pattern runs).

Runs: the figures under "Seen" are from the single-inverter shift clock, which the project no
longer holds: not repeatable from it. After the fix, `make design BENCH=rx_pattern CORNER=tt
ARGS="--ck2-delay 60"` (and 20, 40) decoded 64 symbols with no error on 2026-12-19.
