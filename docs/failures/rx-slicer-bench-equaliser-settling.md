# Slicer bench: a successive-approximation input behind the receive equaliser decided on levels that had not settled

**Seen:** the first version of the 32-seed slicer bench (benches/slicer.py, design run at tt,
the nominal slicer) stepped each slicer's pad level every cycle and took the level itself as
the input of each decision. Behind the receive equaliser (rx_ctle: 900 ohm in parallel with
206 fF, 3 kohm to ground) a pad step first reaches the slicer whole and then falls to the DC
gain (0.77) with the equaliser's slow time constant, (RS || RP)(CS + CL), about 0.14 ns at tt and
0.21 ns at ss: a cycle (125 ps) after a step of S the slicer's input still stood about 0.13 S
off its settled value. A binary search from +-128 mV then ended up to 13 mV (tt) and 15 mV (ss,
in a first-order model of that response) off the trip point, and the decision records of the
first transistor runs disagreed by up to 3 mV. Holding each level for three cycles, or a radix
of 1.4, made it converge (0.2 mV) but took 20 to 34 cycles a transient, about 5 s of CPU a slicer.

**Cause:** the level of the bench source is not the slicer's input while the equaliser settles,
so a decision is a true statement about a level that is not the one recorded.

**Fix:** a second copy of rx_ctle on each slicer's pad, with no slicer, gives the equaliser's
output for that pad waveform; its value at the sampling instant over the equaliser's DC gain
(an operating point) is the settled pad level that gives the slicer the same input, and the
decisions are recorded against it (icdqlink.rx.sar_trip brackets the trip point between the
greatest level decided 0 and the least decided 1). The bench source is servoed (a 4 ps
integrator on the difference) so that this level follows the successive-approximation level
within a few ps of each 10 ps ramp. The search then steps every cycle at a radix of 1.8: 12
decisions from 96 mV to 0.15 mV after trim, 8 (to 1.5 mV) before it.
