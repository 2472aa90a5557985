# Model: the logic's training finds no lock on the model's views

Seen: `signoff sim signoff/icdqlink.toml model --corner tt` (and ss, ff) ends at the training:
"ERROR: training failed (no error-free window or no lock)".

Cause: the model's peak-distortion eyes are 13.0 mV (tt), 7.9 mV (ss) and 13.5 mV (ff) high
(FFE 7, 7, 4). Every slicer passes only with the low references at codes 17 to 19 and the high
ones at 33 to 35 at tt (19 to 20 and 37 to 38 at ss, 14 to 16 and 29 to 30 at ff). The lock tries
the reset references (14, 40) and those scaled together by 7/8, 3/4 and 9/8; the low and high
ones would need different scales (tt: 18/14 and 34/40), so no try lands in both windows.

Fix: not in the model (its views are what peak distortion gives, tests/cases/model_view_train_*.txt);
the lock's search of the references belongs to the logic. Until then the model bench gives no
trained codes; its figures before the training are kept in model_pretrain.md in its run folder.
