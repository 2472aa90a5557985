# Measurement code

The project's own measurements are the Python package `icdqlink` (numpy only); each module's
docstring gives its equations. Benches call them on waveforms that ngspice writes with
`wrdata` (read by `icdqlink.spice.read_wrdata`). Every function raises on a missing, garbled or
too short input (ValueError; `SpiceError` for files and runs), so a figure is never printed
from data that could not be measured.

| module | what it gives | row of the specification (Part 2) |
|---|---|---|
| `prbs.py` | `prbs7(n, seed)`: PRBS7, x^7 + x^6 + 1, Fibonacci LFSR; the seed is the register before the first output bit (bit k = a(n-1-k)) and is not itself output | lane: bits_checked, bit_errors |
| `pam3.py` | `encode`/`decode` (3 bits to 2 symbols), `to_rails`/`from_rails` (h, l) | lane: "coded as the logic codes them" |
| `eye.py` | `measure(t, v, ui, t_start, symbols)`: both PAM-3 eyes, the worst, best phases, mean levels; `align_start` for a rough arrival time | lane: eye_height_mv, eye_width_ps |
| `errors.py` | `align_and_count(sent, received, max_latency, warmup, bits)`: latency aligned once, then errors | lane: bit_errors, bits_checked |
| `energy.py` | `mean_power(t, v, i, t0, t1)`, `energy_pj_per_bit(P, 24e9)` | lane: energy_pj_per_bit |
| `worst.py` | `lowest`, `highest` (worst at the min or at the max, with its key or seed), `largest_step`, `smallest_step`, `worst_eye` | every worst-of figure |
| `lane.py` | the lane's stimulus (`pwl`, `word_streams`), decoding of the 2 GHz words (`sample`, `rx_symbols`, `align_symbols`), `find_symbol_timing` and `symbol_eye` (the eye over the checked symbols), and the first methods for the codes (`reference_codes`, `delay_code`) | lane: every figure |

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

## What was run
`python3 -m pytest -q tests/test_prbs.py tests/test_pam3.py tests/test_eye.py
tests/test_errors.py tests/test_energy.py tests/test_worst.py tests/test_spice.py` on
2026-12-18: 96 passed. The known answers are worked by hand: the PRBS7 bits from the
recurrence, and the eye from a synthetic PAM-3 waveform (levels 0/100/210 and 0/110/210 mV,
10 mV post-cursor, 40 ps raised-cosine edges) whose height (80 mV) and width (46.14 ps) follow
from the raised cosine's inverse; these are test signals, not figures of the design. The
`run()` tests run ngspice on a resistor divider. None of this code has yet been run on a
simulation of the IP's own circuits.
