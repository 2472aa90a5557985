# zq_pre: the trim table's DC run did not end with every code in one deck

**Seen.** The first deck of benches/zq_trim.py (2026-12-21, tt, branch p21-zq3a) held 80 copies
of the nominal zq_pre, one a step and trim code, each on its own DC servo (the blend sweep of
docs/failures/zq-comparator-dc-servo-newton.md). After ten minutes of one ngspice process it had
not ended; it was stopped. One copy alone in its deck, from the same start, solved in 0.4 s
(dynamic gmin stepping, completed).

**Cause.** The nominal copy's operating point already needs dynamic gmin stepping; in one deck
every copy steps together, and the solves grow with the matrix (80 copies of 264 FinFETs), so
the deck costs far more than 80 decks of one.

**Fix.** One deck a unit (step, code), two ngspice processes at once: 80 units in 26 s of wall
time at tt (51 CPU-s).
