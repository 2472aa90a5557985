# The slicer's own noise at most 2 mV rms, attempts 1 to 3: a double-tail slicer (not kept)

Target: the model's input-referred noise of the slicers (noise_mv_rms, row model_noise) at most
2 mV rms at every corner, so that the eyes stay open at BER 1e-12 (the StrongARM's 5.26, 6.27
and 5.45 mV at tt, ss and ff close both: docs/failures/slicer-noise-closes-ber-eye.md), with
slicer_offset and slicer_trim_step_min met and a trim monotonic at both wire loads. Figures from
the schematic in ngspice unless marked as the model's; nothing drawn, no layout. Every run below
was made on 2026-12-21; the branches are named where the run was made.

## Attempt 1: a double-tail slicer
An integrating PMOS pre-amplifier (input pair 16 fins a side as eight 2-fin instances, 2 fF on
each integrating node, tail 8 fins, resets 6 fins) whose outputs switch an NMOS-input latch on
(MN1, MN2 12 fins, cross-coupled MN5, MN6 6 fins and MP3, MP4 4 fins), set/reset pull-downs and
keepers at its output, a 4-bit resistive trim on the integrating nodes (offset binary, 30 kohm a
unit); drawn in xschem with vectored instances (branch p-slicer, merged into main at 87bba9e and
reverted since). The reference DAC's decoupling went from 50 to 200 fF against its kickback.

What it met:
- The model's noise: 1.20, 1.50 and 1.18 mV rms at tt, ss and ff (the model bench on branch
  p-slicer); on main at 9a25a21 at ss 1.504 mV, timing_margin -0.198 UI (from -0.267), the
  logic's trims 9 9 7 7, references 13 14 39 40, delay 14, idle_exit 42 word clocks
  (`MODEL_PARALLEL=2 signoff sim signoff/icdqlink.toml model --corner ss`).
- slicer_offset (the slicer bench, decisions read at 100 ps, branch p-trim at 4645dc1): 2.602,
  3.370 and 3.590 mV at tt, ss and ff (at most 12); slicer_trim_step_min 3.836, 5.311 and 4.302
  mV (at least 0.5), the trim monotonic at every corner; the trim fault caught at tt (-9.668 mV)
  and ff (-9.219 mV), at ss by the bench stopping (codes 0 to 3 of the high threshold never trip).
- The lane at tt (main at 9a25a21, 0.15 fF): 0 errors in 264 bits, 40.54 mV x 36.79 ps, 0.164 pJ.

What it missed:
- The lane at ss (main at 9a25a21, `signoff sim signoff/icdqlink.toml lane --corner ss`):
  7 bit errors in 264 (prbs_errors, a met row), 3 wrong symbols of 176 with the eye open (40.67
  mV x 34.65 ps) and every slicer's margin to its sub-eye positive (least 7.45 ps, 10.9 mV). Each
  was a 2 read as a 1 on an odd symbol: the odd slicer of the high threshold (slicer 3) kept 0.
  The lane's deck rerun with the slicers' outputs saved (a design run on that run's files):
  slicer 3, its previous decision 0, decided 0 at 9.0, 9.4 and 11.8 mV below its reference at its
  sampling instant and 1 at 7.9 mV below; after a 1 it decided 1 at 9.6 mV below; the model puts
  its trip point 15.4 mV below. Its outputs flipped up to 68.9 ps after its clock, and the
  retiming flip-flop's clock rose 74 ps after it.
- At ss with 0.3 fF the lane stopped in its model stage: the trim table's bracket at code 3 of
  the high threshold 5.48 mV wide. The successive-approximation input stepped on the decision
  before the decision was read (fixed since: model/slicer.py, SAR_RAMP after SAR_READ); with that
  fixed, at code 15 the decisions disagreed over 2.72 mV: near balance they came 88 to 92 ps
  after the clock, past the 62.5 ps evaluation, and a decision not taken leaves the output as it
  was.

## Attempt 2: a later capture and a larger latch
Six inverters more ahead of the shift clock, the retiming clock and the word clock (rx_ckbuf;
benches/rx_pattern.py at the six corner and load points: 0 errors, every hand-off at least 27.4
ps, the slicers' set-up 57 to 67 ps) and the latch's cross-coupled pairs at 10 and 6 fins (the
trim table at ss with 0.3 fF within 1.08 mV everywhere). Decision time at 1 mV at ss
(benches/slicer_timing.py) 60.2 ps against 60.4. With output pull-ups as well (a PMOS on each
output gated by the latch's node: the rising output no longer waits for the keeper) 55.7 ps.
Lane at ss (branches p-slicer and p-trial, both variants): the same 7 bit errors at the same three symbols; at
ss with 0.3 fF 4 bit errors in 264. The capture was not the cause. At ff the lane stopped in the
trim table's first deck (a time-step collapse at 77 ps from rest; a rerun at half the step runs
through, and the model now does that: model/slicer.py, run_collapsing_once).

## Attempt 3: a larger tail
The tail at 12 fins (more integrating current) with the latch of attempt 2: decision time at 1
mV at ss 53.7 ps. Lane at ss with 0.15 fF (branch p-slicer): 0 errors in 264 bits, 40.80 mV x
34.48 ps. At ss with 0.3 fF the lane stopped in the model's offset run (a slicer's decisions 0,
1, 0, 1 over rising overdrives: history again), and the trim table there (a design run of its
deck) had the step from code 11 to 12 of the low threshold at 0.0 mV (brackets 0.78 mV): the
larger tail shortens the trim's reach (code 0 of the low threshold -39.0 against -45.5 mV at the
slicer) and the trim is no longer shown monotonic at that load. With the output pull-ups too, the
lane at ss stopped in the offset run at 0.15 fF as well (branch p-trial2).

## What the three show
At ss the double-tail decides near balance in most of its 62.5 ps evaluation (60 ps at 1 mV on
the bench's clocks, later with 0.3 fF and at the trim's far codes). A decision not taken within
it keeps the output as it was, so the lane's trip point depends on the slicer's previous
decision by several mV, where the model's runs (each slicer alone on its own input, decisions
on a successive approximation) see it otherwise. A slicer for this lane needs its regeneration
well inside the half cycle at ss and 0.3 fF (a latch on a clock phase of its own, after Schinkel et al., "A double-tail latch-type voltage
sense amplifier with 18ps setup+hold time", ISSCC 2007; or a faster pre-amplifier with a trim balanced for it), and
the model's offset run should take the decisions in the order the lane makes them.

**Not kept.** The StrongARM slicer is back (cells/strongarm.sch, its devices as before the attempt, its
parallel devices now vectored instances and its generator gone); its
noise, 5.26, 6.27 and 5.45 mV, stands (signoff/pending, slicer_noise). The best figure of the
three, 1.50 mV at ss, belongs to a slicer that did not carry the lane's data at ss.
