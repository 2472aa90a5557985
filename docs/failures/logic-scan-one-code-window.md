# logic: the training's scan stepped over a window one delay code wide

What failed: on the model's train view at ss with the wire load doubled
(tests/cases/model_view_train_ss_cwire2.txt, written by
`signoff sim signoff/icdqlink.toml model --corner ss --at cwire=3e-16`), the training ended with
"ERROR: training failed (no error-free window or no lock)", so the model stage of the lane bench
stopped there and the lane's rows at ss with doubled load had no figure. Run here with the
lane's top, `icdqlink.logicsim.run(view, folder, "train")` (Icarus): after 23 scans, failed.

Cause: the scan by ones-density tried delay codes d0, d0 - 3, d0 + 3, ..., d0 + 33 (every third
code) at references 0, 2, ..., 62 (every second). On that view every slicer has a reference
inside its eye only at delay codes 16, 37 and 58, one code each, and none of them is one of
the 23 (d0 = 32, the reset code). At 37 and 58 slicer 1 passes at reference 22 only and
slicer 3 at 37 only, so even a scan at those delay codes would miss 37 at the even references.

Fix (rtl/dq_train.sv): when the coarse pass finds no window, a fine pass tries every delay code,
nearest d0 first (d0, d0 - 1, d0 + 1, ..., d0 + 31, d0 - 32), at every reference 0..63; after
the 64th, the failure flag. The coarse pass is as before, so the views whose windows it finds
train in the same word clocks (tt 5,842, ss 6,417, ff 7,846, lane's top). On the doubled-load
view the fine pass finds the window at 37 (its 11th code), the delay sweep then keeps 16, and
the training ends at delay 16 with references 24 23 37 38 after 24,429 word clocks, every
slicer inside its eye there. On the same view with every eye voltage 0 V
(tests/cases/model_view_train_ss_cwire2_noeye.txt, no window at all) it still ends with the
failure flag, after the 23 coarse and 64 fine delay codes. Tests: tests/test_logic_bench.py
(test_training_finds_the_one_code_window_of_the_ss_wire2_view,
test_training_fails_on_a_view_with_no_window).

Still open: the lane's transistor run at ss with doubled load has its own fault in the
transmitter (the note "lane: at ss with doubled wire load the transmitter sends wrong symbols");
the model and lane benches at that load were not run again here.
