# lane: at ff the time step collapsed with a 2 ps step limit

**What did not work.** `signoff sim signoff/icdqlink.toml lane --corner ff` stopped in its
training transient, with the 2 ps largest time step that tt and ss run with: "Timestep too
small; time = 3.988e-09, timestep = 2.5e-24: trouble with node lo" (and at 6.65 ns with the
doubled wire load). The time, 3.988 ns, lies on a rising edge of the bench's 8 GHz clock.

**What was tried**, each on a copy of that training deck at ff, nothing else changed:
- the idle parts' code nets (lo, hi) tied straight to vss and vdd: the step collapsed at
  4.488 ns, one word later, at another code net (r00);
- `method=gear`: it ran to 7.49 ns, then collapsed at lo;
- `rshunt=1e9`: collapsed at 3.988 ns (at ck8_b);
- `itl4=100`: collapsed at 3.988 ns (at lo);
- a 1 ps largest time step: the whole training transient ran through.

**Cause.** Not traced to one device. The node named moves with the change, and the time does
not, so it is the solver's step control on the fastest edges (ff is the corner with the
fastest edges) rather than one net.

**Fix.** The lane's largest time step is 1 ps at ff and stays 2 ps at tt and ss, where the
runs went through (benches/lane.py, MAX_STEP). The 2 ps step was chosen for cost
(docs/failures/lane-cost.md).
