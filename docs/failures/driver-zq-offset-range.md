# driver: over the mismatch run the ZQ comparator's offset pushes searches off the code range

**Seen.** The driver bench over the mismatch run at tt (`python3 benches/driver.py --corner tt`,
2026-12-21, branch p21-zq; the comparator with parallel input and latch devices, the tail reset
and NMOS input switches): the comparator's offsets reach -34 to +57 mV (about 17 mV sigma), 21
of the 256 trip points lie beyond the 31.5 mV reach of the first schedule, and 21 of the 32 seeds
end their calibration with the failure flag, each with one of a step's two searches at code 31
or 0, most often at step D; the worst seed's zout_high 37.5, zout_mid 39.3, zout_low 41.3 ohm
and rlm 93.6 % (the seeds not flagged: 45.8 to 52.0, 46.4 to 49.8, 43.7 to 48.2 ohm, 95.9 to
99.3 %). The sum of the straight and swapped offsets, what the mean of two searches does not
cancel, reaches 15 mV (seed 1, step D).

**Cause.** The replica's code range leaves little room in millivolts at the node: from the
nominal code to code 31 the node moves 12 mV at step D, 25 to 31 mV at A, B and C at tt, and
about 5 mV at D (11 to 13 mV elsewhere) at ss. The cancellation works on the codes only while
both searches stay inside the range; a search cut off at 31 biases the step's mean by the part
cut off. The raw offset, set by the latch pair's draws more than by the input pair's (seed 4 at
tt: 12.4 mV with only the latch's draws, 4.4 mV with only the input pair's), is several times
the room: as drawn, eight input instances a side stand for 7.5 mV and the two latch instances a
side for much more, and a sigma near 1.5 to 3 mV would be needed. The residual that does not
change sign grows with the offset (the two states see the inputs at common modes an offset
apart).

A trial with the latch pairs doubled (M6 to M9 as four 1-fin devices a side, 64 FinFETs; the
successive-approximation deck on the comparator and zq_ref copies of seeds 1 to 8 at tt, their
draws in the cells' own order, 2026-12-21): straight offsets 10.6 to 11.1 mV rms against 14.8
mV for the comparator as drawn on seeds 1 to 4 of the same deck, the largest 18.4 against 31.4 mV.
A quarter less, at an eighth more simulation: not kept.

**Not fixed.** Parallel instances alone would need some 50 input devices a side and as many in
the latch, at a simulation cost the bench cannot carry (0.2 CPU-s a comparator and decision).
The fix left to do is an offset trim of the comparator ahead of the searches (its inputs tied
together, a trim searched by the sequencer, then the two searches of each step on the trimmed
comparator), or a replica whose code range leaves room for the offset at every corner.

**Fixed** (branch p21-zq2, 2026-12-21): the comparator is now a continuous-time pre-amplifier
(cells/zq_pre.sch: four resistor-loaded PMOS stages, about 600 V/V, the first stage's pair drawn
as 256 1-fin instances a side) ahead of the StrongARM, which only samples its outputs. Its
offset is static and some ten times smaller (about 1.6 mV sigma by design); the swap and the
mean stay. Its figures over the mismatch run: docs/driver.md, section "The mismatch run".
