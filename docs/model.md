# The model: peak-distortion analysis with a voltage and timing budget

`model/` is the project's model of the lane (Python, numpy and scikit-rf). It takes every
parameter from block simulations made in the same run at the sign-off's corner, through
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, writes the analog views that the logic trains on (the
training hand-off, docs/training.md), and gives the eyes, the margins and the budget. Nothing is
kept between runs. Every figure on this page is from the model (block simulations of the
schematic in ngspice, then the model's own arithmetic); none is from a layout, and none is a
transistor run of the whole lane.

## The sequence (model/stage.py, `run(folder, header, netlist, corner, vdd, vddq) -> Result`)

1. ZQ replica (model/zq.py): each replica leg's large-signal resistance V/I at its step's
   balance point (zq at that step's reference) at every code 0..31 (one .op of 256 driver_leg
   cells, gates held where the predrivers hold them in DC), the four references (.op of zq_ref),
   the comparator's offset (copies at -4..+2 mV of overdrive, the second decision of one
   transient). The zq view (model/view.py).
2. The logic in mode `zq` (icdqlink/logicsim.py, from the logic's branch): the codes A B C D.
3. At those codes: the channel's S-parameters (model/channel_ac.py, four .ac copies, 25 MHz to
   80 GHz), what each pad carries (model/pads.py), the driver's levels at every FFE code and
   every (level, previous level) pair (its legs as spice/driver.sp has them: each group two
   full legs and three third-legs, FFE code bit k turning slice k to the tap, tap weight = bits
   set / 9), its output resistance, its edges and latency
   (model/driver.py), the reference DAC at every code and its output pole (model/refdac.py), the
   slicers' offsets, sampling instant, aperture and noise (model/slicer.py; an offset beyond the
   offset copies' +-2 mV of overdrive, as a mismatch draw gives, is measured on a
   successive-approximation input of its own, +-216 mV to 0.15 mV; the slicers' own trims at the
   middle code, 8), the strobe path from idle (model/strobe.py).
4. The lane's responses (model/responses.py) and peak-distortion analysis (model/pda.py) at
   every FFE code; the code whose worst eye opens most (the largest height x width of the worse
   eye, then the greater height: model/stage.py choose_ffe); at it, each slicer's extreme levels at its
   sampling instant at every delay code: the train view. The figures the model has at this point
   go to `model_pretrain.md` in the run folder, whatever happens next.
5. The logic in mode `train`: references, delay code, its idle-exit count. Then the model at the
   trained codes: the eyes, the budget (model/budget.py, also `budget.md` in the run folder),
   timing_margin_ui, idle_exit_word_clocks = the logic's count + the settling, rounded up.

Steps 1 to 3 run side by side (model/schedule.py; model/stage.py block_jobs): at most three
ngspice runs at once, one thread each, each in its own folder (`blocks/NAME/` in the run
folder), each started as soon as what its deck holds is there. What waits for what:

| run | its deck needs | used only in the analysis afterwards |
|---|---|---|
| zq_vref (the references) | nothing | |
| zq_offset, zq_legs | the references | |
| the logic in mode zq (Icarus, not counted among the three) | all three ZQ runs | |
| driver_levels, pads | the codes | |
| driver_edges | the codes, driver_ckq's input edge | |
| refdac (the levels) | nothing | |
| refdac_z, slicer, strobe | the DAC codes nearest the thresholds (refdac) | the strobe run's figures: the slicers' sampling instant, the DAC's LSB and pole, the receiver's coupling pole (strobe_rx) |
| slicer_noise | nothing | its sigma: the slicers' aperture |
| channel_ac, driver_ckq, strobe_rx | nothing | |

So the strobe run, the longest, starts after the DAC's 1.4 s, and only the driver's runs and the
pads wait for the logic's ZQ codes. The ready runs start in the order: the ZQ runs, the DAC,
the strobe run, the driver's runs at the codes, the mux's clock-to-q, the slicers, the channel,
the short ones. Each run writes the deck that one run after the other writes, on the same
inputs, so every figure and both views are the same (shown below, "CPU"); a failing run stops the
schedule (nothing starts after it, the runs beside it are ended) and its reason is the stage's
(tests/test_model_schedule.py: a garbled deck beside a long run, cells that are missing, with
ngspice). Shown once on the bench itself (`python3 -m model` with the tt run's header and its
cells less the strongarm subcircuit, 2026-12-19): it ended with exit status 1 after 2.3 s,
"model: strobe: ngspice failed (exit 1): Error: unknown subckt: xs0 pad vr0 cke_b q0 qb0 vdd 0
strongarm", the comparator's and the mux's runs beside it ended before their analyses finished.
`MODEL_PARALLEL=1` (an environment variable, for design runs) runs them one after the other.
The logic's training (step 5) starts as soon as the train view is written, while
`model_pretrain.md` is written.

The model bench is `python3 -m model` (model/__main__.py), the sign-off's bench `model`:
`signoff sim signoff/icdqlink.toml model --corner tt` (or ss, ff).

## Equations and their sources

**Channel** (model/channel.py). Voltage waves at each 50 ohm port, V = a + b, b = S a
(D. M. Pozar, "Microwave Engineering", 4th edition, section 4.3, "The Scattering Matrix"). A port
closed by Z_k with a source Vs_k in series gives a_k = Gamma_k b_k + Vs_k (1 - Gamma_k)/2, so
a = (I - Gamma S)^-1 c and V = (I + S) a: the transfer from any source to any port with every port
closed by its own load. The ports: the victim's tx (the driver's output resistance in parallel
with the pad's capacitance, the Thevenin voltage seen through it), its rx (the termination and the
pad's capacitance), both neighbours' near ends (their 50 ohm bench sources; their far ends are
closed by 50 ohm in the .ac, as the lane closes them). The 200 fF of pad and ESD sit at both of
the victim's ends; the IP's own pad capacitance comes from model/pads.py.

**Time responses** (B. K. Casper, M. Haycock, R. Mooney, "An accurate and efficient analysis
method for multi-Gb/s chip-to-chip signaling schemes", 2002 Symposium on VLSI Circuits, the
section on the method): the lane is linear from the driver's Thevenin source to the slicer's
input, so every waveform is a superposition of its responses to the source's edges. scikit-rf
extrapolates each transfer to DC and gives its unit-step response (`Network.extrapolate_to_dc`,
`Network.step_response`, no window); the response to an input x is
y(t) = sum_m s(t - t0 - m dt) (x_m - x_(m-1)). The channel bench's pulse check
(`channel.pulse_error_pct`) goes through this same code (benches/channel.py).

**Peak distortion** (model/pda.py; Casper et al., the sections on the method and on edge
asymmetry): y(t) = G V_(k0-1) + sum_k (V_k - V_(k-1)) e_(d_k)(t - kT), with V_k the driver's
open-circuit level of symbol k (its main level and its FFE tap on the symbol before), e_r and e_f
the responses to a rising and a falling unit edge, each with its own shape and delay. Each term
depends on three successive symbols, so the least and greatest y over every pattern come exactly
from dynamic programming over the trellis of (previous, present) symbol pairs (A. J. Viterbi,
"Error bounds for convolutional codes and an asymptotically optimum decoding algorithm", IEEE
Transactions on Information Theory, 1967, the section on the decoding algorithm), 64 symbols
back and 4 ahead. Each neighbour adds sum_k s_k A x(t + phi - kT), s_k in {0, 1, 2},
A = VDDQ/2, whose extremes are the sums of min(0, 2 A x_k) and max(0, 2 A x_k); its worst
alignment phi is the one that spreads them most, each neighbour its own. The patterns are all
symbol sequences: the 3b2s code's exclusion of the pair (1, 1) is not used (a worst case that
is a little pessimistic).

**The eye on the lane's pattern** (model/pattern.py): the same responses superposed over the
lane's own symbols (PRBS7 seed 0x7F coded 3b2s, 176 symbols after 48; the neighbours' PRBS7 of
seeds 0x35 and 0x5A, launched as the lane's bench sources launch them) and measured with the
lane's own eye code (icdqlink.lane.symbol_eye). This is the figure the lane holds against its
transistor eye (model_agreement); peak distortion is the worst case, which a run of a few
hundred symbols does not meet.

**Slicer aperture** (model/slicer.py; M. Jeeradit et al., "Characterizing sampling aperture of
clocked comparators", 2008 Symposium on VLSI Circuits, the section on the impulse sensitivity
function): while the latch is still linear its differential output is the input weighted by a
window w(t); copies whose input steps by +delta at tau_j give F(tau_j), the weight after tau_j,
from (d_j - d_-) / (d_+ - d_-). The sampling instant is where F = 1/2, the aperture the 20 to 80 %
span; the model averages every response over a uniform window of width aperture / 0.6.

**Noise** (model/slicer.py): sigma^2 = integral of S(f) sinc^2(f T) df, S the pad's voltage
noise density from .noise (the 25 ohm of line and termination, the pad's 200 fF, the slicer's
input devices; no KLU), T the sampler's window. Not in it: the slicer's own integrating and
regenerating devices (a .noise at the latch's DC balance point refers their noise through a
gain of 0.025 and gives some 200 nV per root hertz, which does not describe the clocked
integration; a periodic noise analysis would be needed) and the reference DAC's resistors.
**Random jitter**: the same noise on each of the strobe's two pads over the received strobe's
differential slope at its crossing, sqrt(2) sigma / slope (the strobe path's own devices are
not in it). Both are estimates and are printed as noise_mv_rms and rj_ps_rms.

**Strobe path** (model/strobe.py): one transient from idle (the operating point with the strobe
stopped), the bench source restarting at 100 ps, through strobe_tx, the pads, strobe_pair, dqs_rx
and rx_ckbuf with its four slicers (two on their own DACs). The sampling phase of each slicer is
its clock's fall plus the slicer's sampling instant, modulo the UI against the source's crossings;
the delay at every code is D(code) = D(0) + sum_i [d_i(sel_i) - d_i(0)] over the line's 18 stages,
each stage's delay measured between its own nodes at codes 0 and 63 (the stages are nearly
independent: each restores its edge). At tt this gives a range of 108.7 ps and steps of 1.20 to
1.95 ps; the strobe bench, stepping all 64 codes, gave 109.2 ps and 1.48 to 2.05 ps in release
0.1. The duty is the odd slicers' clock fall less the even ones' less half a period.

**Settling after idle exit** (model/strobe.py, model/refdac.py, model/driver.py): the
receiver's output phase of each edge, period by period after the restart, settled from the
first period after which it stays within half a delay step of its final value (the final value
extrapolated along a geometric decay, Aitken's delta-squared, where the run ends first), and no
sooner than the receiver's input coupling (a pole from its .ac) takes the first period's error
there; where the phase still moves without a decay at the run's end, the coupling's pole from
the largest error a phase can have (half a period), t = t_last + tau ln((period / 2) / tol).
Each reference DAC by the bound of its output pole (model/refdac.py): a single pole of time
constant tau (R_out against its capacitance, from the DAC's .ac with its slicer on it) brings a
departure V within tol after t = tau ln(V / tol) (the step response of a single-time-constant
circuit: A. S. Sedra, K. C. Smith, "Microelectronic Circuits", the appendix on
single-time-constant circuits), taken with V the DAC's full scale V(63) - V(0) and tol half an
LSB, so t = tau ln(126) = 4.84 tau whatever disturbs the output at the exit (the idle state
holds the code; the output cannot depart by more than its range). The strobe run also gives the
DACs' settling from the kickback that starts with the strobe, fitted with the same pole
(settle_dac_run_ps, a figure that is no longer the one added; where the pole is slower than the
run, the run shows no settling and the bound stands alone); the kickback's ripple at the
evaluating instant moves the threshold against the DAC's DC level, which the view's slicer
offsets carry. The driver's slowest edge, settled within 2 mV. They settle together after the
idle-exit command, so the longest of them, rounded up to word clocks, is settle_word_clocks
(the view's record) and is added to the logic's count. The bound is pessimistic: at tt the
kickback's shift settles within 0.9 ns of the restart, the bound says 4.8 ns.

**Budget** (model/budget.py; Casper et al., the section on its voltage and timing margins): the
worst eye is built up one effect at a time, each a peak-distortion analysis of the one before
with one more effect in, and each row is the opening lost: ideal (equal levels through ideal
edges: the DC gain times the mean level step, one UI), levels and FFE tap, ISI (the edge
responses up to halfway to the first round trip), reflection (the whole responses), crosstalk,
the slicer's offset after the logic's trim (the trained threshold against the eye's centre at
the trained delay), noise at Q(1e-12) = 7.03 each side, random jitter 2 Q sigma_rj, duty, and
the largest delay step (the trained instant within half a step each side). What is left is the
eye at BER 1e-12: timing_margin_ui is its horizontal part in UI (a model estimate with the
noise and jitter above).

## What was run, and its figures

`signoff sim signoff/icdqlink.toml model --corner tt --out DIR` (and `--corner ss`, `--corner
ff`, each with its own `--out` folder, two at a time), on this branch with every branch merged
(the driver's FFE as three constant-impedance slices, docs/driver.md, section FFE), 2026-12-19,
after the two fixes below (the driver's decks on the new FFE, the slicers' read). The bench
ends at every corner. Every figure is from the model: block simulations of the schematic in
ngspice, the logic's RTL in Icarus on the model's views, then the model's arithmetic; none is
from a layout or from a transistor run of the whole lane. The rates are estimates, with the
noise and jitter printed beside them.

| figure (model) | tt | ss | ff |
|---|---|---|---|
| ZQ codes A B C D (the logic on the model) | 13 12 12 11 | 20 19 20 19 | 9 7 8 8 |
| FFE code chosen (tap weight) | 1 (1/9) | 3 (2/9) | 1 (1/9) |
| trained references (slicers 0 1 2 3) | 18 18 35 35 | 23 22 37 37 | 16 15 31 31 |
| trained strobe delay code | 27 | 60 | 18 |
| worst eye, peak distortion, at the chosen FFE (mV x ps) | 17.18 x 17.31 upper | 15.40 x 11.78 upper | 17.40 x 18.23 lower |
| eye on the lane's pattern, chosen FFE (mV x ps) | 41.49 x 33.61 upper | 32.68 x 32.97 upper | 41.23 x 32.69 upper |
| each trained slicer's margin to its nearer level (mV) | 7.64, 5.85, 7.03, 5.67 | 5.57, 3.51, 5.79, 3.93 | 5.16, 8.54, 5.12, 4.49 |
| **timing_margin_ui** (estimate, with the noise and jitter below) | 0.1483 | 0.0402 | 0.1941 |
| vertical opening left at BER 1e-12 (mV) | 12.59 | 10.58 | 8.54 |
| **noise_mv_rms** (estimate) | 0.131 | 0.146 | 0.129 |
| **rj_ps_rms** (estimate) | 0.047 | 0.064 | 0.039 |
| the logic's idle-exit count (word clocks) | 14 | 14 | 14 |
| settling: strobe, DACs (bound; kickback in the strobe run), driver (ps) | 1531, 4870 (875), 45 | 1550, 7019 (1007), 69 | 1518, 3122 (1007), 36 |
| settle_word_clocks | 5 | 8 | 4 |
| **idle_exit_word_clocks** | 19 | 22 | 18 |
| slicer aperture 20-80 %, ps | 2.86 | 3.27 | 1.98 |
| duty (odd against even), ps | 1.82 | 4.92 | 0.95 |
| delay range; least and greatest step, ps | 108.7; 1.16, 1.89 | 169.6; 1.83, 2.92 | 73.9; 0.67, 1.33 |
| driver output resistance (ohm); FFE tap at the chosen code (mV, into 50 ohm) | 52.1; 11.8 | 50.5; 22.9 | 54.8; 11.1 |
| CPU: ngspice; the whole bench (s, `model_cpu_s`, `bench_cpu_s`) | 135.5; 182.4 | 123.9; 216.3 | 148.1; 209.0 |

The sign-off's rows: timing_margin met at tt (0.148 UI) and ff (0.194 UI), missed at ss
(0.040 UI against 0.1 UI, a stretch row); idle_exit met at every corner (19, 22, 18 word
clocks against 64); model_noise and model_jitter are printed with no limit. The CPU is on a
loaded machine (other benches running beside these two); the slicer run, now 40 ps longer (the
read below), took 25.2, 22.3 and 28.0 s at tt, ss and ff against 22.4 s at tt before, the
driver's level run 16.5 to 21.3 s (20 legs a copy now against 14 before).

### The eye at every FFE code (model_pretrain.md of the same runs)

The FFE code's bits are the driver's slices, so codes 1, 2 and 4 (a = 1/9) and 3, 5 and 6
(a = 2/9) differ only in which slice is on the tap; the model gives them the same figures to
the digits written, and the rule (the highest worst eye by peak distortion, the lowest code on a
tie) picks the lowest code of a weight. Worst eye by peak distortion, height x width (mV x ps),
and the eye on the lane's own pattern (176 symbols of its PRBS, the neighbours on theirs), the
upper eye unless marked:

| FFE code (a) | tt, PDA | tt, pattern | ss, PDA | ss, pattern | ff, PDA | ff, pattern |
|---|---|---|---|---|---|---|
| 0 (0) | 1.89 x 6.17 lower | 34.68 x 27.41 | -5.49 x 0 | 26.01 x 25.58 | 4.98 x 10.42 lower | 35.07 x 28.36 |
| 1, 2, 4 (1/9) | **17.18 x 17.31** | 41.49 x 33.61 | 13.37 x 14.89 | 40.55 x 33.83 | **17.40 x 18.23 lower** | 41.23 x 32.69 |
| 3, 5, 6 (2/9) | 15.21 x 11.02 | 36.47 x 26.46 | **15.40 x 11.78** | 32.68 x 32.97 | 14.17 x 11.06 | 36.71 x 24.11 |
| 7 (1/3) | 0.32 x 0.53 | 21.76 x 12.32 | 0.99 x 0.88 | 14.29 x 9.49 | -1.58 x 0 | 20.79 x 12.68 |

(bold: the code chosen.) **At ss the model's choice by peak distortion, code 3 (a = 2/9), is
one that the lane's own pattern finds clearly worse: 32.68 mV on the pattern against 40.55 mV at
code 1 (a = 1/9), 7.9 mV less, for 2.0 mV more of peak-distortion height (15.40 against 13.37
mV) and 3.1 ps less of its width (11.78 against 14.89 ps).** The transmitter's eye bench
(docs/driver.md, section FFE, the schematic) found the same order on the lane's pattern at ss:
code 1 37.6 mV, code 3 35.3 mV. The peak-distortion worst eye is the one pattern that stacks
every cursor against the eye; at a = 2/9 the tap takes 48 mV of level (the budget's "levels and
FFE tap" row at ss) and gives back more of that worst-case ISI than a = 1/9 does, while the
lane's 176 PRBS symbols never meet that pattern and see mostly the level lost. The rule was
left as it is: it judges by the worst case as the model is meant to, and no fault of the
model's was found in it once its driver decks were put on the new slices (below). At tt and ff
both measures agree on code 1, and code 7 (a = 1/3) closes the worst eye at every corner, as the
driver's design predicted.

### Budget at each corner (model, at the trained codes; `budget.md` in each run folder)

Millivolts of vertical and picoseconds of horizontal opening lost to each effect, at the
chosen FFE code, the worse eye (upper at tt and ss, lower at ff):

| closure | tt, FFE 1, upper | ss, FFE 3, upper | ff, FFE 1, lower |
|---|---|---|---|
| ideal (opening) | 90.18 mV, 62.37 ps | 83.47, 62.37 | 82.75, 62.37 |
| levels and FFE tap | 22.90, 0.03 | 47.99, 0.07 | 19.11, 0.03 |
| ISI | 27.86, 33.01 | -1.97, 33.34 | 25.43, 32.75 |
| reflection | 2.31, 1.01 | 1.83, 1.59 | 1.72, 0.70 |
| crosstalk | 19.49, 11.09 | 19.64, 15.44 | 19.08, 10.80 |
| slicer offset after trim | 3.21, 2.23 | 3.34, -0.93 | 7.07, 1.49 |
| noise at Q = 7.03 | 1.84, 1.37 | 2.05, 1.61 | 1.81, 1.63 |
| random jitter | 0.00, 0.65 | 0.00, 0.90 | 0.00, 0.55 |
| duty (odd against even) | 0.00, 1.82 | 0.00, 4.92 | 0.00, 0.95 |
| delay-step quantisation | 0.00, 1.89 | 0.00, 2.92 | 0.00, 1.33 |
| left (at BER 1e-12) | 12.59 mV, 9.27 ps | 10.58, 2.51 | 8.54, 12.13 |

The rows are built one effect at a time (the order matters where effects overlap): at ss with
a = 2/9 the tap's level loss comes first and leaves the ISI row slightly negative, the ISI being
then more than paid for by the tap.

### Two fixes in this version

- The driver's decks (model/driver.py, model/pads.py) built the first FFE design (three full
  legs a group plus two FFE legs added on the taps, the code as those legs' segment code); they
  now build each group as the driver does, two full legs and three third-legs, a third-leg on
  the tap when its slice's bit is set (docs/failures/model-ffe-slices.md). The figures of the
  earlier runs on this page's history (FFE codes 7, 7 and 4 chosen; timing_margin 0.193, -0.035
  and 0.203 UI) were of the first design and are superseded by the table above.
- At ss with every wire load doubled (`signoff sim signoff/icdqlink.toml model --corner ss --at
  cwire=3e-16`) the model stopped at "slicer 2: output 0.238 V at overdrive 0.5 mV is
  undecided": the offset run read q 60 ps after the edge, before a slow latch had resolved. It
  now reads at 100 ps, and an output still undecided there is taken as the latch balanced at
  that overdrive (docs/failures/model-slicer-read-early.md). At the nominal wire every decision
  was the same at both reads (q at 60 ps already above 0.8 vdd or below 0.2 vdd at tt, ss and
  ff in these runs; the closest, at ss, 0.57 V against 0.53 V), so the offsets are those a read
  at 60 ps gives.

### At ss with the wire load doubled

`signoff sim signoff/icdqlink.toml model --corner ss --at cwire=3e-16 --out DIR`: the block
simulations now end (every slicer decided at the read, none undecided), and the bench stops at
the logic's training: "vvp (train on view_train.txt) failed (exit 1): ERROR: training failed (no
error-free window or no lock)". So the sign-off's model rows at that point are not measured,
and neither is the lane, which runs this stage first. What the model has before the training
(model_pretrain.md): ZQ 20 19 20 19; FFE code 3 chosen; peak-distortion worst eye 13.59 mV x
10.26 ps at a = 2/9 (8.44 x 12.02 at 1/9, -11.01 at 0, -1.77 at 1/3); on the lane's pattern
33.48 x 30.89 (a = 2/9), 38.41 x 31.95 (1/9), 22.01 x 23.55 (0), 11.76 x 8.92 (1/3); aperture 4.44
ps, duty 6.29 ps, delay step 1.08 to 3.57 ps over 189.1 ps; noise 0.141 mV, random jitter 0.062
ps; settling 8 word clocks. The duty and the coarsest delay step (6.3 and 3.6 ps) are most of
the 10.3 ps that peak distortion leaves, and the training found no error-free window. The view
it trained on (view_train.txt of that run, read by a short script that is not part of the
project) is narrow but not empty: at delay codes 16, 37 and 58 every slicer has at least one
reference code whose level, its offset included, lies inside its eye (at 16: slicer 0 codes 23
to 24, slicer 1 22 to 23, slicer 2 36 to 37, slicer 3 37 to 38), and the least opening of the
four eyes at the best delay code is 6.08 mV (code 16), against a DAC step of 3.71 mV (10.01 mV
at code 13 at the nominal wire, where the training succeeds). Why the training does not find
those codes was not looked into (the logic's search). A scratch copy of the project with the
choice forced to code 1 (not committed; the same command) stopped at the same training error
(its view: all four eyes open at delay codes 19, 20, 39 to 41, 61 and 62, least opening 5.28
mV), so it is not the choice of FFE code. It stays unmet.
The view is kept as tests/cases/model_view_train_ss_cwire2.txt (a test input: the model's read-back
test reads it, and the logic's tests train on it). Why the training missed those codes was
found later in the logic: its scan tried every third delay code (d0, d0 -+ 3, ...), and none of
16, 37 and 58 is one of them. The scan now has a fine pass, every delay code at every reference,
when the coarse one finds nothing; on this view the training then ends at delay 16 with
references 24 23 37 38 (the logic's description, section "The sequence and its time"). The
model and lane benches at this load were not run again after that change.

### Simulation settings

(The comparisons in this section were made on the first FFE design and not repeated on this
version, except the slicers' read, above.)

The judged figures rest on these, each checked against a finer setting:

- idle_exit_word_clocks: the logic's count (14 word clocks at every corner, an RTL simulation)
  and settle_word_clocks, now set by the DACs' bound, tau ln(126): tau from the DAC's .ac at
  20 points a decade; at 80 points a decade tau moved from 1007.06 to 1006.93 ps at tt and from
  1451.41 to 1449.99 ps at ss, far less than the 3 % (tt) and 5 % (ss) that would move the
  rounded-up count (4.87 ns -> 5, 7.02 ns -> 8).
- The strobe run (phase, delays, duty, the strobe's settling): with its largest step halved
  (1 ps to 0.5 ps, tt, a design run of model/strobe.py on the same netlists, before the changes
  below), the strobe's settling moved from 1530.9 to 1530.7 ps, the duty from 1.819 to 1.824 ps,
  the delay range from 108.7 to 109.4 ps, and the even slicers' sampling phase by 1.3 ps (about
  one delay step), which moves the delay code that training picks by about one code.
- timing_margin_ui: peak distortion on a 1 ps grid of sampling times, the budget's on 0.25 ps;
  with both halved (the model's arithmetic replayed on the tt run's block outputs) it moved from
  0.19310 to 0.19365 UI and the peak-distortion eye's width from 18.585 to 18.617 ps, the trained
  codes the same; its own margin against 0.1 UI at tt is 0.093 UI.

The settings changed for CPU, and what each moved (each against the same deck without it, or
the same block outputs, at the corner named):

| change | saved (ngspice CPU, the run it is in) | moved |
|---|---|---|
| reference DAC .op started from each node's intended value (.nodeset) instead of from zero | 29.7 s to 1.2 s at ff (dynamic gmin stepping before) | nothing: all 64 levels the same to ten digits (ff) |
| strobe run's idle operating point by source stepping (`.options gminsteps=0`) | 9.9 s to 2.4 s of its operating point (tt) | every node within 57 uV; the transient the same to the digits written (tt) |
| the same for the ZQ comparator's and the driver's clock-to-q runs | 0.5 s each | every node within 50 and 12 uV |
| strobe run: breakpoints closer than the 1 ps step merged (`minbreak`) | 8 % fewer time points, some 18 % less CPU of that run | delay at every code within 0.12 ps, least and greatest step by 0.05 ps, duty 0.005 ps, settling within 1 ps (tt); least step 0.59 to 0.67 ps, greatest 1.36 to 1.33 ps, duty 0.92 to 0.95 ps at ff |
| slicer run: the same (`minbreak` 0.5 ps) | some 15 % of that run (one comparison, at different times on a loaded machine) | offsets the same, sampling instant 0.006 ps, aperture 2.829 to 2.856 ps (tt) |
| slicer aperture copies: 6 step times (0 to 15 ps) instead of 10 (-6 to 21 ps) | 4 slicers and 2 clock buffers of 28 and 10 | nothing: instant and aperture the same to 0.1 fs at tt, ss and ff (the dropped ones flat at F = 1 and 0) |
| ZQ comparator: the second decision read at 370 ps (after its clock's fall) instead of 450 ps | 17 % of that transient | nothing: every copy railed within 45 uV and equal at 360, 370, 390 and 450 ps at tt, ss and ff |
| ZQ comparator: the copy at +4 mV dropped (6 overdrives instead of 7) | a seventh of that run | nothing at tt, ss, ff (the decisions change between -4 and 0 mV); the least offset it can tell is -1.5 mV instead of -3 mV |
| driver levels: the levels read from the .ac's own operating point (`set keepopinfo`, the plot op1) instead of an .op before it, which the .ac solved again; KLU for the 66 copies' 6,600 devices | 27.8 s to 13.9 s (the operating point kept), then to 3.0 s (KLU), a design run of the tt deck alone; 21 to 24 s to 2.8 to 4.3 s at tt, ss and ff at both wire loads (design runs, three at a time) | nothing: all 198 values the deck prints the same, at tt, ss and ff, each at the nominal and the doubled wire load |
| pads: one .ac at 1 MHz and 1 GHz (points 0 and 3 of `ac dec 1`, their frequencies read back and checked) without the .op before it, whose values nothing read | 3.3 s to 0.9 s at tt (three operating points, each by dynamic gmin stepping, to one); 1.0 to 2.4 s to 0.3 to 0.8 s at ss and ff and with the wire load doubled | nothing: the same 8 values at tt, ss and ff, at both wire loads |

Tried and left: the channel's .ac at 50 MHz steps (1600 points instead of 3200, 3 to 5 s less):
on the same block outputs at ff (a replay of the model's arithmetic), the peak-distortion eye
fell from 13.51 to 13.38 mV and 19.55 to 19.47 ps, the pattern eye by 0.06 mV, timing_margin_ui
moved by 0.0001 UI and the trained codes stayed; a 1 % change of the eye for 3 % of the CPU, so
the grid stays at 25 MHz. The strobe run's code switch moved from 2.1 to 1.8 ns (11 % of that
run): the receiver's phase in the code-0 window was still drifting by 1.0 ps (0.5 ps at 1.9 ns),
so it stays at 2.1 ns.

Tried and left in this version (design runs of the tt decks alone, `ngspice -b` with the sign-off's
start-up file; figures from the model's own code on their outputs):
- KLU in the transients and the channel's .ac: the strobe run 52.6 s against 52.4 s, the slicers
  29.8 against 30.1 s, the driver's edges 25.2 against 25.7 s, the ZQ comparator 13.8 s against
  12.3 s, the channel 12.2 against 11.9 s (against the sparse solver's runs in the sign-off's tt
  run before this version; the machine loaded both times): no saving, so the matrix solution is
  not what those runs spend their time on; and the waveforms differ in their last digits (the
  driver's pad by up to 8 nV). Only the large operating points gain (above).
- The driver edge run's operating point by source stepping (`gminsteps=0`, as the strobe run's):
  4.0 s to 1.2 s of that operating point at tt (3.8 to 1.9 s at ss and ff); the pad within 3 uV,
  every delay and settling time the same to 0.1 fs at tt, ss and ff, but the model's figures
  moved in their sixth digit (the peak-distortion eye 17.1773 to 17.1774 mV, timing_margin_ui
  0.148274 to 0.148275, the slicers' margins by 0.01 uV, at tt, codes the same): 2 % of the
  stage's ngspice CPU for figures no longer the same, so the edge run keeps gmin stepping.
- The driver levels' copies at FFE codes 2 and 4 (the same circuit as code 1 with another slice
  on the tap) and 5 and 6 (as 3): kept, since the whole run costs 3 s with KLU.
- The strobe run ending earlier at the faster corners: at tt the last code-63 edge that the
  delays use leaves the line at 2.47 ns, 0.28 ns before the run's end (the strobe run of the
  version before, stage by stage), so at most some 10 % of that run at tt, nothing at ss, whose
  slower line sets the length, for a length that depends on the corner; not done.

### CPU

**Side by side (this version).** The block simulations run side by side (model/schedule.py, the
sequence above), the driver's level deck and the pads' deck as in the settings table. `make
netlist`, then `signoff sim signoff/icdqlink.toml model --corner tt --out DIR` under
`/usr/bin/time -v`, four runs one after the other on the same machine (2026-12-19), alternating
the code before this version (a copy of the branch as it was, on the same netlists) and this
version, with other work running beside them (load average 4 to 7 of the 8 threads):

| run, tt | wall (s) | CPU, user + sys (s) | bench_cpu_s | ngspice, model_cpu_s | the block simulations' wall, model_blocks_wall_s |
|---|---|---|---|---|---|
| before, first | 289.7 | 285.4 | 282.9 | 198.3 | (one after the other) |
| this version, first | 158.6 | 257.9 | 255.7 | 169.0 | 80.8 |
| before, second | 288.4 | 285.6 | 283.0 | 199.9 | (one after the other) |
| this version, second | 145.3 | 255.1 | 252.6 | 166.4 | 68.5 |

Every figure that the bench prints, its CPU and wall figures apart, is the same in all four runs
to the last digit printed, and the zq and train views (view_zq.txt, view_train.txt), budget.md
and the logic's codes files are the same byte for byte. Before the two deck changes, a run with
the runs side by side alone was compared in the same way and more: every deck in blocks/ the same
text but for its folder's path, every waveform file the same byte for byte. Per run (the second
pair, from model_pretrain.md): driver_levels 29.0 s to 3.6 s, pads 2.5 to 0.7 s; the runs that
did not change moved with the machine's load (the strobe run 72.1 and 66.3 s, driver_edges 30.7
and 29.3 s, the slicers 30.4 and 30.8 s). Each run's CPU is now its own process's, from its exit
record, whatever runs beside it (icdqlink.spice.run_counted).

Where the wall time goes now (the second run of this version, from its files' times): the ZQ
runs and the logic's zq run give the codes at 18 s; the block simulations end at 68 s, set by the
strobe run (started at 1 s, after the DAC's levels; 66 s of CPU under this load, 52 s in the
sign-off's tt run before this version); the peak-distortion analysis writes the train view at
72 s; the logic's training (Icarus on the model's view, not changed here) runs from 72 to 141 s,
model_pretrain.md written beside it by 81 s; the budget is written at 144 s. The strobe run and the
logic's training are each about half of the stage's wall time now. In the sign-off the stage runs
twelve times (the model bench at three corners, in each of the six lane runs, and in the circuit
fault's three reruns): some 30 s less ngspice CPU and 130 to 145 s less wall a run, on this
machine's load; its three runs at once are three of the machine's threads while they last.
The whole bench was run with this version at tt only; at ss and ff the stage's decks are those
of the version before (the runs side by side write the same decks) but for the driver's level
deck and the pads' deck, whose values were compared at every corner (the settings table), and
the bench itself was not rerun there.

**Before this version.** On the version before: 182.4, 216.3 and 209.0 s for the whole bench at tt, ss and ff (135.5, 123.9
and 148.1 s of it ngspice), run two at a time on a loaded machine (the table above); the
comparison below was made on the first FFE design.

Before and after, run side by side on the machine at the same time (the same corner, the same
netlists; the figures are the CPU seconds that the model's own record gives, model_pretrain.md
and bench_cpu_s, and the machine was loaded, some 7 of its 8 threads busy, which makes every
figure here larger than on a quiet machine: the same code before the changes took 107 to 130 s
of ngspice in earlier runs and 139 to 190 s in these):

| corner | before: ngspice; to the train view | after: ngspice; to the train view | after: the whole bench, with the training |
|---|---|---|---|
| tt | 152.0; 155.8 | 124.9; 129.5 | 171.3 |
| ss | 144.0; 147.8 | 121.5; 126.0 | 171.4 |
| ff | 139.0; 142.4 | 92.1; 95.6 | 151.9 |

(`signoff sim signoff/icdqlink.toml model --corner X --out DIR`, the code before these changes
from a copy of the branch as it was, the code after from this branch, both at once. The code
before ended at the training, which failed; its whole bench is not comparable.) Per run at tt,
before and after: the reference DAC's .op 5.8 and 1.2 s (at ff 20.1 and 0.9 s), the strobe run
60.4 and 50.2 s (ff 51.6 and 33.3 s), the ZQ comparator's offset 21.2 and 15.2 s, the slicers
28.6 and 22.4 s; the runs that did not change (driver_edges 14.0 and 16.1 s, channel_ac 7.7 and
5.7 s) show how much the machine's load alone moves a figure, some 15 %.

The logic's training now takes most of the rest: its run on the model's view (icdqlink.logicsim
in mode train, the reference scan before the lock, 5,800 to 7,800 word clocks simulated) took
38 s of CPU at tt run alone, against about 10 s for the run that failed before the scan. So the
bench stays over the 2 CPU-minutes aimed at: 152 to 171 s a corner in these runs, and 140, 151
and 165 s (tt, ss, ff; 94, 98 and 112 s of it ngspice) in the last three, with the logic's later
commits.

## The circuit fault that moves a model row

(Shown on the first FFE design, before the driver's decks were put on the FFE slices; not run
again on this version.)

tests/faults/circuit_model_refdac_decap.patch (build = "make netlist", fails = "spec:idle_exit"):
the reference DAC's output decoupling capacitor CD in cells/refdac6.sch written as 50p instead
of 50f, a slip of the unit. The DAC's settled levels do not change; its output pole's time
constant goes from 1.0 ns to 1.0 us. Shown on a scratch copy of the project with the patch
applied (`patch -p1 < tests/faults/circuit_model_refdac_decap.patch`, `make netlist`, then
`signoff sim signoff/icdqlink.toml model --corner tt`), against the same command on the project:

| figure (model, tt) | without the patch | with it |
|---|---|---|
| the DAC's output pole, tau | 1.007 ns | 1.000 us |
| the DACs' settling, the bound of their pole over full scale | 4.87 ns | 4836 ns |
| the DACs' settling in the strobe run (kickback) | 0.88 ns | none within the run (1.97 ns) |
| strobe, driver settling | 1.53 ns, 0.04 ns | 1.53 ns, 0.04 ns |
| settle_word_clocks | 5 | 4837 |
| the logic's idle-exit count, the training's references and delay | 14; 18 18 34 34, 23 | 14; 18 18 34 34, 23 |
| **idle_exit_word_clocks** (printed by the bench) | 19 | 4851 |
| timing_margin_ui | 0.193 | 0.169 |

With the patch the sign-off printed "row idle_exit, missed on the schematic: 4851 word clocks (at
most 64) at tt", the bench ending with every figure (shown at tt only; the fault entry reruns
the row at every corner). timing_margin_ui moved as well: the view's slicer offsets differ (the
DAC's kickback moves its output less on the larger capacitor), so the trained thresholds sit
differently against the eye's centre.

The first circuit fault (the strobe receiver's bias resistors, 10Meg for 10k) stopped the bench
at the strobe run instead of giving a figure, which the sign-off counts as no catch; it was
replaced (docs/failures/model-fault-stops-bench.md). A strobe path that does not toggle at all
within the model's run still stops the bench: its delays, which the train view needs, cannot be
measured then.

## Not done, or not met

- timing_margin (a stretch row) is missed at ss: 0.040 UI against 0.1 UI (the budget above: the
  duty, 4.9 ps, and the delay step, 2.9 ps, take most of the 11.8 ps that peak distortion leaves).
- At ss with the wire load doubled the bench stops at the logic's training (no error-free
  window on the model's view; above): timing_margin, idle_exit, model_noise and model_jitter are
  not measured there, and the lane, which runs this stage first, does not run there.
- The FFE choice. Judged by the worst eye's height alone, peak distortion chose code 3
  (a = 2/9) at ss, which gives a clearly smaller eye on the lane's own pattern than code 1
  (32.68 against 40.55 mV; the table above is from that rule). The rule now takes the worst
  eye's opening as an area, height times width, since the slicer needs both margins: at ss code
  1 opens 13.37 mV x 14.89 ps (199 mV ps) against code 3's 15.40 mV x 11.78 ps (181), so it
  chooses code 1 there, as it already did at tt and ff (docs/failures/model-ffe-height-only.md).
- The DACs' settling is a bound (full scale through one pole), not a transient of what happens
  at the exit; it is 3 to 7 ns of the 18 to 22 word clocks.
- A strobe path that does not toggle at all within the model's strobe run still stops the bench
  (no delays for the train view); a slower restart than the run's is not measured.
- Noise and jitter leave out the slicer's and the strobe path's own devices (above).
- The peak-distortion patterns do not use the 3b2s code's exclusion of the pair (1, 1).
- The driver's levels come from its legs with their gates at the rails (DC), its Thevenin
  resistance from its small-signal output resistance at the middle level, FFE off (the FFE
  slices keep the impedance by design; the resistance at each code and pair is measured,
  driver_levels in the run folder, but the channel's termination takes the middle level's).
- CPU: over the 2 CPU-minutes aimed at (above): 253 to 256 s for the whole bench at tt in this
  version's runs on a loaded machine, 166 to 169 s of it ngspice, most of the rest the logic's
  train run; the strobe run (52 to 72 s) and the slicers (30 s) were not made cheaper (settings
  above). Tried and
  left: replacing the reference DAC on each slicer-offset copy by a source behind the DAC's
  measured output resistance and capacitance (18 s instead of 25 to 28 s at tt) moved the
  high-threshold slicers' offsets from 0 to -1.25 mV (one overdrive step), so the DAC itself
  stays in that run; the .ac grid and the strobe run's code switch (above).
- Where the model puts the eye in time: on the first FFE design the logic trained on the
  model's views to delay codes 23, 14 and 14 (tt, ss, ff), on this driver to 27, 60 and 18
  (above); the lane's first method in release 0.1 (its own training on the transistors, FFE
  off) chose 27, 41 (the same phase as 17) and 21. Not compared further here.
