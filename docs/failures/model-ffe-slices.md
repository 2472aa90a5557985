# The model's driver levels on the first FFE design

Symptom: with the driver's FFE redone as three constant-impedance slices (spice/driver.sp, FFE
code bit k turns slice k to the tap, tap weight = bits set / 9), the model still built its level
and pad decks from the first design: three full legs a group plus two FFE legs added on the
taps, with the FFE code as the binary segment code of those legs. So it judged codes that the
driver does not have (a tap strength rising with the code's value, a changing impedance) and
had chosen codes 7, 7 and 4 at tt, ss and ff.

Cause: model/driver.py and model/pads.py each wrote the legs in a deck text of their own, a copy of
the first design's legs rather than an instance of spice/driver.sp, and neither was changed with the
driver.

Fix: both decks now write each group as the driver does, two full legs (driver_leg) and three
third-legs (driver_leg3), a third-leg on the tap when its slice's bit is set (A on not h1, D on
h1, B on not l1, C on l1). A test counts, in every copy of the level deck, the 18 thirds that
stay on and the pull-up share u = (1 - a) x/2 + a (2 - x1)/2 at every code
(tests/test_model_blocks.py). The measured levels at ss into 50 ohm follow it: 23.4 mV for a
low after a low at a = 1/9, 46.7 mV at 2/9, 69.9 mV at 3/9 (`signoff sim signoff/icdqlink.toml
model --corner ss`, driver_levels in the run folder).
