# driver: high level at 56.2 ohm at ff after calibration

**Seen.** `signoff sim signoff/icdqlink.toml driver --corner ff` (schematic, nominal: no
mismatch run) calibrated the codes A B C D to 9 7 8 8 of 31 and measured zout_high 56.2 ohm,
over the specification's 55 ohm; zout_mid 51.8 ohm, zout_low 48.1 ohm and rlm 95.8 % are
within their rows (rlm under the 97 % stretch). The same command at tt (codes 13 12 12 11) gave
50.4 / 49.7 / 49.0 ohm and at ss (codes 20 20 20 19) 48.6 / 48.6 / 48.7 ohm. The same run with
doubled wire load (cwire = 0.3 fF) gave the same zout_high at ff, 56.2 ohm.

**Cause, as far as the runs show.** At ff the codes sit at the bottom of their range, where one
LSB is a large share of a leg, and zout_high is the only level that uses group B.
- Step B calibrates one B leg against one A leg (with the 300 ohm and three C legs): it sets the
  pair's conductance, so it takes B's own rounding and whatever A's step left.
- In the ff run's replica (v(zq) and v(xcal.vref) before the clock edge, in the bench's
  waveform files zq/zq_B_07.txt and zq/zq_B_08.txt of the run's folder), B at code 7 put zq
  at 238.06 mV and code 8 at 242.12 mV, against a reference of 242.74 mV: one code moved zq by
  4.06 mV, and code 8 was still 0.62 mV on the weak side, so the search kept 7.
  Step B's balance point, 0.4608 VDDQ in the zq_cal level (241.9 mV at ff), lay 0.2 mV from
  code 8 and 3.9 mV from code 7; the reference's half-LSB move is sized at tt, and at ff it
  pushed the decision past the nearer code, 8.
- A step of 4.06 mV on zq is 3.2 % of the pull-up conductance in step B (from
  V/(VDDQ - V) at the two codes). With the leg conductances of the design targets (the zq_cal
  level: A 354 ohm, an A leg with a B leg 191 ohm), that is about 11 % of one B leg, and about
  5 % of the high level's conductance: this estimate is from the design targets and the two
  replica voltages, not from a run that moved B alone.
- The ff run's middle level is 3.6 % high as well (51.8 ohm) with no B in it, so the ratio of
  small-signal to DC resistance at ff, which the targets take from tt within 1 to 3 %, adds to
  the high level's error; how the 6.2 ohm splits between the two was not measured.

**Fix.** Not made in this release: the next release. Directions, none tried yet: a finer step
at the bottom of the range at ff (more codes for the same range), and a step B whose result
does not rest on one leg's rounding. The driver's rows at ff stand in signoff/pending with
this figure.
