# The model chose the FFE code by the worst eye's height alone

Seen: with the driver's FFE as three constant-impedance slices, the model (`signoff sim
signoff/icdqlink.toml model --corner ss`) chose FFE code 3 (tap weight 2/9) at ss, where peak
distortion gives 15.40 mV x 11.78 ps against code 1's (1/9) 13.37 mV x 14.89 ps; on the lane's own
PRBS7 pattern the same responses give 32.68 mV x 32.97 ps at code 3 and 40.55 mV x 33.83 ps at
code 1, and the transmitter eye bench ordered them the same way (docs/attempts/eye-ss-1.md).

Cause: the rule took the FFE code of the tallest worst eye. A heavier tap trades the eye's width
for a little height in the worst case, and the worst-case height alone rewards that trade even
where the slicer loses more timing than it gains voltage.

Fix: the model takes the worst eye's opening as an area, height times width (model/stage.py,
choose_ffe; tested in tests/test_model_pda.py with unequal openings in both orders), then the
greater height, then the smaller code. At tt and ff both rules choose code 1; at ss the new rule
chooses code 1 as well.
