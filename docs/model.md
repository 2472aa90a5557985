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
   the comparator's offset (copies at -4..+4 mV of overdrive, the second decision of one
   transient). The zq view (model/view.py).
2. The logic in mode `zq` (icdqlink/logicsim.py, from the logic's branch): the codes A B C D.
3. At those codes: the channel's S-parameters (model/channel_ac.py, four .ac copies, 25 MHz to
   80 GHz), what each pad carries (model/pads.py), the driver's levels at every FFE code and
   every (level, previous level) pair, its output resistance, its edges and latency
   (model/driver.py), the reference DAC at every code and its output pole (model/refdac.py), the
   slicers' offsets, sampling instant, aperture and noise (model/slicer.py), the strobe path from
   idle (model/strobe.py).
4. The lane's responses (model/responses.py) and peak-distortion analysis (model/pda.py) at
   every FFE code; the code whose worst eye is highest; at it, each slicer's extreme levels at its
   sampling instant at every delay code: the train view. The figures the model has at this point
   go to `model_pretrain.md` in the run folder, whatever happens next.
5. The logic in mode `train`: references, delay code, its idle-exit count. Then the model at the
   trained codes: the eyes, the budget (model/budget.py, also `budget.md` in the run folder),
   timing_margin_ui, idle_exit_word_clocks = the logic's count + the settling, rounded up.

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

**Settling after idle exit** (model/strobe.py, model/driver.py): the receiver's output phase of
each edge, period by period after the restart, settled from the first period after which it
stays within half a delay step of its final value (the final value extrapolated along a
geometric decay, Aitken's delta-squared, where the run ends first), and no sooner than the
receiver's input coupling (a pole from its .ac) takes the first period's error there; each
reference DAC at its slicer's evaluating instants, fitted with the DAC's own output pole (from
its .ac), settled within half an LSB (the kickback's ripple at that instant also moves the
threshold against the DAC's DC level, which the view's slicer offsets carry); the driver's
slowest edge, settled within 2 mV. They settle together after the idle-exit command, so the
longest of them, rounded up to word clocks, is settle_word_clocks (the view's record) and is
added to the logic's count.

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

`signoff sim signoff/icdqlink.toml model --corner tt` (and `--corner ss`, `--corner ff`), on
this branch with the logic's branch merged, 2026-12-19. **The model bench fails at every
corner, at step 5**: the logic's training ends in `ERROR: training failed (no error-free window
or no lock)` on the model's train view. The model's peak-distortion eyes are 13.0 mV (tt,
FFE 7), 7.9 mV (ss, FFE 7) and 13.5 mV (ff, FFE 4) high: every slicer passes with the low
references at codes 17 to 19 and the high ones at 33 to 35 at tt (delay codes 20 to 26), 19 to 20
and 37 to 38 at ss (delay 13 to 15), 14 to 16 and 29 to 30 at ff (delay 7 to 20), and the
training's lock tries only its reset references (14, 40) and those scaled by 7/8, 3/4 and 9/8
together, none of which lands in both (the model's views are tests/cases/model_view_train_tt.txt, _ss.txt and _ff.txt).
So no trained codes, idle_exit_word_clocks, timing_margin_ui or trimmed budget come out of the
bench yet. The figures below are those the model had before the training, from the same runs
(`model_pretrain.md` in each run folder).

| figure (model, before training) | tt | ss | ff |
|---|---|---|---|
| ZQ codes A B C D found by the logic on the model | 13 12 12 11 | 20 19 20 19 | 9 7 8 8 |
| FFE code chosen (the worst peak-distortion eye highest) | 7 | 7 | 4 |
| worst eye, peak distortion, at that code (mV x ps) | 13.0 x 18.6 upper | 7.9 x 12.0 upper | 13.5 x 19.6 upper |
| worst eye, peak distortion, FFE 0 | 2.8 x 7.7 upper | closed (-4.8 mV) | 6.0 x 11.5 upper |
| eye on the lane's pattern, FFE 0 (mV x ps) | 33.5 x 26.7 upper | 26.9 x 25.0 upper | 34.8 x 27.9 upper |
| eye on the lane's pattern, chosen FFE | 37.5 x 32.9 upper | 33.9 x 31.8 upper | 37.0 x 32.8 upper |
| release 0.1 transistor lane, FFE off (its own codes) | 32.0 x 25.2 upper | 21.2 x 21.4 upper | 29.3 x 26.4 |
| noise at the slicer input (estimate, see above), mV rms | 0.131 | 0.146 | 0.129 |
| random jitter (estimate, see above), ps rms | 0.047 | 0.064 | 0.039 |
| slicer aperture 20-80 %, ps | 2.83 | 3.25 | 1.96 |
| duty (odd against even), ps | 1.82 | 4.91 | 0.92 |
| delay range; least and greatest step, ps | 108.7; 1.20, 1.95 | 169.6; 1.86, 2.95 | 74.0; 0.59, 1.36 |
| settling after idle exit: strobe, DACs, driver (ps) | 1531, 870, 36 | 1550, 1007, 58 | 1518, 995, 30 |
| settle_word_clocks | 2 | 2 | 2 |

The release 0.1 lane ran with the transistor calibration's codes (tt 13 12 12 11, ss 20 20 20
19, ff 9 7 8 8) and FFE off, over 264 payload bits; the model's pattern eye at FFE 0 is 5 % above
it at tt, 27 % above it at ss and 19 % above it at ff (at tt and ff the logic found the same ZQ
codes on the model as the calibration script on the transistors; at ss B is one lower).

### Budget at each corner (model, before the trim: its row at zero)

The upper eye is the worse at every corner. Millivolts of vertical and picoseconds of horizontal
opening lost to each effect, at the chosen FFE code:

| closure | tt, FFE 7 | ss, FFE 7 | ff, FFE 4 |
|---|---|---|---|
| ideal (opening) | 83.4 mV, 62.4 ps | 92.5 mV, 62.4 ps | 78.4 mV, 62.4 ps |
| levels and FFE tap | 13.1, 0.0 | 10.1, 0.0 | 10.2, 0.0 |
| ISI | 35.3, 31.6 | 52.7, 36.8 | 33.5, 31.4 |
| reflection | 2.4, 1.0 | 2.2, 1.0 | 2.0, 0.8 |
| crosstalk (both neighbours, worst alignment) | 19.5, 11.2 | 19.7, 12.5 | 19.1, 10.5 |
| slicer offset after trim | not trained | not trained | not trained |
| noise at Q = 7.03 | 1.8, 2.0 | 2.1, 1.9 | 1.8, 1.2 |
| random jitter | 0, 0.7 | 0, 0.9 | 0, 0.6 |
| duty | 0, 1.8 | 0, 4.9 | 0, 0.9 |
| delay-step quantisation | 0, 2.0 | 0, 3.0 | 0, 1.4 |
| left at BER 1e-12 | 11.2 mV, 12.2 ps | 5.8 mV, 1.5 ps | 11.7 mV, 15.6 ps |

Where the ss eye goes: of 107 mV that equal levels through ideal edges would open at ss with FFE
off, the ISI of the lossy channel with its 200 fF pads takes 89 mV (the pulse's main cursor is
0.35 of its DC gain, and the cursors around it add 0.12 of it) and crosstalk 20 mV, so peak
distortion leaves it closed; the FFE tap at code 7 costs 10 mV of level and gives back 36 mV of
ISI, and 5.8 mV x 1.5 ps are left at BER 1e-12. On the lane's own 176 symbols, which meet
neither the worst pattern nor the worst alignment of the neighbours, the model's eye at ss is
26.9 mV x 25.0 ps with FFE off and 33.9 mV x 31.8 ps with FFE 7: the release 0.1 transistor eye
(21.2 mV x 21.4 ps, FFE off) against the specification's 40 mV x 25 ps is mostly ISI, and FFE 7
is where the model sees the most of it recovered; 40 mV is above what the model finds even on
the lane's pattern.

### Time step

The judged figure, idle_exit_word_clocks, rests on the strobe run's settling. With the strobe
run's largest step halved (1 ps to 0.5 ps, tt, a design run of model/strobe.py on the same
netlists), the strobe's settling moved from 1530.9 to 1530.7 ps, the DACs' from 870 to 877 ps
and 812 to 809 ps, the duty from 1.819 to 1.824 ps, the delay range from 108.7 to 109.4 ps, and
settle_word_clocks stayed 2; the even slicers' sampling phase moved by 1.3 ps (about one delay
step), which moves the delay code that training picks by about one code.

### CPU

Of the last sign-off runs (`signoff sim ... model --corner X --out ...`, two at a time on the
machine): up to the train view, the ngspice runs took 106.7 CPU seconds at tt, 118.9 at ss and
130.1 at ff, and the whole process with the logic's zq run 110.7, 122.5 and 133.6; the logic's
train run, which then failed, took about 10 s more. The largest runs are the strobe path (34 to
47 s), the slicers (18 to 23 s) and the ZQ comparator's offset (16 to 19 s); at ff the reference
DAC's operating point took 18 s (5 to 8 s at tt and ss). An earlier set of the same runs, with
more runs sharing the machine, took 125 to 168 s of ngspice. Where the training succeeds its own
run (about 20 s on the logic's views) comes on top: about 2.2 to 2.6 CPU-minutes a corner,
over the 2 aimed at.

## The circuit fault that moves a model row

tests/faults/circuit_model_strobe_rx_bias.patch (build = "make netlist"): the strobe receiver's
self-bias resistors R3 and R4 written as 10Meg instead of 10k. Shown on a scratch copy of the
project with the patch applied (`make netlist`, then `signoff sim signoff/icdqlink.toml model
--corner tt`): the model's .ac of the receiver's input coupling puts its corner near 15 MHz
instead of 2.3 GHz, and after the restart the received strobe does not toggle within the run
(it stays stuck for longer than the 2.6 ns simulated), so the bench ends with "strobe: cke_b does
not fall in the code-0 window: the strobe path has not restarted 2.0 ns after idle exit", before
the training, and idle_exit gets no figure. Without the patch the strobe settles in 1.5 ns. (A
first try wrote 10M, which SPICE reads as 10 milliohm: that barely moved the corner.) As long as
the bench also fails without the patch (at the training, above), the fault cannot be told apart
from the nominal run by the row alone.

## Not done, or not met

- The model bench does not end at any corner: the logic's training fails on the model's views
  (above). The rows model (timing_margin, model_noise, model_jitter) and idle_exit stay pending.
- Noise and jitter leave out the slicer's and the strobe path's own devices (above).
- The peak-distortion patterns do not use the 3b2s code's exclusion of the pair (1, 1).
- The driver's levels come from its legs with their gates at the rails (DC), its Thevenin
  resistance from its small-signal output resistance at the middle level; the FFE legs' change
  of that resistance is not in the channel's termination.
- CPU: over the 2 CPU-minutes aimed at (above). Tried and left: replacing the reference DAC on
  each slicer-offset copy by a source behind the DAC's measured output resistance and
  capacitance (18 s instead of 25 to 28 s at tt) moved the high-threshold slicers' offsets from
  0 to -1.25 mV (one overdrive step), so the DAC itself stays in that run.
- Where the model puts the eye in time, against the lane's first method in release 0.1 (its own
  training on the transistors, FFE off): the model's windows (all four slicers passing) are at
  delay codes 20 to 26 at tt, 13 to 15 at ss and 7 to 20 at ff (FFE 7, 7, 4), the first method
  chose 27, 41 (the same phase as 17) and 21. The model's centre is 3 to 8 codes (7 to 9 ps)
  earlier; part of it is the FFE's shift of the eye, and it is not yet explained further. The
  lane on the model's codes will show whether it costs margin.
