# Transmit serializer: 8:4:2 TSPC tree, 8 GHz retiming, half-rate 2:1, clock buffers

One rail (H or L of a symbol) from the 2 Gb/s word bits d7..d0 to the 16 Gb/s rail q that
feeds the driver, with its copy q1 one unit interval later for the driver's FFE legs. A slice
has two rails; the six bench clocks enter through one clkbuf each, shared by both rails.

## Blocks and ports (port order = .subckt order)

| block | kind | ports |
|---|---|---|
| clkbuf | leaf | in out vdd vss |
| tspc_mux2 | leaf | d0 d1 ck ck_b q vdd vss |
| retime2 | leaf | d0 d1 ck ck_b q0 q1 vdd vss |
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
- retime2 (8 GHz): samples q0 and q1 at the falling edge of ck8; a0 leaves after that edge, a1
  after the next rising edge, half an 8 GHz period (one UI) apart.
- mux2_hr: a latch-mux. The main copy, (d0, d1) = (a0, a1), gives q; the copy with its inputs
  swapped, (a1, a0), gives q1 = q one UI later. That needs the UI offset between a0 and a1; two
  streams that change together cannot give it (docs/failures/tx-swapped-copy.md), which is why
  retime2 exists.

## Timing contract (what the level above must provide)

- Bench clocks ck2 (2 GHz), ck4 (4 GHz), ck8 (8 GHz) rise together (all three rise every
  500 ps); ck2_b, ck4_b, ck8_b are their inverses; each phase through its own clkbuf.
- The word d7..d0 is sampled at the falling edge of ck2: change it at the rising edge of ck2
  (250 ps of set-up and of hold to spare).
- d0 leaves first, d7 last. From the ck2 rising edge at which a word is applied to the start of
  the UI of its d0 on q: 875 ps plus the clkbuf and mux2_hr delays, 900 ps as read at the
  typical corner (896 ps fast, 908 ps slow: txser_latency_ps of the runs below). q1 is q one
  UI (62.5 ps) later.
- Loads: each output q, q1 drives the driver's input inverter (nmos_lvt nfin 4 and pmos_lvt
  nfin 4) and a wire. Each clkbuf input presents one inverter of 4n/6p fins.

## Bench

`benches/txser.py` fills `benches/txser.sp` and runs it: six bench clocks (PULSE, 10 ps edges,
50 ohm) into six clkbufs, both rails' word bits (PWL with 10 ps edges through 200 ohm,
PRBS7 from two starting states), each output loaded as above, the IP's supply apart from the
load inverters'. The deck starts from rest (docs/failures/tx-operating-point.md) and compares
nothing in its first three words. Under the sign-off: a command bench (`python3 benches/txser.py`
with cells clkbuf, tspc_mux2, retime2, mux2_hr); for design runs
`python3 benches/txser.py --design CORNER --words N`. What it prints is listed in the script's
docstring; its measurement code is icdqlink/serial.py, tested by tests/test_serial.py.

## Results (schematic netlists, estimated wire loads, no layout)

Run: `make design BENCH=txser CORNER=C` (a design run, `python3 benches/txser.py --corner C`, with
the design header of the locked corners and build/netlist/*.spice), 24 words a rail, 2026-12-19,
each corner once:

| figure | tt | ss | ff |
|---|---|---|---|
| txser_bits (four outputs) | 668 | 668 | 668 |
| txser_errors | 0 | 0 | 0 |
| txser_jitter_ps (peak-to-peak edge spread) | 2.44 | 4.55 | 2.05 |
| txser_edge_ps (slowest 20-80 % of q, q1) | 2.81 | 3.90 | 2.32 |
| txser_latency_ps | 899.9 | 907.5 | 895.6 |
| txser_power_uw (six clkbufs, two rails) | 193.2 | 171.5 | 232.8 |
| txser_clock_edge_ps (slowest of ck2, ck8) | 6.23 | 8.04 | 5.50 |
| txser_latch_margin_ps | 20.8 | 20.7 | 15.9 |
| txser_sample_margin_ps | 48.5 | 42.5 | 51.7 |

The power is 0.19 mW for both rails with their clock buffers at the typical corner, against
a plan of 3 mW. The edge spread left looked mostly intersymbol in a design run of 10 words (an
edge one UI after another earlier than one after a longer run); the bench does not print that
split, so it is not repeated here as a figure. Earlier versions (both retime2 flip-flops on
ck_b with 3-fin PMOS select branches; one inverter at each retime2 output; an 8n/12p clkbuf)
were left for more edge spread or too little latch margin; their runs were of cells the project
no longer holds, so their figures are not repeatable from it and are left out (the reasons
stand in each cell's text).

All are transistor-level transient runs of the schematic netlists (xschem, one {cwire*cscale}
on every net), not model figures and not layout. Margins are between 50 % crossings of data and
clock, before the sampling element's own set-up or hold. Not run: mismatch seeds (vt_sigma),
doubled wire loads, runs longer than the bit counts above, supply noise, and any layout.
