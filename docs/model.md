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
   the comparator's offset at each step, straight and swapped (eight copies, each on its own
   successive-approximation input in one transient; until the offset cancellation, copies at
   -4..+2 mV of overdrive, the second decision of one transient). The zq view (model/view.py).
2. The logic in mode `zq` (icdqlink/logicsim.py, from the logic's branch): the codes A B C D.
3. At those codes: the channel's S-parameters (model/channel_ac.py, four .ac copies, 25 MHz to
   80 GHz), what each pad carries (model/pads.py), the receive equaliser's transfer and input
   admittance on the channel's grid and its DC gain (model/ctle.py), the driver's levels at every FFE code and
   every (level, previous level) pair (its legs as spice/driver.sp has them: each group two
   full legs and three third-legs, FFE code bit k turning slice k to the tap, tap weight = bits
   set / 9), its output resistance, its edges and latency (model/driver.py; the latency from
   the 8 GHz clock through a clkbuf carrying the slice's whole clock load, both rails' muxes and
   retime2s: docs/failures/model-ckq-clock-load.md), the reference DAC at every code and its
   output pole (model/refdac.py), the slicers' offsets (an offset beyond the offset copies' +-2 mV
   of overdrive, as a mismatch draw gives, is measured on a successive-approximation input of its
   own, +-216 mV to 0.15 mV; the slicers' own trims at the middle code, 8), the nominal slicers'
   trim table (their trip point at every code of their own trim, model/slicer.py trim_table:
   "The slicers' trims" below), each slicer's sampling
   instant and aperture, and the pad's noise (model/slicer.py), the slicers' own noise and the
   strobe path's jitter (model/noise.py), the strobe path from idle (model/strobe.py: the
   receiver's own run from idle, then the path after the receiver over the last twelve periods
   before the code's switch and the code-63 window, driven by that run's output).
4. The lane's responses (model/responses.py) and peak-distortion analysis (model/pda.py) at
   every FFE code; the code whose worst eye opens most (the largest height x width of the worse
   eye, then the greater height: model/stage.py choose_ffe); at it, each slicer's extreme levels at its
   sampling instant at every delay code: the train view. The figures the model has at this point
   go to `model_pretrain.md` in the run folder, whatever happens next.
5. The logic in mode `train`: trims, references, delay code, its idle-exit count. Then the model
   at the trained codes: the eyes, the budget (model/budget.py, also `budget.md` in the run
   folder; its slicer offset the residual after the logic's trim over 128 slicers whose offsets
   span the trim's reach, model/residual.py), timing_margin_ui, idle_exit_word_clocks = the
   logic's count + the settling, rounded up; and the neighbours' alignment for the lane (below).

Steps 1 to 3 run side by side (model/schedule.py; model/stage.py block_jobs): at most three
ngspice runs at once, one thread each, each in its own folder (`blocks/NAME/` in the run
folder), each started as soon as what its deck holds is there. What waits for what:

| run | its deck needs | used only in the analysis afterwards |
|---|---|---|
| zq_vref (the references) | nothing | |
| zq_offset, zq_legs | the references | |
| the logic in mode zq (Verilator, then Icarus; not counted among the three) | all three ZQ runs | |
| driver_levels, pads | the codes | |
| driver_edges | the codes, driver_ckq's input edge | |
| refdac (the levels) | nothing | |
| ctle (the receive equaliser) | nothing | |
| refdac_z, slicer, slicer_trim, strobe | the DAC codes nearest the thresholds at the slicers' input (refdac, and ctle's DC gain) | the strobe run's figures: the slicers' sampling instant, the DAC's LSB and pole, the receiver's coupling pole (strobe_rx) |
| slicer_noise (the pad's .noise) | nothing | its sigma: the slicers' aperture |
| slicer_devnoise (the slicers' own noise at both thresholds at their input, model/noise.py) | ctle's DC gain | |
| strobe_jitter (the strobe path's own jitter, model/noise.py) | the strobe run's waveforms (each stage's input) | the delay code (after the training) |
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

**Receive equaliser** (model/ctle.py, model/responses.py): the slicers sit behind rx_ctle, so
every response is taken at their input: H_v = H_eq V_rx / Vs and H_x = H_eq V_rx / Vs_x, with
H_eq(f) = V_sin / V_pad from an .ac of the cell with the four slicers and sin's wire on its
output, driven from an ideal source at the pad (at VDDQ/4 in DC), on the channel's own grid
(25 MHz to 80 GHz). The same run gives the admittance Y_eq(f) that the equaliser and its slicers
add at the pad, which model/responses.py adds to both of the victim's terminations (the
receiving slice's and the sending slice's idle receive half, which has its own equaliser);
model/pads.py measures each pad without them. Its DC gain a (the operating point's v(sin) /
v(pad)) refers the slicers' thresholds to their input: the DAC codes of the slicer, strobe and
DAC-pole runs are those nearest a VDDQ/8 and 3 a VDDQ/8. The model's eyes, its budget, the train
view's levels and so the logic's references are all at the slicers' input, as the lane's eye
rows are. pad_cap_rx_ff and pad_cap_tx_ff include the equaliser's Im(Y_eq) / w at 1 GHz
(printed alone as ctle_pad_cap_ff), with ctle_dc_gain and ctle_gain_8ghz_db (|H_eq| at 8 GHz
over a, in dB).

**Time responses** (B. K. Casper, M. Haycock, R. Mooney, "An accurate and efficient analysis
method for multi-Gb/s chip-to-chip signaling schemes", 2002 Symposium on VLSI Circuits, the
section on the method): the lane is linear from the driver's Thevenin source to the slicer's
input, so every waveform is a superposition of its responses to the source's edges. scikit-rf
extrapolates each transfer to DC and gives its unit-step response (`Network.extrapolate_to_dc`,
`Network.step_response`, no window); the response to an input x is
y(t) = sum_m s(t - t0 - m dt) (x_m - x_(m-1)). The channel bench's pulse check
(`channel.pulse_error_pct`) goes through this same code (benches/channel.py).

**Each level's own source resistance** (model/responses.py, equation (2)). The driver is a
Thevenin source of level V(a, p, f) (open circuit, from its level into 50 ohm and its small-signal
resistance Z(a, p, f) at that operating point, model/driver.py), and the responses are built on
one source resistance, R_drv, the middle level's. Into the DC load R_L that the pad drives (the
channel's input with its far end terminated as in the lane, and the equaliser's DC input
conductance in parallel: responses.dc_load), the level on the pad is V R_L / (R_L + Z), while
the responses give V R_L / (R_L + R_drv); so the model drives them with
V_eff = V (R_L + R_drv) / (R_L + Z). Where the termination sits near 50 ohm and the levels'
resistances near each other, V_eff is V within a fraction of a percent (tt, ss); at ff the
untrimmed termination is 39.8 ohm and the high level's resistance 56.2 ohm against 51.8 at the
middle, and without equation (2) the model's high level sat about 3 mV too high at the slicers'
input. Measured at ff (the lane's sign-off run of main at 9ce4fe5, `signoff sim
signoff/icdqlink.toml lane --corner ff --at cwire=1.5e-16`, 2026-12-20, its waveform at the
slicer input against the model's waveform on the same symbols, aligned in time; model, and
schematic for the lane):

| at ff | level 0 / 1 / 2 mean at the lane's best phase (mV) | rms difference from the lane (mV) | lower / upper eye (mV) | model_error_pct |
|---|---|---|---|---|
| the lane (1.25 ps, delay 18) | 22.81 / 79.41 / 131.23 | | 38.96 / 37.61 | |
| model before equation (2) | 21.39 / 77.75 / 134.16 | 3.28 | 42.52 / 44.48 | 18.3 (upper) |
| model with equation (2) | 21.83 / 79.52 / 132.50 | 2.76 | 43.96 / 41.09 | about 12.8 (lower; delay 17 now, the lane at 18) |

R_L at ff is 44.8 ohm; the levels' resistances 48.1, 51.8 and 56.2 ohm. What is left is ISI: the
lane's levels spread more about their means than the model's (sd 4.3 / 3.8 / 3.1 mV against
3.8 / 3.2 / 2.7 at ff), which this model does not explain.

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
lane's own symbols (PRBS7 seed 0x7F coded 3b2s from symbol 0, the neighbours' PRBS7 of seeds
0x35 and 0x5A, launched as the lane's bench sources launch them) and measured with the lane's
own eye code (icdqlink.lane.symbol_eye) over the lane's own checked symbols, 16 to 191
(LANE_FIRST, LANE_COUNT: the lane's one segment of 176 after two words of warm-up; the lane
bench refuses a model whose checked symbols are not its own). Both eyes are kept. This is what
the lane holds against its transistor eye: model_error_pct is the worse of the two eyes'
differences, 100 |model - lane| / lane for the lower eye and for the upper, each against the
lane's same eye (benches/lane.py, model_comparison). Beside it the lane bench prints the
model's own margins of each slicer to its sub-eye's edges at the trained codes (model_slicer_*,
printed, not judged): on this waveform, each slicer on the symbols that the lane's same slicer
sampled, at the model's sampling time after each one's launch and its trained threshold
(icdqlink.margins; docs/training.md, "Training centred on the transistor eye"). Peak
distortion is the worst case, which a run of a few hundred symbols does not meet.

**Slicer aperture** (model/slicer.py; M. Jeeradit et al., "Characterizing sampling aperture of
clocked comparators", 2008 Symposium on VLSI Circuits, the section on the impulse sensitivity
function): while the latch is still linear its differential output is the input weighted by a
window w(t); copies whose input steps by +delta at tau_j give F(tau_j), the weight after tau_j,
from (d_j - d_-) / (d_+ - d_-). The sampling instant is where F = 1/2, the aperture the 20 to 80 %
span; the model averages every response over a uniform window of width aperture / 0.6 (slicer
0's). Each slicer has its own copies, on its own clock phase and about its own threshold (VDDQ/8
or 3 VDDQ/8), so each has its own instant after its own clock's fall: at ss 3.85, 3.85, 4.53
and 4.54 ps (slicers 0 to 3), apertures 3.27, 3.25, 4.14 and 4.14 ps; the high slicers'
input pair has less overdrive and integrates longer. The strobe run's phases hold slicer 0's
instant; the sampling times at each delay code (model/stage.py, sampling_times) add each
slicer's own instant less slicer 0's (before, slicer 0's was every slicer's:
docs/failures/model-slicer-instant-one-slicer.md).

**Noise** (model/noise.py, the section below has the method in full and its checks): the
slicer's input-referred noise from its own devices, by a linear periodically time-varying
analysis (J. Kim, B. S. Leibowitz, J. Ren, C. J. Madden, "Simulation and analysis of random
decision errors in clocked comparators", IEEE Transactions on Circuits and Systems I, 2009, the
sections on the linear time-varying model and on noise): each device's channel noise is a
current between its drain and source with the density that the kit's BSIM-CMG model gives that
device at its instantaneous bias (a .noise of the device alone at the four terminal voltages
of a noiseless copy, at each instant), weighted by the impulse sensitivity function (ISF) of
the node it enters, measured by injecting a small charge there at each instant in copies of
the slicer and reading the change of the differential output at an instant where it is still
linear, over the gain for a DC input:
sigma^2 = sum over devices k, instants j of (h_d - h_s)^2 S_k / 2 dt / gain^2. It is taken at
both thresholds (the input pair's bias, and so the noise, differs) and added in quadrature to
the pad's: sigma_pad^2 = integral of S_pad(f) sinc^2(f T) df, S_pad the pad's voltage noise
density from .noise (the 25 ohm of line and termination and the pad's 200 fF; no KLU), T the
aperture. The budget of each eye takes its own slicers' noise. Not in it: the reference DAC's
resistors, the slicers' flicker noise (the densities are read at 20 GHz) and the output
buffers and SR latch behind an and ap (they decide after those nodes have resolved).
**Random jitter** (model/noise.py): the strobe path's own devices by the same analysis, each
kind of stage a device under test driven by a copy of its own input waveform from the strobe
run and loaded by the next stage's first two inverters; the ISF is the shift of the crossing
two inverters downstream per coulomb injected at each node that crosses, at instants about that
node's crossing, for both edges; a time shift passes on unchanged, so the path's variance is
the sum of its stages' (the receiver, the 18 line stages at their select bits and the
directions their inputs have, the clock buffers), at the trained delay code, with the pads'
noise (sqrt(2) sigma_pad over the received strobe's differential slope) and the kT/C of the
receiver's two coupling capacitors over that slope. Both are estimates and are printed as
noise_mv_rms (the eye whose margin is printed) and rj_ps_rms.

**Strobe path** (model/strobe.py): from idle (the operating point with the strobe stopped), the
bench source restarting at 100 ps, through strobe_tx, the pads, strobe_pair, dqs_rx and rx_ckbuf
with its four slicers (two on their own DACs), in two transients: the receiver run (the source,
strobe_tx, the pads, the pair and strobe_rx loaded by the line's first stage, from idle to the
end) and the path after the receiver (the line, ck8buf, the dividers, rx_ckbuf, the slicers and
DACs) from twelve periods before the code's switch to the end, its input a copy of the receiver
run's output (only the receiver has memory; "CPU of the model stage", below). The sampling phase of each slicer is
its clock's fall plus the slicer's sampling instant, modulo the UI against the source's crossings;
the delay at every code is D(code) = D(0) + sum_i [d_i(sel_i) - d_i(0)] over the line's 18 stages,
each stage's delay measured between its own nodes at codes 0 and 63 (the stages are nearly
independent: each restores its edge). At tt this gives a range of 108.7 ps and steps of 1.20 to
1.95 ps; the strobe bench, stepping all 64 codes, gave 109.2 ps and 1.48 to 2.05 ps in release
0.1. The duty is the odd slicers' clock fall less the even ones' less half a period. The duty
and the phases are read once the path has settled after the restart: the code-0 window runs to
2.9 ns, and they are the means over its last two periods (the first divider's load makes
successive periods alternate), held settled when the means over the two periods before them
differ by no more than 0.5 ps in each of the three; otherwise the stage fails (model/strobe.py
judged()).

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
(settle_dac_run_ps, counted from the start of the path's run, where its slicers' clocks start,
and before this version from the restart; a figure that is no longer the one added; where the pole is slower than the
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
eye at BER 1e-12. Both eyes are budgeted, each with the noise of its own slicers, and
timing_margin_ui is the horizontal part in UI of the eye left narrower (a model estimate with
the noise and jitter above); budget.md holds both tables. tests/test_model_budget.py holds the
table to a known pulse (every row by the arithmetic of equation (1) of model/pda.py, the
horizontal rows one for one, a row's order and count).

## With the receive equaliser (the model in the lane's run at ss)

The model stage of `signoff sim signoff/icdqlink.toml lane --corner ss --at cwire=1.5e-16`
(2026-12-20, MODEL_PARALLEL=2, model_pretrain.md and budget.md of that run) with rx_ctle in
(RS 1.3 kohm, CS 145 fF, RP 7.4 kohm), against the plain receiver at the same corner (`signoff
sim signoff/icdqlink.toml model --corner ss --at cwire=1.5e-16` on the project at f2b4f8b, the
same day). Model figures, estimates with the noise and jitter printed beside them (0.146 mV
rms and 0.064 ps rms in both: the noise run still has the slicer on the pad, without the
equaliser, and is the pad's alone).

| figure (model, ss) | plain receiver | with the equaliser |
|---|---|---|
| FFE code chosen | 1 | 1 |
| worst eye, peak distortion, FFE 0 / 1 / 3 / 7 (mV) | -5.49 / 13.37 / 15.40 / 0.99 | 18.12 / 27.73 / 18.95 / -2.34 |
| eye on the lane's pattern, FFE 0 / 1 / 3 (mV) | 26.01 / 40.55 / 32.68 | 39.02 / 43.12 / 31.40 |
| trained references 0 1 2 3, delay | 21 20 38 38, 17 | 16 16 34 34, 17 |
| budget: ISI, vertical / horizontal | 35.3 mV / 34.5 ps | 10.49 mV / 28.65 ps |
| budget: left at BER 1e-12 | 8.2 mV x 5.0 ps | 23.62 mV x 11.39 ps |
| timing margin at 1e-12 (left / 62.5 ps) | 0.080 UI | 0.182 UI (from budget.md; the model bench was not run) |
| equaliser: DC gain; 8 GHz over DC; its pad capacitance at 1 GHz | | 0.8506; +1.36 dB; 1.95 fF |

At tt and ff (the model stages of `signoff sim signoff/icdqlink.toml lane --corner tt` and
`--corner ff`, `--at cwire=1.5e-16`, the same day; the plain receiver's figures from the table
below, an earlier version of the same corner's model):

| figure (model) | tt, plain | tt, equaliser | ff, plain | ff, equaliser |
|---|---|---|---|---|
| FFE code chosen | 1 | 1 | 1 | 1 |
| worst eye, peak distortion, FFE 0 / 1 / 3 (mV) | 1.89 / 17.18 / 15.21 | 23.06 / 27.24 / 15.93 | 4.98 / 17.40 / 14.17 | 19.74 / 22.27 / 12.11 |
| eye on the lane's pattern, FFE 0 / 1 / 3 (mV) | 34.68 / 41.49 / 36.47 | 40.46 / 45.20 / 35.60 | 35.07 / 41.23 / 36.71 | 40.98 / 43.68 / 34.06 |
| budget: left at BER 1e-12 | 12.59 mV x 9.27 ps | 25.10 mV x 17.17 ps | 8.54 mV x 12.13 ps | 18.36 mV x 16.33 ps |
| trained references 0 1 2 3, delay | 18 18 35 35, 27 | 14 14 31 30, 26 | 16 15 31 31, 18 | 12 12 26 26, 15 |

The references moved down with the slicer-input levels (the DC gain times the pad's, 0.851,
with the shelf's shaping: at ss the lower threshold's codes by 4 to 5, the upper ones' by 4; at
tt and ff by 4 to 5), inside the DAC's range (0 to 63) at every corner, the lowest code 12 (ff).
The logic found them on the model's view as before; the lane runs on them had no error
(docs/receive.md).

## What was run, and its figures

`signoff sim signoff/icdqlink.toml model --corner tt --out DIR` (and `--corner ss`, `--corner
ff`, each with its own `--out` folder, one after the other, MODEL_PARALLEL=1), on 2026-12-20, with
the model's pad loads measured with each pad alone (model/pads.py: the two pads' decks shared
their static inputs before, so each pad's admittance held part of the other's) and the receiving
pad's idle driver legs as the driver has them (six full legs' worth a side, not seven). The
bench ends at every corner. Every figure is from the model: block simulations of the schematic in
ngspice, the logic's RTL in Icarus on the model's views, then the model's arithmetic; none is
from a layout or from a transistor run of the whole lane. The rates are estimates, with the
noise and jitter printed beside them. (That version's noise and jitter were the pad's alone and
its duty the unsettled one: the figures with the circuit's own are in "Noise, jitter and the
strobe's duty from the circuit", below.)

| figure (model) | tt | ss | ff |
|---|---|---|---|
| ZQ codes A B C D (the logic on the model) | 13 12 12 11 | 20 19 20 19 | 9 7 8 8 |
| FFE code chosen (tap weight) | 1 (1/9) | 1 (1/9) | 1 (1/9) |
| trained references (slicers 0 1 2 3) | 18 18 35 35 | 20 20 39 39 | 16 15 31 31 |
| trained strobe delay code | 27 | 17 | 18 |
| worst eye, peak distortion, at the chosen FFE (mV x ps) | 16.85 x 17.10 upper | 12.90 x 14.62 upper | 17.15 x 18.06 lower |
| eye on the lane's pattern, chosen FFE (mV x ps) | 41.33 x 33.56 upper | 40.32 x 33.77 upper | 41.11 x 32.63 upper |
| each trained slicer's margin to its nearer level (mV) | 7.61, 5.83, 7.01, 5.59 | 4.52, 5.09, 3.12, 3.72 | 5.12, 8.33, 5.10, 4.44 |
| **timing_margin_ui** (estimate, with the noise and jitter below) | 0.1422 | 0.0104 | 0.1908 |
| vertical opening left at BER 1e-12 (mV) | 12.24 | 6.83 | 8.51 |
| **noise_mv_rms** (estimate) | 0.131 | 0.146 | 0.129 |
| **rj_ps_rms** (estimate) | 0.047 | 0.064 | 0.039 |
| the logic's idle-exit count (word clocks) | 14 | 14 | 14 |
| settling: strobe, DACs (bound; kickback in the strobe run), driver (ps) | 1531, 4870 (875), 45 | 1550, 7019 (1007), 69 | 1518, 3122 (1007), 36 |
| settle_word_clocks | 5 | 8 | 4 |
| **idle_exit_word_clocks** | 19 | 22 | 18 |
| slicer aperture 20-80 %, ps | 2.86 | 3.27 | 1.98 |
| duty (odd against even), ps | 1.94 | 5.10 | 1.05 |
| delay range; least and greatest step, ps | 108.7; 1.16, 1.89 | 169.6; 1.83, 2.92 | 73.9; 0.67, 1.33 |
| driver output resistance (ohm); FFE tap at the chosen code (mV, into 50 ohm) | 52.1; 11.8 | 50.5; 11.4 | 54.8; 11.1 |
| pad capacitance besides the 200 fF, sending; receiving (fF) | -8.1; 15.4 | -9.4; 14.9 | -4.4; 15.9 |
| CPU: ngspice; the whole bench (s, `model_cpu_s`, `bench_cpu_s`) | 122.0; 167.8 | 149.6; 206.9 | 138.6; 193.4 |

The sign-off's rows: timing_margin met at tt (0.142 UI) and ff (0.191 UI), missed at ss
(0.010 UI against 0.1 UI, a stretch row); idle_exit met at every corner (19, 22, 18 word
clocks against 64); model_noise and model_jitter are printed with no limit. Against the same
bench on main at f2b4f8b at ss (`signoff sim ... model --corner ss` on a copy, 2026-12-20:
0.080 UI, references 21 20 38 38, pads -18.3 and 12.5 fF), the pads moved the ISI by 0.3 mV, and
the references trained one code apart (20 20 39 39) moved the slicer offset's horizontal row from
-0.87 to 3.25 ps, which is most of the margin's fall. The CPU is of one bench at a time with
other runs on the machine.

### The eye at every FFE code (model_pretrain.md of the same runs)

The FFE code's bits are the driver's slices, so codes 1, 2 and 4 (a = 1/9) and 3, 5 and 6
(a = 2/9) differ only in which slice is on the tap; the model gives them the same figures to
the digits written, and the rule (below; the lowest code on a tie) picks the lowest code of a
weight. Worst eye by peak distortion, height x width (mV x ps),
and the eye on the lane's own pattern (176 symbols of its PRBS, the neighbours on theirs), the
upper eye unless marked:

| FFE code (a) | tt, PDA | tt, pattern | ss, PDA | ss, pattern | ff, PDA | ff, pattern |
|---|---|---|---|---|---|---|
| 0 (0) | 1.51 x 5.52 lower | 34.54 x 27.37 | -6.01 x 0.00 | 25.73 x 25.47 | 4.70 x 10.11 lower | 34.94 x 28.34 |
| 1, 2, 4 (1/9) | **16.85 x 17.10** | 41.33 x 33.56 | **12.90 x 14.62** | 40.32 x 33.77 | **17.15 x 18.06 lower** | 41.11 x 32.63 |
| 3, 5, 6 (2/9) | 15.01 x 10.84 | 36.38 x 26.48 | 15.12 x 11.80 | 32.61 x 33.01 | 14.12 x 10.97 | 36.64 x 24.10 |
| 7 (1/3) | 0.21 x 0.35 | 21.64 x 12.28 | 0.90 x 0.77 | 14.21 x 9.47 | -1.61 x 0.00 | 20.73 x 12.68 |

(bold: the code chosen.) The rule (the largest height x width of the worst eye by peak
distortion, then the greater height, then the lower code) chooses a = 1/9 at every corner. At
ss, a = 2/9 has the greater height (15.12 against 12.90 mV) but the smaller width (11.80
against 14.62 ps); the lane's own pattern finds a = 1/9 clearly better there too (40.32 against
32.61 mV), as the transmitter's eye bench did (docs/driver.md, section FFE, the schematic: code
1 37.6 mV, code 3 35.3 mV). Code 7 (a = 1/3) closes the worst eye at every corner, as the
driver's design predicted.

### Budget at each corner (model, at the trained codes; `budget.md` in each run folder)

Millivolts of vertical and picoseconds of horizontal opening lost to each effect, at the
chosen FFE code, the worse eye (upper at tt and ss, lower at ff), from the runs above:

| closure | tt, FFE 1, upper | ss, FFE 1, upper | ff, FFE 1, lower |
|---|---|---|---|
| ideal (opening) | 90.20 mV, 62.37 ps | 95.35, 62.37 | 82.75, 62.37 |
| levels and FFE tap | 22.90, 0.03 | 24.48, 0.03 | 19.11, 0.03 |
| ISI | 28.00, 33.04 | 35.60, 34.58 | 25.55, 32.79 |
| reflection | 2.41, 1.06 | 2.54, 1.19 | 1.78, 0.73 |
| crosstalk | 19.59, 11.22 | 19.72, 11.96 | 19.17, 10.91 |
| slicer offset after trim | 3.22, 2.27 | 4.14, 3.25 | 6.83, 1.43 |
| noise at Q = 7.03 | 1.84, 1.39 | 2.05, 1.80 | 1.81, 1.63 |
| random jitter | 0.00, 0.65 | 0.00, 0.90 | 0.00, 0.55 |
| duty (odd against even) | 0.00, 1.94 | 0.00, 5.10 | 0.00, 1.05 |
| delay-step quantisation | 0.00, 1.89 | 0.00, 2.92 | 0.00, 1.33 |
| left (at BER 1e-12) | 12.24 mV, 8.89 ps | 6.83, 0.65 | 8.51, 11.92 |

The rows are built one effect at a time (the order matters where effects overlap). At ss the
duty (5.10 ps), the delay step (2.92 ps) and the trained thresholds' offset from the eye's
centre (3.25 ps) leave 0.65 ps of the 34.6 ps that the ISI leaves open.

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

`signoff sim signoff/icdqlink.toml model --corner ss --at cwire=3e-16 --out DIR` (2026-12-20,
with each pad's loads measured alone and the receiving pad's idle driver legs as the driver has
them, model/pads.py): the bench ends with every figure. ZQ 20 19 20 19; FFE code 3 (a = 2/9)
chosen; references 23 23 37 38 and delay code 16 trained; peak-distortion worst eye 13.31 mV x
10.07 ps (upper; 7.96 mV at a = 1/9, -11.54 at 0, -2.02 at 1/3); on the lane's pattern 33.52 mV x
30.82 ps; the trained slicers' margins to their nearer levels 2.05, 1.13, 1.44 and 0.53 mV;
aperture 4.44 ps, duty 6.42 ps, delay step 1.08 to 3.57 ps over 189.1 ps; noise 0.141 mV, random
jitter 0.062 ps; settling 8 word clocks, **idle_exit 22** word clocks (met); **timing_margin
-0.085 UI** (a stretch row, missed). The duty and the coarsest delay step (6.4 and 3.6 ps) take
most of the 10.1 ps that peak distortion leaves.

Earlier runs of this page stopped at the logic's training ("vvp (train on view_train.txt)
failed (exit 1): ERROR: training failed (no error-free window or no lock)"), although the view
it trained on, kept as tests/cases/model_view_train_ss_cwire2.txt (the model's read-back test
reads it, and the logic's tests train on it), has every slicer's eye open at delay codes 16, 37
and 58. The cause was in the logic: its scan tried every third delay code (d0, d0 -+ 3, ...),
and none of 16, 37 and 58 is one of them. The scan now has a fine pass, every delay code at
every reference, when the coarse one finds nothing (the logic's description, section "The
sequence and its time"). The CI runs at f83cd15 and 454b63d ran the model and the lane at this
load after that change: delay 16, references 24 23 37 38, FFE 3, and the lane 0 errors in 264
bits, 34.2 mV x 27.7 ps (README, Results); the run above, on the pads as they are measured now,
trains slicer 0 one code lower (23).

### The training's timing and the slicers' instants (release 0.3)

`signoff sim signoff/icdqlink.toml model --corner C -j 1 --out DIR` (MODEL_PARALLEL=2: two
ngspice runs at once), 2026-12-20, with the model code of fb8e81c for ss and ff and, for tt, with
the driver's clock-to-q run from rest added (docs/failures/model-ckq-clock-load.md; at ss that
change moves the clock-to-q by 0.001 ps). These runs carry each slicer's own sampling instant,
the transmit mux's clock-to-q with the slice's clock load and the strobe's duty and phases read
after the path has settled, together with the slicers' own noise, which now sets noise_mv_rms
and timing_margin_ui (the noise is described in its own section). Model figures (block
simulations of the schematic, the logic's RTL on the model's views, the model's arithmetic):

| figure (model) | tt | ss | ff |
|---|---|---|---|
| ZQ codes A B C D | 13 12 12 11 | 20 19 20 19 | 9 7 8 8 |
| FFE code | 1 | 1 | 1 |
| trained references (slicers 0 1 2 3) | 18 18 35 35 | 20 21 38 39 | 16 15 30 31 |
| trained strobe delay code | 28 | 18 | 20 |
| duty (odd against even), settled, ps | 1.60 | 2.92 | 1.06 |
| eye on the lane's checked symbols, lower / upper (mV) | 41.24 / 41.73 | 40.32 / 40.95 | 38.95 / 41.81 |
| worst eye, peak distortion (mV x ps) | 17.18 x 17.31 | 13.37 x 14.89 | 17.40 x 18.23 |
| timing_margin_ui; noise_mv_rms; rj_ps_rms | -0.066; 7.38; 0.046 | -0.108; 8.69; 0.064 | -0.047; 7.17; 0.039 |
| idle_exit_word_clocks | 19 | 22 | 17 |
| ngspice CPU of the block simulations; the whole bench (s) | 188.0; 229.9 | 218.2; 282.1 | 192.3; 242.4 |

At ss the trained delay moved from 17 to 18 and the references from 21 20 38 38 to 20 21 38 39;
the lane at ss on these codes, at the trained delay and two codes either side, is in
docs/training.md ("Training centred on the transistor eye"): code 18 has the largest margins.
model_error_pct at ss on the lane's own checked symbols: 9.70 % (upper eye: model 40.95 mV,
lane 37.33 mV; lower 5.36 %: 40.32 against 38.27 mV), against 8.67 % before, when the model's
symbols were 48 to 223 and the worse eyes were compared. The lanes at tt and ff were not run
on these codes here.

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

### CPU of the model stage (this version)

The stage runs about fifteen times in one CI run (the model bench at three corners, in each of
the six lane runs, and in the model bench's fault reruns), so its ngspice CPU was cut, each cut
held against the run it replaced. What each block run is now, and why its length and count are
what they are:

| run | what it simulates | length, step, copies | why |
|---|---|---|---|
| strobe_receiver | bench source, strobe_tx, pads, strobe_pair, strobe_rx loaded by the line's first stage (its select switched with the code), from idle | 0 to 3.55 ns, 1 ps | only the receiver has memory; it gives the receiver's settling (judged as before, model/strobe.py settling()), the received strobe's slope and the pads' and receiver's waveforms for the jitter runs |
| strobe | the path after the receiver (dqs_rx less strobe_rx: the line, ck8buf, both dividers; rx_ckbuf, four slicers, two DACs), its input a copy of the receiver run's output | from the half period at the idle rail some twelve periods before the code switch (about 1.25 to 1.4 ns) to 3.55 ns, 1 ps | the static stages take their state from their first edges; the duty and phases are still judged on the last four periods (judged(), 0.5 ps); twelve periods give the DACs' pole fit at least ten evaluations (with eight, the odd DAC had six at ss and its shift fell back to the unsettled one, 0.94 mV off); starting at the idle rail keeps the switched loads' floating nodes as a run from idle has them (started at the other rail, the code-63 stages' delays moved by up to 0.13 ps each and the delay at a code by up to 0.27 ps at tt) |
| slicer | offset copies (16, each on its DAC, on their own four clock buffers) | 347.5 ps, largest step 1 ps (was 0.5 ps) | against 0.5 ps: every decision the same, instants within 0.06 ps, apertures within 0.034 ps at tt, ss and ff (the aperture copies were in this run then) |
| slicer_ap_pre | each slicer's low reference am{s} alone (4 copies, one clock buffer) | from rest to 160 ps (AP_SNAP), 1 ps | the aperture copies' state at 160 ps: every one of them is am{s} until its step ("CPU of the model stage, second pass") |
| slicer_ap | the aperture copies (40) and their ten clock buffers, from that snapshot (since "CPU of the model stage, third pass": a run for each phase, each from its own snapshot) | 160 to 317.5 ps (80 ps past the odd phase's edge), 1 ps | aperture_of reads up to 60 ps past each slicer's own clock fall, and refuses a run that ends before it |
| slicer_isf0_k | the slicer noise's timing run (comb of 7 levels and the references) | as before | it now also gives the observation instant that the injection run will have (20.79 against 20.70 ps after the fall at tt) |
| slicer_isf_pre_k | the balance copy and the two references alone, from rest to 20 ps before the bench clock's edge of the measured evaluation | 145 ps, 1 ps (0.5 ps before: sigma moved by 0.0012 % or less at tt and ss, both thresholds), 3 copies | the injection copies are the balance copy until their first pulse; their state there is taken from this run (every node of the copy, .ic; the devices' own inner nodes from the operating point); against the copies run from rest, sigma moved by -0.004 % (tt), -0.16 and -0.37 % (ss, the two thresholds), 0.00 % (ff) |
| slicer_isf_k | the injection copies from that snapshot | 145 ps to 4 ps past the observation (was to 31.5 ps after the fall), 0.5 ps; instants from 12 ps before the fall (was 15) up to the first past the observation (was every instant to 31.5 ps, those past the observation discarded) | the instant at 13.5 ps before the fall held 0.00 % (tt) and 0.03 % (ss) of sigma^2; an instant past the observation counts nothing; the run refuses a grid cut short before its own observation (covered()) |
| jitter_line_isf, jitter_rx_isf | as before, every copy's operating point started from the reference run's (.nodeset) | end six steps (4.5 ps) after the reference copies' last observed crossing (was 60 ps past the input's last crossing, 45 to 59 ps beyond it, then 15 ps) | a crossing's shift is read at the crossing |
| driver_ckq | as before | to 400 ps after the clocks start (was 500), largest step 0.5 ps (was 0.25) | the figures are read from the first edges after 200 ps; 46 ps past the last one at ss; 0.5 ps against 0.25 ps: clock-to-q 0.013 ps, edge time 0.5 % at tt |
| driver_edges | as before | the first symbol held 40 ps before its own two UI (was 100 ps) | a held level costs steps and reads nothing |
| strobe_restart (the long restart run) | as before, only where the path has not restarted | 66 ns | a receiver that does not toggle, or whose edges still move by more than 1 ps (twice judged()'s 0.5 ps) between the pairs of periods before the switch, is told from the receiver's run: the strobe job raises NoRestart, the schedule ends the other runs, and the long run follows at once (model/stage.py blocks()) |

Tried and left (design runs on the tt cells of the runs below unless said, 2026-12-20; figures
from the model's own code on their outputs):
- The slicer noise's step at 1 ps (0.5 ps now): sigma 5.46 against 5.26 mV (+3.8 %); kept at
  0.5 ps.
- The strobe jitter's instants every 6 ps instead of 3 ps (the dense result's every other
  point, its own data): the per-stage figures moved by up to 8 % (delay_cell4 at select 0, 50.6
  to 46.5 fs), the path's by 1.4 %; not taken. Its largest step at 1.5 ps (0.75 ps now): up to
  14 % per stage (50.6 to 57.5 fs), some 20 % less CPU; not taken.
- The injection runs take more time points than their largest step allows (the jitter's line
  run 517 points in 120 ps at 0.75 ps, three times; the slicer noise's injection run 171 in
  58 ps at 0.5 ps): each pulse's corners are breakpoints, and ngspice restarts after each. A
  smooth Gaussian pulse (a B source, no breakpoints) halved the jitter runs' CPU but moved the
  figures: sigma 0.5 ps, up to +8 % per stage (it smooths the ISF); sigma 0.3 ps, -8 % (the
  0.75 ps step no longer integrates its charge). Not taken; the triangles on the lattice stay.
- The ZQ comparator's step at 2 ps (1 ps now): the same offsets, 10.9 against 12.2 s (the run
  is set by its clock's edges, not its largest step); not taken. The driver's edge run at a 2 ps
  step: the edge shapes moved by 4.3 % of the step (1.1 % at 0.5 ps); not taken.
- The long restart run (only where the path has not restarted; nearly all of the receiver
  fault's rerun: 155 s of CPU alone at tt on that fault's cells) at a 2 ps step: 85 s, but the
  receiver's settling moved from 103.5 to 104.9 ns (104 to 105 word clocks) against the 1 ps
  run; not taken then. Taken since, once that fault was the model rows' only one (its step,
  RESTART_STEP, checked at every corner: "The circuit fault that moves a model row").
- The slicer aperture's step copies from a snapshot of their references (as the noise's
  injection copies are): the even slicers' instants the same to 0.001 ps, the odd ones' 0.24 ps
  off (their copies diverged from the references after the evaluating edge, cause not found);
  not taken.

The model bench before and after these cuts: `signoff sim signoff/icdqlink.toml model --corner C
--out DIR` (C = tt, ss, ff), 2026-12-20; before: a copy of main at 9ce4fe5 (07:16 to 07:43 UTC,
`MODEL_PARALLEL=1`), after: a copy of this branch at 05f0280 (08:11 to 08:27 UTC,
`MODEL_PARALLEL=2`), each with `make netlist` of its own cells, on a machine shared with other
runs (a load of 6 to 10 threads on its 8), which moves every CPU figure by some 15 % and the
jitter's line run at ss most (97 and 118 s for the same deck size). Every figure is from the
model (block simulations of the schematic, the logic's RTL on the model's views, the model's
arithmetic); the margins, noise and jitter are estimates. The per-slicer sampling instants and
apertures are read from each run's slicer waveforms with model/slicer.py aperture_of.

| figure (model) | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| **timing_margin_ui** (estimate) | -0.1656 | -0.1657 | -0.2672 | -0.2671 | -0.1165 | -0.1166 |
| **noise_mv_rms** (estimate) | 5.2572 | 5.2571 | 6.2820 | 6.2718 | 5.4541 | 5.4541 |
| **rj_ps_rms** (estimate) | 0.4876 | 0.4876 | 0.7723 | 0.7724 | 0.3478 | 0.3479 |
| **idle_exit_word_clocks** | 19 | 19 | 22 | 22 | 18 | 18 |
| eye on the lane's pattern, lower (mV) | 44.455 | 44.462 | 45.514 | 45.520 | 42.517 | 42.508 |
| eye on the lane's pattern, upper (mV) | 46.019 | 46.029 | 48.292 | 48.295 | 44.484 | 44.479 |
| its width (ps) | 33.192 | 33.189 | 31.956 | 31.958 | 33.439 | 33.441 |
| worst eye, peak distortion (mV) | 27.206 | 27.206 | 27.366 | 27.365 | 22.208 | 22.207 |
| its width (ps) | 22.380 | 22.380 | 22.697 | 22.696 | 20.282 | 20.282 |
| vertical opening left at BER 1e-12 (mV) | -48.374 | -48.450 | -60.884 | -60.924 | -56.753 | -56.763 |
| noise at the upper eye's slicers (mV rms) | 3.2045 | 3.2045 | 4.0743 | 4.0593 | 3.2336 | 3.2336 |
| random jitter at the worst code (ps rms) | 0.5413 | 0.5413 | 0.9411 | 0.9412 | 0.3805 | 0.3803 |
| duty (ps) | 1.597 | 1.600 | 2.917 | 2.918 | 1.059 | 1.078 |
| delay range (ps) | 108.754 | 108.756 | 169.219 | 169.214 | 73.800 | 73.787 |
| largest delay step (ps) | 1.899 | 1.899 | 2.922 | 2.918 | 1.335 | 1.318 |
| least delay step (ps) | 1.131 | 1.130 | 1.708 | 1.700 | 0.467 | 0.436 |
| strobe's settling (ps) | 1530.9 | 1530.9 | 1550.0 | 1550.0 | 1517.6 | 1517.6 |
| DACs' settling in the strobe run (ps; after: from the path run's start) | 960 | 459 | 1009 | 348 | 1035 | 572 |
| slicer 0's margin at the trained codes (mV) | 12.691 | 12.671 | 13.102 | 12.990 | 8.930 | 8.949 |
| slicer 1's (mV) | 11.981 | 12.038 | 12.809 | 12.875 | 8.965 | 8.972 |
| slicer 2's (mV) | 11.294 | 11.270 | 12.653 | 12.528 | 8.226 | 8.224 |
| slicer 3's (mV) | 10.072 | 10.120 | 10.572 | 10.672 | 7.412 | 7.415 |
| codes the logic found on the model | ZQ 13 12 12 11, FFE 1, refs 14 14 30 30, delay 26 | the same | ZQ 20 19 20 19, FFE 1, refs 16 16 34 34, delay 17 | the same | ZQ 9 7 8 8, FFE 1, refs 12 12 26 26, delay 18 | the same |
| sampling instants, slicers 0 to 3 (ps after their clock's fall) | 4.022 4.023 5.103 5.102 | 4.007 4.012 5.074 5.091 | 5.429 5.430 6.923 6.937 | 5.419 5.421 6.903 6.877 | 2.698 2.694 3.476 3.475 | 2.686 2.688 3.477 3.472 |
| apertures, slicers 0 to 3 (ps) | 3.947 3.946 5.005 5.005 | 3.955 3.956 5.008 5.014 | 5.011 5.010 6.843 6.828 | 5.009 5.025 6.840 6.823 | 2.261 2.263 3.705 3.711 | 2.277 2.297 3.727 3.736 |

| ngspice CPU (s) | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| zq_vref | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| zq_offset | 12.2 | 12.7 | 12.5 | 14.0 | 15.8 | 16.5 |
| zq_legs | 0.3 | 0.3 | 0.2 | 0.3 | 0.3 | 0.3 |
| channel_ac | 10.6 | 12.4 | 12.8 | 12.1 | 14.2 | 12.4 |
| pads | 0.1 | 0.1 | 0.1 | 0.0 | 0.0 | 0.1 |
| ctle | 1.2 | 1.4 | 0.7 | 0.7 | 1.5 | 1.3 |
| driver_levels | 3.8 | 4.2 | 4.3 | 4.0 | 3.6 | 4.1 |
| driver_ckq | 17.1 | 6.1 | 15.4 | 6.8 | 19.7 | 7.8 |
| driver_edges | 29.8 | 25.2 | 30.5 | 24.8 | 27.9 | 25.8 |
| refdac | 1.2 | 1.4 | 1.2 | 1.4 | 1.5 | 1.8 |
| refdac_z | 0.1 | 0.2 | 0.2 | 0.2 | 1.4 | 1.4 |
| slicer | 82.9 | 49.7 | 81.1 | 47.6 | 93.1 | 47.4 |
| slicer_noise | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.2 |
| strobe_rx | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| strobe | 105.8 | 48.5 | 82.9 | 46.8 | 97.1 | 50.9 |
| slicer_isf0_0 | 7.4 | 8.0 | 6.5 | 8.9 | 8.1 | 7.5 |
| slicer_isf_0 | 27.6 | 9.1 | 23.9 | 12.9 | 30.5 | 5.0 |
| slicer_devnoise_0 | 0.6 | 0.5 | 0.7 | 0.7 | 0.5 | 0.4 |
| slicer_isf0_1 | 7.5 | 7.2 | 5.2 | 6.5 | 8.8 | 6.7 |
| slicer_isf_1 | 32.2 | 7.9 | 22.8 | 10.8 | 29.8 | 5.6 |
| slicer_devnoise_1 | 0.5 | 0.6 | 0.9 | 0.9 | 0.4 | 0.4 |
| slicer_cin | 0.2 | 0.2 | 0.1 | 0.1 | 0.1 | 0.1 |
| jitter_rx_ref | 0.2 | 0.1 | 0.2 | 0.2 | 0.2 | 0.1 |
| jitter_rx_isf | 16.8 | 16.0 | 18.0 | 20.4 | 18.5 | 12.2 |
| jitter_line_ref | 0.5 | 0.5 | 0.5 | 0.6 | 1.0 | 1.0 |
| jitter_line_isf | 57.2 | 52.7 | 97.4 | 117.8 | 61.1 | 55.0 |
| jitter_devnoise | 2.2 | 2.4 | 2.5 | 3.4 | 3.8 | 3.5 |
| strobe_receiver | 0.0 | 10.0 | 0.0 | 7.1 | 0.0 | 9.0 |
| slicer_isf_pre_0 | 0.0 | 1.1 | 0.0 | 1.9 | 0.0 | 1.2 |
| slicer_isf_pre_1 | 0.0 | 1.1 | 0.0 | 1.0 | 0.0 | 1.6 |
| **in all (model_cpu_s)** | **418.2** | **279.8** | **420.8** | **352.1** | **439.1** | **279.4** |
| the whole bench (bench_cpu_s) | 471.9 | 339.7 | 486.4 | 419.7 | 520.0 | 336.4 |

The tolerances held against, and why: timing_margin_ui within 0.001 UI (halving the budget's
and peak distortion's time grids moved it by 0.0006 UI, "Simulation settings"); noise_mv_rms
within 0.5 % (halving the slicer noise's step moved it by 0.3 %, its integration grid by 0.4 %);
rj_ps_rms within 1 % (the jitter's own ISF window leaves out far more, "The strobe path's random
jitter"); idle_exit_word_clocks and every code the logic finds (ZQ, FFE, references, delay) the
same; each slicer's sampling instant within 0.1 ps (the strobe run's own step halving moved the
sampling phase by 1.3 ps, a delay step is 1.1 to 2.9 ps); the eye heights within 0.1 mV (the
model against the transistors, model_error_pct, is some 5 to 10 % of a 40 mV eye); the view's
slicer offsets within 0.15 mV (4 % of the DAC's 3.7 to 3.9 mV LSB). Met at every corner: the
margin moved by 0.00006 UI at most, the noise by -0.16 % (ss; the upper eye's -0.37 %; 0.003 %
or less at tt and ff), the jitter by 0.04 % at most, the instants by 0.06 ps (ss, slicer 3) at
most, the eyes by 0.01 mV, the offsets by 0.1 mV (ss), every code and idle-exit count the same;
the opening left at BER 1e-12 by 0.08 mV, the duty by 0.019 ps and the largest delay step by
0.017 ps (ff). What moved more is printed, not
judged: the least delay step by 0.030 ps (ff), the slicers' margins by up to 0.13 mV (their
offsets), the apertures by up to 0.034 ps (1.5 %, the slicer run's step) and the DACs' settling
in the strobe run, now counted from the path run's start (its bound, 4.9 to 7.0 ns, is the one
added).

So the stage's ngspice CPU went from 418, 421 and 439 s (tt, ss, ff) to 280, 352 and 279 s, a
third less, and the whole bench from 472 to 486 s to 336 to 420 s. The 120 s aimed at is not
reached: what is left is mostly runs whose length and counts were held (the jitter's injection
runs, 69 to 141 s; the slicers' offset and aperture run, 48 to 50 s; the strobe path's two runs,
54 to 60 s; the driver's edges, 25 s; the ZQ comparator and the channel, 12 to 17 s each), and
the cuts tried on them moved the figures (below).

### CPU of the model stage, second pass

**Where the CPU went** (the profile, before this pass). `signoff sim signoff/icdqlink.toml model
--corner C --out DIR` on a copy of main at 8405dca (a git worktree of it, `make netlist`), each
corner beside the same command on this branch at be1ff66, both with `MODEL_PARALLEL=1` (one
ngspice each), 2026-12-20, 13:58 to 14:19 UTC, on a machine that other work kept at a load of 6
to 8 threads of its 8; each run's ngspice CPU from its exit record (model_pretrain.md). The
twelve largest runs of the stage, before:

| corner | largest first (ngspice CPU s) | model_cpu_s | bench_cpu_s |
|---|---|---|---|
| tt | jitter_line_isf 62.8, strobe 56.2, slicer 53.8, driver_edges 24.2, jitter_rx_isf 20.9, zq_offset 15.8, channel_ac 13.9, strobe_receiver 10.8, slicer_isf_1 10.1, slicer_isf0_1 9.9, slicer_isf_0 9.7, slicer_isf0_0 9.1 | 320.0 | 386.4 |
| ss | jitter_line_isf 119.9, slicer 52.4, strobe 47.2, driver_edges 28.7, jitter_rx_isf 22.1, zq_offset 17.8, slicer_isf_1 15.5, channel_ac 13.9, slicer_isf_0 11.7, strobe_receiver 11.3, driver_ckq 9.9, slicer_isf0_0 8.9 | 385.2 | 469.0 |
| ff | jitter_line_isf 80.1, strobe 58.7, slicer 54.9, driver_edges 24.7, zq_offset 18.1, jitter_rx_isf 16.2, channel_ac 15.7, strobe_receiver 10.4, driver_ckq 8.1, slicer_isf0_1 7.5, slicer_isf0_0 6.9, slicer_isf_1 6.6 | 332.3 | 400.5 |

The rest of bench_cpu_s (66 to 84 s) is the logic in Icarus and the model's Python: up to the
training, the Python and the logic's zq run 10 to 12 s (model_pretrain.md's record of the
process and its runs so far, less the ngspice); from there, the training with the budget and
the figures after it, 55, 73 and 58 s at tt, ss and ff (4,925, 6,604 and 6,466 word clocks of
training). The training run alone (vvp started from a shell on a run's view_train.txt, outside the bench, the same codes) took 45.5 s
of CPU at tt for its 5,481 word clocks (480 of ZQ, the training, the idle exit), and 65.5 and
62.8 s at ss and ff for 7,160 and 7,022 (two at once, 14:53 UTC); the zq run 2.5 s. The lane's
model stage (with_budget=False) runs neither jitter_* nor slicer_isf*/slicer_devnoise: its
ngspice is the rest, some 190 to 200 s a corner on this load, with the same training.

**What changed.**

- The strobe jitter's injection runs start their operating point from their reference run's
  (model/noise.py, copy_nodesets): at t = 0 every injection copy is its DUT's reference copy (its
  pulses at zero), so each copy's nodes get the reference run's operating point as .nodeset
  (the reference run now writes its whole waveforms, NAME.raw, whose first point is that
  operating point). Found afresh, the line group's operating point took dynamic gmin stepping
  at tt and ff and, at ss, dynamic gmin stepping, then true gmin stepping, both failed, then
  source stepping: a 2 ps transient of the same deck cost 13.3, 66.6 and 30.9 s at tt, ss and
  ff (design runs of the base runs' decks, `ngspice -b`); with the .nodeset lines the same short
  run costs 4.0 s at tt. The operating point is the same one, and every stage's jitter figure
  (rj_stage_*) is the same to the six digits printed at tt, ss and ff (the table below).
- The slicers' aperture copies run apart from the offset copies (model/slicer.py,
  aperture_waves). The offset copies (16, each on its DAC) run as before, from rest to 347.5 ps,
  on the same four clock buffers they had. The aperture copies (40) start from a snapshot at
  160 ps (AP_SNAP: the bench clock flat since its first fall, the even slicers in reset, the odd
  ones holding their first decision) of a run of each slicer's low reference am{s} alone from
  rest (4 copies), and end 80 ps past the odd phase's edge (317.5 ps; aperture_of now refuses a
  run that ends before the 60 ps it reads after a clock's fall). Every copy of slicer s, both
  references included, takes am{s}'s state: a copy's first decision reaches its second
  evaluation (a first try that gave ap1 its own state, in which it had decided 1 at tt, moved
  its output at the second evaluation by 0.4 mV and slicer 1's instant by 0.25 ps), and in the
  run of every copy from rest each of them had decided 0 first at tt, ss and ff. Each slicer's
  instant is read against its own clock (the buffer of its references, own_clocks) instead of
  buffer 0's, which carried offset copies before. At ss (design runs of these decks on the ss
  run's cells): an aperture run of the same 40 copies from rest, without the snapshot, gives the
  one-run version's instants and apertures to 0.0001 ps; the snapshot run moves them by up to
  0.014 ps (slicer 2) and 0.016 ps (its aperture) read against the same clock, and reading
  slicers 2 and 3 against their own clock by another 0.01 ps; the run from rest at 0.5 ps
  against 1 ps moves them by up to 0.06 ps (the step's own share, as the first pass found).
- The slicer noise's prefix run (slicer_isf_pre_k, 145 ps from rest, its last point the
  injection copies' state) at a 1 ps step instead of 0.5 ps: sigma moved by 0.0012 % or less at
  tt and ss at both thresholds (design runs), 0.001 % in the bench runs below.

**The figures, before and after** (the same runs, ff after from the run named under the CPU
table; every figure the bench prints was compared,
93 a corner; model figures, estimates where the budget's noise and jitter enter):

| figure (model) | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| timing_margin_ui | -0.165686 | -0.165686 | -0.267127 | -0.267127 | -0.115998 | -0.115998 |
| noise_mv_rms | 5.25706 | 5.25709 | 6.2718 | 6.27186 | 5.45411 | 5.45416 |
| rj_ps_rms | 0.487613 | 0.487612 | 0.772373 | 0.772373 | 0.345234 | 0.345234 |
| idle_exit_word_clocks | 19 | 19 | 22 | 22 | 18 | 18 |
| eye_height_mv | 45.632 | 45.632 | 46.5286 | 46.5286 | 41.0947 | 41.0947 |
| eye_width_ps | 33.5248 | 33.5248 | 32.1902 | 32.1902 | 34.0878 | 34.0878 |
| eye_upper | 0 | 0 | 0 | 0 | 1 | 1 |
| pda_eye_height_mv | 27.3197 | 27.3197 | 27.6105 | 27.6105 | 19.7284 | 19.7284 |
| pda_eye_width_ps | 23.6361 | 23.6361 | 22.6022 | 22.6022 | 19.4821 | 19.4821 |
| eye_lower_height_mv | 45.632 | 45.632 | 46.5286 | 46.5286 | 43.9553 | 43.9553 |
| eye_upper_height_mv | 46.1256 | 46.1256 | 48.4305 | 48.4305 | 41.0947 | 41.0947 |
| eye_height_ber_mv | -46.7916 | -46.7937 | -60.2722 | -60.2728 | -54.8044 | -54.8093 |
| noise_slicer_lower_mv_rms | 5.25553 | 5.25556 | 6.27028 | 6.27033 | 5.45262 | 5.45267 |
| noise_slicer_upper_mv_rms | 3.20201 | 3.20203 | 4.05697 | 4.05699 | 3.23109 | 3.2311 |
| noise_pad_mv_rms | 0.12668 | 0.126666 | 0.138445 | 0.138446 | 0.127484 | 0.127474 |
| rj_even_ps_rms | 0.487613 | 0.487612 | 0.772373 | 0.772373 | 0.331427 | 0.331427 |
| rj_odd_ps_rms | 0.44253 | 0.442529 | 0.748007 | 0.748007 | 0.345234 | 0.345234 |
| rj_worst_code_ps_rms | 0.541345 | 0.541344 | 0.941194 | 0.941194 | 0.380334 | 0.380333 |
| rj_stage_delay_cell4_0_fs | 50.5864 | 50.5864 | 81.7944 | 81.7944 | 35.7194 | 35.7194 |
| rj_stage_delay_cell4_1_fs | 90.1534 | 90.1534 | 170.445 | 170.445 | 57.764 | 57.764 |
| rj_stage_strobe_rx_fs | 351.597 | 351.597 | 581.768 | 581.768 | 258.505 | 258.505 |
| rj_stage_clock_fs | 84.7354 | 84.7354 | 142.739 | 142.739 | 60.7093 | 60.7093 |
| slicer_instant_ps | 4.00716 | 4.0048 | 5.41881 | 5.41884 | 2.68636 | 2.68354 |
| slicer_aperture_ps | 3.95496 | 3.95877 | 5.0086 | 5.00817 | 2.27713 | 2.27968 |
| margin_slicer0_mv | 14.0703 | 14.0699 | 13.9037 | 13.9037 | 11.2812 | 11.2802 |
| margin_slicer1_mv | 12.2347 | 12.2337 | 12.5297 | 12.5293 | 9.63248 | 9.6304 |
| margin_slicer2_mv | 11.7778 | 11.7694 | 13.542 | 13.536 | 7.32805 | 7.32377 |
| margin_slicer3_mv | 8.05806 | 8.05161 | 11.807 | 11.7976 | 6.55431 | 6.54786 |
| duty_error_ps | 1.60047 | 1.60047 | 2.91753 | 2.91753 | 1.07762 | 1.07762 |
| delay_range_ps | 108.756 | 108.756 | 169.214 | 169.214 | 73.7875 | 73.7875 |
| delay_step_max_ps | 1.89906 | 1.89906 | 2.91837 | 2.91837 | 1.31829 | 1.31829 |
| delay_step_min_ps | 1.13043 | 1.13043 | 1.69992 | 1.69992 | 0.436363 | 0.436363 |
| settle_strobe_ps | 1530.88 | 1530.88 | 1549.99 | 1549.99 | 1517.56 | 1517.56 |
| settle_dac_ps | 4870.23 | 4870.23 | 7018.11 | 7018.11 | 3122.58 | 3122.58 |
| settle_dac_run_ps | 458.924 | 458.912 | 347.532 | 347.532 | 571.528 | 571.57 |
| settle_driver_ps | 45.501 | 45.501 | 69.427 | 69.427 | 36.085 | 36.085 |
| settle_word_clocks | 5 | 5 | 8 | 8 | 4 | 4 |
| idle_exit_logic_words | 14 | 14 | 14 | 14 | 14 | 14 |
| codes | ZQ 13 12 12 11, FFE 1, refs 14 14 30 31, delay 26 | the same | ZQ 20 19 20 19, FFE 1, refs 16 16 34 34, delay 17 | the same | ZQ 9 7 8 8, FFE 1, refs 12 12 26 26, delay 17 | the same |

The tolerances are those of the first pass (above): timing_margin_ui within 0.001 UI,
noise_mv_rms within 0.5 %, rj_ps_rms within 1 %, the codes and idle_exit_word_clocks the same,
each slicer's instant within 0.1 ps, the eyes within 0.1 mV, the view's offsets within 0.15 mV;
against the rows' margins (idle_exit 19 to 22 word clocks against 64; timing_margin missed by
0.22 to 0.37 UI; noise and jitter with no limit) each is far smaller. Met at every corner: timing_margin_ui,
idle_exit_word_clocks, every eye (on the lane's pattern and by peak distortion), the duty, the
delays, the strobe's settling and every stage's jitter (rj_stage_*) the same to the digits
printed; rj_ps_rms by 0.0002 % at most (the pads' share, through the aperture); noise_mv_rms by
+0.001 %; slicer 0's instant (the one the bench prints) by 0.003 ps at most and its aperture by
0.004 ps; the other slicers' instants and apertures, from the design runs of the same decks
(above), by up to 0.024 and 0.016 ps (ss, slicer 2, now read against its own clock); the view's
offsets the same (every offset copy's decision the same); every code the same. What moved most is printed, not judged: the trained slicers'
margins by up to 0.0094 mV (their sampling instants), the opening left at BER 1e-12 by up to
0.005 mV, the DACs' settling in the strobe run by up to 0.04 ps.

**CPU, before and after** (ngspice CPU of each run, the same runs):

| ngspice CPU (s) | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| jitter_line_isf | 62.8 | 53.5 | 119.9 | 47.4 | 80.1 | 40.5 |
| strobe | 56.2 | 55.5 | 47.2 | 49.3 | 58.7 | 60.3 |
| slicer | 53.8 | 20.0 | 52.4 | 15.5 | 54.9 | 20.7 |
| driver_edges | 24.2 | 25.8 | 28.7 | 28.4 | 24.7 | 31.9 |
| jitter_rx_isf | 20.9 | 22.6 | 22.1 | 21.1 | 16.2 | 18.1 |
| zq_offset | 15.8 | 16.1 | 17.8 | 17.0 | 18.1 | 16.7 |
| channel_ac | 13.9 | 15.1 | 13.9 | 14.7 | 15.7 | 14.4 |
| strobe_receiver | 10.8 | 9.2 | 11.3 | 10.4 | 10.4 | 11.3 |
| slicer_isf_1 | 10.1 | 9.6 | 15.5 | 11.6 | 6.6 | 5.3 |
| slicer_isf_0 | 9.7 | 9.2 | 11.7 | 11.7 | 6.0 | 7.1 |
| slicer_isf0_1 | 9.9 | 8.5 | 8.0 | 8.6 | 7.5 | 8.4 |
| slicer_isf0_0 | 9.1 | 9.7 | 8.9 | 9.4 | 6.9 | 9.3 |
| driver_ckq | 5.6 | 8.1 | 9.9 | 7.8 | 8.1 | 7.6 |
| driver_levels | 3.8 | 3.2 | 4.5 | 4.2 | 4.8 | 4.3 |
| jitter_devnoise | 3.3 | 3.7 | 3.9 | 4.2 | 3.6 | 3.7 |
| slicer_isf_pre_0 | 1.8 | 1.1 | 2.0 | 0.9 | 1.3 | 0.8 |
| slicer_isf_pre_1 | 2.0 | 1.0 | 1.5 | 0.9 | 1.3 | 1.2 |
| refdac | 1.4 | 1.5 | 1.9 | 1.9 | 1.5 | 1.7 |
| ctle | 1.4 | 1.1 | 1.1 | 1.1 | 1.4 | 1.7 |
| jitter_line_ref | 0.8 | 0.9 | 0.9 | 0.7 | 1.0 | 1.6 |
| refdac_z | 0.3 | 0.2 | 0.1 | 0.4 | 1.4 | 1.7 |
| slicer_devnoise_0 | 0.7 | 0.6 | 0.5 | 0.5 | 0.6 | 0.5 |
| slicer_devnoise_1 | 0.6 | 0.6 | 0.6 | 1.0 | 0.4 | 0.6 |
| zq_legs | 0.3 | 0.3 | 0.3 | 0.3 | 0.4 | 0.4 |
| slicer_cin | 0.3 | 0.2 | 0.1 | 0.1 | 0.2 | 0.2 |
| slicer_noise | 0.2 | 0.2 | 0.2 | 0.2 | 0.1 | 0.1 |
| jitter_rx_ref | 0.2 | 0.2 | 0.1 | 0.2 | 0.2 | 0.2 |
| zq_vref | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| pads | 0.0 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| slicer_ap_pre | 0.0 | 1.2 | 0.0 | 1.1 | 0.0 | 1.2 |
| strobe_rx | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.1 |
| slicer_ap | 0.0 | 17.2 | 0.0 | 16.3 | 0.0 | 17.1 |
| model_cpu_s | 320.0 | 296.5 | 385.2 | 286.9 | 332.3 | 288.6 |
| bench_cpu_s | 386.4 | 359.2 | 469.0 | 365.5 | 400.5 | 356.8 |
| model_blocks_wall_s | 325.0 | 301.4 | 401.6 | 303.9 | 337.0 | 290.9 |

(ff after: `signoff sim signoff/icdqlink.toml model --corner ff --out DIR`
on this branch at 566f5be, the same model code as be1ff66, 14:27 to 14:33 UTC, beside a fault
run rather than beside its before; the before at ff is the pair run's.) The ngspice runs that
this pass did not change moved by up to 30 % between runs of the same deck (driver_edges 24.7
and 31.9 s at ff), which is the machine's load: the cuts are the runs that changed, the
line's jitter run (-9, -73 and -40 s at tt, ss and ff: its operating point) and the slicers'
runs (53.8, 52.4 and 54.9 s to 38.4, 32.9 and 39.0 s in their three runs).

**The two faults, on this version.** Each patch applied to a copy of this branch at 566f5be (a
git worktree, `git apply tests/faults/NAME.patch`, `make netlist`), then `signoff sim
signoff/icdqlink.toml model --corner C --out DIR` with `MODEL_PARALLEL=1`, 2026-12-20, 14:27 to
14:46 UTC, two at a time:

| fault | tt | ss | ff |
|---|---|---|---|
| circuit_model_refdac_decap (the DAC's pole 1.0, 1.44 and 0.64 us) | idle_exit missed: 4851 word clocks; bench_cpu_s 349.7 | 6988; 339.9 | 3110; 320.8 |
| circuit_model_strobe_rx_bias (the path not restarted in the strobe run; the long restart run not settled within 66 ns) | 104 word clocks (its decay carried on past the run); 199.8 s of CPU for the command | 67 (not settled by the run's end: its span plus a period); 208.6 s | 91; 238.8 s |

Both caught at every corner (idle_exit_word_clocks above 64); the first prints every other
figure, the second only idle_exit (as before).

**Tried and left in this pass** (design runs on the base runs' decks and cells, 2026-12-20):

- The strobe path's run at a 2 ps step (1 ps now): the even and odd phases moved by 4.5 ps
  and the delay range by 2.6 ps at tt, for 25 % less CPU of that run.
- The driver's edge run with its step left to the truncation-error control under a larger cap
  (it is quiet between its edges): 4 ps with trtol 1, 4 ps with trtol 0.1 and 2 ps with trtol
  0.2 took 280, 307 and 501 time points instead of 960, and moved the transitions' delays by up
  to 0.84, 0.43 and 0.16 ps and the normalised edge shapes by up to 11, 7 and 4 % (against 1.1 %
  for the 1 ps step's own halving): not taken.
- The jitter runs' inputs without their level stretches (the points of each PWL copy that lie
  within 1 uV of their neighbours dropped): the line run kept its 516 time points (the pulses'
  lattice sets them), so nothing was saved.
- The jitter's injection runs started from a snapshot of their reference run just before their
  first pulse (the receiver's run spends its first 40 of 166 ps before it): 485 and 629 time
  points instead of 516 and 697 at tt, but every stage's figure moved by 1.0 to 1.4 % (0.3 % or
  less at ss): not taken.
- The jitter runs ending six steps (4.5 ps) after the last observed crossing instead of 15 ps:
  the same figures at tt and ss, 4 to 5 % fewer points, but at ff the end fell within minbreak
  of a pulse's corner, was merged with it, and the receiver's run stepped past its end and
  stopped ("timestep too small" at 153.5 ps): back at 15 ps.
- The slicer noise's timing run (the trip point and the observation instant) at 1 ps: sigma
  moved by -0.05 % at tt but -0.62 % at ss (the lower threshold: the trip point moved), over the
  0.5 % held: not taken.
- The logic's runs in Verilator instead of Icarus: its build of the lane's top took 97 s of CPU
  (more than the runs it would replace, once a stage) and its run stopped in the bench's own view
  reader (an assertion in lane_env.sv's view_fail), which was not looked into. Not taken in
  this pass; done since (docs/logic.md, "Simulators": the reader's counts made alike in both
  simulators, the build once a run for every bench, about 30 CPU-s for this top, and a
  training then takes under a second). In Icarus the logic itself is most of the
  training's CPU: the byte's RTL alone, clocked with nothing to do, costs 4.4 ms a word clock,
  and the training run 8.3 ms; without the receive words that the bench's channel model writes
  (the logic's checkers then idle) 4.8 ms, so the logic's response to them is 2.1 ms of it and
  the bench's own arithmetic little (its pseudo-random draws written once a word instead of once
  a symbol changed nothing). The logic's simulation is not this model's to change.

**Not reached.** The aims were about 180 s of bench_cpu_s a corner and about half of the lane's
stage. This pass cut the model bench's bench_cpu_s from 386, 469 and 401 s to 359,
366 and 357 s at tt, ss and ff (7, 22 and 11 %; model_cpu_s from 320, 385 and 332 s to 297, 287
and 289 s), on this machine's load, so the bench stays about twice the 180 s aimed at; the lane's stage, which runs neither the jitter
nor the slicer-noise runs, gains only the slicers' split (15 to 20 s a corner; its wall time is
set by the strobe chain, 60 to 72 s, and the training after it) and stays at about 90 % of what
it was. What is left is runs whose lengths, steps and copies were held (the strobe path's two
runs, 60 to 72 s; the jitter's injection runs, 59 to 76 s; the driver's edge run, 26 to 32 s;
the ZQ comparator, 16 to 17 s; the channel's .ac, 14 to 15 s) and the logic's training in Icarus
(about 46 s a stage), whose tries above moved the figures or cost more. The training has since
moved to Verilator (under a second a stage, the same codes; docs/logic.md, "Simulators").

### CPU of the model stage, third pass

The stage runs some twelve times a CI (the model bench at three corners, in each of the six
lanes' runs, and in the strobe receiver fault's three reruns, which stop at the strobe run and
go on to the long restart run). On the double-tail slicer and the trim table its largest run was
the trim table's. What was run: `MODEL_PARALLEL=1 signoff sim signoff/icdqlink.toml model
--corner C --out build/h2/base_C` under `/usr/bin/time -v` on branch p-cost at 9a25a21 (main as
it stood), tt and ss at once, 2026-12-21 05:11 to 05:21 UTC; then the same command on p-cost at
7649e61 (build/h2/a2_C), 05:41 to 05:51 UTC; other work kept the machine at a load of 4 to 7 of
its 8 threads. ff was run later (below). Every figure is from the model (block simulations of the
schematic, the logic's RTL on the model's views); the margins are estimates with the noise and
jitter printed beside them.

**The cuts.**
- The trim table (model/slicer.py, trim_table) in transients of four copies (TRIM_DECK: two
  buffers, one slicer at four trim codes) in place of one of 32, each ending 10 ps after the read
  of its last decision (SAR_TAIL; the run ended 87.5 ps later: half a period for odd copies, which
  the table does not have, and what was left when the read moved from 80 to 100 ps). A deck costs more a copy the
  more copies it holds (the Newton iterations of a time point are the worst copy's, and the matrix
  grows): design runs of the tt deck with the run's header and cells, two at a time, took 119.9
  CPU-s as one deck (with the earlier end), 116.7 in two decks of 16, 103.6 in four of 8, 97.6 in
  eight of 4 and 105.7 in sixteen of 2.
- The aperture copies (aperture_waves) in two transients, one for each clock phase (AP_PHASES),
  each from a snapshot of the four low references 15 ps before its own phase's edge, in place of
  one transient of all 72 copies from the even phase's snapshot: the even copies no longer run on
  through the odd phase's window, the odd ones no longer from the even phase's snapshot (95 ps
  each in place of 157.5). The bench clocks of a deck that starts with ck8 high are the same pulses
  from their other plateau (_clocks); each deck's buffers carry its own phase's copies, two on each
  output, the other output unloaded (18 buffers a deck, 18 in the one deck before).
- The channel's .ac (model/channel_ac.py) in three copies in place of four: the fourth column by
  reciprocity and the neighbours' symmetry. On the four-copy run of the base run at tt, the column
  so filled differs from the one run by at most 1e-12 V (the printed digits of the data); a design
  run of the three-copy deck with the base run's header and cells gave S-parameters within 2e-11
  of the four-copy run's.
- The trip points of a successive-approximation run are read from its waveforms by one function
  (icdqlink.rx.sar_trip_read), which the trim table and the offset run's far slicers use; on the
  base run's waveforms it gave the same 32 trip points as the code it replaced, to the 0.1 uV
  compared.

**CPU of the decks that changed, side by side.** The decks of the base run and of the after run
at the same corner, copied out of their run folders and run with `ngspice -b` under
`/usr/bin/time`, the base run's set and the after run's set at once (one ngspice each; at ss the
base set's last two decks ran after the other set had ended), 2026-12-21 05:52 to 05:56 UTC (tt)
and 05:56 to 06:00 (ss), user + system CPU-s:

| decks | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| the trim table (1 deck; 8 decks) | 140.5 | 109.8 | 126.2 | 104.0 |
| the aperture (prefix and run; two of each) | 52.7 | 33.5 | 48.5 | 31.1 |
| the channel's .ac | 14.7 | 10.9 | 14.9 | 9.5 |
| in all | 207.9 | 154.1 | 189.6 | 144.6 |

**Every run's CPU** (ngspice CPU-s from each run's own exit record, model_pretrain.md; "lane":
whether the lanes' model stage runs it too; the runs that did not change show the machine's
load, up to 20 % between runs of the same deck):

| run | lane | tt before | tt after | ss before | ss after |
|---|---|---|---|---|---|
| slicer_trim (after: slicer_trim_0 .. _7) | yes | 128.2 | 109.8 | 118.9 | 108.4 |
| strobe | yes | 69.4 | 66.7 | 67.5 | 65.3 |
| jitter_line_isf | no | 56.3 | 55.6 | 57.3 | 60.0 |
| slicer_ap_pre, slicer_ap (after: slicer_ap_even_pre, _even, _odd_pre, _odd) | yes | 50.8 | 34.5 | 45.0 | 32.8 |
| driver_edges | yes | 32.2 | 31.9 | 33.6 | 32.2 |
| slicer | yes | 24.7 | 25.9 | 22.9 | 23.2 |
| zq_offset | yes | 18.8 | 18.8 | 17.5 | 18.1 |
| slicer_isf_0 | no | 17.2 | 18.8 | 28.6 | 34.9 |
| jitter_rx_isf | no | 17.0 | 23.6 | 18.7 | 21.7 |
| slicer_isf_1 | no | 16.7 | 20.7 | 35.8 | 38.1 |
| channel_ac | yes | 13.7 | 10.7 | 15.1 | 10.8 |
| slicer_isf0_0 | no | 11.6 | 12.0 | 9.8 | 12.8 |
| strobe_receiver | yes | 11.4 | 12.7 | 12.5 | 11.7 |
| slicer_isf0_1 | no | 10.8 | 12.3 | 11.3 | 11.1 |
| driver_ckq | yes | 9.2 | 8.9 | 9.3 | 9.2 |
| driver_levels | yes | 4.7 | 4.4 | 5.0 | 4.2 |
| jitter_devnoise | no | 3.7 | 4.0 | 3.6 | 3.9 |
| ctle | yes | 1.9 | 2.3 | 1.9 | 1.9 |
| refdac | yes | 1.6 | 1.5 | 1.8 | 2.2 |
| slicer_isf_obs_0 | no | 1.6 | 1.8 | 1.8 | 1.8 |
| slicer_isf_obs_1 | no | 1.6 | 1.7 | 1.4 | 1.7 |
| slicer_devnoise_0 | no | 1.4 | 1.3 | 2.2 | 2.0 |
| slicer_isf_pre_1 | no | 1.4 | 1.4 | 1.0 | 1.4 |
| slicer_isf_pre_0 | no | 1.3 | 1.4 | 1.0 | 1.5 |
| slicer_devnoise_1 | no | 1.1 | 1.5 | 2.3 | 2.8 |
| jitter_line_ref | no | 0.8 | 0.8 | 0.8 | 0.8 |
| zq_legs | yes | 0.4 | 0.3 | 0.4 | 0.4 |
| refdac_z | yes | 0.3 | 0.3 | 0.2 | 0.3 |
| slicer_noise | yes | 0.3 | 0.5 | 0.3 | 0.3 |
| slicer_cin | no | 0.3 | 0.4 | 0.2 | 0.5 |
| jitter_rx_ref | no | 0.2 | 0.2 | 0.3 | 0.3 |
| zq_vref | yes | 0.1 | 0.1 | 0.1 | 0.1 |
| pads | yes | 0.1 | 0.1 | 0.1 | 0.1 |
| strobe_rx | yes | 0.0 | 0.0 | 0.0 | 0.0 |
| **in all** (the rows' sum; model_cpu_s to 0.2 s) |  | 510.8 | 486.9 | 528.2 | 516.5 |
| of it the runs of the lanes' stage |  | 367.8 | 329.4 | 352.1 | 321.2 |

**The figures, before and after.** Of the 118 figures that the bench prints, these moved (the
rest, CPU and wall figures apart, are the same to every digit printed; among them
noise_mv_rms 1.20257 and 1.50439 mV rms, rj_ps_rms 0.487212 and 0.773381 ps rms,
idle_exit_word_clocks 34 and 42, eye_height_mv 44.9211 and 40.7653, pda_eye_height_mv, every
code the logic found (ZQ, FFE, references, trims, delay 23 and 14), slicer 0's instant and
aperture (8.73777 and 7.99837 ps at tt, 12.6021 and 12.1169 at ss), the DACs' and the strobe's
settling):

| figure (model) | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| **timing_margin_ui** (estimate; at least 0.1) | -0.042817 | -0.039601 | -0.19783 | -0.194146 |
| eye_height_ber_mv | 5.2932 | 5.4684 | 2.3548 | 2.5069 |
| trim_rise_0_mv (slicer 0 at its trained code) | 8.4228 | 7.7526 | 9.5863 | 9.6672 |
| trim_rise_2_mv | -39.5553 | -39.3746 | -22.2416 | -21.9897 |
| trim_reach_low_0_mv, trim_reach_high_0_mv | -72.80, 46.08 | -72.90, 46.48 | -88.26, 54.84 | -88.07, 55.72 |
| trim_reach_low_2_mv, trim_reach_high_2_mv | -71.78, 50.38 | -72.16, 50.08 | -85.69, 60.02 | -85.32, 61.17 |
| trim_residual_lower_mv, trim_residual_upper_mv | 3.237, 3.039 | 3.150, 3.195 | 2.402, 2.704 | 2.326, 2.493 |
| trim_residual_nominal_lower_mv, _upper_mv | -0.300, 2.660 | -0.550, 2.841 | 1.473, -1.319 | 1.558, 1.341 |
| trim_sweep_delay_min | 23 | 22 | 14 | 14 |
| margin_slicer0..3_mv | 14.19 12.76 8.20 7.87 | 13.76 12.75 8.02 7.99 | 11.64 12.09 11.29 9.01 | 11.72 11.98 11.54 8.68 |

What moved them:
- The trim table's decks. A trip point is the middle of its last bracket (0.78 mV wide), and a
  decision taken within a fraction of a millivolt of it goes either way with the deck's numerics:
  the rises moved by up to 0.67 mV at tt and 1.15 mV at ss (the top code's; its own time step
  halved had moved them by up to 0.92 mV, "The trim table"). The small decks agree among
  themselves (the design runs above, at tt): decks of 2 and of 4 gave the same rises to 0.05 mV,
  decks of 8 too but at slicer 0's codes 4 to 7 (up to 0.45 mV); the one deck of 32 stood apart,
  and the two of 16 gave slicer 0's table as the deck of 32 did and slicer 2's as the decks of
  4 did. The trims that the logic found stayed the same at both corners, so
  the thresholds, and with them the residual after trim in the budget and timing_margin_ui, moved
  by the rises at those codes: timing_margin_ui by +0.0032 UI at tt and +0.0037 UI at ss, against
  the 0.14 and 0.29 UI by which the row is missed (2.3 and 1.3 % of it; the earlier passes held
  it to 0.001 UI, which this cut does not meet). At ss the nominal view's upper residual (the one
  of greater magnitude of slicers 2 and 3) passed from slicer 3's -1.319 mV to slicer 2's
  +1.341 mV.
- The aperture runs by phase. The even slicers' instants and apertures stayed the same to 0.001
  ps; the odd slicers' instants moved later, by 0.018 and 0.065 ps (slicers 1 and 3) at tt and
  0.031 and 0.088 ps at ss, their apertures by 0.019 ps at most (design runs of the two decks
  with the base runs' headers and cells, model/slicer.py aperture_of on their waveforms), within
  the 0.1 ps held for an instant. Each odd slicer's instant now equals its even partner's to
  0.001 ps at tt and ss; in the one deck its references held their input from the even phase's
  snapshot, 77.5 ps before their own edge, against 15 ps now, as the even ones' always did. The
  slicers' margins moved by up to 0.34 mV (slicer 3 at ss) with them and with the trims' rises.

**The whole bench.** bench_cpu_s 538.0 to 515.0 s at tt and 557.9 to 544.7 s at ss (model_cpu_s
510.8 to 487.3 and 528.4 to 516.2; `/usr/bin/time`: 541.3 to 518.5 and 561.2 to 548.1 CPU-s), on
loads that differed (the runs that did not change took up to 20 % more in the after runs); the
side-by-side figures above are the cut: 53.8 CPU-s a stage at tt and 45.0 at ss, all of it in
the lanes' stages too (they run all three decks); over the model bench's three runs and the six
lanes' stages of a CI about 7.5 CPU-minutes (ff as below; the receiver fault's reruns, not
run here, end the stage's other runs once the strobe run finds no restart, and gain little). What stays largest: the trim table (110 s), the strobe path's run (65 to 70 s),
the jitter's line run (56 to 60 s, the model bench's alone), the aperture (33 s), the driver's
edges (32 s), the offset run (23 to 26 s).

**Tried and not taken here.** Fewer decisions for the trim table: the double-tail slicer's trip
points lie -72.5 to +50.7 mV from the input's start level at tt and -87.7 to +60.6 mV at ss (the
base runs), so 8 decisions from 26.7 mV (59.6 mV either side) would not reach them; the 9 from
48 mV (108 mV) stay. Decks of 2 copies (above): more CPU than decks of 4.

**At ff**, the two at once: `MODEL_PARALLEL=1 signoff sim signoff/icdqlink.toml model --corner
ff --out DIR` on an export of 9a25a21 (`git archive`, with this worktree's netlists and logic
images) beside the same command on p-cost at 6b8b42f (the code of 7649e61), 2026-12-21 06:02 to
06:11 UTC. Every code the logic found the same (ZQ 9 7 8 8, FFE 1, references 15 15 40 40, trims
7 7 1 1, delay 13), and timing_margin_ui (-0.114879), noise_mv_rms (0.981536), rj_ps_rms
(0.341573), idle_exit_word_clocks (27) and eye_height_mv (38.5205) the same to every digit;
slicer 0's instant 6.05475 to 6.05505 ps and its aperture 5.38291 to 5.38295 ps; the odd slicers'
instants by +0.002 and -0.004 ps and their apertures by +0.009 and -0.029 ps; the trims' rises by
0.12 mV at most, the slicers' margins with them (by 0.12 mV at most), eye_height_ber_mv -0.758 to
-0.779, trim_sweep_delay_max 12 to 13. The trim table took 125.7 and 95.0 CPU-s, the aperture
46.3 and 29.4, the channel's .ac 13.6 and 8.6; model_cpu_s 464.4 and 423.0 s, bench_cpu_s 492.8
and 450.4 s, the command 495.8 and 453.5 CPU-s (`/usr/bin/time`), side by side; the lanes'
stage's runs of it 352.6 and 302.2 s.

The aperture instants above are the after runs' own (model/slicer.py aperture_of on their
waveforms), the same to 0.0001 ps as the design runs of the two decks.

**Not run here.** The lanes (their stage runs the same decks, and at 0.15 fF its codes are the
model bench's); the receiver fault's reruns; the time-step halving of the new decks (their steps
are those of the decks they replace: 2 ps for the trim table, 1 ps for the aperture).
Fewer aperture steps: at ss the high slicers' window spans the steps from 0 to 45 ps (F 0.997 at
the first, 0.001 at the last), so none can go.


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

## Noise, jitter and the strobe's duty from the circuit

### The slicer's noise from its own devices (model/noise.py, slicer_noise)

Method (a linear periodically time-varying analysis; Kim et al., above): the slicer is linear
for small disturbances about its large-signal trajectory up to the start of its regeneration's
saturation, so its differential output d = ap - an at an observation instant t_obs is
d = d_0 + gain x v_in + sum over nodes n of the integral of h_n(tau) i_n(tau) dtau, h_n the ISF
of node n (volts at t_obs per coulomb delivered to n at tau). Two runs of one deck each, at each
threshold (VDDQ/8 and 3 VDDQ/8), through the sign-off's header and cells:

1. A timing run (7 copies): the slicer clocked by rx_ckbuf from a bench pair behind 50 ohm, its
   inputs behind 25 ohm, the first evaluation a clear 0 (so that every copy's output latch holds
   the same state: at the operating point the NAND pair sits at its metastable point and each
   copy fell its own way, docs/failures/model-noise-latch-state.md), the second at inp =
   threshold + c, c from -24 to +24 mV by 8 mV: the trip point, between the two levels whose
   decisions differ, linearly in their outputs while both are still small.
2. The injection run (some 30 copies): a copy at the trip point, two references at +-0.5 mV
   about it, and a copy for each of the nodes x1 and an and each instant of the grid (every 3 ps
   from 12 to 9 ps before the clock's 50 % fall, every 2.5 ps to 13.5 ps after it, every 3 ps
   after that, up to the first instant past the observation that the timing run gives plus
   4 ps) with 2 aC injected there as a current pulse over that instant's share of the time. It
   starts 20 ps before the bench clock's edge of the measured evaluation, from the node
   voltages that the trip copy and the references have there in a run of those three alone
   from rest (every injection copy from the trip copy's: they are the same circuit until their
   first pulse; "CPU of the model stage").
   t_obs is the first instant at which a reference's |d| reaches 5 % of vdd; the references
   must be linear there (each one's departure from the trip copy within 25 % of the other's, or
   the run fails); gain = (d_+ - d_-) / 1 mV; h_n = (d_n - d_0) / Q. x2 and ap weigh the opposite
   of x1 and an (the cell is mirror-symmetric and the copies sit at balance), the tail nothing.
3. Each device with its drain or source on these nodes (the input pair, both latch pairs, the
   tail and the four resets) is given its density at each instant: a .noise of that device alone
   (one device of each model and fin count, its four sources altered to each instant's bias in
   turn, the drain through a noiseless 1 ohm) at the trip copy's terminal voltages at that
   instant, read at 20 GHz (thermal; the flicker noise is left out).
4. sigma^2 = sum over devices k and instants j of (h_d - h_s)^2 S_k / 2 w_j / gain^2 (white
   noise of one-sided density S has the autocorrelation (S / 2) delta).

Checks made on it, design runs of these decks at tt (`ngspice -b` on the sign-off's tt header
and cells, 2026-12-20), the low threshold unless said; the slicer then was release 0.2's StrongARM
(one device for each matched transistor, no trim), not the one the cells hold now (5.26 mV at tt
in the CI run at aaca3fd):

| check | sigma (mV rms) |
|---|---|
| this grid and step (0.5 ps), the second evaluation | 7.38 (high threshold 4.05) |
| the integration's instants every 2 ps instead of 2.5 ps | 7.35 |
| the first evaluation from the operating point (latch state set by .ic) instead of the second | 7.47 (high 4.06) |
| against it, the largest step halved (0.25 ps), first evaluation | 7.40 against 7.42 |
| a first run injecting at all five nodes (tail, x1, x2, an, ap), before the latch's state was set (its gain and sigma not usable, docs/failures/model-noise-latch-state.md) | the mirrors within 2 % (x1 -255 against x2 +260, an -300 against ap +305, in 1e15 V/C at their peaks); the tail 0.04 mV of 3.7 |

Where it comes from (tt, low threshold, a design run of the first evaluation with the
integration's instants every 1.5 ps; the parts of sigma^2, each device's share as rms): the
resets on an and ap (NMR1, NMR2) 3.6 mV each, the PMOS latch pair 2.5 mV each, the input pair
2.4 mV each, the NMOS latch pair 1.1 mV each, the resets on x1 and x2 0.8 mV each. The resets'
share is their channel noise on an and ap sampled when the reset releases (the nodes' kT/C),
referred to the input through the little gain that the input has to an and ap before the latch
regenerates (a reading of the ISF, not a separate measurement). At the high threshold the
input pair has less overdrive, integrates longer and refers every part through more gain:
4.05 mV.

The decisions' own statistics (noise.probit_sigma: a maximum-likelihood fit of P(1) = Phi((x -
mu) / sigma) to counts of ones at swept inputs) are product code with its tests (a known sigma
recovered from seeded synthetic decisions, apart from twice it, the wrong sign and garbled
counts refused), but a transient with noise sources at the devices was not run as a check of
the figure above: a first trial of 16 slicer copies over 10 periods with seeded trrandom
sources at 7 devices each took 190 s of CPU for 160 decisions (41 s without the sources), about
20 CPU-minutes for the 1,000 decisions that a 5 % sigma needs. Not done.

### The strobe path's random jitter (model/noise.py, strobe_jitter)

Each kind of stage is a device under test: delay_cell4 at select 0 and at select 1 (driven by a
copy of the input waveform of the line's second stage at code 0 and at code 63 in the strobe
run), strobe_rx (driven by copies of the received pads' waveforms, starting from its mean so that
its coupled inputs start self-biased, a half period before the edges used), and ck8buf with
rx_ckbuf (driven by the line's output; each slicer clock loaded by twice the slicer's clock
input capacitance, the mean of an .ac of one slicer at its two clock states; 0.78 fF at tt with
the clock high, in a design run). The line's stages and the receiver are loaded by the next
stage's first two inverters, and the crossing after them is observed; the clock buffers by
rx_ckbuf, observed at its two clock outputs. The injected charge (10
aC, on a lattice of 0.75 ps so that every copy's breakpoints fall on the same steps: the first
version, with the instants where they fell, took 680 s of CPU at ss for the same figures within
2 %) goes to every node that crosses (the drain and source nodes of the stage's FinFETs less the
supplies and the driven inputs), at instants 3 ps apart from 9 ps before to 9 ps after that
node's crossing (the receiver from 15 before), for the input's rising and falling edge. Every
device on those nodes is given its own density as for the slicer. The three unit stages of the
line (delay_cell, code bits 0 and 1) are taken as delay_cell4 stages. The path's variance at a
delay code is the sum over the receiver, the 18 stages (each at its select bit, its input's
direction alternating along the line) and the clock buffers' event (the fall of the even or
the odd slicers' clock), with the pads' noise and the coupling capacitors' kT/C over the
received differential slope; rj_ps_rms is the worse of the even and odd slicers' at the trained
code (rj_worst_code_ps_rms the worst over every code, which the budget before the training
takes).

Per stage, at ss, design runs on the waveforms of a strobe run held at code 0 for 5 ns
(the strobe run's deck with the code switch at 5 ns, run with `ngspice -b` on the sign-off's
ss header and cells; 2026-12-20), sigma of each stage's output edge:

| DUT, edge | instants 1.5 ps apart, -4.5 to +1.5 ps | 1.5 ps apart, -9 to +9 ps (receiver -15 to +9) |
|---|---|---|
| delay_cell4, select 0, rising / falling | 76.8 / 73.9 fs | 80.3 / 77.5 fs |
| delay_cell4, select 1 | 139.9 / 142.1 fs | 159.0 / 166.5 fs |
| delay_cell, select 0 | 75.8 / 73.6 fs | 78.7 / 76.9 fs |
| delay_cell, select 1 | 99.5 / 98.0 fs | 104.2 / 103.3 fs |
| strobe_rx | 305 / 288 fs | 542 / 497 fs |
| ck8buf and rx_ckbuf, even / odd clock | 82 / 117 fs | 102 / 141 fs |
| the ISF left at the window's ends, of the DUT's largest | up to 100 % | 12 % (select 0), 62 % (select 1), 77 % (clock buffers), 100 % (receiver) |
| CPU (ngspice, the injection runs) | 79 s | 543 s |

So the figure is short of the path's whole ISF: the wider window still grew the receiver's
figure by 75 % and left its ISF at full height at the window's start (its coupled, self-biased
inputs remember an edge's charge for longer than a period: a slow noise that a stationary
analysis of the receiver, or a longer window, would show), and a window as wide as that costs
some 600 s of CPU a corner. The model runs the window of 3 ps steps from -9 to +9 ps (the
receiver -15 to +9), whose figures at ss are in the table below: a lower bound on the
receiver's share. The jitter decks' time step was not halved as a check (those decks at 0.375 ps
would cost some twice as much): not done.

### The strobe's duty and phases after it has settled (model/strobe.py)

The strobe run held at code 0 to 5 ns at ss (the deck above): the odd slicers' clock fall less
the even ones' less half a period, and the phases, period by period (the even fall's time in
ns):

| even fall (ns) | 1.27 | 1.52 | 1.77 | 1.90 | 2.02 | 2.27 | 2.52 | 2.77 | 3.02 | 4.90 |
|---|---|---|---|---|---|---|---|---|---|---|
| duty (ps) | 8.30 | 4.51 | 1.94 | 5.62 | 4.58 | 3.33 | 3.02 | 2.73 | 2.92 | 3.02 |
| even phase (ps) | 37.47 | 39.71 | 41.12 | 37.41 | 37.94 | 38.63 | 38.82 | 38.97 | 38.79 | 38.63 |
| odd phase (ps) | 45.77 | 44.22 | 43.06 | 43.03 | 42.52 | 41.96 | 41.84 | 41.70 | 41.71 | 41.66 |

Settled, successive periods alternate (2.80 and 3.02 ps of duty, 38.63 and 38.86 ps of even
phase: the first divider loads ck8 every other period); their mean is 2.91 ps. The version
before read the two periods before 2.1 ns, 5.10 ps of duty (its budget's row at ss), the even
phase 0.9 ps early and the odd 1.1 ps late against the settled ones
(docs/failures/model-strobe-duty-unsettled.md). The code-0 window now runs to 2.9 ns (some 30 %
more of that run), and the stage fails where the last two periods' means differ from the two
before by more than 0.5 ps (strobe_settle_drift_ps is printed).

### The model bench before and after
(On release 0.2's StrongARM slicer: its noise figures below, 7.38 mV at tt, are that slicer's.)

`signoff sim signoff/icdqlink.toml model --corner C --out DIR` (C = tt, ss, ff), before: a copy
of this branch at its start (build/before, `MODEL_PARALLEL=1`), after: this branch at commit
0fd5e87 (ff) and b58957c (ss, tt; it changed comments only), `MODEL_PARALLEL=2`, 2026-12-20, on a
machine shared with other runs. Every figure is from the
model (block simulations of the schematic, the logic's RTL on the model's views, the model's
arithmetic); the margins are estimates with the noise and jitter printed beside them.

| figure (model) | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| **timing_margin_ui** (estimate) | 0.1463 | -0.1669 | 0.0802 | -0.2672 | 0.1926 | -0.1165 |
| **noise_mv_rms** (estimate; after: the narrower eye's) | 0.131 | 7.377 | 0.146 | 8.694 | 0.129 | 7.174 |
| **rj_ps_rms** (estimate; after: at the trained code) | 0.047 | 0.493 | 0.064 | 0.772 | 0.039 | 0.348 |
| **idle_exit_word_clocks** | 19 | 19 | 22 | 22 | 18 | 18 |
| vertical opening left at BER 1e-12 (mV) | 12.58 | -89.41 | 8.19 | -113.03 | 8.54 | -90.36 |
| duty_error_ps (the budget's duty row) | 1.94 | 1.60 | 5.10 | 2.92 | 1.05 | 1.06 |
| trained strobe delay code | 27 | 27 | 17 | 17 | 18 | 18 |
| ngspice CPU of the block simulations, model_cpu_s | 144 | 294 | 158 | 260 | 150 | 244 |
| the whole bench's CPU, bench_cpu_s | 205 | 350 | 218 | 319 | 204 | 304 |
| trained references (slicers 0 1 2 3) | 18 18 35 35 | 18 18 35 35 | 21 20 38 38 | 21 20 39 39 | 16 15 31 31 | 16 15 31 31 |

| after only | tt | ss | ff |
|---|---|---|---|
| noise at the lower eye's slicers, the upper's (mV rms) | 7.38, 4.05 | 8.69, 5.18 | 7.17, 3.93 |
| of it the slicers' own devices, lower, upper (mV rms) | 7.38, 4.05 | 8.69, 5.18 | 7.17, 3.93 |
| of it the pad's (mV rms) | 0.131 | 0.146 | 0.129 |
| random jitter, even and odd slicers' clocks, at the trained code (ps rms) | 0.493, 0.449 | 0.772, 0.748 | 0.335, 0.348 |
| random jitter at the worst delay code (ps rms) | 0.541 | 0.941 | 0.381 |
| of it the pads' and the coupling's (ps rms) | 0.14 | 0.179 | 0.127 |
| per stage (fs rms, the larger edge): delay_cell4 select 0, select 1 | 50.6, 90.1 | 81.8, 170 | 35.6, 57.8 |
| per stage (fs rms): strobe_rx, the clock buffers | 352, 84.7 | 582, 143 | 259, 60.7 |
| ISF left at the ends (of the largest): delay_cell4 0, 1, receiver, clock | 0.0572, 0.7, 0.912, 0.535 | 0.124, 0.658, 1, 0.721 | 0.0202, 0.6, 1, 0.392 |
| the strobe's drift over the last four periods (ps) | 0.0501 | 0.253 | 0.0271 |

Runs: build/before_C and build/after_C (this worktree's run folders, not committed), the
after runs from 02:30 to 02:42 UTC with the machine at a load of 8 to 9 threads. The CPU figures
move with that load (the strobe run took 54 s at tt before and 65 to 73 s after, of which its
longer code-0 window is some 30 %); of the after runs' ngspice CPU, the slicers' own noise took
40, 32 and 27 s (tt, ss, ff: two thresholds, a timing and an injection run each), the strobe
path's jitter 92, 80 and 61 s (its two injection runs most), so the stage costs some 100 to 150
s more ngspice CPU than before, over the 30 s aimed at for the noise alone.

What the figures say (model estimates):
- The slicer's own noise, 7.2 to 8.7 mV rms at the low threshold and 3.9 to 5.2 mV at the high
  one, is some 50 times the pad's; at Q = 7.03 it takes 100 to 120 mV of the lower eye and 55 to
  73 mV of the upper, so both eyes are closed at BER 1e-12 and timing_margin_ui is negative at
  every corner: what is left is the horizontal rows alone (random jitter, duty, delay step) below
  a width of zero. docs/failures/slicer-noise-closes-ber-eye.md (open).
- The strobe path's jitter, 0.35 to 0.77 ps rms at the trained codes (0.38 to 0.94 ps at the
  worst code), is 7 to 12 times the pad-based figure before; the receiver gives most of it (0.26
  to 0.58 ps), each line stage 36 to 82 fs at select 0 and 58 to 170 fs at select 1. It is short
  of the whole ISF (above), most for the receiver.
- The duty row at ss is now the settled path's, 2.92 ps against 5.10; at tt 1.60 against 1.94,
  at ff unchanged. With the settled phases, the logic trained the ss upper references one code
  higher (39 39 against 38 38); the delay codes and the idle-exit counts did not change. The
  lane at ss on those codes (`signoff sim signoff/icdqlink.toml lane --corner ss --out DIR`,
  transistors, 2026-12-20, 02:42 to 03:06 UTC): 0 errors in 264 checked bits, the eye 37.32 mV x
  29.39 ps (as before the change), model_error_pct 8.67; the sign-off started its run with
  the wire load doubled beside it; that run was ended (it took this work past its share of the
  machine) and gave no figure.

## The circuit fault that moves a model row

**One fault now: the strobe receiver's.** The specification has four faults in all, two of them
in circuits (one moving a row of the model), one in the logic and one in the logic's flow. The
model's rows had two (the reference DAC's decoupling capacitor, circuit_model_refdac_decap, and the
strobe receiver's self-bias resistors, circuit_model_strobe_rx_bias, both on idle_exit), so one
was taken out of the sign-off with its patch and its test case: the reference DAC's. Each
fault's rerun is the model bench on a patched copy at tt, ss and ff (the row's corners). Their
cost, measured on patched copies of this project at 65d5fd5 (`git archive`, `patch -p1 <
tests/faults/NAME.patch`, `make netlist`, `make logicsim`, then `MODEL_PARALLEL=1 signoff sim
signoff/icdqlink.toml model --corner C -j 1` under `/usr/bin/time`; the two faults side by side at
each corner, 2026-12-20, 23:35 to 23:58 UTC, with other work on the machine, a load of 4 to 5 on
its 8 threads), user + sys of the command (the logic's Verilator image was built beforehand, as
the runs on the project share it):

| fault | tt | ss | ff | three corners |
|---|---|---|---|---|
| circuit_model_refdac_decap (taken out) | idle_exit 4851 word clocks; 340.5 CPU-s, 5:47 | 6988; 320.2 CPU-s, 5:22 | 3110; 333.2 CPU-s, 6:01 | 993.9 CPU-s (16.6 CPU-minutes) |
| circuit_model_strobe_rx_bias (kept) | 104; 237.7 CPU-s, 4:00 | 67; 218.3 CPU-s, 3:41 | 91; 244.7 CPU-s, 4:27 | 700.7 CPU-s (11.7 CPU-minutes) |

Both are caught at every corner. The receiver's is kept: its rerun costs 0.70 of the DAC's (it
ends after the receiver's runs and its long restart run, where the DAC's runs every block and the
training), and the DAC's patch edits refdac6's decoupling capacitor, which a redesign of the
slicer's reference decoupling would move. What it leaves: the receiver's fault misses idle_exit
at ss by 3 word clocks (67 against 64, the long run's span plus a period, a bound: the receiver
had not settled within the run), where the DAC's missed by thousands. The two sections below
keep the DAC fault's record.

**The long restart run at 2 ps.** Most of the receiver fault's rerun is its long restart run
(66 ns of the source, strobe_tx, the strobe pair and strobe_rx at the strobe run's 1 ps step),
which only a path that has not restarted runs: on the project itself it is never made. Its step
is now RESTART_STEP, 2 ps (model/strobe.py; the receiver run within the strobe run keeps 1 ps, its
deck the same byte for byte). On the fault's copies (the same commands as above, the copy with
the 2 ps step a `git archive` of this project with that one change, 2026-12-21, 00:58 to 01:06
UTC for the three corners, then tt again beside the 1 ps copy, 01:32 to 01:37 UTC):

| long run's step | tt | ss | ff |
|---|---|---|---|
| 1 ps (the table above) | 104 word clocks (settle 103.54 ns); 237.7 CPU-s | 67 (66.13 ns: not settled within the run, its span plus a period); 218.3 | 91 (90.74 ns); 244.7 |
| 2 ps | 105 (104.86 ns); 151.1 CPU-s | 67 (66.13 ns, not settled); 142.6 | 93 (92.36 ns); 174.7 |
| side by side at tt, 1 ps / 2 ps | 104 / 105; 238.3 / 155.8 CPU-s (0.65x), 4:24 / 2:57 wall | | |

Halving the step from 2 ps moves the figure by 1, 0 and 2 word clocks, against its distance from
the specification's 64 of 41, 3 and 29: the fault is caught at every corner at either step, and
its three reruns take about 468 CPU-s instead of 701 (the runs of the two tables were not all side
by side; the pair at tt was).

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

The first circuit fault (the strobe receiver's bias resistors, 10Meg for 10k,
tests/faults/circuit_model_strobe_rx_bias.patch) stopped the bench at the strobe run instead of
giving a figure, which the sign-off counts as no catch; it was replaced by the DAC's, and is now
back as a second [[fault]] on idle_exit (docs/failures/model-fault-stops-bench.md). A strobe
path that does not toggle within the strobe run is run a second time, long (the bench source,
strobe_tx, the pair and strobe_rx with the delay line's first stage, 66 word clocks from idle,
model/strobe.py), and the bench prints the receiver's settling there as idle_exit_word_clocks,
with no other row (its delays, phases and duty, which the train view needs, cannot be measured
then, so the lane still stops). On a copy with that patch, `signoff sim signoff/icdqlink.toml
model --corner tt` (2026-12-20): "row idle_exit, missed on the schematic: 104 word clocks (at
most 64) at tt" (not settled within the 66 ns, the phase's decay carried on to 103.5 ns); the
same command on the project: every figure, idle_exit 19. Only tt was run.

With the strobe run in two parts ("CPU of the model stage"), both faults on patched copies of
this branch at 05f0280 (its tree with `patch -p1 < tests/faults/NAME.patch`, `make netlist`,
then `signoff sim signoff/icdqlink.toml model --corner tt --out DIR`, `MODEL_PARALLEL=2`,
2026-12-20, 08:25 to 08:32 UTC; only tt was run):

| fault (model, tt) | the sign-off's line | its CPU: the stage's ngspice (model_cpu_s); the whole bench (user + sys of the command) |
|---|---|---|
| circuit_model_refdac_decap | "row idle_exit, missed on the schematic: 4851 word clocks (at most 64) at tt" (the DACs' bound 4836 ns from tau 1.000 us; every other figure printed) | 284.6 s; 335.0 s (3:42 wall) |
| circuit_model_strobe_rx_bias | "row idle_exit, missed on the schematic: 104 word clocks (at most 64) at tt" (the receiver's output did not toggle in the code-0 window; in the long run not settled within 66 ns, its decay carried on to 103.5 ns) | not printed (the stage stops); 157.9 s (2:29 wall) |

The second is told from the receiver's own run now: the strobe job raises NoRestart after it,
the schedule ends the block runs beside it (none of whose figures the bench prints then) and
the long restart run follows at once; before, the whole path's strobe run, every other block
run and the jitter's failed runs went first. The same faults on copies of main at 9ce4fe5 (the
same commands, 08:32 to 08:43 UTC): the DAC's, 4851 word clocks, 400.1 s of ngspice, 451.5 s for
the whole bench (4:30 wall); the receiver's, 104 word clocks, 476.7 s for the whole bench (7:56
wall). So each fault still fails idle_exit with the same figure, and the two reruns cost 335 and
158 s of CPU at tt instead of 452 and 477 s.

## The slicers' trims, the residual after trim and the neighbours' alignment

### The trim table (model/slicer.py, trim_table)

The train view carries the nominal slicers' own trim table at the corner (the record
slicer_trim: the rise of each slicer's trip point at every code of its trim over the middle
code's, at the slicer's input), so that the logic's trim search acts on the slicer that the lane
runs, and the lane takes the trims it finds as it takes every other code. 32 copies, in
transients of four (TRIM_DECK; one transient of 32 before "CPU of the model stage, third pass"):
slicer 0 (low threshold) and slicer 2 (high) at each of the 16 trim codes, each on its
own refdac6 at the code nearest its threshold and its own successive-approximation input behind
25 ohm (9 decisions from 48 mV, shrinking by 1.8, to 0.44 mV: 108 mV either side of the
reference, a last bracket of about 0.8 mV), two copies on each clock output of rx_ckbuf as in
dq_rx, at a largest step of 2 ps, each transient ending 10 ps after its last decision is read;
the trip point is the middle of the narrowest bracket of
levels decided 0 and 1 (icdqlink.rx.sar_trip, read from the waveforms by icdqlink.rx.sar_trip_read), and a trip point outside the input's reach or a
bracket wider than 1.5 mV fails the run. Each decision is read 100 ps after its evaluating edge
(SAR_READ; the SR latch holds it until the phase's next evaluation at 125 ps): at 80 ps the
double-tail slicer's (tried and not kept, docs/attempts/slicer-noise-1.md) high-threshold copies at ss left 14 of 288 decisions between 0.2 and 0.8 vdd
and the run failed (a design run on 2026-12-21); at tt and ff the decisions were the same at 80
and at 100 ps. A deck whose step collapses ("Timestep too small") runs once more at half its
largest step, as the slicer bench's transients do, and a second collapse fails the run
(model/slicer.py, run_collapsing_once): in a design run of the lane at ff (branch p-slicer,
2026-12-21, on the double-tail slicer of docs/attempts/slicer-noise-1.md, attempt 2) the table's first deck collapsed at 77 ps from rest on
a copy's q at 2 ps and ran through at 1 ps. The odd slicers (1, 3), the same circuit at the same
threshold on the other clock phase, take the table of the even one; their own offset at the
middle code is their own (the offset run). The trim's width is the slicer's (its trim ports in
the netlist, model/slicer.py trim_width), and the logic's (TRIM_W) must equal it
(tests/test_logic_trim_width.py). The bench slicer_trim measures the same trip points at the
pad through the receive equaliser on the slicer bench's decks; the model's run is its own
(benches share no results): model/slicer.py trip_points takes any list of copies (slicer,
reference code, trim code) and returns their trip points, so that the two can share one function
later (the pad's input path added to it); that is not done here.

The model's tables (`MODEL_PARALLEL=1 signoff sim signoff/icdqlink.toml model --corner C` on
branch p-train at 225e33d, 2026-12-21, one ngspice process at a time; at tt its code but for the
trip points' bracket check, then 0.87 mV, which no copy reached; schematic, at the slicer's
input; the pad's is these over the equaliser's DC gain, about 0.85):

| corner | slicer 0 (low): code 0 .. 15, mV over code 8 | slicer 2 (high) | run's ngspice CPU |
|---|---|---|---|
| tt | -37.0 -35.5 -31.8 -30.5 -21.6 -21.0 -17.5 -16.1 0 0.4 3.1 4.6 10.8 12.4 14.4 15.8 | -28.5 ... 0 ... 12.4 | 118.3 s |
| ss | -41.7 ... 0 ... 17.1 | -33.1 ... 0 ... 14.0 | 78.3 s |
| ff | -33.7 ... 0 ... 13.6 | -24.8 ... 0 ... 10.1 | 105.3 s |

(the tables whole are the slicer_trim records of tests/cases/model_view_train_C.txt, copied from
these runs). As the slicer bench found at the pad, the table is lopsided (the steps above code 8
are 0.4 to 6 mV, below it 1.5 to 17 mV) and its reach is -37 to +16 mV at tt. Time step: the tt
table at 1 ps (the same deck, a design run with the tt header of a signoff run, 191 CPU-s)
against 2 ps moved no code's rise by more than 0.92 mV (slicer 0's code 0: -36.06 against
-36.98 mV; slicer 2's at most 0.73 mV), a quarter of the DAC's 3.9 mV step, which takes the rest
after the trim. A trial with halving steps (8 decisions from 32 mV) left slicer 0 at code 8 with
a bracket of 1.25 mV (a decision taken against the levels around it that halving cannot
recover), so the radix stays 1.8.

The trims the logic found on these views, with the references and the delay (the same in the
model stage's own training and in the logic bench's, views 3 to 5):

| corner | trims 0 1 2 3 | references | delay | trim rise of each (mV) |
|---|---|---|---|---|
| tt | 11 11 1 0 | 13 13 37 38 | 26 | 4.6 4.6 -26.7 -28.5 |
| ss | 12 12 4 4 | 13 13 40 40 | 17 | 12.0 12.0 -19.9 -19.9 |
| ff | 8 9 0 0 | 12 12 32 32 | 17 | 0 0.5 -24.8 -24.8 |

The training searches the trims again at the trained delay with every reference at its home
code (14 low, 40 high: the DAC codes nearest VDDQ/8 and 3 VDDQ/8 at the pad; docs/logic.md,
step 4b), so each trim centres its slicer's eye on its home code. The model's upper eye sits
lower than 3 VDDQ/8 (its centre at the middle trim near code 30 at tt, 35 at ss, 26 at ff), so
the high slicers' trims go to or near the low end of their reach, the references taking the rest;
the low slicers' land at 8 to 12, where the table's small steps above code 8 put the middle of the
codes that keep code 14 inside the eye. The lane's slicers then run at these codes; the model's
offset, aperture and noise runs are at the middle code.

### The residual after trim in the budget (model/residual.py)

The budget's row "slicer offset after trim" took the nominal slicer's trained threshold against
its eye's centre; the specification's residual is the mismatch run's, after the logic's trim
(the slicer bench's residual_offset_mv over 32 seeds). Benches share no results and write no
cache, so the model derives its own, at its corner, from its own runs: after trim a slicer's
residual does not depend on its offset as such, only on where the offset leaves its eye's centre
among the trim's and the DAC's codes, so the model trains the logic on views whose slicers carry
offsets spread over the trim's whole reach. Four views of eight DQs (128 slicers, as the
mismatch run's 32 seeds of four): slicer s of every DQ the nominal offset plus one of 32 steps
evenly spread over its own trim table's reach (min to max rise), the two slicers of an eye
interleaved (64 points of the reach an eye, about 0.8 mV apart), every other record the model's
train view (the per-DQ records dq_offset, dq_trim, dq_dac of the training hand-off); each view is
one train-mode run of the logic (Verilator, 1 to 2 s), and a slicer's residual is its threshold
(dac[reference] - offset + trim rise at its trim code) less its eye's centre at the delay its run
trained. The budget takes, for each eye, the residual of greatest magnitude over its slicers and
the nominal view's. It bounds the mismatch run's residual for every slicer whose offset the trim
can reach (the slicer bench checks each seed's); a seed's own trim table (a big draw moves the
trim's steps by up to 1.6 times) is not in it: the table is the nominal slicer's.

| corner | nominal view, lower / upper (mV) | the 128 slicers, lower / upper (mV) | budget's row, lower / upper (mV, ps) | timing_margin_ui (before: README's CI run at 8c471ff) |
|---|---|---|---|---|
| tt | 0.57 / 1.93 | 3.37 / 3.15 | 6.75 mV 1.49 ps / 6.30 mV 4.14 ps | -0.1657 (-0.166) |
| ss | 0.71 / 2.05 | 2.96 / 2.52 | 5.91 mV -0.59 ps / 5.04 mV 2.93 ps | -0.2671 (-0.267) |
| ff | -0.73 / 0.55 | 3.85 / 3.79 | 7.71 mV 3.09 ps / 7.58 mV 4.76 ps | -0.1160 (-0.116) |

The residual is within the DAC's step (3.5 to 4.3 mV) at every corner, as the logic's rule (the
middle of the run of passing codes, a tie taken upwards) leaves it; it moves timing_margin_ui by
less than 0.001 UI, the slicers' noise closing the eyes (noise_mv_rms 5.26, 6.27, 5.45 mV). The
sweep's trainings took 6,785 to 9,177 word clocks and trained to the nominal view's delay or one
code from it (26 to 27, 17, 16 at tt, ss, ff).

### The lane's neighbours at their worst alignment (model/stage.py, neighbour_alignment)

Peak-distortion analysis takes each neighbour at the phase over one UI at which its crosstalk
spreads the victim most (model/pda.py crosstalk_extremes; Casper et al., the section on the
method); the lane's bench sources used to launch the neighbours at the bench's own time,
whatever phase that gave. The stage now puts each neighbour's worst phase on the victim's
sampling instant, the worst eye's best instant (model/pda.py eyes), as a shift of the
neighbour's launch from the bench's own, within half a UI either way; the lane's deck moves each
neighbour's source by its shift (benches/lane.py, codes.txt's neighbour_shift records) and the
model's own waveform on the lane's pattern (model/pattern.py) takes the same phases. Only the
phase within a UI is set: which of the neighbours' PRBS symbols meet the victim's stays the
bench's (peak distortion takes every pattern).

| corner | bench's own lead of the neighbours (ps) | worst phase on the pulse's grid (ps) | shift of each neighbour (ps) | model's eye on the lane's pattern, lower / upper (mV) |
|---|---|---|---|---|
| tt | -22.70 | 30.50 | -2.05 | 45.68 / 45.96 |
| ss | -44.42 | 31.00 | +23.16 | 42.91 / 45.75 |
| ff | -11.64 | 29.50 | -15.11 | 41.81 / 38.78 |

Both neighbours have the same coupling in the channel model, so they take the same phase. The
lane at ss on these codes ("The lane at ss on the logic's trims" in docs/training.md): its worst
eye 41.15 mV with the neighbours shifted, 43.90 mV on the same codes with them at the bench's own
launch (schematic, 264 bits each): the alignment that the model finds worst costs the lane 2.75 mV
(3.42 mV on the upper eye), and the model's eye on the lane's pattern sits 4.3 % and 10.8 % above
the lane's (model_error_pct 10.8 %, against 8.3 % in the CI run at aaca3fd).

### CPU

The trim table's run took 118.3, 78.3 and 105.3 ngspice CPU-s at tt, ss and ff (runs one after
another, MODEL_PARALLEL=1, on a machine with other work on it): the model bench's ngspice total
437, 375 and 370 s (bench_cpu_s 464, 401, 398 s), against 280 to 350 s before it. The residual's
four trainings add 7 to 8 s of Verilator a corner. The lane's model stage runs the trim table too
(its codes need the trims), not the residual (a figure of the budget only).
On the double-tail slicer the run took 128.2 and 118.9 ngspice CPU-s at tt and ss (main at
9a25a21, 2026-12-21), the largest run of the stage; its decks of four and the earlier end took it
from 140.5 to 109.8 s at tt and from 126.2 to 104.0 s at ss, run side by side ("CPU of the model
stage, third pass").

## Not done, or not met

- The trim table is the nominal slicer's at the slicer's input, its odd slicers taking the even
  ones' table; the model's offset, aperture and noise runs keep the slicers at the middle trim
  code while the lane runs them at the trained codes (0 to 12); the residual after trim is over
  offsets spread on the nominal table, not over the mismatch run's own draws and tables (above).
- timing_margin (a stretch row) is missed at every corner: -0.167, -0.267 and -0.117 UI at tt,
  ss and ff against 0.1 UI (-0.1657, -0.2671 and -0.1160 UI with the residual after trim, above), the slicer's own noise closing both eyes at BER 1e-12 ("Noise,
  jitter and the strobe's duty from the circuit"); with the pad's noise alone it was 0.146,
  0.080 and 0.193 UI (0.040 UI at ss in the version of the table above).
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
- Noise and jitter: the slicer's own noise closes both eyes at BER 1e-12 at every corner, so
  timing_margin (a stretch row) is negative everywhere (docs/failures/slicer-noise-closes-ber-eye.md);
  the strobe path's jitter is short of its whole ISF (the receiver's most: "Noise, jitter and the
  strobe's duty from the circuit"); a transient with seeded noise sources was not run as a check
  of either; the reference DAC's noise and the devices' flicker noise are left out.
- The pad's noise run (model/slicer.py noise_deck) still puts its slicer on the pad, without the
  receive equaliser: the equaliser's resistors' noise at sin, held by sin's capacitance, and its
  transfer of the pad's noise are not in noise_mv_rms (the pad's share is 0.13 to 0.15 mV of it).
- The receive equaliser's record is one run for both pads: the sending slice's equaliser has its
  slicers held in reset with their references at vss in the lane, the model's with a static
  VDDQ/4 (behind the series capacitor the difference is far below the wire's share).
- The peak-distortion patterns do not use the 3b2s code's exclusion of the pair (1, 1).
- The driver's levels come from its legs with their gates at the rails (DC); the responses carry
  one Thevenin resistance, the middle level's small-signal output resistance, FFE off, and each
  level's own resistance enters through equation (2) of model/responses.py (below, "Each level's
  own source resistance") at DC only: the edges of a level whose resistance differs from the
  middle one's are shaped by the middle one's.
- CPU: after a second pass ("CPU of the model stage, second pass") the model bench takes 359,
  366 and 357 s of bench_cpu_s at tt, ss and ff (386, 469 and 401 s before it, side by side on a
  loaded machine), about twice the 180 s a corner aimed at, and the lane's model stage about 90 %
  of what it took. Before that pass: the stage's ngspice CPU was 280, 352 and 279 s at tt, ss and ff ("CPU of the model
  stage (this version)", a loaded machine), against 418 to 439 s before; the 120 s a corner
  aimed at is not reached. Left as they are: the jitter's injection runs (69 to 141 s: their
  grid, step and pulses were tried and moved the figures), the slicers' offset and aperture run
  (48 to 50 s), the strobe path's two runs (54 to 60 s), the driver's edges (25 s), the ZQ
  comparator and the channel (12 to 17 s each). Tried and left before this version: replacing
  the reference DAC on each slicer-offset copy by a source behind the DAC's measured output
  resistance and capacitance (18 s instead of 25 to 28 s at tt) moved the high-threshold
  slicers' offsets from 0 to -1.25 mV (one overdrive step), so the DAC itself stays in that run;
  the .ac grid and the strobe run's code switch (above).
- Where the model puts the eye in time: on the first FFE design the logic trained on the
  model's views to delay codes 23, 14 and 14 (tt, ss, ff), on this driver to 27, 60 and 18
  (above); the lane's first method in release 0.1 (its own training on the transistors, FFE
  off) chose 27, 41 (the same phase as 17) and 21. Not compared further here.
