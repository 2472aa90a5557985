# Transmit serializer: 8:4:2 TSPC tree, 8 GHz retiming, half-rate 2:1, clock buffers

One rail (H or L of a symbol) from the 2 Gb/s word bits d7..d0 to the 16 Gb/s rail q that
feeds the driver, with its copy q1 one unit interval later for the driver's FFE legs. A slice
has two rails; the six bench clocks enter through one clkbuf each, shared by both rails.

## Blocks and ports (port order = .subckt order)

| block | kind | ports |
|---|---|---|
| clkbuf | leaf | in out vdd vss |
| tspc_mux2 | leaf | d0 d1 ck ck_b q vdd vss |
| retime2 | leaf | d0 d1 ck ck_b q0 q1 r0 r1 vdd vss |
| mux2_hr | leaf | d0 d1 ck ck_b q vdd vss |
| ser8to2 | SPICE | d7 d6 d5 d4 d3 d2 d1 d0 ck2 ck2_b ck4 ck4_b q1 q0 vdd vss |
| tx_rail | SPICE | d7 d6 d5 d4 d3 d2 d1 d0 ck2 ck2_b ck4 ck4_b ck8 ck8_b q q1 vdd vss |

Each leaf's schematic is its one source, edited as a schematic: its text element gives its
topology, its devices (the building blocks: inverter, C2MOS clocked inverter, positive- and
negative-edge TSPC flip-flop) and the reasons for each size; the symbols are written by
tools/mksym.py (they say so). `make netlist` turns the schematics into build/netlist/NAME.spice.

## How it works

- tspc_mux2 (2 and 4 GHz): both inputs sampled at the falling edge of ck by a TSPC flip-flop
  each (one positive-edge on ck_b, one negative-edge on ck, so the two clock phases are loaded
  alike); d0 is shown during the next high phase, d1 (held by a latch) during the low phase.
  Every output edge follows a clock edge.
- ser8to2: four tspc_mux2 on ck2 with inputs (d0 d4) (d2 d6) (d1 d5) (d3 d7), two on ck4 with
  (ua ub) and (uc ud). Each stage samples the outputs of the one before half a period of its own
  clock after they change. q0 and q1 change together.
- retime2 (8 GHz, five TSPC flip-flops): samples ser8to2's q0 and q1 at the falling edge of
  ck8; a0 leaves after that edge, a1 after the next rising edge, half an 8 GHz period (one UI)
  apart. It takes a0 again at the rising edge (b0) and a1 again at the falling edge (b1): the
  same bits half a period later (the cell's ports q0, q1, r0, r1 are a0, a1, b0, b1 in tx_rail).
- mux2_hr: a latch-mux. The main copy, (d0, d1) = (a0, a1), gives q; the second copy,
  (d0, d1) = (b1, b0), gives q1 = q one UI later. That needs the UI offset between a0 and a1;
  two streams that change together cannot give it (docs/failures/tx-swapped-copy.md). Every
  latch of both copies closes half a period after its input changed (less the clock-to-output
  delay of the flip-flop that drives it) and half a period before it changes again, so no hold
  rests on a delay; the earlier retime2, which fed the second copy (a1, a0), lost its set-up at
  the slow corner with doubled wire load (docs/failures/lane-ss-wire2-transmitter.md).

## Timing contract (what the level above must provide)

- Bench clocks ck2 (2 GHz), ck4 (4 GHz), ck8 (8 GHz) rise together (all three rise every
  500 ps); ck2_b, ck4_b, ck8_b are their inverses; each phase through its own clkbuf.
- The word d7..d0 is sampled at the falling edge of ck2: change it at the rising edge of ck2
  (250 ps of set-up and of hold to spare).
- d0 leaves first, d7 last. From the ck2 rising edge at which a word is applied to the start of
  the UI of its d0 on q: 875 ps plus the clkbuf and mux2_hr delays, 900.8 ps as read at the
  typical corner (896.4 ps fast, 908.5 ps slow at the specification's wire load: txser_latency_ps
  of the runs below). q1 is q one UI (62.5 ps) later.
- Loads: each output q, q1 drives the driver's input inverter (nmos_lvt nfin 4 and pmos_lvt
  nfin 4) and a wire. Each clkbuf input presents one inverter of 4n/6p fins.

## Bench

`benches/txser.py` fills `benches/txser.sp` and runs it: six bench clocks (PULSE, 10 ps edges,
50 ohm) into six clkbufs, both rails' word bits (PWL with 10 ps edges through 200 ohm,
PRBS7 from two starting states), each output loaded as above, the IP's supply apart from the
load inverters'. The deck starts from rest (docs/failures/tx-operating-point.md) and compares
nothing in its first three words. Under the sign-off: a command bench (`python3 benches/txser.py`
with cells clkbuf, tspc_mux2, retime2, mux2_hr); for design runs
`python3 benches/txser.py --design CORNER --words N [--cwire C] [--max-step S]` (wire load in
farads, default the corner's 1.5e-16; largest time step, default 1 ps). What it prints is listed
in the script's docstring; its measurement code is icdqlink/serial.py and the bench's own
functions, tested by tests/test_serial.py.

The hand-offs it judges (both rails, each data net at the clock edge at which the element it
feeds samples or closes; 50 % crossings of the data net and of the buffered clock, before that
element's own set-up or hold time):

| hand-off | data nets | clock edge | element |
|---|---|---|---|
| word | d0..d7 (bench) | ck2 falling | ser8to2's 8:4 tspc_mux2 |
| tree | ua ub uc ud | ck4 falling | ser8to2's 4:2 tspc_mux2 |
| sample | s0 s1 | ck8 falling | retime2's f0, f1 |
| retime | t1; a0; a1 | ck8 rising; rising; falling | retime2's f2; f3; f4 |
| main | a0; a1 | ck8 rising; falling | main mux2_hr's d0 and d1 latches |
| swap | b1; b0 | ck8 rising; falling | one-UI-later mux2_hr's d0 and d1 latches |

f3 and f4 take a0 and a1 at the edges at which the main latches close, so the retime set-up
equals the main set-up in the runs below. The design target is a quarter of a UI (15.6 ps) of
set-up and of hold at every hand-off, at every corner and both wire loads.

## Results (schematic netlists, estimated wire loads, no layout)

Runs: `python3 benches/txser.py --design C --cwire W` (a design run, the same as `make design
BENCH=txser CORNER=C ARGS="--cwire W"`, with the design header of the locked corners, cwire
replaced by W, and build/netlist/*.spice), 24 words a rail (668 bits compared over the four
outputs), largest time step 1 ps, 2026-12-19, each point once. C is tt, ss or ff; W is the
specification's wire load, 0.15 fF (1.5e-16), or twice it, 0.3 fF (3e-16).

### The serializer as it stands (retime2 with five flip-flops)

| figure | tt 0.15 fF | tt 0.30 fF | ss 0.15 fF | ss 0.30 fF | ff 0.15 fF | ff 0.30 fF |
|---|---|---|---|---|---|---|
| txser_errors (of 668) | 0 | 0 | 0 | 0 | 0 | 0 |
| txser_jitter_ps | 2.94 | 3.92 | 4.61 | 6.67 | 2.45 | 3.09 |
| txser_edge_ps | 2.81 | 3.13 | 3.91 | 4.54 | 2.32 | 2.46 |
| txser_latency_ps | 900.8 | 903.6 | 908.5 | 913.6 | 896.4 | 898.1 |
| txser_power_uw | 219.8 | 265.2 | 195.0 | 244.0 | 264.2 | 305.2 |
| txser_clock_edge_ps | 6.23 | 6.37 | 8.04 | 8.26 | 5.50 | 5.54 |
| txser_word_setup_ps | 262.7 | 263.2 | 266.1 | 267.0 | 260.9 | 261.2 |
| txser_word_hold_ps | 236.8 | 236.4 | 233.4 | 232.6 | 238.7 | 238.4 |
| txser_tree_setup_ps | 107.8 | 104.0 | 101.0 | 94.1 | 111.4 | 109.2 |
| txser_tree_hold_ps | 135.1 | 136.9 | 138.0 | 140.9 | 133.3 | 134.3 |
| txser_sample_setup_ps | 48.8 | 45.0 | 42.8 | 36.0 | 52.0 | 49.8 |
| txser_sample_hold_ps | 70.3 | 71.9 | 72.3 | 75.2 | 68.9 | 69.8 |
| txser_retime_setup_ps | 44.0 | 39.0 | 36.7 | 28.7 | 48.1 | 45.1 |
| txser_retime_hold_ps | 70.9 | 73.1 | 74.9 | 78.8 | 68.8 | 70.1 |
| txser_main_setup_ps | 44.0 | 39.0 | 36.7 | 28.7 | 48.1 | 45.1 |
| txser_main_hold_ps | 73.1 | 75.1 | 76.1 | 79.5 | 71.1 | 72.3 |
| txser_swap_setup_ps | 44.7 | 39.8 | 37.7 | 30.4 | 48.7 | 45.7 |
| txser_swap_hold_ps | 72.7 | 74.7 | 76.2 | 79.6 | 70.6 | 71.7 |
| txser_sim_cpu_s | 223.9 | 237.5 | 224.1 | 210.4 | 230.0 | 229.8 |

Every hand-off holds at least 28.7 ps of set-up and 68.8 ps of hold at every point (the
target, a quarter UI, is 15.6 ps); the least is the set-up of a0 and a1 into the main mux2_hr
(and into f3, f4) at ss with 0.3 fF. The latency is that of the cell before plus 0.8 to
1.0 ps (below). Time step: the run at ss with 0.3 fF again with `--max-step 5e-13` gave every hand-off
figure, the errors and the latency the same to the printed digit (txser_main_setup_ps 28.7,
txser_swap_setup_ps 30.4; edge 4.46 ps against 4.54 ps), so halving the step moves the
least margin by less than 0.05 ps, against its 13 ps above the target (ngspice CPU 318 s
against 210 s).

The power is 0.22 mW for both rails with their clock buffers at the typical corner, against
a plan of 3 mW (0.19 mW before the change: three flip-flops more a rail). The edge spread grew
by 0.06 to 0.50 ps against the cell before at the points where both ran without errors; ck_b
carries 27 fins of retime2's clocked gates and ck 19 (before: 10 and 13). A reading of the
tt 0.15 fF run's waveforms outside the bench (the phases of q's edges after rising and after
falling edges of ck8 taken apart) put the two within 0.2 ps of each other, so the spread is not
a difference between the two half periods; the bench prints no such split, so it is no figure
here. The edge spread left looked mostly intersymbol in an earlier design run of 10 words (an
edge one UI after another earlier than one after a longer run).

### Before the change (retime2 with two flip-flops, a latch and slow inverter chains)

The same commands on the cell that fed the one-UI-later mux2_hr the main pair swapped,
(d0, d1) = (a1, a0), the serializer bench as it stands but with that cell's hand-offs: retime
was t1 into the C2MOS latch that gave a1 (closing at the falling edge of ck8, from which t1
changes), swap was a1 at the rising edge and a0 at the falling edge.

| figure | tt 0.15 fF | tt 0.30 fF | ss 0.15 fF | ss 0.30 fF | ff 0.15 fF | ff 0.30 fF |
|---|---|---|---|---|---|---|
| txser_errors (of 668) | 0 | 0 | 0 | 83 | 0 | 0 |
| txser_jitter_ps | 2.44 | 3.50 | 4.55 | 28.13 | 2.05 | 2.70 |
| txser_edge_ps | 2.81 | 3.12 | 3.90 | 5.66 | 2.32 | 2.46 |
| txser_latency_ps | 899.9 | 902.7 | 907.5 | 912.6 | 895.6 | 897.3 |
| txser_power_uw | 193.2 | 231.9 | 171.5 | 210.9 | 232.8 | 267.7 |
| txser_clock_edge_ps | 6.23 | 6.37 | 8.04 | 8.26 | 5.50 | 5.54 |
| txser_word_setup_ps | 262.7 | 263.2 | 266.1 | 267.0 | 260.9 | 261.2 |
| txser_word_hold_ps | 236.8 | 236.4 | 233.4 | 232.6 | 238.7 | 238.4 |
| txser_tree_setup_ps | 107.8 | 104.0 | 101.0 | 94.1 | 111.4 | 109.2 |
| txser_tree_hold_ps | 135.1 | 136.9 | 138.0 | 140.9 | 133.3 | 134.3 |
| txser_sample_setup_ps | 48.5 | 44.7 | 42.5 | 35.6 | 51.7 | 49.6 |
| txser_sample_hold_ps | 70.6 | 72.3 | 72.8 | 75.6 | 69.2 | 70.1 |
| txser_retime_setup_ps | 109.3 | 105.4 | 102.8 | 95.7 | 112.8 | 110.7 |
| txser_retime_hold_ps | 8.8 | 11.0 | 12.3 | 16.2 | 6.8 | 8.1 |
| txser_main_setup_ps | 33.1 | 23.6 | 20.7 | 4.7 | 40.1 | 34.5 |
| txser_main_hold_ps | 83.3 | 90.2 | 91.9 | 103.8 | 78.4 | 82.3 |
| txser_swap_setup_ps | 95.4 | 85.8 | 83.5 | 67.3 | 102.3 | 96.7 |
| txser_swap_hold_ps | 20.8 | 27.7 | 28.9 | 41.1 | 15.9 | 19.9 |
| txser_sim_cpu_s | 200.3 | 170.6 | 166.0 | 199.8 | 177.6 | 179.1 |

The main set-up and the swap hold share one delay (retime2's own, from a ck8 edge to a0, a1):
the swap hold is that delay at its shortest and the main set-up half a period less it at its
longest (the two sum to 46 to 56 ps), so a slower corner or a heavier wire moves margin from
one to the other, and at ss with 0.3 fF the set-up was 4.7 ps and 83 bits of 668 were wrong.
The latch inside the cell had a hold of 6.8 to 16.2 ps, less than a quarter UI at every point
but ss with 0.3 fF, for a like reason (its input changed a flip-flop's delay after it closed).

Earlier versions (both retime2 flip-flops on ck_b with 3-fin PMOS select branches; one
inverter at each retime2 output; an 8n/12p clkbuf) were left for more edge spread or too little
latch margin; their runs were of cells the project no longer holds, so their figures are not
repeatable from it and are left out (the reasons stand in each cell's text).

All are transistor-level transient runs of the schematic netlists (xschem, one {cwire*cscale}
on every net), not model figures and not layout. Margins are between 50 % crossings of data and
clock, before the sampling element's own set-up or hold. Not run: mismatch seeds (vt_sigma),
runs longer than the bit counts above, supply noise, and any layout.
