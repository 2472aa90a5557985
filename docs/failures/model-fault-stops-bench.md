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

Later (release 0.3): the strobe receiver's fault is back (tests/faults/circuit_model_strobe_rx_bias.patch,
a [[fault]] of the sign-off on idle_exit). Where the strobe path does not toggle within the
strobe run, the model now runs its part with memory a second time, long (the bench source,
strobe_tx, the pair and strobe_rx with the delay line's first stage, 66 word clocks from idle:
model/strobe.py, restart_deck), judges the receiver's settling there (restart_settling: each
edge kind's phase within half the specification's 2 ps step of its final value, on its means
over the last three sixths of the run, a decay still going at the end carried on past it), and
the model bench prints that settling as idle_exit_word_clocks, with no other row; the lane,
which needs the trained codes, still stops. The coupling pole alone would not have caught the
slip: its small-signal value at the idle point (model/strobe.py, rx_coupling) is 9.5 ns at tt
with the patch, and the run's 2 ns plus that pole carrying half a period to 1 ps gave 42 word
clocks. A design run of the same circuit from idle for 80 ns at tt (a scratch deck, not part of
the project) showed why: the coupled nodes' mean still decaying with about 40 ns, the received
strobe toggling again only 38.6 ns after the restart, its edges' phase still moving at 80 ns.
A first version of the long run's judgement, on its last edges alone (as the strobe run's
settling does), took that slow drift, far less than the tolerance a period, for settled: 62 word
clocks; it was replaced by the window means above.

Runs (`signoff sim signoff/icdqlink.toml model --corner tt`, 2026-12-20): on a copy of the
project with the patch applied and `make netlist`: "row idle_exit, missed on the schematic: 104
word clocks (at most 64) at tt" (strobe_restarted = 0, strobe_restart_settled = 0,
settle_strobe_ps = 103539: not settled within the 66 ns, the decay carried on to 103.5 ns); the
long run took 2 min 35 s of wall time beside one other ngspice run. On the project itself: the
bench ends with every figure, idle_exit_word_clocks = 19 (the logic's 14 and 5 of settling), as
before. Only tt was run; the sign-off's fault entry reruns the row at tt, ss and ff.

Since: the DAC's fault is taken out of the sign-off with its patch and test (the specification
has four faults, one of them in a circuit that moves a model row), and the receiver's stays; the
reruns' cost and the choice are in docs/model.md, "The circuit fault that moves a model row".
