# strobe bench: code 0 measured before the receiver had settled at ss

**Seen.** In the strobe bench as it was (1.5 ns of warm-up, then six periods for each code,
the last two measured), the greatest step at ss, 3.66 ps, was the step from code 0 to code 1,
where every other step of the one unit cell that code0 switches was 2.48 to 2.68 ps; the range at
ss was 169.9 ps (`signoff sim signoff/icdqlink.toml strobe --corner ss`, the bench before this
note's fix). Code 0's delay moved by 0.64 ps between the two edges of its own measured window.

**Cause.** strobe_rx couples each pad into a self-biased inverter through 30 fF. The operating
point has the pads at their static levels (the bench source held until 100 ps), so the coupling
capacitors charge to the static levels; once the strobe arrives through the line, about 0.6 ns
later, they recharge towards the pads' mean, and that mean-restoring loop rings. At ss (10 kohm
and 30 fF both 20 % up) code 0's delay still moved by 1.45 ps over two periods at 2.0 ns, the
start of its measured window (Runs, below). Code 0's delay came out 1.17 ps low (47.43 ps
against 48.60 ps after a long warm-up), which made the step from 0 to
1 too large and the range too large by about as much. tt and ff settle sooner: there the bench
before gave code 0 within 0.07 and 0.03 ps of the delay after the fix.

**Fix.** Code 0 is now held through 28 periods (3.5 ns) before its measured periods, and the
bench fails when code 0's delay over those two periods differs by more than 0.05 ps from its
delay over the two periods before them (`warmup_drift()` in benches/strobe.py; the drift is
written in strobe_delays.txt). Starting the receiver's coupled inputs with `.ic` at vdd/2, as
the lane does, changed nothing: the operating point already has them at the inverters'
threshold, and what settles is the coupling capacitors' charge. After the fix the greatest step
at ss is 3.38 ps (35 to 36, a carry) and the range 168.8 ps; the step from 0 to 1 is 2.55 ps
(docs/strobe.md, Figures).

**Runs.** Code 0's delay at ss against the warm-up, design runs of the bench (codes 0 and 1,
`--warmup-periods N`, docs/strobe.md, The bench):

| warm-up (periods) | 16 (2.0 ns) | 20 (2.5 ns) | 24 (3.0 ns) | 28 (3.5 ns, the bench's) | 36 (4.5 ns) |
|---|---|---|---|---|---|
| code 0's drift over its measured periods | -1.45 ps | +0.20 ps | -0.089 ps | +0.015 ps | +0.001 ps |
| code 0's delay | (run fails) | (run fails) | 48.521 ps | 48.583 ps | 48.596 ps |

These runs had the check at 0.1 ps, as it was then; at its present 0.05 ps the run of 24
periods fails too. The bench before had 12 periods of warm-up and measured code 0 at periods
16 and 17, as the run of 16 periods does. The sign-off runs after the fix drift by -0.0015,
+0.015 and -0.0018 ps at tt, ss and ff.

Later, with the sweep split into runs that each start with a warm-up, the warm-up went to 32
periods (strobe-split-warmup.md).
