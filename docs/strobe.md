# The forwarded strobe path (strobe_tx, strobe_rx, delay_line, ck8buf, clkdiv2, dqs_rx)

The 8 GHz strobe from the bench's clock to the receive half's slicer and deserializer clocks,
on ASAP7 at the specification's corners. Every figure on this page comes from the schematic
(xschem netlists of the leaves, hand-written SPICE above them, ngspice 45 with BSIM-CMG, wire
loads of {cwire*cscale} on every net, no layout) in the runs named with it, made on
2026-12-19. Nothing here comes from a layout or from the model.

## Files
| file | kind | ports (in order) |
|---|---|---|
| cells/strobe_tx.sch | leaf | ck ck_b pad_p pad_n vdd vddq vss |
| cells/strobe_rx.sch | leaf | in_p in_n out out_b vdd vss |
| cells/delay_cell.sch | leaf | in out sel vdd vss |
| cells/delay_cell4.sch | leaf | in out sel vdd vss |
| cells/ck8buf.sch | leaf | in ck ck_b vdd vss |
| cells/clkdiv2.sch | leaf | ck q q_b vdd vss |
| spice/delay_line.sp | SPICE | in out code5 code4 code3 code2 code1 code0 vdd vss |
| spice/dqs_rx.sp | SPICE | pad_p pad_n code5 code4 code3 code2 code1 code0 ck8 ck8_b ck4 ck2 vdd vss |
| benches/strobe.py | sign-off command bench `strobe` | |

Symbols are written by tools/mksym.py (they say so). Each schematic is its one source, edited as a
schematic; its text block gives its topology and the reasons for its sizes. The
measurements are in icdqlink/strobe.py, tested by tests/test_strobe.py.

## Design in short
- strobe_tx: four-inverter buffer chains from the bench's ck, ck_b (2, 6, 16, 32 fins, weak
  keepers between the chains), N-over-N legs from vddq on each pad (pull-up nmos_slvt 96 fins,
  pull-down nmos_lvt 48 fins, 20 ohm each), into the receiver's 50 ohm to ground.
- The strobe's lines: the channel's strobe pair (spice/strobe_pair.sp), with pad_esd's
  200 fF at each of the four pads. (The first runs of this block used a stand-in of 40 lumped
  sections, 6.0 dB down at 8 GHz, before the strobe pair existed; it has been removed, and
  the figures below are from the strobe pair.)
- strobe_rx: 50 ohm to vss on each pad; each pad AC-coupled (30 fF) into an inverter held at its
  threshold by 10 kohm; a second pair of inverters with weak cross-coupled keepers; output
  inverters (out follows in_p). The pads' common mode never reaches a gate.
- delay_line: 18 inverting stages, binary by stage count (code0: one delay_cell, code1: two;
  code2 to code5: 1, 2, 4, 8 delay_cell4), code5's stages alternating with the others. A stage
  is three inverters; its two inner nodes each carry a transmission gate to a capacitor (delay_cell
  0.25 fF on 1-fin gates, one unit; delay_cell4 1.2 fF on 3-fin gates, four units). Loading two
  nodes of opposite edge keeps the duty cycle whatever the code; the third inverter keeps
  stages independent. Chosen over a thermometer decoder: no logic on the code path, 18 stages.
- ck8buf: an input inverter like a stage's, then an inverter path (to ck8_b) and a pass-gate path
  (to ck8) with weak keepers between them, drivers of 8 fins for the receive half's 10 fF each.
- clkdiv2: nine-transistor TSPC flip-flop with its output fed back, then output inverters.
  No reset: decks start it with `.ic` on its s3 net (see spice/dqs_rx.sp); the lane aligns its
  latency once.

## What other blocks get and must give
- ck8 and ck8_b: full swing at vdd, complementary; ck4 = ck8/2 from ck8's rising edge, ck2 =
  ck4/2 from ck4's rising edge. Loads assumed: 10 fF on each of ck8, ck8_b; 5 fF on each of
  ck4, ck2 (the bench's loads).
- The strobe's source: a complementary 0..vdd clock pair with about 10 ps edges behind
  100 ohm each into strobe_tx's ck, ck_b.
- The delay code: static CMOS levels (code5 first), each behind a series resistor.
- Decks that instantiate dqs_rx as X set `.ic v(X.xd4.s3)=0 v(X.xd2.s3)=0 v(X.xrx.cp)=0
  v(X.xrx.cn)={vdd}`; without it ngspice finds no operating point.

## The bench
`signoff sim signoff/icdqlink.toml strobe --corner CORNER` (the bench .includes
spice/delay_line.sp, spice/dqs_rx.sp, and the channel's spice/strobe_pair.sp and
spice/pad_esd.sp itself). One transient: 1.5 ns of warm-up for the receiver's AC
coupling, then codes 0 to 63 in turn, each held six periods, the last two measured. Delay is
taken from the source's differential crossing to ck8's rising crossing at vdd/2, modulo the
period and unwrapped by continuity from code to code; duty error is the worst |high time -
62.5 ps| of ck8 and ck8_b over every measured period; power is the mean from vdd and vddq over
the code sweep (strobe_tx with its buffers, strobe_rx, the line, ck8buf, both dividers and the
receive half's load capacitors).

## Figures (schematic)
From `signoff sim signoff/icdqlink.toml strobe --corner C` (2026-12-19, one corner a run;
9.4 minutes at tt); 64 codes in one transient each, on the channel's strobe pair
(spice/strobe_pair.sp) with the 200 fF pads (spice/pad_esd.sp).

| figure | tt | ss | ff | specification |
|---|---|---|---|---|
| delay_range_ps | 109.2 | 169.9 | 74.3 | at least 70 |
| delay_step_min_ps | 1.48 | 1.03 | 0.91 | at least 1 |
| delay_step_max_ps | 2.05 | 3.66 | 1.28 | at most 3 |
| duty_error_ps | 2.78 | 5.54 | 1.89 | at most 3 (stretch) |
| strobe_power_mw (vdd and vddq) | 1.86 | 1.43 | 2.44 | (none) |

Not met: the greatest step at ss (3.66 ps) and the least step at ff (0.91 ps). The step
changes by a factor of about 2.3 from ff to ss (the range does: 74 to 170 ps), and within one
corner the steps differ by a factor of about 1.4, so the ratio of the greatest step at ss to the
least at ff is about 4, where the rows allow 3. A fix needs steps more even within a corner
(the binary weights of delay_cell and delay_cell4 matched more closely); it is not made in this
release, and signoff/pending lists the two rows.
