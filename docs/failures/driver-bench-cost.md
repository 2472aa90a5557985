# driver: the mismatch run's cost

**Seen.** The driver bench over the mismatch run takes about 600 CPU-s a corner and load (design
run at tt, 2026-12-21, branch p21-zq: references 2.4, legs 22.7, comparators 486, the logic 9.4,
drivers 83.7 s), against the 3 CPU-minutes aimed at. On the way there, three costs that did not
have to be paid:
- The legs' .op echoed its 8,192 sense currents one `echo ... $&i(vi...)` at a time; each looks
  its vector up among some 60,000 of the plot, and after 2.5 CPU-minutes it had printed nine
  seeds of 32. One `print all`, read back by branch name, takes the whole .op to 23 CPU-s.
- Every deck included every seed's copies (about 50,000 FinFET lines): a deck of ten seeds'
  drivers spent 8 s of its 38 reading them. Each deck now includes only the copies it instances.
- A deck of ten seeds' 30 drivers failed Newton's direct start and took source stepping, 1 CPU-s
  a driver; decks of one seed's three drivers start directly (2.6 CPU-s a deck). A deck of 86
  comparators cost about 1.4 times as much a comparator as decks of one seed's eight (more time
  points: the step follows every comparator's regeneration), as the slicer bench found.

**Cause of what is left.** The comparators' transient: 256 comparators (32 seeds, four steps,
two states) of 72 FinFETs with their references, eight decisions of 140 ps each at a largest
step of 2 ps (4 ps moved offsets by millivolts), about 0.2 CPU-s a comparator and decision. The
swapped state has to be measured (its offset is not the straight one's negative to within the
LSB: docs/driver.md), and a trip point beyond the schedule's reach is measured again.

**Not fixed.** Levers, none taken: the references' copies in the comparator deck (about a
quarter of its CPU; an ideal source read the same offsets to 0.01 mV on one seed of an earlier
variant), a last step of 1 mV (one decision fewer, an eighth), the swapped state from the
straight one (half, at the cost of the residual that does not change sign). An offset trim ahead
of the searches (docs/failures/driver-zq-offset-range.md) would also shrink the first schedule.

**Changed** (branch p21-zq2, 2026-12-21): the comparators' transient is gone; their offsets come
from DC runs of the pre-amplifier on a servo (docs/failures/zq-comparator-dc-servo-newton.md):
4 to 7 CPU-s a seed's eight units, about 40 CPU-s for the nominal's operating point. The bench's
cost with it, per part: docs/driver.md, section "The mismatch run".

## The drivers' .ac and the legs' .op (branch p21-cost, 2026-12-21)

**Seen.** Design runs of the bench as it was (`python3 benches/driver.py --corner C`, default
wire load 0.15 fF, branch p21-cost at 965f043, 2026-12-21, two cores with other work on the
machine; the parts from the bench's own CPU report): the drivers' .ac 182.1 / 204.3 / 198.1
CPU-s at tt / ss / ff (32 decks of one seed's driver copy at the three levels, 892 FinFETs a
driver), the legs' .op 37.4 / 33.5 / 49.5 CPU-s, the whole bench 439 / 508 / 564 CPU-s.

**Cause, the drivers.** ngspice's `.options acct` and `rusage all` on deck driver_ac0 of the tt
run: 121 Newton iterations, 3.63 of its 4.19 s of analysis in the matrix load, 0.19 s reading
and expanding the deck. Every one of the 32 decks failed Newton's direct start from the pads'
guesses (ngspice warned of a singular matrix at a device's internal node) and took dynamic
gmin stepping, 111
to 408 iterations a deck. Parsing was not the cost. What a starting point has to hold, from
trial decks of the same run (tt, each seed's codes as the run found them):
- Every node of the drivers and their input and code nets (1,127 a deck, the devices' internal
  nodes not counted) at the operating point of the nominal driver (the cell's own, no draws) at
  the seeds' median codes: the 9 seeds whose codes were the median's started directly (8 to 10
  iterations); every one of the other 23 seeds, even one whose code differed by one bit of one
  group (d 11 against 10), fell into gmin stepping (111 to 408 iterations).
- The same with the predrivers' internal nodes (x between the stacked NMOS, or nb, or both) left
  out: every deck fell into gmin stepping again.
- Each node from a nominal at the seed's own code of the node's group (below; seeds 1 to 6
  tried): each started directly, 8 or 9 iterations, and every measure (re, im and level at each
  level, echoed to six digits) was the same as the run's.
- With a .nodeset of every node, the deck's cost moves to the node sets themselves: a deck of
  one seed's three levels (1,095 nodes set) took 1.7 to 2.1 CPU-s in 8 or 9 iterations, about
  half of it (perf) in one ngspice routine that is not among the top entries of the deck
  without a nodeset; the same seed's one level alone took 0.37 s. ngspice's CKTload (cktload.c, read in
  public copies of its source, not in ngspice 45's) clears each node set's row by a look-up at
  every node of the circuit in each iteration that holds the node sets, which grows as the
  square of the deck. So one deck a seed and level.

**Fix** (commit 034513f). One nominal deck, then one deck a seed and level (Bench.drivers):
- The covering code sets (covering_codes): as many as the most codes that one group takes over
  the seeds (4 at every corner here), set j holding each group's j-th code in rising order, so
  that each group's every code among the seeds is in one of them.
- The nominal deck: the cell's own driver at each covering set and each of the three levels
  (12 drivers), started from the pads' guesses (START) and ngspice's own stepping, printing its
  operating point (`print all`, read by nominal_nodes; a missing, garbled or doubled value
  fails).
- Each node's group (driver_groups), read from the driver level's connections: a code net
  zq_Xn is group X; an instance is in the one group of the nets it touches, a net in the one
  group of the instances on it, repeated until nothing changes; the input buffers, which drive
  two groups' rails, and the ports are in none. Each group holds 23 of the driver's instances;
  the four input buffers are in none.
- Each seed's deck at one level gives every driver node as .nodeset (driver_nodeset) the
  nominal's value at the covering set that holds the seed's code of the node's group; a node of
  no group (the pad, the input buffers) from the set that agrees with the seed in the most
  groups. A deck that still fails the direct start takes ngspice's stepping as before, so the
  start changes the cost, not the answer; the bench names such decks on stderr.

**After** (design runs at 034513f, the same command and corners, 2026-12-21, two cores):

| corner | drivers before | drivers after (nominal deck + 96 seed decks) | seed decks stepped | legs | whole bench before / after |
|---|---|---|---|---|---|
| tt | 182.1 | 47.6 (18.8 + 28.8) | 0 of 96 | 37.4 / 38.3 | 439.3 / 286.2 |
| ss | 204.3 | 49.4 (18.8 + 30.6) | 0 of 96 | 33.5 / 46.0 | 507.8 / 345.5 |
| ff | 198.1 | 39.6 (13.4 + 26.2) | 0 of 96 | 49.5 / 41.5 | 563.8 / 292.8 |

CPU-s of ngspice (user + system, os.wait4 of each process) and the logic; the legs did not
change, and their spread (33.5 to 49.5 s for the same deck) is the machine's load. At each
corner the whole run's standard output (every printed figure of every seed: zout_*, rlm, codes,
flags, levels) and its per-seed lines on stderr (codes, offsets) are the same as the run before
to every printed digit (`diff` of the two runs' files). The figures come from operating points
and a 1 MHz .ac: no time step is involved, and the nodeset moves only the starting point of
Newton's iterations.

The sign-off's own runs of the bench after the change (`signoff sim signoff/icdqlink.toml driver
--corner C -j 1 --out DIR`, both wire loads, 2026-12-21, at f9588c4, whose decks are the same
text as 034513f's; the ss run at 0.15 fF at 034513f): every printed figure of every seed at
0.15 fF and at 0.3 fF is the same as the design runs' before the change (which were at 0.15
fF; the two loads gave the same figures before too, docs/driver.md), no seed deck stepped, and
the bench's CPU a corner and load (its own report): tt 261.1 and 262.5 s (drivers 44.3 and
42.4), ss 332.0 and 342.3 (47.8 and 47.9), ff 293.0 and 271.3 (40.1 and 35.2); every row met
or missed as before (at ff zout_high and zout_mid are still over 55 ohm and rlm under 95 %).

Tried and not taken (design runs on decks of the tt run, 2026-12-21):
- The nominal's code sets reached by continuation, one .dc sweep of a source that moves the
  code bits (B sources, pwl of the swept node) from one set to the next at 1 or 4 points a
  step: every point fell back to gmin stepping (3,184 iterations, 22.8 CPU-s for one level).
- The nominal in four decks of three levels: 26 to 39 CPU-s, against 20.5 s for one deck of all
  12 drivers; one deck a level: 16.8 s (3.9, 5.1, 7.8), not much less than the one deck's 13.4
  to 18.8 s in the runs above.
- `.options gminsteps=3` (or 20) on one seed's deck at one level without a nodeset: spice3 gmin
  stepping failed and source stepping converged, 89 iterations and 1.2 CPU-s against 311 and
  4.1 s, the same pad response; not taken: source stepping at ss once ended in a transient
  operating point that did not finish (the comment on the drivers' .options), and the nodeset
  makes it unneeded.
- The sparse solver instead of KLU on a seed's deck with its nodeset: 2.96 s of analysis
  against 1.30, the same measures.

**The legs' .op: analysed, not changed.** The deck holds every seed's replica legs at every code
at each step (29 legs of a seed's groups x 32 codes x 32 seeds = 29,696 copies of driver_leg,
267,264 FinFETs, 580,869 equations). `.options acct` on the tt run's deck: reading and expanding
12.0 s (subcircuit and parameter expansion 6.5 s), 6 Newton iterations from no guess (no
stepping), 20.7 s of matrix load, 32.8 s of analysis in all; `print all` of its 580,868 vectors
about 4.5 s more (28.7 against 33.2 CPU-s without it). Tried: a `.save` of only the 8,192 sense
currents, so that `print all` prints only them: 103 CPU-s; `write` of the operating point to a
binary file instead of `print all`: 36.5 s, no less; one deck a seed: 1.5 CPU-s a seed, about
48 s for 32 against 37 for one deck. A nodeset was not tried on the legs: at the cost above
(every node looked up for each node set) 30,000 node sets in a deck of 580,000 nodes cannot
pay for the two or three iterations it might save. Six iterations from no guess leave little
for a starting point to save; what is left is reading the deck, device setup and evaluation.

**Left.** The bench stays over the 3 CPU-minutes a corner and load (261 to 346 CPU-s in the
runs above): the comparators' servo runs (172 to 241 s) are now about two thirds of it, the
legs (34 to 46 s) and the drivers (35 to 49 s, of which the nominal deck 13 to 19 s) the rest.
