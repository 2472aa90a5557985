# eye: sharper driver edges cost the slow corner's upper eye

**Seen.** Faster turn-off in the pre-drivers (predriver's NAND data pmos 2 -> 3 fins and its
output pmos 6 -> 8; predriver_s 1 -> 2 and 2 -> 3) cut the pad's edges at ss from 16.5 / 11.0
ps to 12.5 / 9.7 ps (10-90 %, driver alone into 50 ohm and 200 fF), but the transmitter eye
bench at ss (FFE code 1) gave 36.4 mV x 27.9 ps against 37.6 mV x 29.7 ps: the upper eye lost
1.3 mV (docs/attempts/eye-ss-3.md).

**Cause.** At the far pad the channel sets the pulse's shape: a fit of the waveform gave the
same main cursor and pre-cursor within 0.4 mV. What the faster turn-off did change was the
timing of the pull-up legs against the pull-downs: the rising edges, whose last part is slow
because a pull-up's source is the pad, no longer led the falling ones, and a high after a low
fell further below the linear response.

**Fix.** Not taken: the pre-drivers stay as in attempt 2 (output pmos 6 fins, the NAND's
pmos 2 fins; predriver_s 2 and 1), where the rising edges lead the falling ones by about 4 ps
at ss.
