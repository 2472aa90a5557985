# tx: the txser bench's operating point did not solve

**What did not work.** The first txser deck (two rails, six clock buffers) stopped at the
operating point: gmin and source stepping failed, every node NaN, "timestep too small".
A single mux2_hr alone solved only after source stepping.

**Cause.** The serializer is dynamic logic: the TSPC storage nodes, the C2MOS latch outputs
and the stack nodes between two off devices have no DC path, so the DC matrix is singular
wherever both devices of a stack are off. A 1 Tohm shunt on every node (`.option rshunt`) did
not make it solve either.

**Fix.** The bench starts the transient from rest (`uic`: every node at 0 V, supplies on at
t = 0) and compares no bit of the first three words, in which every stage is clocked at least
a dozen times. No circuit was changed; the shunt was taken out again.
