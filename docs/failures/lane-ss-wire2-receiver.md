# lane: at ss with doubled wire load the receiver read ones that were not sent (fixed)

**What did not work.** `signoff sim signoff/icdqlink.toml lane --corner ss --out
build/signoff/ser_ss` (schematic netlists, one-segment lane, 2026-12-19), the run with cwire =
0.3 fF: 94 bit errors (70 symbol errors) in 264 bits, though the eye at slice B's pad, measured
on the symbols sent, was open (34.2 mV, 27.8 ps; levels 52, 108 and 163 mV). The run at 0.15 fF
beside it had no error. Codes (the logic on the model): ZQ 20 19 20 19, references 24 23 37 38,
delay 16, FFE 3. Every error was a decision read high: of the 176 checked symbols, 62 zeros, 46
ones and 68 twos were sent and 14, 40 and 122 read; no output was unresolved, no symbol a
bubble, and not one decision read 0 where 1 was sent.

**How it was traced.** Design runs outside the project: copies of that run's deck (its
lane_seg0 folder at both wire loads, unchanged but for extra `.save` and `wrdata` nodes inside
dq_rx and a transient cut to 6.1 ns), whose waveforms were read hand-off by hand-off, and the
receive half's own bench, benches/rx_pattern.py, which now takes the wire load (`--cwire`) and
prints the set-up and hold of every hand-off inside dq_rx (icdqlink.rx.handoff_margins: vdd/2
crossings of data and clock, the least over every sampling edge of the run, before the
flip-flop's own set-up and hold). A TSPC flip-flop (tspc_dff) that misses its set-up on a
falling input keeps a 1 (x has not risen when the clock does), and one that misses its hold on
a rising input reads a 1 (x falls while y is still discharging): both faults give false ones
only, as the lane saw. The slicers themselves decided right: in the lane copy at 0.3 fF every
decision of the 6.1 ns (36 a slicer, the latch's outputs 45 ps after its evaluation) matched the
pad against its reference at the evaluation (the least |pad - reference| 11.7 mV), every latch
output held that decision, and none crossed vdd/2 twice in a cycle. Two hand-offs failed.

1. **The odd slicers into their retiming flip-flops.** Slicers 1 and 3 evaluate at ck8's falling
   edge, and their retiming flip-flops took them on ckr, one inverter from ck8_b, 62 ps later. At
   ss with 0.3 fF a falling decision (the NAND latch's q falls only after q_b has risen: two gate
   delays) crossed vdd/2 about 50 ps after the evaluation (40 ps at 0.15 fF), so the flip-flop had
   10 to 15 ps of set-up, and in the lane copy every falling odd decision of the 6 ns was lost
   (9 of 36 on each odd slicer, each with 9.9 to 15.1 ps of set-up; at 0.15 fF the set-up was 21 ps
   and none was lost). The even slicers have about 80 ps to their shift clock ckd (three
   inverters from ck8): 32 ps of set-up at ss with 0.3 fF, no loss.
2. **The shift registers into the word flip-flops.** The word flip-flops took s3..s0 of each 1:4
   on ck2i, the strobe path's ck2 through two inverters. dq_rx was written for ck2 rising 20 to
   60 ps after ck8's rising edge; in the lanes it rises 35.5 ps after it at ff, 45.9 at tt and
   64.6 at ss with 0.15 fF, and 43.2, 59.2 and 87.3 ps with 0.3 fF (rck2 against rck8 in the lane
   runs' saved waveforms, lane_seg*/lane_waves.txt: the failing run at ss and the runs below,
   whose strobe path is the same; at ss 87.3 ps in both). At ss with
   0.3 fF ck2i rose 111.7 ps after ck8's rising edge, when the shift registers (ckd at 90.9 ps,
   then a clock-to-q) were moving: 1.5 to 2.7 ps of set-up and 13 to 14 ps of hold in the lane
   copy. This one hit the even slicers' words as well, which is why the errors fell on both
   parities.

The same two faults in the receive half's bench at ss with 0.3 fF (`python3
benches/rx_pattern.py --corner ss --cwire 3e-16 --ck2-delay D`, the cells before the change,
64 symbols checked each):

| ck2 delay | symbol errors | odd set-up (ps) | word set-up / hold (ps) |
|---|---|---|---|
| 40 ps | 9 | 12.9 | 66.3 / 41.2 |
| 87 ps (the lane's) | 25 | 12.9 | 4.4 / 9.7 |

The strobe delay code (16) and the references were not the cause: at 0.3 fF rck8's edges sit
about 3.9 ps earlier against the pad's eye than at 0.15 fF, well inside the 27.8 ps eye, and the
slicers' decisions were right.

**Fix.** Two changes in the receive half, no weaker part anywhere:
- rx_ckbuf: ckr, the odd slicers' retiming clock, is ck8_b through three inverters (2+2, 2+2,
  3+3 fins), the same phase as the shift clock ckd half a cycle later, so the odd slicers get as
  long as the even ones (about 80 ps from their evaluation) and the retimed bit still has half a
  cycle less a clock-to-q into its 1:4. A new output, ckt (one 2+2 inverter from ck8_b, rising at
  ck8's rising edge), clocks the next change.
- dq_rx: a tspc_dff (xrk) retimes ck2 on ckt; rx_ckbuf's two-inverter buffer takes its output,
  so ck2i rises a fixed time (a flip-flop and two inverters) after a rising edge of ck8, midway
  between two moves of the shift registers, whatever the dividers' delay. xrk itself has the
  whole ck8 cycle for ck2: in the bench 45.9 ps of set-up with ck2 at 87 ps and 32.9 ps with ck2
  at 100 ps (ss, 0.3 fF), 31.3 ps of hold with ck2 at 36 ps (ff, 0.15 fF); with ck2 at 20 ps, the
  low end of the delay dq_rx was first written for and below any lane's, its hold is 14.5 ps at
  tt and 15.3 ps at ff (no error, but under a quarter UI). The outputs q15..q0 now change about
  120 to 140 ps after ck2's rising edge at the lanes' divider delays (before, a buffer and a
  clock-to-q after it) and still hold for the rest of the 2 GHz cycle; the logic registers them
  at ck2's next rising edge.
The load on ck8_b is unchanged (8 fins: 2+2 and 2+2 in place of 4+4); ck2 now sees one 2+2
inverter; the receive half gains 17 transistors (six in rx_ckbuf, eleven in xrk) and 10 wire
capacitors, and about 9 uW at tt (5 % of its power: docs/receive.md).

**After the fix.** The hand-off margins at every corner and wire load, each at the ck2 delay
that the lane has there: docs/receive.md, "Hand-off margins". At ss with 0.3 fF the least is
29.5 ps (the odd slicers' set-up), against 4.4 ps before.

`signoff sim signoff/icdqlink.toml lane --corner ss --out build/signoff/rx2_ss_fix` (schematic
netlists, two segments, 264 payload bits checked of 432 simulated at each load, 2026-12-19;
11 min 11 s wall for the whole command, both loads side by side):

| figure | ss, 0.15 fF | ss, 0.3 fF |
|---|---|---|
| bit_errors (of 264) | 0 | 0 |
| symbol_errors | 0 | 0 |
| eye_height_mv | 37.316 | 34.194 |
| eye_width_ps | 29.389 | 27.721 |
| energy_pj_per_bit | 0.13008 | 0.14045 |
| lane_sim_cpu_s | 1106.8 | 1071.8 |
| latency_symbols | 27 | 24 |
| codes: ZQ / references / delay / FFE | 20 19 20 19 / 21 20 38 38 / 17 / 1 | 20 19 20 19 / 24 23 37 38 / 16 / 3 |

The eye heights are the transmit side's and the channel's (below the 40 mV row at both loads,
as before the change); the eye at 0.3 fF is the one the failing run measured (34.2 mV, 27.8 ps).
The energy was 0.129516 and 0.138347 pJ/bit in the failing run (one segment): 0.4 % and 1.5 %
more now.

The other corners with the fix, `signoff sim signoff/icdqlink.toml lane --corner C --out
build/signoff/rx2_C_fix` (the same settings; C = tt: 9 min 4 s wall; ff: 9 min 12 s):

| figure | tt, 0.15 fF | tt, 0.3 fF | ff, 0.15 fF | ff, 0.3 fF |
|---|---|---|---|---|
| bit_errors (of 264) | 0 | 0 | 0 | 0 |
| symbol_errors | 0 | 0 | 0 | 0 |
| eye_height_mv | 40.068 | 39.347 | 35.644 | 34.860 |
| eye_width_ps | 32.784 | 32.315 | 32.453 | 32.620 |
| energy_pj_per_bit | 0.15798 | 0.16832 | 0.19065 | 0.20300 |
| lane_sim_cpu_s | 971.45 | 976.38 | 969.63 | 956.75 |
| codes: ZQ / references / delay / FFE | 13 12 12 11 / 18 18 35 35 / 27 / 1 | 13 12 12 11 / 18 18 35 35 / 41 / 1 | 9 7 8 8 / 16 15 31 31 / 18 / 1 | 9 7 8 7 / 16 16 31 31 / 52 / 1 |

The ck2 delays of the hand-off table in docs/receive.md are read from these runs' waveforms
(rck2 against rck8: 45.9 and 59.2 ps at tt, 64.6 and 87.3 at ss, 35.5 and 43.2 at ff). The
eye heights below 40 mV (ss at both loads, tt at 0.3 fF, ff at both) are measured at the pad,
whose load this change leaves as it was (at ss with 0.3 fF the eye is the failing run's). Not run: mismatch seeds, supply noise, runs longer than
these bit counts, and any layout. Every figure here is from the schematic netlists (xschem leaves, hand-written SPICE
levels, one {cwire*cscale} on every net), not from the model and not from a layout.
