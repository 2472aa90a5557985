# lane: at ff the time step collapsed with a 2 ps step limit

**What did not work.** `signoff sim signoff/icdqlink.toml lane --corner ff` stopped in its
training transient, with the 2 ps largest time step that tt and ss ran with: "Timestep too
small; time = 3.988e-09, timestep = 2.5e-24: trouble with node lo" (and at 6.65 ns with the
doubled wire load). The time, 3.988 ns, lies on a rising edge of the bench's 8 GHz clock.

**What was tried first**, each on a copy of that training deck at ff, nothing else changed:
- the idle parts' code nets (lo, hi) tied straight to vss and vdd: the step collapsed at
  4.488 ns, one word later, at another code net (r00);
- `method=gear`: it ran to 7.49 ns, then collapsed at lo;
- `rshunt=1e9`: collapsed at 3.988 ns (at ck8_b);
- `itl4=100`: collapsed at 3.988 ns (at lo);
- a 1 ps largest time step: the whole training transient ran through, and the lane ran at 1 ps
  at ff (twice the cost of tt and ss).

**Cause.** The collapse times (3.988 ns + k x 0.5 ns) repeat with the period of the receiving
slice's 2 GHz clock, on whose rising edges its deserializer outputs q15..q0 change. In
benches/lane.sp those sixteen nets carried no load at all: a TSPC output with nothing on it
swings as fast as its own junctions allow. A trial on a copy of the deck, outside the runs
recorded here, saw a changing q overshoot vdd by 34 mV at ff and fall 0.3 V within one 2 ps
step, after which Newton's iteration did not converge at any smaller step; the node that the
log names is only the first unconverged one in equation order, which is why it moved with
every change that was tried. The deck broke the specification's rule that a bench loads each
block with its next stage.

**Fix.** Each deserializer output is loaded as the logic's input loads it: a flip-flop's D pin
(0.56 fF, DFFHQNx1 of the kit's RVT standard cells at TT) and its wire, {(cwire + 0.56f) x
cscale} (benches/lane.sp). `.options minbreak` equal to the step limit keeps ngspice from
restarting in backward Euler at a tenth of the step at each source and clock corner. With both,
the ff lane ran through at 2 ps, training transients and both segments (`signoff sim
signoff/icdqlink.toml lane --corner ff --at cwire=1.5e-16`: 0 errors in 264 bits). The step
the eye holds at is smaller than that, though: the lane runs at 1.25 ps at every corner, and
docs/lane-timestep.md records the eye at 2, 1.25, 1 and 0.625 ps.
