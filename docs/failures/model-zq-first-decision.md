# Model: the ZQ comparator's first decision kept the operating point's state (ff)

Seen: `signoff sim signoff/icdqlink.toml model --corner ff` ended with "zq comparator: decisions
[1, 0, 1, 0, 0, 0, 1] are not low then high". Every copy's output sat where the operating point
had left the SR latch: the first clock edge made o1 or o2 rise, but the latch did not turn.

Cause: the copies start from an operating point with the clock low; at ff the latch's state from
that operating point survived the first evaluation.

Fix (model/zq.py): two clock edges 200 ps apart, the second decision read 200 ps after its edge.
The offsets then came out monotonic at every corner (tt 0.5 to 1.5 mV, ff 0.5 to 3 mV by step).
