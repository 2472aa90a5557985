# Eye at the slow corner with doubled wire load, attempt 1: the passive receive equaliser

Row: the specification's worst PAM-3 eye at the slicer input at the slow corner with every wire
load doubled (cwire = 0.3 fF), at least 40 mV. Figures from the schematic in ngspice (nothing
drawn, no layout) unless marked as the model's.

## Why
Before it the lane at ss with doubled wire load gave 34.2 mV (lower eye) at the receiving pad,
FFE code 3 (the CI runs at f83cd15 and 454b63d), below the 37.3 mV of the nominal load, which
missed too. The receive equaliser (cells/rx_ctle.sch, docs/receive.md, section "The receive
equaliser") was designed for the nominal load's eye and is the same at both loads (it has no
internal net; sin carries its wire in dq_rx).

## Run
`signoff sim signoff/icdqlink.toml lane --corner ss --at cwire=3e-16 --out build/w/lane_ss2`
(2026-12-20, MODEL_PARALLEL=2), the project with the equaliser in, codes from the logic on the
model: ZQ 20 19 20 19, references 17 17 34 34, delay 19, FFE 1.

| load | bit errors | worst eye at the slicer input | lower / upper | model's eye on the same pattern |
|---|---|---|---|---|
| 0.15 fF | 0 / 264 | 44.9 mV x 33.8 ps (lower) | 44.9 / 46.3 mV | 43.1 mV (3.9 %) |
| 0.3 fF | 0 / 264 | **35.9 mV** x 32.7 ps (lower) | 35.9 / 39.0 mV | 44.9 mV (25.1 %) |

## What the waveforms show (design scripts on the runs' lane_waves.txt, not part of the project)
- The equaliser is not where the load costs: v(xb.sin) against v(pad_b) through the cell's
  transfer (its equations at ss, CL 1.8 fF) leaves 0.33 mV rms, 1.5 mV at most, a kickback of
  about 0.7 mV locked to the slicers' clock edges, the same in both runs.
- The receiving pad's own eye (the lane's eye code on v(pad_b), each segment apart) fell from
  40.8 and 38.8 mV to 34.0 and 36.8 mV; counted over the even and the odd symbols apart, the
  receiving pad lost 4 to 6 mV in each, the sending pad (v(pad_a)) none (49.8 to 56.7 mV in both
  runs).
- The victim's waveform is 12.5 ps later at both pads with doubled load (the transmitter's
  clock and serializer path) while the neighbours' bench sources keep their times; shifted by
  that delay the sending pads differ by 4.9 mV rms, the receiving pads by 11.6 mV rms. So the far
  end sees the neighbours' far-end crosstalk at another alignment against the victim's symbols,
  which moves the lane's eye by several mV (a model sweep of the neighbours' phase and pattern
  gave about +-4 mV in release 0.2).
- The model (the same lane run's model stage) predicts 44.9 mV at this load and misses the
  loss: its crosstalk alignment comes from its own driver runs' latency; why it differs from
  the lane's by this much was not found.

## Kept
Yes: the equaliser stays (35.9 against 34.2 mV at this load, 44.9 against 37.3 at the nominal
load, where the row eye_height is met). The row eye_height_wire2 stays pending with 35.9 mV.
Not tried: an equaliser sized for the doubled load (the model, which chose the sizes, does not
show this load's loss), the neighbours' timing (the bench's, which the specification fixes as
bench sources), the transmitter's latency at this load.
