# driver: ZQ comparator decided differently on two clock edges

**Seen.** In the first calibration runs (tt, schematic) each decision clocked zq_cmp twice
and required both outputs to agree; step A at code 11, where the replica node sat 0.3 mV below
the reference, gave one high and one low and the calibration stopped.

**Cause.** Kickback of the StrongARM's input pair onto the reference tap: about +3 mV during
an evaluation and -2.5 mV at reset on a tap held by 200 fF behind a few kohm, decaying over
about 1 ns, so each decision saw the tail of the one before.

**Fix.** The tap hold capacitors are 1 pF (kick near 0.6 mV), and each decision is one
evaluation from a settled operating point (comparator in reset), so no decision inherits
another's kick. A sequencer that clocks the comparator repeatedly must leave several tap
time constants (about 5 ns) between decisions.

**Seen again.** The sign-off's run with doubled wire load (cwire 0.3 fF, tt) moved the codes
of A and B by one each, at replica voltages more than 1 mV from their references, and the level
mismatch ratio fell from 98.6 % to 93.8 %. The waveforms showed vref itself (behind the
reference selector's transmission gates, with 50 fF) kicked up by about 4 mV at each rising
clock edge, before the latch resolved: the 1 pF tap capacitors sit on the far side of the
transmission gates and did not hold it.

**Fix.** 1 pF on vref itself (C5 in zq_ref), which brings the kick near 0.2 mV.

Runs: the figures here are from the comparator and reference before each fix, which the project
no longer holds: not repeatable from it. The calibration as it stands runs in `signoff sim
signoff/icdqlink.toml driver --corner C`, with and without doubled wire load (docs/driver.md).
