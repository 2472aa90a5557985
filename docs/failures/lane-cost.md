# lane: the first lane deck was too slow for CI

**What did not work.** With a 1 ps largest time step, the lane deck (about 2,100 FinFETs)
cost about 100 s of ngspice per nanosecond simulated at the typical corner: about 40 minutes
for the training run and the checked run together, too long for three corners and two wire
loads in a CI that aims at 30 minutes.

**Cause.** The step limit: 1 ps is about twice as fine as the edges (about 10 ps) need, and
ngspice solves every device at every step. Devices that never touch either pad cost as much as
those that do.

**Fix.** Of each slice's idle half only what touches its pad is in the deck, as the
specification's lane asks (slice A's termination, off, and its four slicers' inputs, held in
reset; slice B's fourteen driver legs, off), so no idle serializer or deserializer is
simulated. The largest time step is 2 ps at tt and ss (1 ps at ff, docs/failures/lane-ff-timestep.md): against 1 ps, the pad waveform
moved by about 1 mV rms and the clock edges by about 2 ps in a trial at tt, and the cost fell to
about 56 s a nanosecond. `.save` keeps only the vectors that the bench reads, and KLU solves the
matrix. The bench prints the lane's cost per payload bit as sim_cpu_s_per_bit.
