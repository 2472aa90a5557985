# Pad bench: the whole slice has no DC operating point for its .ac

**Seen:** the first pad deck (one dq_slice transmitting, its bench clocks held static behind
50 ohm, an .ac behind an operating point) stopped at the operating point: gmin and source
stepping failed, every node of the deserializer NaN, and the .ac was aborted ("Timestep too
small; frequency = 0", 111 s of CPU at tt). With ngspice's transient operating point alone
(`optran`, from rest with the supplies ramped) the operating point solved, but the driver sat at
the high level: the rails h and l were both at vdd, because the static clocks had never moved the
word through the serializer, and `optran` holds every source at its DC value (a PWL clock and a
B source on `time` both stayed at their t = 0 value in it). A stage's `optran` of 10 ps steps
for 1 ns ran 7 min 50 s and failed ("Transient op failed, timestep too small"); 2.5 ps for
200 ps took 4.4 s. The first reader of the .ac took the vectors from `echo` lines in the log:
ngspice's echo keeps the quotes of a string of several words, and a note on stderr ("Transient
op finished successfully") was written into the middle of one of those lines.

**Cause:** the slice's TSPC and C2MOS stages hold nodes by charge alone at a held clock level, so
the DC matrix is singular (as in docs/failures/rx-tspc-operating-point.md and
tx-operating-point.md); and a state that a clocked pipeline reaches only by being clocked cannot
come from an analysis that holds every source at its DC value.

**Fix:** each slice's state is made by a transient from rest in which the transmitting slice's
clocks run two periods of ck2 and stop (ck low, ck_b high), the last point of every node kept
(an ASCII raw file); each stage then starts ngspice's transient operating point from that state
(.ic on every node, `uic` implied by `optran`, supplies not ramped, 100 ps in 2 ps steps), which
settles what the stage changes while the charge-held nodes keep their charge, and the .ac runs at
that point. Each stage's operating point is written and checked (the rails at the middle level,
the FFE selects, the pad's level, the receiving driver's gates off, the slicers' clocks). The .ac
and operating point are written by `wrdata` into a file of their own for each stage, not echoed
into the log. No circuit was changed.

Runs: the decks under "Seen" were design runs in the build folder (build/work), which the project
does not hold; the bench's own runs are in docs/pad.md, "Runs".
