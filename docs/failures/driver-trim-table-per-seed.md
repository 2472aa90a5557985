# driver bench: the nominal trim table hid a seed that misses rlm at ff

Figures from the schematic (ngspice, the driver bench's 32-seed run over the specification's
mismatch, 2026-12-21).

**Seen.** With every seed's zq view carrying the nominal ZQ pre-amplifier's trim table, the
32-seed run met every zout and rlm row at tt, ss and ff (ff rlm least 97.68 %; `signoff sim
signoff/icdqlink.toml driver --corner C -j 1` at 701a901 of the branch where the trim was built,
then in the sign-off's place). The bench's design check `--check-trim`, which runs each seed's
servo again at the trim code the logic found, measured residuals up to 1.13 / 1.54 / 1.26 mV at
tt / ss / ff (seed 14, step D) where the table predicted under 0.27 mV.

**Cause.** The trim's resistors are ideal and carry no draw, but a seed's own draws in stage 1
(its pair and tail) move how much input-referred offset a given conductance on stage 1's load
node stands for: a seed's trim is 0.92 to 1.23 times the nominal table's (sd about 5 %). The
logic's search on a view with the nominal table therefore ended at a trim code that the seed's
own cell would not choose, and 7 or 8 seeds a corner ended at other ZQ codes than their own
search would give; at ff seed 22 among them (nominal table: a 9 b 9 c 8 d 6, rlm 98.58 %; its own
trim: a 10 b 8 c 8 d 7, rlm 94.73 %).

**Fix.** Each seed's view carries its own table (benches/driver.py, strength_codes and
seed_table): the seed's servo at the code that the search reaches on the nominal table (4 units
a seed more), and the nominal table scaled on that side by the seed's shift there over the
table's, so that the table is exact where the search ends. The bench's verdict now misses rlm at
ff on seed 22 (94.73 % against 95 %), which keeps the 32-seed run out of the sign-off (the
pending row driver_mismatch; docs/attempts/driver-mismatch-3.md). Design runs at d14c704.
