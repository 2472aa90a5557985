# ZQ comparator: the swap's transmission gates made the swapped offset their own

**Seen.** With the swap's input cross switches drawn as transmission gates (2-fin NMOS and
PMOS), seed 4 of the mismatch run at tt, with only the switches' draws and every other device
nominal, read +1.7 mV straight and +6.4 mV swapped at step C (+1.7 / +9.7 mV at B), where the
nominal comparator reads the same 2.35 mV in both states; with every draw the two states' sum
reached 12 mV at B on that seed (design runs of the successive-approximation deck, 2026-12-21).

**Cause.** Each evaluation kicks charge back onto the input pair's gates, and it leaves through
the switch that is on: the two switches in use differ with the state of swap, and their draws
make their resistances unequal (the PMOS halves are nearly off at inputs of 70 to 250 mV and add
the most variation), so the kick left an offset that followed the switches, not the pins.

**Fix.** NMOS pass devices alone, 8 fins (inputs at most 0.26 V under a 0.7 V gate): the same
seed with only the switches' draws read +3.7 / +2.35 mV at C and +2.35 / +1.7 mV at B, near the
nominal offset in both states; over eight seeds at tt the two states' sum spread 2.7 to 6.0 mV
at C (twice the nominal offset 4.7 mV) against up to 8 mV before. Left: the pins' own residual
(the sums at B spread -2 to +4.7 mV around 0.7 mV) and much more over the whole mismatch run
(docs/failures/driver-zq-offset-range.md).
