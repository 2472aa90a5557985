# Model: the first circuit fault stopped the bench instead of moving its figure

Seen: with the strobe receiver's self-bias resistors planted a thousandfold too large (10 Mohm
for 10 kohm), `signoff sim signoff/icdqlink.toml model --corner tt` on a patched copy ended at
the strobe run ("cke_b does not fall in the code-0 window: the strobe path has not restarted
2.0 ns after idle exit"), before training, so idle_exit_word_clocks got no figure. The sign-off
counts a bench that stops as no catch.

Cause: the settling measurements read a slow block's settling from one transient of fixed
length; the strobe receiver's input coupling pole (near 15 MHz with the fault) keeps the
received strobe from toggling at all within the 2.75 ns run, so the delays and phases that the
train view needs could not be measured either. A slow reference DAC would have met the same
wall: its settling was a fit of its pole to a 2 ns run, which cannot tell a microsecond pole's
settled level from its decay.

Fix: the reference DACs' settling is the bound of their output pole over their full scale,
t = tau ln(V_fs / tol), from the DAC's own .ac (model/refdac.py), and does not depend on the
run's length; where a DAC's pole is slower than the strobe run, the run's fit is not used. The
strobe's settling falls back to its coupling pole where the phase still moves at the run's end.
A strobe path that does not toggle at all within the run still stops the bench (the train view
cannot be built without its delays). The circuit fault is now the reference DAC's decoupling
capacitor written 50p for 50f (tests/faults/circuit_model_refdac_decap.patch), a slip that the
bench measures as a figure; the strobe receiver's fault and its test were removed.
