# model_agreement compared other symbols, and only the worse eye

Symptom: model_error_pct at ss was 8.7 % on the lane's PRBS7 (CI runs before release 0.3),
while on the same symbols the two eyes differed by 4.6 % (lower) and 8.7 % (upper) and the
worse eye changed sides.

Cause: the model's eye on the lane's pattern (model/pattern.py) was taken over symbols 48 to
223 of the stream, the lane's over its checked symbols 16 to 191; and the figure compared the
model's worse eye with the lane's worse eye, which need not be the same eye.

Fix: the model's pattern eye is over the lane's own checked symbols (model/pattern.py,
LANE_FIRST and LANE_COUNT; the lane bench refuses a model whose symbols are not its own), both
eyes are kept, and model_error_pct is the worse of the two eyes' differences, each against the
same eye of the lane (benches/lane.py, model_comparison), as the specification's Part 2 has it.
Tests: tests/test_lane.py (the plan's checked symbols are the model's; each eye's error and the
worse in both orders; other symbols and a closed eye refused).
