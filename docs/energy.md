# The lane's energy per bit, split by block and supply

The lane bench (benches/lane.py, benches/lane.sp; schematic, transistor level in ngspice) prints
`energy_pj_per_bit`, the row `energy` of the specification (Part 2, row lane): the mean power
that every supply delivers over the checked window, divided by 24 Gb/s, to the sending slice's
transmit half and the receiving slice's receive half (the idle halves' own blocks, which also
draw power, are not in the lane: of each idle half only what touches its pad is there) and to
the strobe path carrying one receive half (a byte's carries eight). Beside it, for the record and for the datasheet, it prints that energy split
by block and by supply. No row reads these names: they are printed, not judged. They fail the
bench only where they do not add up (below).

## The names printed

Every figure is in pJ per payload bit, over the same checked window and the same 24 Gb/s as
`energy_pj_per_bit`.

| name | what it holds |
|---|---|
| `energy_driver_vdd_pj_per_bit` | the sending driver at vdd: its input buffers, FFE selectors and pre-drivers (spice/driver.sp, part `a_driver`) |
| `energy_driver_vddq_pj_per_bit` | the sending driver's legs at vddq (`a_driver_q`), and the receiving slice's idle pull-up legs, off (`b_legs_q`, leakage) |
| `energy_serializer_vdd_pj_per_bit` | the transmit half's two tx_rail (8:4, 4:2, retiming, half-rate 2:1; `a_serializer`) |
| `energy_receiver_vdd_pj_per_bit` | the receiving slice's reference DACs (`b_dac`), four slicers (`b_slicers`), retiming flip-flops and four 1:4 (`b_deser`), and the sending slice's idle slicers, held in reset (`a_slicers`) |
| `energy_receiver_vddq_pj_per_bit` | the reference DACs' ladders (`b_dac_q`) |
| `energy_strobe_vdd_pj_per_bit` | the strobe transmitter (`st_tx`), and dqs_rx's receiver (`st_rx`), delay line (`st_delay`), clock buffer ck8buf (`st_ck8buf`) and two dividers (`st_div`) |
| `energy_strobe_vddq_pj_per_bit` | the strobe transmitter's output stage (`st_tx_q`) |
| `energy_clocks_vdd_pj_per_bit` | the transmit half's six clock buffers, through which every bench clock enters (`a_clkbuf`), and the receive half's rx_ckbuf with its ck2 retiming flip-flop (`b_ckbuf`) |
| `energy_vdd_pj_per_bit`, `energy_vddq_pj_per_bit` | every part at that rail |
| `energy_part_PART_pj_per_bit` | each part above, one sense source each |
| `energy_termination_pj_per_bit` | what the two terminations dissipate (`b_termination`, on; `a_termination`, off): **part of** `energy_driver_vddq_pj_per_bit`, not in addition to it |
| `energy_equaliser_pj_per_bit` | what the two passive receive equalisers dissipate (`b_equaliser`, `a_equaliser`): part of the driver's vddq share as well |
| `energy_driver_pad_pj_per_bit` | the power that the sending driver delivers into its pad (`a_driver_pad`): part of its vddq share (the rest is dissipated in its own legs) |
| `energy_split_remainder_pj_per_bit` | `energy_pj_per_bit` less the sum of every part |

The groups at each rail add up to `energy_pj_per_bit`; so do `energy_vdd_pj_per_bit` and
`energy_vddq_pj_per_bit`. The three pad figures are never added to them.

## How it is measured

- Each part is a group of blocks fed through one 0 V sense source `vs_PART`, from its supply's
  net to the part's own net `s_PART`: its energy is the rail's voltage times the mean of
  `i(vs_PART)` over the checked window, over 24 Gb/s (icdqlink.lanefig: `PARTS`,
  `split_energy`, `split_figures`; the mean by icdqlink.energy.mean_power, as for
  `energy_pj_per_bit`). The parts of one supply source are every block that draws from its net.
- The bench's seven supply sources are as they were (slice A's vdd and vddq, slice B's vdd and
  vddq, the strobe transmitter's vdd and vddq, the strobe receiver's vdd), and
  `energy_pj_per_bit` is measured from them alone, as before.
- Blocks inside the product levels: ngspice 45's `.probe` reaches the pins of a top-level
  instance only (on this machine, `.probe i(xm.x1,vdd)` on an instance inside a subcircuit gave
  "Could not find the instance line for xm.x1" and saved nothing). So benches/lane.py writes the
  deck's three product levels out one level down (`split_deck`, icdqlink.lane.expand): the
  instance card `xa ... dq_tx` is replaced by the body of `.subckt dq_tx`, read from
  spice/dq_tx.sp at run time, its blocks and nodes named as ngspice names them inside the
  instance (`xa.xrh`, `xa.c2`; for slice B `xb.sin`, `xb.vr0`; for the strobe path
  `xsr.xrx`, whose inner node stays `xsr.xrx.ap`), and each block's supply pin on its part's
  sensed net. Likewise `xb ... dq_rx` and `xsr ... dqs_rx`. No product file changes; a block
  added to one of those levels that draws from a supply and is in no part stops the bench.
  Blocks that the deck itself instantiates (slice A's idle slicers, slice B's idle pull-up legs,
  slice A's idle termination and equaliser) have their sense sources in benches/lane.sp.
- A supply that feeds one block alone is that part, measured at its own supply source, with no
  sense source: vddqa (slice A's driver legs; dq_tx's vddq reaches its driver only, which the
  written-out level checks), vddst and vddqst (the strobe transmitter). A sense source in series
  with such a supply cost 3.4 % more Newton iterations (Cost, below). Of the 22 parts and pad
  parts, 19 have a sense source.
- Blocks with no supply of their own (the termination, the passive receive equaliser) are pad
  parts: the power they dissipate is v(pad) times the current into their pad pin, through a
  sense source from the pad. It comes through the pad from the sending driver's vddq (with what
  the neighbours' bench sources couple in), so it is part of the driver's vddq share.
  `energy_driver_pad_pj_per_bit` is v(pad_a) times the current out of the driver's pad pin.
- The sum check: the bench fails (exit non-zero, no figure printed) where the remainder, or any
  one supply source less the sum of its parts, exceeds 0.1 % of `energy_pj_per_bit`
  (`SPLIT_TOLERANCE`). ngspice's current law at a source's net is exact to its solver's
  rounding and wrdata writes nine digits: the remainders seen were below 1e-13 pJ/bit (below). A
  part left out, counted twice, put under another source or at the other rail is far above it
  (tests/test_energy_split.py).
- A 0 V source changes no node voltage. On the same codes, header and cells (those of the tt
  run before the split, below), a short lane (four checked words, 132 bits simulated;
  benches/lane.py `--codes codes.txt --segment-words 4`) with the split (as first written, with
  22 sense sources) against the same lane without it (benches at f5e0432): the same 2,175 time
  points, every figure the same to six digits (eye 46.7918 mV x
  36.8933 ps, 0.162308 pJ/bit, 0 errors in 48 bits); v(pad_b) within 0.84 uV, v(xb.sin) within
  0.91 uV, the clocks within 0.27 mV (Newton's tolerance), every supply current within 0.35 uA.

## Figures

Schematic (transistor level, ngspice 45), no layout; each from `signoff sim` of the lane on
branch p21-energy (the split) on 2026-12-21; the codes are the ones that the logic found on the
model in the same run; 264 payload bits checked in one transient.

The runs (each `signoff sim signoff/icdqlink.toml lane --corner C --at cwire=W -j 1`, one
core, at commit aa9146c, 4d27e69 or df2f15b of branch p21-energy, which differ in comments and docs only; the run
folders, in /tmp, were not kept):

| run | corner, wire load | commit | bit errors | worst eye | energy_pj_per_bit | ngspice CPU (s) |
|---|---|---|---|---|---|---|
| `--corner tt --at cwire=1.5e-16` | tt, 0.15 fF | aa9146c | 0 / 264 | 40.85 mV x 36.28 ps | 0.158752 | 867.6 |
| `--corner ss --at cwire=1.5e-16` | ss, 0.15 fF | df2f15b | 0 / 264 | 41.15 mV x 33.97 ps | 0.130890 | 816.3 |
| `--corner ff --at cwire=1.5e-16` | ff, 0.15 fF | 4d27e69 | 0 / 264 | 36.35 mV x 34.43 ps | 0.191058 | 990.8 |
| `--corner ss --at cwire=3e-16` | ss, 0.3 fF | aa9146c | 0 / 264 | 35.41 mV x 30.27 ps | 0.140580 | 681.6 |

Every judged figure of these runs is the one of the lane without the split. At tt, the lane
before the split (`signoff sim signoff/icdqlink.toml lane --corner tt --at cwire=1.5e-16 -j 1`
on a copy of f5e0432, the same day) gave 0 / 264, 40.8545 mV x 36.2761
ps, 0.158752 pJ/bit and model_error_pct 11.8173 %; the split's run 0 / 264, 40.8546 mV x 36.2761
ps, 0.158752 pJ/bit, 11.8173 %. At ss and ff, and at ss with 0.3 fF, the figures are those that the
README gives for the CI runs at 0f966ed and d52083c (0 / 264, 36.4 mV x 34.4 ps and 0.191 pJ/bit
at ff; 0 / 264, 41.1 mV x 34.0 ps and 0.131 pJ/bit at ss; 0 / 264, 35.4 mV x 30.3 ps at ss with
0.3 fF).

| figure (pJ/bit) | tt, 0.15 fF | ss, 0.15 fF | ff, 0.15 fF | ss, 0.3 fF |
|---|---|---|---|---|
| energy_pj_per_bit (judged, row energy) | 0.1588 | 0.1309 | 0.1911 | 0.1406 |
| driver, vdd | 0.0084 | 0.0082 | 0.0083 | 0.0099 |
| driver, vddq | 0.0577 | 0.0515 | 0.0632 | 0.0521 |
| serializer, vdd | 0.0048 | 0.0044 | 0.0054 | 0.0062 |
| receiver, vdd | 0.0060 | 0.0058 | 0.0067 | 0.0080 |
| receiver, vddq | 0.0008 | 0.0005 | 0.0006 | 0.0005 |
| strobe, vdd | 0.0206 | 0.0171 | 0.0238 | 0.0200 |
| strobe, vddq | 0.0527 | 0.0370 | 0.0733 | 0.0371 |
| clocks, vdd | 0.0076 | 0.0063 | 0.0096 | 0.0068 |
| all at vdd | 0.0475 | 0.0418 | 0.0539 | 0.0509 |
| all at vddq | 0.1113 | 0.0891 | 0.1372 | 0.0897 |
| of the driver's vddq: the terminations dissipate | 0.0113 | 0.0100 | 0.0112 | 0.0101 |
| of the driver's vddq: the equalisers dissipate | 0.0002 | 0.0001 | 0.0002 | 0.0001 |
| of the driver's vddq: delivered into its pad | 0.0155 | 0.0135 | 0.0157 | 0.0134 |
| remainder | -5.9e-15 | 1.0e-14 | -1.2e-14 | 1.4e-15 |

| part (pJ/bit) | tt, 0.15 fF | ss, 0.15 fF | ff, 0.15 fF | ss, 0.3 fF |
|---|---|---|---|---|
| a_clkbuf | 0.0043 | 0.0036 | 0.0055 | 0.0038 |
| a_serializer | 0.0048 | 0.0044 | 0.0054 | 0.0062 |
| a_driver | 0.0084 | 0.0082 | 0.0083 | 0.0099 |
| a_slicers | 4.6e-07 | 6.2e-06 | 2.2e-07 | 6.3e-06 |
| a_driver_q | 0.0577 | 0.0515 | 0.0632 | 0.0521 |
| b_dac | 2.1e-07 | 2.6e-06 | 9.6e-08 | 2.9e-06 |
| b_slicers | 0.0027 | 0.0026 | 0.0031 | 0.0033 |
| b_deser | 0.0033 | 0.0032 | 0.0036 | 0.0047 |
| b_ckbuf | 0.0033 | 0.0027 | 0.0042 | 0.0031 |
| b_dac_q | 0.0008 | 0.0005 | 0.0006 | 0.0005 |
| b_legs_q | 9.4e-07 | 7.4e-06 | 6.8e-07 | 7.3e-06 |
| st_tx | 0.0051 | 0.0042 | 0.0065 | 0.0044 |
| st_tx_q | 0.0527 | 0.0370 | 0.0733 | 0.0371 |
| st_rx | 0.0022 | 0.0019 | 0.0031 | 0.0020 |
| st_delay | 0.0115 | 0.0093 | 0.0118 | 0.0115 |
| st_ck8buf | 0.0014 | 0.0012 | 0.0018 | 0.0014 |
| st_div | 0.0005 | 0.0004 | 0.0005 | 0.0006 |
| a_driver_pad | 0.0155 | 0.0135 | 0.0157 | 0.0134 |
| a_termination | 1.5e-05 | 1.4e-05 | 1.6e-05 | 1.3e-05 |
| a_equaliser | 9.8e-05 | 8.1e-05 | 0.0001 | 8.0e-05 |
| b_termination | 0.0113 | 0.0100 | 0.0112 | 0.0100 |
| b_equaliser | 6.6e-05 | 6.0e-05 | 6.5e-05 | 6.0e-05 |

Read: at tt the strobe path takes 0.073 of the 0.159 pJ/bit (46 %), most of it the strobe
transmitter's vddq (0.053, as much as the DQ driver's legs, 0.058); the driver's vddq share holds
the 0.011 that the receiving termination dissipates and 0.016 delivered into the pad in all, the
rest in its own legs (the middle level is a divider of pull-up and pull-down legs, through which
current flows whatever the pad does). The idle halves (slice A's slicers in reset, slice B's
legs off) and the reference DACs' switches at vdd draw microwatts or less.

Not run: the split at tt and ff with 0.3 fF (the sign-off runs the lane at every corner at both
loads; those two lanes were not run here). The split is not judged, so
no halving of the time step was run for it; `energy_pj_per_bit` itself moved by 0.1 % or less
at ss and ff from 2.5 ps to 1.25 ps (docs/lane-timestep.md, on an earlier deck).

## Cost

The lane is the CI's largest cost, so the split was measured for its CPU beside the bench
without it. The machine's load moves ngspice's CPU seconds by more than the 2 % aimed at (the
same deck took 120 to 162 s below), so the deterministic measures come first: ngspice's own
counts (`rusage all`) on the lane's deck at tt, the same codes, header and cells, stopped at
2.5 ns (1,021 time points; decks of 2026-12-21 in /tmp, not kept):

| deck | sense sources | Newton iterations | circuit equations | analysis CPU (s) |
|---|---|---|---|---|
| the bench before the split (f5e0432) | 0 | 4,821 | 9,932 | 133.8 |
| the levels written out one level down, no sense source | 0 | 4,821 | 9,932 | 120.2 |
| the split as the bench runs it | 19 | 4,832 (+0.23 %) | 9,970 | 162.5 |
| the same without four pad senses (the driver's, both equalisers', slice A's termination) | 15 | 4,830 (+0.19 %) | 9,962 | 131.4 |
| with three more, each in series with a supply source that feeds one block alone (vddqa, vddst, vddqst) | 22 | 4,998 (+3.7 %) | 9,976 | 141.8 |

Writing the levels out changes nothing that ngspice computes (the same iterations and time
points). The 0 V sources in series with a supply source alone cost 3.4 % more iterations (their
branch currents join the convergence test, on a node held by two sources), so those three parts
are measured at their source instead. With the 19 the bench keeps, 0.23 % more iterations
and 0.4 % more equations (the matrix solve is 1.4 % of the analysis): about 0.3 % more CPU,
within the 2 % allowed.

Whole lanes, one after the other on the same machine (its load moved between them):

| runs | before the split (f5e0432) | with the split | split / before |
|---|---|---|---|
| the short lane (4 checked words, 2,190 time points), `rusage all`, back to back at 12:00 to 12:12 | 10,504 iterations, 9,932 equations, 315.2 s | 10,526 iterations (+0.21 %), 9,970 equations, 311.9 s | 0.99 in CPU |
| the short lane through benches/lane.py (design runs on the tt codes, 132 bits simulated), in the order before, split with 22 senses, split, before | 268.6 s, 304.4 s | 261.9 s, 341.4 s (22 senses) | 0.98 and 1.12 |
| the whole lane at tt (`signoff sim`, 348 bits simulated) | 727.3 s (10:10) | 744.0 s (10:48, 22 senses), 867.6 s (11:38, the split as kept) | 1.02, 1.19 |

The whole lanes' CPU moved by 19 % between two runs of one deck an hour apart (other benches
were running on the machine): they show no cost of the split that the load does not hide. The
iteration counts, which the load does not move, put it at 0.2 % (plus 0.4 % of the equations in
a solve that is 1.4 % of the analysis), and the back-to-back short lanes gave 0.99.

## Tests

tests/test_energy_split.py: each part's known energy from a known current at its rail (tight
enough that a factor of 2 or the other rail is seen), the rails exchanged at the call missing
the known answer, a part at the wrong rail or under another source refused, a part left out, a
part named twice, or a current read twice over failing the sum, a missing or garbled current or
pad wave failing, a garbled or short waveform file failing; the deck written out one level down
(names and nodes as ngspice gives them, a supply left partly unsensed refused, a wrong child,
port or card refused); and the bench's assembly on benches/lane.sp itself: each part sensed once
from its own supply's net, nothing else on a supply's net, the written-out levels equal to their
own bodies, the nodes that the bench reads keeping their names, and every sense current saved
and written. tests/test_lane_bench.py: the split through the bench's own figure assembly, each
part at its rail over the checked window, the termination's v(pad) x i, and the bench failing
on a missing sense current, a part left out of the table, or a supply dropped from
`energy_pj_per_bit`.
