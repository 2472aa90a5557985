# Test inputs of the measurement code (icdqlink package)

Each file listed here was written for the tests of the `icdqlink` package, and none comes from
elsewhere: every one was typed but ngspice_meas_failed_log.txt, which is ngspice 45's standard
output of the deck MEAS_FAILED in tests/test_spice.py (`ngspice -b DECK 2>/dev/null`), and the
first two rows of the two channel_ac files (below).

- `prbs7_first_bits.txt`: the first 14 bits of PRBS7 (x^7 + x^6 + 1) for two seeds, derived
  step by step from the recurrence a(n) = a(n-6) xor a(n-7), with the seed's bit k holding
  a(n-1-k); the derivation is written out in the file's comments.
- `channel_ac_garbled.txt`, `channel_ac_short_row.txt`: three rows in the layout of the file
  that benches/channel_ac.sp writes (`wrdata` of frequency, S21, S11 and both neighbours'
  far-end coupling, real and imaginary), for tests/test_channel.py, which must refuse them. Their
  first two rows (10 and 20 MHz) carry values within 1 % of the channel bench's own first two
  points (its run at tt on 2026-12-20 gives S21 = 0.94727 - 0.03034j and S11 = 0.05220 -
  0.00105j at 10 MHz), most likely copied from a run of the channel as it was when the files
  were added with it; no record says which run. The third row was typed in round numbers. The garbled file
  has a `#` in place of a digit of one value on its second row; the short-row file has its
  second row cut after S11's real part.
- `wrdata_good.txt`: a short file in the layout that ngspice's `wrdata` writes with
  `set wr_singlescale` and `set wr_vecnames` (a header line, then one row per time point).
- `wrdata_garbled.txt`: the same with a word that is not a number on one row.
- `wrdata_short_row.txt`: the same with one row missing a column.
- `wrdata_nan.txt`: the same with a NaN value.
- `wrdata_backwards.txt`: the same with time going backwards on one row.
- `ngspice_clean_log.txt`: a short ngspice batch log of a run that finished.
- `ngspice_error_log.txt`: a short ngspice batch log of a run stopped by an unknown subcircuit.
- `ngspice_meas_failed_log.txt`: the standard output of an ngspice batch run (a resistor
  divider, 200 ps) whose `meas tran vat find v(mid) at=5n` asks for a time after the end of the
  run. ngspice writes its `Error: measure ...` line to standard error, so the only sign of the
  failure in this output is the line that ends `failed!`; the measure's name then holds no value
  (or an old one in a later expression). Written by the project with ngspice 45.
