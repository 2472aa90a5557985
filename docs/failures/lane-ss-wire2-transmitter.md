# lane: at ss with doubled wire load the transmitter sends wrong symbols (open)

**What did not work.** `signoff sim signoff/icdqlink.toml lane --corner ss` runs the slow
corner twice, with the specification's wire load (cwire = 0.15 fF) and doubled (0.3 fF). The
first decoded all 264 payload bits without error. The second counted 100 bit errors in 264,
and its eye came out negative.

**Cause, as far as it was traced.** The transmitter, not the channel or the receiver: in the
doubled-load run's training transient, the sending pad (slice A's, before the channel) sampled
at its symbol centres gives 15 wrong symbols of 48 against the PRBS7 symbols sent, and its low
level sits at 110 mV where the run at the specification's load gives 18 mV (and 0 wrong
symbols). The reference and delay codes that the training then chose were meaningless (low
reference code 39, high 49), which is why the eye is negative. Which stage of the serializer
(8:4:2 TSPC, retiming, half-rate 2:1) loses its timing at ss with 0.3 fF a net has not been
found yet: the serializer's own bench (benches/txser.py) was run at 0.15 fF only.

**Release 0.2.** The lane now runs there on the codes that the logic finds on the model (the
training's fine pass, docs/training.md): `signoff sim signoff/icdqlink.toml lane --corner ss --at
cwire=3e-16` and the CI run at 38baeb3 both counted 108 bit errors (89 symbol errors) in 264,
eye closed (-116.9 mV), at ZQ 20 19 20 19, references 24 23 37 38, delay 16, FFE 3.

**The hand-off, found in design runs of the serializer bench** (benches/txser.py extended to
print the set-up and hold of every hand-off and to take the wire load; that version of the bench
is not in the project yet): at ss with 0.3 fF, retime2 into the main mux2_hr has 4.7 ps of
set-up (20.7 ps at 0.15 fF) and txser counts 83 errors in 668 bits (0 at 0.15 fF). The
one-UI-later mux2_hr takes the same two streams swapped, so its latches close on the edge that
launches their next input and their hold is retime2's own delay, which two 1-fin inverters make
long on purpose; the main latch's set-up is half a period less that delay. That delay follows
the wire load (41 to 58 ps at ss with 0.3 fF, 15.9 ps at ff with 0.15 fF), so no sizing of the
chain holds a quarter of a UI at every corner. A redesign that gives the one-UI-later mux2_hr its
own pair retimed half a period later (five TSPC flip-flops in retime2) held at least 28.5 ps at
every corner and both wire loads with no error in the same design runs; it has not been run in
the lane and is not in the product.

**Fix.** None in the product yet. The rows at doubled wire load belong to a later release; signoff/pending
lists prbs_errors_wire2 and the slow corner's eye rows at doubled load with this reason.
