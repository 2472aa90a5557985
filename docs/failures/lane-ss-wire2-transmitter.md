# lane: at ss with doubled wire load the transmitter sent wrong symbols (fixed; the lane still counts errors there)

**What did not work.** `signoff sim signoff/icdqlink.toml lane --corner ss` runs the slow
corner twice, with the specification's wire load (cwire = 0.15 fF) and doubled (0.3 fF). The
first decoded all 264 payload bits without error. The second counted 100 bit errors in 264,
and its eye came out negative. In release 0.2 the lane ran there on the codes that the logic
finds on the model (the training's fine pass, docs/training.md): `signoff sim
signoff/icdqlink.toml lane --corner ss --at cwire=3e-16` and the CI run at 38baeb3 both counted
108 bit errors (89 symbol errors) in 264, eye closed (-116.9 mV), at ZQ 20 19 20 19, references
24 23 37 38, delay 16, FFE 3. In the doubled-load run's training transient of release 0.1, the
sending pad (slice A's, before the channel) sampled at its symbol centres gave 15 wrong symbols
of 48 against the PRBS7 symbols sent, where the run at the specification's load gave none.

**Cause.** The serializer's hand-off from retime2 into the main mux2_hr of each rail. The
one-UI-later mux2_hr (the driver's FFE input q1) took the same two streams a0, a1 as the main
one, swapped: its latches closed on the ck8 edge that launched their next input, so their hold
was retime2's own clock-to-output delay, which two 1-fin inverters before each output made long
on purpose, and the main latches' set-up was half an 8 GHz period less that delay. The delay
follows the wire load, so no sizing of the chain held a quarter UI at every corner. The
serializer bench, extended to print the set-up and hold of every hand-off and to take the wire
load (`python3 benches/txser.py --design C --cwire W`, 668 bits, 2026-12-19; the whole table in
docs/tx_serializer.md, "Before the change"):

| retime2 as it was | tt 0.15 fF | tt 0.3 fF | ss 0.15 fF | ss 0.3 fF | ff 0.15 fF | ff 0.3 fF |
|---|---|---|---|---|---|---|
| txser_errors (of 668) | 0 | 0 | 0 | 83 | 0 | 0 |
| txser_main_setup_ps | 33.1 | 23.6 | 20.7 | 4.7 | 40.1 | 34.5 |
| txser_swap_hold_ps (the delay) | 20.8 | 27.7 | 28.9 | 41.1 | 15.9 | 19.9 |
| txser_retime_hold_ps (its inner latch) | 8.8 | 11.0 | 12.3 | 16.2 | 6.8 | 8.1 |

The inner latch that gave a1 had a like race: it closed at the falling edge of ck8, from which
its input changed one flip-flop's delay later.

**Fix.** retime2 gives the one-UI-later mux2_hr a pair of its own: five TSPC flip-flops, a0 and
a1 as before (s0, s1 taken at the falling edge; a1 taken again at the rising edge), and b0 = a0
taken again at the rising edge, b1 = a1 taken again at the falling edge; that mux2_hr takes
(d0, d1) = (b1, b0). Each latch of both muxes now closes half a period after its input changed,
less one flip-flop's delay, and half a period before it changes again: no hold rests on a delay,
and the slow inverters and the inner latch are gone. q1 is still q one UI later and the
latency is unchanged (both muxes' output edges follow ck8). tx_rail wires the new pair (ports
unchanged); the lane gains 38 transistors and 26 wire capacitors (two rails). The same runs
after the change (docs/tx_serializer.md, "The serializer as it stands"):

| retime2 with five flip-flops | tt 0.15 fF | tt 0.3 fF | ss 0.15 fF | ss 0.3 fF | ff 0.15 fF | ff 0.3 fF |
|---|---|---|---|---|---|---|
| txser_errors (of 668) | 0 | 0 | 0 | 0 | 0 | 0 |
| least set-up of any hand-off (ps) | 44.0 | 39.0 | 36.7 | 28.7 | 48.1 | 45.1 |
| least hold of any hand-off (ps) | 70.3 | 71.9 | 72.3 | 75.2 | 68.8 | 69.8 |
| txser_latency_ps | 900.8 | 903.6 | 908.5 | 913.6 | 896.4 | 898.1 |

(latency before: 899.9, 902.7, 907.5, 912.6, 895.6, 897.3 ps). Halving the time step at the
worst point (ss 0.3 fF, `--max-step 5e-13`) left every margin the same to 0.1 ps.

**The lane after the fix.** `signoff sim signoff/icdqlink.toml lane --corner ss --out
build/signoff/ser_ss` (both wire loads at ss, schematic netlists, 264 payload bits checked of
360 simulated each, 2026-12-19; 13 min 52 s wall, 1716 s CPU for the whole command):

| figure | ss, 0.15 fF | ss, 0.3 fF |
|---|---|---|
| bit_errors (of 264) | 0 | 94 |
| symbol_errors | 0 | 70 |
| eye_height_mv | 36.69 | 34.20 |
| eye_width_ps | 29.06 | 27.77 |
| energy_pj_per_bit | 0.1295 | 0.1383 |
| sim_cpu_s_per_bit | 2.157 | 1.892 |
| lane_sim_cpu_s | 776.5 | 681.0 |
| codes: ZQ; references; delay; FFE | 20 19 20 19; 21 20 38 39; 17; 1 | 20 19 20 19; 24 23 37 38; 16; 3 |

At the specification's load the figures are those of release 0.2 within 0.2 mV and 0.2 ps
(36.9 mV, 29.2 ps). With doubled load the eye at slice B's pad, measured on the symbols sent, is
now open (34.2 mV, 27.8 ps, against -116.9 mV before): the transmitter sends the right symbols.
The bit errors left are on the receiving side: docs/failures/lane-ss-wire2-receiver.md.
