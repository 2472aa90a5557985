# Measurement code

The project's own measurements are the Python package `icdqlink` (numpy; the corner table
reads the locked limits with Python's tomllib); each module's docstring gives its equations.
Benches call them on waveforms that ngspice writes with `wrdata` (read by
`icdqlink.spice.read_wrdata`). Every function raises on a missing, garbled or too short input
(ValueError; `SpiceError` for files, runs and waveforms), so a figure is never printed from
data that could not be measured.

Each measurement has one helper, which every bench and module calls:

| measurement | the one helper | callers |
|---|---|---|
| a level crossing (time, sense) | `waveform.crossings(t, v, level, rising)` | lane.crossings, serial, strobe, benches txser, strobe, slicer_timing |
| a supply's mean power | `energy.mean_power(t, v, i, t0, t1)`, with ngspice's sign (i < 0 for a source that delivers) | benches lane, driver, strobe, txser, rx_pattern |
| latency alignment of a received stream | `errors.align(sent, received, latencies, first, count)` | lane.align_symbols (the lane bench), benches txser, rx_pattern |
| the receiver's output table (which q carries which symbol's low and high bit) | `lanefig.LOW_Q`, `lanefig.HIGH_Q`, read by `lanefig.decode_words` | rx.word_symbols (bench rx_pattern), the lane bench |
| `MEAS name value` lines of a deck's control block | `model.decks.measures(log)` | the model's block simulations, bench driver |
| the corners (supplies, temperature, passive spread) | `spice.corners()`, read from the locked limits' `[[corner]]` entries; `spice.design_header(corner)` for runs outside the sign-off | benches rxdeck (refdac, slicer, slicer_timing, rx_padcap, rx_pattern), txser, plot_channel |

| module | what it gives | row of the specification (Part 2) |
|---|---|---|
| `prbs.py` | `prbs7(n, seed)`: PRBS7, x^7 + x^6 + 1, Fibonacci LFSR; the seed is the register before the first output bit (bit k = a(n-1-k)) and is not itself output | lane: bits_checked, bit_errors |
| `pam3.py` | `encode`/`decode` (3 bits to 2 symbols), `to_rails`/`from_rails` (h, l) | lane: "coded as the logic codes them" |
| `eye.py` | `measure(t, v, ui, t_start, symbols)`: both PAM-3 eyes, the worst, best phases, mean levels; `align_start` for a rough arrival time (a phase within one UI, not a latency) | lane: eye_height_mv, eye_width_ps |
| `errors.py` | `align` (above) | lane: the latency that bit_errors is counted at |
| `energy.py` | `mean_power` (above), `energy_pj_per_bit(P, 24e9)` | lane: energy_pj_per_bit |
| `lanefig.py`, the energy split | each block group's energy at its rail from its 0 V sense source (`PARTS`, `PAD_PARTS`, `split_energy`, `split_figures`: the parts of each supply add up to it, the termination and the equaliser as what they dissipate, part of the driver's vddq share), the remainder against energy_pj_per_bit failing beyond 0.1 % (docs/energy.md) | lane: energy_pj_per_bit's split, printed, not judged |
| `lane.py`, the deck written out | `subckt`, `expand`, `expand_deck`: an instance card replaced by its subcircuit's own body, nodes and blocks named as ngspice names them inside the instance, each block's supply pin behind its part's sense source (ngspice 45's `.probe` reaches only top-level instances) | lane: the split |
| `waveform.py` | `crossings` (above) | every edge time |
| `worst.py` | `lowest`, `highest` (worst at the min or at the max, with its key or seed), `largest_step`, `smallest_step`, `worst_eye` | every worst-of figure |
| `lane.py` | the lane's stimulus (`pwl`, `word_streams`), sampling and aligning the 2 GHz words (`sample`, `align_symbols`), `find_symbol_timing` and `symbol_eye` (the eye over the checked symbols), and the first methods for the codes (`reference_codes`, `delay_code`) | lane: every figure |
| `lanefig.py` | the lane's figure assembly: the words sampled on the receiving slice's word clock ck2i (`sample_words`), decoded with the receiver's table (`decode_words`, LOW_Q, HIGH_Q), errors at the aligned latency (`count_errors`), the checked window, the supplies and the energy per bit (`checked_window`, SUPPLIES, `supply_energy`, `energy_pj_per_bit`), the segments (`plan_segments`, `stitch`), the slow nodes' settling; benches/lane.py's `lane_figures` calls them on its records | lane: bit_errors, bits_checked, eye_height_mv, eye_width_ps, energy_pj_per_bit |
| `drvmeas.py` | `rlm_pct`, `output_resistance`, `output_capacitance` | driver: zout_*_ohm, rlm_pct |
| `zq.py` | the four-point ZQ calibration on the transistor replica (`calibrate`, `sar`, `read_decision`) | driver, lane: the codes |
| `rx.py` | the reference DAC's figures, slicer decisions and trim, one word's levels on lanefig's table (`word_symbols`) | refdac, slicer |
| `strobe.py` | the delay of each code, its unwrapping and steps, the duty error | strobe |
| `serial.py` | the serializer's PRBS7 stimulus, edge phase and spread, sampling, transitions, margins | the txser design bench |
| `spice.py` | running ngspice (every log checked), reading `wrdata`, the corner table, the kit's files under `$PDK_ROOT` | every bench |

## Conventions
- PAM-3 code: the middle-middle pair (1, 1) is never sent; the other eight pairs carry a 3-bit
  Gray cycle round it, so one level's error in one symbol flips one bit:
  000 (0,0), 001 (0,1), 011 (0,2), 010 (1,2), 110 (2,2), 111 (2,1), 101 (2,0), 100 (1,0),
  b2 and s0 first in time. (1, 1) decodes to 000 and is counted. The rail pair (0, 1) is never
  sent; it turns on pull-up group B and pull-down group D, so it drives the middle level and is
  read as symbol 1 (and counted).
- Eye: `t_start` is when the first checked symbol's start (its crossing) reaches the node;
  each eye's height is its largest opening over phase, its width the longest run of phases open
  at its own threshold, with interpolated ends. The worst eye is the one of smaller height.
- Power: ngspice's `i(vsource)` is negative when the source delivers power;
  `mean_power` returns the power delivered, positive for a supply feeding the circuit.
- Crossings: a sample counts as above a level only when it is greater; a crossing is
  interpolated linearly between the two samples on either side.
- Alignment: `align` compares the same sent symbols at every latency tried, leaves out a
  latency at which they do not fit in the received record, and keeps the first latency given on
  a tie; a comparison of every received symbol is the same call with the streams exchanged.
- Design runs outside the sign-off need `PDK_ROOT` (there is no default): the model cards and
  the BSIM-CMG OSDI library are taken from under it, and a missing one fails with its reason.

## What was run
`python3 -m pytest -q tests` on 2026-12-21 (branch p21-energy, with the lane's energy split and
its tests, tests/test_energy_split.py): 875 passed in 117 s.
`make test` (`python3 -m pytest -q tests`) on 2026-12-20: 537 passed in 209 s, every test of the package,
of the model and of the benches' measurement code. Each known answer is derived from the test
signal's own definition, not from the code under test: the PRBS7 bits step by step from the
recurrence (written out in tests/cases/prbs7_first_bits.txt), the eye from a synthetic PAM-3
waveform (levels 0/100/210 and 0/110/210 mV, 10 mV post-cursor, 40 ps raised-cosine edges)
whose height (80 mV) and width (46.14 ps) follow from the raised cosine's inverse, the ZQ
search on a synthetic replica whose codes are known; these are test signals, not figures of the
design. The lane bench's own figure assembly (benches/lane.py, `lane_figures`) is tested on
synthetic records of its own two segments (tests/test_lane_bench.py): words that decode only
when sampled on ck2i with the receiver's table, one symbol a level off in the second segment
(one bit, one symbol), a pad waveform with a known lower (80 mV) and upper (120 mV) eye, and
every supply of the deck drawing a current of its own that grows in time, so that the energy
is that of every supply at its rail over the checked window: without the strobe path's three
supplies it would be 62 % lower, with the window halved 26 % lower, with the rails exchanged
23 % lower, each far outside the test's 0.2 %.
The `run()` tests run ngspice on a resistor divider and on decks that must fail (an unknown
subcircuit, an undefined parameter, a failed measure). On the IP's own circuits this code runs
inside the benches: the figures in the block notes (docs/driver.md, docs/receive.md,
docs/strobe.md, docs/tx_serializer.md, docs/channel.md) name the runs that made them.
