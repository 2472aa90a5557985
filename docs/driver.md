# Driver and four-point ZQ calibration

The N-over-N PAM-3 driver of one DQ slice, its replica calibration and the driver bench.
Every figure here is from the schematic (xschem leaves and the hand-written SPICE levels
above them) in ngspice 45 with the ASAP7 BSIM-CMG cards; nothing is drawn, so nothing comes from
a layout. The driver bench's ZQ codes come from the logic run on the model at the corner (section
Runs); the figures measured at those codes are the schematic's. The driver bench runs the
specification's mismatch run (section "The mismatch run"); the older nominal tables further down
are kept as the record of the design runs that made them.

## Blocks and ports
| block | kind | ports (in order) |
|---|---|---|
| predriver | leaf | d en g vdd vss |
| driver_leg | leaf | top bot g4 g3 g2 g1 g0 vss |
| drv_inbuf | leaf | d t c vdd vss |
| driver_leg3 | leaf | top bot g4 g3 g2 g1 g0 vss |
| predriver_s | leaf | d en g vdd vss |
| ffe_sel | leaf | a b s y vdd vss |
| zq_pre | leaf | inp inn short tp5..tp0 tn5..tn0 en op on vdd vss |
| zq_cmp | leaf | inp inn ck out vdd vss |
| zq_ref | leaf | vref_sel1 vref_sel0 vref vdd vddq vss |
| leg_drv | SPICE (spice/leg_drv.sp) | top bot d c4 c3 c2 c1 c0 vdd vss |
| driver | SPICE (spice/driver.sp) | h l h1 l1 zq_a4..zq_a0 zq_b4..zq_b0 zq_c4..zq_c0 zq_d4..zq_d0 ffe2 ffe1 ffe0 pad vdd vddq vss |
| zq_cal | SPICE (spice/zq_cal.sp) | zq vref_sel1 vref_sel0 cal_en pu_a pu_a2 pu_b pd_c2 pd_d zq_a4..zq_a0 zq_b4..zq_b0 zq_c4..zq_c0 zq_d4..zq_d0 ck short tp5..tp0 tn5..tn0 out vdd vddq vss |

zq_cal takes one-hot step enables (cal_en, pu_a, pu_a2, pu_b, pd_c2, pd_d) in place of a
2-bit step select: the ZQ sequencer sets them per step (icdqlink/zq.py lists them). The off-die
300 ohm reference runs from the pin zq to vddq. out = 1 when zq is above the selected reference.
Every level's topology and the reasons for its sizes are in the comments of its file.

## How the calibration lands at four points
Described in full in spice/zq_cal.sp. In short: C is set first against the 300 ohm alone
(three C legs, zq near VDDQ/4, each C leg at the middle level's point); A against the 300 ohm
and twelve C legs (zq near VDDQ/4, A at its middle-level point); D with C near 0 V (six
pull-down legs against the 300 ohm, zq near VDDQ/7); B with A against 300 ohm and three C legs
(zq near VDDQ/2, the high level's point). The pull-up legs' small-signal resistance is 0.76 to
0.88 of their DC resistance (their source is the pad; from DC sweeps of one leg at each corner,
design runs that the project does not hold, so not repeatable from it), so the references are placed where every
level's small-signal resistance is 50 ohm with equal level steps (see docs/failures/driver-pullup-rho.md),
A's and B's moving with VDD/VDDQ (section "The supplies apart");
C's is moved half an LSB so that the search ends at the nearest code, and B's, D's and A's
further, to centre each level's output resistance over the three corners (zq_ref's text;
docs/failures/driver-zout-high-ff.md).

## The supplies apart
The specification lets the core supply (0.7 V) and VDDQ (0.5 V) each move 5 % either way on its
own, from 0 to 105 C; its three corners tie them (VDD = 1.4 VDDQ at each). The locked rows
zout_high_supply_range, zout_mid_supply_range, zout_low_supply_range and rlm_supply_range hold
the driver's figures at every combination of VDD 0.665 / 0.735 V, VDDQ 0.475 / 0.525 V and 0 /
105 C, at typical, slow and fast: the sign-off runs the driver bench (`--nominal`) at each, and
each run calibrates itself there (its references, legs and comparator by its own .op and DC
runs, the logic in Verilator for its codes; its zq view names the condition, as
tt_vdd0.665_vddq0.525_temp0). A pull-up leg's small-signal resistance follows its gate drive,
vdd less the pad, against VDDQ, which a resistor-ratio calibration does not see; so zq_ref's
A and B taps move with VDD/VDDQ (bA = 0.105, bB = 0.1625 of VDDQ per unit of VDD/VDDQ), and are
the fixed fractions of before where VDD = 1.4 VDDQ: the three corners' codes and figures are
those of the tables below (cells/zq_ref.sch has the network and the slopes' reasons; the fault
that it mends: docs/failures/driver-zout-high-supplies-apart.md). A design run at one condition:
`python3 benches/driver.py --nominal --corner tt --vdd 0.665 --vddq 0.525 --temp 0`.

Schematic, nominal (`signoff sim signoff/icdqlink.toml driver --corner tt,ss,ff -j 3`, 2026-12-22,
the commit after 91b653f; VDD / VDDQ; each corner's own run in its first row):

| condition | codes a b c d | zout_high / zout_mid / zout_low; rlm |
|---|---|---|
| tt, 25 C, 0.700 / 0.500 (the corner) | 14 13 12 10 | 47.93 / 48.46 / 50.20; 97.41 % |
| tt, 0 C, 0.665 / 0.475 | 13 12 11 10 | 49.23 / 50.00 / 51.04; 96.84 % |
| tt, 0 C, 0.665 / 0.525 | 13 13 12 9 | 45.86 / 48.28 / 51.27; 98.56 % |
| tt, 0 C, 0.735 / 0.475 | 14 13 11 9 | 47.72 / 48.89 / 51.37; 97.12 % |
| tt, 0 C, 0.735 / 0.525 | 12 12 11 9 | 50.76 / 51.54 / 51.37; 99.32 % |
| tt, 105 C, 0.665 / 0.475 | 15 14 13 11 | 49.18 / 48.89 / 50.67; 97.39 % |
| tt, 105 C, 0.665 / 0.525 | 13 14 13 12 | 50.18 / 50.88 / 49.58; 97.94 % |
| tt, 105 C, 0.735 / 0.475 | 15 14 12 11 | 49.07 / 49.61 / 50.59; 97.28 % |
| tt, 105 C, 0.735 / 0.525 | 14 14 13 10 | 49.81 / 49.68 / 50.77; 99.63 % |
| ss, 105 C, 0.665 / 0.475 (the corner) | 21 22 20 16 | 46.84 / 47.96 / 50.52; 99.41 % |
| ss, 0 C, 0.665 / 0.475 | 18 20 17 15 | 45.84 / 48.71 / 50.25; 99.72 % |
| ss, 0 C, 0.665 / 0.525 | 16 19 17 15 | **45.36** / 49.70 / 50.25; 97.47 % |
| ss, 0 C, 0.735 / 0.475 | 20 20 16 14 | 46.16 / 48.21 / 50.63; 97.87 % |
| ss, 0 C, 0.735 / 0.525 | 17 16 16 14 | 49.82 / 50.21 / 50.63; 98.60 % |
| ss, 105 C, 0.665 / 0.525 | 18 20 20 16 | 48.12 / 49.45 / 50.51; 98.00 % |
| ss, 105 C, 0.735 / 0.475 | 23 24 19 16 | 45.58 / 47.31 / 50.03; 98.51 % |
| ss, 105 C, 0.735 / 0.525 | 19 19 19 16 | 49.66 / 49.48 / 50.02; 99.92 % |
| ff, 0 C, 0.735 / 0.525 (the corner) | 9 9 8 7 | 50.96 / 51.77 / 50.01; 98.89 % |
| ff, 0 C, 0.665 / 0.475 | 10 9 8 7 | 48.90 / 49.48 / 51.03; 95.93 % |
| ff, 0 C, 0.665 / 0.525 | 9 9 8 7 | 49.26 / 51.08 / 51.03; 99.51 % |
| ff, 0 C, 0.735 / 0.475 | 10 10 8 7 | 47.60 / 49.60 / 50.01; 99.22 % |
| ff, 105 C, 0.665 / 0.475 | 10 10 9 8 | 52.23 / 51.51 / 50.51; 99.54 % |
| ff, 105 C, 0.665 / 0.525 | 10 9 9 8 | **53.31** / 51.21 / 50.49; 97.59 % |
| ff, 105 C, 0.735 / 0.475 | 11 11 9 8 | 48.22 / 49.32 / 49.40; 99.26 % |
| ff, 105 C, 0.735 / 0.525 | 10 10 9 8 | 51.57 / 51.22 / 49.38; 99.00 % |

(ohm; the corners' runs with doubled wire load give the same figures.) Every row holds at all
24 combinations: zout_high 45.36 to 53.31 ohm, zout_mid 47.31 to 51.77, zout_low 49.38 to 51.37,
rlm at least 95.93 % (under the stretch's 97 % at ff, 0 C, 0.665 / 0.475 V, 95.93 %, and at tt,
0 C, 0.665 / 0.475 V, 96.84 %, both where VDD = 1.4 VDDQ, which the taps' slopes do not touch;
the stretch row itself is judged at the corners). The margins are thin at the slow corner's high level, 0.36 ohm at 0 C, 0.665 / 0.525 V
and 0.58 ohm at 105 C, 0.735 / 0.475 V: one slope serves both ends of VDD/VDDQ while the ratio's
effect is steeper where VDD is low against VDDQ, and the slow corner's high level sits at 45.8 to
46.8 ohm even where VDD = 1.4 VDDQ; a B code there is about 0.7 ohm.
The settings: every figure is an operating point and a 1 MHz .ac. With reltol 1e-5, abstol
1e-14 and vntol 1e-8 in the header, ss at 105 C, 0.735 / 0.475 V and ff at 105 C, 0.665 / 0.525 V
gave the same codes and figures to every printed digit (the bench with the comparator taken as
offset-free, 2026-12-22); at ss, 0 C, 0.665 / 0.525 V ngspice reached no operating point of the
drivers' decks with reltol below its default 1e-3, and the bench's three drivers' decks rerun
with vntol 1e-7 gave the same levels and resistances to every printed digit.
**Not run:** the 32-seed mismatch run at these conditions (the design bench `make
driver-mismatch` runs the corners only), the FFE's codes other than 0 (the rows measure the
levels with the FFE off), and conditions between the ends of the ranges.
The cost: the 24 runs took 9 to 128 CPU-s each (776 CPU-s in all, the bench's own report); at 0 C the nominal
comparator's DC servo, started from a rounded typical operating point (model.zq.guess), takes
ngspice's gmin stepping (65 to 104 CPU-s of a run).

## The ZQ comparator: a pre-amplifier with an offset trim ahead of the sampler
The comparator is two leaves joined in spice/zq_cal.sp: zq_pre (cells/zq_pre.sch), a continuous-
time pre-amplifier of four resistor-loaded PMOS differential stages (about 5 V/V each, some 600
from the pins to its outputs), its input pair drawn as 64 1-fin instances a side (2.65 mV sigma
by design, about 2.8 mV at the pins with the later stages), with an offset trim on stage 1's
load nodes; then zq_cmp, the StrongARM of the first design, which only samples zq_pre's outputs at
ck (out = 1 when zq is above vref). zq_pre's enable is cal_en: it draws no static current outside
calibration. Its pins short (both stage-1 gates on vref: zero input) and tp5..tp0, tn5..tn0 (the
trim's two sides, binary-weighted ideal resistors from a1p or a1n to vss, each behind an NMOS
switch whose fins follow its conductance) take the ZQ sequencer's trim: signed code t = +tp or
-tn, -63..63. The cell's text gives the topology and sizes. The comparator decides

    out = 1  when  v(zq) + zq_offset(step) - zq_trim(step, t) > vref(step)

with zq_trim(step, 0) = 0, rising with t. Ahead of each step's code search the sequencer
(rtl/zq_seq.sv) sets short and the trim at 0, takes one decision (its sign picks the side),
searches the trim's magnitude on that side by six bits of successive approximation, keeping a
bit while the decision keeps the first one's sign (so it ends at the largest magnitude that
leaves the residual of the offset's own sign, under one trim step), then releases short and
searches the code once with the trim held. It flags a failure when the trim ends at 63 (the
offset beyond the trim's reach), as it does for a code search that ends at 0 or 31. This
replaces the first two designs' swap and mean, whose mean, rounded down, cost one code of step C
at ff where the codes sit at 7 to 9 (section "The mismatch run", the second design's record).

The offset and the trim are static, so the bench and the model measure them by DC (model/zq.py
dc_deck and dc_read): each unit (one step, one trim code) is a copy of zq_pre with its pin driven
by a behavioural servo v(si) = v(vref) + 10 x (v(on) - v(op)) behind the replica's Thevenin
resistance at the pin, inn on an ideal source at the step's zq_ref level (the references' .op),
short low, the trim static at the unit's code. Loop gain 10 x about 600: the offset read (at the
unit's trim code, v(vref) - v(pin)) is the chain's own times GA/(1+GA), 1.6e-4 of it left; a
stand-in with a known offset and a known trim curve checks the servo in tests/test_model_blocks.py
at gains 600 and 1 (where the loop leaves 1/11) and the table it gives (its sign and slope on each
side, and a trim that runs the wrong way refused). The reader refuses a unit whose servo did not
close (op - on beyond 20 mV), whose pin lies 50 mV or more from vref, or whose inn draws a current
that would move a zq_ref by 10 uV or more. Why not the whole comparator and the zq_ref copies in
the deck, and why two sweep points and one deck a seed: docs/failures/zq-comparator-dc-servo-newton.md.
The decks run on KLU and save only the vectors they read; the nominal cell's deck starts from a
rounded tt operating point (model.zq.guess). On the model's deck of 28 units at tt (design runs of
model.zq.comparator alone on the cells of this version, 2026-12-21, branch p21-zq3b, not kept):
with neither, dynamic gmin stepping, 355 iterations and 197 CPU-s; KLU alone 91 iterations, 11 CPU-s;
KLU, the saved vectors and the guess 14 iterations, 4.3 to 6.4 CPU-s (the machine's load), the same
offsets and table to 0.1 uV. A .nodeset on a node that an ideal source holds (the unit's vref)
left KLU a singular matrix ("out of memory", the analysis aborted): the guess leaves vref out.

The trim table (model.zq.trim_table): the trim adds n times one unit's conductance to a 10 kohm
load node (x = n g R), which moves the side by its half-current times R x / (1 + x), so each step
and side follows

    zq_trim(n) = n / (c0 + c1 n)        (n = |t|; c1 = 0 a straight line, c1 > 0 the x/(1+x) bend)

fitted to DC servo units of the nominal cell at n = 8, 24 and 63 a side (least squares on n/s
against n, weighted by s^2/n so that each point counts by its error in s), with the shift
measured as zq_offset(step, 0) - offset(step, t); a side whose shifts are not positive and rising
with n, or a fit with a pole in the range, is refused, and so is a table that does not rise with
t (the view's writer). The model's ZQ block is one deck of 28 units (4 steps x 7 codes). The trim's
resistors are ideal and carry no draw, but stage 1's own draws move how much input a given
conductance on its node stands for (a seed's trim is 0.92 to 1.23 times the nominal's), so each
seed of the driver bench's 32-seed run takes the nominal table scaled, on the side its first
decision picks, by its own shift at the code the search reaches on the nominal table; the
bench's design option --check-trim measures each seed's residual at the logic's trim code
against its table's, and --check-table the nominal cell at every code against the table
(section "The mismatch run").

The ZQ block's CPU in the model stage (every lane and the model bench pay it): before this
version, at tt on the cells of 965f043, model.zq.comparator_offset (8 units, swap states) 34.6
CPU-s; with this version, model.zq.comparator (28 units: offsets and table) 4.3 to 6.4 CPU-s (the
design runs above, not kept). The references and the legs are unchanged.

The sampler's share, which a DC run cannot see, is the transient check below (not shown).

### The first design (the StrongARM alone), its record
(The swap pin it describes is gone from the cells since attempt 3; the record stands as run.)
The comparator (cells/zq_cmp.sch, its text has the topology and sizes) is a PMOS-input StrongARM
with a NOR latch. Its pin swap crosses its inputs (NMOS pass devices, 8 fins, ahead of the input
pair) and inverts its output's sense, so that out means zq above vref either way and the core's
own offset turns into minus itself at the pins. The ZQ sequencer (rtl/zq_seq.sv) searches each
step twice, swap low and then swap high, and keeps the mean of the two codes, a half rounded
down: with the searches ending at floor(x + d) and floor(x - d) (x the fractional code of balance,
d the offset in LSB) an even sum is floor(x) exactly whatever d, an odd one is one LSB off in one
of its two cases, which two codes cannot tell apart (the sequencer's text). A search that ends at
code 0 or 31 sets the failure flag at the end of the sequence, which still runs every step. The
time-out is per step (both searches), 511 word clocks; the sequence takes 960 word clocks with
no retaken pair. The logic bench's typed-in typical view carries a comparator offset of 4.4 to
8.1 mV (about as much the other way swapped): straight searches alone would end 2 to 5 LSB from
the exact search, the sequencer ends within 1 (zq_code_error_lsb 1; rounded up, the same case
gives 2 at B, the propagated LSB of C and A, checked by hand on the view, not a design run).

Matching as drawn: the input pair as eight 2-fin instances a side, the cross-coupled PMOS and
NMOS as two 1-fin instances a side, every other device one instance; a tail reset (M42) and NMOS
input switches, two changes that the mismatch run's first trials called for:
- A floating tail in reset made the offset depend on how long the reset lasted and kept the two
  states from cancelling (docs/failures/zq-comparator-floating-tail.md).
- Transmission-gate input switches (2-fin NMOS and PMOS) carried the comparator's kickback
  through resistances that their own draws made unequal: seed 4 at tt with only the switches'
  draws read +1.7 mV straight and +6.4 mV swapped (docs/failures/zq-comparator-switch-mismatch.md).

The offset is measured (model/zq.py sar_deck) by successive approximation: each comparator on
its own input, a bench level behind the replica's Thevenin resistance at the pin in that step,
inn on its own zq_ref at the step's select; one decision every 140 ps (100 ps evaluation, 40 ps
reset), steps of 16 mV halving to 0.5 mV, seven decisions after one that clears the operating
point's latch state, a largest time step of 2 ps. The settings and their checks (design runs of
the bench's decks, 2026-12-21, branch p21-zq; offsets of the comparator as drawn unless said):
- Time step: at 4 ps the offsets of seeds 1 and 7 at tt moved by up to 4.6 mV from 2 ps (a
  floating-tail variant; ngspice's truncation-error control did not shorten the step); at 1 ps
  they moved by up to 0.55 mV from 2 ps, and by 0.2 mV at ss on seed 7 (the same variant). The
  check on the comparator as drawn and on the judged figures: section "The mismatch run".
- Reset and evaluation: with the tail reset, seed 7 at ss read the same offsets within 0.1 mV
  with 40, 100 or 500 ps of reset; 60 ps of evaluation did not settle at ss (a bracket of 12.6
  mV at step B), so 100 ps.
- The reference: with an ideal source in place of each comparator's zq_ref copy, seed 7 at ss
  read the same eight offsets to 0.01 mV (floating-tail variant); the bench keeps the copies.
- The nominal comparator's offset is the same in both states (tt: C 2.35, A 0.34, D 1.66, B
  0.34 mV in both, from the successive-approximation deck of the nominal cell): what does not
  change sign with swap is the pins' different source impedances and the reference's kick.
- The model (nominal replica) with this comparator, `signoff sim -j 1 signoff/icdqlink.toml model
  --corner tt` (2026-12-21, p21-zq at d91f48d and the cell's text after it): offsets C 2.32, A
  0.30, D 1.72, B 0.30 mV in both states, ZQ codes 13 12 12 12 (D one above the 11 that the
  model found before, when its deck of six fixed overdrives read one offset of 0.75 mV),
  timing_margin_ui -0.166, noise 5.26 mV, idle_exit 19 word clocks. The model was not run at ss
  or ff, nor the lane.

Over the mismatch run the offsets are large (section "The mismatch run"): 17 mV sigma or so at
tt, up to 57 mV, and the two states' sum, what cancellation leaves twice over, up to 15 mV. The
raw offset is not small enough for the replica's range: at the slow corner the node moves only
about 5 mV from the nominal code D to code 31 (11 to 13 mV for A, B and C; at tt 12 mV for D,
25 to 31 for the others), so that one of a step's two searches meets the end of the range for
most seeds (docs/failures/driver-zq-offset-range.md). No sizing within the bench's cost gets
there (the input pair alone would need some 50 instances a side for 3 mV); an offset trim of the
comparator ahead of the searches is what is left to do.

## The mismatch run
The driver bench, `python3 benches/driver.py`, is a command bench of the sign-off (bench
`driver` in signoff/icdqlink.toml), which runs it with `--nominal`: seed 0 alone, every draw
zero, so that the sign-off judges the nominal schematic. The 32-seed run below is the design
bench `make driver-mismatch CORNER=C` (benches/design.toml, driver_mismatch): it misses rlm at ff
on one seed of 32 (the pending row driver_mismatch), and a row met on the nominal schematic that
misses over the seeds cannot enter the sign-off as a pending row. Its module text has every
step. At the corner, for each seed
1 to 32 (the specification, Part 2, "Conditions", the mismatch run): the replica (spice/zq_cal.sp:
its 19 legs, zq_ref, zq_pre, zq_cmp; 1,067 FinFETs) and the driver (spice/driver.sp; 892) are copied so that
every instance has a subcircuit of its own (icdqlink/seeded.py), and every FinFET line gets its
own delvtrand, sigma SIGNOFF_VT_SIGMA (the specification's vt_sigma, 15 mV), from numpy's
default_rng(seed), the replica's lines first; the driver's three copies at the three levels are
instances of one copy. Then, each seed calibrated as the logic does it: its references by one
.op of every seed's zq_ref; its replica legs at every code at each step's operating point by one
.op of every seed's 29 leg groups (each leg its own copy and draws; the view's zq_r is a group's
n / sum of conductances); its comparator's offset at each step with the trim at 0 by the DC servo
on its pre-amplifier copy (section "The ZQ comparator"; first the nominal cell's 28 units, which
give the nominal trim table and, at trim 0, the operating points that start the seeds' units; one
deck a seed), then its own trim at each step at the code that the search reaches on the nominal
table (4 more units a seed), which scales the nominal table on that side into the seed's own
(the seeds' own trims are 0.92 to 1.23 times the nominal's: stage 1's draws move how much input
a conductance on its node stands for); its zq view (its own offsets, references, legs and trim
table) and the logic in mode zq in Verilator, which searches each step's trim and then its
code; then at its codes, FFE off, one .ac (1 MHz) of its driver at the three levels, with the
levels from the .ac's own operating point. The bench prints zout_high_ohm, zout_mid_ohm,
zout_low_ohm and rlm_pct once per seed, the codes, failure flag, levels and the logic's trim codes
(zq_trim_c ...) for the record, and zq_fail_seeds; a seed whose calibration ends in the failure
flag is measured at the codes it was left with, counted and named on stderr, never dropped. On
stderr: each seed's offsets, trim codes and residuals by the table, and a summary over the seeds
(ranges, the least rlm and how many seeds fall under 97 %, the CPU of each part). Decks run three
at a time. Two design options, refused under the sign-off: --check-trim runs each seed's four
units again at the logic's trim codes and prints the measured residual against the table's;
--check-table runs the nominal cell at every trim code of every step against the table.

### This version (attempt 3): the offset trim
The sign-off's nominal run (`signoff sim signoff/icdqlink.toml driver --corner C -j 1 --out DIR`,
d14c704, 2026-12-21; seed 0, both wire loads, the same figures at both):

| corner | zout_high | zout_mid | zout_low | rlm | codes a b c d | CPU, both loads (user + system, /usr/bin/time) |
|---|---|---|---|---|---|---|
| tt | 47.93 ohm | 48.46 ohm | 50.20 ohm | 97.41 % | 14 13 12 10 | 27.7 s |
| ss | 46.84 ohm | 47.96 ohm | 50.52 ohm | 99.41 % | 21 22 20 16 | 23.2 s |
| ff | 50.96 ohm | 51.77 ohm | 50.01 ohm | 98.89 % | 9 9 8 7 | 79.5 s |

The nominal cell's offset is under 4 nV at every step, so its trim search ends at 0 and its
codes are an offset-free comparator's; against the comparator before the trim (0.5 to 1 mV of
nominal offset, to which the references had been centred) they moved by one code in A and B at
tt (13 14 12 10 before), in A and D at ss (20 22 20 17) and in B at ff (9 8 8 7).

The 32-seed run (design runs `python3 benches/driver.py --corner C`, d14c704, 2026-12-21, 0.15 fF;
each seed on its own trim table; the worst seed of 32; CPU seconds from the bench's own report):

| corner | zout_high (range) | zout_mid | zout_low | rlm (least) | seeds flagged | codes a b c d | offset at trim 0 (range, sd) | trim codes | residual by the seed's table | CPU: refs, legs, comparator nominal, seeds, logic, drivers = all |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 46.80 to 52.01 | 48.36 to 52.34 | 50.09 to 51.50 | 95.36 % (6 seeds under 97 %) | 0 of 32 | 12..14, 11..14, 11..12, 9..11 | -5.47 to +8.15 mV, 3.23 mV | -27..+43 | -0.199 to +0.208 mV | 1.9, 36.9, 6.6, 124.0, 11.7, 46.6 = 228 s |
| ss | 45.83 to 47.96 | 47.84 to 48.56 | 49.81 to 50.56 | 97.85 % | 0 of 32 | 20..21, 20..24, 20, 16..17 | -5.50 to +8.51 mV, 3.42 mV | -22..+36 | -0.246 to +0.266 mV | 1.5, 32.0, 5.8, 83.5, 11.7, 57.8 = 192 s |
| ff | 48.89 to 53.41 | 49.67 to 51.98 | 49.94 to 52.43 | **94.73 %** (2 under 97 %) | 0 of 32 | 9..10, 8..10, 8, 6..7 | -5.47 to +8.06 mV, 3.19 mV | -29..+45 | -0.187 to +0.189 mV | 1.2, 29.5, 27.7, 123.9, 9.3, 42.4 = 234 s |

Every zout row is met at every corner, rlm at tt and ss; rlm misses at ff on seed 22 (codes a 10
b 8 c 8 d 7), whose step A balances within the residual of a code's edge: one code of A more and
one of B less at the ff codes cost it 3.9 points of rlm (docs/attempts/driver-mismatch-3.md).
With every wire load doubled (`python3 benches/driver.py --corner C --cwire 3e-16`, the same
commit and day) every printed figure of every seed is the same as at 0.15 fF (the two runs'
outputs compared whole): every judged figure comes from operating points and a 1 MHz .ac. Those
runs took 257, 220 and 304 CPU-s at tt, ss and ff (the machine shared by three of them at once). The bench's cost, 192 to 234 CPU-s a corner and load, is over the 3 CPU-minutes
aimed at; the seeds' comparator units (eight a seed) are the largest part.

Before each seed had its own table, every seed's view carried the nominal cell's table
(`signoff sim ... driver` at 701a901 of the branch where the work was built, both wire loads, the
same figures at both): every zout and rlm row was met (ff rlm least 97.68 %, tt 95.36 %), but the
seeds' own trims, 0.92 to 1.23 times the table's (--check-trim), move 7 or 8 seeds' codes a
corner, seed 22's at ff among them. That run, the checks of the table and of each seed's trim,
why tt misses the stretch rlm, and the cost: docs/attempts/driver-mismatch-3.md.

### Attempt 2: the pre-amplified comparator with swap and mean, its record

Figures (schematic; `signoff sim -j 1 signoff/icdqlink.toml driver --corner C --out DIR`,
2026-12-21, branch p21-zq2 after the merge of i21 (the legs' parallel segments and the moved
references), commit 27a7f25 and its text-only successors; each run both wire loads; the worst
seed of 32 for each figure; offsets the straight state's, over 4 steps x 32 seeds; the room is
the least over seeds and steps of the node's millivolts from the reference to the nearer end of
the code range, step D being the least everywhere):

| corner, wire load | zout_high (range) | zout_mid | zout_low | rlm (least) | seeds flagged | codes a b c d | offset straight (range, sd) / two states' sum | least room (step D) | CPU: refs, legs, comparators, logic, drivers = all |
|---|---|---|---|---|---|---|---|---|---|
| tt, 0.15 fF | 47.96 to 53.50 | 48.42 to 52.41 | 49.98 to 51.63 | 96.36 % | 0 of 32 | 12..14, 11..14, 11..12, 9..11 | -2.60 to +3.36 mV, 1.58 mV / within +-0.01 mV | 12.4 mV | 2.3, 45.3, 191.5, 9.9, 182.2 = 431 s |
| tt, 0.3 fF | the same figures to every printed digit | | | | 0 | the same | the same | | 470 s (comparators 231) |
| ff, 0.15 fF | **50.88 to 62.92** | **51.61 to 59.87** | 49.91 to 52.46 | **92.91 %** | 0 of 32 | 7..9, 6..9, 7..8, 6..8 | -2.66 to +3.26 mV, 1.56 mV / within +-0.01 mV | 19.4 mV | 2.0, 43.9, 204.1, 11.0, 235.4 = 496 s |
| ff, 0.3 fF | the same figures to every printed digit | | | | 0 | the same | the same | | 462 s |
| ss, 0.3 fF | 46.29 to 48.63 | 47.88 to 49.84 | 49.34 to 50.55 | 97.74 % | 0 of 32 | 19..21, 20..23, 19..20, 16..18 | -3.38 to +4.09 mV, 1.73 mV / -0.04 to +0.14 mV | 5.2 mV (step B; D 5.7) | 2.6, 47.8, 237.0, 10.2, 204.7 = 502 s |
| ss, 0.15 fF | the same figures as with 0.3 fF to every printed digit | | | 97.74 % (the stretch met) | 0 | the same | the same | | 2.3, 47.0, 227.1, 10.2, 202.9 = 490 s |
Bold: outside the specification's rows (45 to 55 ohm, rlm at least 95 %). At tt every row is met
at both loads (the stretch rlm of 97 % missed by one seed, 96.36 %); at ff zout_high and zout_mid
miss on 19 seeds of 32 and rlm on 6, at both loads; at ss every row is met. No search ran off
the code range at any corner (no seed flagged); the margin is thinnest at ss, where the least
room is 5.2 mV (step B) against offsets up to 4.09 mV. The doubled wire load moves nothing: every judged figure now comes from
operating points and a 1 MHz .ac, where 0.15 fF more on a node does not show. The straight and
swapped offsets are each other's negatives to 0.01 mV (at DC the switches carry only gate
current), so that the mean cancels the offset to the rounding.

Why ff misses (the design run's reckoning, a script not kept: each seed's four searches and
means redone on its own zq view with its offsets, which gives the bench's codes on every seed at
tt and ff, and again with no offset): with an ideal comparator every ff seed would end at c 8,
a 9, b 8 to 10, d 7; with the offsets the two searches of step C end one code apart on 19 seeds
(floor(x + d) and floor(x - d), d of 1.5 to 3 mV against an LSB of some 1.6 mV at the node there),
the mean rounds down to c 7, and steps A and B, calibrated against the C legs, follow it down (a
8, b 6 or 7): zout_high 59 to 63 ohm. The seeds whose C searches agree end at c 8 and give 50.9
to 53.4 ohm. So at ff the residual is the mean's rounding, one LSB of C where the codes sit at
7 to 9 and an LSB is an eighth of a leg; the offset is now well inside the range but not inside
half an LSB. What would close it: an offset well under half an LSB at every step (about 0.3 mV
sigma: some 40 times the first stage's instances, or an offset trim), or a replica whose codes at
ff sit higher in the range (finer steps; the legs and references are not this version's files).

The bench's cost is over the 3 CPU-minutes a corner and load that it may take: 431 to 470 s at tt.
What is left, by part: the drivers' .ac (182 s, 32 decks of three drivers; 892 FinFETs a driver
since the legs' segments are drawn in parallel), the comparators (about 40 s for the nominal's
operating point, which takes dynamic gmin stepping, and 4 to 7 s a seed), the legs (45 s).

The drivers' .ac since (design runs `python3 benches/driver.py --corner C`, 0.15 fF, branch
p21-cost at 034513f, 2026-12-21, schematic): one nominal deck (the cell's own driver at the
covering code sets and the three levels) whose operating point starts every seed's deck, one
deck a seed and level; 47.6 / 49.4 / 39.6 CPU-s at tt / ss / ff against 182.1 / 204.3 / 198.1
before, every printed figure of every seed the same to its digits, the whole bench 286 / 346 /
293 CPU-s (docs/failures/driver-bench-cost.md, section "The drivers' .ac and the legs' .op").

The sampler's share (zq_cmp behind zq_pre, which no DC run sees) and the pre-amplifier's
settling after a code change: **not shown**. The design run (the nominal zq_pre and zq_cmp on
model.zq.sar_deck's successive-approximation input, 4 mV halving to 62.5 uV, beside the DC servo,
tt, 2026-12-21) did not start: its transient operating point failed at a zq_ref select node
("timestep too small") with the zq_ref copies, and with ideal references it was still in source
stepping when the runs had to stop. What is argued, not measured: zq_cmp's offset, about 17 mV
sigma in the first design's run, divided by zq_pre's gain of about 600, is some 0.03 mV sigma
(0.1 mV at the worst of 32), against an LSB of about 0.4 mV at step D at ss; each stage's node
is 10 kohm on a few fF, some 30 ps, against the sequencer's 16 word clocks after each code or
swap change.

### The first design's figures (the StrongARM alone, branch p21-zq)
Figures (schematic; `signoff sim -j 1 signoff/icdqlink.toml driver --corner C`, 2026-12-21,
branch p21-zq, each run both wire loads: tt at a69abdb, ss and ff at b8d816c; ss with doubled wire
load again with `--at cwire=3e-16` at the commit after it, which reads a decision not taken as a
level at the trip point: at b8d816c that run stopped on one comparator whose first decision, at
its reference, was left between the rails; read again with that reader, the other five runs'
256 offsets each are the same to the printed digits; the worst seed of 32 for each figure, and
the seeds whose calibration ended in the failure flag):

| corner, wire load | zout_high (worst, range) | zout_mid | zout_low | rlm (least) | seeds flagged (a search at 0 or 31; by step C A D B) | codes a b c d (range over seeds) | comparator offsets straight (range, sd) / two states' sum (range) | CPU (ngspice and the logic) |
|---|---|---|---|---|---|---|---|---|
| tt, 0.15 fF | **37.47** (37.47 to 52.03) | **39.27** (39.27 to 49.79) | **41.31** (41.31 to 48.20) | **93.63 %** | 21 of 32 (5 7 21 5) | 13..20, 11..24, 12..19, 12..18 | -34.8 to +57.3 mV, 17.5 mV / -1.4 to +19.0 mV | 602 s (comparators 480) |
| tt, 0.3 fF | **37.47** (37.47 to 52.03) | **39.27** (39.27 to 49.82) | **41.31** (41.31 to 48.20) | **93.63 %** | 22 of 32 (5 6 22 5) | 13..20, 11..24, 12..19, 11..18 | -33.3 to +52.7 mV, 16.8 mV / -0.6 to +16.0 mV | 548 s |
| ss, 0.15 fF | 45.24 (45.24 to 52.35) | 45.40 (45.40 to 50.06) | 46.61 (46.61 to 51.20) | 95.99 % | 30 of 32 (21 21 30 22) | 18..23, 17..23, 20..23, 15..22 | -39.6 to +60.9 mV, 18.9 mV / -1.4 to +19.7 mV | 700 s |
| ss, 0.3 fF | 45.24 (45.24 to 51.50) | 45.54 (45.54 to 50.06) | 47.40 (47.40 to 51.20) | 95.91 % | 27 of 32 (21 21 26 21) | 18..23, 18..23, 19..23, 15..21 | -38.8 to +59.4 mV, 18.7 mV / -3.7 to +17.7 mV | 739 s |
| ff, 0.15 fF | **32.79** (32.79 to **59.59**) | **34.47** (34.47 to 54.14) | **34.99** (34.99 to 48.31) | **87.91 %** | 16 of 32 (0 2 16 1) | 8..18, 6..18, 8..15, 8..17 | -39.3 to +69.4 mV, 18.3 mV / 0.0 to +28.1 mV | 717 s |
| ff, 0.3 fF | **32.79** (32.79 to **59.58**) | **35.04** (35.04 to 54.39) | **35.52** (35.52 to 48.31) | **91.91 %** | 14 of 32 (0 1 14 1) | 8..18, 6..18, 8..14, 8..17 | -37.8 to +55.8 mV, 17.8 mV / 0.0 to +17.5 mV | 715 s |

Bold: outside the specification's rows (each zout 45 to 55 ohm, rlm at least 95 %; the stretch
rlm of 97 % is missed at every corner). The seeds not flagged alone: tt 45.8 to 52.0, 46.4 to
49.8, 43.7 to 48.2 ohm, rlm from 95.9 %; ff 47.0 to 59.6, 46.3 to 54.1, 38.8 to 48.3 ohm, rlm from
92.6 % (the two states' sums up to 28 mV there, an LSB being largest at ff); ss 46.9 to 50.0,
48.0 to 48.6, 47.8 ohm, rlm from 97.2 % (two seeds). At ss every row holds although 30 seeds
are flagged: an LSB is smallest at ss, so a step's mean biased by a search cut off at the range
moves the impedance least. The per-seed codes and offsets are on each run's stderr
(command.log); the codes were checked against an exact reckoning of the sequencer's two searches
and mean on each seed's view (a script of the design run, not kept: every seed of the six runs
the same). Wall time 7.9 to 9.6 minutes a corner for both loads (three processes at once).

The design run before it (`python3 benches/driver.py --corner tt`, the same decks, tt, 0.15 fF):
21 of 32 seeds flagged; the seeds not flagged alone: zout_high 45.8 to 52.0, zout_mid 46.4 to
49.8, zout_low 43.7 to 48.2 ohm, rlm 95.9 to 99.3 %; codes a 13..20, b 11..24, c 12..19, d 12..18
over all seeds (nominal 13 12 12 11). CPU (ngspice and the logic, user + system, this machine
with other work on it): references 2.4 s, legs 22.7 s, comparators 486.2 s (32 decks of 8, about
12 s each, and the wide deck of 21, 44 s), the logic 9.4 s, drivers 83.7 s (32 decks of three
drivers); 604 s in all, against the 3 CPU-minutes aimed at: the comparators' transient is 80 %
of it (0.2 CPU-s a comparator and decision at the 2 ps step; docs/failures/driver-bench-cost.md).

The settings the judged figures rest on, and their checks (2026-12-21, branch p21-zq):
- The comparator transient's largest step, 2 ps: the bench's design run on seeds 1 to 8 at tt
  with it halved (`python3 benches/driver.py --corner tt --seeds 8 --comparator-step 1e-12`)
  against the sign-off's tt run. Of the 64 offsets, 20 moved by more than 1 mV, up to 3.9 mV
  (mean 0.74 mV; the large ones shrink, those under 20 mV moved by up to 2.1 mV); the codes moved
  by one or two LSB on 4 of the 8 seeds, and the figures by up to 1.9 ohm (zout_high), 2.0 ohm
  (zout_mid), 0.6 ohm (zout_low) and 2.5 points (rlm). That is more than a figure near its row
  can take: **the check is not met**. Every seed that moved was flagged and out of its rows by
  several ohms at both steps (seeds 2, 5, 7 and 8), so the tt verdicts stand, but the figures
  are not proven against their step; a 1 ps step would double the comparators' CPU (about 1,000
  s a corner and load) and was not run at the other corners or on all seeds.
- The comparator's clock (140 ps, 100 ps of evaluation) and its reference copies: the design
  runs in section "The ZQ comparator's offset and its cancellation" (seed 7 at ss).
- The output resistance at 1 MHz: seed 6's deck of the tt run at 100 kHz, 1 MHz and 10 MHz gave
  the same three resistances to 0.1 milliohm (48.1956, 49.7884, 51.953 ohm).
- The drivers' operating point: with the levels' starting guesses and ngspice's own stepping; at
  tt a deck solved without gmin stepping gave the same levels within 1 uV.

## The nominal bench before the mismatch run
Before the mismatch run the bench calibrated on the model's nominal codes (model/stage.py
zq_jobs: the model's block simulations of the nominal replica, its zq view and the logic in mode
zq), then measured at those codes, FFE off, one .ac at 1 MHz and 1 GHz whose own operating point
gave the levels, and with --power a power transient. That bench and its power transient are no
longer in the project (its last version is at the commit before this text's); the rows below
are its record.

The transistor calibration script (icdqlink/zq.py, 20 comparator decisions on the zq_cal
replica, one transient each) is no longer used by the sign-off: after this change nothing in
signoff/icdqlink.toml runs it (benches/lane.py imports it but calls nothing of it). The design
bench benches/txeye.py (benches/design.toml, `make txeye`) still calibrates with it. Its tests
(tests/test_zq.py) check the search logic that the model and the logic mirror.

This version: the ZQ references B, D and A centred over the corners (zq_ref's text) and the
legs' two largest segments drawn as parallel devices (driver_leg's text), from `signoff sim
signoff/icdqlink.toml driver --corner C --out DIR` (2026-12-21, one corner a run, both wire
loads; nominal, no mismatch). Every figure is the same at both wire loads apart from
driver_cap_off (the power transient was not run):

| corner | zout_high | zout_mid | zout_low | rlm | codes a b c d | levels (mV) | driver_cap_off (0.15 / 0.3 fF) |
|---|---|---|---|---|---|---|---|
| tt | 47.93 ohm | 49.67 ohm | 50.20 ohm | 98.61 % | 13 14 12 10 | 0.0 / 110.0 / 223.1 | 14.23 / 15.88 fF |
| ss | 47.42 ohm | 48.56 ohm | 49.90 ohm | 99.16 % | 20 22 20 17 | 0.1 / 105.7 / 213.2 | 13.69 / 15.66 fF |
| ff | 53.34 ohm | 51.77 ohm | 50.01 ohm | 98.66 % | 9 8 8 7 | 0.0 / 113.7 / 224.4 | 14.71 / 16.03 fF |

The split segments change no figure in the table (the same fins between the same nets: the same
bench on a copy of this version with each segment as one device, 2026-12-21, gave every figure
above to the digits printed). Before this version (the references at their half-LSB moves, the rows
below): every row from `signoff sim -j 1 signoff/icdqlink.toml driver --corner C` (2026-12-19,
one corner a run), which runs the bench at the specification's wire load and again with it
doubled (cwire = 0.3 fF, the `*_wire2` rows); nominal, no mismatch; the design with the FFE slices.

| corner | zout_high | zout_mid | zout_low | rlm | codes a b c d | levels (mV) | power (vdd + vddq) | driver_cap_off |
|---|---|---|---|---|---|---|---|---|
| tt | 50.43 ohm | 49.67 ohm | 49.03 ohm | 98.53 % | 13 12 12 11 | 0.0 / 110.0 / 216.8 | 1.576 mW (0.181 + 1.395) | 14.23 fF |
| tt, cwire 0.3 fF | 50.43 ohm | 49.67 ohm | 49.03 ohm | 98.53 % | 13 12 12 11 | 0.0 / 110.0 / 216.8 | 1.617 mW (0.215 + 1.402) | 15.88 fF |
| ss | 49.23 ohm | 48.56 ohm | 48.81 ohm | 98.51 % | 20 19 20 19 | 0.1 / 105.7 / 208.3 | 1.466 mW (0.176 + 1.291) | 13.69 fF |
| ss, cwire 0.3 fF | 49.23 ohm | 48.56 ohm | 48.81 ohm | 98.51 % | 20 19 20 19 | 0.1 / 105.7 / 208.3 | 1.516 mW (0.213 + 1.304) | 15.66 fF |
| ff | 56.15 ohm | 51.77 ohm | 48.08 ohm | 95.82 % | 9 7 8 8 | 0.0 / 113.7 / 218.3 | 1.662 mW (0.178 + 1.484) | 14.71 fF |
| ff, cwire 0.3 fF | 56.15 ohm | 51.77 ohm | 50.01 ohm | 95.82 % | 9 7 8 7 | 0.0 / 113.7 / 218.3 | 1.711 mW (0.224 + 1.487) | 16.03 fF |

At ss the model's B code is 19 where the transistor script found 20 (the table further down,
a private configuration: zout_high 48.6 ohm, rlm 99.3 %); the old bench was not rerun at ss
here, and ss's CPU was not measured before the change (236 s after it). With the
transistor script (the bench as it was before this change, at the project's commit 18387ca, the
same command) tt gave the same codes and every figure above but the power (1.5754 and 1.6161 mW
at the 1 ps step); ff gave codes 9 7 8 7 at both wire loads, so at the specification's wire load
zout_low was 50.01 ohm there against 48.08 ohm on the model's code D 8 (the marginal decision of
step D at ff, below), every other figure the same to its printed digits apart from level0
(0.0090 against 0.0088 mV) and the power (1.6785 mW at 1 ps with D 7). The D code at ff
differs between the wire loads on the model too.

CPU seconds of the bench (both wire loads, one corner; `/usr/bin/time` around the command above;
the parts from the bench's own report on stderr, and for the old bench from its files' times):

| bench | tt | ff | ZQ (tt / ff) | operating points and .ac | power transient |
|---|---|---|---|---|---|
| transistor script, two .ac runs, 1 ps step | 543 s | 914 s | 209 / 559 s | 127 / 143 s | 208 / 214 s |
| model's codes, two .ac runs, 1 ps step | 374 s | 382 s | 32 / 30 s | 133 / 156 s | 207 / 195 s |
| model's codes, one .ac run, 2 ps step (this bench) | 238 s | 237 s | 31 / 30 s | 87 / 87 s | 119 / 119 s |

ZQ on the model is about 14 s a run (the comparator-offset transient 11 to 16 s, the 256 legs'
.op 0.3 s, the references 0.1 s) plus 1.5 to 2 s for the logic in Icarus (compile and run); the
transistor script's 20 transients cost 100 to 400 s (ff the slowest). Each .op of the static
deck and of the transient's start needs dynamic gmin stepping and costs about 20 s; the old deck
made three (the .op and one for each .ac), the new one two, and the levels and .ac figures are
the same to every printed digit (checked on the deck of the tt run with doubled wire load).
Going from the power transient's old step of 1 ps to 2 ps moved the power by +0.03 % at tt and
+0.05 % at ff (each run above against the same codes at 1 ps; the vdd part by up to 0.5 %), so
halving the new step moves it by well under its 1 % allowance; no other figure comes from it.

The runs side by side and the static deck from the .ac's own operating point with KLU (this
version): `signoff sim -j 1 signoff/icdqlink.toml driver --corner tt --out DIR` (both wire loads,
one after the other) under `/usr/bin/time -v`, the code before this version (a copy of the branch
as it was) and then this version, 2026-12-19, on a loaded machine (load average 5 to 7 of the 8
threads, alternating with the model bench's comparison, docs/model.md):

| bench, tt, both wire loads | wall | CPU, user + sys | ZQ and the logic | the static deck | power transient |
|---|---|---|---|---|---|
| before this version | 304.6 s (157 and 145 s a run) | 303.1 s | 40.9 s | 94.7 s | 163.3 s |
| this version | 202.7 s (95 and 106 s a run) | 214.3 s | 37.9 s | 10.6 s | 161.9 s |

Every figure printed is the same at both wire loads, and the same as the sign-off's run of the
code before this version earlier that day. The static deck's .op had cost an operating point
solved twice, each by dynamic gmin stepping on the sparse solver. The power transient (76 to 86
s a run here) now sets the bench's wall time: it waits for the codes (some 18 s) and runs alone
after them. Tried and left: KLU in the power transient, 86.6 s to 76.6 s for the tt deck alone,
the power the same to its six printed digits at tt but the waveform not the same in its last
digits; not done, and not checked at the other corners.

The specification's rows: each zout 45 to 55 ohm, rlm at least 95 % (stretch 97 %), judged
here nominally only (the mismatch run is not written). Before this version zout_high at ff was
56.2 ohm, over the specification's 55 ohm, and rlm 95.8 % under the stretch. The cause, measured
apart in docs/failures/driver-zout-high-ff.md (the bench runs of 2026-12-21 and design runs of
tools/zq_chain.py on them): the search ends at the last code on the weak side, and at ff, where
an LSB in v(zq) is about 1.8 times tt's, the references' half-LSB moves (sized at tt) no longer
centre it (B lost 0.90 of an LSB there, A 0.45); step B passes C's error into the A-B pair about
1.64 times; and step B's C legs, at about VDDQ/2 instead of the VDDQ/4 at which step C set them,
are 2.0 to 5.3 % more resistive there (ss to ff, in the model's zq view), which sets B weakest at
ff. With continuous codes the earlier references gave zout_high 49.1 / 47.9 / 51.7 ohm at tt / ss
/ ff; with an ideal pull-down in step B its corner spread falls from 3.7 to 1.2 ohm. A finer LSB
alone removes neither: the legs' needs span 2.7 times from ff to ss, which leaves the 5-bit code
an LSB at most about 1.33 times finer than 3 fins.

This version moves the references B, D and A to centre the corners (table above: zout_high 47.4
to 53.3 ohm, rlm at least 98.6 % at every corner and both wire loads) and draws the legs' two
largest segments as parallel devices, which narrows how far B's code moves over the mismatch
run. Over 16 seeds of delvtrand on the replica's and the driver's legs (a design check, the
comparator's own mismatch not drawn; docs/failures/driver-zout-high-ff.md) zout_high stayed
within 47.8 to 49.1 ohm at tt, 46.8 to 47.9 at ss and 50.9 to 53.4 at ff
(B's code within one or two codes; with the references moved but the segments whole it reached
56.2 ohm at ff in 2 seeds of 16), and rlm at least 98.1 %. What stays open rests on the replica's step B (one A and one B leg against
three C legs at VDDQ/2), the comparator's offset and the search's rounding; signoff/pending
lists the driver's rows.

The lane with this version (`signoff sim -j 1 signoff/icdqlink.toml lane --corner C --at
cwire=1.5e-16`, 2026-12-21, schematic, the codes that the logic found on the model, ZQ as the
table above): tt 0 errors in 264 bits, worst eye 40.7 mV x 35.2 ps (lower eye; upper 47.3 mV),
0.160 pJ a bit, model_error_pct 10.6 %; ff 0 errors in 264 bits, 38.0 mV x 37.0 ps (lower;
upper 39.2 mV), 0.192 pJ a bit, 8.6 %; ss 0 errors in 264 bits, 40.2 mV x 32.9 ps (lower; upper
44.4 mV), 0.132 pJ a bit, 9.3 %. Before this version the CI runs at 0f966ed and d52083c gave tt
40.9 mV x 36.3 ps and 0.159 pJ, ff 36.4 mV x 34.4 ps, ss 41.1 mV x 34.0 ps: the ss eye is 0.95 mV
smaller, 0.2 mV over the specification's 40 mV (a copy with D's tap as before gave 40.5 mV at
ss, docs/failures/driver-zout-high-ff.md). The lanes with doubled wire load were not run.

Three earlier designs were run at the three corners and left: 4 fins an LSB with one A leg in
step A (coarse, low codes), 3 fins an LSB with one A leg (an error of C doubled into A), and
three A legs with 50 fF on vref (a kick on vref; with doubled wire load rlm fell under 95 %).
Their figures came from runs of those designs, which the project no longer holds, so they
cannot be repeated from it; the failure notes docs/failures/driver-*.md give the causes.

Power is the mean over 56 random PAM-3 symbols at 16 GBd (seed 7) after 8 symbols of warm-up,
into 50 ohm and 200 fF, FFE off, with h1 and l1 driven one UI behind h and l.
driver_cap_off_ff is Im(Y)/w at 1 GHz of a driver with every code at 0 (the receiving slice's
driver); at a driven level the pull-ups act as source followers behind their predrivers and
their part of the admittance is inductive, so Im(Y)/w there (driver_cap_mid_ff) is not a
capacitance and can be negative.

## FFE
A 2-tap FFE (post-cursor de-emphasis) that keeps every level's impedance and the middle level
in place. The driver is six 300 ohm slices, each a pull-up leg and a pull-down leg on
complementary rails (A with D on h, B with C on l), so each slice always pulls one way. In
each group one full leg is three third-legs (driver_leg3: 450 ohm and a third of the fins, so
the group's ZQ code sets it to three times the full leg's resistance at every operating point;
each segment driven by a predriver_s), and each third-leg's data comes through an ffe_sel.
FFE code bit k turns FFE slice k (an A and a D third-leg, a B and a C third-leg) from the
current symbol's rails to the complement of the previous symbol's (A on with not h1, D with
h1, B with not l1, C with l1). With n bits set, the pull-up share is
u = (1 - a) x[n]/2 + a (2 - x[n-1])/2 with x = h + l and a = n/9: the tap weight is set by
the share of calibrated slices given to it, as the SST transmitter reference does its
pre-emphasis with driver slices (section II.A) and its impedance control by the number of
slices (section II.B); the 2-tap form is the tri-mode transmitter reference's (section III.C).
The impedance is six slices' at every code and pattern, and a middle after a middle stays at
VDDQ/4. The FFE of the first design (two legs added on the taps) moved the levels and the
impedance (docs/failures/eye-ffe-additive-legs.md). The design's code is 1 (a = 1/9).
Topology and sizes: spice/driver.sp and the three leaves' text.

The transmitter eye bench, benches/txeye.py (`make txeye CORNER=C`, which is `signoff sim
benches/design.toml txeye --corner C`; FFE code 1 unless `--ffe N` is given), runs slice A's
dq_tx through the channel, both neighbours driven as in the lane, into the far pad's real load
(slice B's dq_rx with the termination on and its slicers clocked by bench clocks at a fixed
phase, its idle driver legs, the 200 fF), and measures both eyes at the far pad with
icdqlink.eye over the lane's 176 checked symbols (264 payload bits). With release 0.1's
driver and FFE off it gave the lane's eye within 0.1 mV and 0.2 ps at ss and tt (below). It
leaves out the strobe path, so its slicers' kickback lands at a fixed place in the UI rather
than where training puts it. Time step 2 ps (1 ps at ff), as the lane; halving it was not run
on this bench.

| design | corner | FFE code | worst eye (txeye, schematic) | lower / upper eye height |
|---|---|---|---|---|
| release 0.1 driver | ss | 0 | 21.2 mV x 21.5 ps | 32.5 / 21.2 mV |
| release 0.1 driver | tt | 0 | 32.0 mV x 25.4 ps | 37.7 / 32.0 mV |
| FFE slices, predriver pmos 4 | ss | 1 | 36.7 mV x 28.9 ps | 38.1 / 36.7 mV |
| FFE slices, predriver pmos 4 | ss | 3 | 35.3 mV x 32.5 ps | 35.5 / 35.3 mV |
| this design | ss | 1 | 37.6 mV x 29.7 ps | 37.6 / 37.7 mV |
| this design | tt | 1 | 39.3 mV x 34.9 ps | 40.0 / 39.3 mV |
| release 0.1 driver (the lane) | ff | 0 | 29.3 mV x 26.4 ps | |
| this design | ff | 1 | 34.9 mV x 33.9 ps | 38.7 / 34.9 mV |
The runs used private copies of the sign-off configuration that add `--ffe N` (and an option
that the bench has since made its default: the waveforms saved to txeye.npz) to the bench's
command (and, for the trials, point the netlists at edited copies); each trial, the
reasons and the analysis of where the eye goes (`python3 tools/eye_isi.py RUN/txeye.npz`,
the symbol-response fit of icdqlink.isi on a run's saved waveform): docs/attempts/eye-ss-1.md
to eye-ss-3.md.
The whole lane at ss with this design and FFE code 1, before the lane took its codes from the
model (a copy of benches/lane.py with its FFE code set to 1 and the first method's codes, run
through a private configuration with the new cells, `signoff sim build/dev/dev_lane.toml
lane_ffe1 --corner ss`; not repeatable from the project): 0 errors in 264 payload bits,
worst eye 37.5 mV x 29.4 ps (lower; upper 37.8 mV), 0.132 pJ a bit.
At ss the width meets the specification's 25 ps and the height misses 40 mV by 2.4 mV; the
pre-cursor (7.6 mV against a main cursor of 68.4 mV at ss), which a tap on the previous symbol
cannot reach, is the largest ISI left.

Driver bench with this design, on the transistor script's codes (FFE off, as the specification
measures it; `signoff sim build/dev/dev.toml driver --corner C`, a private configuration with
the driver bench and the new cells, before the bench took the model's codes; its rows
are superseded by the section Runs): the levels and output resistances are those of the first design within 0.1 ohm,
because three third-legs at a code carry a full leg's current.

| corner | zout_high | zout_mid | zout_low | rlm | codes a b c d | levels (mV) | power (vdd + vddq) | driver_cap_off |
|---|---|---|---|---|---|---|---|---|
| tt | 50.4 ohm | 49.7 ohm | 49.0 ohm | 98.5 % | 13 12 12 11 | 0.0 / 110.0 / 216.8 | 1.58 mW (0.18 + 1.40) | 14.2 fF |
| ss | 48.6 ohm | 48.6 ohm | 48.8 ohm | 99.3 % | 20 20 20 19 | 0.1 / 105.7 / 210.0 | 1.46 mW (0.17 + 1.30) | 13.7 fF |
| ff | 56.2 ohm | 51.8 ohm | 50.0 ohm | 95.8 % | 9 7 8 7 | 0.0 / 113.7 / 218.3 | 1.68 mW (0.20 + 1.48) | 14.7 fF |
With doubled wire load (cwire 0.3 fF, the same runs) the zout and rlm figures did not move;
driver_cap_off rose by 1.3 to 2 fF. At ff the D code came out 7 (the first design's table: 8,
zout_low 48.1 ohm; its doubled-load run gave 50.0 ohm): the replica is unchanged, so this is
the same marginal decision of step D at ff; zout_high at ff, 56.2 ohm, is over the
specification's 55 ohm as before. The power is 5 to 6 % above the first design's (the
stronger predriver pmos and the FFE slices' pre-drivers).

## Not run yet
- The model bench with this version, `signoff sim signoff/icdqlink.toml model --corner C -j 1`
  (2026-12-21; tt at 701a901 of the branch p21-zq3b, ss and ff at its merge 98f90c3; schematic
  blocks and the model): ZQ codes a 14 b 13 c 12 d 10 at tt, 21 22 20 16 at ss, 9 9 8 7 at ff,
  the nominal comparator's offsets under 4 nV at every step, so every trim code 0; its ZQ
  comparator block (model.zq.comparator, 28 units) 4.6 CPU-s at tt. The lanes run on these codes
  (README, the CI run's figures).
- The driver bench's 32-seed run within its 3 CPU-minutes: not reached (192 to 234 s a corner and
  load, the seeds' comparator units 89 to 152 s of it; the drivers' .ac 42 to 58 s since their
  decks start from the nominal's operating point, docs/failures/driver-bench-cost.md).
- tools/zq_chain.py reads a zq view's single zq_offset of the first comparator; it refuses the
  views of this version (zq_offset by step, zq_trim), so its design checks were not run on it.
- The driver's power and its capacitance on the pad (driver_cap_off_ff, driver_cap_mid_ff) are
  no longer measured by the driver bench: the figures in the tables above are from the nominal
  bench that made them.
- The transistor calibration script (icdqlink/zq.py) makes the code searches only, with the
  comparator's short low and its trim at 0 (no trim search); the design bench txeye calibrates
  with it.
- A design check on legs only (`python3 tools/zq_chain.py
  mismatch RUN --seeds 1-16`, RUN a driver bench run's folder; every replica and driver leg
  drawn, the four steps searched again on the drawn replica, the comparator's own mismatch not
  drawn) is in docs/failures/driver-zout-high-ff.md.
- The rows with doubled wire load (cwire = 0.3 fF): run nominally with the rows above only.
- The FFE at tt and ff over the mismatch run: not run (nominal txeye runs only, section FFE).
- The skew between the true and complement outputs of drv_inbuf was not measured by itself; the
  pad waveform of the power run at tt settles to within 0.1 mV of each level at mid-UI.
- Return loss and the pad's total capacitance are the pad bench's.
