# The receive half (dq_rx)

Termination, four reference DACs, four PMOS-input StrongARM slicers, their clock buffers and
four TSPC 1:4 deserializers, on ASAP7 at the specification's corners. Every figure on this page
comes from the schematic (xschem netlists of the leaves, hand-written SPICE above them, ngspice
45 with BSIM-CMG, wire loads of {cwire*cscale} on every net, no layout), from the runs named
with it, made on 2026-12-19. Nothing here comes from a layout or from the model.

## Files
| file | kind | ports (in order) |
|---|---|---|
| cells/termination.sch | leaf | pad en5 en4 en3 en2 en1 en0 vss |
| cells/refdac6.sch | leaf | code5 code4 code3 code2 code1 code0 out vdd vddq vss |
| cells/strongarm.sch | leaf | inp inn ck_b q q_b vdd vss |
| cells/tspc_dff.sch | leaf | d ck q vdd vss |
| cells/rx_ckbuf.sch | leaf | ck8 ck8_b ck2 cke_b cko_b ckd ckr ck2i vdd vss |
| spice/tspc_deser4.sp | SPICE | d ck8 ck4 ck2 q3 q2 q1 q0 vdd vss |
| spice/dq_rx.sp | SPICE | pad ck8 ck8_b ck4 ck2 ref0_5..ref0_0 ref1_5..ref1_0 ref2_5..ref2_0 ref3_5..ref3_0 term5..term0 q15..q0 vdd vddq vss |

Each leaf's schematic is its one source, edited as a schematic: its text element gives its
topology, its devices and the reasons for their sizes. The symbols are written by
tools/mksym.py (they say so). Each SPICE file's comment block gives its topology and sizes;
dq_rx.sp gives the order in time of every output bit.

Benches: `benches/refdac.py` (a sign-off command bench, rows refdac_*), `benches/slicer.py`
(written as a command bench for the row slicer_offset, not yet among the sign-off's benches),
`benches/slicer_timing.py`, `benches/rx_pattern.py` (the whole dq_rx with a PAM-3 pattern) and
`benches/rx_padcap.py` (capacitance at the pad) as design checks; shared set-up in
`benches/rxdeck.py`; the measurements in `icdqlink/rx.py`, tested by `tests/test_rx.py`.

## Design in short
- Termination: six equal segments of 250 ohm `{R*rscale}` and a 110-fin nmos_lvt switch to vss
  (about 50 ohm), 300 ohm a segment; trim by segment count (50, 60, 75 ohm ...).
- refdac6: R-2R ladder (R = 40 kohm) driven by vddq inverters, halved by a shunt R: code k gives
  k VDDQ/128 behind 20 kohm, with 50 fF of decoupling against kickback (settling time constant
  1 ns).
- strongarm: PMOS tail and input pair (8 fins each, inputs at 0 to 250 mV), cross-coupled PMOS
  and NMOS, NMOS resets; two inverters buffer its outputs into a NAND SR latch, which holds the
  decision for the whole cycle (cells/strongarm.sch).
- Clocks: even slicers evaluate at ck8's rising edge, odd at its falling edge. The even
  decisions go to their 1:4 shift register (clock ckd, three inverters from ck8, rising after
  ck8 falls); the odd ones are first retimed by a tspc_dff at ck8's rising edge. A 1:4 is a
  four-stage shift register plus four word flip-flops on ck2 (ck4 is not used).
- A deck with TSPC flip-flops has no DC operating point on this kit (see
  docs/failures/rx-tspc-operating-point.md): the benches start from rest (`uic`) and set the DAC
  outputs with `.ic`.

## Figures (schematic)
Each line names the run that made it, on 2026-12-19, with the cells as they are (the
NAND-latch slicer): `signoff sim signoff/icdqlink.toml refdac --corner C` for the reference
DAC, and design runs outside the sign-off, `make design BENCH=NAME CORNER=C` (which runs
`python3 benches/NAME.py --corner C` with the design header of the locked corners) for the rest.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| refdac step_min_mv / step_max_mv | 3.90 / 3.97 | 3.46 / 3.73 | 4.09 / 4.28 | refdac (signoff sim) |
| refdac span_pct / bottom_mv | 98.47 / 0.00 | 98.29 / 0.00 | 98.54 / 0.00 | refdac (signoff sim) |
| slicer residual_offset_mv, nominal (no mismatch) | 0.47 | 0.47 | 1.09 | slicer |
| slicer trip points at the codes its trim kept, 16, 16, 48, 48 at each corner (mV, in the bench's log) | 62.34 62.03 187.66 187.66 | 59.22 59.53 177.66 177.97 | 64.84 64.53 197.03 196.72 | slicer |
| decision time, ck_b falling to q, 1 mV overdrive, worst (ps) | 37.1 | 51.4 | 30.6 | slicer_timing |
| termination all on, 1 / Re(Y) at 1 GHz (ohm) | 49.9 | 61.4 | 39.9 | rx_padcap |
| pad capacitance, termination off / on (fF) | 9.7 / 2.0 | 9.3 / 1.9 | 10.3 / 2.4 | rx_padcap |
| of which the four slicers (fF) | 1.40 | 1.20 | 1.68 | rx_padcap |

rx_padcap holds the clocks static in both states and takes the larger.

Whole dq_rx with a PAM-3 pattern (`make design BENCH=rx_pattern CORNER=C ARGS="--ck2-delay D"`,
96 random symbols of seed 7, 8 GHz clocks, ck2 at the delay D after ck8's rising edge, codes
16/16/48/48 untrimmed; eight whole words compared at every latency):

| corner | ck2 delay | symbols checked | symbol errors | latency (symbols) | vdd power | vddq power |
|---|---|---|---|---|---|---|
| tt | 20 ps | 64 | 0 | 15 | 190.6 uW | 11.7 uW |
| tt | 40 ps | 64 | 0 | 15 | 190.6 uW | 11.7 uW |
| tt | 60 ps | 64 | 0 | 7 | 190.3 uW | 11.7 uW |
| ss | 40 ps | 64 | 0 | 15 | 171.6 uW | 8.8 uW |
| ff | 40 ps | 64 | 0 | 15 | 225.6 uW | 16.2 uW |

At 60 ps the latency is 8 symbols (one 2 GHz word) less than at 20 and 40 ps: the bench
reads each word at a fixed time after its ck2 source's edge. Power of the receive half at tt
at 16 GBd: 190.6 uW from vdd and 11.7 uW from vddq, 0.20 mW in all (the mean from 1 ns after
the start to the end of the run, icdqlink.energy.mean_power). The power is drawn from vdd and
vddq by dq_rx (clock buffers, slicers, flip-flops, DAC ladders) at 16 GBd; the termination's
dissipation comes from the line (the transmitter's vddq) and the clock sources' drive into
rx_ckbuf's inputs is the strobe path's, so neither is in it. Runs of earlier versions (the
NOR-latch slicer, the single-inverter shift clock of docs/failures/rx-deser-hold.md) were of
cells that the project no longer holds; their figures are not repeatable from it and are left
out.

Timing for the other blocks: ck8 and ck8_b complementary and full swing, each loaded by about
1.2 fF of gates; ck2 rising 20 to 60 ps after ck8's rising edge (both ends decoded with no
error in the runs above), loaded by about 0.2 fF; ck4 not used. q15..q0 change once a 2 GHz
cycle, after ck2's rising edge, and hold for the rest of it; each output is a 3+2-fin
inverter. (The gate loads are the cells' estimates; the delay from ck2 to q is not printed by
any bench, so no figure is given for it.)

## Not run, or not met
- The slicer row's mismatch run (32 seeds, each FinFET its own delvtrand) is the sign-off's
  default for benches/slicer.py (a nominal run, one seed's work, took 2 min 6 s at tt). It has
  not been run, and the slicer bench is not yet among the sign-off's benches (signoff/pending
  lists it).
- Not measured by any bench: the kickback of the slicers into the pad and into their DACs, the
  DAC's settling after a code change (its time constant of 1 ns is the design's figure), the
  slicers' noise and aperture, and the receive half at doubled wire load.
- The pad's return loss and pad_cap_ff rows belong to the pad bench (transmitting and
  receiving slice together), which this block did not write.
- The termination is 61 ohm at ss and 40 ohm at ff with all six segments on; its trim is by
  segment count only, so at ss (resistors 20% high) it cannot be brought down to 50 ohm.
