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
