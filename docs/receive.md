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
| cells/strongarm.sch | leaf | inp inn ck_b q q_b vdd vss |
| cells/tspc_dff.sch | leaf | d ck q vdd vss |
| cells/rx_ckbuf.sch | leaf | ck8 ck8_b ck2 cke_b cko_b ckd ckr ckt ck2i vdd vss |
| spice/tspc_deser4.sp | SPICE | d ck8 ck4 ck2 q3 q2 q1 q0 vdd vss |
| spice/dq_rx.sp | SPICE | pad ck8 ck8_b ck4 ck2 ref0_5..ref0_0 ref1_5..ref1_0 ref2_5..ref2_0 ref3_5..ref3_0 term5..term0 q15..q0 vdd vddq vss |

Each leaf's schematic is its one source, edited as a schematic: its text element gives its
topology, its devices and the reasons for their sizes. The symbols are written by
tools/mksym.py (they say so). Each SPICE file's comment block gives its topology and sizes;
dq_rx.sp gives the order in time of every output bit.

Benches: `benches/refdac.py` (a sign-off command bench, rows refdac_*), `benches/slicer.py`
(written as a command bench for the row slicer_offset, not yet among the sign-off's benches),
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
- strongarm: PMOS tail and input pair (8 fins each, inputs at 0 to 250 mV), cross-coupled PMOS
  and NMOS, NMOS resets; two inverters buffer its outputs into a NAND SR latch, which holds the
  decision for the whole cycle (cells/strongarm.sch).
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
| slicer residual_offset_mv, nominal (no mismatch) | 0.16 | 0.47 | 1.09 | slicer |
| slicer trip points at the codes its trim kept, 16, 16, 48, 48 at each corner (mV, in the bench's log) | 62.34 62.34 187.66 187.66 | 59.22 59.53 177.66 177.97 | 64.84 64.53 197.03 196.72 | slicer |
| decision time, ck_b falling to q, 1 mV overdrive, worst (ps) | 37.0 | 51.3 | 30.4 | slicer_timing |
| termination all on, 1 / Re(Y) at 1 GHz (ohm) | 49.9 | 61.4 | 39.9 | rx_padcap |
| pad capacitance, termination off / on (fF) | 9.7 / 2.0 | 9.3 / 1.9 | 10.3 / 2.4 | rx_padcap |
| of which the four slicers (fF) | 1.40 | 1.20 | 1.68 | rx_padcap |

rx_padcap holds the clocks static in both states and takes the larger. The slicer, slicer_timing
and rx_padcap lines were re-run after the retiming change (ckr through three inverters, ckt),
on 2026-12-19: rx_padcap gave the same figures; slicer_timing 0.1 to 0.2 ps less (37.1, 51.4
and 30.6 ps before); the slicer bench the same trip points at ss and ff and, at tt, slicer 1's
0.31 mV higher (62.03 mV before, 0.47 mV residual), within the bisection's 0.5 mV bracket
(the bench's tolerance), so that difference is the bench's resolution, not a change of the
slicer.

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
- The slicer row's mismatch run (32 seeds, each FinFET its own delvtrand) is the sign-off's
  default for benches/slicer.py (a nominal run, one seed's work, took 2 min 6 s at tt). It has
  not been run, and the slicer bench is not yet among the sign-off's benches (signoff/pending
  lists it).
- Not measured by any bench: the kickback of the slicers into the pad and into their DACs, the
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
  equaliser and were not rerun.
- The pad's return loss and pad_cap_ff rows belong to the pad bench (transmitting and
  receiving slice together), which this block did not write.
- The termination is 61 ohm at ss and 40 ohm at ff with all six segments on; its trim is by
  segment count only, so at ss (resistors 20% high) it cannot be brought down to 50 ohm.
