# model_agreement compared other symbols, and only the worse eye

Symptom: model_error_pct at ss was 8.67 % (the sign-off's lane at f2b4f8b, ss, specification's
wire load: model 40.55 mV, upper eye, against the lane's 37.32 mV, upper). The model's eyes on
the lane's own checked symbols at that run's codes (the model's stage replayed on that run's
block waveforms) are 39.04 mV (lower) and 40.56 mV (upper), against the lane's 38.17 and 37.32:
2.3 % and 8.7 %, so the figure happened to agree there while it compared other symbols.

Cause: the model's eye on the lane's pattern (model/pattern.py) was taken over symbols 48 to
223 of the stream, the lane's over its checked symbols 16 to 191; and the figure compared the
model's worse eye with the lane's worse eye, which need not be the same eye.

Fix: the model's pattern eye is over the lane's own checked symbols (model/pattern.py,
LANE_FIRST and LANE_COUNT; the lane bench refuses a model whose symbols are not its own), both
eyes are kept, and model_error_pct is the worse of the two eyes' differences, each against the
same eye of the lane (benches/lane.py, model_comparison), as the specification's Part 2 has it.
Tests: tests/test_lane.py (the plan's checked symbols are the model's; each eye's error and the
worse in both orders; other symbols and a closed eye refused).
