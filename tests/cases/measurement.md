# Test inputs of the measurement code (icdqlink package)

Each file here was written for the tests of the `icdqlink` package, and none comes from
elsewhere: every one was typed but ngspice_meas_failed_log.txt, which is ngspice 45's standard
output of the deck MEAS_FAILED in tests/test_spice.py (`ngspice -b DECK 2>/dev/null`).

- `prbs7_first_bits.txt`: the first 14 bits of PRBS7 (x^7 + x^6 + 1) for two seeds, derived
  step by step from the recurrence a(n) = a(n-6) xor a(n-7), with the seed's bit k holding
  a(n-1-k); the derivation is written out in the file's comments.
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
