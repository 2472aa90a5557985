# logic: the training's lock missed the model's narrow eyes

What failed: on the model's train views (tests/cases/model_view_train_{tt,ss,ff}.txt, the
model's peak-distortion eyes, 7.9 to 13.5 mV high), the training ended at every corner with
"ERROR: training failed (no error-free window or no lock)". Every slicer passes there only with
the low references at codes 17 to 19 and the high ones at 33 to 35 at tt (delay codes 20 to 26),
19 to 20 and 37 to 38 at ss (delay 13 to 15), 14 to 16 and 29 to 30 at ff (delay 7 to 20).

Cause: the checker-based sweeps need the word lock first, and the lock searched only the delay
with the reset references (14, 40) and those two scaled by one factor (7/8, 3/4, 9/8). The
low and high windows are independent (tt would need 18/14 and 34/40), so no try landed in both,
and with windows two codes wide a grid of pairs would have to be fine in both references and
in the delay.

Fix (rtl/dq_train.sv, rtl/dq_rx.sv): when the present codes do not lock, the training scans
the references by ones-density, which needs no lock. Each receive path counts each slicer's 1
decisions (unaligned); over 16 words, 128 symbols a slicer, a slicer whose reference sits in
its eye counts exactly 80 or 81 ones (low: the symbols >= 1, 10/16 of PRBS7 through the 3b2s
code) or 48 or 49 (high: the symbols = 2, 6/16); outside its eye the count moves by the part of
a level on the wrong side. At delay codes d0, d0 - 3, d0 + 3, ... (23 codes, so every run of
three holds one), all 32 references step 0, 2, ..., 62 together, each slicer judged alone
(within 1 of its band), until every slicer has passed its eye; at the first delay code where
every slicer has a passing code, each goes to the middle of its first passing run and the
checkers hunt. From the lock on, the checker's sweeps as before, with one more reference sweep
at the final delay. On the three model views the training now ends with the codes in the
middle of those windows (tt: references 18 18 34 34, delay 23; ss: 19 20 38 38, delay 14; ff:
15 15 30 30, delay 14), in 5,842, 6,417 and 7,846 word clocks (lane's top in mode train,
`icdqlink.logicsim.run(view, folder, "train")`); the logic bench runs its rows on these
three views as well as on the typed-in ones (tb/make_views.py).
