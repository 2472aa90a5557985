# The receive half (dq_rx)

Termination, the passive receive equaliser, four reference DACs, four PMOS-input StrongARM
slicers, their clock buffers and four TSPC 1:4 deserializers, on ASAP7 at the specification's corners. Every figure on this page
comes from the schematic (xschem netlists of the leaves, hand-written SPICE above them, ngspice
45 with BSIM-CMG, wire loads of {cwire*cscale} on every net, no layout), from the runs named
with it, made on 2026-12-19. Nothing here comes from a layout or from the model.

## Files
| file | kind | ports (in order) |
|---|---|---|
| cells/termination.sch | leaf | pad en5 en4 en3 en2 en1 en0 vss |
| cells/rx_ctle.sch | leaf | pad sin vss |
| cells/refdac6.sch | leaf | code5 code4 code3 code2 code1 code0 out vdd vddq vss |
| cells/strongarm.sch | leaf | inp inn ck_b trim3 trim2 trim1 trim0 q q_b vdd vss (its matched devices vectored instances, e.g. M1[3:0]) |
| cells/tspc_dff.sch | leaf | d ck q vdd vss |
| cells/rx_ckbuf.sch | leaf | ck8 ck8_b ck2 cke_b cko_b ckd ckr ckt ck2i vdd vss |
| spice/tspc_deser4.sp | SPICE | d ck8 ck4 ck2 q3 q2 q1 q0 vdd vss |
| spice/dq_rx.sp | SPICE | pad ck8 ck8_b ck4 ck2 ref0_5..ref0_0 ref1_5..ref1_0 ref2_5..ref2_0 ref3_5..ref3_0 term5..term0 trim0_3..trim0_0 trim1_3..trim1_0 trim2_3..trim2_0 trim3_3..trim3_0 q15..q0 vdd vddq vss |

Each leaf's schematic is its one source, edited as a schematic: its text element gives its
topology, its devices and the reasons for their sizes. The symbols are written by
tools/mksym.py (they say so). Each SPICE file's comment block gives its topology and sizes;
dq_rx.sp gives the order in time of every output bit.

Benches: `benches/refdac.py` (a sign-off command bench, rows refdac_*), `benches/slicer.py`
(a sign-off command bench, row slicer_offset, over the mismatch run; its section below),
`benches/slicer_trim.py` (a sign-off command bench on the slicer bench's decks, row
slicer_trim_step_min; section "The slicer's own trim"),
`benches/slicer_timing.py`, `benches/rx_pattern.py` (the whole dq_rx with a PAM-3 pattern, and
the set-up and hold of every hand-off inside it) and `benches/rx_padcap.py` (capacitance at the
pad) as design checks; shared set-up in `benches/rxdeck.py` (design runs take `--corner` and
`--cwire`); the measurements in `icdqlink/rx.py`, tested by `tests/test_rx.py`.

## Design in short
- Receive equaliser (rx_ctle): a series arm of 1.3 kohm in parallel with 145 fF from the pad to
  the slicers' node sin, 7.4 kohm from sin to vss; resistors and capacitors only, DC gain 0.851 at
  every corner, a zero at 0.84 GHz at tt (section "The receive equaliser" below). The four
  slicers' inp are on sin, so each trip point referred to the pad is its DAC level over 0.851.
- Termination: six equal segments of 250 ohm `{R*rscale}` and a 110-fin nmos_lvt switch to vss
  (about 50 ohm), 300 ohm a segment; trim by segment count (50, 60, 75 ohm ...).
- refdac6: R-2R ladder (R = 40 kohm) driven by vddq inverters, halved by a shunt R: code k gives
  k VDDQ/128 behind 20 kohm, with 50 fF of decoupling against kickback (settling time constant
  1 ns).
- strongarm: PMOS tail and input pair (8 fins a side, inputs at 0 to 250 mV), cross-coupled PMOS
  and NMOS, NMOS resets; two inverters buffer its outputs into a NAND SR latch, which holds the
  decision for the whole cycle. Its matched devices are drawn as parallel instances (input pair
  4 x 2 fins a side, cross-coupled PMOS 4 x 1 fin, NMOS 2 x 2 fins), each with its own threshold
  draw in the mismatch run, standing for the larger device's smaller sigma; a 4-bit capacitive
  trim on its integrating nodes (x2 against a matching bank on x1) moves its trip point, which
  the logic sets before the reference (cells/strongarm.sch, its text; the next section).
- Clocks: even slicers evaluate at ck8's rising edge, odd at its falling edge. The even
  decisions go to their 1:4 shift register (clock ckd, three inverters from ck8, rising about
  80 ps after they evaluate); the odd ones are first retimed by a tspc_dff on ckr (three
  inverters from ck8_b, the same phase half a cycle later: again about 80 ps after they
  evaluate), whose output the 1:4 takes half a cycle later on ckd. A 1:4 is a four-stage shift
  register plus four word flip-flops on ck2i (ck4 is not used). The strobe path's ck2 is first
  retimed by a tspc_dff on ckt (one inverter from ck8_b: ck8's rising edge), so that ck2i, that
  flip-flop's output through two inverters, keeps one phase against the shift clock whatever
  the dividers' delay (docs/failures/lane-ss-wire2-receiver.md).
- A deck with TSPC flip-flops has no DC operating point on this kit (see
  docs/failures/rx-tspc-operating-point.md): the benches start from rest (`uic`) and set the DAC
  outputs with `.ic`.

## The receive equaliser (rx_ctle)

Why: at ss the plain receiver's eye was 37.3 mV on the lane's PRBS7 (release 0.2's CI) and the
transmitter has no lever left to 40 mV (docs/attempts/eye-ss-1.md to eye-ss-3.md: the tail that
limits it is the channel's, a pre-cursor and a long post-cursor tail). A passive shelf between
the pad and the slicers takes the slow part of each edge down against its fast part, and costs
no device, bias or power.

Circuit (cells/rx_ctle.sch, its text gives the equations): RS 1.3 kohm in parallel with CS 145 fF
from the pad to sin, RP 7.4 kohm from sin to vss, CL about 0.8 fF on sin (the four slicers' gates
and the wire, from the model's block run: |H| at 80 GHz = CS / (CS + CL)). DC gain a = RP / (RS
+ RP) = 0.851 (-1.40 dB), the same at every corner (both resistors follow rscale); zero
1 / (2 pi RS CS) = 0.84 GHz at tt, 0.59 at ss, 1.32 at ff; pole 1 / (2 pi (RS || RP) (CS + CL)) =
0.99 GHz at tt. No settings: a setting would need a switch (a FinFET), and the specification
makes the equaliser resistors and capacitors only. The port list is pad sin vss.

How the sizes were chosen (model, on the block simulations of the lane's model stage at tt, ss
and ff: the channel's S-parameters, both pads, the driver's levels and edges, the slicers'
aperture; the equaliser as the ideal circuit above, its input admittance on both pads, swept
by a short script outside the project; figures are the model's eyes at each FFE code, peak
distortion and on the lane's PRBS7 pattern):

| equaliser (tt values) | ss: worst eye, peak distortion, at the best FFE code | ss: eye on the lane's pattern | tt, peak distortion | ff, peak distortion |
|---|---|---|---|---|
| none | 13.4 mV x 14.9 ps (FFE 1) | 40.6 mV | 17.2 mV | 17.4 mV |
| RS 900, CS 206 fF, RP 3 k (a 0.77, zero 0.86 GHz) | 24.6 x 22.2 (FFE 1) | 42.3 | 23.3 (FFE 0) | 22.2 (FFE 0) |
| RS 1.3 k, a 0.80, zero 0.90 GHz | 27.4 x 23.6 (FFE 1) | 42.6 | 24.9 (FFE 0) | 21.4 (FFE 0) |
| RS 1.3 k, a 0.85, zero 0.80 GHz | 27.5 x 22.7 (FFE 1) | 43.2 | 27.6 | 22.4 |
| RS 1.3 k, a 0.85, zero 0.90 GHz | 28.1 x 23.2 (FFE 1) | 43.0 | 26.7 | 22.1 |
| RS 1.3 k, a 0.85, zero 1.00 GHz | 28.2 x 23.1 (FFE 1) | 42.9 | 26.1 | 22.0 |
| RS 1.3 k, a 0.90, zero 0.90 GHz | 24.4 x 21.3 (FFE 1) | 43.4 | | |
| RS 0.6 to 1.8 k, a 0.85, zero 0.90 GHz | 28.0 to 28.2 (FFE 1) | 42.8 to 43.0 | | |

At ss a DC gain of 0.85 was best at every zero tried (0.45 to 1.3 GHz at tt): 0.80 gave 0.0 to
0.7 mV less at the same zero, 0.90 2.3 to 4.1 mV less, 0.75 2.1 to 5.3 and 0.65 10 to 16 mV
less (peak distortion); the zero has a flat optimum between 0.8 and 1.0 GHz at tt (ss favours the higher end,
tt the lower); RS barely matters, so it was taken large enough that CS stays small (the pad's
load) and small enough that CL (0.8 fF) stays a small share of CS. With the FFE's tap
(code 1) the equaliser needs only a gentle shelf (1.36 dB from DC to 8 GHz at ss). A DC gain
near 1 also keeps the lower threshold high in the DAC's range: 0.851 VDDQ/8 at the slicer.

Measured on the cell (the model's block run of rx_ctle with four slicers and the wire on sin,
`model/ctle.py`, in the lane run at ss below): DC gain 0.8506, |H| 1.36 dB above it at 8 GHz
(-1.37 dB at 100 MHz, -0.43 at 1 GHz, -0.05 at 8 GHz), and at the pad Im(Y) / w = 1.95 fF at
1 GHz (the slicers behind CS included). Without the equaliser the four slicers put 1.20 fF on the
pad at ss (rx_padcap, below), so the pad carries about 0.75 fF more than before; the pad bench
(not built) must count these 1.95 fF in place of the slicers' 1.20. The equaliser's
conductance at DC, 1 / 8.7 kohm at tt (10.4 kohm at ss), is in parallel with the termination:
0.6 % off 50 ohm.

Lane runs on the equaliser: section "The lane with the equaliser" below.

## The lane with the equaliser

The whole lane in transistors (benches/lane.py: the model stage, the logic on the model, then
the lane's deck on the codes it found), the eye measured on the receiving slice's sin (the
slicer input, the equaliser's output: icdqlink.lanefig.EYE_NODE), 2026-12-20, one lane at a time
(two ngspice processes) with other work on the machine. Each run:
`signoff sim signoff/icdqlink.toml lane --corner C --at cwire=W` (MODEL_PARALLEL=2 for the
model's block runs), and `make lane-long` for the longer pattern (`signoff sim
benches/design.toml lane_long --corner ss --at cwire=1.5e-16`: PRBS15 from seed 0x6ADB, whose
checked bits hold its fifteen-bit run, the neighbours PRBS15 from seeds 0x35 and 0x5A, two
segments of 18 checked words).

| corner, wire | pattern, bits checked | bit errors | worst eye (mV x ps) | lower / upper (mV) | codes: references 0..3; delay; FFE | model's eye (error) | energy (pJ/bit) |
|---|---|---|---|---|---|---|---|
| ss, 0.15 fF | PRBS7, 264 | 0 | **44.9 x 33.8** (lower) | 44.9 / 46.3 | 16 16 34 34; 17; 1 | 43.1 (3.9 %) | 0.130 |
| ss, 0.3 fF | PRBS7, 264 | 0 | **35.9** x 32.7 (lower) | 35.9 / 39.0 | 17 17 34 34; 19; 1 | 44.9 (25.1 %) | 0.140 |
| tt, 0.15 fF | PRBS7, 264 | 0 | 41.9 x 34.1 (lower) | 41.9 / 45.1 | 14 14 31 30; 26; 1 | 45.2 (8.0 %) | 0.158 |
| tt, 0.3 fF | PRBS7, 264 | 0 | 41.8 x 34.5 (lower) | 41.8 / 44.0 | 14 14 30 31; 40; 1 | 43.3 (3.5 %) | 0.168 |
| ff, 0.15 fF | PRBS7, 264 | 0 | 37.4 x 34.8 (upper) | 38.0 / 37.4 | 12 12 26 26; 15; 1 | 43.7 (16.8 %) | 0.191 |
| ff, 0.3 fF | PRBS7, 264 | 0 | 37.0 x 35.2 (upper) | 37.8 / 37.0 | 12 13 26 27; 50; 1 | 42.2 (14.3 %) | 0.203 |
| ss, 0.15 fF | PRBS15 from 0x6ADB, 432 | 0 | 43.3 x 29.8 (upper) | 47.1 / 43.3 | 16 16 34 34; 17; 1 | (not compared: another pattern) | 0.123 |

Every run decoded its payload without error. Before the equaliser (release 0.2's CI at f83cd15
and 454b63d, the eye at the pad): tt 40.1 mV x 32.8 ps, ff 35.6 x 32.5, with doubled load tt
39.3 x 32.3 and ff 34.9 x 32.6; ss 37.3 mV x 29.4 ps, ss with doubled load 34.2 mV; and on a PRBS15 pattern (one segment of 432 checked
bits, from another seed, on the codes of that version; a run on a copy of the project at
f2b4f8b, not repeated here) 33.2 mV x 28.5 ps. The eye rows at ss:
eye_height met (44.9 against 40 mV), eye_width met; eye_height_wire2 missed (35.9 mV; its
attempt and what the waveforms show: docs/attempts/eye-ss-wire2-1.md). At ff the eye stays below 40 mV (37.4 and 37.0 mV), and at tt just above it:
the stretch row eye_height_every_corner is missed at ff (the binding row is judged at ss
only). The model's eye agrees within 20 % at every point but ss with doubled load (25.1 %; the
row model_agreement is judged at the nominal load). On the longer pattern
the worst eye is 1.6 mV below PRBS7's, and still above 40 mV, with no error in 432 bits; a
short run proves no error rate.

## Figures (schematic)
Each line names the run that made it, on 2026-12-19, with the cells as they are (the
NAND-latch slicer): `signoff sim signoff/icdqlink.toml refdac --corner C` for the reference
DAC, and design runs outside the sign-off, `make design BENCH=NAME CORNER=C` (which runs
`python3 benches/NAME.py --corner C` with the design header of the locked corners) for the rest.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| refdac step_min_mv / step_max_mv | 3.90 / 3.97 | 3.46 / 3.73 | 4.09 / 4.28 | refdac (signoff sim) |
| refdac span_pct / bottom_mv | 98.47 / 0.00 | 98.29 / 0.00 | 98.54 / 0.00 | refdac (signoff sim) |
| decision time, ck_b falling to q, 1 mV overdrive, worst (ps) | 37.0 | 51.3 | 30.4 | slicer_timing |
| termination all on, 1 / Re(Y) at 1 GHz (ohm) | 49.9 | 61.4 | 39.9 | rx_padcap |
| pad capacitance, termination off / on (fF) | 9.7 / 2.0 | 9.3 / 1.9 | 10.3 / 2.4 | rx_padcap |
| of which the four slicers (fF) | 1.40 | 1.20 | 1.68 | rx_padcap |

rx_padcap holds the clocks static in both states and takes the larger. The slicer_timing and
rx_padcap lines above are of the release-0.2 strongarm (one device each, no trim), re-run after
the retiming change (ckr through three inverters, ckt), on 2026-12-19; the slicer with parallel
devices and its trim is in the next section (its decision time there; rx_padcap was not re-run
for it). The release-0.2 slicer's nominal residuals (0.16, 0.47 and 1.09 mV at tt, ss and ff, by
bisection at the codes 16, 16, 48, 48) were of a bench and a slicer that the project no longer
holds.

Whole dq_rx with a PAM-3 pattern (`make design BENCH=rx_pattern CORNER=C ARGS="--ck2-delay D"`,
96 random symbols of seed 7, 8 GHz clocks, ck2 at the delay D after ck8's rising edge, codes
16/16/48/48 untrimmed; eight whole words compared at every latency, each word read midway
between two rises of the word clock ck2i), with the cells as they stand (ckr through three
inverters, ck2 retimed):

| corner | ck2 delay | symbols checked | symbol errors | latency (symbols) | vdd power | vddq power |
|---|---|---|---|---|---|---|
| tt | 20 ps | 64 | 0 | 9 | 199.6 uW | 11.7 uW |
| tt | 40 ps | 64 | 0 | 9 | 199.7 uW | 11.7 uW |
| tt | 60 ps | 64 | 0 | 9 | 199.7 uW | 11.7 uW |
| ss | 40 ps | 64 | 0 | 9 | 179.9 uW | 8.8 uW |
| ff | 40 ps | 64 | 0 | 9 | 236.0 uW | 16.2 uW |

The latency is the bench's (each word read at a fixed phase of ck2i); it no longer depends on
the ck2 delay while ck2 rises within one ck8 cycle (before the change it was 15 symbols at 20
and 40 ps and 7 at 60 ps). The same runs print the hand-off margins (next section; at tt with
ck2 at 20 ps the retiming of ck2 has 14.5 ps of hold, the one figure under a quarter UI: the
lanes' ck2 comes 35 ps or more after ck8). Power of the receive half at tt at 16 GBd: 199.7 uW
from vdd and 11.7 uW from vddq, 0.21 mW in all (the mean from 1 ns after the start to the end of the run,
icdqlink.energy.mean_power), about 9 uW (5 %) more than before the retiming change at the same
ck2 delay (the ckr chain, ckt and the flip-flop that retimes ck2; 190.6 against 199.7 uW at tt
with ck2 at 46 ps, below). The power is drawn from vdd and vddq by dq_rx (clock buffers,
slicers, flip-flops, DAC ladders) at 16 GBd; the termination's dissipation comes from the line
(the transmitter's vddq) and the clock sources' drive into rx_ckbuf's inputs is the strobe
path's, so neither is in it. Runs of earlier versions (the NOR-latch slicer, the
single-inverter shift clock of docs/failures/rx-deser-hold.md) were of cells that the project
no longer holds; their figures are not repeatable from it and are left out.

## The slicers over the mismatch run (row slicer_offset)
`python3 benches/slicer.py --corner C` (a design run of the sign-off's command bench
benches/slicer.py: the design header, which differs from the sign-off's only by its `.option
seed`; one ngspice process at a time, run beside the bench before it, below; schematic, the
specification's wire load, 2026-12-21, branch p-trim at 923fadf; run folders exp_fin_tt,
exp_fin_ss and exp_fin_ff, kept outside the repository), 32 seeds at each corner, every FinFET
of every slicer, DAC, next-stage flip-flop and clock buffer its own delvtrand of sigma vt_sigma =
15 mV (numpy's default_rng(seed)). Every slicer is driven at its own pad through its own copy of
the receive equaliser (rx_ctle: 1.3 kohm in parallel with 145 fF from the pad to the slicer's
input, 7.4 kohm shunt; DC gain 0.851), so trip points and targets (VDDQ/8, 3 VDDQ/8) are at the
pad. The trims and references are the logic's own search (rtl/ in Verilator: the slicer
calibration command, CMD b6, docs/logic.md) on a view of each seed's measured trip point, DAC
levels and the nominal slicer's trim table, closed on each slicer's own trip point at the codes
it chose (below, "The search closed on each slicer's own trip point").

| figure | tt | ss | ff |
|---|---|---|---|
| residual_offset_mv, worst of 32 seeds (the row: at most 12) | 2.692 (seed 25) | 3.553 (seed 6) | 3.429 (seed 3) |
| after trim, all 128 slicers: mean / sd / least / greatest (mV, trip - target) | 0.14 / 1.30 / -2.52 / 2.58 | 0.87 / 1.31 / -1.44 / 3.41 | 0.62 / 1.30 / -1.52 / 3.29 |
| untrimmed (middle trim, nominal reference) at the pad: mean / sd / least / greatest (mV) | 1.1 / 18.1 / -72.3 / 40.2 | 0.9 / 18.6 / -74.2 / 41.6 | 0.4 / 19.0 / -78.8 / 41.4 |
| trims used (0..15); references low / high | 2..15; 12..24 / 39..46 | 2..15; 12..24 / 39..47 | 2..15; 12..25 / 39..46 |
| each DAC's drop under its slicer's kickback, low / high threshold (mV, the DACs' starting level) | 2.36 / 1.86 | 1.74 / 1.39 | 3.60 / 2.79 |
| trip points beyond the first schedule's 35 mV, measured again wide; beyond the 6.5 mV after trim, again wide | 9; 2 | 10; 2 | 12; 2 |
| the view's error at the codes searched, the nominal table (trip - the view's, mV): mean / sd / least / greatest | +0.41 / 1.59 / -1.89 / +9.61 | +0.63 / 1.57 / -1.11 / +9.70 | +0.20 / 1.88 / -2.06 / +12.24 |
| closing, round 1: views met (error over 0.5 mV); seeds searched again; slicers at other codes, measured again | 65; 30; 23 | 77; 32; 36 | 70; 32; 31 |
| closing, round 2: the same | 12; 10; 5 | 16; 13; 11 | 19; 16; 8 |
| after the closing, the view's error: mean / sd / least / greatest (mV); slicers left above 0.5 mV | -0.05 / 0.17 / -1.23 / +0.25; 1 | -0.00 / 0.18 / -0.81 / +0.76; 5 | -0.17 / 0.23 / -1.00 / +0.42; 4 |
| brackets after trim wider than 0.5 mV (judged at their far end), of 128; widest | 0; 0.39 mV | 0; 0.41 mV | 0; 0.39 mV |
| the logic's calibration on the bench's views (word clocks; its failure flag) | 1,440 to 1,555; never | 1,463 to 1,578; never | 1,463 to 1,555; never |
| ngspice CPU of the run (minutes); whole command, user + sys (minutes); wall, one process | 9.99; 10.1; 10:18 | 10.04; 10.15; 10:15 | 12.37; 12.5; 15:10 |
| before: the bench at main a44f524, the same design run beside it: worst; ngspice CPU; whole command; wall | 4.011 (seed 13); 12.06; 12.1; 12:22 | 4.038 (seed 14); 12.02; 12.1; 12:20 | 3.928 (seed 2); 14.90; 15.0; 17:45 |
| the bench at half its largest step (1 ps; below): worst | 2.912 (seed 25) | 3.714 (seed 28) | 3.401 (seed 4) |

Both runs of each corner were one ngspice process each, side by side, so that the machine's load
(load average 6 to 7 on the 8 cores) bore on both alike: the bench costs 0.83 to 0.84 times the
CPU of the bench before it. Where it went (tt, ngspice CPU-s, after / before): the first
transient 245 + 26 wide / 357 (6 decisions in place of 8, and the first at the first edge: 6.6
cycles of 125 ps in place of 9.6), the second 248 + 5 wide / 325 (6 decisions from the view's trip
point in place of 8 from the target), the closing's transients 53 / the refine's 20, the DACs'
operating points 18 / 19, the kickback run 3. The worst figure fell from 4.0 to 2.7 mV at tt and
3.6 at ss and from 3.9 to 3.4 at ff: the search now picks its references on each slicer's own
trip point. Through the sign-off (`signoff sim signoff/icdqlink.toml slicer --corner tt`, the
same day and branch, two processes) the bench printed the same 32 figures as its design run at
tt (worst 2.692 mV), in 10.7 ngspice CPU-minutes, 10.9 for the whole command and 5:49 of wall;
again after main's logic of the same day was merged in (its trim search changed), the same 32
figures, 9.9 ngspice CPU-minutes, 5:21 of wall.

### The search closed on each slicer's own trip point
The logic searches each seed's trims and references on a view: the trip point measured at the
middle trim code and the nominal reference, the nominal DAC's steps and the nominal slicer's
trim table (odd codes taken from the even code below and the lowest bit's step). A seed's own
trim table differs from the nominal one (a big draw unbalances the latch and scales the trim's
steps), so the codes that the view leads the logic to are not those it would find on the seed's
own slicer. The cheapest sound closing, which the bench now does (benches/slicer.py, View and
close): the second transient measures each slicer at the codes chosen, and there the view's
trip point is compared with the one measured. That difference is the error that the nominal
table (with the first measurement's 1.5 mV bracket and the nominal DAC's steps) makes at the
codes that count: at tt its mean is +0.41 mV, its sd 1.59 mV, from -1.89 to +9.61 mV (a big
draw), at ss +0.63 / 1.57 / -1.11 to +9.70 mV, at ff +0.20 / 1.88 / -2.06 to +12.24 mV. Where it exceeds 0.5 mV the view is
made to meet the measurement (the slicer's trim table scaled so that it gives the measured trip
point at its code, or, at the middle code, its anchor moved), the seed is searched again by the
logic, and only the slicers whose codes change are measured again, at most twice. After the
closing the view meets the measured trip point within 0.5 mV for all but 1 (tt), 5 (ss) and
4 (ff) of the 128 slicers (those within 1.23 mV), so the codes stand where the logic would put
them on each slicer's own trip point at those codes; the trim table at the codes the search
did not pick stays the scaled nominal one (the trim scan decides only which codes lie in its
band, and the reference scan, which sets the residual, runs at the chosen trim). Measuring each
seed's own table outright would take 16 measurements of each of the 128 slicers (2,048 in place
of 128, about 13 times the first transient). The closing's transients cost 53 (tt) to 95 (ss)
ngspice CPU-s, against 20 to 49 for the refine it replaces (which searched again only the
slicers more than 4 mV off: docs/failures/rx-slicer-bench-refine.md).

### The runs before this change (2026-12-20)
`signoff sim signoff/icdqlink.toml slicer --corner C --out DIR` (the sign-off's command bench
benches/slicer.py as it stood at 164d475 and 2ccbd60, schematic; run folders new_tt, new_ss and
new_ff, kept outside the repository): the bench with the DACs started at their operating
points, 8 decisions from 48 mV before the search and 8 from 8 mV after it, and the refine.

| figure | tt | ss | ff |
|---|---|---|---|
| residual_offset_mv, worst of 32 seeds (the row: at most 12) | 4.011 (seed 13) | 4.038 (seed 14) | 3.928 (seed 2) |
| after trim, all 128 slicers: mean / sd / least / greatest (mV, trip - target) | 0.62 / 1.64 / -3.20 / 3.92 | 1.31 / 1.42 / -3.16 / 3.94 | 1.27 / 1.46 / -2.70 / 3.83 |
| untrimmed (middle trim, nominal reference) at the pad: mean / sd / least / greatest (mV) | 2.1 / 18.0 / -69.6 / 40.3 | 2.0 / 18.5 / -70.8 / 41.6 | 1.3 / 18.9 / -72.5 / 42.7 |
| trims used (0..15); references low / high | 2..15; 12..23 / 39..46 | 2..15; 12..24 / 39..47 | 2..15; 11..24 / 39..46 |
| slicers searched again (refine), of 128 | 8 | 17 | 16 |
| brackets after trim wider than 0.5 mV (judged at their far end), of 128; widest | 0 | 4; 0.79 mV | 8; 1.47 mV |
| nominal trim table at the pad, code 0 / 15 against 8, low and high threshold (mV) | -44.0 / +19.5, -33.0 / +15.0 | -49.4 / +20.5, -39.0 / +16.5 | -37.3 / +16.5, -28.7 / +12.4 |
| the logic's calibration on the bench's views (word clocks, 4 views and the refine's) | 1,463 to 1,555 | 1,463 to 1,578 | 1,440 to 1,555 |
| ngspice CPU of the run (minutes); whole command, user + sys (minutes); wall | 13.4; 14.6; 8:27 | 12.3; 13.8; 7:16 | 11.9; 13.4; 7:00 |
| before: the bench at main 8405dca, the same command (base_tt, run just after new_tt): worst; ngspice CPU; wall | 3.866 (seed 23); 17.5; 10:06 | | |
| before: the CI run of main at c20950a (README): worst; ngspice CPU as the bench printed it | 3.87; 19.0 | 4.04; 18.4 | 3.99; 19.4 |
| the same bench at half the largest step (1 ps; design run, below): worst | 4.080 (seed 19) | 4.076 (seed 19) | 4.193 (seed 26) |

new_tt ran at commit 2ccbd60, before the DAC operating points' starting guess (their two large
decks took 70 of its CPU-s; 13 to 15 at ss and ff with it, the same levels within 1e-8 V); new_ss
and new_ff at 164d475, the bench as it stands. The CPU figures are single runs on this machine
while other work ran on it (load average 5 to 7 on 8 cores), so they move by tens of per cent
from run to run; base_tt and new_tt ran one after the other, and the sign-off's transients cost
0.34 and 0.27 CPU-s a slicer and cycle there. In none of these runs did a step collapse.

Seed by seed at tt, new_tt against base_tt (the method's changes: decks of one seed, the code
bits from ideal sources, 8 decisions after trim): the worst went from 3.866 to 4.011 mV, each
seed's figure moved by +0.14 mV on average and by at most 1.23 mV (seed 19, 3.022 to 1.794 mV);
the untrimmed trip points moved by +0.55 mV on average and by at most 2.40 mV, which the search
followed with other codes for 34 of the 128 slicers; the 94 slicers at the same codes moved by
+0.49 mV on average and by at most 1.43 mV after trim. Most of it is the shared tie-offs of
before: their kickback, summed over the 73 slicers of a deck, moved the trip points by that
much (with the bits on their own sources a trip point no longer depends on the slicers that
share its deck: docs/failures/ci-slicer-bench-cost.md).

Each bit's own 1 kohm (benches/slicer.py, BIT_R; the runs above held the bits on ideal sources):
`signoff sim signoff/icdqlink.toml slicer --corner C --out build/signoff/slicer_C`, 2026-12-20,
schematic, gave the same worst figures, 4.011 / 4.038 / 3.928 mV at tt / ss / ff; seed by seed
1, 5 and 9 of the 32 figures moved (by up to 0.21, 2.99 and 3.49 mV: other codes from the
search where a trip point sat near a code's edge), at 11.9, 12.3 and 12.3 ngspice CPU-minutes.
The half-step check above was run on the ideal-source bench, not again on this one. The eight decisions after trim leave a bracket of
0.24 mV on an ideal slicer, and no bracket at tt wider than 0.39 mV.

The untrimmed offsets are input-referred at the pad: times the equaliser's DC gain (0.851)
they are the slicer's own, an sd of about 16 mV at ss against 49 mV of the release-0.2 slicer
alone at tt (one device for each matched transistor). The largest draws need the trim: at ss,
seed 29's slicer 0 sat 70.8 mV below its target untrimmed, beyond the reference DAC's room at the
low threshold (about 60 mV at the pad), and ended 0.74 mV from it at trim 15 and reference 24.
(The table of the first runs of this bench gave -82.8 mV as tt's least untrimmed offset; the
bench as it stood at 9ce4fe5, rerun on seed 29 alone at tt on these cells, gives -69.9 mV for
that slicer, against -70.7 in the run tt_2 of the bench with its shared tie-offs and -69.6 in
new_tt, so those first figures were not of the cells as they stand.)
Slicers more than 4 mV off after the first search were searched again on their trim table
scaled to the measurement (docs/failures/rx-slicer-bench-refine.md); the closing (above) now does
that for every slicer whose view is more than 0.5 mV off at its codes.

In the lane the slicers run at trim code 8, the middle code: the lane's codes are the logic's on
the model (benches/lane.py), and the model's view carries no trim table (its nominal slicer has
no offset to trim: the logic's behavioural slicer then sees a trim of no effect, and the trim
codes it reports on the model carry nothing). The lane with these slicers at ss (`MODEL_PARALLEL=2 signoff sim signoff/icdqlink.toml lane
--corner ss --at cwire=1.5e-16`, schematic, 2026-12-20, without the receive equaliser, which is
not in this branch's dq_rx): 0 bit errors in 264 checked bits, eye 37.32 mV x 29.51 ps (the same
height as release 0.2's 37.3 mV), 0.1305 pJ a bit at ss, model agreement 7.9 %, references 20 20
39 39 and delay 16 from the logic on the model (21 20 38 38 and 17 before), 1,554 CPU-s of lane
transient. The model's sampling aperture of the new slicer at ss is 5.01 ps (20 to 80 %; model
stage log), against about 2.8 ps of the release-0.2 slicer at tt (docs/model.md); benches/
slicer_timing.py was not re-run for it.

Method (benches/slicer.py's comment). Each slicer has its own successive-approximation source
behind 25 ohm, servoed so that the equaliser's output settles within a few ps of each step; a
second, unloaded copy of rx_ctle on the same pad gives the settled pad level that each decision
is about. The trip point is the midpoint of the narrowest bracket of levels decided 0 and 1
(icdqlink.rx.sar_trip), and a bracket wider than 0.5 mV (decisions that disagree over a span)
is judged at its end farther from the target. The transients are split into decks of one
seed's four slicers (the nominal table's slicers two clock buffers a deck), two ngspice processes
at a time; every slicer's trim and reference bits are each its own net behind its own 1 kohm
from an ideal rail (hi or lo), as the lane's code bits are. A short transient of the nominal
slicers first gives each slicer position's DAC output under its slicer's kickback (the section
"The slicer's own trim" has how), and every transient starts its DACs there, so the first
decision comes at the first evaluating edge. Then:
1. Every slicer at its nominal reference and the middle trim code, and the nominal slicers at
   trim codes 0, 2, ..., 14 and 15 (the trim table): 6 decisions from 16 mV by a radix of 1.8,
   which reach 35 mV either side of the target, to a bracket of 1.5 mV, which is all the search
   needs; a trip point beyond them again on 8 decisions from 48 mV (106 mV either side, 1.4 mV;
   the largest untrimmed offset is 74 mV).
2. After the logic's search, every slicer at its codes: 6 decisions from 3 mV, starting at the
   trip point that the search's view gives there: the steps reach 6.5 mV either side, to a
   bracket of 0.29 mV on an ideal slicer; a trip point beyond them again at the same codes on
   10 decisions from 32 mV (72 mV either side, 0.29 mV), which gives its figure (beyond that,
   the range's edge: a figure above the specification's 12 mV, said on stderr).
3. The closing: the slicers whose codes the search again changed, as in 2, twice at the most.
Each transient ends once its last decision is read. The steps' rates are behavioural
functions of time (no breakpoints); the bench pair's pulses keep theirs; the largest step is
2 ps, and every step is that step but at the pulses' corners (ngspice's truncation-error control
does not shorten it: docs/failures/ci-slicer-bench-cost.md, where larger and adaptive steps were
measured). A transient whose step collapses ("Timestep too small") is run once more at half the
step, and a second collapse fails the bench; the sign-off takes no figure from a run that
reports a collapse. On the fault's patched copy at ff the third transient once collapsed at
2.5 ps (at 59 ps, just after the first clock edge, on a slicer's internal node; run folder
fault_ff of the runs before), and in the CI run of main at 344745e (clean clone, 2026-12-20) the
design's own third transient at ff collapsed too (slicer_sar3_1, node lo, the shared tie-off of
the code bits of before), so the sign-off had no slicer_offset figure at ff there; hence 2 ps.
The logic's search is tb/train_tb.sv in mode slicer (the slicer calibration command) on a
view of eight seeds (one a DQ) whose eyes are centred on the targets, 16 mV either side
(docs/failures/rx-slicer-view-wide-eye.md). The cost, its causes and what cut it:
docs/failures/ci-slicer-bench-cost.md.

## The slicer's own trim (row slicer_trim_step_min)
`signoff sim signoff/icdqlink.toml slicer_trim --corner C` (the sign-off's command bench
benches/slicer_trim.py, schematic, the specification's wire load, 2026-12-21, branch p-trim; the
cells as they stand: the strongarm with its 4-bit capacitive trim). The nominal slicer (no
mismatch draw) on the slicer bench's own decks: its reference DAC, its share of a clock buffer,
its next-stage flip-flop and its copy of the receive equaliser, each slicer on its own
successive-approximation source at its own pad, the DACs started where they stand under their
slicers' kickback (below). For every trim code (the trim bits read from strongarm's ports, so
any width) the trip point T(k) at the pad, the reference held at its nominal code (14 for the
low threshold, 41 for the high one: the codes nearest VDDQ/8 and 3 VDDQ/8 through the
equaliser's DC gain), at both thresholds (dq_rx's slicers 0 and 2, the even phase): 10
decisions from 32 mV (72 mV either side of the target, a bracket of 0.29 mV on an ideal slicer),
a trip point beyond that again from 48 mV, the first decision at the first evaluating edge, 100
ps into the run. step_min_mv is the least of (T(k+1) - T(k)) x sign(T(15) - T(0)) over k, the
lesser of the two thresholds' (icdqlink.rx.trim_step_min_mv); a bracket wider than 0.5 mV enters
its two steps at its end nearer each neighbour (a bound from below).

T(k) less the target, mV, codes 0 to 15:

| corner, threshold | T(k) - target (mV) | least step (mV), where |
|---|---|---|
| tt, low | -42.12 -40.23 -36.48 -34.65 -24.70 -22.91 -19.52 -17.94 +0.69 +2.20 +5.29 +6.83 +14.37 +15.88 +18.65 +19.97 | 1.327, 14 to 15 |
| tt, high | -32.81 -31.24 -28.31 -26.93 -19.42 -17.83 -15.20 -14.02 +0.09 +1.52 +3.86 +4.81 +10.90 +11.74 +13.99 +15.17 | **0.836**, 12 to 13 |
| ss, low | -47.30 -45.46 -41.21 -39.22 -27.67 -26.16 -22.04 -20.24 +1.03 +2.77 +5.91 +7.27 +15.93 +17.51 +20.51 +22.02 | **0.872**, 10 to 11 (the bracket of code 11 is 0.98 mV wide) |
| ss, high | -38.92 -37.12 -33.66 -32.27 -23.12 -21.61 -18.60 -17.02 -0.09 +1.00 +3.83 +5.12 +11.71 +13.09 +15.41 +16.65 | 1.085, 8 to 9 (code 13's bracket 0.53 mV) |
| ff, low | -38.25 -36.75 -32.90 -31.28 -22.69 -21.19 -17.92 -16.33 -0.27 +1.16 +4.16 +5.29 +12.15 +13.39 +16.08 +17.18 | 1.098, 14 to 15 |
| ff, high | -28.77 -27.18 -24.54 -23.33 -16.93 -15.69 -13.22 -11.98 -0.09 +1.08 +3.14 +4.20 +9.13 +10.20 +12.34 +13.10 | **0.755**, 14 to 15 |

step_min_mv = 0.836 (tt), 0.872 (ss), 0.755 (ff): the row (at least 0.5 mV) is met at every
corner. The trim as drawn is monotonic at both thresholds at every corner: every step rises. It
is uneven: the top bit's step (code 7 to 8) is 11.9 to 21.3 mV, the lowest bit's 0.76 to 2.0 mV,
and the steps that carry into the third bit (3 to 4, 11 to 12) 4.9 to 11.6 mV; from code 0 to 15
it spans 41.9 to 69.3 mV at the pad (the steps by the brackets' midpoints). The bits' weights do
not add (at tt, low threshold: from code 0, bit 3 alone 42.8 mV, bits 0 to 2 together 24.2 mV;
from code 8, bits 0 to 2 together 19.3 mV), so the top bit's step is its weight less the three
lower bits', still positive. The slicer bench's table of before (its first transient, 1.4 mV
brackets, odd codes taken from the even code below plus the lowest bit's step: -44.0 / +19.5 mV
at codes 0 / 15 against code 8 at tt, low threshold) reads the same span; its odd codes were not
measured. Each run cost 1.32, 1.10 and 1.31 ngspice CPU-minutes at tt, ss and ff (36 to 46 s of
wall with two processes, load average about 6 on the 8 cores).

Time step: `python3 benches/slicer_trim.py --corner C --max-step 1e-12` (design runs, the same
day and branch; minbreak 0.5 ps): step_min_mv 0.918 (tt), 0.872 (ss), 0.754 (ff), against 0.836,
0.872 and 0.755 at 2 ps, margins of 0.25 mV or more to the row's 0.5 mV; the trip points moved
by at most 0.87 mV (ff, low threshold, code 1), 82 of the 96 by under 0.3 mV; 2.61, 2.55 and 2.96
ngspice CPU-minutes.

The DACs start where they stand under their slicers' kickback (this bench and the slicer
bench): a short transient of the nominal slicers (about 2.5 cycles) gives each slicer position's
DAC output, just before its evaluating edge, in its periodic steady state
(icdqlink.rx.steady_level: over a period the output averages its operating point, since no DC
current flows into the slicer's gate; the level less its mean over the period less that
operating point), 2.36 / 1.86 mV below the operating point at tt (low / high threshold), 1.74 /
1.39 at ss, 3.60 / 2.79 at ff, and every later transient starts its DACs there. Started at the
operating point, the DAC output at ff fell 3.1 mV over ten cycles (3.6 mV at the pad; its 20
kohm and 50 fF settle in about 1 ns), the early decisions of a run disagreed with the late ones
about the trip point, and 3 of the 32 brackets at ff were 0.76 to 1.09 mV wide (`python3
benches/slicer_trim.py --corner ff`, a design run of the bench before the change, branch
p-trim); from where it stands it moved 0.25 mV over the same ten cycles, no bracket at ff was
wider than 0.5 mV, and the trip points of one deck lay 0.5 to 1.2 mV lower. The bench's first
decision comes 100 ps into the run, 50 ps later than the slicer bench's: at 50 ps, the clock
buffers not yet settled from the run's start at rest, the first decision at tt stood about
1 mV off the later ones for code 8 (a 0.96 mV bracket), the size of this trim's least step; at
100 ps that bracket closed and code 8's trip point read as it did with a cycle to settle. The
slicer bench keeps 50 ps: there the later start moved the trip points at the same codes by
0.43 mV or less (4 seeds at tt, design runs), and none of its brackets was wider than 0.41 mV.

The slicer's trim fault (tests/faults/circuit_slicer_trim_msb.patch: the top bit's capacitor
and its balancing twin on each other's integrating node) on a patched copy of this branch
(`make netlist`, then the same command, 2026-12-21): T(0) to T(7) sit 27 to 65 mV above the
target and T(8) to T(15) where they were, so the trim's direction (code 15 against 0) is falling
and every other step counts against it: step_min_mv = -7.543 (tt), -9.147 (ss), -6.859 (ff),
each the step from code 11 to 12 at the low threshold; the row is missed at every corner, as it
must be (1.11, 1.28 and 1.46 ngspice CPU-minutes). The fault is on this bench now (the
sign-off's [[fault]] circuit_slicer_trim_msb fails spec:slicer_trim_step_min), not on the
slicer bench's 32 seeds.

## Hand-off margins
The same bench prints the set-up and hold of every hand-off inside dq_rx (icdqlink.rx.
handoff_margins: vdd/2 crossings of data and clock over every sampling edge after the first
1 ns, the least of each, before the flip-flop's own set-up and hold: at ss with 0.3 fF a
tspc_dff lost a falling input with 15 ps of set-up, docs/failures/lane-ss-wire2-receiver.md). Runs:
`python3 benches/rx_pattern.py --corner C --cwire W --ck2-delay D` (64 symbols checked, max
step 0.5 ps, 2026-12-19), each at the ck2 delay that the lane has at that point (rck2 against
rck8 in the waveforms of the lane runs in docs/failures/lane-ss-wire2-receiver.md: 45.9, 59.2,
64.6, 87.3, 35.5 and 43.2 ps, rounded). "Before"
is the same bench on the cells and SPICE levels at commit a2ca32e (one-inverter ckr, ck2 into
the buffer directly); "after" the cells as they stand. Figures in ps, set-up / hold; the target is
a quarter UI, 15.6 ps.

| hand-off | tt 0.15 fF | tt 0.3 fF | ss 0.15 fF | ss 0.3 fF | ff 0.15 fF | ff 0.3 fF |
|---|---|---|---|---|---|---|
| ck2 delay (ps) | 46 | 59 | 65 | 87 | 36 | 43 |
| before: symbol errors (of 64) | 0 | 0 | 0 | 25 | 0 | 0 |
| before: odd slicer -> retiming flip-flop (ckr) | 34.9 / 82.1 | 29.2 / 86.0 | 23.4 / 89.6 | 12.9 / 96.4 | 40.9 / 77.9 | 37.7 / 80.1 |
| before: shift stages -> word flip-flops (ck2i) | 90.3 / 26.4 | 97.6 / 16.0 | 101.1 / 11.7 | 4.4 / 9.7 | 84.9 / 33.9 | 88.5 / 28.4 |
| before: least of all | 26.4 | 16.0 | 11.7 | 4.4 | 33.9 | 28.4 |
| after: symbol errors (of 64) | 0 | 0 | 0 | 0 | 0 | 0 |
| even slicer -> 1:4 first stage (ckd) | 46.5 / 70.1 | 41.8 / 73.1 | 39.0 / 73.8 | 30.2 / 79.1 | 50.5 / 67.9 | 47.9 / 69.6 |
| odd slicer -> retiming flip-flop (ckr) | 43.7 / 73.2 | 40.6 / 74.6 | 35.8 / 77.1 | 29.5 / 79.7 | 47.7 / 71.0 | 46.0 / 71.8 |
| retimed bit -> 1:4 first stage (ckd) | 48.2 / 68.4 | 41.2 / 72.5 | 41.3 / 71.8 | 30.6 / 78.7 | 52.3 / 66.3 | 48.1 / 68.8 |
| shift stages -> word flip-flops (ck2i) | 58.2 / 58.6 | 56.3 / 57.3 | 55.5 / 57.3 | 52.4 / 54.9 | 59.6 / 59.3 | 58.4 / 58.6 |
| ck2 -> its retiming flip-flop (ckt) | 84.2 / 40.5 | 72.0 / 52.6 | 66.4 / 58.1 | 45.9 / 78.7 | 93.3 / 31.3 | 86.9 / 37.8 |
| after: least of all | 40.5 | 40.6 | 35.8 | 29.5 | 31.3 | 37.8 |

Before the change the even slicers' hand-off and the shift register were as after (the same
cells); the retimed bit into its 1:4 had 34.0 to 59.4 ps. The least margin after the change is
29.5 ps (ss, 0.3 fF, the odd slicers' set-up), above a quarter UI at every point. The ck2
hand-off depends on the divider delay alone (1 ps of set-up traded for 1 ps of hold): with ck2
at 100 ps at ss with 0.3 fF it has 32.9 / 91.7 ps, with ck2 at 20 ps at ff 109.3 / 15.3 ps and
at tt 110.2 / 14.5 ps (every other hand-off as in the table; no error in any of these runs).
Halving the time step at the worst point (`--corner ss --cwire 3e-16 --ck2-delay 87
--max-step 2.5e-13`) left every margin within 0.1 ps (least 29.5 ps, no error) and the power
the same.
Not run: mismatch seeds, supply noise, jitter on the clocks (the bench's clocks are ideal
sources with 10 ps edges behind 50 ohm; in the lane they come through the strobe path).

Timing for the other blocks: ck8 and ck8_b complementary and full swing, each loaded by about
1.2 fF of gates (the load on ck8_b is the same 8 fins of the retiming clocks as before the
change); ck2 rising 35 to 100 ps after ck8's rising edge (both ends with no error and every
hand-off above a quarter UI; the lanes' ck2 comes 35.5 to 87.3 ps after ck8), loaded by one 2+2-fin inverter (about 0.2 fF); ck4 not used. q15..q0 change
once a 2 GHz cycle, one word flip-flop's clock-to-q after ck2i rises (ck2i rises 25 to 50 ps
after the first rising edge of ck8 that follows ck2's, ff to ss with 0.3 fF), and hold for the
rest of it; each output is a 3+2-fin inverter. (The gate loads are the cells' estimates.)

## Not run, or not met
- The slicer's own noise (5.26, 6.27 and 5.45 mV in the model at tt, ss and ff) closes the eyes
  at BER 1e-12; a double-tail slicer that brought it to 1.20 to 1.50 mV did not carry the lane's
  data at ss and was not kept (docs/attempts/slicer-noise-1.md, three attempts).
- The slicer bench costs 10.0 to 12.4 ngspice CPU-minutes a corner (above, one process at a time
  under a load average of 6 to 7; 12.0 to 14.9 for the bench before it, beside it), still above
  the 5 CPU-minutes aimed at (signoff/pending, slicer_bench_cost): its two measurements of 128
  slicers take 6.6 cycles of 125 ps each (6 decisions, the first edge 50 ps in, the odd phase's
  half and the last read; the first also holds the 18 slicers of the nominal table), the
  closing a few dozen slicers more, and a slicer with its DAC, flip-flop and share of a clock
  buffer (about 85 FinFETs) costs 0.25 to 0.33 CPU-s a cycle at the 2 ps step on this machine, in
  decks of four (docs/failures/ci-slicer-bench-cost.md). The slicer's trim fault no longer reruns
  it (the fault is on slicer_trim).
- Time step of the bench as it stands (schematic, 2026-12-21, branch p-trim):
  `python3 benches/slicer.py --corner C --max-step 1e-12` (design runs of the bench at 923fadf:
  minbreak 0.5 ps; two processes; run folders exp_half_C) against the runs at 2 ps above. The
  worst residual went from 2.692 to 2.912 mV at tt (seed 25 both), from 3.553 to 3.714 mV at ss
  (seed 6, then seed 28) and from 3.429 to 3.401 mV at ff (seed 3, then seed 4), against margins
  of 8.3 mV or more to the specification's 12 mV. The slicers that the search set to the same
  codes in both runs (110 of 128 at tt, 122 at ss, 88 at ff) moved by -0.06, +0.03 and -0.06 mV
  on average and by at most 1.97 mV (tt, seed 19's slicer 1, as in the check of before), 0.83 mV
  (ss) and 1.65 mV (ff); 11, 4 and 24 of them by more than 0.5 mV. The untrimmed trip points
  moved by 0.03 to 0.08 mV on average and by at most 1.50, 1.50 and 2.90 mV (the first
  transient's bracket is 1.5 mV), after which the search (closed as at 2 ps) set 18, 6 and 40
  slicers to other codes; each seed's figure moved by at most 0.90, 1.66 and 2.18 mV. No step
  collapsed in any of these runs. The half-step runs cost 20.4, 17.7 and 18.9 ngspice
  CPU-minutes at tt, ss and ff.
  Earlier checks, of the bench before:
  `python3 benches/slicer.py --corner C --max-step 1e-12` (2026-12-20, a design run of the bench
  at 164d475: the design header, which differs from the
  sign-off's only by its `.option seed`, and minbreak 0.5 ps; run folders half_tt, half_ss and
  half_ff) against new_tt, new_ss and new_ff at 2 ps. The worst residual went from 4.011 to
  4.080 mV at tt (seed 13, then seed 19), from 4.038 to 4.076 mV at ss (seed 14, then seed 19) and from 3.928 to 4.193 mV at ff (seed 2, then seed 26),
  against margins of about 8 mV to the specification's 12 mV. At tt the 104 slicers that the
  search set to the same codes in both runs moved by -0.007 mV on average and by at most 1.62 mV
  (seed 19's slicer 1; 5 of them by more than 0.5 mV, all odd-phase slicers); the untrimmed trip
  points by -0.05 mV on average and by at most 1.50 mV (about one bracket of the first
  transient, 1.4 mV), after which the search set 24 slicers to other codes, moving those seeds'
  figures by up to 2.29 mV, every one still at most 4.08 mV. At ss the 125 slicers at the same codes moved by +0.008 mV on average and by at most
  0.42 mV; the search set the other 3 otherwise, moving those seeds' figures by up to 2.20 mV.
  At ff the 113 slicers at the same codes moved by -0.05 mV on average but 29 of them by more
  than 0.5 mV and one by 2.35 mV (seed 9's slicer 1): there the trip points of many slicers land
  about 1.6 mV apart from one step to the other (1.43 or 3.04 mV above the target, for example),
  the decisions about them less settled than at tt and ss (8 and 9 brackets wider than 0.5 mV);
  each seed's figure moved by up to 2.00 mV, every one still at most 4.19 mV. The half-step runs
  cost 22.2, 20.5 and 20.0 ngspice CPU-minutes at tt, ss and ff (12:07, 11:07 and 11:10 wall). The earlier check, 2.5 ps against 1.25 ps at ss on
  the bench with its shared tie-offs (ss_1 against a design run, 2026-12-20), had moved the worst
  from 4.004 to 4.145 mV and the slicers at the same codes by at most 0.49 mV.
- Not run for the trimmed slicer: benches/slicer_timing.py (its figures above are of the
  release-0.2 slicer); its speed was checked only by the lane at ss (0 errors, above) and the
  model's aperture. benches/rx_padcap.py, rerun at tt on the trimmed slicer (`python3
  benches/rx_padcap.py --corner tt`, 2026-12-21, branch p-trim, after its figures were given one
  printing function with rx_pattern's), printed 9.743 / 2.016 fF (termination off / on), 1.397 fF
  for the slicers and 49.89 ohm, the figures of the table above to their printed digits; it
  still builds the slicers on the pad without the equaliser (below).
- The slicer fault (tests/faults/circuit_slicer_trim_msb.patch: the top trim bit's capacitor and
  its balancing twin on each other's node) is now caught by the slicer_trim bench at every corner
  (section "The slicer's own trim"; [[fault]] circuit_slicer_trim_msb fails
  spec:slicer_trim_step_min). What follows is its record on the slicer bench, which it reran
  before; the 32-seed bench was not run on the patched copy again. It makes the trim table jump
  by +36 to +64 mV below the middle code (the nominal table on the patched copy at ss, fault_ss
  below: +44.8 at code 0 and +62.8 at code 7 against code 8 for the low threshold, +35.7 and
  +51.7 for the high). It was among the sign-off's faults on the slicer bench ([[fault]]
  circuit_slicer_trim_msb, then failing spec:slicer_offset). On the bench as it stood (decks of one seed, ideal tie-offs, 8 decisions after trim; the patch applied
  to a copy of 164d475, `make netlist`, `signoff sim signoff/icdqlink.toml slicer --corner ss`,
  schematic, 2026-12-20, run folder fault_ss of the runs of this change): the row missed,
  17.703 mV against 12, 25 of the 32 seeds above 12 mV (3.21 to 17.70 mV; 18 slicers beyond the
  second transient's range), 76 slicers searched again, the logic's calibration with its failure
  flag on 7 of its 8 runs; 16.2 ngspice CPU-minutes, 18.4 in all (user + sys), 9:39 of wall time.
  At ff (run folder fault_ff of the same runs, the same copy): the row missed, 17.432 mV against 12, 6 seeds above 12 mV
  (1.52 to 17.43 mV; 3 slicers beyond the second transient's range), 56 slicers searched again,
  the failure flag on 2 of the 8 calibrations; no step collapsed (13.3 ngspice CPU-minutes, 15.4
  in all, 8:00 wall). Not run at tt. Earlier checks, with the bench before (two decks a
  transient, the shared tie-offs, 9 decisions after trim, 2.5 ps; a patched copy, `signoff sim signoff/icdqlink.toml slicer
  --corner ss`, schematic, 2026-12-20, run folder fault_ss_2 of those runs): the
  row missed, 18.112 mV against 12, 24 of the 32 seeds above 12 mV (3.06 to 18.11 mV; 17 slicers
  beyond the second transient's range, whose figures are bounds). The logic's calibration ended
  with its failure flag on every view but one (1,532 to 1,670 word clocks each, seconds in
  Icarus; the training it replaced ran its whole scan, some 7 minutes a view); 14 slicers were
  measured wide and 68 searched again. The rerun cost 16.1 ngspice CPU-minutes, 17.8 CPU-minutes
  in all (user + sys) and 9:52 of wall time at ss. At ff (fault_ff_2, the same copy with the rerun of a collapsed transient): the bench's third
  transient collapsed its step at 2.5 ps (59 ps, node ck8b_0; fault_ff, before the rerun, had
  stopped there), ran again at 1.25 ps and printed 32 figures, 1.43 to 17.77 mV, 9 seeds above
  12 mV (15.1 ngspice CPU-minutes, 16.9 in all, 9:39 wall); the sign-off refuses a run whose
  output reports a step collapse, so there the row read "not measured" (then the pending row
  fault_slicer_trim, removed once the CI run of main at c20950a caught the fault at every
  corner): the fault's row fails at ff, but not by its figure. Not run at tt.
  Before the wide measurement was added (fault_ss, the same copy at the commit before it), the
  same corner gave 18.133 mV, 24 seeds above 12 mV, 9:32 of wall time. With the training in
  place of the calibration (the bench before this change, `python3 benches/slicer.py --corner tt
  --seeds 4` on a patched copy) its residuals were 208 to 212 mV: the training's scan left the
  codes where its fine pass ended. The calibration leaves a low slicer whose trim lands on the
  jumped half either at the bottom of its reference (codes 0 and 1, 8.1 to 16.0 mV above its
  target: the run of codes in band that it centres the slicer on is cut short by the DAC's end)
  or, with no code in band, at the host's reference (beyond the 17.8 mV range: a bound). The
  fault's figure is smaller than it was, and still fails the row.
- Not measured by any bench: the kickback of the slicers into the pad and into their DACs (the
  slicer bench's trip points still depend on how many cycles a slicer has run: a first decision
  one cycle sooner moved them by up to 1.2 mV, docs/failures/ci-slicer-bench-cost.md), the
  DAC's settling after a code change (its time constant of 1 ns is the design's figure), the
  slicers' noise and aperture. At doubled wire load only benches/rx_pattern.py has been run
  (above); the slicer, slicer_timing and rx_padcap figures are at the corners' own wire load.
- The receive equaliser has no FinFET, so the mismatch run does not touch it; but each slicer's
  offset, referred to the pad, is its offset at sin over the DC gain (1.175 times), and the
  DAC's step at the pad is 3.9 mV / 0.851 = 4.6 mV at tt. The lower threshold sits at
  0.851 VDDQ/8 = 53 mV at sin at tt, so the DAC leaves 53 mV of room below it at the slicer
  (62.5 mV referred to the pad, as before).
- benches/rx_padcap.py still builds the slicers on the pad as dq_rx had them before the
  equaliser (its figures above are of that arrangement); the equaliser's share of the pad's
  capacitance is the model's block run (1.95 fF at ss, section "The receive equaliser"). It was
  not changed or rerun.
- benches/rx_pattern.py now takes its codes through the equaliser's DC gain (12 12 37 37 for
  a = 0.769, 14 14 41 41 for 0.851); its figures above are of the receive half before the
  equaliser. It had stopped running once dq_rx took its slicers' trim bits (ngspice: too few
  parameters for dq_rx); it now gives each slicer's trim its middle code, each bit through
  1 kohm. Rerun at tt (`python3 benches/rx_pattern.py --corner tt`, ck2 at 40 ps, 2026-12-21,
  branch p-trim, schematic): 64 symbols checked, 0 errors, latency 9 symbols, 215.3 uW from vdd
  and 19.1 uW from vddq, least hand-off margin 34.5 ps (ck2 into its retiming flip-flop, hold),
  the slicers' hand-offs 41.3 ps or more; not rerun at ss, ff or doubled load.
- The pad's return loss and pad_cap_ff rows belong to the pad bench (transmitting and
  receiving slice together), which this block did not write.
- The termination is 61 ohm at ss and 40 ohm at ff with all six segments on; its trim is by
  segment count only, so at ss (resistors 20% high) it cannot be brought down to 50 ohm.
