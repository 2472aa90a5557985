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
spice/pad_esd.sp itself). The codes 0 to 63 are swept in one transient, one ngspice process
(benches/strobe.py: `RUNS = 1`; for design runs `--runs N` splits the sweep into N runs of
successive codes, `split()`, each in its own folder, run0, run1, ..., and STROBE_PARALLEL sets
the processes at once; the sign-off's one run is in run0). The run steps its codes in turn
(`schedule()`):
- code 0 is held from the start through 32 periods (4.0 ns) of warm-up for the receiver's AC
  coupling, then its two measured periods; the run fails when code 0's delay over those periods
  differs by more than 0.05 ps from its delay over the two periods before them (the drift is
  written in strobe_delays.txt);
- every later code is held for the settling of its change from the code before it, by the
  highest code bit that changes (from k to k + 1 the bits 0 to j change), by the corner
  (`settle_table()`, from SIGNOFF_CORNER): at ss 2 periods for j = 0, 3 for j = 1, 5 for j = 2
  to 5 (`SETTLE_PERIODS`, also the table of any corner without its own); at tt 1, 2, 3, 4, 4
  and 3 periods for j = 0 to 5, at ff 1, 1, 2, 3, 3 and 2 (`SETTLE_BY_CORNER`, Holds by corner,
  below); then its two measured periods. Only the edges of the measured periods count.

So the 64 codes take 347 periods (43.4 ns) at ss: 34 of warm-up and code 0's measured periods,
then 313 of the other codes' holds (126 measured, 187 settling); at tt 275 periods (115
settling), at ff 244 (84 settling). The bench before this one swept the
codes in three runs side by side, each with its own warm-up, 403 periods in all (The sweep in
three runs, below); the one before that in one transient with 28 periods of warm-up (343
periods), and the first 396 (49.5 ns: 1.5 ns of warm-up, then six periods a code, the last two
measured). Delay is taken from the source's differential crossing to ck8's rising crossing at
vdd/2, modulo the period, and the delays of successive codes are unwrapped by continuity
(`merge()`, which also joins the runs of a split sweep in code order). Duty error is the worst
|high time - 62.5 ps| of ck8 and ck8_b over every measured period. Power is the mean from vdd
and vddq over the sweep part (from the end of the warm-up to the end of the run; for a split
sweep, the mean over the runs' sweep parts weighted by their lengths): strobe_tx with its
buffers, strobe_rx, the line, ck8buf, both dividers and the receive half's load capacitors, over
every code's measured periods and settling holds. A run that fails (ngspice, its log, a
measurement, its warm-up check) fails the bench and prints no figure. ngspice: largest step
1 ps, `minbreak` 1 ps, `reltol=5e-3 vntol=1e-5 abstol=1e-10`, the KLU solver (`.options klu`;
`--sparse` leaves the sparse solver), only the six vectors that the bench reads kept (`.save`;
`--save-all` keeps every vector, for design runs); `rusage all` writes the iterations and time
points into strobe.log; strobe_runs.txt gives the corner, its warm-up and settling table, the
run's codes, simulated time, ngspice CPU and wall time.

### What a code's hold needs
After a code change the slicer clock's delay settles in two parts: the edges must pass the
line's changed stages under the new code (code0's stage is the 17th of 18, code1's the 15th and
18th, code2's the 7th; code3, code4 and code5 each have one of the first three), and ck8buf with
the two dividers on ck8 recovers from the jump of ck8's phase over the next two periods or so.
(The second part was seen in a design run of the bench before this change with every stage's
output written out, which the bench does not do: at ss the stages of the line took their new
delays at once, while the step from dl to ck8 moved by up to 0.18 ps over the first edges after
a change.) The settling of SETTLE_PERIODS, 2, 3 and 5 periods, was chosen at ss, the slowest
(and was the bench's at every corner until tt and ff took their own shorter tables, Holds by
corner, below), against a design run whose every code is held 8 periods
(`--warmup-periods 34 --settle-periods 6`, code 0 also measured at 4.25 ns):
- the sign-off run's delays agree with it within 0.012 ps at every code (code 0; the others
  within 0.010 ps), its steps within 0.009 ps;
- a run with each settling a half to a whole period shorter (`--settle-periods
  1.5,2.5,4,4,4,4`) left codes reached by a change of bit 0, 1 and 2 up to 0.042, 0.038 and
  0.043 ps off, code 40 (bit 3) 0.153 ps, and single steps up to 0.19 ps off.

At tt and ff the sign-off runs with SETTLE_PERIODS agree with the same long holds within 0.002
and 0.003 ps at every code (steps within 0.004 ps); their own tables are set against those runs
(Holds by corner, below).

### The checks of these settings
These checks were made on the bench in one transient with 28 periods of warm-up and the sparse
solver, before its sweep was first split into runs. The bench now is that one transient with 32
periods of warm-up and KLU: it holds every code after code 0 as that bench did; the time step
was checked again on it at every corner (The bench in one run, below).

| check | run | figures moved (tt; ss; ff) |
|---|---|---|
| holds against 8 periods a code | design runs `--warmup-periods 34 --settle-periods 6` against the sign-off runs | tt: range 0.001 ps, steps 0.001 ps, duty 0.001 ps, power 0.000 mW, every code within 0.002 ps; ss: range 0.012, steps 0.001, duty 0.001, power 0.001 mW, codes within 0.012; ff: range 0.001, steps 0.002, duty 0.045 (Figures, below), power 0.001 mW, codes within 0.003 |
| Newton tolerances against ngspice's defaults | `signoff sim` of the bench without its tolerances, whose deck `--default-tolerances` writes byte for byte, against the sign-off runs | range 0.035, 0.003, 0.022 ps; least step 0.004, 0.002, 0.0014 ps; greatest 0.004, 0.002, 0.000 ps; duty 0.005, 0.007, 0.002 ps; power 0.000, 0.000, 0.001 mW; every code within 0.033, 0.004, 0.040 ps; 15, 11 and 10 % fewer iterations with the tolerances (139,588 against 164,772 at tt) |
| time step halved (0.5 ps, minbreak 0.5 ps) | design run `--max-step 0.5e-12` at tt (on this bench at every corner: The bench in one run, below) | range +0.6 ps (109.7), least step +0.018 (1.497), greatest -0.011 (2.034), duty -0.027 (2.774), power 0.00 (1.858 mW): each far inside its margin to the specification (39, 0.48, 0.96 and 0.20 ps) |

The time step stays 1 ps, the step of the bench's earlier figures: a step of 1.25 ps (minbreak
1.25 ps; design runs `--codes 0,1,2,3,4,31,32,62,63` at tt, `--max-step 1.25e-12` against the
default) took 13 % fewer iterations and moved the delay from code 0 to 63 by -0.52 ps, each
delay by 0.47 to 0.99 ps and the steps between successive codes by up to 0.05 ps.

Tried and left: starting the receiver's coupled inputs with `.ic` at vdd/2, as the lane does:
no change (the operating point already puts them at the inverters' threshold; what settles is
the coupling capacitors' charge, docs/failures/strobe-bench-warmup.md). In runs of the bench
before this change with an option added (codes 0 to 4, 31, 32, 62, 63 at tt): Gear integration
moved the least step by 0.17 ps; `.options bypass=1` changed no iteration. `.options klu` (the
lane's solver) added to the bench's deck on the nine codes above took the same iterations and
factored the matrix in 9.1 s against 10.9 s (of 138 s, at another time on the machine).

### The sweep in three runs (the bench before this one)
From 2026-12-19 to 2026-12-20 the sign-off swept the codes in three runs side by side (`RUNS = 3`;
`--runs 3 --sparse` writes its three decks byte for byte), each run its own warm-up, to cut the
bench's wall time; this section is that bench's record. The first codes of the later runs (20 and 42) are held through a warm-up where one transient
reached them from the code below: a different history. Each run's warm-up was set against it.
With 28 periods (the warm-up of the bench in one transient) the sweep in three runs agreed with
one transient within 0.002 ps at every code at tt and within 0.001 ps at ff, but at ss the
warm-up check failed run 2 (code 42's delay still moved by 0.053 ps). In a design run at ss
holding code 42 for 44 periods (`--codes 42,43 --warmup-periods 44 --runs 1`, on the sign-off
run's header and netlist) code 42's delay over two periods was, against its delay over periods
44 and 45, 0.030 ps short over periods 28 and 29, 0.011 ps over 30 and 31, 0.006 ps over 32 and
33 and 0.002 ps over 36 and 37 (code 0's drift after 28 periods at ss is 0.015 ps,
docs/failures/strobe-bench-warmup.md): a first code of longer delay settles later. Every run now
has 32 periods of warm-up (`WARMUP_PERIODS`; docs/failures/strobe-split-warmup.md).

The bench in one transient (from an export of the commit this change started from, 28 periods
of warm-up) against the bench in three runs (this page's bench), `signoff sim
signoff/icdqlink.toml strobe --corner C --out build/signoff/NAME` in each tree, 2026-12-19, from
the schematic:

| figure | tt: one / three runs | ss: one / three runs | ff: one / three runs |
|---|---|---|---|
| delay_range_ps | 109.1 / 109.1 | 168.8 / 168.8 | 74.24 / 74.24 |
| delay_step_min_ps | 1.479 / 1.479 | 1.006 / 1.004 | 0.9163 / 0.9162 |
| delay_step_max_ps | 2.045 / 2.045 | 3.375 / 3.375 | 1.264 / 1.264 |
| duty_error_ps | 2.801 / 2.800 | 5.519 / 5.520 | 1.983 / 1.975 |
| strobe_power_mw | 1.858 / 1.858 | 1.429 / 1.430 | 2.441 / 2.442 |
| greatest \|delay difference\| over the 64 codes (strobe_delays.txt) | 0.001 ps (code 20) | 0.011 ps (code 43; code 0 0.010) | 0.001 ps (code 47) |
| greatest \|step difference\| | 0.001 ps | 0.013 ps (42 to 43) | 0.002 ps |
| warm-up drift of codes 0, 20, 42 | -0.0004, -0.0003, -0.0007 ps | -0.0045, -0.0047, +0.0055 ps | -0.0001, -0.0006, -0.0000 ps |

Every code's delay agrees within 0.011 ps and every step within 0.013 ps at the three corners,
the steps across the runs' joins (19 to 20, 41 to 42) within 0.002 ps. At ss code 0 moved by
0.010 ps, by the longer warm-up (the one transient's code 0 drifted by 0.015 ps), and code 43,
the code after code 42's warm-up, by 0.011 ps. The least step at ss (31 to 32) is
1.004 ps against 1.006 ps. The duty error at ff moved by -0.008 ps, while the worst duty error of
single codes 42 to 63 moved by up to 0.21 ps (code 52; at tt and ss at most 0.003 and 0.020 ps
for any code): by the schedules, run 2's measured periods start 3 periods (modulo 4) later than
the same codes' in one transient, against the dividers started at time 0, so they sample ck8's
high time at other phases of ck4 and ck2, with which it alternates by about 0.2 ps at ff
(Figures, below).

### The bench in one run: where its CPU goes, before and after
The bench in three runs cost about 712 ngspice CPU-seconds at tt in a sign-off run on a loaded
machine (strobe_runs.txt of `signoff sim signoff/icdqlink.toml strobe --corner tt`, 2026-12-20,
main at 9ce4fe5: runs of 15.9 to 17.3 ns simulated, 225 to 246 CPU-s each, three at once). Its
strobe.log files (`rusage all`) say where the CPU goes: ngspice's matrix load (the evaluation of
the BSIM-CMG FinFETs at each Newton iteration) is 81 to 83 % of it, factoring and solving the
matrix about 10 %; the time points are those of the 1 ps largest step, one a picosecond of
simulated time with none rejected, and Newton takes 3.0 (ss) to 3.5 (ff) iterations each. So
the CPU follows the simulated time at the 1 ps step, which the sweep spends as follows (periods
of 125 ps):

| part | three runs (the bench before) | one run (this bench) |
|---|---|---|
| warm-ups, 32 periods a run | 96 (24 %) | 32 (9 %) |
| measured periods, 2 a code | 128 (32 %) | 128 (37 %) |
| settling holds, by the highest bit changed | 179 (44 %) | 187 (54 %: the holds of codes 20 and 42 are back, 5 and 3 periods) |
| in all | 403 (50.4 ns) | 347 (43.4 ns) |

What each part can give, at equal figures:
- The warm-up, once instead of three times: 56 periods fewer, 0.861 of the time points. Taken
  (`RUNS = 1`). Runs that each start from a settled state would keep the three runs' wall time
  at about the same CPU as one run (not less), but no simple way to start one was found:
  `snload` of a snapshot written by `snsave` failed on a five-element RLC deck ("Some error in
  the CKT setup fncts!", and the run restarted at time 0); `.ic` sets node voltages only, not
  the currents of the strobe pair's 368 inductors (spice/strobe_pair.sp), so a restart from node
  voltages alone would send a new start-up through the lines into the AC coupling that the
  warm-up waits for. A start with `uic`, every node's voltage and every inductor's `ic` given
  from a warm-up run, was not tried.
- The settling holds are at their floor at ss (tt and ff later took their own shorter tables:
  Holds by corner, below). Shorter holds (half a period to a period less) left
  codes up to 0.04 ps off, code 40 0.15 ps (What a code's hold needs, above), and no order of the
  codes settles in less: the 16 groups of codes that share bits 2 to 5 need at least 15 changes
  of a bit from 2 up (5 periods each), and the four codes of a group at least three changes of
  bits 0 and 1, one of them of bit 1 (2 + 3 + 2 periods), 187 periods in all, which the order
  0, 1, ..., 63 takes.
- The measured periods: two a code, so that each code is measured over both phases of ck4
  (ck8's high time alternates by about 0.2 ps with it at ff, Figures, below). Kept.
- The time step: 1 ps, kept; against half of it the steps move by up to 0.08 ps (The time
  step, below), and a larger step moves them more (1.25 ps: up to 0.05 ps against 1 ps, The
  checks of these settings).
- The Newton tolerances: `reltol=1e-2` (from 5e-3) took 3.7 % fewer iterations in a design run
  of codes 30 to 33 at tt (17,312 against 17,972) and moved their delays by up to 0.004 ps. Not
  taken: too little for a setting that would need its own check at every corner.
- The linear solver: KLU (`.options klu`, the lane's) took the same iterations as the sparse
  solver and gave the same delays to 0.0001 ps in that design run (codes 30 to 33, tt), and
  factored and solved the matrix in 5.1 s against 7.1 s of 65 s (the two run side by side).
  Taken: in the runs below, factoring takes 0.21 ms an iteration at ss against the three runs'
  0.28 ms, about 2 % of the CPU.

So the bench's work falls to 0.86 of the three runs' (iterations), not to a third: a third
would leave about 134 periods at the 1 ps step, fewer than the 315 (128 measured, 187 of settling)
that the 64 codes need after the warm-up, or a step of about 2.5 ps (a 2 ps step moved the lane's strobe
clock by about 3 ps). Nothing here makes the bench measure less: the same codes, holds, measured
periods, step and tolerances, one warm-up.

Before and after, `signoff sim signoff/icdqlink.toml strobe --corner C --out DIR` (the bench
before from an export of main at 9ce4fe5, this bench from this branch), 2026-12-20, from the
schematic, on the machine shared with other work (loads of 6 to 9 on its 8 threads). The bench
before ran its three runs two at once at ss and one at a time at ff (STROBE_PARALLEL=2 and 1);
at tt the table gives the sign-off run quoted above (three at once, main's checkout) and a run
one at a time here. This bench runs one ngspice
process, as the sign-off does. CPU is ngspice's (strobe_runs.txt), wall the bench's
(strobe_runs.txt, "wall time of all"); both grow with the machine's load (a fifth or more), so
the iterations compare the benches.

| corner, bench (processes at once) | ngspice iterations (time points) | ngspice CPU (s) | wall | delay_range_ps | delay_step_min_ps | delay_step_max_ps | duty_error_ps | strobe_power_mw |
|---|---|---|---|---|---|---|---|---|
| tt, three runs (3; main's sign-off run) | 163,090 (50,399) | 712.3 | 6 min 37 s | 109.1 | 1.479 | 2.045 | 2.800 | 1.858 |
| tt, three runs (1) | the same (the same delays, byte for byte) | 544.7 | 9 min 7 s | 109.1 | 1.479 | 2.045 | 2.800 | 1.858 |
| tt, one run (1) | 141,251 (43,383) | 459.0 | 7 min 43 s | 109.1 | 1.479 | 2.045 | 2.801 | 1.858 |
| ss, three runs (2) | 151,090 (50,399) | 570.7 | 6 min 20 s | 168.8 | 1.004 | 3.375 | 5.520 | 1.430 |
| ss, one run (1) | 130,567 (43,383) | 444.5 | 7 min 35 s | 168.8 | 1.006 | 3.375 | 5.519 | 1.429 |
| ff, three runs (1) | 178,522 (50,399) | 585.0 | 9 min 47 s | 74.24 | 0.9162 | 1.264 | 1.975 | 2.442 |
| ff, one run (1) | 154,910 (43,383) | 530.2 | 9 min 2 s | 74.24 | 0.9163 | 1.264 | 1.983 | 2.441 |

Every code's delay (strobe_delays.txt, to 0.001 ps) against the bench before: codes 0 to 19,
the same transient in both but for the solver, the same at every corner; codes 20 to 63 within
0.001 ps at tt and ff and 0.011 ps at ss (code 43, the code after the three runs' code 42 was
held through a warm-up), every step within 0.001, 0.013 (42 to 43) and 0.002 ps. The warm-up
drift of code 0 is -0.0004, -0.0045 and -0.0001 ps (the check allows 0.05 ps). The duty error
at ff moves by +0.008 ps back to the one transient's (the three runs' last run measured its
periods at other phases of ck4 and ck2, The sweep in three runs).

The work is 0.866, 0.864 and 0.868 of the three runs' at tt, ss and ff (iterations; time points
0.861), the same share at every corner. The CPU measured moved by more or less with the load
beside each run: 0.84 at tt against the three runs one at a time here (0.64 against main's run
of three at once on a more loaded machine), 0.78 at ss, 0.91 at ff. Over the three corners the
bench now takes 1,434 ngspice CPU-seconds in these runs (24 minutes), where the three runs took
1,700 here (28 minutes; 0.84) and about 2,100 (36 minutes) at main's load.

Wall time: the bench is now one process for its whole run, 7.6 to 9.0 minutes here at a load
of 6 to 9 on the 8 threads (the one transient of 2026-12-19 took 4.4 to 5.2 minutes on a
quieter machine). The three runs at three at once, as the sign-off ran them, took 6.6 minutes
at tt in main's run, their longest run 0.34 of the work; on free cores that is about 0.4 of this
bench's wall time (estimated from the iterations, not measured). In the sign-off, which runs one
job a core beside the six lanes (935 to 1,221 ngspice CPU-seconds each, README), the strobe
bench's three corners are now three processes of about 8 to 9 minutes at this load where they
were nine of about 3 to 6.5 minutes.

The time step, checked on this bench at every corner: design runs `--max-step 0.5e-12` (minbreak
0.5 ps; SIGNOFF_HEADER, SIGNOFF_NETLIST and the start-up file of the sign-off runs above, one
ngspice process each, 2026-12-20, from the schematic) against those sign-off runs at 1 ps.
Figures from strobe_delays.txt, to 0.001 ps; margin is the distance from the specification's
limit at 1 ps:

| figure | tt: 1 ps / 0.5 ps (move; margin) | ss | ff |
|---|---|---|---|
| delay_range_ps | 109.128 / 109.729 (+0.601; 39.1) | 168.753 / 169.229 (+0.476; 98.8) | 74.243 / 75.003 (+0.760; 4.24) |
| delay_step_min_ps | 1.479 / 1.496 (+0.017; 0.479) | 1.006 / 1.038 (+0.032; 0.006) | 0.916 / 0.877 (-0.039; unmet by 0.084) |
| delay_step_max_ps | 2.044 / 2.034 (-0.010; 0.956) | 3.375 / 3.354 (-0.021; unmet by 0.375) | 1.264 / 1.272 (+0.008; 1.736) |
| duty_error_ps (stretch) | 2.801 / 2.774 (-0.027; 0.199) | 5.519 / 5.494 (-0.025; unmet) | 1.983 / 1.972 (-0.011; 1.017) |
| strobe_power_mw | 1.858 / 1.858 | 1.429 / 1.429 | 2.441 / 2.441 |
| every code's delay | -0.63 to -1.23 ps | -0.44 to -0.92 ps | -0.78 to -1.54 ps |
| every step between successive codes | -0.046 to +0.040 ps | -0.021 to +0.032 ps | -0.078 (11 to 12) to +0.047 ps |
| iterations (time points); ngspice CPU | 260,721 (86,758); 841 s | 259,604 (86,758); 827 s | 265,254 (86,758); 869 s |

The range and the met rows' steps move by far less than their margins but one: at ss the least
step moves by +0.032 ps against a margin of 0.006 ps, away from the limit (the figure at 1 ps is
the lower one). Of the unmet figures, the least step at ff falls by 0.039 ps, to 0.877 ps at
half the step, and the greatest at ss by 0.021 ps, to 3.354 ps. The delays move nearly together
(by 0.6 to 1.5 ps), the steps by up to 0.08 ps, 4 to 8 % of a step at ff: more than a small
fraction of a step, so the step stays 1 ps and is not made larger (the least and greatest steps
in these runs come from the same codes at both steps but at ff, where the greatest is 61 to 62 at
1 ps and 33 to 34 at 0.5 ps). Half the step would double the bench's CPU.

### Holds by corner, and where the bench's CPU goes (2026-12-20)
The bench in one run costs 444 to 530 ngspice CPU-seconds a corner in the runs above and 521 to
579 in the sign-off of a CI run (strobe_runs.txt of the CI run at 344745e: tt 557.5, ss 521.1,
ff 579.0 s). The aim was a third of it at the same figures. What was measured, in order:

**The profile.** strobe.log (`rusage all`) of the sign-off run at tt (`signoff sim
signoff/icdqlink.toml strobe --corner tt --out build/signoff/after_tt`, this bench with
`.save` and the holds of ss, below): 43,383 time points, every one accepted, the step at its
1 ps cap but for a few points at the sources' corners; 141,251 Newton iterations (3.26 a point);
of the transient's time by ngspice's own timers, the device load (the BSIM-CMG FinFETs, at every
iteration) 85.0 %, factoring 6.4 %, solving 1.9 %, the truncation estimate 3.3 %, the rest
(storing the vectors among it) 3.3 % (6.3 to 6.7 % in the runs before `.save`). So the CPU is the time points (the simulated time
at 1 ps) times 3.0 (ss) to 3.6 (ff) iterations a point times one evaluation of every FinFET an
iteration.

**The levers** (design runs of codes 28 to 35 at tt, 32 periods of warm-up, the holds of ss,
8.375 ns, on the header and netlist of the tt sign-off run of The bench in one run, above,
unless said otherwise; 2026-12-20; the CPU
of these runs moved with the machine's load of about 7 on 8 threads, so the iterations compare
them):

| lever | run | work | delays | taken |
|---|---|---|---|---|
| a step set by the truncation error under a 4 ps cap | `.tran 1p STOP 0 4p` with ngspice's trtol and chgtol, chgtol 1e-16 or 1e-17, trtol 1 with chgtol 1e-18 | 0.50 to 3.16 times the iterations (mean step 2.97 to 0.41 ps) | 2.7 to 16 ps off but with the tightest, which came within 0.09 ps of the 0.5 ps step at 3.2 times the iterations | no (docs/failures/strobe-lte-step.md) |
| Newton tolerances `reltol=1e-2 vntol=1e-4` (from 5e-3 and 1e-5) | the eight codes; then `signoff sim` at ff with ff's holds (`--out build/signoff/tol_ff`, against `sched_ff`, below) | 0.945 of the iterations; at ff 0.907 | within 0.006 ps, steps within 0.006 ps; at ff every code within 0.095 ps (code 16), every step within 0.056 ps, the greatest step +0.017 ps, the range +0.086 ps | no: the delays move by more than the 0.01 ps held to |
| `.options bypass=1` | the eight codes | the same iterations | the same to 0.0001 ps | no: no change |
| `.save` of the six vectors that the bench reads | the eight codes; then the sign-off runs at tt and ss | the same iterations and time points | every code's delay the same (to the 0.001 ps of strobe_delays.txt) at tt and ss, every figure the same | yes: the rest of the transient's time 3.0 to 3.3 % from 6.3 to 6.7 %; ngspice's size 28 MB from 651 MB |
| a shorter warm-up | code 0's delay over periods w and w + 1 against 32 and 33, in the waveforms of the sign-off runs of The bench in one run, above (SETTLE_PERIODS at every corner) | 28 periods: 4 fewer (1.2 to 1.6 %) | 28: +0.0008 ps at tt, +0.0006 ps at ff; 24: +0.0007 and +0.0047 ps; at ss 28 periods drift by 0.015 ps (docs/failures/strobe-bench-warmup.md) | no: 32 at every corner |
| one measured period a code | the two measured edges of every code, in the same waveforms | 63 periods fewer (18 %) | single edges alternate with ck4's phase by up to 0.094 ps at tt, 0.107 ps at ff, 0.032 ps at ss, so one edge moves a code's delay by up to about 0.05 ps; ck8's high time alternates by about 0.2 ps at ff (Figures, below) | no: two |
| shorter settling holds | the edges after every code change, in the same waveforms (below) | 72 fewer periods at tt, 103 at ff, 1 at ss | below | yes at tt and ff |

**The settling holds by corner.** After a change the first edges at ck8 are those still in the
line when the code changed, then a tail of a period or two (What a code's hold needs, above).
Counted from each change in the waveforms of the sign-off runs of The bench in one run, above
(`signoff sim` at each corner, 2026-12-20, SETTLE_PERIODS at every corner), the worst
|delay of one ck8 edge - the mean of its code's two measured edges| over the codes reached by a change of each highest bit, edge by edge (edge 1 is
the first rising edge of ck8 after the change; a settled edge is off by half the ck4 alternation,
about 0.047 ps at tt, 0.052 ps at ff and 0.005 to 0.016 ps at ss):

| highest bit changed | tt: edges 2, 3, 4, 5, 6 | ss | ff |
|---|---|---|---|
| 0 | 0.048, 0.047 | 0.383, 0.011 | 0.055, 0.052, 0.052 |
| 1 | 0.083, 0.053, 0.047, 0.047 | 0.523, 0.057, 0.013, 0.013 | 0.060, 0.052, 0.052, 0.052 |
| 2 | 7.302, 0.229, 0.048, 0.047, 0.047 | 11.568, 2.192, 0.304, 0.022, 0.011 | 0.233, 0.053, 0.053, 0.051, 0.053 |
| 3 | 5.816, 0.075, 0.096, 0.046, 0.047 | 11.484, 19.138, 2.688, 0.305, 0.016 | 4.708, 0.088, 0.052, 0.051, 0.051 |
| 4 | 6.773, 7.041, 0.137, 0.047, 0.046 | 12.339, 9.947, 0.055, 0.020, 0.009 | 3.016, 0.056, 0.051, 0.049, 0.050 |
| 5 | 0.899, 0.025, 0.046, 0.046, 0.046 | 4.552, 2.609, 0.042, 0.006, 0.000 | 0.532, 0.053, 0.052, 0.047, 0.052 |

ss is the slowest, and SETTLE_PERIODS (2, 3, 5, 5, 5, 5) is at its floor there: a hold of s
periods measures edges s + 1 and s + 2. tt and ff settle one to three periods sooner. Each
corner's table was chosen on the same waveforms: for every code, the mean delay of the two
edges that a shorter hold would measure (counted from the change, so at the same phase of the
source), against the two that the sign-off run measured (a script outside the project, over
the runs' waveforms; the sign-off runs on the tables, below, are the bench's own measurement; the
tables give the greatest |difference| over the 64 codes, over the 63 steps, and
the figures' moves):

| corner: table (bits 0 to 5) | settling periods | every code's delay | every step | figures |
|---|---|---|---|---|
| tt: 1, 2, 3, 4, 4, 3 (taken) | 115 | 0.005 ps (code 42) | 0.006 ps | range -0.0005, least step -0.0002, greatest +0.0001, duty -0.002 ps |
| tt: 1, 1, 3, 4, 4, 3 | 99 | 0.023 ps (code 42) | 0.024 ps | |
| tt: 1, 2, 3, 4, 3, 3 | 113 | 0.092 ps (code 48) | 0.092 ps | |
| tt: 1, 2, 3, 4, 4, 2 | 114 | 0.011 ps (code 32) | 0.011 ps | least step +0.011 ps |
| ff: 1, 1, 2, 3, 3, 2 (taken) | 84 | 0.005 ps (code 42) | 0.006 ps | range +0.0005, least step -0.0007, greatest -0.0012, duty +0.003 ps |
| ff: 1, 2, 2, 3, 3, 2 | 100 | 0.003 ps | 0.005 ps | duty -0.044 ps |
| ff: 1, 2, 3, 4, 4, 3 | 115 | 0.003 ps | 0.004 ps | duty -0.011 ps |
| ss: 2, 3, 5, 5, 5, 4 | 186 | 0.003 ps (code 32) | 0.003 ps | least step +0.003 ps; one period, not taken |
| ss: 2, 3, 4, 5, 5, 5 | 179 | 0.015 ps (code 60) | 0.015 ps | |
| ss: 2, 3, 5, 5, 4, 4 | 184 | 0.014 ps (code 48) | 0.014 ps | |
| ss: 2, 3, 5, 4, 4, 4 | 180 | 0.152 ps (code 40) | 0.152 ps | |
| ss: tt's table | 115 | 0.208 ps (code 37) | 0.228 ps | |

(The duty error is the worst over the measured periods, and ck8's high time moves with the
phases of ck4 and ck2 by about 0.2 ps at ff: a table that measures other periods moves it, here
by up to -0.044 ps at ff, as the holds of 8 periods moved it by 0.045 ps, The checks of these
settings. The table taken at ff moves it by +0.003 ps.)

The bench takes its table from SIGNOFF_CORNER (`settle_table()`, `SETTLE_BY_CORNER`); ss, and
any corner without a table of its own, keeps SETTLE_PERIODS. The sign-off runs on these tables
(below) agree with these estimates within 0.002 ps (tt) and 0.004 ps (ff) at every code; the sweep takes 275 periods at tt and 244 at ff, 0.79 and
0.70 of the 347 that ss keeps.

**Before and after.** `signoff sim signoff/icdqlink.toml strobe --corner C --out
build/signoff/NAME`, one ngspice process, 2026-12-20 (13:41 to 14:14 UTC),
from the schematic, on the machine shared with other work (loads of 5 to 8 on its 8 threads):
`after_tt`, the bench with `.save` before the tables by corner (its deck is the one that
`--settle-periods 2,3,5,5,5,5` writes at tt now); `after_ss`, `sched_tt` and `sched_ff`, the
bench as it stands (`.save`; SETTLE_PERIODS at ss, the tables by corner at tt and ff; the decks
of all four are those that the bench as committed with this page writes, checked byte for
byte, `after_tt` with `--settle-periods 2,3,5,5,5,5`). Before:
the sign-off runs of The bench in one run, above (the same delays, byte for byte, as the sign-off of the CI run at 344745e, whose ngspice CPU is also given). CPU is
ngspice's (strobe_runs.txt) and moves by a fifth or more with the machine's load (3.6 to 4.0 ms
of CPU an iteration in these runs, 3.2 to 3.4 ms in the runs before, 3.7 to 4.0 ms in the CI
run); the iterations compare the benches.

| corner, bench | iterations (time points) | ngspice CPU (s) | wall | delay_range_ps | delay_step_min_ps | delay_step_max_ps | duty_error_ps | strobe_power_mw |
|---|---|---|---|---|---|---|---|---|
| tt, before | 141,251 (43,383) | 459.0 (CI: 557.5) | 7 min 43 s | 109.1 | 1.479 | 2.045 | 2.801 | 1.858 |
| tt, `.save` | the same | 505.6 | 8 min 30 s | 109.1 | 1.479 | 2.045 | 2.801 | 1.858 |
| tt, `.save` and tt's table | 111,878 (34,383): 0.792 | 448.7 | 7 min 32 s | 109.1 | 1.478 | 2.044 | 2.800 | 1.857 |
| ss, before | 130,567 (43,383) | 444.5 (CI: 521.1) | 7 min 35 s | 168.8 | 1.006 | 3.375 | 5.519 | 1.429 |
| ss, `.save` (the bench as it stands) | the same | 468.6 | 7 min 52 s | 168.8 | 1.006 | 3.375 | 5.519 | 1.429 |
| ff, before | 154,910 (43,383) | 530.2 (CI: 579.0) | 9 min 2 s | 74.24 | 0.9163 | 1.264 | 1.983 | 2.441 |
| ff, `.save` and ff's table | 108,904 (30,508): 0.703 | 419.8 | 7 min 1 s | 74.24 | 0.9161 | 1.265 | 1.986 | 2.441 |

Every code's delay (strobe_delays.txt, to 0.001 ps) against the bench before: at ss the same at
every code (and with `.save` alone at tt); at tt within 0.006 ps (code 42; -0.003 to +0.006 ps),
every step within 0.006 ps; at ff within 0.006 ps (code 42; -0.006 to +0.004 ps), every step
within 0.007 ps (38 to 39). The tolerance held to: 0.01 ps for every code and every step. The
least and greatest steps come from the same codes as before (tt 31 to 32 and 51 to 52, ss 31 to
32 and 35 to 36, ff 51 to 52 and 61 to 62) and move by 0.002 ps or less; the duty error by
-0.001 ps at tt and +0.003 ps at ff; the warm-up drift of code 0 is unchanged (-0.0004, -0.0045,
-0.0001 ps). ngspice's size is 27 to 28 MB in every run with `.save`, 651 MB before (the
bench's resident size under `/usr/bin/time`, 104 MB).

The work of the three corners is 351,349 iterations against 426,728, 0.82; by corner 0.79 (tt),
1.00 (ss) and 0.70 (ff), and `.save` takes about 3 % more off the CPU of each.

**What a third would take (not done).** At the bench's figures its simulated time is near its
floor: 347 periods at ss (the settling of SETTLE_PERIODS at its floor there, two measured
periods a code, 32 of warm-up), 275 at tt and 244 at ff. A third of the bench before, about 116
periods at the 1 ps step, is fewer than the 128 measured periods alone. The step stays fixed at
1 ps (a step of 1.25 ps moved the steps between codes by up to 0.05 ps, The checks of these
settings; one set by the truncation error gave wrong delays or cost more,
docs/failures/strobe-lte-step.md). ngspice's Newton takes two iterations a point at least,
against 3.0 to 3.6 now, so tolerances could give at most 1.5 to 1.8 times fewer, and move the delays
(`reltol=1e-2 vntol=1e-4`: 9.3 % fewer at ff, and delays up to 0.095 ps off). What is left is the cost of an iteration: ngspice
evaluates each of the bench's FinFETs at every iteration (85 % of the transient's time),
whether or not its nodes move (`bypass=1` changed nothing). So the bench takes 0.82 of the work
of the bench before over the three corners (ss 1.00), not a third: at the CPU an iteration of
the runs before (The bench in one run, above), less the 3 % of `.save`, about 353 ngspice
CPU-seconds at tt, 431 at ss and 361 at ff, about 1,145 in all against 1,434 (estimated from the
iterations, not measured), where the aim was about 200 a corner.

**The time step, checked on the holds by corner.** Design runs `--max-step 0.5e-12` (minbreak
0.5 ps) at tt and ff on SIGNOFF_HEADER, SIGNOFF_NETLIST and the start-up file of the sign-off
runs `sched_tt` and `sched_ff` (SIGNOFF_CORNER tt and ff, so on their tables; one ngspice
process each, 2026-12-20, from the schematic; build/signoff/half_tt and half_ff) against
those runs at 1 ps. At ss the bench's deck solves as it did (the same delays, byte for byte, at
every code), so the check at ss of The bench in one run, above, is that of this bench. Figures
from strobe_delays.txt, to 0.001 ps; margin is the distance from the specification's limit at
1 ps:

| figure | tt: 1 ps / 0.5 ps (move; margin) | ff |
|---|---|---|
| delay_range_ps | 109.128 / 109.729 (+0.601; 39.1) | 74.242 / 75.003 (+0.761; 4.24) |
| delay_step_min_ps | 1.477 / 1.496 (+0.019; 0.477) | 0.916 / 0.875 (-0.041; unmet by 0.084) |
| delay_step_max_ps | 2.044 / 2.034 (-0.010; 0.956) | 1.265 / 1.274 (+0.009, now from 33 to 34; 1.735) |
| duty_error_ps (stretch) | 2.800 / 2.774 (-0.026; 0.200) | 1.986 / 1.973 (-0.013; 1.014) |
| strobe_power_mw | 1.857 / 1.857 | 2.441 / 2.440 |
| every code's delay | -1.23 to -0.63 ps | -1.54 to -0.78 ps |
| every step between successive codes | -0.047 to +0.038 ps | -0.078 (11 to 12) to +0.047 ps |
| iterations (time points); ngspice CPU | 206,479 (68,758); 756 s | 186,355 (61,008); 728 s |

Each figure moves by less than its margin, and as it moved on the bench before (its half-step
runs, The bench in one run, above): every code's delay and every step at 0.5 ps within 0.004 ps
of those of the bench before at 0.5 ps. The least step at ff, unmet, falls to 0.875 ps at half
the step (0.877 ps on the bench before).

### Cost of the three runs (the bench before this one)
The sweep in three runs against one transient: the runs of the table in The sweep in three runs,
above (each `signoff sim`
under `/usr/bin/time`, on the machine shared with other runs, loads of 2.4 to 11 on the 8
threads). These runs were held to two ngspice processes at once, so the three runs went one
after another (STROBE_PARALLEL=1) beside another bench, and at tt once more two at once
(STROBE_PARALLEL=2); the bench with its three runs at once, as the sign-off ran it, was not run
here.

| bench, corner | ngspice iterations (time points), by run | CPU (s, user + system), by run (ngspice, strobe_runs.txt) | wall |
|---|---|---|---|
| one transient, tt | 139,588 (42,883) | 288.0 | 4 min 49 s |
| three runs, tt, one at a time | 163,090 (50,399): 52,247; 56,052; 54,791 | 321.5: 95.0; 120.9; 103.2 | 5 min 21 s |
| three runs, tt, two at once | the same (the same delays, byte for byte) | 267.9: 82.7; 95.6; 87.4 | 2 min 51 s |
| one transient, ss | 129,063 (42,883) | 265.4 | 4 min 26 s |
| three runs, ss, one at a time | 151,090 (50,399): 47,721; 51,802; 51,567 | 269.2: 90.2; 94.1; 82.4 | 4 min 28 s |
| one transient, ff | 153,060 (42,883) | 312.4 | 5 min 13 s |
| three runs, ff, one at a time | 178,522 (50,399): 57,837; 61,202; 59,483 | 290.2: 96.8; 97.9; 93.2 | 4 min 49 s |

The work is 1.17 times that of one transient at every corner (iterations 1.168, 1.171 and
1.166 times; time points 1.175 times, as the simulated time: 403 periods against 343), while the
CPU measured moved by -7 to +12 % against the one transient's with the machine's load, which
moves the CPU of one run by a fifth or more (below), so the iterations, not these CPU times,
compare the benches. The longest run has 0.400
to 0.402 of the one transient's iterations at the three corners: with three cores free for it
the bench's wall time is about 0.4 of one transient's, estimated, not measured (about 2
minutes at tt against the 289 s of one transient here; the longest run took 96 s in the run
two at once, at a load of about 3). Two at once took 171 s at tt, 0.59 of the one transient's
289 s. Three runs (`RUNS`), from the split's simulated times and these iterations: two runs
would leave 0.55 of the wall time at 1.09 times the work, three 0.40 at 1.17 times, four 0.31
at 1.25 times; three cut the strobe's hold on its sign-off slot to about 0.4 (estimated) for a
sixth more CPU, and the sign-off's other jobs share the 8 cores with its three processes.

Earlier, the bench in one transient against the bench before it, run side by side on the
machine at the same time at tt (the bench before from an export of the branch it started
from, the time-step check and other runs beside them, a load of 3.3 to 4 on the 8 threads):

| bench | ngspice time points | CPU (s, `/usr/bin/time`, user + system) | wall |
|---|---|---|---|
| before (1.5 ns warm-up, six periods a code, no minbreak, default tolerances) | 54,237 | 875.6 | 14 min 39 s |
| after | 42,883 (139,588 iterations) | 630.4 | 10 min 35 s |

28 % less CPU, 1.39 times less. An earlier run of the bench before, with other runs on the
machine, took 700.8 s: the CPU of one run moves by a fifth or more with the machine's load, so
only the pair run side by side compares. The sign-off runs of the figures below, three at once with other
runs beside them: tt 598 s, ss 566 s, ff 641 s of CPU (user), 10.0, 9.5 and 10.7 minutes wall.
Of the CPU 82 % is ngspice's matrix load (the evaluation of some 300 BSIM-CMG FinFETs at every
iteration; `rusage all` in strobe.log, tt), so the cost follows the iterations: 3.25 a time point
at tt, a time point every 1 ps over 42.9 ns.

The bench costs 28 % less than before, not a third as much: at equal figures a code's hold cannot
be much shorter (above), the warm-up at ss had to be longer (the bench before measured code 0
too early there), a larger step moves the steps by more than the least step's distance from its
limit at ff, and no solver option tried (KLU, bypass, Gear) saved more than a few per cent at
equal figures.

## Figures (schematic)
The figures of the bench as it stands (`.save`, the settling holds by corner) are those of Holds
by corner, above (2026-12-20): at ss the same as the bench in one run's; at tt and ff within
0.003 ps (steps, duty) and 0.001 ps (range) of them, to the digits printed 109.1, 1.478, 2.044,
2.800 ps and 1.857 mW at tt and 74.24, 0.9161, 1.265, 1.986 ps and 2.441 mW at ff.
The figures of the bench in one run (32 periods of warm-up, KLU) are those of The
bench in one run, above (2026-12-20): at every corner, to the digits printed, the same as
those of the bench in one transient that this section gives (28 periods of warm-up, the sparse
solver, 2026-12-19). The bench in three runs between them gave
figures within 0.002 ps in the steps, 0.01 ps in the range, 0.008 ps in the duty error (ff) and
0.001 mW of these (The sweep in three runs, above).

From `signoff sim signoff/icdqlink.toml strobe --corner C` (2026-12-19, the three corners at
once, with other runs on the machine: 10.0, 9.5 and 10.7 minutes at tt, ss and ff); 64 codes in
one transient each, on the channel's strobe pair (spice/strobe_pair.sp) with the 200 fF pads
(spice/pad_esd.sp). The bench that ran them is the one described above but for three later
changes that leave its deck and figures as they were (checked: the deck it writes now is the
same byte for byte): the design-run options, the warm-up drift written with the delays, and
the warm-up check's tolerance (0.05 ps, was 0.1 ps; the three runs drift by -0.0015, +0.015 and
-0.0018 ps). A rerun at ss of the bench as it stands gave the same five figures (drift
+0.0152 ps, 600 s of CPU on a machine with a load of 20 to 30). Before: the bench before this change, in
the sign-off run of the same cells.

| figure | tt | ss | ff | before (tt; ss; ff) | specification |
|---|---|---|---|---|---|
| delay_range_ps | 109.1 | 168.8 | 74.24 | 109.2; 169.9; 74.26 | at least 70 |
| delay_step_min_ps | 1.479 | 1.006 | 0.9163 | 1.478; 1.026; 0.9063 | at least 1 |
| delay_step_max_ps | 2.045 | 3.375 | 1.264 | 2.052; 3.663; 1.279 | at most 3 |
| duty_error_ps | 2.801 | 5.519 | 1.983 | 2.778; 5.537; 1.893 | at most 3 (stretch) |
| strobe_power_mw (vdd and vddq) | 1.858 | 1.429 | 2.441 | 1.857; 1.429; 2.441 | (none) |

Against the bench before, every figure moved by less than 0.1 ps (steps, duty: at most 0.090 ps,
the duty at ff), 0.05 ps (range) and 0.1 % (power) but two at ss, which the bench before had wrong: it measured code 0 while the
receiver was still settling (docs/failures/strobe-bench-warmup.md), 1.17 ps short of its
settled delay, so its step
from code 0 to 1 (3.66 ps, its greatest step) and its range (169.9 ps) were both about 1.1 ps
too large. The greatest step at ss is now 3.38 ps, from code 35 to 36, and the step from 0 to 1
is 2.55 ps, like the other steps of code0's one unit cell. The duty error moved most at ff
(+0.09 ps): ck8's high time alternates by about 0.2 ps with the phase of the first divider,
and with six periods a code (an even number) the measured periods kept one phase of that
divider from code to code, where
holds of 2 + 2, 3 + 2 and 5 + 2 periods measure both phases across the sweep (the long holds of
8 periods, a multiple of 4, gave 1.938 ps at ff).

Not met: the greatest step at ss (3.38 ps) and the least step at ff (0.92 ps). The step
changes by a factor of about 2.3 from ff to ss (the range does: 74 to 169 ps), and within one
corner the steps differ by a factor of about 1.4, so the ratio of the greatest step at ss to the
least at ff is about 3.7, where the rows allow 3. A fix needs steps more even within a corner
(the binary weights of delay_cell and delay_cell4 matched more closely); it is not made in this
release, and signoff/pending lists the two rows.
