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

**Fix.** None in the product yet. The rows at doubled wire load belong to a later release; signoff/pending
lists prbs_errors_wire2 and the slow corner's eye rows at doubled load with this reason.
