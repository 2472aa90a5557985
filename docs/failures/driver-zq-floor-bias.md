# driver: ZQ codes one LSB weak, and the error carried down the chain

**Seen.** With the binary search keeping the largest code that is still too weak, the tt run
set C to code 8 (313 ohm against 300), and A, D and B, each calibrated against C, came out
weak with it; the high level's DC resistance was 57 ohm instead of about 51.

**Cause.** A successive-approximation search on a yes/no comparator ends at the last code on
the weak side: up to one LSB (5 % of a leg at tt for the pull-down, 9 % at ff) of bias, always
the same way, and the later steps use the calibrated C legs as their reference.

**Fix.** Each step's reference in zq_ref is moved by half an LSB of the replica node's step
(at tt), so that the last code on the weak side of the moved reference is the code nearest the
real target. The spread of the LSB over corners leaves up to about half an LSB either way.

Runs: the figures under "Seen" are from the calibration before the references were moved, which
the project no longer holds: not repeatable from it. The calibration as it stands runs in
`signoff sim signoff/icdqlink.toml driver --corner C` (docs/driver.md); at ff it still ends a
code low in step B (docs/failures/driver-zout-high-ff.md).
