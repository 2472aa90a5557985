# driver: the ZQ comparator's DC servo did not converge in the mismatch run's decks

**Seen.** The driver bench's comparator offsets by a DC servo (model/zq.py dc_deck), design runs
of 2026-12-21 at tt, branch p21-zq2:
- With the whole comparator in the deck (pre-amplifier and the StrongARM, its latch held in
  reset) and each unit's own zq_ref copy on inn, one seed's eight units took 947 Newton
  iterations (163 CPU-s): the direct start failed ("singular matrix" at a StrongARM input
  device's internal drain node, then at a zq_ref select inverter) and dynamic gmin stepping ran.
  KLU took the same path (853 iterations); starting from the nominal's operating point
  (.nodeset) did not help.
- With the pre-amplifier alone and ideal sources on inn, one seed's deck took 6 iterations
  (4 CPU-s); but decks of 4 and of 11 seeds, started from the nominal's operating point, were
  still iterating after 4 and 8 minutes.

**Cause.** A device with no voltage across it and off (the StrongARM's input pair in reset,
the reference's open transmission gates) leaves Newton a near-singular matrix; and a seed whose
offset puts the third and fourth stages out of their linear range at the nominal's operating
point gives the servo's loop no gain at Newton's start. One such unit sends its whole deck into
gmin stepping.

**Fix.** The DC deck instances zq_pre alone (the sampler's offset is divided by its gain, checked
by transient); inn sits on an ideal source at the seed's own zq_ref level from the references'
run, and the current it draws is bounded in the reader; the operating point is reached in two
points of a sweep of a blend source: first the servo closes from the second stage's outputs
(whose linear range covers every seed's offset), then from op - on; and one deck a seed. Each
seed's deck then takes 9 or 10 iterations, 4 to 7 CPU-s (tt).
